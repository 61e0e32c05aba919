Ebetrace mismatch bench
* vout_mv: the 1.0 fF cell output 3 ns before the edge that ends the eighth
* transfer, one run per mismatch sample
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/plate.inc
XC1 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate1 out1 sensor_cell
RF1 bezel f1 1meg
CF1 f1 plate1 1f
CS1 plate1 out1 {80f - cdrawn}
.control
save out1
tran 0.5n 5.6u 0 1n
meas tran v1 find v(out1) at=5.497u
let vout = v1 * 1e3
echo "vout_mv = $&vout"
.endc
.end
