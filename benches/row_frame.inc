* Ebetrace row and its loads, for the row, row_adverse and row16 decks

* the row and its loads, C_shield 80 fF on every cell
.param cshield=80f cshield03={cshield} cshield47={cshield}
.include $ROOT/benches/row_loads.inc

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
