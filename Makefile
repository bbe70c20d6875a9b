# KOBOLD-TANK

PYTHON ?= python3
PDK ?= sky130A
CONFIG := signoff/kobold_tank.toml
NETLISTS := build/netlist/kt_core.spice build/netlist/kt_buffer.spice
LAYOUTS := layout/kt_pair.tcl layout/kt_band.tcl layout/kt_varactor.tcl layout/kt_fixed.tcl layout/kt_tail.tcl layout/kt_core.tcl
SIM := build/signoff/kobold_tank.sim
RECORDS := doc/records

.PHONY: all kit netlist layout layout-plot extract rails osc test pytest signoff records noise-sweep crossings clean $(RECORDS)/noise.txt $(RECORDS)/enable.txt $(RECORDS)/powerup.txt $(RECORDS)/supply_step.txt $(RECORDS)/crossing.txt $(RECORDS)/crossings_loopgain.txt $(RECORDS)/crossings_tail.txt $(RECORDS)/crossings_osc.txt $(RECORDS)/crossings_corrected_osc.txt $(RECORDS)/rails_osc.txt $(RECORDS)/vmax_hv.txt

all: osc

# Check the kit, and install the Python packages on first use
kit:
	@test "$(PDK)" = sky130A || { echo "kit $(PDK) is not supported: KOBOLD-TANK is designed on sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

# Netlist the schematics with xschem
# The buffer is also written as a subcircuit, which decks include where
# kt_buffer is no cell of the configuration.
netlist: kit
	bash xschem/netlist.sh build/netlist
	bash xschem/netlist.sh --subckt build/netlist/subckt kt_buffer

# Draw the layout blocks with Magic into build/layout
layout: kit
	bash scripts/draw_layout.sh $(LAYOUTS)

# Run the osc bench at typical and plot its spectrum
osc: netlist
	signoff sim $(CONFIG) osc --corner tt --samples 0
	$(PYTHON) scripts/plot_spectrum.py $(SIM).osc/spec/osc/tt_band_1_vtune_0.9/osc_spectrum.txt doc/plots/spectrum_tt.png

# Run the tests, then the whole sign-off
test: pytest signoff

pytest: kit
	$(PYTHON) -m pytest -v tests

# Plot the drawn core from the GDS that Magic writes
# The plot needs the klayout Python module, which PYTHON_EXE provides.
layout-plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	bash scripts/write_gds.sh kt_core build/layout/kt_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py --height 1200 build/layout/kt_core.gds doc/plots/kt_core_layout.png

# Extract the drawn core, then merge its transistor fingers so that the benches simulate in minutes
# A copy without Magic's metal4-over-metal3 capacitance inside the MIMs holds the band edges too.
extract: netlist layout rails
	signoff extract signoff/kt_core.toml kt_core
	$(PYTHON) scripts/merge_fingers.py --instances xpair,xvar,xband,xtail,xfix build/extracted/kt_core.spice build/extracted/kt_core.merged.spice
	$(PYTHON) scripts/mim_overlap.py build/extracted/kt_core.merged.spice build/extracted/kt_core.corrected.spice

# Compute the tank rails' R-L-K network from the rails that the core's script records
rails: layout
	$(PYTHON) scripts/tank_rails.py build/layout/kt_core.rails build/rails/kt_rails.spice --table build/rails/kt_rails.md

# Run the sign-off configurations side by side, because each leaves cores idle
# while its last runs or its serial checks finish. The models configuration,
# the longest, takes every core; the others run at a lower priority on
# three eighths of them, so they take what it leaves idle. Each log is printed
# when all are done, and every configuration runs even after one fails.
CORES := $(shell nproc)
MAIN_CORES := $(CORES)
SIDE_CORES := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))

signoff: netlist layout extract
	@mkdir -p build/logs
	@run() { \
	  log=build/logs/$$(basename $$2 .toml).log; \
	  echo "signoff run -j $$1 $$2" > $$log; \
	  nice -n $$3 signoff run -j $$1 $$2 >> $$log 2>&1 || { echo "exit status $$?" >> $$log; return 1; }; \
	}; \
	configs=""; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  cores=$(SIDE_CORES); priority=5; \
	  [ $$config = $(CONFIG) ] && { cores=$(MAIN_CORES); priority=0; }; \
	  echo "signoff: $$config on $$cores cores at niceness $$priority"; \
	  run $$cores $$config $$priority & pids="$$pids $$!"; \
	  configs="$$configs $$config"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $$configs; do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# Records outside CI; each writes doc/records/NAME.txt with the command that made it
records: noise-sweep $(RECORDS)/enable.txt $(RECORDS)/powerup.txt $(RECORDS)/supply_step.txt $(RECORDS)/crossing.txt crossings $(RECORDS)/rails_osc.txt $(RECORDS)/vmax_hv.txt

noise-sweep: $(RECORDS)/noise.txt

$(RECORDS)/noise.txt: netlist
	scripts/record.sh noise tt,ss_cold $@

$(RECORDS)/enable.txt: netlist
	scripts/record.sh rec_enable tt $@

$(RECORDS)/powerup.txt: netlist
	scripts/record.sh rec_powerup tt,ss_cold,ff_hot $@ "--at vdd=1.98"

$(RECORDS)/supply_step.txt: netlist
	scripts/record.sh rec_supply_step tt $@

$(RECORDS)/crossing.txt: netlist
	scripts/record.sh rec_crossing tt,ss_cold,ff_hot $@ "--schematic"

$(RECORDS)/rails_osc.txt: extract
	scripts/record.sh rec_rails_osc tt,ss_cold,ff_hot $@ "--at band=0,1 --at vtune=0.2,1.6"

# The osc bench at the highest supply over the temperature range, each process with its own passives
$(RECORDS)/vmax_hv.txt: extract
	scripts/record.sh osc tt,ss_cold,ff_hot $@ "--at vdd=1.98 --at temp=-40,27,85 --at band=0,1 --at vtune=0.2,1.6"

# Shortest benches at the crossings of the specification's ranges
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rcl_lv,ss_rcl_hv,ff_rch_lv,ff_rch_hv,ff_rcl_cold_hv

crossings: $(RECORDS)/crossings_loopgain.txt $(RECORDS)/crossings_tail.txt $(RECORDS)/crossings_osc.txt $(RECORDS)/crossings_corrected_osc.txt

$(RECORDS)/crossings_loopgain.txt: netlist
	RECORD_CONFIG=signoff/kt_crossings.toml scripts/record.sh loopgain $(CROSSINGS) $@

$(RECORDS)/crossings_tail.txt: netlist
	RECORD_CONFIG=signoff/kt_crossings.toml scripts/record.sh tail $(CROSSINGS) $@

$(RECORDS)/crossings_osc.txt: netlist
	RECORD_CONFIG=signoff/kt_crossings.toml scripts/record.sh osc $(CROSSINGS) $@

# The crossings' band edges on the extraction without the MIM overlap
$(RECORDS)/crossings_corrected_osc.txt: netlist
	RECORD_CONFIG=signoff/kt_crossings.toml scripts/record.sh osc $(CROSSINGS) $@ "-D netlist=corrected"

clean:
	rm -rf build
