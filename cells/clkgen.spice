* clkgen: non-overlapping two-phase clock generator and reset driver for the
* eight cells of the row (architecture, §2 Operation and §3 Blocks and ports).
*
* Logic (G = EN and not RST):
*   y  = NOR(CLK, not G)        PH2 request: CLK low and G
*   x  = not y                  PH1 request: CLK high, or G low (hold, reset)
*   n1 = NAND(x, PH2B)  -> delay -> PH1 = x and PH2B,  PH1B = not PH1
*   n2 = NAND(y, PH1B)  -> delay -> PH2 = y and PH1B,  PH2B = not PH2
* The cross-coupling is taken from the driven PH1B / PH2B lines themselves,
* so a phase turns on only after the other's switch-controlling line has
* crossed the NAND threshold, plus the turn-on delay of its chain.
* Each chain is a turn-on delay: DA has a long weak pull-up and DB a long weak
* pull-down, both with short fast devices the other way, so a phase turns on
* about 6-13 ns late (the non-overlap) and turns off within about 1 ns.
* CLK enters the NOR directly (no buffer): EN and RST change 1-2 ns after
* the rising CLK edge, when CLK is already at the rail and holds y low, so a
* change of EN or RST cannot start PH2; with G low, y stays low and the
* clocks are still (PH1 = 1, PH2 = 0).
* The chain's slow edge is squared by a minimum inverter (node e, = PH);
* from e, PH goes through a small inverter and the output inverter, PHB
* through an always-on transmission gate (delay about that of the small
* inverter) and an equal output inverter; RSTI and RSTIB are made the same
* way, so each pair is skewed by about 0.2 ns.
*
* Sizes from sizing/tables (sizing/delay.py, tt / ss_cold / ff_hot); loads
* per line: 40 fF wire + 8 switch gates (about 32 fF) = 72 fF, PH1 also the
* bezel driver's input (about 20 fF).
* Device lines: w, l, pd, ps in um, ad, as in um^2; ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29).

.subckt clkgen VDDA VSSA CLK EN RST PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB

* ---- reset input and enable gating (minimum gates, inputs toggle rarely) ----
* inv 0.42/0.84: input load on RST about 1.7 fF (inv.csv cin)
XRP rstb RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN rstb RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gb = NAND(EN, rstb) = not G; nand2.csv tt 0.42/0.84 @5 fF: tphl 0.11 ns
XGP1 gb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGP2 gb rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN1 gb EN gs VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 gs rstb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* y = NOR(CLK, gb): series pfets 0.84 (rise about 2x an inverter's, only
* delays PH1 turn-off); CLK's nfet pulls y low at once on the rising edge
XYP1 yp gb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYP2 y CLK yp VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYN1 y CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN2 y gb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x = not y: inv 0.42/0.84 @5 fF tt tphl 0.09 ns, tplh 0.10 ns
XXP x y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXN x y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- phase 1 ----
* n1 = NAND(x, PH2B): minimum; its fall (series nfets) starts PH1's turn-on
XN1P1 n1 x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1P2 n1 PH2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1N1 n1 x n1s VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1N2 n1s PH2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DA1: slow rise (turn-on), fast fall (turn-off). pfet 0.42/6 into DB1's
* gate (about 12.5 fF): dly_rise.csv L=6 tplh @5 fF / @20 fF ff_hot 3.1 / 9.1
* ns, tt 4.6 / 12.7 ns, ss_cold 7.9 / 20.2 ns; nfet 0.42/0.15 pulls down in
* 0.1-0.3 ns. Gate load on n1 14-16 fF (dly_rise.csv cin).
XDA1P a1 n1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA1N a1 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DB1: slow fall (turn-on), fast rise. nfet 0.42/4 (dly_fall.csv L=4 @5 fF:
* tphl ff_hot 0.66, tt 0.74, ss_cold 0.91 ns), switching late on DA1's slow
* edge (the short pfet holds d1 up until a1 is near the rail); its crowbar
* current is limited by the long nfet.
XDB1P d1 a1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB1N d1 a1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* E1 squares d1's slow fall: e1 = PH1. Then PH1 path: inv 0.42/0.84
* (inv.csv @5 fF tt 0.09-0.10 ns)
XE1P e1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE1N e1 d1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P s1 e1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N s1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PH1B path: always-on TG 0.42/0.15 both, in place of that inverter's delay
XT1N t1 VDDA e1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P t1 VSSA e1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters 1/2: inv.csv 1/2 @100 fF ss_cold tplh 0.51 ns, tr 0.89 ns;
* ff_hot @40 fF tphl 0.13 ns; 72 fF per line, PH1 about 92 fF
XO1P PH1 s1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N PH1 s1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1BP PH1B t1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1BN PH1B t1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- phase 2 (same as phase 1) ----
XN2P1 n2 y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2P2 n2 PH1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2N1 n2 y n2s VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N2 n2s PH1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2P a2 n2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2N a2 n2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB2P d2 a2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB2N d2 a2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P e2 d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE2N e2 d2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P s2 e2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N s2 e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N t2 VDDA e2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P t2 VSSA e2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P PH2 s2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N PH2 s2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2BP PH2B t2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2BN PH2B t2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reset drivers: RSTI = RST, RSTIB = not RST, same split as the phases ----
XSRP sr rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSRN sr rstb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRN tr VDDA rstb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP tr VSSA rstb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTI = not tr = RST; RSTIB = not sr = rstb; 1/2 as for the phases
XORP RSTI tr VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XORN RSTI tr VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XORBP RSTIB sr VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XORBN RSTIB sr VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- chopper toggle: CHOP flips on every rising edge of PH1 ----
* Master-slave flip-flop with D = QB, clocked by the PH1 line, so CHOP moves
* about 1 ns after PH1 rises, which is after the non-overlap that follows
* PH2's fall. PH1 is held high through reset and hold, so CHOP is still
* there; RSTI clears it to 0 so every frame starts in the same state.
* the master's clear is a NAND (m forced to 0), not a NOR on the slave alone:
* PH1 is high when RSTI falls, and a cleared slave with a stale master would
* take the master's value at that moment
* local clock complement
XCKIP ph1n PH1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKIN ph1n PH1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master: m follows qb while PH1 is low
XTMIN qb ph1n m VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMIP qb PH1 m VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNAP1 mn m VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNAP2 mn RSTIB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNAN1 mn m mnas VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNAN2 mnas RSTIB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFIP mf mn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFIN mf mn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMFN mf PH1 m VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMFP mf ph1n m VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: s follows mn while PH1 is high
XTSIN mn PH1 s VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSIP mn ph1n s VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNOP1 snop s VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNOP2 q RSTI snop VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNON1 q s VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNON2 q RSTI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFIP sf q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFIN sf q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSFN sf ph1n s VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSFP sf PH1 s VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBIP qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQBIN qb q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drivers 1/2 into 8 cells (4 TG gates each) and 40 fF of wire
XCHSP chs q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHSN chs q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBSP cbs qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCBSN cbs qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP1P CHOP chs VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHOP1N CHOP chs VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHOPBP CHOPB cbs VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHOPBN CHOPB cbs VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends clkgen
