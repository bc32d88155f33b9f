# Khafe

Khafe is a 16 Gb/s NRZ receive slice for the host-side electrical input of an optical-module
retimer, designed on the ASAP7 predictive FinFET kit at 0.7 V. Its equaliser is an
inverter-based analog receive FFE with five taps and single-path Padé-inspired delays, each
buffered by a resistive-feedback inverter. Two half-rate StrongARM slicers with offset trim, a
monitor slicer with a threshold DAC and its own phase delay, and CMOS 1:4 deserialisers follow.
Every analog block is a hand-written ngspice subcircuit in `circuits/`. The training logic is
SystemVerilog in `rtl/`, and a bit-by-bit Python model in `khafe/model/` closes its loops.

```
 bench TX ──AC──► host trace ─ connector ─ module trace ─ pad+ESD 150 fF
 800 mVppd             (channel/khafe_channel.sp, 14.0 dB at 8 GHz)    │ inp/inn
                                                                        ▼
 ┌──────────────────────────────── khafe_rx ─────────────────────────────────┐
 │ khafe_term ─► khafe_input ─► khafe_delay ×4 ─► khafe_dload ◄─ khafe_dcode │
 │                   │            │      │      │      │                     │
 │              khafe_coef ×5 (5 bits + sign) ──► khafe_sum ─► sp/sn          │
 │   sp/sn ─► khafe_slicer even (ckd) + khafe_dac ─► khafe_deser ─► d0..d3    │
 │         ─► khafe_slicer odd (ckdb) + khafe_dac ─► khafe_deser ─► d4..d7    │
 │         ─► khafe_slicer monitor (ckm) + khafe_dac + khafe_vth              │
 │                                   ─► khafe_deser ─► khafe_retime ─► m0..m3 │
 │ khafe_clkrx ─┬─► khafe_phase (data) ─► ckd, ckdb ─► khafe_div2 ×2 ─► clk2g │
 │              └─► khafe_phase (monitor) ─► ckm ─► khafe_div2 ×2             │
 │ rst ─► khafe_rstsync (on ckd, ckdb) ─► reset of all six khafe_div2        │
 └───────────────────────────────────────────────────────────────────────────┘
   d0..d7, m0..m3, clk2g ─► khafe_logic (rtl/): gearbox 4:1, PRBS7/15 checker,
                            registers, sequencer (trims, phases, delay, SS-LMS, eye scan)
```

## 1 Results

The table below gives the figures of the specification's rows and of the project's own rows at
each corner from the clean-clone sign-off run of commit 79e5980 (`.ci/run`, HOME empty). Every
analog figure is from the schematic (nothing is drawn on ASAP7). The lane bench first builds the
model's tables at its corner, on the lane's own instances under its mismatch draw (seed 1, 10 mV
sigma of threshold on every transistor), trains `khafe_core` on the model with cocotb and
Verilator, and then runs the whole transistor lane, under the same draw, on the trained codes at
a 2 ps step limit. It sends 300 bits of PRBS7 and compares 280 at each corner. A short transistor run
proves no low error rate, and ngspice's devices are silent in transient, so the lane's zero
errors say only that those bits were right.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bits compared at the deserialiser outputs | 280 | 280 | 280 | at least 254 | lane |
| Bit errors | 0 | 0 | 0 | 0 | lane |
| Eye height at the slicer input | 59.8 mVppd | 67.9 mVppd | 55.1 mVppd | at least 40 | lane |
| Eye width at the slicer input | 0.92 UI | 0.94 UI | 0.88 UI | at least 0.40 | lane |
| Trained sampling instant from the eye centre, worse of even and odd | 0.045 UI | 0.035 UI | 0.034 UI | at most 0.10 | lane |
| Even-to-odd spacing of the trained instants (project row) | 0.000 UI | 0.018 UI | 0.016 UI | at most 0.03 | lane |
| Data and monitor lines, latest and earliest change after clk2g rises at the routed logic's pins (project rows) | 331.7, 312.8 ps | 366.8, 338.7 ps | 311.0, 297.1 ps | at most 400; at least 275 (the logic's input delays) | lane |
| Model eye against the transistor eye | 6.8 % | 1.7 % | 15.0 % | at most 20 | lane |
| Eye scan against the transistor eye | 8.2 % | 14.5 % | 4.8 % | at most 20 | lane |
| Energy from termination to deserialiser outputs | 0.341 pJ/bit | 0.262 pJ/bit | 0.525 pJ/bit | at most 1.3 at tt (stretch 0.9) | lane |
| Timing margin at 1e-12, 0.3 ps rms jitter (estimate) | 0.68 UI | 0.59 UI | 0.62 UI | at least 0.20 | model |
| Bring-up to a trained and scanned lane | 1,497,419 | 1,415,504 | 1,629,924 | at most 4,194,304 word clocks | model |
| Tap delay, shortest code | 24.5 ps | 34.4 ps | 18.0 ps | at most 55 | delay |
| Tap delay, longest code | 107.9 ps | 150.4 ps | 71.9 ps | at least 70 | delay |
| Tap delay, largest step | 3.75 ps | 4.38 ps | 2.62 ps | at most 4.5 | delay |
| Loaded delay cell, 8 GHz droop (project row) | 0.74 dB | 0.81 dB | 0.60 dB | at most 1 | delay |
| FFE gain loss at ±0.4 V (project row) | 7.3 % | 6.1 % | 7.7 % | at most 10 | delay |
| Monitor phase, monotonic span | 113.9 ps | 186.9 ps | 69.4 ps | at least 62.5 | phase |
| Monitor phase, largest step | 2.13 ps | 3.82 ps | 1.72 ps | at most 4 | phase |
| Monitor word slip at phase codes 0 and 63 (project rows) | 0, 0 | 0, 0 | 0, 0 | 0 | clocking |
| Trim DAC reach, smaller sign | 70.1 mV | 75.6 mV | 73.9 mV | at least 50 | dac |
| Threshold DAC, largest step | 1.600 mV | 1.850 mV | 1.600 mV | at most 2 | dac |
| Slicer offset after trim, worst of 21 samples | 4.25 mV | 4.75 mV | 4.25 mV | at most 8 | slicer_mismatch |
| Even-to-odd spacing after the skew trim, worst of 20 draws (project row) | 0.0030 UI | 0.0031 UI | 0.0034 UI | at most 0.03 | clock_mismatch |
| Skew trim, largest step (project row) | 0.35 ps | 0.39 ps | 0.33 ps | at most 0.6 | clock_mismatch |
| Flash ADC after trim, DNL, INL and offset (project rows) | 0.12, 0.18, 0.27 LSB | 0.25, 0.16, 0.28 LSB | 0.11, 0.11, 0.03 LSB | at most 0.5 each | adc |
| Flash ADC energy a conversion (project row) | 108.6 fJ | 80.4 fJ | 158.0 fJ | at most 500 | adc |
| Logic bench cases failed | 1 of 47 (`nominal`, pending) | | | 0 | logic, on the model |
| Unreachable offset flagged | 1 | | | 1 | logic, on the model |
| Outputs unknown after reset | 0 | | | 0 | reset, Icarus |
| Routed logic: violations; setup and hold slack at the slow and fast corners | 0; +0.035, +0.025, +0.070, +0.021 ns | | | 0; at least 0 | flow |
| Routed logic: word and line clock periods, derate | 2.0 ns, 0.5 ns, 5 % | | | as constrained | flow |

The timing margin and bring-up are from the model part of the lane bench, which runs the model
bench's tables and training with the same seeds. The model's rate is an estimate from a
statistical eye with the noise of `.noise` at the trained codes and 0.3 ps rms clock jitter.
Rows that the table shows unmet stand in `signoff/pending` with their reasons.

The clean-clone run of commit 79e5980 (`.ci/run`, HOME empty, CI=true, on this machine's eight
cores) passed with SIGNOFF OPEN in 75.4 minutes of wall time: 545 unit tests passed, 45 of the
46 specification items passed, all but `logic_failures` (in `signoff/pending`), and all four
faults were caught. Its block benches gave the same figures as the run of commit 3c60dac, and
the ff lane and model the same but for the lines' new rows. At tt and ss the model trained
other codes (skew code 19 against 21 at tt, timing margin 0.68 against 0.55 UI), which moved
the lane's figures there. The model bench at tt on commit bf64884, without the logic's load on
the lines, gave the same training as this run (signoff sim), so the change does not come from
that load. Its cause was not traced: this machine's packages were installed afresh from
`requirements.txt` (NumPy 2.4.6, SciPy 1.17.1, scikit-rf 2.3.0), and it ran every bench about
1.7 to 2 times as slowly as the machine of the run of 3c60dac. The run took 471.5 CPU minutes
(user plus system time), against the budget of 200 and 292.1 in the run of 3c60dac, and the
flow alone took 198.1 (`flow_cpu` and `ci_cpu_budget` in `signoff/pending`). The CPU minutes of
each bench a corner (tt, ss, ff) in that run are given in the table below, against the caps of
the architecture (section 8). Eight benches ran at once on eight cores. On this machine every
bench but reset went over its cap at one corner or more (`bench_cpu_caps`). The logic's load on the lines adds about 6 % to
the lane's transient: 358 against 339 CPU seconds for the first 5 ns at tt (design runs). No
run on two cores was made: at this CPU time it could not finish in CI's 120 minutes.

| Bench | tt | ss | ff | Cap a corner |
|---|---|---|---|---|
| lane, model included | 28.0 | 25.4 (24.2 with doubled wire) | 31.1 | 22 |
| model | 8.3 | 7.5 | 7.9 | 5 |
| phase | 13.5 | 12.2 | 14.6 | 8 |
| adc | 6.2 | 5.7 | 7.2 | 3 (target) |
| slicer_mismatch | 5.6 | 4.8 | 5.0 | 4 |
| clocking | 3.8 | 3.5 | 4.1 | 3 |
| clock_mismatch | 3.2 | 2.9 | 3.7 | 3 |
| dac | 3.5 | 3.7 | 3.5 | 2 |
| delay | 2.1 | 1.3 | 1.3 | 2 |
| logic | 5.3 | | | 5 |
| reset | under 0.1 | | | 1 |
| flow | 198.1 | | | 50 |
| faults: `checker_without_lock` (own test), `dcode_bits_swapped` (delay at three corners), `threshold_msb_halved` (own test at tt), `word_clock_root_not_kept` (flow through its clock tree) | 1.0, 3.9, under 0.1, not printed (the flow stops in the clock tree step); 800 s of wall time in all | | | 25 for every fault |

## 2 Set-up and commands

Two commands do all the set-up on a fresh machine. Each installs the Python packages it
needs (`requirements.txt`) before it runs.

| Command | What it does |
|---|---|
| `make model` | Builds the model's tables at the typical corner, trains the logic on them and prints the model's figures (`signoff sim signoff/khafe.toml model --corner tt`) |
| `make lane` | The same, then the whole transistor lane on the trained codes (`signoff sim signoff/khafe.toml lane --corner tt`) |
| `make test` | Runs the unit tests (`pytest`), prints `signoff/pending` and runs `signoff run signoff/khafe.toml` whole |
| `make logic` | Runs the logic's lint, gearbox bench, reset test and a bring-up smoke bench (`benches/logic/Makefile`) |
| `make spread` | Builds the model's tables at tt, ss and ff and trains the logic six times at each (noise seeds 1 to 3, PRBS7 and PRBS15), printing each training's codes and timing margin (`python3 -m khafe.spread`, outside CI, about 17 CPU minutes a corner) |
| `make crossings` | Runs each block's shortest bench at the four crossed corners (`python3 -m khafe.crossings`, outside CI, about 48 CPU minutes) |
| `make startstate CORNER=tt` | Releases the dividers from each of their four start states, with and without a reset pulse (`benches/startstate.sp`, outside CI, 10 to 13 CPU minutes a corner) |
| `make codesteps` | Steps both phase codes and both selects on the running clock path at tt, ss and ff (`python3 -m khafe.codesteps`, outside CI) |
| `make wirestudy` | Runs the lane at tt, ss and ff with the FFE wire loads as estimated and doubled, and writes `doc/margin_table.rst` (`python3 -m khafe.wiretable`, outside CI, about 90 CPU minutes) |
| `make clockphases` | Runs the lane at ss and ff with the bench clock 0.25 and 0.5 UI later, and writes the table of those runs (outside CI, about 55 CPU minutes) |
| `make bathtub` | Runs the model bench at tt and draws `doc/bathtub_tt.png` (`python3 -m khafe.tubplot`, about 3.5 CPU minutes) |
| `make tablecheck` | Builds the model's threshold table at tt and checks its steps (`python3 -m khafe.model.tablecheck threshold --corner tt`) |
| `make flow` | Takes the training logic through the stock OpenROAD flow on the ASAP7 cells and times it at the slow and fast corners (`python3 flow/flow.py` under `signoff sim`, the flow bench) |
| `make routeplot` | Draws `doc/logic_routed.png` from the routed layout of `make flow` (`flow/plot.py`, KLayout's Python module) |
| `make portload RUN="..."` | Writes `flow/khafe_logic_load.sp`, the cells and routed capacitance that each data and monitor line and `clk2g` drive in the routed logic of `make flow`, which the lane bench puts on the receive slice's outputs (`flow/portload.py`) |
| `make adc` | Runs the flash ADC's bench at tt, ss and ff (`python3 -m khafe.adc` under `signoff sim`) |
| `make clockmis` | Runs the clock-path mismatch bench at tt, ss and ff (`python3 -m khafe.clockmis` under `signoff sim`) |
| `make dacsupply CORNER=tt` | Static supply current of the trim and threshold DACs (`benches/dac_supply.sp`, one operating point) |

`.ci/run` calls `make test` after installing what it uses. `make model` and `make lane` print
the step that they are in (tables, training with its word clocks, the transistor lane with the
simulated time reached) and the log that grows meanwhile. The other long targets name the
folder where their logs grow.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 kit
under `PDK_ROOT` (models and `bsimcmg.osdi`), Icarus Verilog, Verilator, Yosys with
`read_slang`, a C++ compiler, Python 3.11 with numpy, scipy, numba, scikit-rf, cocotb,
matplotlib, pillow and pytest from PyPI, OpenROAD with OpenSTA and the OpenROAD-flow-scripts
under `FLOW_HOME` with their ASAP7 platform, KLayout's Python module for the routed plot, and
the sign-off command `signoff`. `.ci/run` installs
ngspice, Icarus Verilog, Verilator, Yosys and g++ from Debian where they are missing. The
reset test takes the logic's ports from Yosys's `read_slang`, which Debian's Yosys may lack.
`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything which failed is listed in `signoff/pending`.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block, with sizing comments; `khafe_ffe.sp` and `khafe_rx.sp` only instantiate leaves |
| `channel/` | The RLGC channel ladder and the transmitter's pad network (bench environment, not IP) |
| `benches/` | Plain ngspice decks for single blocks; `benches/logic/` holds the logic bench, the reset test and the gearbox bench |
| `rtl/` | Training logic, one SystemVerilog module a file |
| `flow/` | Design configuration, constraints and hooks of the stock OpenROAD flow, the flow bench's script and the routed plot |
| `khafe/` | Model and lane benches, lane deck, phase-deck generator, training runner and the measurement code (PRBS, compare, eye, energy, ngspice runner) |
| `khafe/model/` | Bit-by-bit model: channel fit, block tables from ngspice, link and statistical eye |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code, the model and the training runner; `tests/cases/` holds their inputs |
| `doc/` | Datasheet, design review, design failures and plots |

Some files are generated and committed with their generators. `benches/phase.sp` is written
by `python3 -m khafe.phasedeck`, which also writes the model's shorter phase-table deck at run
time. `doc/channel_loss.png` is drawn by `channel/plot_loss.py` from the table that
`benches/channel_ac.sp` writes, `doc/eye_tt.png` and `doc/eye_ss.png` by `python3 -m
khafe.eyeplot` from the folders of the tt and ss lane runs, and `doc/training_tt.png` by
`python3 -m khafe.traceplot` from the tt lane run's training result. `doc/delay_margin.png` is
drawn by `python3 -m khafe.delaymargin` (`make delaymargin`), and
`tests/cases/channel_ladder_tt.txt` is written by `python3 -m tests.cases.channel_ladder`.
`doc/margin_table.rst` and `doc/clock_phases.rst` are written by `python3 -m khafe.wiretable`
(`make wirestudy`, `make clockphases`), and `doc/bathtub_tt.png` by `python3 -m khafe.tubplot`
(`make bathtub`). `doc/logic_routed.png` is drawn by `flow/plot.py` (`make routeplot`) from the
flow's routed layout, and `doc/rows_table.rst` by `python3 -m khafe.rowtable` from the folder
of a sign-off run.

