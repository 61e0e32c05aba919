Ebetrace row bench, n = 4
.option num_threads=1
.param nsel1=0 nsel0=0
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
* fingers in the default order, 0.2, 0.5, 1.0, 1.5 fF twice
.param cf0=0.2f cf1=0.5f cf2=1.0f cf3=1.5f cf4=0.2f cf5=0.5f cf6=1.0f cf7=1.5f
.include $ROOT/benches/row_frame.inc
.control
save aout sample en rst clk sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ v(xrow.xc2.y) vstart rin rout
* 1 us past the frame, so extra transfers still show in the eight slots
tran 0.5n 9u 0 1n
* waveform for benches/vsense.py
set wr_singlescale
set wr_vecnames
let y2 = v(xrow.xc2.y)
let vst = v(vstart)
wrdata row_wave.txt aout sample en rst sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7 y2 rin rout vst
.endc
.end
