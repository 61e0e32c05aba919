* outbuf: AOUT source follower
.subckt outbuf VDDA VSSA VBN IN OUT

* follower, lvt in an isolated p-well with its body at OUT (no body effect)
* W 15 L 1 runs in weak inversion (VGS about 0.53 V at ss_cold) to leave the
* sink headroom at the bottom of the range. W is capped by the unbootstrapped
* gate-drain overlap (4.6 fF of input at W 15, budget 5 fF), and L 1 is for gain
* and matching.
XMF VDDA IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* sink, three short devices of about 0.92 uA each
* The mux's preset takes AOUT to VSSA before every slot, so the follower
* always settles upward and the sink sets its gm (1 pF over 80 uS, about
* 12 ns). Three devices leave room in the 4 uA budget for the recharge of the
* 1 pF, about 0.6 uA over the frame at tt. Four devices also read worse,
* 1.12 mV against 0.74 mV off the settled value at ff_hot.
* Short devices keep the gate-drain overlap near 4 fF. Each AOUT step kicks
* the gates through it, and VBN also biases every cell's tail and moves the
* floating Y, so the gates sit behind 1.3 Mohm and about 7 pF (tau near 9 us).
* The largest step (602 to 1143 mV at ff_hot) had pulled every cell's output
* 3.5-4.2 mV low at the next SAMPLE; behind the filter about 0.4 mV.
XMS1 OUT VBF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 OUT VBF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT VBF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink gate filter
XRF VBN VBF VSSA sky130_fd_pr__res_xhigh_po_0p35 l=175
XCF VSSA VBF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends outbuf
