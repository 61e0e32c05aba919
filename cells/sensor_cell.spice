* sensor_cell: one AOVF charge-transfer integrator (architecture, §2 Operation
* and §3 Blocks and ports). Node Y holds C_S and the OTA's INP; the OTA is a
* unity follower (OUT = INN) and OUT drives the met4 shield. The plate X
* (PLATE) joins OUT through S1 in PH1 and Y through S2 in PH2; SR resets Y to
* VSTART while RSTI is high. Per transfer dY = -Vdd*C_f/(C_f + C_Y'), C_Y' =
* C_S + every capacitance of Y and X to a fixed node (plate load included).
.subckt sensor_cell VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB VSTART PLATE OUT
* Integrator OTA as a unity follower: INP = Y, INN = OUT.
XOTA VDDA VSSA VBN Y OUT OUT ota
* C_S: MIM (cap_mim_m3_1; pins c0 = top plate, c1 = bottom plate), top plate
* on Y, bottom plate to VSSA so that the bottom plate's own parasitic stays
* off Y. w = l = 2.45 um: (w + dw)(l + dw)*ca = 13.5 fF at tt (2.0 fF/um2,
* dw 0.15 um); 16.2 fF at ss_cold (2.23 fF/um2, dw 0.245 um); 11.1 fF at
* ff_hot. With the 15 fF plate load, the switches and the OTA input, C_Y'
* is 34 fF at tt and 36.8 fF at ss_cold in the middle of the range (budget
* 37.6 fF), more at the range ends (sizing notes, "Window for C_S").
XCS Y VSSA sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* S1: PLATE to OUT in PH1. R_on budget 0.37 Mohm at ss_cold; minimum devices
* (n W 0.42 L 0.15, lvt p W 0.42 L 0.35, lvt min L) reach at most 0.16 Mohm
* over 0.75 V .. VSTART + 0.03 V at ss_cold (scratch TG sweep, the method of
* sizing/tg_ron.py), so size is kept minimum for the least junction capacitance on X
* (counted in C_Y') and the least charge injection. lvt PMOS: conducts in
* the middle of the range at ss_cold (design review R11).
XS1N PLATE PH1 OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P PLATE PH1B OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S2: PLATE to Y in PH2. R_on budget 1.5 Mohm: the same minimum TG; both of
* its junctions sit on the island {X, Y} and count in C_Y'.
XS2N PLATE PH2 Y VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P PLATE PH2B Y VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SR: Y to VSTART while RSTI is high. Standard Vt for low subthreshold
* leakage in the 4 us hold (design review R15); L = 0.5 um: the cell bench's
* hold droop is 0.12-0.22 mV over 4 us (tt .. ff_hot) against the 2 mV
* budget. L = 2 um was tried first: its channel charge, released when RSTI
* falls, lifted Y by about 76 mV above VSTART at tt (L = 0.5: about 15 mV),
* into the compressed top of the follower range. R_on near VSTART about
* 0.15-0.25 Mohm at L = 2 (scratch TG sweep), less at L = 0.5, so
* tau = R_on * C_Y' stays below 10 ns against a 1 us reset.
XSRN Y RSTI VSTART VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP Y RSTIB VSTART VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sensor_cell
