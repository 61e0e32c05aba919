Ebetrace cell bench
* Three cells (0.5, 1.0 and 1.5 fF, C_shield 80 fF) behind the real bias,
* clock generator and bezel driver, with the controller at n = 8. Transfer k
* (k = 1..8) starts on the clock edge at 1.5 us + (k - 1) 0.5 us; S2 opens at
* the next edge.
* Figures: vsense_cell_mv (0.5 against 1.0 fF at the cell outputs after 8
* transfers), ceff_steps_ff (the island capacitance that the 1.0 fF cell's mean
* step over transfers 2..8 implies, vdd 1 fF / |step| - 1 fF), sys_mv (OUT - Y
* of the 1.0 fF cell at S2's opening, mean over the 8 transfers), settle_pct
* (largest change of that OUT - Y from S2's opening to the end of the next
* PH1, in % of the mean step), swap_step_mv (largest move of the isolated Y
* from 4 ns after S2 opens to 200 ns later, over the PH1 rise, the CHOP edge
* and the bezel's rise of transfers 2..8; transfer 1 has none of them and
* prints its own as hold_step_mv), droop_mv (1.0 fF cell output over 4 us of hold).
* A failed measurement prints a failing value, never an old one.
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/plate.inc

XC05 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate05 out05 sensor_cell
XC10 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate10 out10 sensor_cell
XC15 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate15 out15 sensor_cell
RF05 bezel f05 1meg
CF05 f05 plate05 0.5f
RF10 bezel f10 1meg
CF10 f10 plate10 1f
RF15 bezel f15 1meg
CF15 f15 plate15 1.5f
CS05 plate05 out05 {80f - cdrawn}
CS10 plate10 out10 {80f - cdrawn}
CS15 plate15 out15 {80f - cdrawn}

.control
save out05 out10 out15 xc10.y chop vdda
tran 0.5n 9.6u 0 1n
let vddv = vdda[0]
let eps = out10 - xc10.y
let bad = 0

* staircase of the 1.0 fF cell, OUT - Y at S2 opening and at the next PH1 end
let v10 = vector(9)
let e_open = vector(8)
let e_late = vector(8)
let ysw = vector(8)
meas tran vstart10 find out10 at=1.497u
let v10[0] = vstart10
let k = 1
while k <= 8
  let t_open = 1.5u + k*0.5u - 3n
  let t_late = 1.5u + k*0.5u + 245n
  let t_pre = 1.5u + (k - 1)*0.5u + 4n
  let t_post = 1.5u + (k - 1)*0.5u + 200n
  meas tran vo find out10 at=$&t_open
  meas tran eo find eps at=$&t_open
  meas tran el find eps at=$&t_late
  meas tran ya find xc10.y at=$&t_pre
  meas tran yb find xc10.y at=$&t_post
  let v10[k] = vo
  let e_open[k-1] = eo
  let e_late[k-1] = el
  let ysw[k-1] = yb - ya
  let k = k + 1
end

meas tran v05 find out05 at=5.497u
let vsense_cell_mv = 1e3*(v05 - v10[8])
let steps = v10[2,8] - v10[1,7]
let step_mean = mean(steps)
let ceff_steps_ff = vddv/abs(step_mean) - 1
let sys_mv = 1e3*mean(e_open)
let settle_pct = 100*vecmax(abs(e_open - e_late))/abs(step_mean)
let swap_step_mv = 1e3*vecmax(abs(ysw[1,7]))
let hold_step_mv = 1e3*ysw[0]
meas tran vh1 find out10 at=5.6u
meas tran vh2 find out10 at=9.5u
let droop_mv = 1e3*abs(vh2 - vh1)

if step_mean >= 0
  let vsense_cell_mv = -1e6
  let ceff_steps_ff = 1e6
  let settle_pct = 1e6
end
echo "vsense_cell_mv = $&vsense_cell_mv"
echo "ceff_steps_ff = $&ceff_steps_ff"
echo "sys_mv = $&sys_mv"
echo "settle_pct = $&settle_pct"
echo "swap_step_mv = $&swap_step_mv"
echo "hold_step_mv = $&hold_step_mv"
echo "droop_mv = $&droop_mv"
let vout8_1p0_mv = 1e3*v10[8]
echo "vout8_1p0_mv = $&vout8_1p0_mv"
.endc
.end
