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
 └───────────────────────────────────────────────────────────────────────────┘
   d0..d7, m0..m3, clk2g ─► khafe_logic (rtl/): gearbox 4:1, PRBS7/15 checker,
                            registers, sequencer (trims, phases, delay, SS-LMS, eye scan)
```

## 1 Results

The table below gives the figures of the specification's rows at each corner, from one
`signoff sim signoff/khafe.toml BENCH --corner CORNER` run of each bench on the committed
circuits (design runs of this revision, not the clean-clone sign-off run). Every analog figure
is from the schematic (nothing is drawn on ASAP7). The lane bench first builds the model's
tables at its corner, trains `khafe_core` on the model with cocotb and Verilator, and then runs
the whole transistor lane on the trained codes, at a 2 ps step limit. It sends 300 bits of
PRBS7 and compares 272 to 279. A short transistor run proves no low error rate, and ngspice's
devices are silent in transient, so the lane's zero errors say only that those bits were right.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bits compared at the deserialiser outputs | 272 | 272 | 272 | at least 254 | lane |
| Bit errors | 0 | 0 | 0 | 0 | lane |
| Eye height at the slicer input | 91.9 mVppd | 90.9 mVppd | 88.4 mVppd | at least 40 | lane |
| Eye width at the slicer input | 0.89 UI | 0.88 UI | 0.92 UI | at least 0.40 | lane |
| Trained sampling instant from the eye centre, worse of even and odd | 0.062 UI | 0.077 UI | 0.061 UI | at most 0.10 | lane |
| Model eye against the transistor eye | 7.0 % | 9.9 % | 3.4 % | at most 20 | lane |
| Eye scan against the transistor eye | 10.8 % | 4.9 % | 9.4 % | at most 20 | lane |
| Energy from termination to deserialiser outputs | 0.351 pJ/bit | 0.264 pJ/bit | 0.552 pJ/bit | at most 1.3 at tt (stretch 0.9) | lane |
| Eye height, FFE wire loads doubled | 99.0 mVppd | 98.5 mVppd | 102.8 mVppd | stretch, at least 40 at ss | lane |
| Timing margin at 1e-12, 0.3 ps rms jitter (estimate) | 0.71 UI | 0.61 UI | 0.68 UI | at least 0.20 | model |
| Worst timing margin of six trainings (estimate, design target) | 0.71 UI | 0.61 UI | 0.68 UI | at least 0.40 | `make input CORNER=tt` | Return loss of the termination and input stage behind the pad and ESD, from `.ac` at one corner (`benches/input_ac.sp`) |
| `make delaymargin` | Builds the model's tables at tt, ss and ff and prints, at every delay code, the model's eye and timing margin with taps fitted at that code, and draws `doc/delay_margin.png` (`python3 -m khafe.delaymargin`, outside CI, about 4.3 CPU minutes for the three corners) |
| `make spread` |
| Bring-up to a trained and scanned lane | 1,488,597 | 1,372,521 | 1,681,433 | at most 4,194,304 word clocks | model |
| Tap delay, shortest code | 36.6 ps | 53.2 ps | 25.6 ps | at most 55 | delay |
| Tap delay, longest code | 108.8 ps | 151.4 ps | 72.7 ps | at least 70 | delay |
| Tap delay, largest step | 2.75 ps | 4.29 ps | 1.69 ps | at most 4.5 | delay |
| Loaded delay cell, 8 GHz droop (project row) | 0.84 dB | 0.62 dB | 0.71 dB | at most 1 | delay |
| FFE gain loss at ±0.4 V (project row) | 7.2 % | 6.0 % | 7.7 % | at most 10 | delay |
| Monitor phase, monotonic span | 113.8 ps | 187.2 ps | 69.3 ps | at least 62.5 | phase |
| Monitor phase, largest step | 2.17 ps | 3.56 ps | 1.83 ps | at most 4 | phase |
| Monitor word slip at phase codes 0 and 63 (project rows) | 0, 0 | 0, 0 | 0, 0 | 0 | clocking |
| Logic bench cases failed | 1 of 39 (`prbs15_phase`, pending) | | | 0 | logic, on the model |
| Unreachable offset flagged | 1 | | | 1 | logic, on the model |
| Outputs unknown after reset | 0 | | | 0 | reset, Icarus |

The lane, model and logic figures are from design runs on commit 36eaeb3, and the six
trainings a corner from one `make spread` on the same commit. The delay and reset figures are
from the clean-clone sign-off run of commit 5d1bd0c, and the phase and clocking figures from
that of commit 9e214c0, whose circuits they test are unchanged here. The timing margin and
bring-up are from the model part of the lane bench, which runs the model bench's tables and
training with the same seeds. The model's rate is an estimate from a statistical eye with the
noise of `.noise` at the trained codes (2.56, 3.39 and 2.37 mV rms at tt, ss and ff) and
0.3 ps rms clock jitter. The lane runs with nominal devices, without a mismatch draw.

A clean-clone run of `.ci/run` on commit 825b4ef (HOME empty, CI=true, on six cores with
`taskset -c 2-7`) passed with SIGNOFF OPEN in 22 minutes and gave the same lane figures as the
table at every corner. Its user plus system time was 107.8 CPU minutes. The lane bench took
15.1, 14.2 and 16.5 CPU minutes at tt, ss and ff and 13.7 at ss with doubled wire loads, the
model bench 3.9, 3.8 and 4.3, the phase bench 8.0, 7.2 and 9.0, the clocking bench 2.3, 2.1
and 2.5, the delay bench 0.4 to 0.5, the logic bench 2.3 and the reset test under 0.1, and
the logic fault 1.0. Within that run the training logic's repair costs 3.4 CPU minutes: 1.5
more for the seven trainings (1.0 to 1.3 each), 0.9 more for the logic bench and 1.0 for the
logic fault. The same run of commit 715ab01, before the repair, took 117.7 CPU minutes on this
machine in the same set-up, but benches that did not change took 11 to 29 % longer in it, so
the machine's speed varied between the two runs by about that much. A run of commit 825b4ef
pinned to two cores (`taskset -c 0,1`, alongside the six-core run) passed in 65 minutes with
the same verdict, and its user plus system time was 126.6 CPU minutes, 17 % more than the
six-core run of the same commit. The phase bench, the
model's phase-table deck and the clocking bench run at the lane's 2 ps step limit and charge
tolerance. Only the phase bench at ff (9.0 against 8) is over its CPU cap (architecture,
section 8). Rows not yet met and parts not yet built stand in
`signoff/pending`, which CI prints.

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

`.ci/run` calls `make test` after installing what it uses.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 kit
under `PDK_ROOT` (models and `bsimcmg.osdi`), Icarus Verilog, Verilator, Yosys with
`read_slang`, a C++ compiler, Python 3.11 with numpy, scipy, numba, scikit-rf, cocotb,
matplotlib, pillow and pytest from PyPI, and the sign-off command `signoff`. `.ci/run` installs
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

