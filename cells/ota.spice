* ota: NMOS-input five-transistor OTA, a unity follower in the cell (INN tied
* to OUT). The mirror's two devices swap diode and output roles on CHOP, so
* their mismatch alternates in sign from one transfer to the next and cancels
* over an even count. The pair keeps its roles because Y floats.
.subckt ota VDDA VSSA VBN INP INN OUT CHOP CHOPB

* tail, two bias units
XM5 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair in an isolated p-well, body at the tail
* 56 um2 each for sigma(Vos) 3.36/sqrt(56) = 0.45 mV; W 14 L 4 rather than
* W 7 L 8 because its lower VGS (deep weak inversion) gives the range's bottom
XM1 D1 INP TAIL TAIL sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM2 OUT INN TAIL TAIL sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* chopped mirror, gates on the level-shifted node G
* W 2 L 4: chopping removes its offset, so it is sized for the 0.13 pF on G
* that the level shifter must drive (pole near 10 MHz at tt); a larger mirror
* left a slow settling tail in PH2 (W 12 L 8: 1-2 % of the step at S2's opening)
XMA DA G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB DB G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* chopper, CHOP high: MA is the diode, MB drives OUT
* minimum TGs; at 1 uA they drop under 20 mV
XTAD1N DA CHOP D1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAD1P DA CHOPB D1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBON DB CHOP OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBOP DB CHOPB OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAON DA CHOPB OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAOP DA CHOP OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBD1N DB CHOPB D1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBD1P DB CHOP D1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* diode level shift, G = D1 - VGS6
* D1 sits one lvt VGS above the mirror's gate, which keeps M1 saturated at
* the top of the range at ss_cold. W 80 L 0.5 (drawn as fingers) at 50 nA
* gives the smallest shift, because at ff_hot every mV of it moves D1 away
* from the staircase and adds systematic OUT - Y (shield 10.9 mV at W 40,
* 8.5 mV at W 80, cell bench at ff_hot)
XM6 VDDA D1 G G sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=11.6 as=11.6 pd=82.3 ps=82.3
* shift sink, 43 nA at tt from the unit (W 0.42 L 4.5 against W 8 L 4)
* L 4.5 puts PH2 settling at its smallest at ff_hot: a sweep of L 4 to 6 on
* the extracted cell gave 0.42, 0.27, 0.40 and 0.57 % at L 4, 4.5, 5 and 6,
* and OUT - Y at ff_hot falls as the current does (1.06 mV at L 4, 0.97 at 4.5)
XM7 G VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
