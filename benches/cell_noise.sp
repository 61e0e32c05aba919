* cell_noise: noise of one sensor cell in PH2 and in hold, Y floating
* The kit models and the cells (bias, ota, sensor_cell) are put before this
* deck by the sign-off command; this deck includes neither.
*
* Gate levels are static, PH2 first (S2 closed, S1 and SR open), then hold
* (S1 closed, S2 and SR open). Y is tied through 1 Gohm to VSTART or to
* VSTART - 0.3 V. The loads are those of the cell bench.
* Figures in uV rms, 200 kHz to 3 GHz: onoise_out_minus_y_uv and onoise_y_uv
* in PH2 (the larger of the two Y levels, each level also printed), and
* onoise_hold_out_minus_y_*, onoise_hold_y_*, onoise_hold_out_* in hold.
* onoise_lowf_out_minus_y_uv covers 10 Hz to 200 kHz in PH2 at VSTART. Each
* run lists every device's share after a line "noise case NAME". A run that
* fails prints 1e6.
.option num_threads=1
.param vstart={0.65+0.41*vdd}
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias

* static gate levels, PH2
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VRST rsti 0 0
VRSTB rstib 0 {vdd}

XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib vstart plate out sensor_cell

* Y is no port of the cell, so the tie names it by its flattened path.
RTIE xc.y ytie 1G
VTIE ytie 0 {vstart}

CSH plate out 80f
CPL plate 0 15f
CW out 0 50f
RF bezel finger 1meg
CF finger plate 1f
* .noise needs an input source with an AC value; the input-referred figures are not used
VBEZ bezel 0 dc 0 ac 1

.control
set num_threads=1
op
let vdd_now = v(vdda)
let tie_hi = v(vstart)
let tie_lo = v(vstart) - 0.3
set vdd_now = "$&vdd_now"
set tie_hi = "$&tie_hi"
set tie_lo = "$&tie_lo"
let y_hi_v = v(xc.y)
let out_hi_v = v(out)
echo "y_hi_v = $&y_hi_v"
echo "out_hi_v = $&out_hi_v"
destroy all

* ph2, Y at VSTART
let uv = 1e6
noise v(out, xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_out_minus_y_hi_uv = $&uv"
set oy_hi = "$&uv"
echo "noise case ph2_hi_out_minus_y"
print all
destroy all
let uv = 1e6
noise v(xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_y_hi_uv = $&uv"
set yy_hi = "$&uv"
echo "noise case ph2_hi_y"
print all
destroy all

* low band, ph2, Y at VSTART
let uv = 1e6
noise v(out, xc.y) vbez dec 10 10 200k 1
let uv = 1e6*onoise_total
echo "onoise_lowf_out_minus_y_uv = $&uv"
echo "noise case lowf_out_minus_y"
print all
destroy all

* ph2, Y at VSTART - 0.3 V
alter vtie dc = $tie_lo
op
let y_lo_v = v(xc.y)
let out_lo_v = v(out)
echo "y_lo_v = $&y_lo_v"
echo "out_lo_v = $&out_lo_v"
destroy all
let uv = 1e6
noise v(out, xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_out_minus_y_lo_uv = $&uv"
set oy_lo = "$&uv"
echo "noise case ph2_lo_out_minus_y"
print all
destroy all
let uv = 1e6
noise v(xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_y_lo_uv = $&uv"
set yy_lo = "$&uv"
echo "noise case ph2_lo_y"
print all
destroy all

* hold, Y at VSTART - 0.3 V
alter vph1 dc = $vdd_now
alter vph1b dc = 0
alter vph2 dc = 0
alter vph2b dc = $vdd_now
let uv = 1e6
noise v(out, xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_out_minus_y_lo_uv = $&uv"
echo "noise case hold_lo_out_minus_y"
print all
destroy all
let uv = 1e6
noise v(xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_y_lo_uv = $&uv"
echo "noise case hold_lo_y"
print all
destroy all
let uv = 1e6
noise v(out) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_out_lo_uv = $&uv"
echo "noise case hold_lo_out"
print all
destroy all

* hold, Y at VSTART
alter vtie dc = $tie_hi
let uv = 1e6
noise v(out, xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_out_minus_y_hi_uv = $&uv"
echo "noise case hold_hi_out_minus_y"
print all
destroy all
let uv = 1e6
noise v(xc.y) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_y_hi_uv = $&uv"
echo "noise case hold_hi_y"
print all
destroy all
let uv = 1e6
noise v(out) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_hold_out_hi_uv = $&uv"
echo "noise case hold_hi_out"
print all
destroy all

* ph2 figures, the larger of the two Y levels
let oy = $oy_hi
let oy_lo = $oy_lo
if oy_lo > oy
  let oy = oy_lo
end
echo "onoise_out_minus_y_uv = $&oy"
let yy = $yy_hi
let yy_lo = $yy_lo
if yy_lo > yy
  let yy = yy_lo
end
echo "onoise_y_uv = $&yy"
.endc
.end
