# Charge-transfer model

The model follows one sensor cell through its transfers with the charge
equation of the island {X, Y}, carries it through the hold entry and the
buffer to AOUT at SAMPLE's fall, and sums every noise term at AOUT. Its
parameters come from block runs that the model bench makes at the same
corner, on the extracted sensor cell and the schematic bias, clock generator,
bezel driver, column mux and output buffer. The bench also runs the whole row
at n = 4, 8 and 16, as the row bench does, and compares the model's Vsense
with AOUT of those runs. Figures from the model are estimates. Because ngspice
has no periodic noise analysis, the clocked circuit's noise is built from
.noise runs of the charge that each switch's opening freezes.

## Transfer equation

With e = OUT − Y (the follower's error) and C_P = C_Xg + C_f, the island's
charge from S1's opening to S2's opening gives

    (C_f + C_eff) ΔY = −C_f·Vdd + (C_sh + C_Xg + C_f)·e(Y) ,  C_eff = C_Y + C_Xg + (1 − A)·C_sh

followed by the switches' own step on Y, δ(Y) = δ₀ + s·(Y − Y_δ). The error
is linear in Y, e(Y) = e₀ + (A − 1)(Y − Y₀), so the follower's finite gain A
enters both C_eff and the error charge. With ideal switches (δ = 0) and
A = 1, e = 0 the step is the plain ΔY = −Vdd·C_f/(C_f + C_eff).

The staircase ends at Y_n, Y just before the last S2 opening. The hold entry
(S2's opening, the hold's PH1 rise and CHOP edge, and the settling up to the
slot) moves Y to

    Y_hold,i = Y_n + h_i + h'_i·(Y_n − Y_h)

at SAMPLE's fall of readout slot i, and AOUT follows with the slope G of AOUT
against Y in hold (follower and buffer together). Vsense at AOUT is
G·(Y_hold of the smaller finger's slot − Y_hold of the larger's). The cells
are read in the row's order (0.2, 0.5, 1.0, 1.5 fF, twice), so 0.5 against
1.0 fF compares slots 1 and 2.

## Parameters

| parameter | block run (benches/) | how it is taken |
|---|---|---|
| Vdd (bezel swing) | model_xfer.sp | bezel high in PH1 minus bezel low before S2 opens, mean of 8 transfers |
| C_Y, C_eff | model_xfer.sp | steps 2 to 8 of the 1.0 fF cell, less δ(Y) and the error charge, solved for C_f + C_eff |
| δ₀ (S2, SR and chopper injection) | model_xfer.sp | steps 2 to 8 of the same cell without a finger, less its error charge |
| s (δ against Y) | model_xfer.sp | slope of Y's own moves after S2's opening against Y, transfers 1 to 7 of the 1.0 fF cell |
| e₀, Y₀ | model_xfer.sp | OUT − Y 3 ns before S2 opens, mean of 8 transfers of the 1.0 fF cell |
| h_i, h'_i, Y_h | model_xfer.sp | Y at SAMPLE's fall of slot i less Y before the last S2 opening, for both cells; h'_i from the two cells' levels |
| A | model_xfer.sp | slope of the two cells' difference in OUT − Y at S2's openings against their difference in Y, transfers 2 to 8 |
| g, G | model_hold.sp | operating points in hold, AOUT against OUT (g) and against Y (G) |
| C_Xg | model_plate.sp | plate capacitance at 100 kHz with S1, S2 open, less cdrawn of plate.inc |
| C_sh | bench | 80 fF |
| noise inputs | model_reset.sp, cell_noise.sp, model_hold.sp | see below |

The cell without a finger is needed because one finger's steps cannot tell
C_eff from a constant injection. Both cells also drift alike in OUT − Y from
one transfer to the next, so the follower's gain is taken from their
difference. The gain from operating points in PH2 (cell_noise.sp, printed as
follower_gain_op) agrees with it on the design but not with a bias far off,
where the two points span more of the follower's range than the transfers
do. The transfer-1 step differs from the others (SR opens at its start), so
the model starts from Y after reset moved by that difference, common to
every finger. model_xfer.sp takes every instant from
the waveform's own edges (the last PH2 fall, RSTI's fall and SAMPLE's falls),
so a frame that gains a cycle leaves the fit unchanged.

## Noise terms

A switch that opens freezes the charge that passed through it in the state
just before. Each sampling event is therefore one .noise run of that charge:
a 0 V source in series with the switch's path, its current integrated into
1 pF by a current-controlled source (a 1 TΩ resistor holds the DC level,
with its corner near 0.2 Hz). The probe copy of the cell (sensor_cell_probe,
written by model/blocks.py from the simulated netlist) brings each switch's
path out to a port for the source. The charge holds the switch's own kT/C
and the OTA's noise of the same instant, correlated as they are, so e and y
at S2's opening are one term and no separate kT/C, OTA error or gate
coupling term remains.

At the switches' noise frequencies the tail no longer follows Y, so the
charge through SR and S2 flows into Y and most of the pair's gate
capacitance C_g (about ten times C_Y). Once the tail settles, that charge
stays on Y alone and moves it by q/C_Y. A charge frozen on the plate by S1's
opening joins the island at the next PH2 and moves Y by q/(C_f + C_eff).

| term | per event on Y | events | state of the .noise run |
|---|---|---|---|
| reset instant (SR), reset in PH1 | q_SR/C_Y | 1 | S1 closed, S2 open, SR closed, CHOP low |
| reset instant (SR), reset in PH2 | q_SR/(C_f + C_eff) | 1 | S2 closed, S1 open, SR closed, CHOP low |
| S2 event | q_S2/C_Y | n, or n + 1 with reset in PH2 | PH2, Y at VSTART and VSTART − 0.3 V, both chop states |
| S1 event | q_S1/(C_f + C_eff) | n | hold, both Y levels, both chop states |
| unchopped pair 1/f | e_low,pair·(1 + n·(C_sh + C_P)/(C_f + C_eff)) | 1 | PH2, 10 Hz to 200 kHz |
| readout in hold | AOUT noise in hold | 1 | hold, through the mux and buffer into 1 pF |

Each term but the readout is multiplied by A·g to AOUT, the worst Y level
and chop state is taken, and the terms are summed as uncorrelated. The
charge runs cover 200 kHz to 3 GHz, so the band below 200 kHz is counted
once, in the pair's 1/f term (the chopped mirror's share cancels over the
even n). The readout term starts at 10 kHz. Y floats from SR's opening to the
last readout, about 13 µs at n = 8, so only slower noise is held in Y's
charge and cancels. The bench's 1 GΩ ties, the finger's 1 MΩ and the
integrators are left out. Every noise deck loads VBN as the row does, with
seven more sensor cells on the same gates and the output buffer with its
sink filter (model_vbn_load.inc).

With reset in PH2, S2 joins the plate to Y when SR opens, so SR's charge
spreads over the island. That PH2's own S2 opening is one more S2 event.

The soft variant opens SR's PMOS first, so only the NMOS remains, at a
V_GS of about 0.35 V near VSTART. Its conductance is about 9 pS at tt, so
with Y and C_g it has a time constant of tens of ms. It cannot settle Y
within a phase, so the PMOS's opening freezes the charge of the full PH2
state. The model takes that figure for ph2_soft, and the soft state's own
.noise (below 1.5 µV on 1 pF from 200 kHz) is printed for reference only.

The frame's sequence is the setting `RESET_SEQUENCE` in model/bench.py
(`ph2`, the frame as it runs, in which reset ends with a PH2; `ph1`, the
earlier frame that held PH1 through reset; or `ph2_soft`), or
`--reset-sequence` by hand. The bench prints the estimate of all three.

Why Y is noisy while it floats. The pair's device on Y has about 270 fF of
gate capacitance to the tail node (W 14 L 4 in weak inversion), ten times
C_Y. Current noise of that device, of the tail and of the bias unit (through
VBN) moves the tail node, and Y follows it through that capacitance. While SR
holds Y, the same noise drives a charge through SR, and SR's opening freezes
it on Y. That charge is the largest term.

## Figures

From the model bench in one run of `.ci/run` on a clean clone at commit
c9a3c50 (2026-12-24, `signoff run signoff/ebetrace.toml`, every corner):
extracted sensor cell, reset sequence ph2, the readout preset in the mux.
"Row" is the row deck that the bench runs in the same run, read at SAMPLE's
fall.

| figure | ss_cold | tt | ff_hot | limit |
|---|---|---|---|---|
| noise_mv (estimate) | 3.264 | 3.735 | 4.154 | ≤ 2 |
| vsense_err_pct (n = 8, 0.5/1.0 fF) | 1.09 | 4.02 | 7.89 | ≤ 10 |
| vsense_err_n4_pct (n = 4, 0.5/1.0 fF) | 0.48 | 3.68 | 6.69 | ≤ 10 |
| vsense_err_n16_pct (n = 16, 0.2/0.5 fF) | 7.46 | 6.00 | 4.42 | ≤ 10 |
| Vsense n = 8, model / row (mV) | 162.28 / 164.08 | 181.11 / 188.69 | 194.67 / 211.35 | |
| Vsense n = 4, model / row (mV) | 79.04 / 79.42 | 88.42 / 91.79 | 95.85 / 102.72 | |
| Vsense n = 16, model / row (mV) | 209.29 / 194.75 | 232.49 / 219.33 | 245.52 / 235.13 | |
| C_eff (fF) | 40.21 | 39.86 | 40.00 | |
| C_Y (fF) | 27.73 | 27.39 | 27.51 | |
| C_Xg (fF) | 11.98 | 11.90 | 11.81 | |
| A (transfers / operating points) | 0.9937 / 0.9917 | 0.9930 / 0.9916 | 0.9914 / 0.9909 | |
| g (OUT to AOUT) / G (Y to AOUT, hold) | 0.9827 / 0.9745 | 0.9835 / 0.9751 | 0.9838 / 0.9747 | |
| e₀ (mV) | −0.48 | 0.19 | 1.02 | |
| δ₀ (mV per transfer) | 3.83 | 6.35 | 8.79 | |
| h₂ (mV) / h'₂ (mV/V) | 0.83 / 25.1 | 8.42 / 23.7 | 17.38 / 18.8 | |

Noise terms at AOUT, in mV rms, all events of a term together:

| term | ss_cold | tt | ff_hot |
|---|---|---|---|
| reset instant (ph2) | 1.948 | 2.227 | 2.459 |
| S2 events (9) | 1.888 | 2.149 | 2.390 |
| S1 events (8) | 1.354 | 1.572 | 1.751 |
| pair 1/f | 0.450 | 0.503 | 0.560 |
| readout in hold | 1.120 | 1.284 | 1.455 |
| sum, reset in ph2 (the frame) | 3.264 | 3.735 | 4.154 |
| sum, reset in ph1 | 3.614 | 4.099 | 4.531 |
| sum, reset in ph2_soft | 3.264 | 3.735 | 4.154 |
| plain kT/C of SR, S1 and S2 alone | 1.523 | 1.672 | 1.818 |

The charges behind them at tt, on the 1 pF integrator, were 80.7 µV through
SR with reset in PH1, 92.9 µV with reset in PH2, 20.1 µV through S2 and
23.3 µV through S1 (worst level and chop state; the model bench at tt before
the readout preset, 2026-12-23). The tail's current source (two halves of
42 µV) and the pair's device on Y (31 µV) are the largest shares of SR's
charge, ahead of the bias unit (16 µV) and SR's own channel (21 µV).

The noise row (at most 2 mV) is not met at any corner, and no reset sequence
meets it. The reset instant and the S2 events are each 1.89-2.46 mV. While
SR or S2 is closed, the pair's gate capacitance sits on Y's side of the
switch, so an S2 opening leaves close to sqrt(kT·C_X)/C_Y on Y, twice its
plain kT/C (design failures, Output noise, for the bound and the attempts).
Reset in PH2 spreads SR's charge over the island and lowers the sum by about
0.35 mV, and the S2 opening it adds costs less than that.

The model's Vsense is 0.5 to 8 % below the row at n = 4 and 8 and 4 to 8 %
above it at n = 16. The largest gap is at ff_hot, where about half of it is
in the staircase and half in the hold and the readout of one cell after
another through the mux, which the block runs see only without the mux.

## Planted fault

tests/faults/bias_diode_narrow.patch draws the bias diode at W 4 instead of
W 8, which doubles the current of every copy of VBN. The block runs see the
same slip, and the model follows it. At tt
(`signoff sim signoff/ebetrace.toml model --corner tt` on a patched copy,
2026-12-23, model code of commit c8194b7) the model's Vsense at n = 8 falls
from 180.12 to 175.88 mV and the row's from 189.28 to 178.49 mV, so the
agreement is 1.46 % (4.52 % at n = 4, 9.98 % at n = 16). The follower's gain
from operating points falls from 0.9912 to 0.9829, while its gain over the
transfers stays at 0.9931. An earlier model, which took the operating
points' gain, fell to 153 mV (−14 %) and twice the row's change. The slip
is caught by the row it breaks, the row current (`spec:current`): every OTA
tail doubles, which takes the row's frame average far above 25 µA at tt.
The buffer's current doubles too (3.23 µA at tt as a frame average, in the
faults run of `.ci/run` at commit 7deb630), but that stays under its 4 µA
budget since the buffer idles while MEN is low, so that row no longer
catches the slip.

## Running it

The sign-off command runs the bench as `python3 -m model.bench` from the
project's root, with the run's folder keeping every block run's deck and log
and block_runs.json, the figures the model took. By hand, from the project's
root,

    python3 -m model.bench --header H --netlist N --dir D [--reset-sequence ph1|ph2|ph2_soft]

takes a kit header (H), the sensor cell's netlist (N, for example a copy of
the extracted netlist with another pair W) and a work folder (D), and prints
the same figures. The corner, temperature and supply come from
SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD (tt, 27 and 1.8 by default),
and must match the header. The bench runs the block decks and the three row
decks, two ngspice jobs at a time. tests/test_model.py holds the model's
tests.

| figure | what |
|---|---|
| noise_mv | the estimate at AOUT after 8 transfers, for RESET_SEQUENCE |
| vsense_err_pct | \|model/row − 1\| of Vsense at AOUT at SAMPLE's fall, 0.5 against 1.0 fF, n = 8 |
| vsense_err_n4_pct, vsense_err_n16_pct | the same at n = 4, and at n = 16 with 0.2 against 0.5 fF |
| vsense_model_nN_mv, vsense_row_nN_mv | both sides of each comparison |
| noise_reset_SEQ_mv | the estimate for each reset sequence |
| term_NAME_mv | each term at AOUT, all its events together |
| ktc_floor_mv | the plain kT/C of SR, S1 and S2 alone (√(kT/C_Y), √(kT·C_X)/(C_f + C_eff) and √(kT·C_ser)/C_Y), for reference |

## Sweep

`make model-sweep` runs the model bench at tt and writes doc/vsense_vs_n.csv
and doc/vsense_vs_n.png: Vsense at AOUT (0.5 against 1.0 fF, 0.2 against
0.5 fF) and the noise estimate for n = 1 to 16. The model has no range limit
of the follower, so the 1.0 fF cell beyond n = 8 (outside the specified
linear range) is an extrapolation. At tt the noise estimate is 3.29 mV at
n = 1, most of it the reset instant, and 4.90 mV at n = 16, and the plain kT/C
terms alone reach 2 mV at n = 12. Vsense of 0.2 against 0.5 fF at n = 16 is
230.4 mV at AOUT, against 218.4 mV in the row.

## Check of the reset instant

`make model-reset` (model/reset_check.py, after `make layout`) holds the
extracted sensor cell in reset with PH1 high, the real bias on VBN, and puts
a seeded Gaussian current (trrandom, 1 ns steps) on the OTA's tail. Its
density is set so that its share of the charge through SR from 200 kHz to
3 GHz (from an AC run of the same circuit) equals the tail devices' share in
the .noise of that charge. SR is closed for 5 µs and open for 1 µs, and the
source is off while SR is open, so Y holds what the opening froze. The rms of
Y 0.8 µs after each opening, less its mean (SR's injection), is compared with
the tail's share divided by C_Y, as the model takes the term.

| corner, runs × openings | tail's share of the charge (µV on 1 pF) | on C_Y (µV) | pooled (µV) | pooled / expected | spread of the runs |
|---|---|---|---|---|---|
| tt, 4 × 60 | 58.45 of 92.93 | 2126.9 | 2310.1 | 1.086 | 12.6 % |
| ss_cold, 4 × 60 | 51.45 of 84.13 | 1845.6 | 1932.9 | 1.047 | 11.1 % |
| ff_hot, 4 × 60 | 64.91 of 101.89 | 2354.9 | 2603.3 | 1.105 | 12.6 % |

The four runs gave 2396.0, 2620.4, 2169.6 and 2008.0 µV (seeds 1 to 4,
`make model-reset`, 2026-12-23, C_Y 27.48 fF from the model bench at tt).
The other corners come from `python3 -m model.reset_check --corner C --c-y
X` with the model bench's C_Y.
One run of 60 samples spreads by about 9.2 %. The transient leaves 5 to 11 %
more than the term, about one run's spread. The source starts
5 µs before each opening, so some noise below the model's 200 kHz band
reaches the sample and raises the transient's figure. The reset-instant term
is confirmed to within about 10 %. This deck has one cell on VBN, so its
.noise (92.9 µV) is close to the single-cell figure of the design review
(finding R30, 93.5 µV), against 80.7 µV with VBN loaded as in the row.

## Check of the plate's kT/C

`make model-ktc` (model/ktc_check.py) resets the plate (C_sh 80 fF, C_Xg
11.9 fF, C_f 1 fF to fixed nodes) to an ideal OUT through the kit's S1 gate,
with a seeded Gaussian source (trrandom, 20 ps) in series whose density is
the .noise of the closed gate at 10 kHz (13.3 nV/√Hz at tt). Each run opens S1
100 times, and the rms of the plate voltage 10 ns after each opening, less
its mean (the gate's injection), is compared with √(kT/C_X).

| corner, runs × openings | kT/C_X (µV) | pooled (µV) | pooled / kT/C_X | closed gate's .noise / kT/C_X | spread of the runs |
|---|---|---|---|---|---|
| tt, 8 × 100 | 211.2 | 173.7 | 0.822 | 0.882 | 4.8 % |
| ss_cold, 4 × 100 | 193.9 | 165.0 | 0.851 | 0.855 | 5.4 % |
| ff_hot, 4 × 100 | 230.8 | 194.8 | 0.844 | 0.897 | 3.0 % |

The eight runs at tt gave 167.8, 177.7, 187.0, 187.6, 159.0, 166.3, 168.9 and
172.9 µV (seeds 1 to 8). The ss_cold and ff_hot rows come from
`python3 -m model.ktc_check --corner C --c-xg X` with the model bench's C_Xg
and the default 4 runs. The spread of the runs is within the 7.1 % that 100
samples give. The transient leaves 15 to 18 % less than the plain kT/C_X.
The likely reasons are that the source keeps the closed gate's density while
the gate's resistance rises as it opens, and that the closed gate's own
.noise is 10 to 15 % below kT/C_X. The S1 event of the model is the .noise of the charge through
the closed gate with the OTA's noise, so it is not low against this check.
