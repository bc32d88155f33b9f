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

The table below gives the figures of the specification's rows at each corner from the
clean-clone sign-off run of commit 76de831 (`.ci/run`, HOME empty). Every analog figure is from
the schematic (nothing is drawn on ASAP7). The lane bench first builds the model's tables at
its corner, on the lane's own instances under its mismatch draw (seed 1, 10 mV sigma of
threshold on every transistor), trains `khafe_core` on the model with cocotb and Verilator, and
then runs the whole transistor lane, under the same draw, on the trained codes at a 2 ps step
limit. It sends 300 bits of PRBS7 and compares 272 to 279. A short transistor run proves no
low error rate, and ngspice's devices are silent in transient, so the lane's zero errors say
only that those bits were right.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bits compared at the deserialiser outputs | 272 | 279 | 272 | at least 254 | lane |
| Bit errors | 0 | 0 | 0 | 0 | lane |
| Eye height at the slicer input | 56.6 mVppd | 63.0 mVppd | 55.4 mVppd | at least 40 | lane |
| Eye width at the slicer input | 0.92 UI | 0.94 UI | 0.92 UI | at least 0.40 | lane |
| Trained sampling instant from the eye centre, worse of even and odd | 0.071 UI | 0.104 UI | 0.061 UI | at most 0.10 | lane |
| Model eye against the transistor eye | 10.7 % | 6.8 % | 9.5 % | at most 20 | lane |
| Eye scan against the transistor eye | 7.1 % | 11.8 % | 4.0 % | at most 20 | lane |
| Energy from termination to deserialiser outputs | 0.338 pJ/bit | 0.251 pJ/bit | 0.524 pJ/bit | at most 1.3 at tt (stretch 0.9) | lane |
| Timing margin at 1e-12, 0.3 ps rms jitter (estimate) | 0.67 UI | 0.57 UI | 0.63 UI | at least 0.20 | model |
| Bring-up to a trained and scanned lane | 1,422,189 | 1,371,168 | 1,609,880 | at most 4,194,304 word clocks | model |
| Tap delay, shortest code | 24.5 ps | 34.4 ps | 18.0 ps | at most 55 | delay |
| Tap delay, longest code | 107.9 ps | 150.4 ps | 71.9 ps | at least 70 | delay |
| Tap delay, largest step | 3.75 ps | 4.38 ps | 2.62 ps | at most 4.5 | delay |
| Loaded delay cell, 8 GHz droop (project row) | 0.74 dB | 0.81 dB | 0.60 dB | at most 1 | delay |
| FFE gain loss at ±0.4 V (project row) | 7.3 % | 6.1 % | 7.7 % | at most 10 | delay |
| Input stage gain (project figure) | −1.020 | −0.980 | −1.031 | 0.95 to 1.05 in magnitude | delay |
| Monitor phase, monotonic span | 113.9 ps | 187.0 ps | 69.5 ps | at least 62.5 | phase |
| Monitor phase, largest step | 2.16 ps | 3.64 ps | 1.78 ps | at most 4 | phase |
| Trim DAC reach, smaller sign | 70.1 mV | 75.6 mV | 73.9 mV | at least 50 | dac |
| Threshold DAC, largest step | 1.600 mV | 1.850 mV | 1.600 mV | at most 2 | dac |
| Slicer offset after trim, worst of 21 samples | 4.25 mV | 4.75 mV | 4.25 mV | at most 8 | slicer_mismatch |
| Logic bench cases failed | 2 of 39 (`nominal`, `prbs15_phase`, pending) | | | 0 | logic, on the model |
| Unreachable offset flagged | 1 | | | 1 | logic, on the model |
| Outputs unknown after reset | 0 | | | 0 | reset, Icarus |

The timing margin and bring-up are from the model part of the lane bench, which runs the model
bench's tables and training with the same seeds. The model's rate is an estimate from a
statistical eye with the noise of `.noise` at the trained codes and 0.3 ps rms clock jitter.
Rows that the table shows unmet stand in `signoff/pending` with their reasons.

The clean-clone run of commit 76de831 (`.ci/run`, HOME empty, CI=true, all eight cores of
this machine) passed with SIGNOFF OPEN in 28.2 minutes: 237 unit tests passed, 26 of the 36
specification items passed, and the logic fault was caught. Its user plus system time was
143.5 CPU minutes, within the 200 of the budget. The rows it missed are all in
`signoff/pending`: the sampling offset at ss (0.104 UI against 0.10), the logic bench's two
failing cases and the eight rows of the flow that is not built. The CPU minutes of each bench a
corner (tt, ss, ff) in that run were: lane 18.8, 16.9 and 21.1 (17.9 at ss with doubled wire),
model 4.4, 4.2 and 4.9, phase 6.6, 6.1 and 7.6, slicer_mismatch 5.0, 5.2 and 5.5, clocking
2.5, 2.2 and 2.8, dac 1.7, 1.7 and 1.7, delay 1.0, 0.7 and 0.6, logic 2.8 and reset under
0.1; the logic fault took about 1.2. Eight benches ran at once, and CPU time on this machine
varies with the load by 10 to 30 %. Against the caps of the architecture (section 8) only the
slicer mismatch bench is over its 4 minutes, at every corner (`signoff/pending`,
`cpu_budget`). The stretch row `eye_height_double_wire` gave 64.8 mVppd at ss.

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

