# Khafe

Khafe is a 16 Gb/s NRZ receive slice for the host-side electrical input of an optical-module
retimer, designed on the ASAP7 predictive FinFET kit at 0.7 V. Its equaliser is an
inverter-based analog receive FFE with five taps and single-path Padé-inspired delays. Two
half-rate StrongARM slicers with offset trim, a monitor slicer with a threshold DAC and its own
phase delay, and CMOS 1:4 deserialisers follow. Every block is a hand-written ngspice
subcircuit in `circuits/`.

```
 bench TX ──AC──► host trace ─ connector ─ module trace ─ pad+ESD 150 fF
 800 mVppd             (channel/khafe_channel.sp, 14.0 dB at 8 GHz)    │ inp/inn
                                                                        ▼
 ┌──────────────────────────────── khafe_rx ─────────────────────────────────┐
 │ khafe_term ─► khafe_input ─► khafe_delay ×4 (one shared 5-bit code)       │
 │                   │            │      │      │      │                     │
 │              khafe_coef ×5 (5 bits + sign) ──► khafe_sum ─► sp/sn          │
 │   sp/sn ─► khafe_slicer even (ckd) + khafe_dac ─► khafe_deser ─► d0..d3    │
 │         ─► khafe_slicer odd (ckdb) + khafe_dac ─► khafe_deser ─► d4..d7    │
 │         ─► khafe_slicer monitor (ckm) + khafe_dac + khafe_vth              │
 │                                   ─► khafe_deser ─► khafe_retime ─► m0..m3 │
 │ khafe_clkrx ─┬─► khafe_phase (data) ─► ckd, ckdb ─► khafe_div2 ×2 ─► clk2g │
 │              └─► khafe_phase (monitor) ─► ckm ─► khafe_div2 ×2             │
 └───────────────────────────────────────────────────────────────────────────┘
```

## 1 Results

The table below gives the figures of the specification's rows that the project measures now.
Every figure comes from a schematic simulation (nothing is drawn on ASAP7), in the one run named
below the table. The lane figures are from 330 bits of PRBS7 sent, of which the bits compared
are given. A short transistor run proves no low error rate, and ngspice's devices are silent in
transient, so the lane's zero errors say only that those bits were right.

| Figure | tt | ff | Limit | Source |
|---|---|---|---|---|
| PRBS7 bits compared at the deserialiser outputs | 304 | 304 | at least 254 | lane |
| Bit errors | 0 | 0 | 0 | lane |
| Eye height at the slicer input | 26.4 mVppd | 25.1 mVppd | at least 40 (not met) | lane |
| Eye width at the slicer input | 0.53 UI | 0.67 UI | at least 0.40 | lane |
| Sampling instant from the eye centre, worse of even and odd | 0.038 UI | 0.139 UI | at most 0.10 (not met at ff) | lane |
| Energy from termination to deserialiser outputs | 0.281 pJ/bit | 0.428 pJ/bit | at most 1.3 at tt (stretch 0.9) | lane |
| Tap gain at full code, taps 0 to 4 | 0.308, 0.617, 0.625, 0.319, 0.323 | 0.294, 0.582, 0.583, 0.295, 0.295 | 0.3 and 0.6 planned | lane, `.ac` |
| Monitor word slip at phase codes 0 and 63 | 0 and 0 | 0 and 0 | 0 | lane |
| Tap delay, shortest code | 33.9 ps | 21.6 ps | at most 55 (ss: 52.9) | delay |
| Tap delay, longest code | 103.6 ps | 72.6 ps | at least 70 (ss: 129.0) | delay |
| Tap delay, largest step | 3.87 ps | 3.18 ps | at most 4.5 (ss: 3.87) | delay |
| Monitor phase, monotonic span | 115.3 ps | 71.3 ps | at least 62.5 (ss: 188.1) | phase |
| Monitor phase, largest step | 1.97 ps | 1.40 ps | at most 4 (ss: 3.28) | phase |

Every figure in the table comes from one run of `signoff run signoff/khafe.toml` by `.ci/run` on
a clean clone of commit d6c41cb, with a 1 ps step limit, from the schematic. The lane sent 330
bits of PRBS7 at each corner. The lane at ss did not run, because no codes at ss have been
picked (Khafe design failures, section 4), so every lane row that holds at every corner stays
open. The whole run took 37.8 minutes on 8 cores and 134 CPU minutes. The lane command took 47.9
CPU minutes at tt and 51.0 at ff, each with its 128-bit monitor run at code 63 beside the main
run. On a 2-core machine the whole run would take about 70 minutes, an estimate from the CPU
minutes that was not run. With the FFE wire loads doubled, a design run of the lane at tt
(`make lane`) gave an eye height of 26.6 mVppd against 26.4 mVppd.

The lane runs on static codes picked by `python3 -m khafe.codes` from transistor runs at each
corner (Khafe datasheet, section 7). They are not yet trained by the logic, which is not
built, and the lane runs with nominal devices, without a mismatch draw. Rows not yet met and
parts not yet built stand in `signoff/pending`, which CI prints.

## 2 Set-up and commands

Two commands do all the set-up on a fresh machine. Each installs the Python packages it
needs (`requirements.txt`) before it runs.

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at the typical corner (`signoff sim signoff/khafe.toml lane --corner tt`) |
| `make test` | Runs the unit tests (`pytest`), prints `signoff/pending` and runs `signoff run signoff/khafe.toml` whole |

`.ci/run` calls `make test` after installing what it uses.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 kit
under `PDK_ROOT` (models and `bsimcmg.osdi`), Python 3.11 with numpy, matplotlib, pillow and
pytest from PyPI, and the sign-off command `signoff`.
`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything which failed is listed in `signoff/pending`.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block, with sizing comments; `khafe_ffe.sp` and `khafe_rx.sp` only instantiate leaves |
| `channel/` | The RLGC channel ladder and the transmitter's pad network (bench environment, not IP) |
| `benches/` | Plain ngspice decks for single blocks |
| `khafe/` | Lane bench, code picker and the measurement code (PRBS, compare, eye, energy, ngspice runner) |
| `codes/` | Static codes of the lane at each corner, written by `python3 -m khafe.codes` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | Datasheet, design review, design failures and plots |

Two files are generated and committed with their generators. `doc/channel_loss.png` is drawn by
`channel/plot_loss.py` from the table that `benches/channel_ac.sp` writes, and `doc/eye_tt.png`
by `python3 -m khafe.eyeplot` from the folder of a tt lane run. The codes in `codes/` are written
by `python3 -m khafe.codes --corner CORNER`, and each file names that command.
