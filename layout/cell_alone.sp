Ebetrace sensor cell alone
* One drawn sensor cell, with 1 fF from a 1 Mohm finger, on ideal clocks and
* an ideal bezel that each pass through two kit inverters. The extracted cell
* brings its own plate, shield and wiring capacitance, so the bench adds only
* C_shield - C_drawn (80 fF in all) from benches/plate.inc. Frame as in the
* cell bench: 2 reset cycles (0-1 us, PH1 on, bezel high), 8 transfers from
* 1 us at 2 MHz (PH1 falls 245 ns into a cycle, PH2 is on from 255 to 494 ns,
* the bezel falls 6 ns after PH1 and rises 10 ns after it), CHOP toggling
* 3 ns after each rise of PH1 from the first transfer on.
* Figures: step8_mv, the fall of OUT over the eighth transfer (4490 to
* 4990 ns); step1_mv, the first (OUT after reset at 1240 ns to 1490 ns);
* vout8 in V. A failed measurement prints 1e6.
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc

* ---- two-inverter line driver (kit devices) ----
.subckt drive VDDA VSSA IN OUT
XP1 mid IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive

* ---- supplies and bias unit ----
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda vbn 1u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- ideal clocks, each through a driver ----
VPH1 ph1_i 0 pwl(0n {vdd} 1245n {vdd} 1246n 0 1505n 0 1506n {vdd} 1745n {vdd} 1746n 0 2005n 0 2006n {vdd} 2245n {vdd} 2246n 0 2505n 0 2506n {vdd} 2745n {vdd} 2746n 0 3005n 0 3006n {vdd} 3245n {vdd} 3246n 0 3505n 0 3506n {vdd} 3745n {vdd} 3746n 0 4005n 0 4006n {vdd} 4245n {vdd} 4246n 0 4505n 0 4506n {vdd} 4745n {vdd} 4746n 0 5005n 0 5006n {vdd})
VPH1B ph1b_i 0 pwl(0n 0 1245n 0 1246n {vdd} 1505n {vdd} 1506n 0 1745n 0 1746n {vdd} 2005n {vdd} 2006n 0 2245n 0 2246n {vdd} 2505n {vdd} 2506n 0 2745n 0 2746n {vdd} 3005n {vdd} 3006n 0 3245n 0 3246n {vdd} 3505n {vdd} 3506n 0 3745n 0 3746n {vdd} 4005n {vdd} 4006n 0 4245n 0 4246n {vdd} 4505n {vdd} 4506n 0 4745n 0 4746n {vdd} 5005n {vdd} 5006n 0)
VPH2 ph2_i 0 pwl(0n 0 1255n 0 1256n {vdd} 1494n {vdd} 1495n 0 1755n 0 1756n {vdd} 1994n {vdd} 1995n 0 2255n 0 2256n {vdd} 2494n {vdd} 2495n 0 2755n 0 2756n {vdd} 2994n {vdd} 2995n 0 3255n 0 3256n {vdd} 3494n {vdd} 3495n 0 3755n 0 3756n {vdd} 3994n {vdd} 3995n 0 4255n 0 4256n {vdd} 4494n {vdd} 4495n 0 4755n 0 4756n {vdd} 4994n {vdd} 4995n 0)
VPH2B ph2b_i 0 pwl(0n {vdd} 1255n {vdd} 1256n 0 1494n 0 1495n {vdd} 1755n {vdd} 1756n 0 1994n 0 1995n {vdd} 2255n {vdd} 2256n 0 2494n 0 2495n {vdd} 2755n {vdd} 2756n 0 2994n 0 2995n {vdd} 3255n {vdd} 3256n 0 3494n 0 3495n {vdd} 3755n {vdd} 3756n 0 3994n 0 3995n {vdd} 4255n {vdd} 4256n 0 4494n 0 4495n {vdd} 4755n {vdd} 4756n 0 4994n 0 4995n {vdd})
VRST rsti_i 0 pwl(0n {vdd} 1000n {vdd} 1001n 0)
VRSTB rstib_i 0 pwl(0n 0 1000n 0 1001n {vdd})
VCHOP chop_i 0 pwl(0n 0 1508n 0 1509n {vdd} 2008n {vdd} 2009n 0 2508n 0 2509n {vdd} 3008n {vdd} 3009n 0 3508n 0 3509n {vdd} 4008n {vdd} 4009n 0 4508n 0 4509n {vdd} 5008n {vdd} 5009n 0)
VCHOPB chopb_i 0 pwl(0n {vdd} 1508n {vdd} 1509n 0 2008n 0 2009n {vdd} 2508n {vdd} 2509n 0 3008n 0 3009n {vdd} 3508n {vdd} 3509n 0 4008n 0 4009n {vdd} 4508n {vdd} 4509n 0 5008n 0 5009n {vdd})
VBEZ bezel_i 0 pwl(0n 0 20n 0 21n {vdd} 1251n {vdd} 1252n 0 1515n 0 1516n {vdd} 1751n {vdd} 1752n 0 2015n 0 2016n {vdd} 2251n {vdd} 2252n 0 2515n 0 2516n {vdd} 2751n {vdd} 2752n 0 3015n 0 3016n {vdd} 3251n {vdd} 3252n 0 3515n 0 3516n {vdd} 3751n {vdd} 3752n 0 4015n 0 4016n {vdd} 4251n {vdd} 4252n 0 4515n 0 4516n {vdd} 4751n {vdd} 4752n 0 5015n 0 5016n {vdd})
XD1 vdda 0 ph1_i ph1 drive
XD2 vdda 0 ph1b_i ph1b drive
XD3 vdda 0 ph2_i ph2 drive
XD4 vdda 0 ph2b_i ph2b drive
XD5 vdda 0 rsti_i rsti drive
XD6 vdda 0 rstib_i rstib drive
XD7 vdda 0 chop_i chop drive
XD8 vdda 0 chopb_i chopb drive
XD9 vdda 0 bezel_i bezel drive

* ---- the cell, its finger and the rest of C_shield ----
XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out sensor_cell
RF bezel f 1meg
CF f plate 1f
CS plate out {80f - cdrawn}

.control
set num_threads=1
save out
tran 0.5n 5.2u 0 1n
let v0 = 1e6
meas tran v0 find v(out) at=1240n
let v1 = 1e6
meas tran v1 find v(out) at=1490n
let v7 = 1e6
meas tran v7 find v(out) at=4490n
let v8 = 1e6
meas tran v8 find v(out) at=4990n
let step1_mv = 1e6
let step8_mv = 1e6
if v0 < 1e5 and v1 < 1e5
  let step1_mv = 1e3*(v0 - v1)
end
if v7 < 1e5 and v8 < 1e5
  let step8_mv = 1e3*(v7 - v8)
end
echo "step1_mv = $&step1_mv"
echo "step8_mv = $&step8_mv"
echo "vout8 = $&v8"
.endc
.end
