# ---------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of Khafe
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/khafe.toml
CORNER  ?= tt
CORNERS ?= tt ss ff

.PHONY: setup test pytest signoff model lane logic spread delaymargin phasedeck channel clean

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

channel: setup
	mkdir -p build/channel
	cd build/channel && printf 'set num_threads=1\n' > .spiceinit && ngspice -b ../../benches/channel_ac.sp
	$(PYTHON) channel/plot_loss.py build/channel/channel_loss.txt

clean:
	rm -rf build
