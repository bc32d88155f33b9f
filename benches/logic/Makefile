# ---------------------------------------------------------------------------
# Makefile    logic benches: gearbox, reset, core smoke, lint, synthesis
# ---------------------------------------------------------------------------

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RUN     := $(ROOT)/build/logic
RTL     := $(sort $(wildcard $(ROOT)/rtl/*.sv))
CORE    := $(filter-out %/khafe_logic.sv %/khafe_gearbox.sv,$(RTL))
BENCHES := $(ROOT)/benches/logic
PYTHON  ?= python3

.PHONY: all gearbox reset smoke split_eye lint synth clean

all: lint gearbox reset smoke

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

gearbox:
	mkdir -p $(RUN)
	iverilog -g2012 -o $(RUN)/gearbox.vvp -s gearbox_tb $(BENCHES)/gearbox_tb.sv \
	    $(ROOT)/rtl/khafe_gearbox.sv $(ROOT)/rtl/khafe_reset_sync.sv
	vvp -n $(RUN)/gearbox.vvp | tee $(RUN)/gearbox.log
	grep -q "^GEARBOX PASS" $(RUN)/gearbox.log

reset:
	$(PYTHON) $(BENCHES)/reset.py --workdir $(RUN)/reset

# Sequencer on a behavioural lane, Verilator on one core
$(RUN)/smoke/smoke: $(BENCHES)/core_smoke_tb.sv $(CORE)
	mkdir -p $(RUN)/smoke
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module core_smoke_tb \
	    -Mdir $(RUN)/smoke -o smoke $(BENCHES)/core_smoke_tb.sv $(CORE) > $(RUN)/smoke/build.log

SMOKE_CASES := nominal:                                                   \
               odd_monitor_lag:+mon_lag_bits=1                            \
               negative_monitor_lag:+mon_lag_bits=-6                      \
               split_eye_joined:+data_centre=11+mon_centre=12+ui_codes    \
               unreachable_offset:+offset_even=80+expect_flags=1          \
               unreachable_offset_low:+offset_even=-80+expect_flags=1     \
               inverted_trim:+trim_invert                                 \
               phase_timeout:+timeout_phase=500+expect_flags=256          \
               scan_from_registers:+start_step=6+single                   \
               default_dwells:+default_dwells

smoke: $(RUN)/smoke/smoke
	@status=0; for case in $(SMOKE_CASES); do \
	    name=$${case%%:*}; args=$$(echo $${case#*:} | sed 's/+/ +/g'); \
	    $(RUN)/smoke/smoke $$args > $(RUN)/smoke/$$name.log; \
	    if grep -q "^SMOKE PASS" $(RUN)/smoke/$$name.log; then echo "$$name pass"; \
	    else echo "$$name FAIL"; status=1; fi; \
	done; exit $$status

# An eye cut by both ends of the phase span without the UI register: the
# delay search skips the best codes, so this case is expected to fail.
split_eye: $(RUN)/smoke/smoke
	$(RUN)/smoke/smoke +data_centre=11 +mon_centre=12 | grep -v "^contour "

# ---------------------------------------------------------------------------
# Lint and synthesis
# ---------------------------------------------------------------------------

lint:
	verilator --lint-only -Wall $(BENCHES)/lint.vlt $(RTL) --top-module khafe_logic
	verilator --lint-only -Wall $(BENCHES)/lint.vlt $(RTL) --top-module khafe_core

synth:
	mkdir -p $(RUN)
	cd $(RUN) && yosys -q -p "read_slang $(RTL) --top khafe_logic; synth -top khafe_logic; \
	    tee -o synth_stat.txt stat" > synth.log
	grep -E "^ +[0-9]+ +cells" $(RUN)/synth_stat.txt

clean:
	rm -rf $(RUN)
