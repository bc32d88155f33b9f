# ---------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of Khafe
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/khafe.toml
CORNER   ?= tt
CORNERS  ?= tt ss ff

.PHONY: setup test pytest signoff model lane logic flow routeplot spread delaymargin crossings phasedeck \
        channel input dacsupply tablecheck startstate codesteps wirestudy clockphases bathtub adc clockmis portload clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest tests -q

# The whole sign-off run.  Rows not yet met stand in signoff/pending and
# are printed here; SIGNOFF FAIL or ERROR exits non-zero.
signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Design runs
# ---------------------------------------------------------------------------

# signoff sim keeps a bench's output in its log until the bench ends, so the
# log is followed here as it grows
SIMDIR := build/sim

define follow
	@log=$(SIMDIR)/$(1)/spec/$(1)/$(CORNER)/command.log; rm -f $$log; \
	echo "$(1) at $(CORNER): log grows in $$log"; \
	signoff sim $(CONFIG) $(1) --corner $(CORNER) --out $(SIMDIR)/$(1) & sim=$$!; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 --pid=$$sim -f $$log; fi; wait $$sim
endef

model: setup
	$(call follow,model)

lane: setup
	$(call follow,lane)

# Flash ADC bench at every corner of CORNERS, three at a time: trim search,
# transitions and energy on transistors, about 4 CPU minutes a corner
comma  := ,
empty  :=
space  := $(empty) $(empty)

adc: setup
	signoff sim $(CONFIG) adc --corner $(subst $(space),$(comma),$(strip $(CORNERS))) -j 3 --out build/sim/adc

# Clock-path mismatch bench at every corner of CORNERS, one corner at a time
# because the bench runs two decks at once: about 2.5 CPU minutes a corner
clockmis: setup
	signoff sim $(CONFIG) clock_mismatch --corner $(subst $(space),$(comma),$(strip $(CORNERS))) -j 1 --out build/sim/clockmis

logic:
	$(MAKE) -f benches/logic/Makefile all

# The logic through the stock ORFS flow to a routed layout, timed in OpenSTA
# at the slow and fast corners; about 100 CPU minutes, 55 minutes on two cores
FLOW_OUT   := build/sim/flow
FLOW_WORK  := $(FLOW_OUT)/spec/flow/tt
PYTHON_EXE ?= python3

flow:
	@echo "flow: the bench's log grows in $(FLOW_WORK)/command.log, each step's in $(FLOW_WORK)/orfs/logs"
	signoff sim $(CONFIG) flow --corner tt --out $(FLOW_OUT)

# Image of the routed block from the last flow run, outside CI
routeplot:
	$(PYTHON_EXE) flow/plot.py $(FLOW_WORK) doc/logic_routed.png

# The routed logic's input pins on the lines and clk2g, the lane bench's load,
# from the last flow run: make flow, then make portload RUN="the run of <commit>"
portload:
	python3 flow/portload.py $(FLOW_WORK)/orfs/results/asap7/khafe_logic/base --run "$(RUN)"

# Six trainings a corner on the model (three noise seeds, PRBS7 and PRBS15),
# each with its timing margin; about 20 CPU minutes a corner, outside CI
spread: setup
	$(PYTHON) -m khafe.spread $(CORNERS)

# Model eye and timing margin at every delay code, taps fitted at each code by
# least squares; about one CPU minute a corner, outside CI, plot in doc/
delaymargin: setup
	$(PYTHON) -m khafe.delaymargin $(CORNERS)

# Each block's shortest bench at the four crossings of supply, temperature and
# passives outside the locked corners; about 50 CPU minutes, outside CI.
# Fails while any figure misses its limit or is not printed.
JOBS ?= 2

crossings: setup
	$(PYTHON) -m khafe.crossings --jobs $(JOBS)

phasedeck:
	$(PYTHON) -m khafe.phasedeck

# Threshold DAC table of the model at one corner, from the slicer deck alone.
# It fails unless the table rises by even steps, codes 31 and 32 both at zero.
tablecheck:
	$(PYTHON) -m khafe.model.tablecheck threshold --corner $(CORNER)
# Both phase codes walked over their range and back, and both selects toggled,
# on the running transistor clock path; 26 to 44 CPU minutes a corner, outside CI
codesteps: setup
	$(PYTHON) -m khafe.codesteps $(CORNERS)

channel: setup
	mkdir -p build/channel
	cd build/channel && printf 'set num_threads=1\n' > .spiceinit && ngspice -b ../../benches/channel_ac.sp
	$(PYTHON) channel/plot_loss.py build/channel/channel_loss.txt

# Differential return loss of the loaded input at one corner. The deck carries
# the tt models, so a copy under build/input takes the corner's header in their
# place. The target fails unless every figure is printed as a number.
INPUT_DIR := build/input/$(CORNER)

input: setup
	mkdir -p $(INPUT_DIR)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(INPUT_DIR)/.spiceinit
	$(PYTHON) -c "from khafe.corner import corner_header; corner_header('$(CORNER)', '$(INPUT_DIR)')"
	sed -e '/7nm_TT\.pm/{r $(INPUT_DIR)/header.spice' -e 'd;}' -e '/^\.param vdd=/d' -e '/^\.temp /d' \
	    -e 's|\.\./circuits/|$(CURDIR)/circuits/|' benches/input_ac.sp > $(INPUT_DIR)/input_ac.sp
	cd $(INPUT_DIR) && stdbuf -oL ngspice -b input_ac.sp > input_ac.log 2> input_ac.err
	@grep -E '^(zdiff_100m_ohm|s11dd_[0-9a-z_]+|cpu_minutes) = ' $(INPUT_DIR)/input_ac.log
	@test $$(grep -cE '^(zdiff_100m_ohm|s11dd_(1g|4g|8g|12g|worst_8g)_db|cpu_minutes) = -?[0-9.]+(e[-+]?[0-9]+)?$$' \
	    $(INPUT_DIR)/input_ac.log) -eq 7

# Static supply current of the trim and threshold DACs at codes 32, 63 and 0,
# from one operating point at one corner, outside CI. The target fails unless
# every figure is printed as a number.
DACSUPPLY_DIR := build/dacsupply/$(CORNER)

dacsupply:
	mkdir -p $(DACSUPPLY_DIR)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(DACSUPPLY_DIR)/.spiceinit
	$(PYTHON) -c "from khafe.corner import corner_header; corner_header('$(CORNER)', '$(DACSUPPLY_DIR)')"
	sed -e '/7nm_TT\.pm/{r $(DACSUPPLY_DIR)/header.spice' -e 'd;}' -e '/^\.param vdd=/d' -e '/^\.temp /d' \
	    -e 's|\.\./circuits/|$(CURDIR)/circuits/|' benches/dac_supply.sp > $(DACSUPPLY_DIR)/dac_supply.sp
	cd $(DACSUPPLY_DIR) && ngspice -b dac_supply.sp > dac_supply.log 2> dac_supply.err
	@grep -E '^(trim|threshold)_dac_ua_code[0-9]+ = ' $(DACSUPPLY_DIR)/dac_supply.log
	@test $$(grep -cE '^(trim|threshold)_dac_ua_code(32|63|0) = [0-9.]+(e[-+]?[0-9]+)?$$' \
	    $(DACSUPPLY_DIR)/dac_supply.log) -eq 6

# Monitor against data words from each divider start state, with and without a
# reset pulse, at one corner and one phase code shared by data and monitor.
# Twelve transient runs, about 10 to 12 CPU minutes a corner, outside CI. The
# target fails on an aborted run that was not repeated, or unless every figure
# is printed as a number.
CODE           ?= 0
STARTSTATE_DIR := build/startstate/$(CORNER)_code$(CODE)

startstate:
	mkdir -p $(STARTSTATE_DIR)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(STARTSTATE_DIR)/.spiceinit
	$(PYTHON) -c "from khafe.corner import corner_header; corner_header('$(CORNER)', '$(STARTSTATE_DIR)')"
	sed -e '/7nm_TT\.pm/{r $(STARTSTATE_DIR)/header.spice' -e 'd;}' -e 's/^\.param code=0$$/.param code=$(CODE)/' \
	    -e 's|\.\./circuits/|$(CURDIR)/circuits/|' benches/startstate.sp > $(STARTSTATE_DIR)/startstate.sp
	cd $(STARTSTATE_DIR) && stdbuf -oL ngspice -b startstate.sp > startstate.log 2> startstate.err
	@! grep -iE 'no such function|^error' $(STARTSTATE_DIR)/startstate.log $(STARTSTATE_DIR)/startstate.err
	@test $$(grep -ciE 'simulation\(s\) aborted' $(STARTSTATE_DIR)/startstate.err) \
	    -eq $$(grep -c 'repeated with gear' $(STARTSTATE_DIR)/startstate.log)
	@grep -E '^run [0-9]+: ' $(STARTSTATE_DIR)/startstate.log
	@grep -E '^(free_offset_ui_state[0-3]|reset_offset_m(in|ax)_ui|release_after_ck[dm]_m(in|ax)_ps|cpu_minutes) = ' \
	    $(STARTSTATE_DIR)/startstate.log
	@test $$(grep -cE '^(free_offset_ui_state[0-3]|reset_offset_m(in|ax)_ui|release_after_ck[dm]_m(in|ax)_ps|cpu_minutes) = -?[0-9.]+(e[-+]?[0-9]+)?$$' \
	    $(STARTSTATE_DIR)/startstate.log) -eq 11

# ---------------------------------------------------------------------------
# Wire study, bench clock phases and bathtub (outside CI)
# ---------------------------------------------------------------------------
# Each recipe stamps its folder with the commit and the command before the
# runs, and its generator names them in what it writes.  A failed lane run
# leaves its figures missing, and the generator then stops.

STAMP      = git describe --always --dirty --abbrev=7
WIRE_DIR   := build/wirestudy
WIRE_SIM   := signoff sim $(CONFIG) lane --corner tt,ss,ff --at ffe_wire=1,2 -j 3 --out $(WIRE_DIR)/runs
PHASE_DIR  := build/clockphases
PHASE_SIM  := signoff sim $(CONFIG) lane --corner ss,ff --at clock_phase=0.25,0.5 --at ffe_wire=1 -j 4 --out $(PHASE_DIR)/runs
TUB_DIR    := build/bathtub
TUB_SIM    := signoff sim $(CONFIG) model --corner tt --out $(TUB_DIR)/runs

# Lane at tt, ss and ff with the FFE wire loads as estimated and doubled, six
# runs of about 13 CPU minutes on three cores, then the margin table
wirestudy: setup
	rm -rf $(WIRE_DIR) && mkdir -p $(WIRE_DIR)
	$(STAMP) > $(WIRE_DIR)/commit
	echo '$(WIRE_SIM)' > $(WIRE_DIR)/command
	@echo "each run's log grows in $(WIRE_DIR)/runs/spec/*/CORNER*/command.log"
	-$(WIRE_SIM) 2>&1 | tee $(WIRE_DIR)/sim.log
	$(PYTHON) -m khafe.wiretable $(WIRE_DIR) doc/margin_table.rst

# Lane at ss and ff with the bench clock a quarter and a half UI after its 20 ps edge
clockphases: setup
	rm -rf $(PHASE_DIR) && mkdir -p $(PHASE_DIR)
	$(STAMP) > $(PHASE_DIR)/commit
	echo '$(PHASE_SIM)' > $(PHASE_DIR)/command
	@echo "each run's log grows in $(PHASE_DIR)/runs/spec/*/CORNER*/command.log"
	-$(PHASE_SIM) 2>&1 | tee $(PHASE_DIR)/sim.log
	$(PYTHON) -m khafe.wiretable --phases --reference $(WIRE_DIR) $(PHASE_DIR) doc/clock_phases.rst

# Model bathtubs of the even and odd slicers at tt, about 3 CPU minutes
bathtub: setup
	rm -rf $(TUB_DIR) && mkdir -p $(TUB_DIR)
	$(STAMP) > $(TUB_DIR)/commit
	echo '$(TUB_SIM)' > $(TUB_DIR)/command
	@echo "each run's log grows in $(TUB_DIR)/runs/spec/*/CORNER*/command.log"
	$(TUB_SIM) 2>&1 | tee $(TUB_DIR)/sim.log
	$(PYTHON) -m khafe.tubplot $(TUB_DIR) doc/bathtub_tt.png

clean:
	rm -rf build
