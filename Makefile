# ----------------------------------------------------------------------
# Makefile    set-up, main run and tests of the Ossra VCO
# ----------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS   := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: setup osc layout layout-pictures plots extract crossings hold-level cal-transistors coil coil-check flow pytest check

# ---------------------------------------------------------------- set-up

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed; see README.md"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME does not name the kit's OpenROAD flow"; exit 1; }

# ---------------------------------------------------------------- main job

osc: setup extract
	$(SIGNOFF) sim signoff/ossra.toml osc --corner tt

# ---------------------------------------------------------------- layout

# Each script draws one block from the kit's generators and writes its GDS.
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# The assembly places the leaves' GDS and writes its LEF beside its own.
LEAVES := $(filter-out ossra_core,$(BLOCKS))
build/layout/ossra_core.gds: $(LEAVES:%=build/layout/%.gds)

# Every run takes each block's own netlist, made from Magic's with the fingers of each device
# merged, and its tank and tail gate nodes must keep Magic's capacitance. The model's reading
# of the assembly's wiring is checked against an AC run of the flat core and its leaves.
extract: $(BLOCKS:%=build/merged/%.spice)
	$(PYTHON) -m ossra.capcheck --wiring $(BLOCKS)

build/merged/%.spice: build/layout/%.gds signoff/%.toml
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) -m ossra.merge build/extracted/$*.spice $@

# ---------------------------------------------------------------- layout pictures

# The pictures need KLayout's Python module, so they run under PYTHON_EXE, not PYTHON.
layout-pictures: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set; it must name a Python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) doc/figures/layout.py --gds-dir build/layout --out doc/figures $(BLOCKS)

# ---------------------------------------------------------------- datasheet plots

# Both read the logs of one signoff run in build/signoff/ossra/spec, and the tuning
# plot runs the model over the control range again, which takes some minutes.
plots:
	$(PYTHON) doc/figures/tuning.py
	$(PYTHON) doc/figures/phase_noise.py

# ---------------------------------------------------------------- crossings, outside CI

crossings: setup extract
	$(PYTHON) sweeps/crossings.py --schematic --out build/crossings/schematic
	$(PYTHON) sweeps/crossings.py --out build/crossings/extracted

# ---------------------------------------------------------------- hold level, outside CI

# Calibration margin on the model at each corner against the hold level's share of vdd.
hold-level: setup extract
	$(PYTHON) sweeps/hold_level.py

# ---------------------------------------------------------------- calibration on transistors, outside CI

# ossra_cal through d_cosim on the extracted core, two channels at tt or CHANNEL alone, one ngspice
# thread each. The final codes are judged against the cal bench's at tt, which is run first where its
# log is missing.
CAL_TT  := build/cal_tt/spec/cal/tt/logic/run.log
CHANNEL ?=

cal-transistors: setup extract $(CAL_TT)
	$(PYTHON) sweeps/cal_transistors.py --out build/cal_transistors --cal-log $(CAL_TT) $(if $(CHANNEL),--channel $(CHANNEL))
	$(PYTHON) doc/figures/cal_transistors.py --run build/cal_transistors $(if $(CHANNEL),--channel $(CHANNEL))

$(CAL_TT):
	$(SIGNOFF) sim signoff/ossra.toml cal --corner tt --out build/cal_tt

# ---------------------------------------------------------------- coil

coil:
	$(PYTHON) -m ossra.sizer --write circuit/coil.sp --plot

coil-check:
	$(PYTHON) -m ossra.sizer --write build/coil/coil.sp
	cmp circuit/coil.sp build/coil/coil.sp

# ---------------------------------------------------------------- calibration logic flow

# ossra_cal through the kit's stock OpenROAD flow, from a clean build/flow.
flow:
	sh flow/run.sh

# ---------------------------------------------------------------- tests

pytest:
	$(PYTHON) -m pytest -q

check: setup extract coil-check pytest
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	  $(PYTHON) benches/walltime.py $$config || exit 1; \
	done
