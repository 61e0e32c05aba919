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
 │ (SV, d_cosim)  │─┼─ SEL[2:0],MEN ▼                 finger: 1MΩ+C_f (bench)       │
 └──────┬─────────┘ │  8 x [sensor_cell]: PLATE_i ◄──────────┘  │                   │
   SAMPLE,BUSY,DONE │        OUT_i (= SHIELD_i) ──► [colmux] ──► [outbuf] ──► AOUT ─┼─ 1 pF (ADC)
                    │  VSTART ─► every cell's reset switch                          │
                    └────────────────────────────────────────────────────────────────┘
```

Each cell's OTA is a five-transistor NMOS-input follower whose PMOS mirror
is chopped: CHOP toggles at the PH1 rise that starts each transfer (n edges
a frame, the hold keeping transfer n's state), so the mirror's offset
changes sign from one transfer to the next and cancels by the time the cells
are read. A level shift between the mirror's diode node and its gate keeps
the input pair saturated at the top of the range at ss_cold. C_S is a small
MIM capacitor beside a MOS capacitor, so the island capacitance moves by 4 %
between corners. The reset ends with a PH2 in which the reset switch opens,
so the first transfer starts as every later one, and one idle cycle
separates the last transfer from the readout. While no frame runs the
controller holds RST high, so every cell waits at VSTART with its OTA
biased, also through power-up. Before each readout slot the column mux holds
MUXOUT and AOUT at VSSA, then sets MUXOUT to about 0.44·VDDA, and only then
connects the cell, so every slot starts from the same state.
VSTART = 0.8·VDDA − 4 mV.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean
clone at commit c9a3c50 (2026-12-24, `signoff run` of both configurations at
every corner): SIGNOFF PASS for the drawn sensor cell (`signoff run
signoff/sensor_cell.toml`: plate to shield 54.96 fF, plate to other nets
10.15 fF), and SIGNOFF OPEN for the row, whose open items are the noise row
and the project's hold-entry droop, with every planted fault caught. Later
commits change documents, the wording of `signoff/pending` and the inside of
two sizing scripts (the same printed output and tables) only. The bezel driver's current, which the
specification excludes from the row current, is 15.4 / 17.2 / 19.1 µA at
ss_cold / tt / ff_hot (`row.i_bezel_ua`, the row bench of the same run).

The limits are the specification's; rows below the line are the project's
own, from the architecture's budgets. The sensor cell is simulated from its
extraction and every other block from its schematic, so a figure of a bench
that holds sensor cells is marked extracted.

| figure | ss_cold | tt | ff_hot | limit | status |
|---|---|---|---|---|---|
| Vsense 0.5 vs 1.0 fF, n = 8, at AOUT (`row.vsense_mv`) | 164.1 mV | 188.7 mV | 211.3 mV | ≥ 150 mV | met (extracted) |
| shield, C_shield 60 → 100 fF (`shield.dvout_mv`) | 7.2 mV | 2.7 mV | 4.3 mV | ≤ 15 mV | met (extracted) |
| linearity (`row.lin_err_pct`) | 0.50 % | 0.86 % | 1.51 % | ≤ 3 % | met (extracted) |
| linearity at ff, 1.62 V, 85 °C (`row.lin_err_pct`, project row) | – | – | 2.87 % | ≤ 3 % | met (extracted) |
| cell-to-cell sigma, 30 seeds (`mismatch.vout_mv`) | – | 17.7 mV | – | ≤ 20 mV | met (extracted) |
| output noise, estimate (`model.noise_mv`) | 3.26 mV | 3.73 mV | 4.15 mV | ≤ 2 mV | **missed** (model; pending) |
| OTA phase margin, both chop states, drawn loads (`ota_pm.pm_deg`) | 79.2° | 73.4° | 73.0° | ≥ 60° | met (schematic OTA) |
| row current (`row.i_row_ua`), bezel apart | 20.2 µA | 21.0 µA | 22.8 µA | ≤ 25 µA at tt | met (extracted) |
| model agreement, Vsense at AOUT at SAMPLE's fall, n = 8 (`model.vsense_err_pct`) | 1.1 % | 4.0 % | 7.9 % | ≤ 10 % | met (model against its own extracted row run) |
| controller bench and reset test (`ctrl`) | | 0 failures, 0 unknown | | 0 | met |
| controller flow, slow and fast Liberty, 5 % derate (`flow`) | | setup 147.4 ns, hold 0.183 ns, 0 violations | | slack ≥ 0, 0 violations | met (routed) |
| stretch: Vsense 0.2 vs 0.5 fF, n = 16 (`row16.vsense_mv`) | 194.8 mV | 219.3 mV | 235.1 mV | ≥ 150 mV | met (extracted) |
| stretch: first step (`row.step_ratio_pct`) | 3.9 % | 3.4 % | 1.9 % | ≤ 10 % | met (extracted) |
| C_eff of the island (`row.ceff_ff`) | 38.37 fF | 37.14 fF | 36.51 fF | 35.2-38.72 fF (ratio 1.10) | met (extracted) |
| PH2 settling at S2's opening (`cell.settle_pct`) | 0.26 % | 0.25 % | 0.26 % | ≤ 0.3 % | met (extracted) |
| OUT − Y at S2's opening, mean (`cell.sys_mv`) | −0.51 mV | 0.15 mV | 0.99 mV | ±1 mV | met (extracted) |
| shield with 30 % margin | 7.2 mV | 2.7 mV | 4.3 mV | ≤ 10.5 mV | met (extracted) |
| hold droop, first to last SAMPLE fall (`row.droop_mv`) | 0.33 mV | 0.52 mV | 0.54 mV | ≤ 2 mV | met (extracted) |
| hold-entry droop, from S2's last opening (`row.hold_entry_droop_mv`) | 7.4 mV | 12.1 mV | 20.3 mV | ≤ 2 mV | **missed** (pending) |
| readout against the settled reading, default order (`row.readout_order_mv`) | 0.53 mV | 0.77 mV | 0.80 mV | ≤ 1 mV | met (extracted) |
| the same, adverse order (`row_adverse.readout_order_mv`) | 0.62 mV | 0.87 mV | 0.82 mV | ≤ 1 mV | met (extracted) |
| Vsense of the first frame after power-up (`powerup.vsense_first_mv`) | 161.9 mV | 186.0 mV | 207.9 mV | ≥ 150 mV | met (extracted) |
| Vsense n = 4, 0.5 vs 1.0 fF (`row4.vsense_mv`) | 79.4 mV | 91.8 mV | 102.7 mV | ≥ 75 mV | met (extracted) |
| model agreement at n = 4 / n = 16 | 0.5 / 7.5 % | 3.7 / 6.0 % | 6.7 / 4.4 % | ≤ 10 % | met (model) |
| SR open after S2 closes / before PH2 falls, reset PH2 (`clkgen`) | 43.6 / 193.0 ns | 29.1 / 212.4 ns | 21.3 / 221.9 ns | ≥ 20 / 20 ns | met (schematic) |
| non-overlap / bezel fall margin / CHOP edge (`clkgen`) | 12.7 / 15.0 / 13.7 ns | 8.0 / 9.0 / 8.6 ns | 6.5 / 6.1 / 6.9 ns | ≥ 5 / 3 / 5 ns | met (schematic) |
| hold margin, SAMPLE fall to next SEL change (`row.hold_margin_ns`) | 250.3 ns | 250.2 ns | 250.1 ns | ≥ 100 ns | met |

Everything not met is listed with its figure and reason in
`signoff/pending`, which CI prints: the noise row, the hold-entry droop,
four budgets of the architecture that no row judges, the soft reset (sized,
not built), and the parts of the plan for the drawn row and its modes that
are not built yet (route loads, the VSTART window, corner-matched
extraction, the drawn array, gate-level simulation with delays,
power-down). The attempts made on each missed row are in `doc/failures.md`,
and `doc/noise_vs_matching.png` shows the noise against the mismatch over
the input pair's width.

## Commands

Run the row (the controller model for d_cosim, the drawn cell, then the row bench at tt, figures
printed):

    make

Run the tests (the controller's Icarus bench, pytest, the drawn cell, both sign-off runs and the
pending list; this is what CI runs):

    make check

Both need the Python packages that `.ci/run` installs (`python3 -m pip install pytest numpy
gdstk matplotlib`).

## Tools this project needs

- `signoff`, the machine's sign-off command. It judges the specification's rows; its last line
  is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything that
  failed is listed in `signoff/pending`; the row ends OPEN today.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (the controller is co-simulated in the row
  benches), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, gdstk, pytest and matplotlib.
- Magic, Netgen and KLayout for the sensor cell's layout; Yosys (read_slang) and
  OpenROAD-flow-scripts (`$FLOW_HOME`) for the controller's flow.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reason for each size: `ota`, `sensor_cell`, `bias`, `clkgen`, `bezel_drv`, `colmux`, `outbuf`, the row top `ebetrace_row` |
| `rtl/` | `ebetrace_ctrl.sv`, the frame controller, and its Icarus bench |
| `benches/` | plain ngspice decks `row` (default finger order), `row_adverse` (fingers 0.2, 1.5, 0.5, 1.0 fF twice), `row4`, `row16`, `shield`, `mismatch`, `ota_pm`, `clkgen`, `readout` (on the real cells and controller), `powerup` (two frames after a supply ramp from 0 V), `cell`, `cell_noise`, the model's block decks `model_xfer`, `model_plate`, `model_hold`, `model_reset` and `model_row4/8/16`, the Vsense and readout post script `vsense.py` and the power-up one `powerup.py`, and `plate.inc` (generated from the drawn cell's extraction by `layout/plate_inc.py`) |
| `layout/` | the sensor cell in Magic (`sensor_cell.tcl` with the kit's device generators), the plate and shield by `plate_shield.py` (gdstk), `build.sh`, the cell-alone bench |
| `model/` | the charge-transfer and noise model, its block runs and the `model` command bench, the n = 1..16 sweep, and the seeded checks of the plate's kT/C and of the reset instant |
| `flow/` | the controller through Yosys and the OpenROAD flow on sky130_fd_sc_hd, the `flow` command bench |
| `sizing/` | gm/ID, delay, follower-range and switch on-resistance sweeps, the reset release delay and the soft-reset charge, the pair-width trade (`pair_trade.py`), the paper budget (`budget.py`), the crossing configuration, their tables, and the sizing notes |
| `signoff/` | the row's configuration (`ebetrace.toml`), the drawn cell's (`sensor_cell.toml`), the locked limits' copy and `pending` |
| `tests/` | pytest; `tests/cases/` synthetic staircases (written by `tests/cases/make_cases.py`); `tests/faults/` planted test bugs |
| `doc/` | `datasheet.md`, `design_review.rst` (each design-review finding and what covers it), `failures.md`, the plots (`row_staircase.png`, `vsense_vs_n.png` with its CSV, `noise_vs_matching.png`, `sensor_cell_layout.png`) and `plots.py` |
