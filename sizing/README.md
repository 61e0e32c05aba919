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
Rows used for the OTA (cells/ota.spice quotes them beside each device):

| device, corner | L | gm/ID | ID/W µA/µm | gm/gds | VGS |
|---|---|---|---|---|---|
| nfet_01v8 tt (pair) | 4 | 18 | 0.21 | 275 | 0.61 |
| nfet_01v8 tt (tail, bias unit) | 4 | 10 | 1.15 | 235 | 0.74 |
| pfet_01v8_lvt tt (mirror) | 4 | 10 | 0.155 | 261 | 0.61 |
| pfet_01v8_lvt ss_cold (mirror) | 4 | 12 | 0.141 | 279 | 0.75 |

What the tables show for a 5-transistor follower: intrinsic gain tops out
near 280 (nfet, L = 4) to 370 (L = 8) and 275-460 for the lvt PMOS, so the
OTA gain gm1/(gds2 + gds4) stays near 45-47 dB with both at L ≥ 4: the 54 dB
of the architecture's budget is out of a 5T's reach at these currents, and
its Vsense loss is carried instead (below). The lvt PMOS needs VSG ≈ 0.70-0.76
V at ss_cold even in weak inversion (0.41 V at ff_hot), which sets the top
of the follower range.

## Follower range

`python3 sizing/follower_range.py` (about 2 s) sweeps the OTA as a unity
follower (bias unit, 2 µA tail, 50 fF on OUT) per corner and writes
`tables/follower_<corner>.csv` (IN, OUT − IN, loop gain from dOUT/dIN, input
capacitance at 1 MHz, every 20 mV). Run on 2026-12-22 with the sizes in
cells/ota.spice:

| corner | linear IN range (loop gain ≥ 40 dB, Cin ≤ 5 fF) | width |
|---|---|---|
| tt | 0.825 - 1.425 V | 0.60 V |
| ss_cold | 0.855 - 1.230 V | 0.375 V |
| ff_hot | 0.795 - 1.585 V | 0.79 V |

The bottom is VGS1 + VDS,sat of the tail (the tail leaves saturation, the
pair's Cgs is no longer bootstrapped and Cin climbs to 20-60 fF); it hardly
moves with the supply. The top is M4's VSD (and M1's VDS under the lvt
mirror's VSG); it moves with the supply. **The required window [VSTART −
0.56 V, VSTART + 0.03 V] (0.59 V) does not fit at ss_cold**: the 5T follower
with an nfet_01v8 pair at 2 µA gives 0.375 V there by this measure (gain
36 dB and Cin 12 fF at 0.80 V; 30 dB at 1.35 V). Trials that did not widen
it (follower sweeps, scratch): pair L = 8 (gain +3 dB, range narrower at the
bottom, Cin up); mirror L = 8 (VSG up, top down 0.1 V); an nfet_01v8_lvt pair
(bottom down 0.1 V, gain −4 dB, top down: M1 then limits).

**VSTART rule: VSTART = 0.65 V + 0.41·vdd** (tt 1.388 V, ss_cold 1.314 V,
ff_hot 1.462 V). It is the least-squares line through the points that centre
the required window on each corner's range; a rule vdd − X cannot centre it
at every corner (no common X: the top moves with vdd, the bottom does not).
The cell bench agrees with it: at ss_cold a lower VSTART (vdd − 0.40) pushed
the 1.5 fF cell into the tail's triode region (cell-level linearity error
9.4%), a higher one (vdd − 0.25) compressed the first steps (Vsense −4%); at
ff_hot vdd − 0.30 gave 5.9% because the small-signal cells sat in the
compressed top. Benches write it as `.param vstart={0.65+0.41*vdd}`.

Over the required window at this rule (follower sweep): minimum loop gain
40.5 dB (tt), 31.4 dB (ss_cold, at the window's ends), 43.1 dB (ff_hot);
largest Cin 4.5 fF (tt), 21 fF (ss_cold, at VSTART − 0.56 V), 2.0 fF
(ff_hot).

## Window for C_S

Equations (architecture §2; design review R7, R9), n = 8, C_isl = C_shield +
C_f + C_px ≈ 80 + 1 + 15 = 96 fF:

- Vsense at ss_cold: Vsense = n·Vdd·(1/(1 + C_Y') − 0.5/(0.5 + C_Y'))·(1 − L_A)
  (C_Y' in fF), with the gain leak L_A ≈ (n + 1)/2 · C_isl/((1 + A)·C_Y');
  C_Y' = C_S(ss) + C_plate + C_other, C_S(ss) = (w + 0.245)²·2.23 fF/µm² for
  a square MIM of side w (kit: (w + 0.15)²·2.0 at tt, (w + 0.055)²·1.77 at
  ff_hot).
- Noise at ff_hot (358 K): reset √(kT/C_Y'); per transfer S1 √(kT·C_isl)/C_Y'
  (its sum over n in rms: √n times); the pair through its bootstrapped gate
  capacitance onto the floating Y, δY = (Cgs1/C_Y')·δVgs1 (R8), which grows
  with the pair area W1·L1 (Cgg1 ≈ 21 fF/µm × W1 at L = 4).
- Offset at tt: σ(Vout) = (1 + n·C_isl/C_Y')·σ(Vos), σ(Vos)² =
  (3.36/√(W1L1))² + ((gm3/gm1)·10.9/√(W3L3))² mV², which falls with the pair
  and mirror areas.

A smaller C_S raises Vsense (∝ ≈ 1/C_Y') but also the swing of the 1.5 fF
cell (n·Vdd·1.5/(1.5 + C_Y')), which must stay inside the follower range, and
the noise and offset gains (both ∝ 1/C_Y'). A larger pair cuts offset and
raises the R8 noise.

Choice: **MIM w = l = 2.45 µm**: C_S = 13.5 fF (tt), 16.2 fF (ss_cold),
11.1 fF (ff_hot). C_Y' of the parts, measured by an AC current into the
island {X, Y} at 100 kHz with S2 closed, the follower running, the 15 fF plate
load and no C_shield (scratch run, 2026-12-22): tt 33.9-34.7 fF; ss_cold
36.8 fF in the middle of the range, 42.7 fF at VSTART and 44.2 fF at VSTART −
0.5 V (the OTA input capacitance rises at both ends, see Follower range);
ff_hot 31.4-31.7 fF. The budget of 37.6 fF at ss_cold holds in the middle of
the range only. With these values:

- Vsense at the cell (benches/cell.sp, 2026-12-22): 200.2 mV tt, 161.4 mV
  ss_cold, 242.6 mV ff_hot; the ideal equation with the parts' C_Y' gives
  202 mV (tt, 34.2 fF) and 169 mV (ss_cold, 36.8 fF): the simulated ss_cold
  figure is 4.5% below it (gain leak at 39-45 dB; the bench's cy_eff_ff, the
  C_Y' that the ideal equation needs for the simulated Vsense, is 38.6 fF).
  At AOUT after a follower of gain 0.95, 153 mV at ss_cold: above 150 mV, with
  little margin.
- Noise at ff_hot (hand figures from the equations): reset 0.40 mV; S1 0.69
  mV per transfer, 1.96 mV over 8 in rms alone: the 2 mV row is not met by
  these terms together (R7's finding stands); the pair term (Cgg1 ≈ 82 fF
  against C_Y' ≈ 31 fF) is not yet measured (needs the cell .noise run with Y
  floating).
- Offset at tt (hand figures): σ(Vos) = √(0.84² + (0.57·10.9/√24)²) = 1.5
  mV; offset gain 1 + 8·96/34 = 23.6; σ(Vout) ≈ 36 mV against the 20 mV row:
  not met (a mirror of 100 µm² and a pair of 40 µm² would be needed, and that
  area costs phase margin and R8 noise). The offset-cancelled readout of
  architecture §6 is the planned answer.

## Paper budget

`python3 sizing/budget.py` (about 6 s for three corners) builds the offset
and noise budget of architecture §4, rows "Offset" and "Noise at AOUT", at
n = 8, and writes `tables/budget_<corner>.csv`. Every figure in it comes
from runs that the script makes at the corner:

| run | gives |
|---|---|
| cell bench (`benches/cell.sp`) | C_eff, the island capacitance for which ΔY = −Vdd·C_f/(C_f + C_eff) gives the simulated vout8 of the 0.5 and 1.0 fF cells |
| AC run of the cell at 100 kHz, S1 and S2 open, SR closed | the cell's own capacitance on the plate, which with the 15 fF plate load is C_Xg; gm of the pair and the mirror |
| cell noise deck (`benches/cell_noise.sp`) | .noise of OUT − Y, Y and OUT in PH2 and in hold, Y at VSTART and at VSTART − 0.3 V, with every device's share |
| the noise deck's circuit in PH2 | the charge that the plate takes off Y when S2 opens (charge view, below) |

C_Y = C_eff − C_Xg − C_f, with C_f = 1 fF and C_sh = 80 fF. The terms and
their weights are those of architecture §4:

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
at the worse of the two Y levels, and leave out the switches (their kT/C is
a term of its own) and the bench's finger and tie resistors. The weight of
the gate coupling is not given in architecture §4. Y's swing through the
pair's gate reaches the island through the plate's capacitance to fixed
nodes twice a transfer: X copies it at S1's opening and takes it off at S2's.
Both are taken equal to the swing in hold and uncorrelated. Per-transfer
terms add in rms over the eight transfers. The offset is σ(Vos) times the offset gain
1 + n·(C_sh + C_Xg + C_f)/C_eff, with σ(Vos)² = (3.36/√(W₁L₁))² +
(gm₃/gm₁·10.9/√(W₃L₃))² in mV, the kit's coefficients as the design review
quotes them. A cell with CHOP and CHOPB ports is taken as chopped, and the
mirror's share of the offset and of the noise below 200 kHz is then left
out. `--cells DIR` runs the same budget on other cell files, and the two
benches must instantiate the cell with the ports it has.

### First cut

Run on 2026-12-22 on the cells of commit cb6e21f: `python3 sizing/budget.py`.
Noise figures are at AOUT's input (the cell output) in mV rms at n = 8.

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

Every figure here is an estimate. ngspice has no periodic noise analysis, so
each term is the stationary noise of one static state, sampled once, and
noise at successive openings is taken as uncorrelated. The band edges are
choices: 200 kHz splits per-transfer noise from noise that stays through a
frame, and 10 Hz stands for a 0.1 s observation (each decade lower adds the
same 1/f power again). The column mux, the buffer and the ADC are not in the
readout term.
