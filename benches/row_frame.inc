* Ebetrace row and its loads, for the row and row16 decks

* row
XROW vdda 0 vddb ibias vstart clk en rst sel0 sel1 sel2 men
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7
+ shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ bezel aout ebetrace_row cwire=40f

* finger and shield loads per cell
* Fingers are 1 Mohm in series with C_finger (0.2, 0.5, 1.0, 1.5 fF, twice)
* from the bezel. The drawn cell brings its own plate, shield and wiring
* capacitance, so only C_shield - C_drawn is added.
.include $ROOT/benches/plate.inc
.param cshield=80f
.param cf0=0.2f cf1=0.5f cf2=1.0f cf3=1.5f
RF0 bezel f0 1meg
CF0 f0 plate0 {cf0}
RF1 bezel f1 1meg
CF1 f1 plate1 {cf1}
RF2 bezel f2 1meg
CF2 f2 plate2 {cf2}
RF3 bezel f3 1meg
CF3 f3 plate3 {cf3}
RF4 bezel f4 1meg
CF4 f4 plate4 {cf0}
RF5 bezel f5 1meg
CF5 f5 plate5 {cf1}
RF6 bezel f6 1meg
CF6 f6 plate6 {cf2}
RF7 bezel f7 1meg
CF7 f7 plate7 {cf3}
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
