COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/mootrim_cal_cosim.so
RTL       := rtl/mootrim_cal_cosim.sv rtl/mootrim_cal.sv
CONFIG    := signoff/mootrim.toml
LINE_CONFIG := signoff/line.toml
LONG      := benches/long.toml
CORNER    ?= tt_27C_1v80
CORNERS   := tt_27C_1v80 ss_n40C_1v62 ff_105C_1v98

.PHONY: all sim test pytest signoff blocks cross lin sweep own clean

all: $(COSIM_LIB)

# vlnggen names its output after a .v source and builds in the current
# directory, so the .sv build comes out as ".so" and is renamed. ngspice exits
# 0 when Verilator fails, so the output file is checked instead.
# --x-initial-edge lets a reset that is low from time 0 act in Verilator.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module mootrim_cal_cosim \
		--x-initial-edge --build-jobs 2 $(abspath $(RTL)) < /dev/null > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# MAIN JOB
sim: all extracted
	signoff sim $(CONFIG) whole --corner $(CORNER)

# TESTS
test: pytest signoff

pytest: all
	python3 -m pytest -q tests

# Both configurations run at once, so the line's samples fill the cores that
# the long whole-circuit runs leave idle. The line's report is printed after
# the top's, and either failing fails the target.
signoff: all extracted
	mkdir -p build
	status=0; \
	signoff run $(LINE_CONFIG) > build/signoff_line.log 2>&1 & line=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$line || status=1; \
	cat build/signoff_line.log; \
	exit $$status

# BLOCK BENCHES
# Each block's short bench at the three corners, one run at a time. The
# first two read the starving devices' operating points by their schematic
# names, so they run on the schematic.
SCHEMATIC_BENCHES := stage_dc stage_units
BLOCK_BENCHES := bias_filter handover dac_step dac_dnl dac_steps dac_settle jitter rx launch arbiter driver

blocks: all extracted
	for corner in $(CORNERS); do \
		for bench in $(SCHEMATIC_BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner --schematic || exit 1; done; \
		for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# CROSSED CORNERS
# Each block's short bench once at the crossings of supply, temperature,
# process and MIM corner that the specification's ranges allow.
CROSS       := benches/cross.toml
CROSS_CORNERS := ss_n40C_1v98 ff_105C_1v62 ff_105C_1v98_mim_high ss_n40C_1v62_mim_low
CROSS_BENCHES := line_pulse bias_filter dac_step dac_dnl rx launch arbiter driver jitter

cross: all extracted
	status=0; for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
		signoff sim $(CROSS) $$bench --corner $$corner --out build/cross/$${corner}_$$bench || status=1; \
	done; done; exit $$status

# LONG RUNS
# All 128 codes on transistors take about 17 CPU minutes a sample, so the
# sweep runs here at tt beside the carry-class bench on the same line, which
# CI runs with mismatch. Without --samples 0 the dnl_fast row's samples run
# too.
lin: all extracted
	signoff sim $(LONG) lin_sweep lin --corner tt_27C_1v80 --samples 0 -j 2

sweep: all extracted
	signoff sim $(LONG) survey --corner tt_27C_1v80

# The project's rows that are too long for CI, each at its own corners and
# samples (benches/long.toml).
OWN_BENCHES := survey main_step bias_match bias_filter arbiter

own: all extracted
	signoff sim $(LONG) $(OWN_BENCHES) --out build/signoff/own

# LAYOUT
# Magic draws the line from the kit's device generators; KLayout renders the
# top view for the documents.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LINE_GDS := build/layout/mootrim_line.gds

.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f $(LINE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mootrim_line.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $(LINE_GDS) || { cat build/layout/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/plot.py $(LINE_GDS) doc/line_layout.png

# EXTRACTION
# Magic's extraction through signoff, then each transistor's fingers merged
# into copies for simulation. line_netlist is emptied so that signoff
# extracts before the merged netlist exists.
LINE_NETLIST := build/layout/mootrim_line.merged.spice

.PHONY: extracted
extracted: layout
	signoff extract $(LINE_CONFIG) mootrim_line -D line_netlist= > build/layout/extract.log 2>&1 \
		|| { cat build/layout/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/mootrim_line.spice $(LINE_NETLIST)

clean:
	rm -rf build
