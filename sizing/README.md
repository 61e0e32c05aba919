# Sizing notes

Scripts in this folder sweep the kit in ngspice through `kit.py` (the same
model files that the sign-off command puts before a deck) and write small
tables under `tables/`, each opening with a comment line that names its
generator.

## gm/ID tables

`python3 sizing/gmid.py --all` (about 3 s) writes
`tables/gmid_<device>_<corner>.csv` for nfet_01v8, nfet_01v8_lvt, pfet_01v8
and pfet_01v8_lvt at tt, ss_cold and ff_hot: one DC sweep of |VGS| per device
and corner, W = 4 µm single finger, |VDS| = 0.6 V (the drain-source voltage
of the follower's pair and mirror), source on the body; L = 0.15, 0.5, 1, 2,
4, 8 µm (pfet_01v8_lvt from 0.35 µm, its shortest bin). Each row is the
strong-inversion side interpolated at gm/ID = 4 ... 24 V⁻¹: |VGS|, ID/W
(µA/µm), gm/gds, fT = gm/(2π·Cgg) in MHz, and Cgg/W (fF/µm).

Use: L from gm/gds (gain) and fT; gm/ID from the current; W = ID / (ID/W).
Rows at the revised OTA's current densities (read off the tables):

| device, corner | L | ID/W µA/µm | gm/ID | gm/gds | VGS |
|---|---|---|---|---|---|
| nfet_01v8 tt (pair, W 14 at 1 µA) | 4 | 0.071 | 21.4 | 244 | 0.55 |
| nfet_01v8 tt (tail, W 16 at 2 µA; bias unit W 8 at 1 µA) | 4 | 0.125 | 19.9 | 263 | 0.58 |
| pfet_01v8_lvt tt (mirror, W 2 at 1 µA) | 4 | 0.5 | 6.8 | 179 | 0.75 |
| pfet_01v8_lvt ss_cold (mirror) | 4 | 0.5 | 7.8 | 213 | 0.88 |

What the tables show for a 5-transistor follower: intrinsic gain tops out
near 280 (nfet, L = 4) to 370 (L = 8) and 275-460 for the lvt PMOS, so the
OTA gain gm1/(gds2 + gds4) stays near 45-47 dB with both at L ≥ 4, so the 54 dB
of the architecture's budget is out of a five-transistor OTA's reach at these
currents, and its Vsense loss is carried instead. The small chopped mirror
sits in moderate inversion (VSG 0.75 V at tt, 0.88 V at ss_cold), which the
level shift between its diode node and its gate makes up for.

## Follower range

`python3 sizing/follower_range.py` (about 6 s) sweeps the OTA as a unity
follower (chopper in one state, bias unit, 50 fF on OUT) at the three corners
and the crossings of `sizing/crossings.toml`, writes
`tables/follower_<corner>.csv` (IN, OUT − IN, loop gain from dOUT/dIN, input
capacitance at 1 MHz, every 20 mV) and checks the window [VSTART − 0.5 V,
VSTART + 30 mV] at the rule of `benches/vstart.inc`. Run on 2026-12-24
(commit c9a3c50):

| corner | flat range (Cin within 1 fF) | window | Cin over the window | loop gain over the window | OUT − IN | window top against the flat range |
|---|---|---|---|---|---|---|
| tt | 0.78 - 1.34 V | 0.936 - 1.466 V | 5.7 - 9.4 fF | ≥ 32.2 dB | −2.3 .. 1.9 mV | 126 mV above |
| ss_cold | 0.80 - 1.20 V | 0.792 - 1.322 V | 5.8 - 9.7 fF | ≥ 32.2 dB | −2.8 .. 1.3 mV | 122 mV above |
| ff_hot | 0.74 - 1.48 V | 1.080 - 1.610 V | 5.7 - 9.7 fF | ≥ 31.3 dB | −1.7 .. 2.9 mV | 130 mV above |
| ss_cold_1v98 | 0.80 - 1.56 V | 1.080 - 1.610 V | 5.5 - 7.3 fF | ≥ 38.1 dB | −1.6 .. 1.7 mV | 50 mV above |
| ff_hot_1v62 | 0.72 - 1.14 V | 0.792 - 1.322 V | 6.0 - 15.0 fF | ≥ 24.5 dB | −4.4 .. 2.5 mV | 182 mV above |

The crossings of passives against transistors (ss_cold_rc_low,
ff_hot_rc_high) give the same figures as ss_cold and ff_hot: the OTA holds
no resistor or capacitor of the kit.

The bottom is VGS1 + VDS,sat of the tail. The wide bias unit (W 8 L 4, the
tail two of them) moved it from 0.90 V to 0.80 V at ss_cold. The top is where
the mirror's output device leaves saturation. The level shift keeps M1
saturated well above it, so the first cut's limit at the pair (1.14-1.20 V at
ss_cold) is gone. The window still reaches above the flat range at every
corner, because VSTART is chosen for tracking rather than for the range. The
top is lowest at hot, low supply: the mirror's output device needs more VSD
as its mobility falls.

**VSTART rule: VSTART = 0.8·vdd − 4 mV** (1.292 V at 1.62 V, 1.436 V at
tt, 1.580 V at ff_hot). The OTA's systematic OUT − Y is about
(VD1 − OUT)/A, and its balance point VD1 climbs from about 1.1 V at ss_cold
to 1.5 V at ff_hot, so the rule starts the staircase nearer to it as the
supply rises; its 1.98 V end is held at 1.580 V for tracking at ff_hot. At
1.62 V two corners bound it (design failures, item 41): at ff, 85 °C the
row's linearity rises with VSTART (3.25 % at 1.308 V, 2.87 % at 1.292 V),
and at ss_cold the step at the hold's entry grows as VSTART falls (6.96 mV
at 1.308 V, 7.43 mV at 1.292 V). The sweeps of the earlier sections were run
with earlier rules (0.115 V + 0.74·vdd, then 0.0819 V + 0.7567·vdd), which
agree with this one at 1.98 V and lie 16-22 mV above it at 1.62 V. With a
rule of 0.65 V + 0.41·vdd the shield figure at ff_hot was 15.5 mV on a
scratch cell run, with the steeper rules about 10 mV on the same sizes.

## Sizes of the island

Vsense at ss_cold binds the island capacitance C_eff from above:
Vsense = n·vdd·(1/(1 + C_eff) − 0.5/(0.5 + C_eff)) with C_eff in fF, so
158 mV at AOUT after a 0.98 buffer needs C_eff ≤ 38.5 fF. Its spread binds
from below: at a given Vsense at ss_cold, a smaller C_eff at ff_hot raises
every kT/C term there. The MIM spreads +20/−18 % with the corners and the
MOS capacitor's oxide −3.7/+3.7 % the other way, so C_S is mostly a MOS
capacitor (nfet_01v8_lvt W 1.8 L 1 with its gate on Y, about 15 fF) beside a
1.2 µm MIM (about 3.6 fF at tt). With the plate's 8 fF to substrate, the
switches and the OTA's input, the row bench measures C_eff 38.5 / 37.5 /
36.9 fF at ss_cold / tt / ff_hot (ratio 1.04).

The pair is W 14 L 4 (56 µm², σVos 0.45 mV) and keeps its roles. The mirror
is chopped, so its own size is set by the level shifter's pole: W 2 L 4 puts
about 0.13 pF on G, which the shifter drives from 50 nA. The first cut's
sizes and their reasons are in the design failures page.

## Paper budget

`python3 sizing/budget.py` (about 20 s a corner) builds the offset and noise
budget of architecture §4, rows "Offset" and "Noise at AOUT", at n = 8, and
writes `tables/budget_<corner>.csv`. Every figure in it comes from runs that
the script makes at the corner, and a run that fails or leaves a figure out
stops the script:

| run | gives |
|---|---|
| `signoff sim signoff/ebetrace.toml cell --corner CORNER --out build/sizing/budget/CORNER/sim_cell` | vsense_cell_mv, from which C_eff is solved, and the bench's own figures |
| AC run of the cell at 100 kHz, S1 and S2 open, SR closed | the cell's own capacitance on the plate, which with the 8 fF plate load is C_Xg; gm of the pair and the mirror |
| cell noise deck (`benches/cell_noise.sp`) | .noise of OUT − Y, Y and OUT in PH2 and in hold, with every device's share |
| the noise deck's circuit in PH2 | the charge that the plate takes off Y when S2 opens (charge view, below) |

C_eff is the root in fF of vsense_cell_mv = 8·vdd·(1/(1 + C) − 0.5/(0.5 + C)),
the ideal staircase of the 0.5 and 1.0 fF cells. C_Y = C_eff − C_Xg − C_f,
with C_f = 1 fF and C_sh = 80 fF. The noise deck holds the cell bench's loads
(C_shield 80 fF, plate 8 fF, OUT 50 fF) and static gate levels. Y is tied
through 1 GΩ to VSTART (0.115 V + 0.74·vdd) and to VSTART − 0.3 V, and every
case runs with CHOP high and with CHOP low. The terms and their weights are
those of architecture §4:

| term | counted | weight |
|---|---|---|
| reset | once | √(kT/C_Y) |
| S1 | each transfer | √(kT(C_sh + C_Xg))/C_eff |
| S2 | each transfer | √(kT·C_ser)/C_Y, C_ser the series of C_sh + C_Xg + C_f and C_Y |
| OTA at S2's opening | each transfer | OUT − Y in PH2, × (C_sh + C_Xg)/C_eff |
| OTA at S1's opening | each transfer | OUT − Y in hold, × C_Xg/C_eff |
| gate coupling onto Y | each transfer | Y in hold, × √2·(C_Xg + C_f)/C_eff |
| OTA below 200 kHz | once | OUT − Y in PH2 from 10 Hz to 200 kHz, × the offset gain |
| readout in hold | once | OUT in hold |

The .noise figures are integrated from 200 kHz to 3 GHz unless named, taken
at the worst of the two Y levels and the two chop states, and leave out the
switches (their kT/C is a term of its own) and the bench's finger and tie
resistors. The weight of the gate coupling is not given in architecture §4.
Y's swing through the pair's gate reaches the island through the plate's
capacitance to fixed nodes twice a transfer: X copies it at S1's opening and
takes it off at S2's. Both are taken equal to the swing in hold and
uncorrelated. Per-transfer terms add in rms over the eight transfers. The
offset is σ(Vos) times the offset gain 1 + n·(C_sh + C_Xg + C_f)/C_eff, with
σ(Vos)² = (3.36/√(W₁L₁))² + (gm₃/gm₁·10.9/√(W₃L₃))² in mV, the kit's
coefficients as the design review quotes them. A cell with CHOP and CHOPB
ports is taken as chopped. The mirror's share of the offset and of the noise
below 200 kHz then alternates in sign from one transfer to the next and
cancels over the even n, so both are left out. Its noise above 200 kHz stays
in the per-transfer terms.

### First cut

Run on 2026-12-22 on the cells of commit cb6e21f with the script of commit
28cc92b: `python3 sizing/budget.py`. That version took C_eff from the old
cell bench's vout8 of the 0.5 and 1.0 fF cells and loaded the plate with
15 fF. Its tables are those of that commit. Noise figures are at AOUT's input
(the cell output) in mV rms at n = 8.

| quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| C_eff (fF) | 38.62 | 34.43 | 31.20 |
| C_Xg (fF) | 16.16 | 16.07 | 15.97 |
| C_Y (fF) | 21.46 | 17.36 | 14.23 |
| offset gain | 21.1 | 23.6 | 25.9 |
| σ(Vos): pair, mirror (mV) | 0.84, 1.33 | 0.84, 1.26 | 0.84, 1.24 |
| offset σ at n = 8 (mV) | 33.2 | 35.7 | 38.7 |
| reset | 0.40 | 0.49 | 0.59 |
| S1 | 1.34 | 1.64 | 1.98 |
| S2 | 1.03 | 1.27 | 1.56 |
| OTA at S2's opening | 2.21 | 2.59 | 2.96 |
| OTA at S1's opening | 0.49 | 0.65 | 0.84 |
| gate coupling onto Y | 2.05 | 2.86 | 3.89 |
| OTA below 200 kHz | 0.83 | 1.04 | 1.28 |
| readout in hold | 1.23 | 1.50 | 1.83 |
| **sum** | **3.81** | **4.82** | **6.02** |
| sum, charge view | 4.54 | 5.98 | 7.69 |

Run again on 2026-12-22 with the MOS capacitor at W 1.3 (cells of commit
7a758b2), the cell bench then on the extracted cell and the noise deck on
the schematic with the drawn cell's plate and OUT wiring (`benches/plate.inc`)
as lumped loads, the sums are 3.27 / 3.74 / 4.20 mV at ss_cold / tt / ff_hot
(charge view 3.39 / 3.86 / 4.35 mV), with C_eff 38.2 / 37.2 / 36.7 fF,
C_Xg 11.3 / 11.2 / 11.1 fF and C_Y 25.9 / 25.0 / 24.5 fF. The tables in
`sizing/tables/budget_*.csv` are from this run.

The noise deck's own figures (µV rms, whole circuit, the larger of the two
Y levels) and their largest shares at tt:

| figure | ss_cold | tt | ff_hot | largest shares at tt |
|---|---|---|---|---|
| OUT − Y, PH2 | 351 | 379 | 402 | pair 190 and 187, S2's PMOS 188, tail 127 |
| Y, PH2 | 1046 | 1231 | 1435 | M1 705, bias unit 631, tail 563 |
| OUT − Y, hold | 413 | 489 | 579 | M2 295, M1 267, tail 204 |
| Y, hold | 1155 | 1445 | 1791 | bias unit 852, M1 824, tail 730 |
| OUT, hold | 1230 | 1507 | 1834 | M1 935, bias unit 859, tail 672 |
| OUT − Y, 10 Hz-200 kHz, PH2 | 39.6 | 44.2 | 49.4 | pair 30 and 29 (mostly 1/f), mirror 9 and 9 |

The first cut misses the 2 mV row at every corner. The kT/C terms alone
come to 1.74, 2.13 and 2.58 mV. Of the .noise terms, the gate coupling and
the readout come from the floating Y: in hold it moves by 1.2-1.8 mV rms,
driven through the pair's gate capacitance by the tail node, whose noise
comes from the bias unit, the tail and M1. In this deck VBN feeds one tail. In the row it feeds eight
tails and the buffer's sink, which narrows the bias unit's noise band; that
has not been run here. The offset σ of 33-39 mV leaves out switch injection,
capacitor mismatch, bias and bezel, which the mismatch bench includes
(45.2 mV at tt).

Charge view. In PH2, OUT follows Y, so C_sh lies across S2 rather than from
the plate to a fixed node, and the split of architecture §4 does not hold
for S2. The charge view probes (C_sh + C_Xg + C_f)·Y − C_sh·OUT in PH2, the
charge that the plate takes off Y when S2 opens, and divides it by C_Y. Per
transfer, S2's share is 0.69, 1.01 and 1.41 mV (ss_cold, tt, ff_hot) against
0.37, 0.45 and 0.55 mV by the formula, and the circuit's share is 1.14, 1.45
and 1.80 mV against 0.93, 1.16 and 1.43 mV for the OTA term at S2's opening
and half the gate coupling together. The charge view keeps S1's kT/C, takes
OUT in hold × (C_Xg + C_f)/C_eff for S1's opening, and keeps the terms
counted once.

### Revised cell

Run on 2026-12-22 on the cells of commit 50fa4ad (chopped mirror with a
level-shifted diode, pair W 14 L 4, MIM 1.2 µm beside the MOS capacitor):
`python3 sizing/budget.py`. Noise figures are at the cell output in mV rms at
n = 8.

| quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| vsense_cell_mv (cell bench) | 161.77 | 184.41 | 205.81 |
| C_eff from vsense_cell_mv (fF) | 38.54 | 37.53 | 36.97 |
| ceff_steps_ff (cell bench, steps 2-8 of the 1.0 fF cell) | 37.01 | 38.89 | 41.57 |
| C_Xg (fF) | 9.16 | 9.07 | 8.98 |
| C_Y (fF) | 28.39 | 27.46 | 26.99 |
| offset gain | 19.7 | 20.2 | 20.5 |
| σ(Vos): pair, mirror before chopping (mV) | 0.45, 1.14 | 0.45, 1.13 | 0.45, 1.14 |
| offset σ at n = 8, pair only (mV) | 8.9 | 9.1 | 9.2 |
| reset | 0.35 | 0.39 | 0.43 |
| S1 | 1.30 | 1.45 | 1.60 |
| S2 | 0.87 | 0.96 | 1.06 |
| OTA at S2's opening | 1.20 | 1.33 | 1.47 |
| OTA at S1's opening | 0.15 | 0.17 | 0.19 |
| gate coupling onto Y | 1.64 | 1.92 | 2.19 |
| OTA below 200 kHz | 0.47 | 0.54 | 0.62 |
| readout in hold | 1.60 | 1.83 | 2.07 |
| **sum** | **3.08** | **3.51** | **3.95** |
| sum, charge view | 3.00 | 3.42 | 3.85 |

The noise deck's own figures (µV rms, whole circuit, the larger of the two
Y levels) and their largest shares at tt:

| figure | ss_cold | tt | ff_hot | largest shares at tt |
|---|---|---|---|---|
| OUT − Y, PH2 | 199 | 218 | 240 | M2 130, M1 112, S2's PMOS 90, tail 63 |
| Y, PH2 | 1413 | 1599 | 1797 | M1 939, tail 903, bias unit 793 |
| OUT − Y, hold | 219 | 249 | 282 | M2 172, M1 127, tail 100 |
| Y, hold | 1561 | 1791 | 2032 | M1 1027, tail 1024, bias unit 974 |
| OUT, hold | 1602 | 1833 | 2075 | M1 1114, tail 989, bias unit 964 |
| OUT − Y, 10 Hz-200 kHz, PH2 | 25.6 | 28.6 | 32.5 | pair 20 and 18, mirror 6 (left out) |

Both chop states give the same totals to the last printed digit. In the
schematic the two mirror devices and their chopper switches are equal, so a
swap only exchanges the names of MA and MB among the shares.

The revised cell still misses the 2 mV row at every corner, now by less
than the first cut. The kT/C terms alone come to 1.60, 1.78 and 1.97 mV. The
two largest terms are the gate coupling and the readout in hold, and both come
from the floating Y, which the tail node moves through the pair's gate
capacitance. The tail node's noise comes in nearly equal parts from M1, the
tail and the bias unit. The larger pair (W 14 L 4) raised Y's noise in hold
from 1.45 to 1.79 mV at tt. In this deck VBN feeds one tail. In the row it
feeds eight tails, eight level-shift sinks and the buffer's sink, which
narrows the bias unit's noise band, and that has not been run here.

The offset σ of 8.9-9.2 mV is the pair's alone, against the architecture's
14 mV. It leaves out switch and chopper injection, capacitor mismatch, bias
and bezel, which the mismatch bench includes. The mismatch bench was not run
here.

Two readings of C_eff disagree. Solved from vsense_cell_mv, C_eff falls from
38.5 fF at ss_cold to 37.0 fF at ff_hot (ratio 1.04 against the budget's
1.10). The cell bench's ceff_steps_ff, taken from the mean step of transfers 2 to
8 of one cell, rises from 37.0 to 41.6 fF. Those steps include the moves of
Y outside PH2 that the bench prints beside them (swap_step_mv 3.1, 6.3 and
9.9 mV), and a move common to both cells drops out of the Vsense difference.
The budget uses C_eff from vsense_cell_mv.

Every figure here is an estimate. ngspice has no periodic noise analysis, so
each term is the stationary noise of one static state, sampled once, and
noise at successive openings is taken as uncorrelated. The band edges are
choices: 200 kHz splits per-transfer noise from noise that stays through a
frame, and 10 Hz stands for a 0.1 s observation (each decade lower adds the
same 1/f power again). The column mux, the buffer and the ADC are not in the
readout term. The capacitances (C_eff, C_Xg) are simulated, the σ(Vos) values
are Pelgrom hand figures, and none of it is the model bench's `noise_mv`.

## Crossings

The specification's ranges allow corners beyond its three: slow and cold at
the top of the supply, fast and hot at the bottom, and passives against
transistors. `sizing/crossings.toml` adds them to the project's configuration
(which it includes, corners and benches unchanged). It lies outside
`signoff/`, so CI never runs it, and no lock covers it.

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 | −20 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_cold_rc_low | ss | 1.62 | −20 | low |
| ff_hot_rc_high | ff | 1.98 | 85 | high |

The sensor cell's own benches (cell, shield) and the OTA's phase-margin bench
ran once at each crossing on 2026-12-23, under the VSTART rule of that
day (0.0819 V + 0.7567·vdd), with the shift sink at L 4.5 and
the sensor cell taken from its extraction (`sh layout/build.sh plate`, whose plate
include equals the committed one): `signoff sim sizing/crossings.toml BENCH
--corner CORNER --out build/crossings/CORNER/BENCH`. The three corners of the
specification are given beside them from `signoff sim signoff/ebetrace.toml
BENCH --corner CORNER`, run the same day on the same design. The phase-margin
bench simulates the OTA's schematic with the drawn cell's plate and OUT wiring
loads from the plate include. The readout bench (colmux and outbuf, both
schematics) ran the same way at all seven corners after the buffer's sink was
put behind its own filter (2026-12-23, the design failures, item 22); its
gains repeat the earlier figures, and its settling error, 0.06-0.86 mV
before, is now 0.35-0.39 mV. The clock generator's rows are from the
earlier run of 2026-12-22 (cells of commit 50fa4ad, benches of commit
47f5213), and its cell and bench have changed only in comments since.

| block, bench | figure | limit or budget | tt | ss_cold | ff_hot | ss_cold_1v98 | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| clkgen, clkgen | nonoverlap_ns | ≥ 5 | 8.00 | 12.67 | 6.48 | 6.57 | 9.89 | 12.67 | 6.48 | none |
| | bezel_fall_margin_ns | ≥ 3 | 9.03 | 15.02 | 6.12 | 7.70 | 10.07 | 15.02 | 6.12 | none |
| | bezel_edge_ns | ≤ 30 | 11.3 | 16.2 | 9.4 | 11.2 | 11.7 | 16.2 | 9.4 | none |
| | chop_edge_ns | ≥ 5 | 8.53 | 13.56 | 6.89 | 7.13 | 10.44 | 13.56 | 6.89 | none |
| | ph2_pulses, ph2_glitch, chop_edges | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | 8, 0, 8 | none |
| | i_clkgen_ua | ≤ 2 at tt | 0.87 | 0.76 | 1.78 | 0.95 | 1.19 | 0.76 | 1.78 | none |
| colmux and outbuf, readout | gain_min | ≥ 0.95 | 0.983 | 0.980 | 0.984 | 0.983 | 0.981 | 0.980 | 0.984 | none |
| | settle_err_mv | ≤ 1 | 0.370 | 0.354 | 0.380 | 0.350 | 0.382 | 0.351 | 0.390 | none |
| | i_buf_ua | ≤ 4 at tt | 3.70 | 3.31 | 4.05 | 3.47 | 3.91 | 3.31 | 4.05 | none (tt only) |
| sensor_cell, cell | vsense_cell_mv | ≥ 150 | 186.1 | 163.1 | 207.4 | 204.6 | 155.6 | 172.1 | 197.1 | none |
| | vsense_cell_mv × gain_min | ≥ 158 (row 150 at AOUT) | 182.8 | 159.9 | 204.0 | 201.2 | **152.7** | 168.8 | 193.9 | ff_hot_1v62 (budget) |
| | C_eff from vsense_cell_mv (fF) | 35.2 to 38.72 | 37.19 | 38.21 | 36.67 | 37.19 | **40.12** | 36.13 | 38.67 | ff_hot_1v62 |
| | sys_mv | \|·\| ≤ 1 | 0.10 | −0.60 | 0.97 | 0.23 | −0.19 | −0.55 | 0.92 | none |
| | settle_pct | ≤ 0.3 | 0.26 | 0.25 | 0.27 | 0.25 | **0.82** | 0.27 | 0.28 | ff_hot_1v62 |
| | droop_mv | ≤ 2 | **2.91** | **2.24** | **4.45** | **3.38** | 1.38 | **2.78** | **4.22** | every corner but ff_hot_1v62 |
| | swap_step_mv, hold_step_mv | | 16.3, 10.5 | 10.3, 5.9 | 22.6, 15.5 | 15.1, 11.8 | 16.5, 8.4 | 10.8, 6.2 | 21.2, 14.6 | |
| sensor_cell, shield | dvout_mv | ≤ 10.5 (row 15) | 0.70 | 4.95 | 8.03 | 1.92 | 1.35 | 4.74 | 7.24 | none |
| ota, ota_pm | pm_deg | ≥ 60 (target 65) | 73.4 | 78.5 | 73.0 | 73.1 | 74.9 | 79.1 | 72.1 | none |
| | gain_db | | 34.3 | 33.4 | 33.8 | 40.3 | **21.9** | 33.4 | 33.8 | |

The limits are the rows of `signoff/ebetrace.toml` and, where it has none,
architecture §4 (hold droop, phase margin target, Vsense margin). The C_eff
band is that of the row bench's ceff_ff (a 1.10 spread), held here to the
same quantity from the cell bench. Vsense at AOUT is not measured at the
crossings. Its estimate is the cell output times the readout bench's
smallest gain, held to the architecture's 158 mV. The cell bench's droop is
the 1.0 fF cell's output from 100 ns into the hold to 4 µs later. It
includes the cell's settling from the hold's first step, which the row's
droop (first SAMPLE fall to last) leaves out, so it reads higher than the row
(2.91 against 0.51 mV at tt, row bench of the same day and design).

At the three corners the drawn cell meets PH2 settling (0.25-0.27 %) and
tracking (−0.60 to 0.97 mV) and misses the cell bench's droop at all three
(2.24-4.45 mV), which the row's droop row does not share. The crossings add
these:

- ff_hot_1v62: the follower's loop gain at Y = VSTART falls to 21.9 dB
  (33-34 dB at the three corners), PH2 settling is 0.82 % of the step and
  C_eff is 40.12 fF, above the band's top. Vsense at AOUT is estimated at
  152.7 mV against the 158 mV budget (the row's 150 mV is met). It is the
  lowest Vsense and the highest C_eff of all seven corners, and the only
  corner whose cell-bench droop stays under 2 mV (1.38 mV).
- Over all seven corners C_eff runs from 36.13 fF (ss_cold_rc_low) to
  40.12 fF (ff_hot_1v62), a spread of 1.11 against the 1.10 budget. Over the
  specification's three corners the spread is 1.04.

Under the present rule (0.8·vdd − 4 mV, 1.292 V at 1.62 V; 2026-12-24,
commit c9a3c50) the cell bench at ff_hot_1v62 gives PH2 settling 0.61 %,
Vsense at the cell 157.7 mV (C_eff 39.6 fF), OUT − Y 0.00 mV and droop
2.87 mV, and the row bench there gives linearity 2.87 % (the row
`linearity_ff_1v62`, design failures, item 41). The table's other columns
were not rerun under the present rule; the three corners' figures under it
are in the README's results.

Before the shift sink went from L 4 to L 4.5 (same day), PH2 settling was
0.36 / 0.20 / 0.42 % at tt / ss_cold / ff_hot, 0.97 % at ff_hot_1v62 and
0.44 % at ff_hot_rc_high, and OUT − Y was 1.06 mV at ff_hot and 1.02 mV at
ff_hot_rc_high.

The phase margin is at least 72.1° and the shield figure at most 8.03 mV at
every corner, so neither bench misses a limit or a target.

The clock generator and the readout bench contain no kit resistor or
capacitor, so their passives crossings equal ss_cold and ff_hot. `signoff
sim` marks i_buf_ua as missed at ff_hot and ff_hot_rc_high although the row
holds at tt alone. It also prints the sensor cell's figures as met or missed
on the schematic, although the netlist in each run folder is the extraction.
The lock was not compared for this configuration and `signoff run` was not
used on it.

## SR release and the soft reset

SR opens inside the last reset PH2 (architecture §2, Readout protocol). Its
release delay is sized in the delay notes from `python3 sizing/reset_delay.py`
(`tables/reset_delay.csv`): 29 / 43 / 21 ns after PH2 rises at tt / ss_cold /
ff_hot in the clock generator bench, about five of SR's time constants in the
reset PH2 (table below), so the charge of the bezel's fall has reached VSTART
when the island starts to float.

`python3 sizing/soft_reset.py` (about 4 minutes) gives the charge that SR's
opening freezes, from a .noise of the charge through SR in the state just
before it opens: eight extracted cells on the bias unit, a 0 V source between
one cell's SR and VSTART, its current integrated into 1 pF (so 1 µV is 1 aC),
10 kHz to 10 GHz, C_shield 80 fF, a 1.0 fF finger and 50 fF of route on each
OUT. Each state also gives the time constant of Y toward VSTART through SR
(the −3 dB point from VSTART to Y) and the DC gain from VSTART to Y, which is
1 wherever SR still holds Y at VSTART (`tables/soft_reset.csv`).

| state | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset PH1, SR on (the reset before revision 3) | 77.8 µV, 4.4 ns | 70.0 µV, 7.2 ns | 85.8 µV, 3.2 ns |
| reset PH2, SR on (the opening today) | 89.9 µV, 5.3 ns | 79.5 µV, 8.7 ns | 99.9 µV, 3.9 ns |
| NMOS alone on | Y at 1.364 V, DC gain 0.045 | Y at 1.115 V, DC gain 0.013 | DC gain 0.80, τ 48 µs |
| PMOS alone, τ near 57 ns | 36.7 µV at RSTIB 0.60 V | 33.0 µV at 0.35 V | 46.6 µV at 0.85 V |
| PMOS alone, τ near 300 ns | 20.4 µV at 0.70 V | 17.5 µV at 0.45 V | 26.0 µV at 0.95 V |

The NMOS alone cannot be the soft state. VSTART (the earlier rule, at which
this table was swept) lies
above vdd less the NMOS's threshold with its body effect, so with RSTI high
and the PMOS open Y is not held at VSTART at all (DC gain 0.01-0.05 at tt and
ss_cold). The soft state has to be the PMOS weakly on, with RSTIB at an
intermediate level for a time of a few of its time constants. About 170 ns of
the reset PH2 remain after the release and before the 20 ns margin, so three
time constants allow τ ≈ 57 ns and halve the frozen charge (×0.41 / ×0.42 /
×0.47). The review's 21.8 µV needs τ near 300 ns, which does not fit in one
PH2. The RSTIB level that gives a set τ moves from 0.35 V at ss_cold to
0.85 V at ff_hot, about 50 mV per factor of two in τ, and it follows VSTART
less the PMOS's threshold. A level made from VDDA alone cannot follow it, and
the clock generator has no VSTART pin, so the soft phase is not built yet.
It needs a replica of SR's PMOS with its source on VSTART (a diode carrying
about 50 nA in the soft phase, which sets RSTIB), placed where VSTART is
available.
