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
