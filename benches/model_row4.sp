Ebetrace model block run: the row at n = 4
* The row as benches/row.sp runs it, through the same frame includes, for the
* model's agreement with AOUT at SAMPLE's fall (read by benches/vsense.py).
* The run stops one cycle later than the frame needs, so a frame with an idle
* cycle before the readout still fits.
.option num_threads=1
.param nsel1=0 nsel0=0
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.param cf0=0.2f cf1=0.5f cf2=1.0f cf3=1.5f cf4=0.2f cf5=0.5f cf6=1.0f cf7=1.5f
.include $ROOT/benches/row_frame.inc
.control
set num_threads=1
save aout sample sel0 sel1 sel2
tran 0.5n 9.1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata row_wave.txt aout sample sel0 sel1 sel2
.endc
.end
