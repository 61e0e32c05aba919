Ebetrace row bench, n = 4
.option num_threads=1
.param nsel1=0 nsel0=0
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/row_frame.inc
.control
save aout sample en rst clk sel0 sel1 sel2 shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ v(xrow.xc2.y)
* 1 us past the frame, so extra transfers still show in the eight slots
tran 0.5n 9u 0 1n
* waveform for benches/vsense.py
set wr_singlescale
set wr_vecnames
let y2 = v(xrow.xc2.y)
wrdata row_wave.txt aout sample en rst sel0 sel1 sel2 shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7 y2
.endc
.end
