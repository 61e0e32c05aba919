* Ebetrace benches: supplies, bias current, VSTART, the clock and the
* controller (co-simulated in Icarus through d_cosim), shared by the row,
* row16, shield and mismatch decks. The deck sets .param nsel1, nsel0 (the
* controller's n code) before this include; VSTART's rule is in
* benches/vstart.inc. Bench conditions: specification, "Definitions and bench
* conditions".
*
* Frame: CLK (2 MHz, 50 %, 1 ns edges, rail to rail) first rises at 500 ns,
* where the controller takes START and NSEL; 2 reset cycles (0.5-1.5 us), n
* transfers (from 1.5 us, one a cycle), 8 readout slots of 500 ns, then DONE.
* CLK, EN, RST and SEL0..2 reach the row through two kit inverters, as the
* chip's own drivers would, so the row never sees an ideal edge. The drivers
* have their own supply VDRV, so the row current does not include them. SAMPLE,
* BUSY, DONE and ERR drive no analog block and come from the bridge alone.

.include $ROOT/benches/line_driver.inc

* ---- supplies, bias, start voltage ----
VDDA vdda 0 {vdd}
* The bezel driver's own supply (its current is row.i_bezel_ua, excluded from the row's).
VDDB vddb 0 {vdd}
* Ideal bias current into IBIAS, from ground so that I(VDDA) does not carry it.
IBIAS 0 ibias 1u
* VSTART per supply, inside the follower's range (design review R2; sizing, "Follower range").
VSTART vstart 0 {vstart}
VDRV vdrv 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 500n 1n 1n 249n 500n)
XDCLK vdrv 0 clk_source clk line_driver

* ---- controller, co-simulated in Icarus through d_cosim ----
* rst_n pulses low once so that the controller's asynchronous reset sees an edge.
VRSTN rstn 0 PWL(0 {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd})
VSTARTP start 0 PWL(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
VNSEL1 nsel1 0 {nsel1 * vdd}
VNSEL0 nsel0 0 {nsel0 * vdd}
AIN [clk_source rstn start nsel1 nsel0] [d_clk d_rstn d_start d_nsel1 d_nsel0] tolog
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ACTRL [d_clk d_rstn d_start d_nsel1 d_nsel0]
+ [d_en d_rst d_sel2 d_sel1 d_sel0 d_sample d_busy d_done d_err] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ebetrace_ctrl.vvp"]
* Outputs at VDDA levels with 1 ns edges (XSPICE's default delays are not used).
AOUTS [d_en d_rst d_sel2 d_sel1 d_sel0 d_sample d_busy d_done d_err]
+ [ctrl_en ctrl_rst ctrl_sel2 ctrl_sel1 ctrl_sel0 sample busy done err] toana
.model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
XDEN vdrv 0 ctrl_en en line_driver
XDRST vdrv 0 ctrl_rst rst line_driver
XDSEL2 vdrv 0 ctrl_sel2 sel2 line_driver
XDSEL1 vdrv 0 ctrl_sel1 sel1 line_driver
XDSEL0 vdrv 0 ctrl_sel0 sel0 line_driver

