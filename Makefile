# JURA-PROBE

DRAWN := drccm_core precharge pad_switch supply_clamp voltage_sense pad_esd
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function gain mismatch leakage settling loop supply startup enable enable_reset switch_quiet padstep recommit copier vddl vddl_start oppoint shifter mux_switch strike gain100 mismatch100 settling100 vsense vsense_mode
SEED300 ?= 7
SEED100 ?= 11
COMPARE_OUT ?= build/compare
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all tt test pytest signoff pending mismatch300 settling_mismatch100 compare layout layout-png logic-bench flow logic-spice frames

all: tt

# whole circuit at the typical corner, figures only
# A bench counts as run only when signoff exits 0 and the bench printed at least one figure.
tt: layout
	@mkdir -p build/tt
	@for bench in $(BENCHES); do \
	  status=0; \
	  signoff sim signoff/jura_probe.toml $$bench --corner tt --out build/tt/$$bench > build/tt/$$bench.log 2>&1 || status=$$?; \
	  grep -v '^Not a sign-off' build/tt/$$bench.log; \
	  if [ $$status -ne 0 ]; then echo "$$bench: signoff sim failed"; exit 1; fi; \
	  grep -Eq "^$$bench tt: [A-Za-z0-9_]+=" build/tt/$$bench.log || { echo "$$bench: no figure printed"; exit 1; }; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when both are done.
signoff: pending layout
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	failed=0; for entry in $$pids; do \
	  config=$${entry#*:}; name=$$(basename $$config .toml); \
	  wait $${entry%%:*} || failed=1; \
	  echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the drawn blocks and their LEF abstracts, redrawn every time since it takes seconds, and the pad ESD
# path's own extracted netlist, which carries rs_int=0 on its diodes
layout:
	@for cell in $(DRAWN); do \
	  $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds && \
	  mkdir -p build/lef && $(LAYOUT_PYTHON) layout/lef.py build/gds/$$cell.gds build/lef/$$cell.lef || exit 1; \
	done
	@mkdir -p build/netlist
	$(PYTHON) layout/diode_netlist.py --gds build/gds/pad_esd.gds --cell pad_esd --ports "pad inner vdd vss" build/netlist/pad_esd.spice

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/drccm_core.gds doc/drccm_core_layout.png --width 600
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/precharge.gds doc/precharge_layout.png --width 600
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/pad_switch.gds doc/pad_switch_layout.png --width 600
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/supply_clamp.gds doc/supply_clamp_layout.png --width 600
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/voltage_sense.gds doc/voltage_sense_layout.png --width 600
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/pad_esd.gds doc/pad_esd_layout.png --width 600

# 300 mismatch samples at tt with a seed other than CI's, recorded in the README
mismatch300: layout
	signoff sim signoff/jura_probe.toml mismatch --corner tt --samples 300 --seed $(SEED300)

# the settling case over 100 samples at tt with a seed other than CI's, recorded in the README
settling_mismatch100: layout
	signoff sim signoff/jura_probe.toml settling --corner tt --samples 100 --seed $(SEED100)

# the core against a plain cascode of the same units at ss_cold and ff_hot, written to the datasheet
compare: layout
	signoff sim signoff/drccm_core.toml cascode_compare --corner ss_cold -j 1 --out $(COMPARE_OUT)/ss_cold
	signoff sim signoff/drccm_core.toml cascode_compare --corner ff_hot -j 1 --out $(COMPARE_OUT)/ff_hot

# each block's shortest bench once at the crossings outside the locked corners, written to doc/crossings.rst
.PHONY: crossings
crossings:
	$(PYTHON) -m measure.crossings

# test-entry controller in Icarus, on the RTL and the gate netlist
logic-bench:
	$(PYTHON) -m measure.logic_bench

# test_entry through the stock OpenROAD flow at its slow and fast corners, work in build/flow
flow:
	logic/flow.sh build/flow
	$(PYTHON) -m measure.flow build/flow

# the synthesised controller on the kit's transistor-level cells, for the key-frame bench
logic-spice:
	OUT=build/logic yosys -q -c logic/synth.tcl
	$(PYTHON) logic/netlist_to_spice.py build/logic/test_entry.json $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice build/logic/test_entry.spice

# the whole circuit driven by key frames through that controller at the four corners, outside CI,
# two corners at a time
frames: logic-spice layout
	@for pair in "tt ss_cold" "fs_cold_hv ff_hot"; do \
	  for corner in $$pair; do \
	    signoff sim signoff/frames/frames.toml function_frames --corner $$corner --out build/signoff/frames_$$corner > build/frames_$$corner.log 2>&1 & \
	  done; wait; \
	done; cat build/frames_tt.log build/frames_ss_cold.log build/frames_fs_cold_hv.log build/frames_ff_hot.log
