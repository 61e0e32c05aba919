# Review table

Each finding of the design review of the plan (R1-R16) with the test or run that covers it
here and its status. Figures: `signoff run signoff/ebetrace.toml`, 2026-12-22, on the schematic,
unless a row names another run. "Open" rows are in `signoff/pending`.

| ID | test or run | status |
|---|---|---|
| R1 | `tests/test_vsense.py::test_staircase_falls_with_n` (synthetic staircases fall); row bench: cell outputs fall with n (readouts fall with C_f: 894 → 361 mV at tt for 0.2 → 1.5 fF) | covered |
| R2 | `sizing/follower_range.py` (DC sweep per corner); VSTART = 0.65 + 0.41·vdd (benches/vstart.inc); `row.step_ratio_pct`; `row.out_minus_y_mv` (−1.5 mV at tt, `make row`) | mirror is pfet_01v8_lvt; the follower's range at ss_cold is 0.375 V against the 0.59 V budget: **open** (`follower_range_ss_cold`) |
| R3 | `ota_pm` prints `gain_db` at both range ends; row Vsense against the equation | gain 42.3 dB at tt, 39-45 dB over corners, below 54 dB: **open** (`ota_gain_54db`); the loss is carried in Vsense, which meets 150 mV at every corner (165.2 mV at ss_cold) |
| R4 | row bench at ss_cold | Vsense 165.2 mV at ss_cold; C_Y' exceeds 37.6 fF at the range ends at ss_cold (scratch AC run of the cell): **open** (`cy_budget_ss_cold`) |
| R5 | bench plate load 15 fF (row_frame.inc, shield, mismatch, ota_pm); layout figure pair | plate estimate in every bench; the drawn and extracted cell is later work (`sensor_cell_layout`, `extracted_rows`) |
| R6 | benches add C_shield − C_drawn (`cdrawn` = 0 until drawn); `[[rebuilt]]` of `benches/plate.inc` | for a later issue: no drawn plate yet |
| R7 | model noise bench; first hand estimate in `sizing/README.md` ("Window for C_S") | for a later issue; hand estimate over 2 mV at ff_hot: **open** (`ebetrace:spec:noise`) |
| R8 | cell .noise with Y floating | for a later issue (`model_bench`) |
| R9 | `mismatch` bench, 30 fixed seeds | 45.2 mV against 20 mV: **open** (`ebetrace:spec:mismatch`) |
| R10 | `shield` bench; `ota_pm` at 100 fF; φ2 settling on the cell bench (`benches/cell.sp`, settle_mv, C_shield 80 fF) | shield 14.95 mV at ff_hot against 15 mV: met with no margin; PM ≥ 68.2° at 100 fF |
| R11 | `sizing/tg_ron.py` (R_on of the mux, S1, S2, SR per corner; S1, S2, SR read from the cell) | S1/S2 ≤ 156 kΩ, mux ≤ 83 kΩ at ss_cold over 0.5 V … vdd − 0.2 V: within budget; readout settling 0.01 mV (`readout` bench) |
| R12 | `ota_pm` ties Y through 1 GΩ at both range ends and prints the operating point; `tests/test_ota_pm_fault.py` applies `tests/faults/ota_pm_no_crossing.patch` (no 0 dB crossing) to a copy and checks pm_deg = −1e6 | covered for ota_pm; the readout and clkgen decks print failing values on a failed .meas by construction, checked only in their authors' scratch runs, not by a committed test |
| R13 | row top `ebetrace_row` has SHIELD0..7; row and shield benches use them | covered |
| R14 | controller bench (`make test-rtl`: transfers for n = 4, 8, 16, edges only at rising clk); `row.n_steps` = 8 and `row16.n_steps` = 16 (own rows `transfers`, `transfers_n16`); `clkgen.ph2_pulses`; planted fault `tests/faults/extra_transfer.patch` must fail `spec:transfers` | covered; the fault is caught |
| R15 | `row.droop_mv` (own row `droop`, ≤ 2 mV) | 0.61 mV at ff_hot: met |
| R16 | `clkgen` bench prints `bezel_fall_margin_ns` (own row, ≥ 3 ns) | 6.1 ns at ff_hot: met. The bezel's fall (up to 16 ns) outlasts the non-overlap gap, so it ends inside PH2; charge on {X, Y} is conserved either way, and the row's Vsense agrees with the step equation, but no run isolates it |

Not covered by any test yet: the first-step reference after SR release (the row bench takes
step 1 from the end of reset, as the specification defines it), substrate coupling, 1/f noise.
