# Ebetrace

Ebetrace is an eight-cell capacitive fingerprint read-out row in SKY130, product IP for a mobile
fingerprint sensor. Each cell is an active output voltage feedback (AOVF) charge-transfer
integrator: the cell output drives the met4 shield under the sensor plate, so the 60-100 fF
plate-to-shield capacitance carries no charge and the 0.2-1.5 fF finger signal integrates on
the island capacitance C_eff (about 37 fF) with -Vdd·C_f/(C_f + C_eff) per transfer. After n = 4, 8 or 16 transfers an
8:1 mux and a source follower read the cells into a 1 pF ADC sample capacitor, one 500 ns slot
each. A SystemVerilog controller sequences the frame.

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, frame timing and results.

```
 CLK 2MHz ─┐        ┌─────────────────────── ebetrace_row ──────────────────────────┐
 START ─┐  │        │  IBIAS→[bias]─VBN──────────────┬──────────────┐               │
 NSEL ──┤  ▼        │                               │              │               │
 ┌──────┴─────────┐ │  CLK,EN,RST→[clkgen]─PH1/PH2,RSTI,CHOP (+ inverses)           │
 │ ebetrace_ctrl  │─┼─ EN,RST     │    └─PH1→[bezel_drv]─BEZEL──┐  │               │
 │ (SV, d_cosim)  │─┼─ SEL[2:0]   ▼                   finger: 1MΩ+C_f (bench)       │
 └──────┬─────────┘ │  8 x [sensor_cell]: PLATE_i ◄──────────┘  │                   │
   SAMPLE,BUSY,DONE │        OUT_i (= SHIELD_i) ──► [colmux] ──► [outbuf] ──► AOUT ─┼─ 1 pF (ADC)
                    │  VSTART ─► every cell's reset switch                          │
                    └────────────────────────────────────────────────────────────────┘
```

Each cell's OTA is a five-transistor NMOS-input follower whose PMOS mirror is
chopped: CHOP toggles at the PH1 rise that starts each transfer after the
first and at the one that starts the hold (eight edges at n = 8), so the
mirror's offset changes sign from one transfer to the next and cancels by the
time the cells are read. A level shift between the mirror's diode node and its gate
keeps the input pair saturated at the top of the range at ss_cold. C_S is a
small MIM capacitor beside a MOS capacitor, so the island capacitance moves by
4 % between corners. VSTART = 0.115 V + 0.74·vdd.

## Results

The sensor cell is drawn (`layout/sensor_cell.tcl`) and passes DRC, LVS and
extraction on its own (`signoff run signoff/sensor_cell.toml`: plate to shield
54.96 fF, plate to other nets 10.15 fF). The row's configuration simulates the
extracted sensor cell and every other block from its schematic, so a figure of
a bench holding sensor cells is marked extracted. The OTA alone (`ota_pm`),
the clock generator, the readout path and the controller are schematic. Runs:
`signoff sim signoff/ebetrace.toml BENCH --corner C`, 2026-12-23, after the
buffer's sink filter and the shift sink at L 4.5 (every bench that holds
the sensor cell, the readout and the model, at every corner); the clock
generator and controller figures are from `.ci/run` at commit f77388a
(those blocks have not changed since). `.ci/run` on a clean clone at commit
9d016eb (2026-12-23) gave SIGNOFF PASS for the sensor cell and SIGNOFF OPEN
for the row with 35 of 36 specification items met, the noise row open, and
every planted fault caught. The limits are the
specification's. Rows below the line are the project's own, from the
architecture's budgets.

| figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|
| Vsense 0.5 vs 1.0 fF, n = 8, at AOUT (`row.vsense_mv`) | 189.3 mV | 165.0 mV | 212.4 mV | ≥ 150 mV | met (extracted) |
| shield, C_shield 60 → 100 fF (`shield.dvout_mv`) | 0.7 mV | 4.9 mV | 8.0 mV | ≤ 15 mV | met (extracted) |
| linearity (`row.lin_err_pct`) | 1.01 % | 0.75 % | 1.54 % | ≤ 3 % | met (extracted) |
| cell-to-cell sigma, 30 seeds (`mismatch.vout_mv`) | 17.3 mV | – | – | ≤ 20 mV | met (extracted; first cut 45.2 mV) |
| output noise, estimate (`model.noise_mv`) | 3.10 mV | 2.73 mV | 3.47 mV | ≤ 2 mV | **missed**, out of reach (model; pending) |
| OTA phase margin, both chop states, drawn loads (`ota_pm.pm_deg`) | 73.4° | 78.5° | 73.0° | ≥ 60° | met (schematic OTA) |
| row current (`row.i_row_ua`), bezel apart | 22.5 µA | 21.6 µA | 24.2 µA | ≤ 25 µA | met (extracted) |
| model agreement, Vsense at n = 8 (`model.vsense_err_pct`) | 3.6 % | 3.0 % | 5.3 % | ≤ 10 % | met (model against extracted) |
| controller bench and reset test (`ctrl`) | 0 failures, 0 unknown | | | 0 | met |
| controller flow, slow and fast Liberty, 5 % derate (`flow`) | setup 147.4 ns, hold 0.185 ns, 0 violations | | | slack ≥ 0, 0 violations | met (routed; `signoff sim signoff/ebetrace.toml flow`, commit fc679c5) |
| stretch: Vsense 0.2 vs 0.5 fF, n = 16 (`row16.vsense_mv`) | 218.4 mV | 193.6 mV | 235.9 mV | ≥ 150 mV | met (extracted) |
| stretch: first step (`row.step_ratio_pct`) | 8.5 % | 4.9 % | 12.8 % | ≤ 10 % | missed at ff_hot (stretch, gates nothing) |
| C_eff of the island (`row.ceff_ff`) | 37.0 fF | 38.1 fF | 36.5 fF | 35.2-38.72 fF (ratio 1.10) | met (extracted) |
| PH2 settling at S2's opening (`cell.settle_pct`) | 0.26 % | 0.25 % | 0.27 % | ≤ 0.3 % | met (extracted) |
| OUT − Y at S2's opening, mean (`cell.sys_mv`) | 0.10 mV | −0.60 mV | 0.97 mV | ±1 mV | met (extracted) |
| shield with 30 % margin | 0.7 mV | 4.9 mV | 8.0 mV | ≤ 10.5 mV | met (extracted) |
| hold droop (`row.droop_mv`) | 0.51 mV | 1.07 mV | 0.83 mV | ≤ 2 mV | met (extracted) |
| hold margin, SAMPLE fall to next SEL change (`row.hold_margin_ns`) | 250.2 ns | 250.3 ns | 250.1 ns | ≥ 100 ns | met |
| readout at SAMPLE's fall (`readout.settle_err_mv`) | 0.37 mV | 0.35 mV | 0.38 mV | ≤ 1 mV | met (schematic) |
| non-overlap / bezel fall margin / CHOP edge (worst, ff_hot) | | | 6.5 / 6.1 / 6.9 ns | ≥ 5 / 3 / 5 ns | met (schematic) |

Bezel driver current (`row.i_bezel_ua`, excluded from the row current): 16.1 µA at tt.
The model's figures come from `signoff sim signoff/ebetrace.toml model
--corner C` (2026-12-23, model code of commit 84a4390 with the readout band
from 10 kHz). Everything not met is listed with
its figure and reason in `signoff/pending`, which CI prints. The attempts made on each missed
row are in `doc/failures.md`.

## Commands

Run the row (the controller model for d_cosim, then the row bench at tt, figures printed):

    make

Run the tests (the controller's Icarus bench, pytest, the drawn cell, both sign-off runs and the
pending list; this is what CI runs):

    make check

## Tools this project needs

- `signoff`, the machine's sign-off command. It judges the specification's rows; its last line
  is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything that
  failed is listed in `signoff/pending`; the row ends OPEN today.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (the controller is co-simulated in the row
  benches), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, gdstk and pytest.
- Magic, Netgen and KLayout for the sensor cell's layout; Yosys (read_slang) and
  OpenROAD-flow-scripts (`$FLOW_HOME`) for the controller's flow; matplotlib for `make plots`.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reason for each size: `ota`, `sensor_cell`, `bias`, `clkgen`, `bezel_drv`, `colmux`, `outbuf`, the row top `ebetrace_row` |
| `rtl/` | `ebetrace_ctrl.sv`, the frame controller, and its Icarus bench |
| `benches/` | plain ngspice decks `row`, `row16`, `shield`, `mismatch`, `ota_pm`, `clkgen`, `readout`, `cell`, `cell_noise`, the model's block decks `model_xfer`, `model_plate`, `model_hold`, the Vsense post script `vsense.py`, and `plate.inc` (generated from the drawn cell's extraction by `layout/plate_inc.py`) |
| `layout/` | the sensor cell in Magic (`sensor_cell.tcl` with the kit's device generators), the plate and shield by `plate_shield.py` (gdstk), `build.sh`, the cell-alone bench |
| `model/` | the charge-transfer and noise model, its block runs and the `model` command bench, the n = 1..16 sweep and the seeded kT/C check |
| `flow/` | the controller through Yosys and the OpenROAD flow on sky130_fd_sc_hd, the `flow` command bench |
| `sizing/` | gm/ID, delay, follower-range and switch on-resistance sweeps, the paper budget (`budget.py`), the crossing configuration, their tables, and the sizing notes |
| `signoff/` | the row's configuration (`ebetrace.toml`), the drawn cell's (`sensor_cell.toml`), the locked limits' copy and `pending` |
| `tests/` | pytest; `tests/cases/` synthetic staircases (written by `tests/cases/make_cases.py`); `tests/faults/` planted test bugs |
| `doc/` | `datasheet.md`, `design_review.rst` (each design-review finding and what covers it), `failures.md`, the plots (`row_staircase.png`, `vsense_vs_n.png` with its CSV, `sensor_cell_layout.png`) and `plots.py` |
