* ota_pm: loop gain of the cell OTA in the sensor cell (specification,
* "Definitions and bench conditions", phase margin; architecture, §5 Benches).
* The kit models and the cells (bias, ota) are put before this deck by the
* sign-off command; this deck includes neither.
*
* Loop broken at the OTA output, by Tian's method (two AC runs: a series
* voltage injection Vi between the OTA output node o and the cell's OUT net x,
* then a shunt current injection Ii into x; T = -1/(1 - 1/(2(Iv*Vi' - Vv*Ii')
* + Vv + Ii')), exact for a bilateral break). Both the feedback to INN and the
* path from OUT through C_shield and the plate to INP (via S2) are inside the
* loop, since INN and C_shield hang on x.
*
* The cell around the OTA is rebuilt here with the sensor cell's own devices,
* because the cell ties INN and OUT inside itself: C_S (cap_mim_m3_1 w = l =
* 2.45), S1, S2 and SR as real TGs with DC gate levels (sizes equal to
* sensor_cell; keep them equal). C_shield 100 fF, plate load 15 fF, OUT wire
* load 50 fF, finger 1 Mohm + 1 fF to the (still) bezel. Y is tied through
* 1 Gohm to VSTART or VSTART - 0.56 V (design review R12).
* Four cases: plate on OUT (S1 closed) and plate on Y (S2 closed), each at
* both ends of the Y range; each case has its own bias unit so that the
* injections do not meet in VBN. Figures: pm_deg (minimum of the four),
* gain_db (minimum DC loop gain), per case pm and gain, OUT at both Y values.
* A failed measurement prints pm_deg = -1e6 (or gain_db = -1e6).
.option num_threads=1
* VSTART rule from sizing/follower_range.py (VSTART = 0.65 V + 0.41 vdd)
.param vstart={0.65+0.41*vdd}
VDD vdda 0 {vdd}
VYH vyh 0 {vstart}
VYL vyl 0 {vstart-0.56}
VON von 0 {vdd}
VOFF voff 0 0
* ---- case s1hi: plate on OUT (S1 closed), Y tied to VSTART
IB_s1hi vdda ib_s1hi 1u
XB_s1hi vdda 0 ib_s1hi vbn_s1hi bias
XO_s1hi vdda 0 vbn_s1hi y_s1hi x_s1hi o_s1hi ota
Vi_s1hi x_s1hi o_s1hi dc 0 ac 0
Ii_s1hi 0 x_s1hi dc 0 ac 0
XCS_s1hi y_s1hi 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XS1N_s1hi p_s1hi von x_s1hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P_s1hi p_s1hi voff x_s1hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N_s1hi p_s1hi voff y_s1hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P_s1hi p_s1hi von y_s1hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRN_s1hi y_s1hi voff vyh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP_s1hi y_s1hi von vyh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
RTIE_s1hi y_s1hi vyh 1G
CSH_s1hi p_s1hi x_s1hi 100f
CPL_s1hi p_s1hi 0 15f
CW_s1hi x_s1hi 0 50f
RF_s1hi p_s1hi f_s1hi 1meg
CF_s1hi f_s1hi 0 1f
* ---- case s1lo: plate on OUT (S1 closed), Y tied to VSTART - 0.56 V
IB_s1lo vdda ib_s1lo 1u
XB_s1lo vdda 0 ib_s1lo vbn_s1lo bias
XO_s1lo vdda 0 vbn_s1lo y_s1lo x_s1lo o_s1lo ota
Vi_s1lo x_s1lo o_s1lo dc 0 ac 0
Ii_s1lo 0 x_s1lo dc 0 ac 0
XCS_s1lo y_s1lo 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XS1N_s1lo p_s1lo von x_s1lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P_s1lo p_s1lo voff x_s1lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N_s1lo p_s1lo voff y_s1lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P_s1lo p_s1lo von y_s1lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRN_s1lo y_s1lo voff vyl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP_s1lo y_s1lo von vyl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
RTIE_s1lo y_s1lo vyl 1G
CSH_s1lo p_s1lo x_s1lo 100f
CPL_s1lo p_s1lo 0 15f
CW_s1lo x_s1lo 0 50f
RF_s1lo p_s1lo f_s1lo 1meg
CF_s1lo f_s1lo 0 1f
* ---- case s2hi: plate on Y (S2 closed), Y tied to VSTART
IB_s2hi vdda ib_s2hi 1u
XB_s2hi vdda 0 ib_s2hi vbn_s2hi bias
XO_s2hi vdda 0 vbn_s2hi y_s2hi x_s2hi o_s2hi ota
Vi_s2hi x_s2hi o_s2hi dc 0 ac 0
Ii_s2hi 0 x_s2hi dc 0 ac 0
XCS_s2hi y_s2hi 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XS1N_s2hi p_s2hi voff x_s2hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P_s2hi p_s2hi von x_s2hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N_s2hi p_s2hi von y_s2hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P_s2hi p_s2hi voff y_s2hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRN_s2hi y_s2hi voff vyh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP_s2hi y_s2hi von vyh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
RTIE_s2hi y_s2hi vyh 1G
CSH_s2hi p_s2hi x_s2hi 100f
CPL_s2hi p_s2hi 0 15f
CW_s2hi x_s2hi 0 50f
RF_s2hi p_s2hi f_s2hi 1meg
CF_s2hi f_s2hi 0 1f
* ---- case s2lo: plate on Y (S2 closed), Y tied to VSTART - 0.56 V
IB_s2lo vdda ib_s2lo 1u
XB_s2lo vdda 0 ib_s2lo vbn_s2lo bias
XO_s2lo vdda 0 vbn_s2lo y_s2lo x_s2lo o_s2lo ota
Vi_s2lo x_s2lo o_s2lo dc 0 ac 0
Ii_s2lo 0 x_s2lo dc 0 ac 0
XCS_s2lo y_s2lo 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XS1N_s2lo p_s2lo voff x_s2lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P_s2lo p_s2lo von x_s2lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N_s2lo p_s2lo von y_s2lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P_s2lo p_s2lo voff y_s2lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRN_s2lo y_s2lo voff vyl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP_s2lo y_s2lo von vyl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
RTIE_s2lo y_s2lo vyl 1G
CSH_s2lo p_s2lo x_s2lo 100f
CPL_s2lo p_s2lo 0 15f
CW_s2lo x_s2lo 0 50f
RF_s2lo p_s2lo f_s2lo 1meg
CF_s2lo f_s2lo 0 1f
.control
set num_threads=1
op
let out_hi = v(o_s1hi)
let out_lo = v(o_s1lo)
echo "out_hi_v = $&out_hi"
echo "out_lo_v = $&out_lo"
let yhi = v(y_s1hi)
let ylo = v(y_s1lo)
echo "y_hi_v = $&yhi"
echo "y_lo_v = $&ylo"
alter vi_s1hi acmag = 1
alter ii_s1hi acmag = 0
alter vi_s1lo acmag = 1
alter ii_s1lo acmag = 0
alter vi_s2hi acmag = 1
alter ii_s2hi acmag = 0
alter vi_s2lo acmag = 1
alter ii_s2lo acmag = 0
ac dec 40 1 10g
let vv_s1hi = v(x_s1hi)
let iv_s1hi = i(vi_s1hi)
let vv_s1lo = v(x_s1lo)
let iv_s1lo = i(vi_s1lo)
let vv_s2hi = v(x_s2hi)
let iv_s2hi = i(vi_s2hi)
let vv_s2lo = v(x_s2lo)
let iv_s2lo = i(vi_s2lo)
alter vi_s1hi acmag = 0
alter ii_s1hi acmag = 1
alter vi_s1lo acmag = 0
alter ii_s1lo acmag = 1
alter vi_s2hi acmag = 0
alter ii_s2hi acmag = 1
alter vi_s2lo acmag = 0
alter ii_s2lo acmag = 1
ac dec 40 1 10g
let pm_deg = 1e6
let gain_db = 1e6
let t_s1hi = -1/(1-1/(2*(ac1.iv_s1hi*v(x_s1hi) - ac1.vv_s1hi*i(vi_s1hi)) + ac1.vv_s1hi + i(vi_s1hi)))
let tdb_s1hi = db(t_s1hi)
let tph_s1hi = 180/pi*cph(t_s1hi)
let g_s1hi = tdb_s1hi[0]
let fc_s1hi = -1
let ph_s1hi = -1e6
meas ac fc_s1hi when tdb_s1hi=0 fall=1
meas ac ph_s1hi find tph_s1hi at=fc_s1hi
let pm_s1hi = 180 + ph_s1hi
if fc_s1hi < 0
  let pm_s1hi = -1e6
end
if pm_s1hi < pm_deg
  let pm_deg = pm_s1hi
end
if g_s1hi < gain_db
  let gain_db = g_s1hi
end
echo "pm_s1hi_deg = $&pm_s1hi"
echo "gain_s1hi_db = $&g_s1hi"
echo "fc_s1hi_hz = $&fc_s1hi"
let t_s1lo = -1/(1-1/(2*(ac1.iv_s1lo*v(x_s1lo) - ac1.vv_s1lo*i(vi_s1lo)) + ac1.vv_s1lo + i(vi_s1lo)))
let tdb_s1lo = db(t_s1lo)
let tph_s1lo = 180/pi*cph(t_s1lo)
let g_s1lo = tdb_s1lo[0]
let fc_s1lo = -1
let ph_s1lo = -1e6
meas ac fc_s1lo when tdb_s1lo=0 fall=1
meas ac ph_s1lo find tph_s1lo at=fc_s1lo
let pm_s1lo = 180 + ph_s1lo
if fc_s1lo < 0
  let pm_s1lo = -1e6
end
if pm_s1lo < pm_deg
  let pm_deg = pm_s1lo
end
if g_s1lo < gain_db
  let gain_db = g_s1lo
end
echo "pm_s1lo_deg = $&pm_s1lo"
echo "gain_s1lo_db = $&g_s1lo"
echo "fc_s1lo_hz = $&fc_s1lo"
let t_s2hi = -1/(1-1/(2*(ac1.iv_s2hi*v(x_s2hi) - ac1.vv_s2hi*i(vi_s2hi)) + ac1.vv_s2hi + i(vi_s2hi)))
let tdb_s2hi = db(t_s2hi)
let tph_s2hi = 180/pi*cph(t_s2hi)
let g_s2hi = tdb_s2hi[0]
let fc_s2hi = -1
let ph_s2hi = -1e6
meas ac fc_s2hi when tdb_s2hi=0 fall=1
meas ac ph_s2hi find tph_s2hi at=fc_s2hi
let pm_s2hi = 180 + ph_s2hi
if fc_s2hi < 0
  let pm_s2hi = -1e6
end
if pm_s2hi < pm_deg
  let pm_deg = pm_s2hi
end
if g_s2hi < gain_db
  let gain_db = g_s2hi
end
echo "pm_s2hi_deg = $&pm_s2hi"
echo "gain_s2hi_db = $&g_s2hi"
echo "fc_s2hi_hz = $&fc_s2hi"
let t_s2lo = -1/(1-1/(2*(ac1.iv_s2lo*v(x_s2lo) - ac1.vv_s2lo*i(vi_s2lo)) + ac1.vv_s2lo + i(vi_s2lo)))
let tdb_s2lo = db(t_s2lo)
let tph_s2lo = 180/pi*cph(t_s2lo)
let g_s2lo = tdb_s2lo[0]
let fc_s2lo = -1
let ph_s2lo = -1e6
meas ac fc_s2lo when tdb_s2lo=0 fall=1
meas ac ph_s2lo find tph_s2lo at=fc_s2lo
let pm_s2lo = 180 + ph_s2lo
if fc_s2lo < 0
  let pm_s2lo = -1e6
end
if pm_s2lo < pm_deg
  let pm_deg = pm_s2lo
end
if g_s2lo < gain_db
  let gain_db = g_s2lo
end
echo "pm_s2lo_deg = $&pm_s2lo"
echo "gain_s2lo_db = $&g_s2lo"
echo "fc_s2lo_hz = $&fc_s2lo"
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
.endc
.end
