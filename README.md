# Ebetrace

Ebetrace is an eight-cell capacitive fingerprint read-out row in SKY130, product IP for a mobile
fingerprint sensor. Each cell is an active output voltage feedback (AOVF) charge-transfer
integrator: the cell output drives the met4 shield under the sensor plate, so the 60-100 fF
plate-to-shield capacitance carries no charge and the 0.2-1.5 fF finger signal integrates on
C_Y' (about 35 fF) with -Vdd·C_f/(C_f + C_Y') per transfer. After n = 4, 8 or 16 transfers an
8:1 mux and a source follower read the cells into a 1 pF ADC sample capacitor, one 500 ns slot
each. A SystemVerilog controller sequences the frame.

```
 CLK 2MHz ─┐        ┌─────────────────────── ebetrace_row ──────────────────────────┐
 START ─┐  │        │  IBIAS→[bias]─VBN──────────────┬──────────────┐               │
 NSEL ──┤  ▼        │                               │              │               │
 ┌──────┴─────────┐ │  CLK,EN→[clkgen]─PH1/PH1B/PH2/PH2B,RSTI/RSTIB  │               │
 │ ebetrace_ctrl  │─┼─ EN,RST     │    └─PH1→[bezel_drv]─BEZEL──┐  │               │
 │ (SV, d_cosim)  │─┼─ SEL[2:0]   ▼                   finger: 1MΩ+C_f (bench)       │
 └──────┬─────────┘ │  8 x [sensor_cell]: PLATE_i ◄──────────┘  │                   │
   SAMPLE,BUSY,DONE │        OUT_i (= SHIELD_i) ──► [colmux] ──► [outbuf] ──► AOUT ─┼─ 1 pF (ADC)
                    │  VSTART ─► every cell's reset switch                          │
                    └────────────────────────────────────────────────────────────────┘
```

## Results

Transistor-level schematic (no layout yet: the plate is a 15 fF bench estimate, C_drawn = 0).
Run: `signoff run signoff/ebetrace.toml`, 2026-12-22, commit 4d6ef27 (the blocks and benches
as committed here). The limits are the specification's; rows below the line are the
architecture's budgets, judged by the same run.

| figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|
| Vsense 0.5 vs 1.0 fF, n = 8, at AOUT (`row.vsense_mv`) | 208.1 mV | 165.2 mV | 256.2 mV | ≥ 150 mV | met (schematic) |
| shield, C_shield 60 → 100 fF (`shield.dvout_mv`) | 1.3 mV | 14.4 mV | 14.95 mV | ≤ 15 mV | met, no margin at ff_hot |
| linearity (`row.lin_err_pct`) | 0.76 % | 1.75 % | 0.24 % | ≤ 3 % | met |
| cell-to-cell sigma, 30 seeds (`mismatch.vout_mv`) | 45.2 mV | – | – | ≤ 20 mV | **missed** (pending) |
| output noise (`model.noise_mv`) | – | – | – | ≤ 2 mV | **not built** (pending) |
| OTA phase margin (`ota_pm.pm_deg`) | 68.2° | 69.7° | 68.3° | ≥ 60° | met |
| row current (`row.i_row_ua`), bezel apart | 23.5 µA | – | – | ≤ 25 µA | met |
| model agreement (`model.vsense_err_pct`) | – | – | – | ≤ 10 % | **not built** (pending) |
| stretch: Vsense 0.2 vs 0.5 fF, n = 16 (`row16.vsense_mv`) | 255.4 mV | 198.4 mV | 313.0 mV | ≥ 150 mV | met |
| stretch: first step (`row.step_ratio_pct`) | 8.9 % | 1.5 % | 16.3 % | ≤ 10 % | missed at ff_hot (pending) |
| non-overlap / bezel fall margin (worst, ff_hot) | | | 6.5 / 6.1 ns | ≥ 5 / ≥ 3 ns | met |
| hold droop (`row.droop_mv`, worst, ff_hot) | | | 0.61 mV | ≤ 2 mV | met |
| buffer gain (worst slope, ss_cold) / readout settling | | 0.984 | 0.01 mV | ≥ 0.95 / ≤ 1 mV | met |

Bezel driver current (`row.i_bezel_ua`, excluded from the row current): 16.1 µA at tt.
Everything not met, and every part of the specification not built yet (the drawn cell, the
extracted rows, the model, the controller's flow, the datasheet), is listed with its figure and
reason in `signoff/pending`, which CI prints.

## Commands

Run the row (the controller model for d_cosim, then the row bench at tt, figures printed):

    make

Run the tests (the controller's Icarus bench, pytest, the whole sign-off run, the pending list;
this is what CI runs):

    make check

## Tools this project needs

- `signoff`, the machine's sign-off command. It judges the specification's rows; its last line
  is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything that
  failed is listed in `signoff/pending`; this first cut ends OPEN.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (the controller is co-simulated in the row
  benches), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reason for each size: `ota`, `sensor_cell`, `bias`, `clkgen`, `bezel_drv`, `colmux`, `outbuf`, the row top `ebetrace_row` |
| `rtl/` | `ebetrace_ctrl.sv`, the frame controller, and its Icarus bench |
| `benches/` | plain ngspice decks `row`, `row16`, `shield`, `mismatch`, `ota_pm`, `clkgen`, `readout`, `cell`, and the Vsense post script `vsense.py` |
| `sizing/` | gm/ID, delay, follower-range and switch on-resistance sweeps, their tables, and the sizing notes |
| `signoff/` | the configuration, the locked limits' copy and `pending` |
| `tests/` | pytest; `tests/cases/` synthetic staircases (written by `tests/cases/make_cases.py`); `tests/faults/` planted test bugs |
| `doc/` | `design_review.rst` (each design-review finding and what covers it), `failures.md` |
