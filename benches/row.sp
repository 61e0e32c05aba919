Ebetrace row bench, n = 8
* Whole row with the controller (d_cosim), cells 0.2/0.5/1.0/1.5 fF twice,
* n = 8 (nsel = 01): one frame of 18 cycles from 0.5 us to 9.5 us; the run
* goes on 1 us longer, so that a frame with a transfer or two too many still
* reads out all eight slots and shows in the figures (design review R14).
* Figures: i_row_ua and i_bezel_ua here; vsense_mv, lin_err_pct,
* step_ratio_pct, n_steps, droop_mv, out_minus_y_mv and each readout from the
* post script benches/vsense.py on the waveform written below.
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/row_frame.inc
.control
save aout sample en rst clk sel0 sel1 sel2 shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ v(xrow.xc2.y) i(vdda) i(vddb)
tran 0.5n 10.6u 0 1n
* Row current: I(VDDA) plus the bias current, averaged over the frame
* (0.5 us to 9.5 us); the bezel driver's supply VDDB apart.
meas tran ivdda avg i(vdda) from=0.5u to=9.5u
meas tran ivddb avg i(vddb) from=0.5u to=9.5u
let i_row = -ivdda * 1e6 + 1
let i_bez = -ivddb * 1e6
echo "i_row_ua = $&i_row"
echo "i_bezel_ua = $&i_bez"
set wr_singlescale
set wr_vecnames
let y2 = v(xrow.xc2.y)
wrdata row_wave.txt aout sample en rst sel0 sel1 sel2 shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7 y2
.endc
.end
