Ebetrace OTA loop gain in the sensor cell
* Loop broken at the OTA output by Tian's method: a series voltage injection
* Vi between the OTA output o and the cell's OUT net x, then a shunt current
* injection Ii into x, T = -1/(1 - 1/(2(Iv Vi' - Vv Ii') + Vv + Ii')). Both the
* feedback to INN and the path from OUT through C_shield and the plate to INP
* (through S2) are inside the loop, because INN and C_shield hang on x.
* The cell ties INN to OUT inside itself, so loop_case rebuilds it around the
* OTA with the sensor cell's own devices (a test holds the sizes equal). Eight
* cases: plate on OUT (S1) or on Y (S2), Y tied through 1 Gohm to VSTART or
* VSTART - 0.5 V, chopper in either state. Each case has its own bias unit so
* that the injections do not meet in VBN.
* Figures: pm_deg and gain_db, the smallest over the cases, and each case's.
* A failed measurement prints pm_deg = -1e6 (or gain_db = -1e6).
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc
VDD vdda 0 {vdd}

.subckt loop_case VDDA x o s1=1 ylo=0 ch=1
IB VDDA ib 1u
XB VDDA 0 ib vbn bias
XO VDDA 0 vbn y x o chp chn ota
VCHP chp 0 {ch*vdd}
VCHN chn 0 {(1-ch)*vdd}
VS1 g1 0 {s1*vdd}
VS1B g1b 0 {(1-s1)*vdd}
VS2 g2 0 {(1-s1)*vdd}
VS2B g2b 0 {s1*vdd}
VRON ron 0 0
VROFF roff 0 {vdd}
VY yref 0 {vstart - 0.5*ylo}
XCS y 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCM 0 y 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XS1N p g1 x 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P p g1b x VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N p g2 y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P p g2b y VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRN y ron yref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP y roff yref VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
RTIE y yref 1G
* C_shield 100 fF, the drawn cell's plate and OUT wiring as loads to ground,
* a 1 fF finger to the still bezel
CSH p x 100f
CPL p 0 {cplate_gnd}
CW x 0 {cout_wire}
RF p f 1meg
CF f 0 1f
.ends loop_case

Xs1hia vdda x_s1hia o_s1hia loop_case s1=1 ylo=0 ch=1
Vi_s1hia x_s1hia o_s1hia dc 0 ac 0
Ii_s1hia 0 x_s1hia dc 0 ac 0
Xs1hib vdda x_s1hib o_s1hib loop_case s1=1 ylo=0 ch=0
Vi_s1hib x_s1hib o_s1hib dc 0 ac 0
Ii_s1hib 0 x_s1hib dc 0 ac 0
Xs1loa vdda x_s1loa o_s1loa loop_case s1=1 ylo=1 ch=1
Vi_s1loa x_s1loa o_s1loa dc 0 ac 0
Ii_s1loa 0 x_s1loa dc 0 ac 0
Xs1lob vdda x_s1lob o_s1lob loop_case s1=1 ylo=1 ch=0
Vi_s1lob x_s1lob o_s1lob dc 0 ac 0
Ii_s1lob 0 x_s1lob dc 0 ac 0
Xs2hia vdda x_s2hia o_s2hia loop_case s1=0 ylo=0 ch=1
Vi_s2hia x_s2hia o_s2hia dc 0 ac 0
Ii_s2hia 0 x_s2hia dc 0 ac 0
Xs2hib vdda x_s2hib o_s2hib loop_case s1=0 ylo=0 ch=0
Vi_s2hib x_s2hib o_s2hib dc 0 ac 0
Ii_s2hib 0 x_s2hib dc 0 ac 0
Xs2loa vdda x_s2loa o_s2loa loop_case s1=0 ylo=1 ch=1
Vi_s2loa x_s2loa o_s2loa dc 0 ac 0
Ii_s2loa 0 x_s2loa dc 0 ac 0
Xs2lob vdda x_s2lob o_s2lob loop_case s1=0 ylo=1 ch=0
Vi_s2lob x_s2lob o_s2lob dc 0 ac 0
Ii_s2lob 0 x_s2lob dc 0 ac 0

.control
set num_threads=1
op
let out_hi_v = v(o_s1hia)
let out_lo_v = v(o_s1loa)
echo "out_hi_v = $&out_hi_v"
echo "out_lo_v = $&out_lo_v"
foreach c s1hia s1hib s1loa s1lob s2hia s2hib s2loa s2lob
  alter vi_$c acmag = 1
  alter ii_$c acmag = 0
end
ac dec 40 1 10g
foreach c s1hia s1hib s1loa s1lob s2hia s2hib s2loa s2lob
  let vv_$c = v(x_$c)
  let iv_$c = i(vi_$c)
end
foreach c s1hia s1hib s1loa s1lob s2hia s2hib s2loa s2lob
  alter vi_$c acmag = 0
  alter ii_$c acmag = 1
end
ac dec 40 1 10g
let pm_deg = 1e6
let gain_db = 1e6
foreach c s1hia s1hib s1loa s1lob s2hia s2hib s2loa s2lob
  let t_$c = -1/(1-1/(2*(ac1.iv_$c*v(x_$c) - ac1.vv_$c*i(vi_$c)) + ac1.vv_$c + i(vi_$c)))
  let tdb_$c = db(t_$c)
  let tph_$c = 180/pi*cph(t_$c)
  let tdb_case = tdb_$c
  let g_$c = tdb_case[0]
  let fc_$c = -1
  let ph_$c = -1e6
  meas ac fc_$c when tdb_$c=0 fall=1
  meas ac ph_$c find tph_$c at=fc_$c
  let pm_$c = 180 + ph_$c
  if fc_$c < 0
    let pm_$c = -1e6
  end
  if pm_$c < pm_deg
    let pm_deg = pm_$c
  end
  if g_$c < gain_db
    let gain_db = g_$c
  end
  let pm_case = pm_$c
  let gain_case = g_$c
  echo "pm_deg_$c = $&pm_case"
  echo "gain_db_$c = $&gain_case"
end
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
.endc
.end
