* sensor_cell: one AOVF charge-transfer integrator. Y carries C_S and the
* OTA's INP, OUT follows Y and drives the shield. The plate joins OUT through
* S1 in PH1 and Y through S2 in PH2, and SR resets Y to VSTART.
.subckt sensor_cell VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE OUT

XOTA VDDA VSSA VBN Y OUT OUT CHOP CHOPB ota

* C_S: a small MIM beside a MOS capacitor
* the MIM spreads +20/-18 % with the corners and the MOS capacitor's oxide
* -3.7/+3.7 % the other way, so most of C_S is MOS
XCS Y VSSA sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
* lvt gate on Y, channel at VSSA: Y >= 0.8 V keeps it in strong inversion
* W 1.3 leaves room for the drawn plate's 10 fF to substrate and Y's wiring:
* Vsense about 160 mV at ss_cold on the extracted cell
XCM VSSA Y VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* S1, plate to OUT in PH1
* minimum TG, lvt PMOS for the middle of the range at ss_cold; its
* junctions sit on the plate and count in C_eff
XS1N PLATE PH1 OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P PLATE PH1B OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2, plate to Y in PH2
XS2N PLATE PH2 Y VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P PLATE PH2B Y VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR, Y to VSTART while RSTI is high
* standard Vt and L 0.5 for low leakage in the 4 us hold; L 2 released
* about 76 mV of channel charge onto Y when it opened
XSRN Y RSTI VSTART VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP Y RSTIB VSTART VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sensor_cell
