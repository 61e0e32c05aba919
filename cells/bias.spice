* bias: the bias unit of the row (architecture, §3 Blocks and ports).
* The bench drives IBIAS = 1 uA from an ideal source into a diode-connected
* nfet_01v8; VBN (= the IBIAS node) feeds every OTA tail and the output buffer
* sink, which mirror it with the same L = 4 um and W scaled (W = 1 um: 1 uA).
.subckt bias VDDA VSSA IBIAS VBN
* the unit: W = 1, L = 4 (long: mirror accuracy over 0.2-1.2 V of VDS and
* low Pelgrom spread, nfet 3.36 mV.um / 2 um = 1.7 mV); at 1 uA it sits at
* gm/ID about 10.7 (gmid_nfet_01v8_tt rows L = 4: gm/ID 10 at
* 1.15 uA/um, 12 at 0.77 uA/um), VGS about 0.72 V at tt.
* VDDA is not used by the unit; it is a port for a later cascode or start-up.
XMB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN is the IBIAS node itself; a 1 mOhm link names it as its own port.
RVBN IBIAS VBN 0.001
.ends bias
