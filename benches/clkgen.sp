* Ebetrace block bench: clkgen and bezel_drv over one n = 8 frame.
* (architecture, §2 Operation, §4 Budgets "Timing" and "Current"; design
* review R14, R16.) The sign-off command puts the models and the cells before
* this deck; it holds neither. Parameter vdd comes from the corner header.
*
* Frame: CLK 2 MHz, 50 %, 1 ns edges, first rising edge at 10 ns. RST and EN
* change 1.5 ns after a rising CLK edge (with 1 ns edges), as the controller
* does: 2 cycles RST, 8 cycles EN (8 transfers, 8 PH2 pulses), 8 cycles hold
* (EN low), then RST again for 2 cycles (checks entry into reset). The frame
* average currents use the 18 cycles 10 ns .. 9010 ns.
*
* Loads until the cells are drawn (architecture, §4 Bench loads): each of the
* six clkgen outputs drives 40 fF of wire plus 8 switch gates, estimated at
* 4 fF each (32 fF per line) until sensor_cell exists. BEZEL drives a 10 pF
* ring and eight fingers, 1 Mohm in series with 0.2/0.5/1.0/1.5 fF twice
* (the row bench's set), to ground (the plate is an AC ground here).
*
* Figures (a failed measurement prints a failing value, never an old one):
*   nonoverlap_ns          min over both edges and the 8 transfers; the off
*                          edge is the later of PH fall / PHB rise (vdd/2),
*                          the on edge the earlier of PH rise / PHB fall
*   ph_skew_ns             max |PH - PHB| at vdd/2, both phases, both edges
*   bezel_fall_margin_ns   min (BEZEL falling through 90 % of vdd - PH1B
*                          rising through vdd/2)
*   bezel_rise_after_ph1_ns  min (BEZEL rising through 10 % - PH1 rising
*                          through vdd/2)
*   bezel_edge_ns          worst 10-90 % rise or 90-10 % fall
*   i_clkgen_ua            frame average of I(VDDA) (clkgen only)
*   i_bezel_ua             frame average of I(VDDB) (bezel driver only)
*   ph2_pulses             PH2 rising through vdd/2 over the whole run (8)
*   ph2_glitch             windows (reset, hold, second reset) in which PH2
*                          rose above 10 % of vdd or PH1 fell below 90 % (0)
*   ph2_hold_max_v, ph1_hold_min_v  the extremes in those windows
*   chop_edges             CHOP crossings of vdd/2 over the whole run (8: one
*                          at each PH1 rise after transfers 1..8)
*   chop_edge_ns           min (CHOP edge k - PH2 fall k), k = 1..8
*   chop_still_max_mv      largest CHOP excursion from 0 in the first reset,
*                          the hold and the second reset

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSSA vssa 0 0
Vhalf half 0 {vdd/2}
Vp90 p90 0 {0.9*vdd}
Vp10 p10 0 {0.1*vdd}

* CLK, RST and EN through kit inverters on their own supply, as the chip's
* drivers would deliver them (about 0.3 ns later than the sources)
.include $ROOT/benches/line_driver.inc
VDRV vdrv 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 10n 1n 1n 249n 500n)
VRST rst_source 0 PWL(0 {vdd} 1011.5n {vdd} 1012.5n 0 9011.5n 0 9012.5n {vdd})
VEN en_source 0 PWL(0 0 1011.5n 0 1012.5n {vdd} 5011.5n {vdd} 5012.5n 0)
XDCLK vdrv 0 clk_source clk line_driver
XDRST vdrv 0 rst_source rst line_driver
XDEN vdrv 0 en_source en line_driver

XCG vdda vssa clk en rst ph1 ph1b ph2 ph2b rsti rstib chop chopb clkgen
XBZ vddb vssa ph1 bezel bezel_drv

* clock and reset lines: 40 fF wire + 8 x 4 fF switch gates (estimate)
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

* bezel ring and fingers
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
save v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(rsti) v(rstib) v(chop) v(chopb) v(bezel) v(half) v(p90) v(p10) i(vdda) i(vddb)
tran 0.05n 10010n 0 0.5n
let vdd = 2*v(half)[0]

* ---- non-overlap, skew, bezel timing over the 8 transfers ----
let nov = 1e6
let skew = 0
let bmarg = 1e6
let brise = 1e6
let bedge = 0
let bad = 0
foreach k 1 2 3 4 5 6 7 8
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
*   edge A: S1 opens (later of PH1 fall, PH1B rise), S2 closes (earlier of PH2 rise, PH2B fall)
    let offa = t1f
    if t1br > offa
      let offa = t1br
    end
    let ona = t2r
    if t2bf < ona
      let ona = t2bf
    end
*   edge B: S2 opens, S1 closes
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
  echo "failed measurement groups: $&bad (of 16)"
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

* ---- frame average currents (18 cycles) ----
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

* ---- PH2 pulse count: rising crossings of vdd/2 over the whole run ----
let s = v(ph2) gt v(half)
let n = length(s)
let s1 = s[1,n-1]
let s0 = s[0,n-2]
let up = s1 gt s0
let ph2_pulses = mean(up)*length(up)
echo "ph2_pulses = $&ph2_pulses"

* ---- glitch windows: reset (to 1200 ns), hold and second reset (5110 ns on) ----
let m2a = 1e6
let m2b = 1e6
let m1a = -1e6
let m1b = -1e6
meas tran m2a max v(ph2) from=0 to=1200n
meas tran m2b max v(ph2) from=5110n to=10010n
meas tran m1a min v(ph1) from=0 to=1200n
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

* ---- chopper toggle ----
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
meas tran ca max v(chop) from=0 to=1000n
meas tran cb max v(chop) from=5600n to=10010n
let chop_still_max_mv = 1e3*ca
if cb > ca
  let chop_still_max_mv = 1e3*cb
end
echo "chop_edges = $&chop_edges"
echo "chop_edge_ns = $&chop_edge_ns"
echo "chop_still_max_mv = $&chop_still_max_mv"
.endc
.end
