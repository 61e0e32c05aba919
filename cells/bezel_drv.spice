* bezel_drv: PH1 to bezel, four inversions on the bezel's own supply
.subckt bezel_drv VDDB VSSA IN BEZEL

* one-sided delay, L 8 pull-up
* PH1 falling reaches the bezel about 5 ns late at ff_hot, so the bezel falls
* only after S1 has opened. The short nfet keeps the rise prompt.
XBP b IN VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN b IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet L 1, its gate is the load that sets the delay above
XCP c b VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCN c b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pre-driver, for a fast edge into the output stage
XDP d c VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDN d c VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, Wp 10 for a rise of about 17 ns into 10 pF at ss_cold
XEP BEZEL d VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEN BEZEL d VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bezel_drv
