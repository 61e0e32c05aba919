Ebetrace readout bench, real cells, n = 8, adverse finger order
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/plate.inc

* the row's blocks as in the row top, the mux and the buffer on supplies of their own
XC0 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate0 shield0 sensor_cell
XC1 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate1 shield1 sensor_cell
XC2 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate2 shield2 sensor_cell
XC3 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate3 shield3 sensor_cell
XC4 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate4 shield4 sensor_cell
XC5 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate5 shield5 sensor_cell
XC6 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate6 shield6 sensor_cell
XC7 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate7 shield7 sensor_cell
VDDM vddm 0 {vdd}
VDDO vddo 0 {vdd}
XMUX vddm 0 shield0 shield1 shield2 shield3 shield4 shield5 shield6 shield7
+ sel0 sel1 sel2 men muxout aout colmux
XBUF vddo 0 vbn muxout aout outbuf

* fingers, shields and the ADC capacitor as in the row decks
.param cshield=80f
.param cf0=0.2f cf1=1.5f cf2=0.5f cf3=1.0f cf4=0.2f cf5=1.5f cf6=0.5f cf7=1.0f
RF0 bezel f0 1meg
CF0 f0 plate0 {cf0}
RF1 bezel f1 1meg
CF1 f1 plate1 {cf1}
RF2 bezel f2 1meg
CF2 f2 plate2 {cf2}
RF3 bezel f3 1meg
CF3 f3 plate3 {cf3}
RF4 bezel f4 1meg
CF4 f4 plate4 {cf4}
RF5 bezel f5 1meg
CF5 f5 plate5 {cf5}
RF6 bezel f6 1meg
CF6 f6 plate6 {cf6}
RF7 bezel f7 1meg
CF7 f7 plate7 {cf7}
CS0 plate0 shield0 {cshield - cdrawn}
CS1 plate1 shield1 {cshield - cdrawn}
CS2 plate2 shield2 {cshield - cdrawn}
CS3 plate3 shield3 {cshield - cdrawn}
CS4 plate4 shield4 {cshield - cdrawn}
CS5 plate5 shield5 {cshield - cdrawn}
CS6 plate6 shield6 {cshield - cdrawn}
CS7 plate7 shield7 {cshield - cdrawn}
CADC aout 0 1p

.control
save aout men sel0 sel1 sel2 i(vddm) i(vddo) v(xmux.pre) v(xmux.pre2) v(vddm)
+ v(xmux.ng0) v(xmux.pg0) v(xmux.ng1) v(xmux.pg1) v(xmux.ng2) v(xmux.pg2) v(xmux.ng3) v(xmux.pg3) v(xmux.ng4) v(xmux.pg4) v(xmux.ng5) v(xmux.pg5) v(xmux.ng6) v(xmux.pg6) v(xmux.ng7) v(xmux.pg7)
tran 0.5n 11u 0 1n
let tok = 0
if time[length(time) - 1] > 10.59u
  let tok = 1
end
let vdd = v(vddm)[0]
let vh = vdd / 2

* the eight slots, from MEN's rise to its fall
let tm = 1
let tf = -1
meas tran tm when v(men)=vh rise=1
meas tran tf when v(men)=vh fall=1
set s_tm = $&tm
set s_tf = $&tf
let tf2 = tf + 20n
set s_tf2 = $&tf2

* supply currents, frame averages over the row current's window, the
* preset's recharge of the 1 pF included
let io = 1
let im = 1
meas tran io avg i(vddo) from=0.5u to=10u
meas tran im avg i(vddm) from=0.5u to=10u
let ibuf = -1e6 * io
let imux = -1e6 * im
if ibuf <= 0
  let ibuf = 1e6
end
if imux <= 0
  let imux = 1e6
end

* break before make at each SEL change, in ns: new TG on after the old one is
* off, the preset on after it, and the new TG on after the divider is off
* (PG falling, NG falling, PRE rising, PRE2 falling, all at vdd/2)
let g = vector(21)
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng0)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg1)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[0] = t2 - t1
let g[1] = t3 - t1
let g[2] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng1)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg2)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[3] = t2 - t1
let g[4] = t3 - t1
let g[5] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng2)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg3)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[6] = t2 - t1
let g[7] = t3 - t1
let g[8] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng3)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg4)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[9] = t2 - t1
let g[10] = t3 - t1
let g[11] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng4)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg5)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[12] = t2 - t1
let g[13] = t3 - t1
let g[14] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng5)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg6)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[15] = t2 - t1
let g[16] = t3 - t1
let g[17] = t2 - t4
let t1 = 1
let t2 = -1
let t3 = -1
let t4 = 1
meas tran t1 when v(xmux.ng6)=vh fall=1 td=$s_tm
let t0 = t1 - 1n
set s_t0 = $&t0
meas tran t2 when v(xmux.pg7)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let g[18] = t2 - t1
let g[19] = t3 - t1
let g[20] = t2 - t4
let bbm = 1e9 * vecmin(g)
if vecmax(abs(g)) > 400n
  let bbm = -1e6
end

* MEN's edges: at its rise TG 0 closes after the divider is off, at its fall
* the preset starts after TG 7 is off
let t4 = 1
let t2 = -1
meas tran t2 when v(xmux.pg0)=vh fall=1 td=$s_tm
let t0 = t2 - 20n
set s_t0 = $&t0
meas tran t4 when v(xmux.pre2)=vh fall=1 td=$s_t0
let t1 = 1
let t3 = -1
let t0 = tf - 1n
set s_t0 = $&t0
meas tran t1 when v(xmux.ng7)=vh fall=1 td=$s_t0
meas tran t3 when v(xmux.pre)=vh rise=1 td=$s_t0
let bbmmen = 1e9 * min(t2 - t4, t3 - t1)
if max(abs(t2 - t4), abs(t3 - t1)) > 400n
  let bbmmen = -1e6
end

* while MEN is low, every TG's drive from off: NG above 0, PG below vdd
let drive = vector(8)
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng0) from=600n to=$s_tm
meas tran na max v(xmux.ng0) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg0) from=600n to=$s_tm
meas tran pa min v(xmux.pg0) from=$s_tf2 to=10.5u
let drive[0] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng1) from=600n to=$s_tm
meas tran na max v(xmux.ng1) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg1) from=600n to=$s_tm
meas tran pa min v(xmux.pg1) from=$s_tf2 to=10.5u
let drive[1] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng2) from=600n to=$s_tm
meas tran na max v(xmux.ng2) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg2) from=600n to=$s_tm
meas tran pa min v(xmux.pg2) from=$s_tf2 to=10.5u
let drive[2] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng3) from=600n to=$s_tm
meas tran na max v(xmux.ng3) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg3) from=600n to=$s_tm
meas tran pa min v(xmux.pg3) from=$s_tf2 to=10.5u
let drive[3] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng4) from=600n to=$s_tm
meas tran na max v(xmux.ng4) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg4) from=600n to=$s_tm
meas tran pa min v(xmux.pg4) from=$s_tf2 to=10.5u
let drive[4] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng5) from=600n to=$s_tm
meas tran na max v(xmux.ng5) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg5) from=600n to=$s_tm
meas tran pa min v(xmux.pg5) from=$s_tf2 to=10.5u
let drive[5] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng6) from=600n to=$s_tm
meas tran na max v(xmux.ng6) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg6) from=600n to=$s_tm
meas tran pa min v(xmux.pg6) from=$s_tf2 to=10.5u
let drive[6] = max(max(nb, na), vdd - min(pb, pa))
let nb = 1e6
let na = 1e6
let pb = -1e6
let pa = -1e6
meas tran nb max v(xmux.ng7) from=600n to=$s_tm
meas tran na max v(xmux.ng7) from=$s_tf2 to=10.5u
meas tran pb min v(xmux.pg7) from=600n to=$s_tm
meas tran pa min v(xmux.pg7) from=$s_tf2 to=10.5u
let drive[7] = max(max(nb, na), vdd - min(pb, pa))
let offmv = 1000 * vecmax(drive)

if tok = 0
  let ibuf = 1e6
  let imux = 1e6
  let bbm = -1e6
  let bbmmen = -1e6
  let offmv = 1e6
end
echo "i_buf_ua = $&ibuf"
echo "i_mux_ua = $&imux"
echo "bbm_ns = $&bbm"
echo "bbm_men_ns = $&bbmmen"
echo "men_off_drive_mv = $&offmv"
echo "info: gaps at the SEL changes, s: $&g"
.endc
.end
