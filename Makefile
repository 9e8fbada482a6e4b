COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/mootrim_cal_cosim.so
RTL       := rtl/mootrim_cal_cosim.sv rtl/mootrim_cal.sv
CONFIG    := signoff/mootrim.toml
LONG      := benches/long.toml
CORNER    ?= tt_27C_1v80
CORNERS   := tt_27C_1v80 ss_n40C_1v62 ff_105C_1v98

.PHONY: all sim test pytest signoff blocks cross lin sweep clean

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
sim: all
	signoff sim $(CONFIG) whole --corner $(CORNER)

# TESTS
test: pytest signoff

pytest: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# BLOCK BENCHES
# No locked row reads them, so signoff run leaves them out; they back the
# budgets of the design review.
BLOCK_BENCHES := stage_dc stage_units bias_filter handover dac_step dac_dnl dac_settle jitter rx launch arbiter driver

blocks: all
	for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# CROSSED CORNERS
# Each block's short bench once at the crossings of supply, temperature,
# process and MIM corner that the specification's ranges allow.
CROSS       := benches/cross.toml
CROSS_CORNERS := ss_n40C_1v98 ff_105C_1v62 ff_105C_1v98_mim_high ss_n40C_1v62_mim_low
CROSS_BENCHES := line_pulse bias_filter dac_step dac_dnl rx launch arbiter driver jitter

cross: all
	status=0; for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
		signoff sim $(CROSS) $$bench --corner $$corner --out build/cross/$${corner}_$$bench || status=1; \
	done; done; exit $$status

# LONG RUNS
# All 128 codes on transistors take about 17 CPU minutes a sample, so the
# sweep runs here at tt beside the carry-class bench on the same line, which
# CI runs with mismatch. Without --samples 0 the dnl_fast row's samples run
# too.
lin: all
	signoff sim $(LONG) lin_sweep lin --corner tt_27C_1v80 --samples 0 -j 2

sweep: all
	signoff sim $(CONFIG) survey --corner tt_27C_1v80

clean:
	rm -rf build
