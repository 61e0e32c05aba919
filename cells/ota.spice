* ota: the integrator OTA of the sensor cell (architecture, §3 Blocks and ports).
* Five-transistor NMOS-input OTA, used as a unity follower (OUT tied to INN in
* the cell). INP up -> M1 draws more from the diode M3 -> M4 sources more into
* OUT -> OUT up.
* Sizes from the gm/ID tables of sizing/gmid.py (sizing/tables/gmid_*.csv,
* W = 4 um, |VDS| = 0.6 V); rows quoted as (device, corner, L, gm/ID:
* ID/W uA/um, gm/gds).
.subckt ota VDDA VSSA VBN INP INN OUT
* Tail: mirrors the 1 uA bias unit (W 1, L 4) with W = 2 -> 2 uA (1 uA a side).
* L = 4 as the unit; at 1 uA/um it sits near gm/ID 10.7 (nfet_01v8 tt L 4:
* gm/ID 10 at 1.15 uA/um), VDS,sat about 0.15-0.19 V: the follower's low end.
XM5 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: nfet_01v8 in an isolated p-well, body at the tail (no body effect, so
* VGS stays flat across the Y range and Cgb is bootstrapped). 1 uA in W 4 L 4
* = 0.25 uA/um: gm/ID about 17.5, VGS 0.62 V (tt L 4: gm/ID 18 at 0.21 uA/um,
* gm/gds 275); ss_cold gm/ID about 19.5, VGS 0.66 V. L = 4 for gm/gds (DC
* gain); W = 4 keeps the unbootstrapped Cgd1 overlap near 1 fF (input
* capacitance budget 5 fF) at the cost of offset: 3.36/sqrt(16) = 0.84 mV.
XM1 D1 INP TAIL TAIL sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT INN TAIL TAIL sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror: pfet_01v8_lvt (standard-Vt VSG about 1 V at ss_cold would cap the
* follower near 1.0 V, design review R2). 1 uA in W 6 L 4 = 0.17 uA/um:
* tt gm/ID about 10, VSG 0.61 V (pfet_01v8_lvt tt L 4: gm/ID 10 at
* 0.155 uA/um, gm/gds 261); ss_cold gm/ID about 11.5, VSG 0.76 V (ss_cold
* L 4: gm/ID 12 at 0.141 uA/um). L = 4 because M4's gds sets most of the
* DC gain (VA = 261/10 = 26 V against 11 V at L 2: mid-range loop gain 45-46
* dB instead of 42-43 dB, follower sweep); W = 6 for a lower VSG (headroom).
* The mirror pole, gm3/(Cgg3 + Cgg4) = 10 uS/(2 x 85 fF) ~ 9 MHz, sits near
* the loop crossover; in a 5T OTA it is a pole-zero doublet (p, 2p) costing
* at most 19.5 deg (ota_pm bench). Offset share 10.9/sqrt(24) x gm3/gm1
* (about 0.55) = 1.2 mV: the mismatch budget is not met by this size.
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 OUT D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ota
