# ----------------------------------------------------------------------
# technology.py    SKY130 metal and substrate figures for the coil
# ----------------------------------------------------------------------

from dataclasses import dataclass, replace

EPSILON_0 = 8.8541878128e-12   # F/m
MU_0      = 1.25663706212e-6   # H/m


@dataclass(frozen=True)
class Metal:
    name:              str
    thickness_um:      float
    sheet_ohm:         float
    bottom_um:         float
    width_min_um:      float
    spacing_min_um:    float
    kit_model:         str
    kit_sheet_ohm:     float
    kit_narrowing_um:  float


@dataclass(frozen=True)
class Stack:
    """Metals of the spiral, top first, joined by vias along the whole length."""
    name:               str
    metals:             tuple
    oxide_k:            float
    underpass:          str
    underpass_gap_um:   float
    underpass_oxide_k:  float
    underpass_area_af:  float
    underpass_edge_af:  float

    @property
    def sheet_conductance_s(self):
        return sum(1.0 / metal.sheet_ohm for metal in self.metals)

    @property
    def sheet_ohm(self):
        return 1.0 / self.sheet_conductance_s

    @property
    def thickness_um(self):
        """Thickness for the skin factor, the metals' sum."""
        return sum(metal.thickness_um for metal in self.metals)

    @property
    def conductivity(self):
        """Conductivity in S/m of one conductor of that thickness and the stack's sheet conductance."""
        return 1.0 / (self.sheet_ohm * self.thickness_um * 1e-6)

    @property
    def height_um(self):
        """Oxide height under the lowest metal."""
        return min(metal.bottom_um for metal in self.metals)

    @property
    def width_min_um(self):
        return max(metal.width_min_um for metal in self.metals)

    @property
    def spacing_min_um(self):
        return max(metal.spacing_min_um for metal in self.metals)

    @property
    def layers(self):
        return " and ".join(metal.name for metal in self.metals)


@dataclass(frozen=True)
class Technology:
    stack:                  Stack
    substrate_c_f_per_um2:  float
    substrate_g_s_per_um2:  float

    def with_stack(self, name):
        return replace(self, stack=STACKS[name])


# ---------------------------------------------------------------- SKY130 metals
#
# Stack figures come from the SkyWater SKY130 PDK documentation, "Criteria & Assumptions",
# section "Process Stack Diagram": met3 spans 2.7861 to 3.6311 um, met4 4.0211 to 4.8661 um
# (0.845 um thick), met5 starts at 5.3711 um and is 1.26 um thick. NILD5 (k 4.1) fills the 0.39 um
# between met3 and met4, and NILD6 (k 4.0) the 0.505 um between met4 and met5. The same pages'
# "Parasitic Layout Extraction" table of parallel-plate capacitance gives met4 to met5 as
# 68.3 aF/um2, which 4.0 eps0 / 0.505 um (70.1 aF/um2) matches within 3%, and met3 to met4 as
# 84.0 aF/um2, which 4.1 eps0 / 0.39 um (93.1 aF/um2) overstates by 11%.
#
# The oxide under met5 is six films with k from 3.9 to 4.5 in the same diagram, so one k of 4.0
# over the whole height is used for Cox. It gives 6.6 aF/um2 under met5 against 7.2 aF/um2 listed
# for poly to met5 in the extraction table, and 8.8 aF/um2 under met4 against 10.0 aF/um2 for poly
# to met4 (poly sits 0.33 um above the substrate).
#
# Sheet resistances are those of the "Parasitic Layout Extraction" page, section "Resistance
# Values".
#
# The kit figures are rsh and the narrowing of an edge (dw = -tol/2 - mX_dw/2) of the kit's
# sky130_fd_pr__res_generic_m4 and _m5 model cards with r+c/res_typical__cap_typical.spice, under
# $PDK_ROOT/sky130A/libs.tech/ngspice. The coil netlist calls the kit resistors, so these set only
# the figures stated in its header.

KIT_M4_SHEET_OHM = 0.047
KIT_M4_DW_UM     = 0.0125
KIT_M5_SHEET_OHM = 0.0285
KIT_M5_DW_UM     = 0.045

MET4 = Metal(
    name              = "met4",
    thickness_um      = 0.845,                           # Process Stack Diagram
    sheet_ohm         = 0.047,                           # Resistance Values: 47 mohm/sq
    bottom_um         = 4.0211,                          # Process Stack Diagram
    width_min_um      = 0.3,                             # Periphery Rules, m4.1
    spacing_min_um    = 0.3,                             # Periphery Rules, m4.2
    kit_model         = "sky130_fd_pr__res_generic_m4",
    kit_sheet_ohm     = KIT_M4_SHEET_OHM,
    kit_narrowing_um  = KIT_M4_DW_UM,
)

MET5 = Metal(
    name              = "met5",
    thickness_um      = 1.26,                            # Process Stack Diagram
    sheet_ohm         = 0.029,                           # Resistance Values: 29 mohm/sq
    bottom_um         = 5.3711,                          # Process Stack Diagram
    width_min_um      = 1.6,                             # Periphery Rules, m5.1
    spacing_min_um    = 1.6,                             # Periphery Rules, m5.2
    kit_model         = "sky130_fd_pr__res_generic_m5",
    kit_sheet_ohm     = KIT_M5_SHEET_OHM,
    kit_narrowing_um  = KIT_M5_DW_UM,
)

# ---------------------------------------------------------------- stacks
# Approximation: met4 and met5 in parallel are taken for the skin factor as one conductor of
# their summed thickness (2.105 um) and summed sheet conductance, leaving out the 0.505 um of
# NILD6 between them. Eq. 3 then gives 1.62 at 2.442 GHz against 1.36 for met5 alone.
# With met4 in the spiral, the underpass moves down to met3.
#
# The underpass's capacitance to the substrate is the kit's own extraction figure for that metal
# over field (defaultareacap and defaultperimeter of the first ngspice style in
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech): met4 8.42 aF/um2 and 36.68 aF/um of edge,
# met3 12.37 aF/um2 and 40.99 aF/um.

STACKS = {
    "met5": Stack(
        name               = "met5",
        metals             = (MET5,),
        oxide_k            = 4.0,        # films k 3.9 to 4.5 under met5
        underpass          = "met4",
        underpass_gap_um   = 0.505,      # met4 top 4.8661 to met5 bottom 5.3711
        underpass_oxide_k  = 4.0,        # NILD6
        underpass_area_af  = 8.42,       # met4 to substrate, aF/um2
        underpass_edge_af  = 36.68,      # met4 to substrate, aF/um of edge
    ),
    "met4_met5": Stack(
        name               = "met4_met5",
        metals             = (MET5, MET4),
        oxide_k            = 4.0,        # the films under met5 less NILD6
        underpass          = "met3",
        underpass_gap_um   = 0.39,       # met3 top 3.6311 to met4 bottom 4.0211
        underpass_oxide_k  = 4.1,        # NILD5
        underpass_area_af  = 12.37,      # met3 to substrate, aF/um2
        underpass_edge_af  = 40.99,      # met3 to substrate, aF/um of edge
    ),
}

# ---------------------------------------------------------------- SKY130 substrate
#
# The substrate is an assumption, since the documentation states no resistivity. A p-type bulk of
# 10 ohm cm, seen through an effective depth of 100 um, gives Gsub = 1 / (rho t) and
# Csub = eps_si / t; both set Rsi and Csi of the pi-model (eqs. 6 and 7 of "Optimization of
# Inductor Circuits via Geometric Programming").

SKY130 = Technology(
    stack                  = STACKS["met5"],
    substrate_c_f_per_um2  = 1.04e-18,   # assumed: eps_si / 100 um
    substrate_g_s_per_um2  = 1.0e-7,     # assumed: 1 / (10 ohm cm x 100 um)
)
