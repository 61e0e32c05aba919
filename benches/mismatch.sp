Ebetrace mismatch bench
* vout_mv: the 1.0 fF cell output at the first SAMPLE fall of the hold, where
* the readout takes it, one run per mismatch sample. The hold starts on the
* chopper's ninth edge, after four transfers in each mirror state.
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
save out1 sample vdda
tran 0.5n 6.5u 0 1n
let half = vdda[0] / 2
let vout = 1e6
let tsample = 0
meas tran tsample when v(sample)=$&half fall=1 from=5.5u
if tsample > 5.5u
  meas tran v1 find v(out1) at=$&tsample
  let vout = v1 * 1e3
end
echo "vout_mv = $&vout"
.endc
.end
