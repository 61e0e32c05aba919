* two-inverter line driver
* 0.42/0.84 then 1/2, the second stage about 0.13 ns into 20 fF at tt
* (sizing/tables/inv.csv); ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
.subckt line_driver VDDA VSSA IN OUT
XP1 mid IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends line_driver
