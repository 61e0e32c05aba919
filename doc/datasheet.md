# Ebetrace datasheet

Ebetrace is an eight-cell capacitive fingerprint read-out row in SKY130, for a
mobile fingerprint sensor. Each cell is an active output voltage feedback
(AOVF) charge-transfer integrator under a 50 × 50 µm met5 sensor plate. The
cell output drives the shield under its own plate, so the 60-100 fF between
plate and shield carries no charge, and a finger of 0.2-1.5 fF moves the cell
output by −Vdd·C_f/(C_f + C_eff) per transfer, with an island capacitance
C_eff of about 37 fF. After n = 4, 8 or 16 transfers an 8:1 column mux and a
source follower read the eight cells, one 500 ns slot each, into a 1 pF ADC
sample capacitor. A SystemVerilog controller sequences the frame.

The integrator OTA is a five-transistor NMOS-input follower. Its PMOS mirror
is chopped, so the mirror's offset changes sign from one transfer to the next
and cancels over the even transfer counts. A level shift between the mirror's
diode node and its gate keeps the input pair saturated at the top of the
range at ss_cold. The reset ends with a PH2 in which the reset switch opens,
so the first transfer starts exactly as every later one. Before each readout
slot the column mux presets its output and AOUT, so a reading does not depend
on the cell read before it.

## Block diagram

```
 CLK 2MHz ─┐        ┌─────────────────────── ebetrace_row ──────────────────────────┐
 START ─┐  │        │  IBIAS→[bias]─VBN──────────────┬──────────────┐               │
 NSEL ──┤  ▼        │                               │              │               │
 ┌──────┴─────────┐ │  CLK,EN,RST→[clkgen]─PH1/PH2,RSTI,CHOP (+ inverses)           │
 │ ebetrace_ctrl  │─┼─ EN,RST     │    └─PH1→[bezel_drv]─BEZEL──┐  │               │
 │ (SV)           │─┼─ SEL[2:0],MEN ▼                 finger: 1MΩ+C_f               │
 └──────┬─────────┘ │  8 x [sensor_cell]: PLATE_i ◄──────────┘  │                   │
   SAMPLE,BUSY,DONE │        OUT_i (= SHIELD_i) ──► [colmux] ──► [outbuf] ──► AOUT ─┼─ 1 pF (ADC)
                    │  VSTART ─► every cell's reset switch                          │
                    └────────────────────────────────────────────────────────────────┘
```

| block | function | simulated as |
|---|---|---|
| `sensor_cell` | AOVF integrator: OTA with chopped mirror, switches S1 (plate to OUT in PH1), S2 (plate to Y in PH2), SR (Y to VSTART), C_S of MIM and MOS capacitor, plate and shield | extracted layout |
| `bias` | diode for the bench current; VBN to the eight OTA tails, the level-shift sinks and the buffer sink | schematic |
| `clkgen` | non-overlapping PH1/PH2 from CLK, reset drivers, CHOP toggle, drivers for eight cells | schematic |
| `bezel_drv` | inverter chain from PH1 to the bezel, on its own supply VDDB | schematic |
| `colmux` | 3:8 decoder and eight transmission gates, break before make, enable MEN, a preset of MUXOUT and AOUT before each slot | schematic |
| `outbuf` | nfet_01v8_lvt source follower in an isolated p-well, NMOS sink | schematic |
| `ebetrace_ctrl` | frame controller | SystemVerilog, co-simulated in Icarus |

## Pins

Row (`ebetrace_row`):

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | analog | row supply, 1.62-1.98 V |
| VSSA | supply | analog | ground |
| VDDB | supply | bezel | bezel driver supply, at VDDA's level |
| IBIAS | input | analog | bias current, 1 µA into the pin |
| VSTART | input | analog | start voltage of every cell's Y at reset |
| CLK | input | VDDA logic | 2 MHz frame clock, PH1 while high, PH2 while low |
| EN | input | VDDA logic | clocks run while high (the last reset cycle and the transfers); low holds PH1 on |
| RST | input | VDDA logic | holds every cell at VSTART; with EN high, the reset switch opens inside that cycle's PH2 |
| SEL0..SEL2 | input | VDDA logic | cell read out on AOUT |
| MEN | input | VDDA logic | mux enable: low connects no cell and holds MUXOUT and AOUT at VSSA |
| PLATE0..PLATE7 | inout | analog | sensor plates (met5), one per cell |
| SHIELD0..SHIELD7 | output | analog | cell outputs, each driving its own plate's shield |
| BEZEL | output | VDDB | bezel drive, PH1 buffered |
| AOUT | output | analog | buffered cell voltage into the ADC's 1 pF |

Controller (`ebetrace_ctrl`):

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | clk | the row's CLK |
| rst_n | input | asynchronous | reset, active low |
| start | input | clk | starts a frame when idle, ignored while busy |
| nsel[1:0] | input | clk | transfers per frame: 00 = 4, 01 = 8, 10 = 16, 11 refused |
| en, rst, sel[2:0], men | output | clk, rising edge | the row's EN, RST, SEL0..SEL2 and MEN; rst is high in reset and while idle |
| sample | output | clk, both edges | ADC track (high) and hold (falling edge) |
| busy | output | clk | high from the frame's start to the end of slot 7 |
| done | output | clk | high after a frame until the next start |
| err | output | clk | high after a start with nsel = 11 (no frame) |

## Operating conditions

| quantity | value |
|---|---|
| supply VDDA = VDDB | 1.62-1.98 V |
| temperature | −20 to 85 °C |
| corners | tt (1.80 V, 27 °C); ss_cold (ss, 1.62 V, −20 °C, resistors and capacitors high); ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low) |
| VSTART | 0.8·VDDA − 4 mV (1.292 V at 1.62 V, 1.436 V at tt, 1.580 V at ff_hot) |
| IBIAS | 1 µA from an ideal source |
| CLK | 2 MHz, rail to rail, 50 % duty, 1 ns edges |
| C_shield (plate to shield, total) | 60-100 fF, 80 fF unless a row names another |
| finger | 1 MΩ in series with C_f = 0.2-1.5 fF, from BEZEL to the plate |
| linear range | C_f up to 1.5 fF at n = 8, up to 0.5 fF at n = 16 |
| bezel load | 10 pF to ground besides the eight fingers |
| AOUT load | 1 pF to ground (ADC sample capacitor) |

VSTART follows the supply because the OTA's balance point climbs with it,
and the rule starts the staircase near that point; a fixed offset below the
supply suits no single corner. The signal window, VSTART − 0.5 V to
VSTART + 30 mV, reaches above the follower's flat range (input capacitance
within 1 fF of its minimum) at every corner: its top lies 122-130 mV above
it at the three corners and 182 mV above it at ff, 1.62 V, 85 °C, where the
follower's DC loop gain falls to 31-32 dB and to 24.5 dB, against 45-47 dB
in the middle of the range (`python3 sizing/follower_range.py`, schematic
OTA, 2026-12-24). Every row met at the three corners is met with this
rule, and so is the linearity at ff, 1.62 V, 85 °C. At 1.62 V the rule lies
between two bounds about 11 mV apart: a start some 5 mV higher takes that
linearity past 3 %, and a lower one raises the step at the hold's entry at
ss_cold by about 0.03 mV per mV. The figures below hold at the rule's
value; no window around it has been run.

The drawn plate already holds 54.96 fF to its shield, so a system reaches a
given C_shield by adding C_shield − 54.96 fF (5.04-45.04 fF over the
specified range) in parallel.

## Power-up

rst_n must be held low while VDDA ramps, or pulsed low once VDDA is up. In
reset and whenever it is idle the controller holds RST high, so every
cell's reset switch holds Y at VSTART and each OTA settles at its operating
point before a frame needs it. The first START must come at least 50 µs
after VDDA, IBIAS and VSTART are up. The output buffer's sink takes its
bias through a filter with a time constant near 9 µs, which keeps the
readout's AOUT steps off the cells' shared bias, and sets that wait.

The power-up bench ramps VDDA, VDDB, IBIAS and VSTART (through 100 Ω) from
0 V in 1 µs with no initial condition, releases rst_n 1 µs after the ramp,
and starts a frame 50 µs after the ramp and a second one at once after it.
C_shield is 60 fF on cells 0-3 and 100 fF on cells 4-7. In its runs
(`signoff sim signoff/ebetrace.toml powerup --corner C`, 2026-12-23, under
the VSTART rule of that day, 0.0819 V + 0.7567·VDDA) the cell outputs come
within 2 mV of their idle level 3.4-5.2 µs after the ramp starts, and VBN
within 14.6 µs. In the CI run named under Results the first frame gives
Vsense 161.9 / 186.0 / 207.9 mV at ss_cold / tt / ff_hot, the smaller of
the two sets of cells, and reads within 0.19 mV of the second frame at
every corner (extracted).

## Frame timing

A frame starts at the rising CLK edge at which the controller sees START high
while idle. NSEL is taken at that edge. Every controller output changes on a
rising CLK edge, inside PH1, except that SAMPLE falls on a falling edge.

| interval | CLK cycles | EN | RST | SEL | MEN | SAMPLE | row |
|---|---|---|---|---|---|---|---|
| power-up | 100 or more (50 µs) | low | high | 0 | low | low | rst_n low while VDDA ramps, then as idle while the bias settles |
| idle | | low | high | 0 | low | low | Y held at VSTART, PH1 on, clocks still, no cell on the mux |
| reset | 1 | low | high | 0 | low | low | Y held at VSTART, PH1 on, bezel high, CHOP held high |
| last reset cycle | 1 | high | high | 0 | low | low | PH1 then PH2: the bezel falls, S2 joins the plate to Y while SR holds both at VSTART, then SR opens inside PH2 |
| transfers | n | high | low | 0 | low | low | one transfer a cycle |
| hold entry | 1 | low | low | 0 | low | low | hold: PH1 on, S2 open, clocks still |
| readout | 8 | low | low | 0..7 | high | high for the first 250 ns of each slot | AOUT follows cell SEL |
| end | | low | high | 0 | low | low | DONE high, BUSY low, idle again from the end of slot 7 |

A frame takes 2 + n + 1 + 8 cycles: 7.5 µs at n = 4, 9.5 µs at n = 8 and
13.5 µs at n = 16.

Each transfer is one CLK cycle. While CLK is high (PH1), S1 holds the plate
at OUT and the bezel rises after S1 has closed. When CLK falls, S1 opens, the
bezel falls after it, and after the non-overlap S2 joins the plate to Y
(PH2). The bezel's fall, coupled through the finger, is shared over the
island {plate, Y}, and OUT follows Y down by one step. When CLK rises again,
S2 opens before S1 closes.

The last reset cycle runs the same PH1 and PH2 with SR closed, so the
bezel's fall goes to VSTART. The clock generator opens SR 21-43 ns after
that PH2 begins (a delayed, latched stage), more than 190 ns before PH2 ends,
and S2 then opens at PH2's end as in every transfer. CHOP rests high through
reset and toggles at the PH1 rise that starts each transfer, after PH2 has
fallen, so an n-transfer frame has n CHOP edges and the hold keeps transfer
n's state (high for even n). The clear is released with SR and returns when
EN falls, ahead of the hold's first PH1.

Each readout slot runs from one SEL change to the next. SAMPLE rises with SEL
and falls on the falling CLK edge 250 ns later, which is the ADC's hold
instant. A cell's value is AOUT at that edge. SEL then stays for another
250 ns. When SEL changes, the mux turns the old cell off at once and connects
the new one after its turn-on delay (16-28 ns over the corners). Over the
first part of that delay MUXOUT and AOUT are held at VSSA, then MUXOUT is set
to about 0.44 VDDA while AOUT comes up behind it on the follower, and only
then does the cell connect. Every slot thus starts from the same state, and
AOUT always settles upward. The selected cell's output is kicked by the
preset by an amount that depends on its own level only and recovers before
SAMPLE falls (Figure 1). While MEN is low no cell is connected and MUXOUT
and AOUT rest at VSSA.

Y floats from SR's opening to the end of slot 7, when RST rises again. In
the hold's PH1 state Y sits a few mV to 20 mV above its level at S2's last
opening, depending on the cell's level (the hold-entry droop, a project row
that is missed). The readouts hold this step, so Vsense and linearity count
it.

![n = 8 staircase and readout](row_staircase.png)

*Figure 1. n = 8 frame of the row at tt. Top: the outputs of cells 0-3
(SHIELD0..SHIELD3, fingers 0.2, 0.5, 1.0 and 1.5 fF) at VSTART from the
controller's reset, then through the frame's reset, the eight transfers, the
idle cycle and the hold, with the preset's kick on each cell as its slot
starts, and back at VSTART once RST rises at the end of slot 7. Bottom: AOUT
with SAMPLE, and the readouts at SAMPLE's falls; AOUT rests at VSSA outside
the slots. Run: the row bench at tt of the clean-clone CI run at commit
c9a3c50 (2026-12-24), extracted cell; drawn by `doc/plots.py staircase` from
its waveform (`make plots` draws it from a fresh run).*

The timing rules that the clock generator and the readout must hold are rows
of the results below (non-overlap, bezel fall margin, bezel edge, CHOP edge,
hold margin, readout settling).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone at
commit c9a3c50 (2026-12-24), which runs `signoff run` on the row's
configuration at every corner and on the drawn cell's; later commits change
documents, the wording of the open-items list and the inside of two sizing
scripts (the same printed output and tables) only. The row's configuration simulates the sensor cell from its
extracted layout and every other block from its schematic, so a figure of a
bench that holds sensor cells is marked **extracted**. The worst figure is
the one nearest its limit over the corners at which the row is judged.
**Model** marks a figure of the error-and-noise model or, for the
controller, of its SystemVerilog model. The flow's slow and fast corners are
the kit's nearest Liberty views (ss_n40C_1v60, ff_n40C_1v95).

### Specification rows

| row | figure | limit | worst (corner) | basis | bench | status |
|---|---|---|---|---|---|---|
| Vsense, 0.5 against 1.0 fF, n = 8, at AOUT | `row.vsense_mv` | ≥ 150 mV | 164.1 mV (ss_cold) | extracted | `row` | met |
| main function at tt | `row.vsense_mv` | ≥ 150 mV | 188.7 mV (tt) | extracted | `row` | met |
| shield, C_shield 60 to 100 fF, 1 fF | `shield.dvout_mv` | ≤ 15 mV | 7.2 mV (ss_cold) | extracted | `shield` | met |
| linearity, 0.5 to 1.5 fF against 0.2 fF | `row.lin_err_pct` | ≤ 3 % of span | 1.51 % (ff_hot) | extracted | `row` | met |
| cell-to-cell sigma, 1 fF, 30 fixed seeds | `mismatch.vout_mv` | ≤ 20 mV | 17.7 mV (tt) | extracted | `mismatch` | met |
| output rms noise, n = 8, C_shield 80 fF | `model.noise_mv` | ≤ 2 mV | 4.15 mV (ff_hot; 3.26 / 3.73 mV at ss_cold / tt) | model (estimate from .noise and kT/C) | `model` | **missed** (pending) |
| OTA phase margin, C_shield 100 fF, drawn loads | `ota_pm.pm_deg` | ≥ 60° | 73.0° (ff_hot) | schematic OTA, extracted loads | `ota_pm` | met |
| row current, n = 8 frame, bezel excluded | `row.i_row_ua` | ≤ 25 µA at tt | 21.0 µA (tt) | extracted | `row` | met |
| model against transistors, Vsense at AOUT, n = 8 | `model.vsense_err_pct` | ≤ 10 % | 7.9 % (ff_hot) | model against its own extracted row run | `model` | met |
| controller bench, failed checks | `ctrl.failures` | 0 | 0 | model (RTL, Icarus) | `ctrl` | met |
| controller reset test, unknown outputs | `ctrl.unknown_outputs` | 0 | 0 | model (RTL, Icarus) | `ctrl` | met |
| controller setup slack, slow and fast, 5 % derate | `flow.setup_slack_ns` | ≥ 0 ns | 147.4 ns | routed, sky130_fd_sc_hd | `flow` | met |
| controller hold slack, slow and fast, 5 % derate | `flow.hold_slack_ns` | ≥ 0 ns | 0.183 ns | routed, sky130_fd_sc_hd | `flow` | met |
| controller routing and DRC violations | `flow.violations` | 0 | 0 | routed, sky130_fd_sc_hd | `flow` | met |
| stretch: Vsense, 0.2 against 0.5 fF, n = 16 | `row16.vsense_mv` | ≥ 150 mV | 194.8 mV (ss_cold) | extracted | `row16` | met |
| stretch: first step against the eighth, 1 fF | `row.step_ratio_pct` | ≤ 10 % | 3.9 % (ss_cold) | extracted | `row` | met |

The mismatch row ran on the extracted cell, which is what the row's
configuration simulates, and not on the schematic that the specification
names.

### Project rows

These rows carry the architecture's budgets (architecture, §4 Budgets).

| row | figure | limit | worst (corner) | basis | bench | status |
|---|---|---|---|---|---|---|
| non-overlap of PH1 and PH2 | `clkgen.nonoverlap_ns` | ≥ 5 ns | 6.48 ns (ff_hot) | schematic | `clkgen` | met |
| bezel fall after S1 opens | `clkgen.bezel_fall_margin_ns` | ≥ 3 ns | 6.12 ns (ff_hot) | schematic | `clkgen` | met |
| bezel edge, 10-90 %, into 10 pF | `clkgen.bezel_edge_ns` | ≤ 30 ns | 16.2 ns (ss_cold) | schematic | `clkgen` | met |
| PH2 pulses, the reset PH2 and 8 transfers | `clkgen.ph2_pulses` | 9 | 9 (every corner) | schematic | `clkgen` | met |
| PH2 or PH1 glitches while EN is low | `clkgen.ph2_glitch` | 0 | 0 (every corner) | schematic | `clkgen` | met |
| clock generator current | `clkgen.i_clkgen_ua` | ≤ 2 µA at tt | 0.99 µA (tt) | schematic | `clkgen` | met |
| CHOP edge after the PH2 fall | `clkgen.chop_edge_ns` | ≥ 5 ns | 6.92 ns (ff_hot) | schematic | `clkgen` | met |
| CHOP edges in an n = 8 frame | `clkgen.chop_edges` | 8 | 8 (every corner) | schematic | `clkgen` | met |
| CHOP at rest through reset and hold | `clkgen.chop_still_max_mv` | ≤ 100 mV | 0.13 mV (ff_hot) | schematic | `clkgen` | met |
| CHOP's clear released before transfer 1's PH1 | `clkgen.chop_clear_margin_ns` | ≥ 20 ns | 206.2 ns (ss_cold) | schematic | `clkgen` | met |
| CHOP's clear back before the hold's PH1 | `clkgen.chop_hold_clear_ns` | ≥ 2 ns | 5.52 ns (ff_hot) | schematic | `clkgen` | met |
| SR opens after S2 closes, reset PH2 | `clkgen.sr_after_s2_ns` | ≥ 20 ns | 21.3 ns (ff_hot) | schematic | `clkgen` | met |
| SR open before the reset PH2 ends | `clkgen.sr_before_ph2_fall_ns` | ≥ 20 ns | 193.0 ns (ss_cold) | schematic | `clkgen` | met |
| SR stays open to the next reset | `clkgen.sr_reclose` | 0 | 0 (every corner) | schematic | `clkgen` | met |
| transfers counted, n = 4 / 8 / 16 | `row4`, `row`, `row16` `.n_steps` | 4 / 8 / 16 | 4 / 8 / 16 (every corner) | extracted | `row4`, `row`, `row16` | met |
| Vsense at n = 4, 0.5 against 1.0 fF | `row4.vsense_mv` | ≥ 75 mV | 79.4 mV (ss_cold) | extracted | `row4` | met |
| linearity at n = 4 | `row4.lin_err_pct` | ≤ 3 % of span | 1.01 % (ff_hot) | extracted | `row4` | met |
| model against transistors at n = 4 | `model.vsense_err_n4_pct` | ≤ 10 % | 6.7 % (ff_hot) | model | `model` | met |
| model against transistors at n = 16 | `model.vsense_err_n16_pct` | ≤ 10 % | 7.5 % (ss_cold) | model | `model` | met |
| hold droop, first to last SAMPLE fall | `row.droop_mv` | ≤ 2 mV | 0.54 mV (ff_hot) | extracted | `row` | met |
| hold-entry droop, S2's last opening to the last SAMPLE fall | `row.hold_entry_droop_mv` | ≤ 2 mV | 20.3 mV (ff_hot) | extracted | `row` | **missed** (pending) |
| hold margin, SAMPLE fall to next SEL change | `row.hold_margin_ns` | ≥ 100 ns | 250.1 ns (ff_hot) | extracted | `row` | met |
| readout against the settled reading, default order | `row.readout_order_mv` | ≤ 1 mV | 0.80 mV (ff_hot) | extracted | `row` | met |
| readout against the settled reading, adverse order | `row_adverse.readout_order_mv` | ≤ 1 mV | 0.87 mV (tt) | extracted | `row_adverse` | met |
| Vsense, adverse order | `row_adverse.vsense_mv` | ≥ 150 mV | 164.1 mV (ss_cold) | extracted | `row_adverse` | met |
| Vsense of the first frame after power-up, C_shield 60 and 100 fF | `powerup.vsense_first_mv` | ≥ 150 mV | 161.9 mV (ss_cold) | extracted | `powerup` | met |
| linearity, adverse order | `row_adverse.lin_err_pct` | ≤ 3 % of span | 1.53 % (ff_hot) |
| linearity at ff, 1.62 V, 85 °C, resistors and capacitors low | `row.lin_err_pct` | ≤ 3 % of span | 2.87 % | extracted | `row` | met | extracted | `row_adverse` | met |
| hold droop, adverse order | `row_adverse.droop_mv` | ≤ 2 mV | 0.64 mV (tt) | extracted | `row_adverse` | met |
| buffer gain, smallest slope over the signal range | `row.buffer_gain_min` | ≥ 0.95 | 0.980 (ss_cold) | schematic readout | `row` | met |
| break before make at SEL and MEN changes | `readout.bbm_ns`, `readout.bbm_men_ns` | ≥ 0.2 ns | 0.49 / 0.68 ns (ff_hot) | schematic | `readout` | met |
| TG gates off while MEN is low | `readout.men_off_drive_mv` | ≤ 50 mV | 13.5 mV (ff_hot) | schematic | `readout` | met |
| buffer current, frame average | `readout.i_buf_ua` | ≤ 4 µA at tt | 1.77 µA (tt) | schematic | `readout` | met |
| C_eff, lower end | `row.ceff_ff` | ≥ 35.2 fF | 36.51 fF (ff_hot) | extracted | `row` | met |
| C_eff, upper end | `row.ceff_ff` | ≤ 38.72 fF | 38.37 fF (ss_cold) | extracted | `row` | met |
| Vsense at the cell outputs, 0.5 against 1.0 fF | `cell.vsense_cell_mv` | ≥ 150 mV | 162.1 mV (ss_cold) | extracted | `cell` | met |
| PH2 settling at S2's opening, 1 fF | `cell.settle_pct` | ≤ 0.3 % of step | 0.26 % (ff_hot) | extracted | `cell` | met |
| OUT − Y at S2's opening, mean | `cell.sys_mv` | −1 to 1 mV | 0.99 mV (ff_hot) | extracted | `cell` | met |
| shield with 30 % margin | `shield.dvout_mv` | ≤ 10.5 mV | 7.2 mV (ss_cold) | extracted | `shield` | met |

The settled reading of a cell is the mux and buffer's DC transfer, from a
replica readout path in the same run, of the cell's output just before its
slot, plus the drift that its same-finger twin shows off the mux up to
SAMPLE's fall. The readout rows therefore hold what the readout does to the
cell it reads, including the preset's kick on its output and Y.

### Current

The row current is the average of I(VDDA) plus the bias current over one
n = 8 frame. The bezel driver has its own supply pin, VDDB, and its current is
reported apart and excluded from the row current. The limit applies at tt.
The bezel currents come from the row bench of the same CI run; the bezel
swings nine times a frame, once in the reset PH2.

| current (µA, n = 8 frame average) | ss_cold | tt | ff_hot |
|---|---|---|---|
| row: VDDA and IBIAS (`row.i_row_ua`) | 20.2 | 21.0 | 22.8 |
| bezel driver: VDDB (`row.i_bezel_ua`) | 15.4 | 17.2 | 19.1 |

### Vsense against n

![Vsense and noise against n](vsense_vs_n.png)

*Figure 2: Vsense at AOUT (0.5 against 1.0 fF and 0.2 against 0.5 fF) and
the rms output noise estimate against n = 1..16, from the model at tt
(`python3 -m model.sweep` on the block runs of the model bench at tt in the
clean-clone CI run at commit c9a3c50, 2026-12-24; `make model-sweep` makes
them afresh; data in `vsense_vs_n.csv`). The
model has no range limit of the follower, so the 1.0 fF cell beyond n = 8 is
an extrapolation.*

### Extracted sensor cell

The sensor cell passes DRC, LVS and extraction on its own (`signoff run
signoff/sensor_cell.toml`, in the CI run above). Its capacitances come from `signoff
extract signoff/sensor_cell.toml sensor_cell` (capacitance only, no corner),
summed by net pair.

| capacitance | fF |
|---|---|
| plate to shield (OUT), C_drawn | 54.96 |
| plate to every net but OUT and Y | 10.15 |
| plate to Y, inside the island | 0.67 |
| OUT wiring without the plate and Y | 84.2 |

![sensor cell layout](sensor_cell_layout.png)

*Figure 3. The sensor cell as drawn (`layout/sensor_cell.tcl`), under its
50 × 50 µm plate.*

## Pending

The row ends SIGNOFF OPEN. Each open item stands in `signoff/pending`, which
CI prints, and the attempts on each missed row are recorded in the design
failures (Rows with recorded attempts).

| item | why |
|---|---|
| noise | the corrected model's estimate is 3.26 / 3.73 / 4.15 mV at ss_cold / tt / ff_hot. Its largest terms are the OTA's noise that SR's opening freezes on Y and the nine S2 openings. While SR or S2 is closed, the input pair's gate capacitance (about ten times Y's own) sits on Y's side of the switch, so each S2 opening leaves about sqrt(kT·C_X)/C_Y on Y. A soft reset, a smaller pair and a quieter tail lower the estimate to no less than about 3.1 mV at tt, or miss another row (design failures, Output noise). |
| hold-entry droop | 7.4 / 12.1 / 20.3 mV from S2's last opening: Y in the hold's PH1 state sits above its level at S2's opening by an amount that depends on the cell's level. The hold itself drifts under 0.6 mV. The readouts carry the step, so Vsense and linearity count it. |

The architecture's budgets that no sign-off row judges also stand in
`signoff/pending` with their figures (the follower's flat input range at
ss_cold, the OTA loop gain, the 14 mV offset budget and the column mux's
current), with the soft reset, which is sized but not built, and with the
parts of the plan not built yet: route loads from a floorplan, a VSTART
window, the worst finger in the tracking and shield rows, corner-matched
extraction, the drawn eight-cell array with its guard and abutting tracks,
the ABBA mirror, gate-level simulation with delays and power-down.
