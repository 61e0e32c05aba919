* cell: unit bench of the sensor cell (architecture, §2 Operation; §4 Budgets).
* The kit models and the cells (bias, ota, sensor_cell) are put before this
* deck by the sign-off command; this deck includes neither.
*
* Ideal clocks, 2 MHz (T = 500 ns): PH1 = CLK high, PH2 = CLK low, 10 ns of
* non-overlap on each side (PH1 falls at 245 ns into a cycle, PH2 rises at
* 255 ns, PH2 falls at 495 ns, PH1 rises at 505 ns), 1 ns edges; PH1B, PH2B,
* RSTIB are their complements. Frame: 2 reset cycles (0-1 us: RSTI high, PH1
* held on, bezel high), 8 transfers (cycles 2-9), then hold (PH1 on, bezel
* high). Ideal bezel 0 <-> vdd: falls 6 ns after PH1 falls and before PH2
* rises, rises 10 ns after PH1 rises.
* Each cell: finger 1 Mohm + C_f from the bezel to PLATE, 15 fF PLATE to
* ground, C_shield 80f PLATE to OUT, 50 fF OUT to ground. Clock lines are ideal
* sources (their 40 fF loads change nothing and are left out).
* Figures: vout8 of each cell (OUT at the end of the 8th PH2), step1_mv and
* step8_mv of the 1 fF cell (OUT at the end of PH2 of the transfer minus the
* one before; the reference for step 1 is OUT at the end of the first PH1,
* after SR has opened), vsense_cell_mv = Vout(0.5 fF) - Vout(1.0 fF) at
* n = 8, out_minus_y_mv of the 1 fF cell at the end of reset (995 ns);
* cy_eff_ff: the C_Y' for which the ideal dY = -Vdd C_f/(C_f + C_Y') gives
* the simulated Vsense (compare with the C_Y' of the parts); settle_mv: the
* 1 fF cell's OUT - Y at S2 opening (transfers 1 and 8) against its settled
* value at the end of the next PH1 (Y held), the larger of the two (phi2
* settling); droop_mv: hold droop of the 1 fF cell over a 4 us readout,
* |OUT(5.3 us) - OUT(9.3 us)|.
* A failed measurement prints 1e6 (or -1e6 for a minimum figure).
.option num_threads=1
* VSTART rule from sizing/follower_range.py (VSTART = 0.65 V + 0.41 vdd)
.param vstart={0.65+0.41*vdd}
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias
VPH1 ph1 0 pwl(0n {vdd} 1245n {vdd} 1246n 0 1505n 0 1506n {vdd} 1745n {vdd} 1746n 0 2005n 0 2006n {vdd} 2245n {vdd} 2246n 0 2505n 0 2506n {vdd} 2745n {vdd} 2746n 0 3005n 0 3006n {vdd} 3245n {vdd} 3246n 0 3505n 0 3506n {vdd} 3745n {vdd} 3746n 0 4005n 0 4006n {vdd} 4245n {vdd} 4246n 0 4505n 0 4506n {vdd} 4745n {vdd} 4746n 0 5005n 0 5006n {vdd})
VPH1B ph1b 0 pwl(0n 0 1245n 0 1246n {vdd} 1505n {vdd} 1506n 0 1745n 0 1746n {vdd} 2005n {vdd} 2006n 0 2245n 0 2246n {vdd} 2505n {vdd} 2506n 0 2745n 0 2746n {vdd} 3005n {vdd} 3006n 0 3245n 0 3246n {vdd} 3505n {vdd} 3506n 0 3745n 0 3746n {vdd} 4005n {vdd} 4006n 0 4245n 0 4246n {vdd} 4505n {vdd} 4506n 0 4745n 0 4746n {vdd} 5005n {vdd} 5006n 0)
VPH2 ph2 0 pwl(0n 0 1255n 0 1256n {vdd} 1494n {vdd} 1495n 0 1755n 0 1756n {vdd} 1994n {vdd} 1995n 0 2255n 0 2256n {vdd} 2494n {vdd} 2495n 0 2755n 0 2756n {vdd} 2994n {vdd} 2995n 0 3255n 0 3256n {vdd} 3494n {vdd} 3495n 0 3755n 0 3756n {vdd} 3994n {vdd} 3995n 0 4255n 0 4256n {vdd} 4494n {vdd} 4495n 0 4755n 0 4756n {vdd} 4994n {vdd} 4995n 0)
VPH2B ph2b 0 pwl(0n {vdd} 1255n {vdd} 1256n 0 1494n 0 1495n {vdd} 1755n {vdd} 1756n 0 1994n 0 1995n {vdd} 2255n {vdd} 2256n 0 2494n 0 2495n {vdd} 2755n {vdd} 2756n 0 2994n 0 2995n {vdd} 3255n {vdd} 3256n 0 3494n 0 3495n {vdd} 3755n {vdd} 3756n 0 3994n 0 3995n {vdd} 4255n {vdd} 4256n 0 4494n 0 4495n {vdd} 4755n {vdd} 4756n 0 4994n 0 4995n {vdd})
VRST rsti 0 pwl(0n {vdd} 1000n {vdd} 1001n 0)
VRSTB rstib 0 pwl(0n 0 1000n 0 1001n {vdd})
VBEZ bezel 0 pwl(0n 0 20n 0 21n {vdd} 1251n {vdd} 1252n 0 1515n 0 1516n {vdd} 1751n {vdd} 1752n 0 2015n 0 2016n {vdd} 2251n {vdd} 2252n 0 2515n 0 2516n {vdd} 2751n {vdd} 2752n 0 3015n 0 3016n {vdd} 3251n {vdd} 3252n 0 3515n 0 3516n {vdd} 3751n {vdd} 3752n 0 4015n 0 4016n {vdd} 4251n {vdd} 4252n 0 4515n 0 4516n {vdd} 4751n {vdd} 4752n 0 5015n 0 5016n {vdd})
* cell with C_f = 0.5 fF
XC_c0p5 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib vstart plate_c0p5 out_c0p5 sensor_cell
RF_c0p5 bezel f_c0p5 1meg
CF_c0p5 f_c0p5 plate_c0p5 0.5f
CPL_c0p5 plate_c0p5 0 15f
CSH_c0p5 plate_c0p5 out_c0p5 80f
CW_c0p5 out_c0p5 0 50f
* cell with C_f = 1.0 fF
XC_c1p0 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib vstart plate_c1p0 out_c1p0 sensor_cell
RF_c1p0 bezel f_c1p0 1meg
CF_c1p0 f_c1p0 plate_c1p0 1.0f
CPL_c1p0 plate_c1p0 0 15f
CSH_c1p0 plate_c1p0 out_c1p0 80f
CW_c1p0 out_c1p0 0 50f
.control
set num_threads=1
save v(vdda) v(out_c0p5) v(xc_c0p5.y) v(out_c1p0) v(xc_c1p0.y)
tran 0.5n 9400n 0 1n
let v0_c0p5 = 1e6
meas tran v0_c0p5 find v(out_c0p5) at=1240n
let v1_c0p5 = 1e6
meas tran v1_c0p5 find v(out_c0p5) at=1490n
let v7_c0p5 = 1e6
meas tran v7_c0p5 find v(out_c0p5) at=4490n
let v8_c0p5 = 1e6
meas tran v8_c0p5 find v(out_c0p5) at=4990n
echo "vout8_c0p5 = $&v8_c0p5"
let v0_c1p0 = 1e6
meas tran v0_c1p0 find v(out_c1p0) at=1240n
let v1_c1p0 = 1e6
meas tran v1_c1p0 find v(out_c1p0) at=1490n
let v7_c1p0 = 1e6
meas tran v7_c1p0 find v(out_c1p0) at=4490n
let v8_c1p0 = 1e6
meas tran v8_c1p0 find v(out_c1p0) at=4990n
echo "vout8_c1p0 = $&v8_c1p0"
let step1_mv = 1e3*(v1_c1p0 - v0_c1p0)
let step8_mv = 1e3*(v8_c1p0 - v7_c1p0)
let vsense_cell_mv = 1e3*(v8_c0p5 - v8_c1p0)
if v8_c1p0 > 1e5 or v8_c0p5 > 1e5 or v0_c1p0 > 1e5
  let vsense_cell_mv = -1e6
  let step1_mv = 1e6
  let step8_mv = 1e6
end
echo "step1_mv = $&step1_mv"
echo "step8_mv = $&step8_mv"
echo "vsense_cell_mv = $&vsense_cell_mv"
let oy = 1e6
let vo = 1e6
let vy = 1e6
meas tran vo find v(out_c1p0) at=995n
meas tran vy find v(xc_c1p0.y) at=995n
if vo < 1e5 and vy < 1e5
  let oy = vo - vy
end
let out_minus_y_mv = 1e3*oy
echo "out_minus_y_mv = $&out_minus_y_mv"
let vddv = v(vdda)
let dd = vsense_cell_mv/(8e3*vddv[0])
let cy_eff_ff = -1e6
if dd > 0 and dd < 0.3
  let cy_eff_ff = ((0.5 - 1.5*dd) + sqrt((0.5 - 1.5*dd)^2 - 2*dd^2))/(2*dd)
end
echo "cy_eff_ff = $&cy_eff_ff"
let settle_mv = 1e6
let e1a = 1e6
let e1b = 1e6
let e8a = 1e6
let e8b = 1e6
let oyv = v(out_c1p0) - v(xc_c1p0.y)
meas tran e1a find oyv at=1493n
meas tran e1b find oyv at=1744n
meas tran e8a find oyv at=4993n
meas tran e8b find oyv at=5244n
if e1a < 1e5 and e1b < 1e5 and e8a < 1e5 and e8b < 1e5
  let s1 = abs(e1a - e1b)
  let s8 = abs(e8a - e8b)
  let settle_mv = 1e3*s1
  if s8 > s1
    let settle_mv = 1e3*s8
  end
end
echo "settle_mv = $&settle_mv"
let va = 1e6
let vb = -1e6
meas tran va find v(out_c1p0) at=5300n
meas tran vb find v(out_c1p0) at=9300n
let droop_mv = 1e3*abs(va - vb)
echo "droop_mv = $&droop_mv"
.endc
.end
