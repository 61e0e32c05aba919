# Delay tables and the sizing of the clock generator and the bezel driver

## The tables

`python3 sizing/delay.py` (all three corners; `--corners tt` for one) sweeps
gates in ngspice through `sizing/kit.py` and writes five small tables to
`sizing/tables/`. The first line of each names the generator, the command and
the date. Columns: corner, W_n, W_p, L (the long device's L for the delay
stages), load, tpHL, tpLH (input vdd/2 to output vdd/2), output fall 90-10 %
and rise 10-90 %, and the input capacitance (charge drawn from the input
source on a rising input, divided by vdd; Miller included). The input is an
ideal 0.3 ns ramp; a gate driven by a slower edge is slower than its row.

| table | gate | sizes | loads |
|---|---|---|---|
| `inv.csv` | inverter, nfet_01v8 / pfet_01v8, L = 0.15 | W_n/W_p 0.42/0.84, 1/2, 2/4, 4/8, 8/16, 16/32 µm | 5, 20, 40, 100 fF, 1 pF, 10 pF |
| `nand2.csv` | 2-input NAND, input next to the output switching | as inv | as inv |
| `inv_long.csv` | inverter, both devices long | 0.42/0.84, L = 0.5-8 µm | 5, 20, 40 fF |
| `dly_rise.csv` | one-sided delay: pfet 0.42/L, nfet 0.42/0.15 | L = 2-8 µm | 5, 20, 40 fF |
| `dly_fall.csv` | one-sided delay: nfet 0.42/L, pfet 0.42/0.15 | L = 2-8 µm | 5, 20, 40 fF |

Widths above 4 µm are drawn as m fingers of at most 4 µm in the sweep.

## Clock generator (cells/clkgen.spice)

The phase logic is PH1 = x·PH2B, PH2 = y·PH1B with y = NOR(CLK, not EN),
x = not y. The clocks run whenever EN is high, which includes the last reset
cycle (architecture §2, Readout protocol). The cross-coupling comes from the driven PH1B and
PH2B lines, so the gap is the turn-on delay of the other phase's chain,
measured from the switch-controlling line itself.

- Gap (non-overlap ≥ 5 ns at every corner, set at ff_hot, the fastest): the
  turn-on path is NAND fall, DA rise (pfet 0.42/6 into DB's gate, about
  12.5 fF), DB fall (nfet 0.42/4), then three small stages.
  `dly_rise.csv` L = 6: tpLH 3.1 ns at 5 fF and 9.1 ns at 20 fF (ff_hot), so
  about 6 ns for DA; `dly_fall.csv` L = 4 at 5 fF: tpHL 0.66 ns (ff_hot).
  The same path is 1.9-2.0x slower at ss_cold, which only lengthens the gap.
  Turn-off goes through the short devices (0.1-0.3 ns each).
- Skew of PH against PHB: a minimum inverter squares DB's slow edge (node e);
  PH goes through a small inverter, PHB through an always-on transmission gate
  of minimum devices, then equal 1/2 output inverters. Without the squaring
  inverter the skew was 0.77-0.87 ns at ss_cold (see failures below).
- Output inverters W_n/W_p = 1/2 into 72 fF (40 fF wire + 8 × 4 fF of switch
  gates, an estimate until the cell exists; PH1 also carries the bezel
  driver's 20 fF input): `inv.csv` 1/2 at 100 fF, ss_cold: tpLH 0.51 ns,
  rise 0.89 ns.
- Everything else is minimum (0.42/0.84): the current is the lines'
  C·V·f, four lines of 72-92 fF toggling in 8 of 18 cycles.

## Reset PH2, SR release and the chopper clear

The controller raises EN one cycle before RST falls, so the last reset cycle
runs a PH1 and a PH2 with SR closed. SR is released inside that PH2 by
ra = NAND(PH2, RST) through a one-sided delay (pfet 0.42/6 into a pfet_01v8
MOS capacitor W 2 L 4, squared by two minimum inverters) that sets a NOR
latch, cleared while EN is low. The latch holds SR open when PH2 falls a few
ns before RST on the same CLK edge. `python3 sizing/reset_delay.py` sweeps the
delay stage over the pull-up's L and the capacitor's size at every corner
(`tables/reset_delay.csv`). The window is bounded by S2's closing (the charge
of the bezel's fall must reach VSTART through SR first) and by the 20 ns
before PH2 falls, within the 238 ns that PH2 is high. The ss_cold/ff_hot
ratio is about 2.1 for every size in the table. The chosen stage (L 6,
2 × 4) gives 28.8 / 43.4 / 20.8 ns at tt / ss_cold / ff_hot, five of SR's
time constants in the reset PH2 (sizing notes, soft reset). Later releases
were tried on the cell bench: with L 8 and 4 × 4 (52 ns at ff_hot) Y ends the
reset 12 mV above VSTART and transfer 1's PH2 settling was 0.59 % at ff_hot,
with L 6 and 4 × 4 (38 ns) 0.32 %, against 0.26 % with this stage. The
release freezes the island while the OTA still recovers from S2's closing,
so Y's level at the end of reset depends on the delay: −12.7 / +4.5 / +11.9 /
+13.4 mV from VSTART at ff_hot for releases 21 / 38 / 52 / 99 ns after PH2
rises, and +3.5 / +8.0 / +0.4 mV at ss_cold for 43 / 60 / 106 ns. With this
stage the row's C_eff at ss_cold reads 38.73 fF (38.14 fF with the 106 ns
release) and the shield figure at ss_cold 8.4 mV (4.0 mV).

The chopper's clear is cl = NOR(not EN, RSTI's pre-driver), so it is
released with SR and returns when EN falls. The PH1 rise that starts
transfer 1 gives the first CHOP edge and the hold keeps transfer n's state.
CHOP rests high (it is taken from the toggle's QB), so the hold of every even
n is in the reset state. There are n edges a frame. Resting low made
transfer 1's PH2 settling 0.44 % at ff_hot, because the two mirror states'
OUT − Y differ by about 0.09 mV and that order adds it to transfer 1's slow
settling tail. The clear's return has to
beat the hold's PH1 rise, which follows EN's fall by the PH2 turn-off and the
non-overlap (5.5 ns of margin at ff_hot).

## Bezel driver (cells/bezel_drv.spice)

- Output 4/10 into 10 pF: `inv.csv` 4/8 at 10 pF, ss_cold: fall 10.1 ns,
  rise 20.8 ns; W_p = 10 brings the rise to about 17 ns (limit 30 ns).
- Pre-driver 1/2.5 into the output's ~20 fF gate (`inv.csv` 1/2 at 20 fF,
  ss_cold rise 0.23 ns), so the output stage switches on a fast edge.
- R16 margin (bezel falls ≥ 3 ns after PH1B rises, at ff_hot): first stage
  pfet 0.42/8 (`dly_rise.csv` L = 8 at 5 fF: tpLH 4.1 ns, ff_hot) into a
  second stage whose pfet is 0.84/1 (about 7 fF of gate). The bezel's rise
  goes through the short nfet and follows PH1 by 1.4-2.6 ns.

## Bench figures

Bench `benches/clkgen.sp` (clkgen + bezel_drv, loads of architecture §4,
one n = 8 frame with the reset PH2, the hold and a second reset). Run on
2026-12-23 with `signoff sim signoff/ebetrace.toml clkgen --corner C`.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| nonoverlap_ns | ≥ 5 | 7.99 | 12.68 | 6.48 |
| ph_skew_ns | small | 0.04 | 0.09 | 0.04 |
| bezel_fall_margin_ns | ≥ 3 (ff_hot) | 9.03 | 15.02 | 6.12 |
| bezel_rise_after_ph1_ns | > 0 | 1.71 | 2.64 | 1.33 |
| bezel_edge_ns | ≤ 30 | 11.32 | 16.22 | 9.41 |
| i_clkgen_ua (frame average) | ≤ 2 at tt | 0.99 | 0.86 | 2.00 |
| i_bezel_ua (frame average) | printed | 18.11 | 16.29 | 20.14 |
| ph2_pulses | 9 | 9 | 9 | 9 |
| ph2_glitch | 0 | 0 | 0 | 0 |
| sr_after_s2_ns | ≥ 20 | 29.11 | 43.61 | 21.25 |
| sr_before_ph2_fall_ns | ≥ 20 | 212.44 | 192.98 | 221.90 |
| chop_clear_margin_ns | ≥ 20 | 220.80 | 206.20 | 228.69 |
| chop_hold_clear_ns | ≥ 2 | 7.20 | 12.21 | 5.52 |
| sr_reclose | 0 | 0 | 0 | 0 |
| chop_edges | 8 | 8 | 8 | 8 |
| chop_edge_ns | ≥ 5 | 8.59 | 13.68 | 6.92 |
| chop_still_max_mv (CHOPB) | ≤ 100 | 0.03 | 0.03 | 0.13 |

The bench's frame average runs over 18 cycles that now hold 9 clocked
ones, and the delay stage switches once a frame, so the current rose from
0.72 to 0.99 µA at tt.

## Sizes that did not work

- Turn-on delay stages of pfet 0.42/4 (DA) gave a gap of 5.05 ns at ff_hot,
  too close to 5 ns: DA's pfet lengthened to L = 6 (7.1 ns before the skew
  fix, 6.3 ns after).
- Bezel first stage pfet 0.42/4, then 0.42/8, into a minimum inverter:
  margin 1.97 ns, then 2.77 ns at ff_hot. The stage's load (1.8 fF) was too
  small for any L to matter much; giving the next stage a 0.84/1 pfet (about
  7 fF of gate) brought it to 5.97 ns (a 0.84/0.5 pfet gave 4.3 ns).
- PH and PHB split straight from the delay chain's slow node: the output
  inverter on the transmission-gate side followed that slow edge, the other
  side saw a squared one; skew 0.73-0.88 ns at ss_cold. A minimum inverter
  before the split cut it to 0.14-0.21 ns.
