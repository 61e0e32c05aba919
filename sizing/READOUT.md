# Readout path sizing notes: column mux and output buffer

Blocks `colmux` and `outbuf` (architecture, §3 Blocks and ports), checked by the
block bench `benches/readout.sp` against the architecture's §4 Budgets (cell →
AOUT gain ≥ 0.95, buffer ≤ 4 µA, AOUT within 1 mV of final at the slot end,
follower linear over [VSTART − 0.56 V, VSTART + 30 mV] at ss_cold, mux R_on
≤ 1 MΩ at ss_cold, input capacitance ≤ 5 fF). Schematic figures only; nothing
here is drawn or extracted.

Runs quoted below, all on 2026-12-22:

- `python3 sizing/tg_ron.py` (all three corners in one command).
- The readout bench at tt, ss_cold and ff_hot: the deck with `kit.header(corner)`
  and `.include` of cells/bias.spice, cells/colmux.spice, cells/outbuf.spice put
  before it, run with `ngspice -b` (a scratch runner; the sign-off command does
  the same with its own header). About 35 s a corner.
- VSTART from the project's one rule for every bench, VSTART = 0.65 V +
  0.41 vdd (1.388 V tt, 1.314 V ss_cold, 1.462 V ff_hot), so the inputs span
  0.83–1.42 V at tt, 0.75–1.34 V at ss_cold, 0.90–1.49 V at ff_hot.

## Column mux TG

`sizing/tg_ron.py` sweeps each named TG (gates at the rails, bodies at the
rails, 1 mV across) from 0 to vdd at every corner and writes
`sizing/tables/tg_ron_<name>.csv`. Mux TG: nfet_01v8 W 0.42 L 0.15 +
pfet_01v8_lvt W 1.0 L 0.35.

| corner | worst R_on over [0.5 V, vdd − 0.2 V] | at | over [VSTART − 0.56, VSTART + 0.03] V |
|---|---|---|---|
| tt | 12.1 kΩ | 0.94 V | 12.1 kΩ |
| ss_cold | 83.2 kΩ | 0.71 V | 65.1 kΩ (at 0.76 V) |
| ff_hot | 6.7 kΩ | 1.20 V | 6.7 kΩ |

The 1 MΩ budget holds more than twelvefold at ss_cold, so the TG stays at minimum width:
each TG's junctions add little to the mux output node, and its charge
injection stays small (the selected cell's OTA recovers it). The design
review's hand estimate for R11 (mux τ 330–660 ns at ss_cold) does not appear
in simulation with the lvt PMOS: the PMOS still conducts at 0.7 V at ss_cold.
The S1, S2 and SR rows of the script hold placeholder sizes, to be copied from
the sensor cell.

## Column mux decoder and break before make

Static CMOS: three select inverters, then per channel a NAND3 of the literals,
an inverter (EN), two long inverters (W 0.42 L 4) as a delay, a NAND2 of EN
and the delayed EN (PMOS gate PG), and an inverter (NMOS gate NG). A channel
opens one NAND2 and one inverter after EN falls but closes only after the
delay as well, so the old TG is open before the new one closes, and a decoder
glitch shorter than the delay never reaches a TG. Logic at L 0.25 rather than
0.15 for standby current.

## Output buffer

nfet_01v8_lvt follower W 15 L 1 with its body at OUT (isolated p-well), drain at
VDDA; sink = four separate copies of the bias unit (nfet_01v8 W 1 L 4), 4 µA.

- The follower sits in weak inversion (0.27 µA/µm, gm/ID ≈ 23 from the
  gm/ID table nfet_01v8_lvt ss_cold L 1) to make VGS as low as it can be:
  0.52 V at ss_cold, 0.47 V tt, 0.41 V ff_hot at VSTART (DC sweep).
- Width is bounded by the input capacitance: the gate-drain overlap is not
  bootstrapped. The bench's cin_buf_ff is 4.5–4.7 fF at W 15 (budget 5 fF).
- Settling: a falling step slews at 4 µA / 1 pF = 4 V/µs, about 140 ns for
  the full range, then settles with τ ≈ 1 pF / gm ≈ 10 ns. In a scratch run
  of the bench with the waveform written out (same cells and deck plus a
  `wrdata`, 2026-12-22), AOUT was within 1 mV of its slot-end value at most
  241 ns after a falling step (ss_cold, full range; 210–212 ns at tt and
  ff_hot) and at most 88 ns after a rising step, so the 500 ns slot has about
  260 ns to spare.

## Bench figures (readout bench, 2026-12-22)

With the VSTART rule above and the sign-off's `.option reltol=1e-4`:

| figure | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (chord VSTART … VSTART − 0.56 V) | ≥ 0.95 | 0.988 | 0.987 | 0.988 |
| gain_min (smallest local slope, up to VSTART + 30 mV) | ≥ 0.95 | 0.987 | 0.984 | 0.988 |
| settle_err_mv | ≤ 1 | 0.005 | 0.004 | 0.004 |
| i_buf_ua | ≤ 4 (tt) | 3.98 | 3.94 | 4.01 |
| i_mux_ua (8 SEL changes in 4 µs) | — | 0.25 | 0.21 | 0.31 |
| i_mux_idle_na | — | 0.47 | 0.42 | 0.98 |
| bbm_ns | > 0 | 5.9 | 7.8 | 5.1 |
| ron_mux_max_kohm | ≤ 1000 (ss_cold) | 12.1 | 68.2 | 6.7 |
| cin_buf_ff | ≤ 5 | 4.57 | 4.51 | 4.67 |
| vin_lin_min_v | — | 0.65 | 0.69 | 0.615 |
| lin_margin_mv | ≥ 0 | 178 | 64 | 287 |

i_mux_ua is the readout-slot average; over a whole n = 8 frame (8 SEL changes
in 9 µs) it is about half of that. i_buf_ua at ff_hot is 0.2% over 4 µA:
the budget is stated at tt, and the sink's VDS there (AOUT up to 1.1 V) is
above the bias unit's, which raises its current by channel-length modulation.
ron_mux_max_kohm is the bench's own 10 mV sweep of one TG through the cell;
the table above is from sizing/tg_ron.py.

## Follower range at ss_cold: 64 mV of margin

The follower's slope stays ≥ 0.95 only for IN ≥ 0.69 V at ss_cold
(vin_lin_min_v): there AOUT = IN − VGS ≈ 0.17 V, and below that the sink leaves
saturation. The range's bottom under the VSTART rule is 0.754 V, so the
margin is 64 mV. With the earlier placeholder VSTART = vdd − 0.45 V (1.17 V at
ss_cold, bottom 0.61 V) the same cells gave gain_min 0.889 and
lin_margin_mv −80 at ss_cold (readout bench, same day), so the rule is what
makes the range fit.

Neither bound can be moved much inside the buffer:

- VGS: a wider follower lowers VGS only about 13 mV for W 15 → 20, and
  raises the input capacitance to about 6 fF. In scratch DC sweeps at
  ss_cold, with an earlier sink (one W 4 L 4 device), the floor was 0.71 V for
  W 15 L 1, 0.69 V for W 20 L 1 and 0.67 V for W 40 L 2 (about 10 fF input).
  L 0.5 … 2 at W 15 moved it by under 10 mV.
- Sink headroom: the sink's VDS,sat is set by VBN, that is by the bias unit's
  inversion level (W 1 L 4 at 1 µA: gm/ID ≈ 11 at ss_cold), not by the
  sink's own size.

If more margin is wanted, a weaker-inversion bias unit would give it: a
scratch run with the unit at W 4 L 4 (1 µA) and the sink at W 16 L 4 brought
the floor from 0.69 V to 0.64 V at ss_cold (W 15 L 1 follower). The OTA tails
would scale with it, and their headroom would gain too.
