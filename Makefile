# ---------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of Khafe
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/khafe.toml
CORNER   ?= tt
CORNERS  ?= tt ss ff

.PHONY: setup test pytest signoff model lane logic spread delaymargin phasedeck channel input clean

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

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

logic:
	$(MAKE) -f benches/logic/Makefile all

# Six trainings a corner on the model (three noise seeds, PRBS7 and PRBS15),
# each with its timing margin; about 20 CPU minutes a corner, outside CI
spread: setup
	$(PYTHON) -m khafe.spread $(CORNERS)

# Model eye and timing margin at every delay code, taps fitted at each code by
# least squares; about one CPU minute a corner, outside CI, plot in doc/
delaymargin: setup
	$(PYTHON) -m khafe.delaymargin $(CORNERS)

phasedeck:
	$(PYTHON) -m khafe.phasedeck

# Both phase codes walked over their range and back, and both selects toggled,
# on the running transistor clock path; 26 to 44 CPU minutes a corner, outside CI
.PHONY: codesteps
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

clean:
	rm -rf build
