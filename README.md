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
 │ khafe_term ─► khafe_input ─► khafe_delay ×4 (+1 dummy) ◄─ khafe_dcode     │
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

The table below gives the figures of the specification's rows that the project measures now,
from one run of `signoff run signoff/khafe.toml` by `.ci/run` on a clean clone of commit
5d1bd0c. Every analog figure is from the schematic (nothing is drawn on ASAP7), with a 1 ps
step limit. The lane sent 330 bits of PRBS7 at each corner and compared 304. A short transistor
run proves no low error rate, and ngspice's devices are silent in transient, so the lane's zero
errors say only that those bits were right.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bits compared at the deserialiser outputs | 304 | 304 | 304 | at least 254 | lane |
| Bit errors | 0 | 0 | 0 | 0 | lane |
| Eye height at the slicer input | 236.7 mVppd | 187.0 mVppd | 227.3 mVppd | at least 40 | lane |
| Eye width at the slicer input | 0.70 UI | 0.66 UI | 0.86 UI | at least 0.40 | lane |
| Sampling instant from the eye centre, worse of even and odd | 0.087 UI | 0.139 UI | 0.180 UI | at most 0.10 (not met at ss, ff) | lane |
| Energy from termination to deserialiser outputs | 0.372 pJ/bit | 0.275 pJ/bit | 0.577 pJ/bit | at most 1.3 at tt (stretch 0.9) | lane |
| Eye height, FFE wire loads doubled | | 177.6 mVppd | | stretch, at least 40 at ss | lane |
| Tap delay, shortest code | 36.6 ps | 53.2 ps | 25.6 ps | at most 55 | delay |
| Tap delay, longest code | 108.8 ps | 151.4 ps | 72.7 ps | at least 70 | delay |
| Tap delay, largest step | 2.75 ps | 4.29 ps | 1.69 ps | at most 4.5 | delay |
| Loaded delay cell, 8 GHz droop (project row) | 0.84 dB | 0.62 dB | 0.71 dB | at most 1 | delay |
| FFE gain loss at ±0.4 V (project row) | 7.2 % | 6.0 % | 7.7 % | at most 10 | delay |
| Monitor phase, monotonic span | 115.3 ps | 188.1 ps | 71.3 ps | at least 62.5 | phase |
| Monitor phase, largest step | 1.97 ps | 3.28 ps | 1.40 ps | at most 4 | phase |
| Logic bench cases failed | 0 of 16 | | | 0 | logic, on the model |
| Unreachable offset flagged | 1 | | | 1 | logic, on the model |
| Outputs unknown after reset | 0 | | | 0 | reset, Icarus |

The whole run took 47 minutes on 8 cores. The lane command took 50.9 CPU minutes at tt, 46.6 at
ss, 52.8 at ff and 46.6 at ss with doubled wire loads, each with its 128-bit monitor run at
phase code 63 beside the main run; the delay bench took 0.9 to 1.2 CPU minutes a corner, the
logic bench 3.4 and the reset test 0.04. The phase deck does not print its CPU time. The lane
commands alone took 197 CPU minutes, so the whole run is over the 200 CPU minutes of the
budget, and would take well over 100 minutes on a 2-core machine (an estimate, not run).

The lane runs on static codes picked by `python3 -m khafe.codes` from transistor runs at each
corner (Khafe datasheet, section 7). The training logic and the bit-by-bit model are built and
close their loops in the logic bench, whose nominal bring-up on the model takes 1,278,103 word
clocks (2^22 is 4,194,304), but the lane does not yet train in its own run, so the model and
scan agreement rows, the timing margin and the bring-up row are open. The model's own estimate
of the timing margin at 1e-12, with 0.3 ps rms jitter and the slicers at the eye centre, is
0.64 to 0.66 UI (datasheet, section 9). The lane runs with nominal devices, without a mismatch
draw. Rows not yet met and parts not yet built stand in `signoff/pending`, which CI prints.

## 2 Set-up and commands

Two commands do all the set-up on a fresh machine. Each installs the Python packages it
needs (`requirements.txt`) before it runs.

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at the typical corner (`signoff sim signoff/khafe.toml lane --corner tt`) |
| `make test` | Runs the unit tests (`pytest`), prints `signoff/pending` and runs `signoff run signoff/khafe.toml` whole |
| `make logic` | Runs the logic's lint, gearbox bench, reset test and a bring-up smoke bench (`benches/logic/Makefile`) |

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
| `khafe/` | Lane bench, code picker, training runner and the measurement code (PRBS, compare, eye, energy, ngspice runner) |
| `khafe/model/` | Bit-by-bit model: channel fit, block tables from ngspice, link and statistical eye |
| `codes/` | Static codes of the lane at each corner, written by `python3 -m khafe.codes` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code, the model and the training runner; `tests/cases/` holds their inputs |
| `doc/` | Datasheet, design review, design failures and plots |

Some files are generated and committed with their generators. `doc/channel_loss.png` is drawn
by `channel/plot_loss.py` from the table that `benches/channel_ac.sp` writes, and
`doc/eye_tt.png` and `doc/eye_ss.png` by `python3 -m khafe.eyeplot` from the folders of the tt
and ss lane runs. The codes in `codes/` are written
by `python3 -m khafe.codes --corner CORNER`, and each file names that command.
