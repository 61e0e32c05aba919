* bezel_drv: tapered inverter chain from PH1 to the bezel, on its own supply
* VDDB (architecture, §2 Operation and §3 Blocks and ports; design review R16).
* BEZEL = IN (PH1) delayed, same polarity, four inversions.
* Load: 10 pF bezel ring plus eight fingers (1 Mohm + 0.2-1.5 fF each).
* Timing: the bezel must fall only after S1 has opened (PH1B risen), with
* at least 3 ns margin at ff_hot, and rise only after PH1 has risen. The first
* stage is a one-sided delay: a long weak pull-up (PH1 falling -> bezel
* falling is late) and a short pull-down (PH1 rising -> bezel rising is prompt,
* and after PH1 anyway).
* Sizes from sizing/tables (sizing/delay.py); device lines: w, l, pd, ps in
* um, ad, as in um^2; ad = as = 0.29 w, pd = ps = 2 (w + 0.29) per finger.

.subckt bezel_drv VDDB VSSA IN BEZEL

* B: one-sided delay. pfet 0.42/8: dly_rise.csv L=8 @5 fF tplh ff_hot 4.1 ns,
* @20 fF 12.9 ns; its load is C (about 8 fF), so PH1 falling -> b rising
* takes about 5 ns at ff_hot (the R16 margin). nfet 0.42/0.15: tphl 0.13-0.20
* ns, so the bezel's rise follows PH1's promptly. Input load on PH1 about
* 20 fF (dly_rise.csv L=8 cin 19-21 fF).
XBP b IN VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN b IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C: inverter with a long pfet 0.84/1: its gate (about 7 fF, inv_long.csv L=1
* cin 7.3-8.7 fF for both devices long) is the load that sets B's delay; the
* short nfet 0.42/0.15 pulls c down as soon as b crosses its threshold (bezel
* falling path); c's slow rise only delays the bezel's rise.
XCP c b VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCN c b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D: pre-driver 1/2.5 into E (cin about 20 fF): inv.csv 1/2 @20 fF ss_cold
* tr 0.23 ns, so E switches on a fast edge (small crowbar in E)
XDP d c VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDN d c VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* E: output 4/10 into 10 pF. inv.csv 4/8 @10 pF ss_cold: tf 10.1 ns,
* tr 20.8 ns; with Wp = 10 the rise is about 17 ns, against the 30 ns limit.
XEP BEZEL d VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEN BEZEL d VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bezel_drv
