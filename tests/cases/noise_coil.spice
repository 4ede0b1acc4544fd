* ----------------------------------------------------------------------
* noise_coil.spice    plain coil for the core noise tests
* ----------------------------------------------------------------------

.subckt coil tp tn vss
L1     tp   a    6n
R1     a    tn   5
.ends coil
