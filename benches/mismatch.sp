Ebetrace mismatch bench
* One 1.0 fF cell (C_shield 80 fF) with the real bias, clock generator and
* bezel driver and the controller (n = 8); run once a fixed-seed mismatch
* sample. Figure (specification, "Mismatch"): vout_mv, the cell output after
* 8 transfers, read 3 ns before the rising clock edge that ends the eighth
* transfer (5.5 us); sign-off takes its standard deviation over 30 samples.
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
XC1 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate1 out1 sensor_cell
RF1 bezel f1 1meg
CF1 f1 plate1 1f
CP1 plate1 0 8f
CS1 plate1 out1 80f
CO1 out1 0 50f
.control
save out1
tran 0.5n 5.6u 0 1n
meas tran v1 find v(out1) at=5.497u
let vout = v1 * 1e3
echo "vout_mv = $&vout"
.endc
.end
