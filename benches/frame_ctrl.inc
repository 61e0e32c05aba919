* Ebetrace frame for the row, row16, shield and mismatch decks
* The deck sets .param nsel1 and nsel0 before this include.

.include $ROOT/benches/line_driver.inc

* supplies, bias, start voltage
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
* bias current from ground, so I(VDDA) does not carry it
IBIAS 0 ibias 1u
VSTART vstart 0 {vstart}
* CLK, EN, RST and SEL reach the row through kit inverters on their own supply
VDRV vdrv 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 500n 1n 1n 249n 500n)
XDCLK vdrv 0 clk_source clk line_driver

* controller in Icarus through d_cosim
* rst_n pulses low once so the asynchronous reset sees an edge.
VRSTN rstn 0 PWL(0 {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd})
VSTARTP start 0 PWL(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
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
