Ebetrace cell noise in PH2 and hold, Y floating
* The kit models and the cells (bias, ota, sensor_cell) are put before this
* deck by the script that runs it; the deck holds neither.
* Gate levels are static: PH2 (S2 closed, S1 and SR open), then hold (S1
* closed, S2 and SR open), each with CHOP high (c1) and low (c0). Y is tied
* through 1 Gohm to VSTART (hi) or VSTART - 0.3 V (lo).
* Figures in uV rms, 200 kHz to 3 GHz, named onoise_CASE_uv with CASE =
* STATE_LEVEL_PROBE_CHOP (ph2 or hold, hi or lo, out_minus_y, y or out, c1 or
* c0). lowf_out_minus_y_CHOP covers 10 Hz to 200 kHz in PH2 at VSTART. Each
* run lists every device's share after a line "noise case CASE". A run that
* fails prints 1e6.
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias

* gate levels, PH2 and CHOP high to start
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VRST rsti 0 0
VRSTB rstib 0 {vdd}
VCHOP chop 0 {vdd}
VCHOPB chopb 0 0

XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out sensor_cell

* Y is no port of the cell, so the tie names it by its flattened path.
RTIE xc.y ytie 1G
VTIE ytie 0 {vstart}

* loads of the cell bench; the drawn cell brings its plate and OUT wiring
CSH plate out {80f - cdrawn}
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
destroy all

foreach ch 1 0
  let level = $ch * $vdd_now
  let level_b = (1 - $ch) * $vdd_now
  set chop_v = "$&level"
  set chopb_v = "$&level_b"
  destroy all
  alter vchop dc = $chop_v
  alter vchopb dc = $chopb_v

* ph2, Y at VSTART
  alter vph1 dc = 0
  alter vph1b dc = $vdd_now
  alter vph2 dc = $vdd_now
  alter vph2b dc = 0
  alter vtie dc = $tie_hi
  op
  let y_v = v(xc.y)
  let out_v = v(out)
  echo "y_hi_v_c$ch = $&y_v"
  echo "out_hi_v_c$ch = $&out_v"
  destroy all
  let uv = 1e6
  noise v(out, xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_hi_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case ph2_hi_out_minus_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_hi_y_c{$ch}_uv = $&uv"
  echo "noise case ph2_hi_y_c$ch"
  print all
  destroy all

* low band, ph2, Y at VSTART
  let uv = 1e6
  noise v(out, xc.y) vbez dec 10 10 200k 1
  let uv = 1e6*onoise_total
  echo "onoise_lowf_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case lowf_out_minus_y_c$ch"
  print all
  destroy all

* ph2, Y at VSTART - 0.3 V
  alter vtie dc = $tie_lo
  op
  let y_v = v(xc.y)
  let out_v = v(out)
  echo "y_lo_v_c$ch = $&y_v"
  echo "out_lo_v_c$ch = $&out_v"
  destroy all
  let uv = 1e6
  noise v(out, xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_lo_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case ph2_lo_out_minus_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_lo_y_c{$ch}_uv = $&uv"
  echo "noise case ph2_lo_y_c$ch"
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
  echo "onoise_hold_lo_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case hold_lo_out_minus_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_lo_y_c{$ch}_uv = $&uv"
  echo "noise case hold_lo_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(out) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_lo_out_c{$ch}_uv = $&uv"
  echo "noise case hold_lo_out_c$ch"
  print all
  destroy all

* hold, Y at VSTART
  alter vtie dc = $tie_hi
  let uv = 1e6
  noise v(out, xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_hi_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case hold_hi_out_minus_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(xc.y) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_hi_y_c{$ch}_uv = $&uv"
  echo "noise case hold_hi_y_c$ch"
  print all
  destroy all
  let uv = 1e6
  noise v(out) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_hi_out_c{$ch}_uv = $&uv"
  echo "noise case hold_hi_out_c$ch"
  print all
  destroy all
end
.endc
.end
