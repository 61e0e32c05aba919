* readout: block bench of the column mux and the output buffer (Ebetrace).
* The sign-off command places the kit header and the cells before this deck.
*
* Figures:
*   gain               chord of AOUT over IN0 and IN1 (DC finals)
*   gain_min           smallest slope between inputs adjacent in value
*   settle_err_mv      worst |AOUT at SAMPLE's fall - final| over the 8 slots
*   i_buf_ua           average outbuf current over the 8 slots
*   i_mux_ua           average colmux current over the 8 slots
*   i_mux_idle_na      colmux current over the last 300 ns of slot 7
*   bbm_ns             smallest time from the old NG falling to the new PG
*                      falling, both at vdd/2 (> 0 means break before make)
*   cin_buf_ff         outbuf input capacitance at VSTART - 0.28 V, 10 kHz
*   vin_lin_min_v      lowest IN from which the slope stays >= 0.95 up to vdd - 0.2 V
*   lin_margin_mv      (VSTART - 0.56 V) - vin_lin_min_v
*   ron_mux_max_kohm   worst R_on of one mux TG over the signal range
* A failed measurement prints 1e6 for a maximum and -1e6 for a minimum.

.include $ROOT/benches/vstart.inc
.option num_threads=1

* supplies, one per block for its own current
VDDB vdda_b 0 {vdd}
VDDM vdda_m 0 {vdd}
VDDR vdda_r 0 {vdd}
VDDI vdda_i 0 {vdd}

* bias
IBIAS vdda_i ibias 1u
XBIAS vdda_i 0 ibias vbn bias

* cell outputs, 100 kohm and 50 fF each as at a cell's OUT
* The inputs span VSTART - 0.56 V to VSTART + 0.03 V, ordered for full steps
* up and down in the first slots. Slot 7 ends on the pre-slot's input, so the
* 1 pF load's net charge over the slots is zero and i_buf_ua is the buffer's
* own current.
V0 s0 0 {vstart+0.00}
V1 s1 0 {vstart-0.56}
V2 s2 0 {vstart+0.03}
V3 s3 0 {vstart-0.42}
V4 s4 0 {vstart-0.14}
V5 s5 0 {vstart-0.28}
V6 s6 0 {vstart-0.49}
V7 s7 0 {vstart-0.56}
R0 s0 in0 100k
R1 s1 in1 100k
R2 s2 in2 100k
R3 s3 in3 100k
R4 s4 in4 100k
R5 s5 in5 100k
R6 s6 in6 100k
R7 s7 in7 100k
C0 in0 0 50f
C1 in1 0 50f
C2 in2 0 50f
C3 in3 0 50f
C4 in4 0 50f
C5 in5 0 50f
C6 in6 0 50f
C7 in7 0 50f

* SEL = 7 before the first slot, then SEL = k from (k + 1) x 500 ns + 2 ns
* AOUT is read 250 ns after each clock edge, where SAMPLE would fall. The
* offsets VOk are 0 in the transient and set by alter for the finals.
VL0 l0 0 pwl(0 1 502n 1 503n 0 1002n 0 1003n 1 1502n 1 1503n 0 2002n 0 2003n 1
+ 2502n 1 2503n 0 3002n 0 3003n 1 3502n 1 3503n 0 4002n 0 4003n 1)
VL1 l1 0 pwl(0 1 502n 1 503n 0 1502n 0 1503n 1 2502n 1 2503n 0 3502n 0 3503n 1)
VL2 l2 0 pwl(0 1 502n 1 503n 0 2502n 0 2503n 1)
VO0 o0 0 dc 0
VO1 o1 0 dc 0
VO2 o2 0 dc 0
BS0 sel0 0 V=vdd*(v(l0)+v(o0))
BS1 sel1 0 V=vdd*(v(l1)+v(o1))
BS2 sel2 0 V=vdd*(v(l2)+v(o2))

* readout path
XMUX vdda_m 0 in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 vdda_m mout colmux
XBUF vdda_b 0 vbn mout aout outbuf
CADC aout 0 1p

* second mux for R_on, channel 0 with OUT 1 mV above IN0
VR r 0 {vstart}
ER rx 0 r 0 1
VRD rout rx dc 1m
XMUXR vdda_r 0 r r r r r r r r 0 0 0 vdda_r rout colmux

* second buffer for input capacitance and DC transfer
VDDC vdda_c 0 {vdd}
VC cin 0 dc {vstart-0.28} ac 1
XBUFC vdda_c 0 vbn cin cout outbuf
CADCC cout 0 1p

.control
set num_threads=1
save v(aout) v(vdda_m) i(vddb) i(vddm) i(vrd) i(vc) v(r) v(cin) v(cout) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(xmux.ng0) v(xmux.ng1) v(xmux.ng2) v(xmux.ng3) v(xmux.ng4) v(xmux.ng5) v(xmux.ng6) v(xmux.ng7)
+ v(xmux.pg0) v(xmux.pg1) v(xmux.pg2) v(xmux.pg3) v(xmux.pg4) v(xmux.pg5) v(xmux.pg6) v(xmux.pg7)
tran 0.2n 4.5u
* a transient that stops early leaves partial averages
let tok = 0
if time[length(time) - 1] > 4.4999u
  let tok = 1
end
set s_tok = $&tok

* AOUT at each SAMPLE fall
let a0 = 1e6
meas tran a0 find v(aout) at=750n
let a1 = 1e6
meas tran a1 find v(aout) at=1250n
let a2 = 1e6
meas tran a2 find v(aout) at=1750n
let a3 = 1e6
meas tran a3 find v(aout) at=2250n
let a4 = 1e6
meas tran a4 find v(aout) at=2750n
let a5 = 1e6
meas tran a5 find v(aout) at=3250n
let a6 = 1e6
meas tran a6 find v(aout) at=3750n
let a7 = 1e6
meas tran a7 find v(aout) at=4250n
compose a values $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7
set s_a = ( $&a )

* supply currents over the 8 slots
let ib = 1
meas tran ib avg i(vddb) from=500n to=4500n
let im = 1
meas tran im avg i(vddm) from=500n to=4500n
let iq = 1
meas tran iq avg i(vddm) from=4200n to=4500n
set s_ib = $&ib
set s_im = $&im
set s_iq = $&iq

* break before make at each SEL change
let vh = v(vdda_m)[0] / 2
let vtop = v(vdda_m)[0] - 0.2
set s_vtop = $&vtop
let b = vector(8)
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng7)=vh fall=1 td=500n
meas tran ton when v(xmux.pg0)=vh fall=1 td=500n
let b[0] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng0)=vh fall=1 td=1000n
meas tran ton when v(xmux.pg1)=vh fall=1 td=1000n
let b[1] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng1)=vh fall=1 td=1500n
meas tran ton when v(xmux.pg2)=vh fall=1 td=1500n
let b[2] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng2)=vh fall=1 td=2000n
meas tran ton when v(xmux.pg3)=vh fall=1 td=2000n
let b[3] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng3)=vh fall=1 td=2500n
meas tran ton when v(xmux.pg4)=vh fall=1 td=2500n
let b[4] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng4)=vh fall=1 td=3000n
meas tran ton when v(xmux.pg5)=vh fall=1 td=3000n
let b[5] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng5)=vh fall=1 td=3500n
meas tran ton when v(xmux.pg6)=vh fall=1 td=3500n
let b[6] = ton - toff
let toff = -1
let ton = 1
meas tran toff when v(xmux.ng6)=vh fall=1 td=4000n
meas tran ton when v(xmux.pg7)=vh fall=1 td=4000n
let b[7] = ton - toff
* a failed crossing leaves ton - toff near 2 s
let bbm = 1e9 * vecmin(b)
if vecmax(abs(b)) > 500n
  let bbm = -1e6
end
set s_bbm = $&bbm

* finals, operating point with SEL = k held
* An op that fails makes no new plot, and its final stays 1e6.
alter vo0 dc = -1
alter vo1 dc = -1
alter vo2 dc = -1
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in0)
end
set f0 = $&t
set v0 = $&u
alter vo0 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in1)
end
set f1 = $&t
set v1 = $&u
alter vo0 dc = -1
alter vo1 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in2)
end
set f2 = $&t
set v2 = $&u
alter vo0 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in3)
end
set f3 = $&t
set v3 = $&u
alter vo0 dc = -1
alter vo1 dc = -1
alter vo2 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in4)
end
set f4 = $&t
set v4 = $&u
alter vo0 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in5)
end
set f5 = $&t
set v5 = $&u
alter vo0 dc = -1
alter vo1 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in6)
end
set f6 = $&t
set v6 = $&u
alter vo0 dc = 0
set pp = $curplot
op
strcmp r $curplot $pp
let t = 1e6
let u = 1e6
if $r <> 0
  let t = v(aout)
  let u = v(in7)
end
set f7 = $&t
set v7 = $&u

* TG on-resistance from IN1 to IN2
set pp = $curplot
dc vr $v1 $v2 0.01
strcmp r $curplot $pp
let ronmax = 1e6
if $r <> 0
  let ron = abs(1m / i(vrd))
  let ronmax = vecmax(ron) / 1000
end
set s_ron = $&ronmax

* buffer input capacitance
set pp = $curplot
ac lin 1 10k 10k
strcmp r $curplot $pp
let cinb = 1e6
if $r <> 0
  let cinb = 1e15 * abs(imag(i(vc))) / (2 * pi * 10k)
end
set s_cin = $&cinb

* buffer DC transfer
set pp = $curplot
dc vc 0.4 $s_vtop 0.005
strcmp r $curplot $pp
let vlin = 1e6
if $r <> 0
  let g = deriv(v(cout))
  let vs = v(cin)
  let j = length(g) - 1
  let vlin = vs[j]
  let stop = 0
  while j > 0
    if stop = 0
      if g[j - 1] >= 0.95
        let vlin = vs[j - 1]
      else
        let stop = 1
      end
    end
    let j = j - 1
  end
end
set s_vlin = $&vlin

* figures, from the strings kept above
compose f values $f0 $f1 $f2 $f3 $f4 $f5 $f6 $f7
compose vi values $v0 $v1 $v2 $v3 $v4 $v5 $v6 $v7
compose a values $s_a
let err = 1000 * abs(a - f)
let settle = vecmax(err)
let gain = (f[0] - f[1]) / (vi[0] - vi[1])
* inputs in rising order: IN1 (= IN7) IN6 IN3 IN5 IN4 IN0 IN2
compose lo values 1 6 3 5 4 0
compose hi values 6 3 5 4 0 2
let sl = vector(6)
let j = 0
while j < 6
  let sl[j] = (f[hi[j]] - f[lo[j]]) / (vi[hi[j]] - vi[lo[j]])
  let j = j + 1
end
let gmin = vecmin(sl)
let ibuf = -1e6 * $s_ib
let imux = -1e6 * $s_im
if ibuf <= 0
  let ibuf = 1e6
end
if imux <= 0
  let imux = 1e6
end
let iidle = -1e9 * $s_iq
* a standby current near 0 may read slightly negative, so only a failed
* measurement (iq = 1 A) is flagged
if iidle < -1e5
  let iidle = 1e6
end
let bbmns = $s_bbm
if vecmax(f) > 1e5
  let gain = -1e6
  let gmin = -1e6
  let settle = 1e6
end
if $s_tok = 0
  let settle = 1e6
  let ibuf = 1e6
  let imux = 1e6
  let iidle = 1e6
  let bbmns = -1e6
end
let ronmax = $s_ron
let cinbuf = $s_cin
let vlinmin = $s_vlin
let linmargin = 1000 * (vi[1] - vlinmin)
if vlinmin > 1e5
  let linmargin = -1e6
end

echo "gain = $&gain"
echo "gain_min = $&gmin"
echo "settle_err_mv = $&settle"
echo "i_buf_ua = $&ibuf"
echo "i_mux_ua = $&imux"
echo "i_mux_idle_na = $&iidle"
echo "bbm_ns = $&bbmns"
echo "ron_mux_max_kohm = $&ronmax"
echo "cin_buf_ff = $&cinbuf"
echo "vin_lin_min_v = $&vlinmin"
echo "lin_margin_mv = $&linmargin"
echo "info: inputs V: $&vi"
echo "info: finals AOUT V: $&f"
echo "info: AOUT at SAMPLE's fall V: $&a"
echo "info: slot |AOUT - final| mV: $&err"
echo "info: local slopes: $&sl"
.endc
.end
