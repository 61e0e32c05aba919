* Ebetrace controller in Icarus through d_cosim, for the decks that drive
* clk_source, rstn, start and vdrv and set .param nsel1 and nsel0
VNSEL1 nsel1 0 {nsel1 * vdd}
VNSEL0 nsel0 0 {nsel0 * vdd}
AIN [clk_source rstn start nsel1 nsel0] [d_clk d_rstn d_start d_nsel1 d_nsel0] tolog
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ACTRL [d_clk d_rstn d_start d_nsel1 d_nsel0]
+ [d_en d_rst d_sel2 d_sel1 d_sel0 d_sample d_men d_busy d_done d_err] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ebetrace_ctrl.vvp"]
* VDDA levels with 1 ns edges, not XSPICE's default delays
AOUTS [d_en d_rst d_sel2 d_sel1 d_sel0 d_sample d_men d_busy d_done d_err]
+ [ctrl_en ctrl_rst ctrl_sel2 ctrl_sel1 ctrl_sel0 sample ctrl_men busy done err] toana
.model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
XDEN vdrv 0 ctrl_en en line_driver
XDRST vdrv 0 ctrl_rst rst line_driver
XDSEL2 vdrv 0 ctrl_sel2 sel2 line_driver
XDSEL1 vdrv 0 ctrl_sel1 sel1 line_driver
XDSEL0 vdrv 0 ctrl_sel0 sel0 line_driver
XDMEN vdrv 0 ctrl_men men line_driver
