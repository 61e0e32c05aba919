Ebetrace row bench, n = 8, adverse finger order
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
* fingers in the adverse order, 0.2, 1.5, 0.5, 1.0 fF twice (largest steps between slots)
.param cf0=0.2f cf1=1.5f cf2=0.5f cf3=1.0f cf4=0.2f cf5=1.5f cf6=0.5f cf7=1.0f
.include $ROOT/benches/row_frame.inc
.control
save aout sample en rst clk sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ v(xrow.xc2.y) i(vdda) i(vddb) vstart rin rout
* 1 us past the frame, so extra transfers still show in the eight slots
tran 0.5n 11u 0 1n
* frame averages, the row's with the 1 uA bias
meas tran ivdda avg i(vdda) from=0.5u to=10u
meas tran ivddb avg i(vddb) from=0.5u to=10u
let i_row = -ivdda * 1e6 + 1
let i_bez = -ivddb * 1e6
echo "i_row_ua = $&i_row"
echo "i_bezel_ua = $&i_bez"
* waveform for benches/vsense.py
set wr_singlescale
set wr_vecnames
let y2 = v(xrow.xc2.y)
let vst = v(vstart)
wrdata row_wave.txt aout sample en rst sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7 y2 rin rout vst
.endc
.end
