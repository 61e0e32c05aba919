* Ebetrace row with its fingers, shields, bezel ring and ADC capacitor
* The deck sets .param cf0..cf7 (C_finger) and cshield03 and cshield47 (C_shield
* of cells 0-3 and 4-7).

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
CS0 plate0 shield0 {cshield03 - cdrawn}
CS1 plate1 shield1 {cshield03 - cdrawn}
CS2 plate2 shield2 {cshield03 - cdrawn}
CS3 plate3 shield3 {cshield03 - cdrawn}
CS4 plate4 shield4 {cshield47 - cdrawn}
CS5 plate5 shield5 {cshield47 - cdrawn}
CS6 plate6 shield6 {cshield47 - cdrawn}
CS7 plate7 shield7 {cshield47 - cdrawn}
* bezel ring
CBEZ bezel 0 10p
* ADC sample capacitor
CADC aout 0 1p
