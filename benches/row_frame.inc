* Ebetrace row and its loads, for the row, row_adverse and row16 decks

* row
XROW vdda 0 vddb ibias vstart clk en rst sel0 sel1 sel2 men
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7
+ shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ bezel aout ebetrace_row cwire=40f

* finger and shield loads per cell
* Fingers are 1 Mohm in series with C_finger from the bezel, cell i's C_finger
* being the deck's .param cfi. The drawn cell brings its own plate, shield and
* wiring capacitance, so only C_shield - C_drawn is added.
.include $ROOT/benches/plate.inc
.param cshield=80f
RF0 bezel f0 1meg
CF0 f0 plate0 {cf0}
RF1 bezel f1 1meg
CF1 f1 plate1 {cf1}
RF2 bezel f2 1meg
CF2 f2 plate2 {cf2}
RF3 bezel f3 1meg
CF3 f3 plate3 {cf3}
RF4 bezel f4 1meg
CF4 f4 plate4 {cf4}
RF5 bezel f5 1meg
CF5 f5 plate5 {cf5}
RF6 bezel f6 1meg
CF6 f6 plate6 {cf6}
RF7 bezel f7 1meg
CF7 f7 plate7 {cf7}
CS0 plate0 shield0 {cshield - cdrawn}
CS1 plate1 shield1 {cshield - cdrawn}
CS2 plate2 shield2 {cshield - cdrawn}
CS3 plate3 shield3 {cshield - cdrawn}
CS4 plate4 shield4 {cshield - cdrawn}
CS5 plate5 shield5 {cshield - cdrawn}
CS6 plate6 shield6 {cshield - cdrawn}
CS7 plate7 shield7 {cshield - cdrawn}
* bezel ring
CBEZ bezel 0 10p
* ADC sample capacitor
CADC aout 0 1p

* replica of the readout path for its DC transfer, on its own supply and bias
* Its input climbs in 20 mV steps of 170 ns from 0.4 V. Without the 1 pF its
* output settles within a few ns of each step, so the end of every step is a
* point of the DC transfer, the reference of readout_order_mv. A dc sweep
* after the transient would restart the controller's co-simulation.
VDDR vddr 0 {vdd}
IBR 0 ibias_r 1u
XBR vddr 0 ibias_r vbn_r bias
BREP rin 0 V = min({vdd} - 0.05, 0.4 + 0.02 * (floor(time / 170n) + min(1, (time - 170n * floor(time / 170n)) / 2n)))
XMR vddr 0 rin rin rin rin rin rin rin rin 0 0 0 vddr rmux rout colmux
XOR vddr 0 vbn_r rmux rout outbuf
