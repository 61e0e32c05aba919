Ebetrace model block run: readout noise in hold
* One cell in hold (PH1 closed, S2 and SR open, CHOP low) with Y tied through
* 1 Gohm to VSTART (hi) or VSTART - 0.3 V (lo), read through the column mux
* (SEL = 0) and the output buffer into the 1 pF ADC capacitor. VBN carries
* the row's eight tails.
* Figures: y_L, out_L, aout_L (operating point, L = hi or lo) and
* onoise_hold_L_aout_uv (10 kHz to 3 GHz, uV rms), each followed by the
* device shares after a line "noise case hold_L_aout". 1e6 on failure.
* The band starts at 10 kHz: Y floats from SR's opening to the last readout,
* about 13 us at n = 8, so only noise slower than that is held in Y's charge
* and cancels; the 1 Gohm tie's corner lies below 1 kHz.
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias
VPH1 ph1 0 {vdd}
VPH1B ph1b 0 0
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
VRST rsti 0 0
VRSTB rstib 0 {vdd}
VCHOP chop 0 0
VCHOPB chopb 0 {vdd}
VSEL sel 0 0
XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out sensor_cell
RTIE xc.y ytie 1G
VTIE ytie 0 {vstart}
CSH plate out {80f - cdrawn}
RF bezel finger 1meg
CF finger plate 1f
VBEZ bezel 0 dc {vdd} ac 1
XM vdda 0 out vstart vstart vstart vstart vstart vstart vstart sel sel sel vdda mout aout colmux
XO vdda 0 vbn mout aout outbuf
CADC aout 0 1p
.include $ROOT/benches/model_vbn_load.inc

.control
set num_threads=1
op
let tie_hi = v(vstart)
let tie_lo = v(vstart) - 0.3
set tie_hi = "$&tie_hi"
set tie_lo = "$&tie_lo"
* Y at VSTART
alter vtie dc = $tie_hi
destroy all
op
let v = v(xc.y)
echo "y_hi = $&v"
let v = v(out)
echo "out_hi = $&v"
let v = v(aout)
echo "aout_hi = $&v"
destroy all
let uv = 1e6
noise v(aout) vbez dec 20 10k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_hi_aout_uv = $&uv"
echo "noise case hold_hi_aout"
print all
destroy all

* Y at VSTART - 0.3 V
alter vtie dc = $tie_lo
destroy all
op
let v = v(xc.y)
echo "y_lo = $&v"
let v = v(out)
echo "out_lo = $&v"
let v = v(aout)
echo "aout_lo = $&v"
destroy all
let uv = 1e6
noise v(aout) vbez dec 20 10k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_lo_aout_uv = $&uv"
echo "noise case hold_lo_aout"
print all
destroy all
.endc
.end
