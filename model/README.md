# Charge-transfer model

The model follows one sensor cell through its transfers with the charge
equation of the island {X, Y}, and sums every noise term at AOUT. Its
parameters come from block runs that the model bench makes at the same corner,
on the extracted sensor cell and the schematic bias, clock generator, bezel
driver, column mux and output buffer. Figures from the model are estimates:
ngspice has no periodic noise analysis, so the clocked circuit's noise is
built from .noise runs and kT/C terms.

## Transfer equation

With e = OUT − Y (the follower's error) and C_P = C_Xg + C_f, the island's
charge from S1's opening to S2's opening gives

    (C_f + C_eff) ΔY = −C_f·Vdd + (C_sh + C_Xg + C_f)·e(Y) ,  C_eff = C_Y + C_Xg + (1 − A)·C_sh

followed by the switches' own step on Y, δ(Y) = δ₀ + s·(Y − Y_δ). The error
is linear in Y, e(Y) = e₀ + (A − 1)(Y − Y₀), so the follower's finite gain A
enters both C_eff and the error charge. With ideal switches (δ = 0) and
A = 1, e = 0 the step is the plain ΔY = −Vdd·C_f/(C_f + C_eff). Vsense is the
smaller finger's OUT minus the larger's after n transfers, and the buffer's
gain g takes it to AOUT.

## Parameters

| parameter | block run (benches/) | how it is taken |
|---|---|---|
| Vdd (bezel swing) | model_xfer.sp | bezel high in PH1 minus bezel low before S2 opens, mean of 4 transfers |
| C_Y, C_eff | model_xfer.sp | steps 2 to 4 of the 1.0 fF cell, less δ(Y) and the error charge, solved for C_f + C_eff |
| δ₀ (S2, SR and chopper injection) | model_xfer.sp | steps 2 to 4 of the same cell without a finger, less its error charge |
| s (δ against Y) | model_xfer.sp | slope of Y's own moves after S2's opening (S2's charge, PH1 rise, CHOP edge) against Y, transfers 1 to 3 of the 1.0 fF cell |
| e₀, Y₀ | model_xfer.sp | OUT − Y 3 ns before S2 opens, mean of 4 transfers of the 1.0 fF cell |
| A | cell_noise.sp | operating points in PH2 with Y at VSTART and VSTART − 0.3 V |
| g | model_hold.sp | operating points in hold, AOUT against OUT |
| C_Xg | model_plate.sp | plate capacitance at 100 kHz with S1, S2 open, less cdrawn of plate.inc |
| C_sh | bench | 80 fF |
| noise inputs | cell_noise.sp, model_hold.sp | see below |

The cell without a finger is needed because one finger's steps cannot tell
C_eff from a constant injection. The transfer-1 step differs from the others
(SR opens at its start), so the model starts from Y after reset moved by that
difference, common to every finger.

## Noise terms

Each term but the readout is referred to Y, then multiplied by A·g to AOUT.
C_X = C_sh + C_Xg
+ C_f is the plate's capacitance when S1 opens and C_ser is C_X in series with
C_Y. Charges on Y alone divide by C_Y, charges on the island by C_f + C_eff.

| term | per event | events |
|---|---|---|
| reset (SR) | √(kT/C_Y) | 1 |
| S1 kT/C | √(kT·C_X)/(C_f + C_eff) | n |
| S2 kT/C | √(kT·C_ser)/C_Y | n |
| OTA error at S2's opening | C_sh·e_PH2/(C_f + C_eff) | n |
| OTA error at S1's opening | C_P·e_hold/(C_f + C_eff) | n |
| pair's gate coupling onto Y | C_P·√(y_PH2² + y_hold²)/(C_f + C_eff) | n |
| unchopped pair 1/f | e_low,pair·(1 + n·(C_sh + C_P)/(C_f + C_eff)) | 1 |
| readout in hold | AOUT noise in hold | 1 |

e_PH2 and e_hold are the rms of OUT − Y, and y_PH2 and y_hold the rms of Y,
from cell_noise.sp (200 kHz to 3 GHz, Y floating through 1 GΩ), the worst of
both Y levels and both chop states. The switches' shares are left out (their
kT/C is a term of its own), as are the tie and finger resistors. e_low,pair is
the pair's share of OUT − Y from 10 Hz to 200 kHz; the mirror's share is
chopped and cancels over the even n. The readout term is the .noise of AOUT
in hold through the column mux and buffer into 1 pF (model_hold.sp), from
10 kHz: Y floats from SR's opening to the last readout, about 13 µs at n = 8,
so only slower noise is held in Y's charge and cancels. The terms are summed
as uncorrelated.

Why Y is noisy while it floats. The pair's device on Y has about 270 fF of
gate capacitance to the tail node (W 14 L 4 in weak inversion), ten times
C_Y. Current noise of that device, of the tail and of the bias unit (through
VBN) moves the tail node, and Y follows it through that capacitance: at low
frequency by (C_g/C_Y)·i_n/g_m. The same loop sets how fast the island
settles once S2 closes, with a bandwidth of about g_m·C_Y/(C_g·C_OUT), so the
noise integrated over it goes as kT·C_g/(C_Y·C_OUT). A load on OUT or a
smaller pair lowers it only by giving up PH2 settling or matching (see the
design failures, Output noise).

The OTA's weights follow from the charge equation and differ from those of
the architecture (§4 Budgets, C_sh + C_Xg at S2's opening and C_Xg at S1's).
At S2's opening X equals Y, so only the shield carries OUT − Y onto the
island. At S1's opening X takes OUT's value, which C_Xg and the finger then
hold, while the shield's charge is zero whatever OUT is.

## Figures

`signoff sim signoff/ebetrace.toml model --corner C`, 2026-12-23, readout
band from 10 kHz and the buffer's sink behind its filter (model code of commit
84a4390 otherwise), extracted sensor cell. Vsense is at the cell outputs, 0.5 against 1.0 fF at n = 8;
"transistors" is benches/cell.sp in the same run.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| noise_mv (estimate) | 2.733 | 3.103 | 3.469 |
| vsense_err_pct | 2.79 | 3.36 | 5.16 |
| Vsense, model (mV) | 158.54 | 179.75 | 196.67 |
| Vsense, transistors (mV) | 163.08 | 186.01 | 207.37 |
| C_eff (fF) | 39.18 | 38.24 | 37.84 |
| C_Y (fF) | 26.45 | 25.63 | 25.30 |
| C_Xg (fF) | 11.99 | 11.90 | 11.81 |
| A | 0.9908 | 0.9912 | 0.9909 |
| g | 0.9826 | 0.9835 | 0.9839 |
| e₀ (mV) | −1.13 | −0.41 | 0.47 |
| δ₀ (mV per transfer) | 4.02 | 6.45 | 8.99 |
| s (mV/V) | 23.1 | 21.5 | 17.9 |

Noise terms at AOUT, in mV rms after 8 transfers:

| term | ss_cold | tt | ff_hot |
|---|---|---|---|
| reset | 0.354 | 0.392 | 0.431 |
| S1 kT/C | 1.236 | 1.379 | 1.521 |
| S2 kT/C | 0.883 | 0.981 | 1.081 |
| OTA at S2's opening | 0.773 | 0.867 | 0.965 |
| OTA at S1's opening | 0.145 | 0.168 | 0.189 |
| gate coupling | 1.607 | 1.854 | 2.085 |
| pair 1/f | 0.450 | 0.517 | 0.590 |
| readout in hold | 1.278 | 1.460 | 1.646 |
| kT/C terms alone | 1.559 | 1.737 | 1.915 |
| sum | 2.733 | 3.103 | 3.469 |

The noise row (at most 2 mV) is not met at any corner. The three kT/C terms
alone, with the model's own C_Y, C_Xg and C_eff, sum to 1.92 mV at ff_hot,
close to the bound of about 2 mV that the architecture (§6) gives once
Vsense is met at ss_cold, and leave 0.58 mV rms for every other term. The rest
comes mostly from the pair's gate coupling onto the floating Y and the
readout in hold, both from Y's noise while it floats. With the band from
200 kHz, as before 2026-12-23, the sums were 2.719 / 3.086 / 3.448 mV.

The model stays 3 to 5 % below the transistors. It takes C_eff and the
injection from transfers 2 to 4 near VSTART, and the 1.0 fF cell's Y goes
about 0.35 V lower by n = 8, where the follower's input capacitance and the
switches' charge differ from their values near VSTART.

## Planted fault

tests/faults/bias_diode_narrow.patch draws the bias diode at W 4 instead of
W 8, which doubles the current of every copy of VBN. The follower's gain falls
to 0.982 at tt and the model misses the transistors by 11.0 / 11.6 / 13.1 %
at ss_cold / tt / ff_hot (the bench run on a patched copy, model code of
commit 84a4390), so the model_agreement row fails.

## Running it

The sign-off command runs the bench as `python3 -m model.bench` in the run's
folder, which keeps every block run's deck and log and block_runs.json, the
figures the model took. By hand, `python3 -m model.bench --header H --netlist N
--dir D` takes a kit header and the sensor cell's netlist. tests/test_model.py
holds the model's tests.

## Sweep

`make model-sweep` runs the model bench at tt and writes doc/vsense_vs_n.csv
and doc/vsense_vs_n.png: Vsense at AOUT (0.5 against 1.0 fF, 0.2 against
0.5 fF) and the noise estimate for n = 1 to 16. The model has no range limit
of the follower, so the 1.0 fF cell beyond n = 8 (outside the specified
linear range) is an extrapolation. At tt the noise estimate is 1.75 mV at
n = 1 and 1.99 mV at n = 2, the kT/C terms alone reach 2 mV at n = 11, and
Vsense of 0.2 against 0.5 fF at n = 16 is 216.7 mV at AOUT.

## Check of the reset kT/C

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
and the default 4 runs.

The spread of the runs is within the 7.1 % that 100 samples give. The
transient leaves 15 to 18 % less than the model's term. The likely reasons
are that the source keeps the closed gate's density while the gate's
resistance rises as it opens, and that the closed gate's own .noise is 10 to
15 % below kT/C_X. The model's S1 term is therefore not low against this
check, which counts as met.
