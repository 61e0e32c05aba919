Ebetrace power-up bench, two n = 8 frames
* VDDA, VDDB, IBIAS and VSTART ramp from 0 in 1 us with no initial
* condition, rst_n is held low through the ramp, and the first frame starts
* 50 us after the ramp (the wait that the datasheet asks for), the second one
* at once after it. C_shield is 60 fF on cells 0-3 and 100 fF on cells 4-7.
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/cells/ebetrace_row.spice
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/line_driver.inc

* supplies, bias and VSTART from 0
VDDA vdda 0 PWL(0 0 1u {vdd})
VDDB vddb 0 PWL(0 0 1u {vdd})
IBIAS 0 ibias PWL(0 0 1u 1u)
VSTARTS vstart_source 0 PWL(0 0 1u {vstart})
RSTART vstart_source vstart 100
VDRV vdrv 0 PWL(0 0 1u {vdd})
VCLK clk_source 0 PULSE(0 {vdd} 500n 1n 1n 249n 500n)
XDCLK vdrv 0 clk_source clk line_driver

* power-on reset released 1 us after the ramp, START seen at 51 us and 61 us
VRSTN rstn 0 PWL(0 0 2u 0 2.001u {vdd})
VSTARTP start 0 PWL(0 0 50.7u 0 50.701u {vdd} 51.2u {vdd} 51.201u 0
+ 60.7u 0 60.701u {vdd} 61.2u {vdd} 61.201u 0)
.include $ROOT/benches/ctrl_cosim.inc

.param cf0=0.2f cf1=0.5f cf2=1.0f cf3=1.5f cf4=0.2f cf5=0.5f cf6=1.0f cf7=1.5f
.param cshield03=60f cshield47=100f
.include $ROOT/benches/row_loads.inc

.control
save aout sample busy en rst sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ v(xrow.xc1.y) v(xrow.vbn)
* 4 ns steps: 1 ns moved the first frame's Vsense by 0.15 mV at ss_cold and
* took 17 minutes against 10
tran 1n 71u 0 4n
set wr_singlescale
set wr_vecnames
let y1 = v(xrow.xc1.y)
let vbn = v(xrow.vbn)
wrdata powerup_wave.txt aout sample busy en rst sel0 sel1 sel2 men shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7 y1 vbn
.endc
.end
