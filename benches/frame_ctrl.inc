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

* controller, rst_n pulsed low once so the asynchronous reset sees an edge
VRSTN rstn 0 PWL(0 {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd})
VSTARTP start 0 PWL(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
.include $ROOT/benches/ctrl_cosim.inc
