* outbuf: AOUT source follower
.subckt outbuf VDDA VSSA VBN IN OUT

* follower, lvt in an isolated p-well with its body at OUT (no body effect)
* W 15 L 1 runs in weak inversion (VGS about 0.53 V at ss_cold) to leave the
* sink headroom at the bottom of the range. W is capped by the unbootstrapped
* gate-drain overlap (4.6 fF of input at W 15, budget 5 fF), and L 1 is for gain
* and matching.
XMF VDDA IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* sink, four short devices of about 0.92 uA each
* Short devices keep the overlap into VBN near 4 fF. Each AOUT step kicks VBN,
* which also biases every cell's tail and moves the floating Y (W 8 L 4
* devices left 2-5 mV on the readouts).
XMS1 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends outbuf
