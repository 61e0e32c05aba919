* outbuf: the AOUT source follower (architecture, §3 Blocks and ports; §4
* Budgets: cell -> AOUT gain >= 0.95, buffer current <= 4 uA, AOUT within
* 1 mV of final at the end of a 500 ns slot into the 1 pF ADC capacitor).
* IN is the column mux output (a cell's OTA output through one TG); OUT is AOUT.
* Sizes from the gm/ID tables of sizing/gmid.py (sizing/tables/gmid_*.csv,
* W = 4 um, |VDS| = 0.6 V); rows quoted as (device, corner, L, gm/ID: ID/W
* uA/um, VGS).
.subckt outbuf VDDA VSSA VBN IN OUT
* Follower: nfet_01v8_lvt in an isolated p-well with its body at OUT (SPICE:
* body pin = OUT), so VGS does not grow with the body effect along the range
* and Cgs, Cgb are bootstrapped. 4 uA in W 15 L 1 = 0.27 uA/um: weak
* inversion, gm/ID about 23, VGS about 0.53 V at ss_cold (nfet_01v8_lvt
* ss_cold L 1: gm/ID 22 at 0.44 uA/um, VGS 0.55; 24 at 0.24 uA/um, VGS 0.53),
* 0.47 V tt, 0.41 V ff_hot. Wide for a low VGS, because at ss_cold the sink's
* headroom at the bottom of the range is AOUT = IN - VGS. W stops at 15: the
* unbootstrapped gate-drain overlap makes the input capacitance grow with W
* (4.6 fF at W 15, readout bench cin_buf_ff at tt; budget 5 fF). L 1 rather
* than 0.5: lower output conductance (gain) and better matching at the same
* VGS. Drain at VDDA: VDS = VDDA - AOUT >= 0.45 V, saturated over the range.
XMF VDDA IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* sink, 4 uA as four copies of the bias unit (W 8 L 4), each its own instance
* slew 4 V/us into 1 pF on a falling step; rising steps ride on the
* follower's gm and settle sooner
XMS1 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends outbuf
