Ebetrace shield bench
* dvout_mv: |Vout(100 fF) - Vout(60 fF)| of two 1.0 fF cells, 3 ns before the
* edge that ends the eighth transfer
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/plate.inc
XC60 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate60 out60 sensor_cell
XC100 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate100 out100 sensor_cell
RF60 bezel f60 1meg
CF60 f60 plate60 1f
RF100 bezel f100 1meg
CF100 f100 plate100 1f
CS60 plate60 out60 {60f - cdrawn}
CS100 plate100 out100 {100f - cdrawn}
.control
save out60 out100 en
tran 0.5n 5.6u 0 1n
meas tran v60 find v(out60) at=5.497u
meas tran v100 find v(out100) at=5.497u
let dv = abs(v100 - v60) * 1e3
echo "dvout_mv = $&dv"
.endc
.end
