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

RESULTS_TABLE

## 2 Set-up and commands

Two commands do all the set-up on a fresh machine. Each installs the Python packages it
needs (`requirements.txt`) before it runs.

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at the typical corner (`signoff sim signoff/khafe.toml lane --corner tt`) |
| `make test` | Runs the unit tests (`pytest`), prints `signoff/pending` and runs `signoff run signoff/khafe.toml` whole |

`.ci/run` calls `make test` after installing what it uses.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 kit
under `PDK_ROOT` (models and `bsimcmg.osdi`), Python 3.11 and the sign-off command `signoff`.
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
| `doc/` | Design review, design failures, plots |
