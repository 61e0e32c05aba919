Ebetrace cell noise: the charge through S2 and S1 before each opens
* The kit models and the cells (bias, sensor_cell and its probe copy, outbuf)
* are put before this deck by the script that runs it; the deck holds neither.
* Gate levels are static: PH2 (S2 closed, S1 and SR open), then hold (S1
* closed, S2 and SR open), each with CHOP high (c1) and low (c0). Y is tied
* through 1 Gohm to VSTART (hi) or VSTART - 0.3 V (lo). VBN carries the row's
* eight tails and the output buffer's sink filter.
* The charge through S2 (Y's side) in PH2 and through S1 (the plate's side) in
* hold is the voltage of a 1 pF integrator, 200 kHz to 3 GHz, in uV rms on
* 1 pF: onoise_ph2_LEVEL_qs2_CHOP_uv and onoise_hold_LEVEL_qs1_CHOP_uv.
* lowf_out_minus_y_CHOP is OUT - Y from 10 Hz to 200 kHz in PH2 at VSTART.
* Each run lists every device's share after a line "noise case CASE". A run
* that fails prints 1e6.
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

XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out y sry s2y s1p sensor_cell_probe
VQSR y sry 0

* charge through S2 and S1, each into a 1 pF integrator whose 1 Tohm keeps
* its DC level and puts its corner near 0.2 Hz
VQS2 y s2y 0
FQS2 0 qs2 VQS2 1
CQS2 qs2 0 1p
RQS2 qs2 0 1T
VQS1 plate s1p 0
FQS1 0 qs1 VQS1 1
CQS1 qs1 0 1p
RQS1 qs1 0 1T

RTIE y ytie 1G
VTIE ytie 0 {vstart}

* loads of the cell bench; the drawn cell brings its plate and OUT wiring
CSH plate out {80f - cdrawn}
RF bezel finger 1meg
CF finger plate 1f
* .noise needs an input source with an AC value; the input-referred figures are not used
VBEZ bezel 0 dc 0 ac 1

.include $ROOT/benches/model_vbn_load.inc
XO vdda 0 vbn vstart aoutl outbuf
CADC aoutl 0 1p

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
  alter vph1 dc = 0
  alter vph1b dc = $vdd_now
  alter vph2 dc = $vdd_now
  alter vph2b dc = 0

* ph2, Y at VSTART
  alter vph1 dc = 0
  alter vph1b dc = $vdd_now
  alter vph2 dc = $vdd_now
  alter vph2b dc = 0
  alter vtie dc = $tie_hi
  op
  let y_v = v(y)
  let out_v = v(out)
  echo "y_hi_v_c$ch = $&y_v"
  echo "out_hi_v_c$ch = $&out_v"
  destroy all
  let uv = 1e6
  noise v(qs2) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_hi_qs2_c{$ch}_uv = $&uv"
  echo "noise case ph2_hi_qs2_c$ch"
  print all
  destroy all

* low band, ph2, Y at VSTART
  let uv = 1e6
  noise v(out, y) vbez dec 10 10 200k 1
  let uv = 1e6*onoise_total
  echo "onoise_lowf_out_minus_y_c{$ch}_uv = $&uv"
  echo "noise case lowf_out_minus_y_c$ch"
  print all
  destroy all

* hold, Y at VSTART
  alter vph1 dc = $vdd_now
  alter vph1b dc = 0
  alter vph2 dc = 0
  alter vph2b dc = $vdd_now
  let uv = 1e6
  noise v(qs1) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_hi_qs1_c{$ch}_uv = $&uv"
  echo "noise case hold_hi_qs1_c$ch"
  print all
  destroy all

* ph2, Y at VSTART - 0.3 V
  alter vph1 dc = 0
  alter vph1b dc = $vdd_now
  alter vph2 dc = $vdd_now
  alter vph2b dc = 0
  alter vtie dc = $tie_lo
  op
  let y_v = v(y)
  let out_v = v(out)
  echo "y_lo_v_c$ch = $&y_v"
  echo "out_lo_v_c$ch = $&out_v"
  destroy all
  let uv = 1e6
  noise v(qs2) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_ph2_lo_qs2_c{$ch}_uv = $&uv"
  echo "noise case ph2_lo_qs2_c$ch"
  print all
  destroy all

* hold, Y at VSTART - 0.3 V
  alter vph1 dc = $vdd_now
  alter vph1b dc = 0
  alter vph2 dc = 0
  alter vph2b dc = $vdd_now
  let uv = 1e6
  noise v(qs1) vbez dec 20 200k 3G 1
  let uv = 1e6*onoise_total
  echo "onoise_hold_lo_qs1_c{$ch}_uv = $&uv"
  echo "noise case hold_lo_qs1_c$ch"
  print all
  destroy all
end
.endc
.end
