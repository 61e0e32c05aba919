* Ebetrace block bench: clkgen and bezel_drv over one n = 8 frame.
* The sign-off command places the kit header and the cells before this deck.
*
* Figures:
*   nonoverlap_ns            smallest gap from one phase's off edge (later of PH
*                            fall and PHB rise) to the other's on edge
*   ph_skew_ns               largest |PH - PHB| at vdd/2
*   bezel_fall_margin_ns     BEZEL falling through 90 % after PH1B rises
*   bezel_rise_after_ph1_ns  BEZEL rising through 10 % after PH1 rises
*   bezel_edge_ns            worst 10-90 % edge of BEZEL
*   i_clkgen_ua, i_bezel_ua  frame averages of I(VDDA) and I(VDDB)
*   ph2_pulses               PH2 rising edges (9, the reset PH2 and 8 transfers)
*   ph2_glitch               windows of PH1 held (first reset cycle, hold and
*                            second reset) in which PH2 rose above 10 % or PH1
*                            fell below 90 % of vdd (0)
*   ph2_hold_max_v, ph1_hold_min_v  the extremes in those windows
*   sr_after_s2_ns           in the reset PH2, SR's first opening edge (RSTI
*                            falling or RSTIB rising) after S2's closing edge
*                            (the later of PH2 rising and PH2B falling)
*   sr_before_ph2_fall_ns    SR fully open (the later of RSTI falling through
*                            10 % and RSTIB rising through 90 % of vdd) to
*                            PH2's end (the earlier of PH2 falling and PH2B
*                            rising)
*   chop_clear_margin_ns     SR open, which releases CHOP's clear, to the PH1
*                            rise that starts transfer 1
*   sr_reclose               1 if RSTI rose above 10 % or RSTIB fell below
*                            90 % of vdd between SR's opening and the second reset
*   chop_edges               CHOP crossings of vdd/2 (8, at the starts of
*                            transfers 1..8)
*   chop_edge_ns             smallest delay from a PH2 fall to the next CHOP edge
*   chop_still_max_mv        largest CHOPB level in the resets and the hold,
*                            where CHOP rests high
*   chop_hold_clear_ns       CHOP's clear (xcg.clb rising) before the PH1 rise
*                            that starts the hold
* A failed measurement prints a failing value.

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSSA vssa 0 0
Vhalf half 0 {vdd/2}
Vp90 p90 0 {0.9*vdd}
Vp10 p10 0 {0.1*vdd}

* CLK, RST and EN through kit inverters on their own supply
* 2 cycles of reset with EN high in the second, 8 transfers, 8 cycles of
* hold, then reset again. RST and EN change 1.5 ns after CLK rises, as from
* the controller.
.include $ROOT/benches/line_driver.inc
VDRV vdrv 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 10n 1n 1n 249n 500n)
VRST rst_source 0 PWL(0 {vdd} 1011.5n {vdd} 1012.5n 0 9011.5n 0 9012.5n {vdd})
VEN en_source 0 PWL(0 0 511.5n 0 512.5n {vdd} 5011.5n {vdd} 5012.5n 0)
XDCLK vdrv 0 clk_source clk line_driver
XDRST vdrv 0 rst_source rst line_driver
XDEN vdrv 0 en_source en line_driver

XCG vdda vssa clk en rst ph1 ph1b ph2 ph2b rsti rstib chop chopb clkgen
XBZ vddb vssa ph1 bezel bezel_drv

* clock lines, 40 fF of wire and 8 switch gates (32 fF) each
CW1 ph1 0 40f
CG1 ph1 0 32f
CW2 ph1b 0 40f
CG2 ph1b 0 32f
CW3 ph2 0 40f
CG3 ph2 0 32f
CW4 ph2b 0 40f
CG4 ph2b 0 32f
CW5 rsti 0 40f
CG5 rsti 0 32f
CW6 rstib 0 40f
CG6 rstib 0 32f
CW7 chop 0 40f
CG7 chop 0 32f
CW8 chopb 0 40f
CG8 chopb 0 32f

* bezel ring and fingers, the plates as AC ground
CBZ bezel 0 10p
RF0 bezel f0 1meg
CF0 f0 0 0.2f
RF1 bezel f1 1meg
CF1 f1 0 0.5f
RF2 bezel f2 1meg
CF2 f2 0 1.0f
RF3 bezel f3 1meg
CF3 f3 0 1.5f
RF4 bezel f4 1meg
CF4 f4 0 0.2f
RF5 bezel f5 1meg
CF5 f5 0 0.5f
RF6 bezel f6 1meg
CF6 f6 0 1.0f
RF7 bezel f7 1meg
CF7 f7 0 1.5f

.option num_threads=1

.control
set num_threads=1
save v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(rsti) v(rstib) v(chop) v(chopb) v(bezel) v(xcg.clb) v(half) v(p90) v(p10) i(vdda) i(vddb)
tran 0.05n 10010n 0 0.5n
let vdd = 2*v(half)[0]

* non-overlap, skew and bezel timing over the reset PH2 and the 8 transfers
let nov = 1e6
let skew = 0
let bmarg = 1e6
let brise = 1e6
let bedge = 0
let bad = 0
foreach k 1 2 3 4 5 6 7 8 9
  let t1f = -1
  let t1br = -1
  let t2r = -1
  let t2bf = -1
  let t2f = -1
  let t2br = -1
  let t1r = -1
  let t1bf = -1
  let tzf90 = -1
  let tzf10 = -1
  let tzr10 = -1
  let tzr90 = -1
  meas tran t1f when v(ph1)=v(half) fall=$k
  meas tran t1br when v(ph1b)=v(half) rise=$k
  meas tran t2r when v(ph2)=v(half) rise=$k
  meas tran t2bf when v(ph2b)=v(half) fall=$k
  meas tran t2f when v(ph2)=v(half) fall=$k
  meas tran t2br when v(ph2b)=v(half) rise=$k
  meas tran t1r when v(ph1)=v(half) rise=$k
  meas tran t1bf when v(ph1b)=v(half) fall=$k
  meas tran tzf90 when v(bezel)=v(p90) fall=$k
  meas tran tzf10 when v(bezel)=v(p10) fall=$k
  meas tran tzr10 when v(bezel)=v(p10) rise=$k
  meas tran tzr90 when v(bezel)=v(p90) rise=$k
  if t1f < 0 or t1br < 0 or t2r < 0 or t2bf < 0 or t2f < 0 or t2br < 0
    let bad = bad + 1
  end
  if t1r < 0 or t1bf < 0 or tzf90 < 0 or tzf10 < 0 or tzr10 < 0 or tzr90 < 0
    let bad = bad + 1
  end
  if bad = 0
*   S1 opens, then S2 closes
    let offa = t1f
    if t1br > offa
      let offa = t1br
    end
    let ona = t2r
    if t2bf < ona
      let ona = t2bf
    end
*   S2 opens, then S1 closes
    let offb = t2f
    if t2br > offb
      let offb = t2br
    end
    let onb = t1r
    if t1bf < onb
      let onb = t1bf
    end
    let ga = ona - offa
    let gb = onb - offb
    if ga < nov
      let nov = ga
    end
    if gb < nov
      let nov = gb
    end
    let sk = abs(t1f - t1br)
    if sk > skew
      let skew = sk
    end
    let sk = abs(t1r - t1bf)
    if sk > skew
      let skew = sk
    end
    let sk = abs(t2r - t2bf)
    if sk > skew
      let skew = sk
    end
    let sk = abs(t2f - t2br)
    if sk > skew
      let skew = sk
    end
    let m = tzf90 - t1br
    if m < bmarg
      let bmarg = m
    end
    let m = tzr10 - t1r
    if m < brise
      let brise = m
    end
    let m = tzf10 - tzf90
    if m > bedge
      let bedge = m
    end
    let m = tzr90 - tzr10
    if m > bedge
      let bedge = m
    end
  end
end
if bad > 0
  echo "failed measurement groups: $&bad (of 18)"
  let nov = -1e-3
  let skew = 1e-3
  let bmarg = -1e-3
  let brise = -1e-3
  let bedge = 1e-3
end
let nov_ns = nov*1e9
let skew_ns = skew*1e9
let bmarg_ns = bmarg*1e9
let brise_ns = brise*1e9
let bedge_ns = bedge*1e9
echo "nonoverlap_ns = $&nov_ns"
echo "ph_skew_ns = $&skew_ns"
echo "bezel_fall_margin_ns = $&bmarg_ns"
echo "bezel_rise_after_ph1_ns = $&brise_ns"
echo "bezel_edge_ns = $&bedge_ns"

* frame average currents, 18 cycles
let ia = 1
let ib = 1
meas tran ia avg i(vdda) from=10n to=9010n
meas tran ib avg i(vddb) from=10n to=9010n
let i_clkgen_ua = -ia*1e6
let i_bezel_ua = -ib*1e6
if ia > 0
  let i_clkgen_ua = 1e6
end
if ib > 0
  let i_bezel_ua = 1e6
end
echo "i_clkgen_ua = $&i_clkgen_ua"
echo "i_bezel_ua = $&i_bezel_ua"

* PH2 pulse count
let s = v(ph2) gt v(half)
let n = length(s)
let s1 = s[1,n-1]
let s0 = s[0,n-2]
let up = s1 gt s0
let ph2_pulses = mean(up)*length(up)
echo "ph2_pulses = $&ph2_pulses"

* glitch windows, first reset cycle and hold to second reset
let m2a = 1e6
let m2b = 1e6
let m1a = -1e6
let m1b = -1e6
meas tran m2a max v(ph2) from=0 to=740n
meas tran m2b max v(ph2) from=5110n to=10010n
meas tran m1a min v(ph1) from=0 to=740n
meas tran m1b min v(ph1) from=5110n to=10010n
let ph2_glitch = 0
if m2a > 0.1*vdd or m1a < 0.9*vdd
  let ph2_glitch = ph2_glitch + 1
end
if m2b > 0.1*vdd or m1b < 0.9*vdd
  let ph2_glitch = ph2_glitch + 1
end
let ph2_hold_max_v = m2a
if m2b > m2a
  let ph2_hold_max_v = m2b
end
let ph1_hold_min_v = m1a
if m1b < m1a
  let ph1_hold_min_v = m1b
end
echo "ph2_glitch = $&ph2_glitch"
echo "ph2_hold_max_v = $&ph2_hold_max_v"
echo "ph1_hold_min_v = $&ph1_hold_min_v"

* SR release in the reset PH2
* The first PH2 pulse is the reset one, its fall starts transfer 1.
let ts2on = -1
let ts2bon = -1
let ts2off = -1
let ts2boff = -1
let tsri = -1
let tsrib = -1
let tsri10 = -1
let tsrib90 = -1
let tp1 = -1
meas tran ts2on when v(ph2)=v(half) rise=1
meas tran ts2bon when v(ph2b)=v(half) fall=1
meas tran ts2off when v(ph2)=v(half) fall=1
meas tran ts2boff when v(ph2b)=v(half) rise=1
meas tran tsri when v(rsti)=v(half) fall=1
meas tran tsrib when v(rstib)=v(half) rise=1
meas tran tsri10 when v(rsti)=v(p10) fall=1
meas tran tsrib90 when v(rstib)=v(p90) rise=1
if ts2on < 0 or ts2bon < 0 or ts2off < 0 or ts2boff < 0 or tsri < 0 or tsrib < 0 or tsri10 < 0 or tsrib90 < 0
  echo "SR release: a measurement failed"
  let sr_after_s2_ns = -1e6
  let sr_before_ph2_fall_ns = -1e6
  let chop_clear_margin_ns = -1e6
  let sr_reclose = 1
else
  let s2on = ts2on
  if ts2bon > s2on
    let s2on = ts2bon
  end
  let s2off = ts2off
  if ts2boff < s2off
    let s2off = ts2boff
  end
  let srfirst = tsri
  if tsrib < srfirst
    let srfirst = tsrib
  end
  let srlast = tsri
  if tsrib > srlast
    let srlast = tsrib
  end
  meas tran tp1 when v(ph1)=v(half) rise=1 td=$&srlast
  let srfull = tsri10
  if tsrib90 > srfull
    let srfull = tsrib90
  end
  let sr_after_s2_ns = 1e9*(srfirst - s2on)
  let sr_before_ph2_fall_ns = 1e9*(s2off - srfull)
  let chop_clear_margin_ns = 1e9*(tp1 - srlast)
  if tp1 < srlast
    let chop_clear_margin_ns = -1e6
  end
  let t_from = srfull + 5n
  let rmax = 1e6
  let rbmin = -1e6
  meas tran rmax max v(rsti) from=$&t_from to=9005n
  meas tran rbmin min v(rstib) from=$&t_from to=9005n
  let sr_reclose = 0
  if rmax > 0.1*vdd or rbmin < 0.9*vdd
    let sr_reclose = 1
  end
end
echo "sr_after_s2_ns = $&sr_after_s2_ns"
echo "sr_before_ph2_fall_ns = $&sr_before_ph2_fall_ns"
echo "chop_clear_margin_ns = $&chop_clear_margin_ns"
echo "sr_reclose = $&sr_reclose"

* chopper toggle
let c = v(chop) gt v(half)
let nc = length(c)
let cx = abs(c[1,nc-1] - c[0,nc-2])
let chop_edges = mean(cx)*length(cx)
let chop_edge = 1e6
foreach k 1 2 3 4 5 6 7 8
  let tc = -1
  let tp = -1
  meas tran tc when v(chop)=v(half) cross=$k
  meas tran tp when v(ph2)=v(half) fall=$k
  if tc < 0 or tp < 0
    let chop_edge = -1e6
  else
    if tc - tp < chop_edge
      let chop_edge = tc - tp
    end
  end
end
let chop_edge_ns = chop_edge*1e9
let ca = 1e6
let cb = 1e6
meas tran ca max v(chopb) from=0 to=1005n
meas tran cb max v(chopb) from=4700n to=10010n
let chop_still_max_mv = 1e3*ca
if cb > ca
  let chop_still_max_mv = 1e3*cb
end
let tcl = -1
let tph = -1
meas tran tcl when v(xcg.clb)=v(half) rise=1 from=5005n
meas tran tph when v(ph1)=v(half) rise=1 from=5005n
let chop_hold_clear_ns = 1e9*(tph - tcl)
if tcl < 0 or tph < 0
  let chop_hold_clear_ns = -1e6
end
echo "chop_edges = $&chop_edges"
echo "chop_edge_ns = $&chop_edge_ns"
echo "chop_still_max_mv = $&chop_still_max_mv"
echo "chop_hold_clear_ns = $&chop_hold_clear_ns"
.endc
.end
