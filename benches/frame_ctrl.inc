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
* CLK, EN, RST and SEL0..2 reach the row through two kit inverters on VDDA,
* as the chip's own drivers would, so the row never sees an ideal edge. SAMPLE,
* BUSY, DONE and ERR drive no analog block and come from the bridge alone.

* ---- two-inverter line driver ----
* 0.42/0.84 then 1/2, the second stage about 0.13 ns into 20 fF at tt
* (sizing/tables/inv.csv); ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
.subckt line_driver VDDA VSSA IN OUT
XP1 mid IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends line_driver

* ---- supplies, bias, start voltage ----
VDDA vdda 0 {vdd}
* The bezel driver's own supply (its current is row.i_bezel_ua, excluded from the row's).
VDDB vddb 0 {vdd}
* Ideal bias current into IBIAS, from ground so that I(VDDA) does not carry it.
IBIAS 0 ibias 1u
* VSTART per supply, inside the follower's range (design review R2; sizing, "Follower range").
VSTART vstart 0 {vstart}
VCLK clk_source 0 PULSE(0 {vdd} 500n 1n 1n 249n 500n)
XDCLK vdda 0 clk_source clk line_driver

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
XDEN vdda 0 ctrl_en en line_driver
XDRST vdda 0 ctrl_rst rst line_driver
XDSEL2 vdda 0 ctrl_sel2 sel2 line_driver
XDSEL1 vdda 0 ctrl_sel1 sel1 line_driver
XDSEL0 vdda 0 ctrl_sel0 sel0 line_driver

