* bias: the row's bias unit. The bench current into IBIAS sets VBN for every
* OTA tail, every level-shift sink and the output buffer's sink.
.subckt bias VDDA VSSA IBIAS VBN
* unit W 8 L 4 at 1 uA: 0.125 uA/um keeps the copies near weak inversion, so
* the OTA tail (two units) saturates at about 0.1 V and the follower's range
* reaches down to 0.80 V at ss_cold (W 1 gave 0.90 V)
XMB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VDDA is unused here; the 1 mOhm link only names VBN as its own port
RVBN IBIAS VBN 0.001
.ends bias
