* Ebetrace row bench: the row and its loads, shared by the row and row16
* decks (after benches/frame_ctrl.inc). Bench loads: architecture, §4 Budgets.

* ---- the row ----
XROW vdda 0 vddb ibias vstart clk en rst sel0 sel1 sel2
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7
+ shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ bezel aout ebetrace_row cwire=40f

* ---- finger, plate and shield loads per cell ----
* Cells 0..7 take C_finger 0.2, 0.5, 1.0, 1.5 fF, twice. Finger: 1 MOhm in
* series with C_finger from the bezel to the plate. Plate to substrate: 8 fF,
* the drawn plate and shield's own extraction (layout/plate_shield.py, 7.8 fF)
* until the whole cell is extracted. C_shield 80 fF from plate to
* the cell's shield (its OUT), less the drawn plate-to-shield capacitance (none
* in the schematic). OUT wire: 50 fF.
.param cshield=80f cdrawn=0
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
CP0 plate0 0 8f
CP1 plate1 0 8f
CP2 plate2 0 8f
CP3 plate3 0 8f
CP4 plate4 0 8f
CP5 plate5 0 8f
CP6 plate6 0 8f
CP7 plate7 0 8f
CS0 plate0 shield0 {cshield - cdrawn}
CS1 plate1 shield1 {cshield - cdrawn}
CS2 plate2 shield2 {cshield - cdrawn}
CS3 plate3 shield3 {cshield - cdrawn}
CS4 plate4 shield4 {cshield - cdrawn}
CS5 plate5 shield5 {cshield - cdrawn}
CS6 plate6 shield6 {cshield - cdrawn}
CS7 plate7 shield7 {cshield - cdrawn}
CO0 shield0 0 50f
CO1 shield1 0 50f
CO2 shield2 0 50f
CO3 shield3 0 50f
CO4 shield4 0 50f
CO5 shield5 0 50f
CO6 shield6 0 50f
CO7 shield7 0 50f
* Bezel ring: 10 pF to ground besides the eight fingers.
CBEZ bezel 0 10p
* ADC sample capacitor.
CADC aout 0 1p
