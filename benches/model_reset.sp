Ebetrace model block run: the OTA noise that SR's opening freezes on Y
* The charge through SR in the reset state just before it opens, as the
* voltage of a 1 pF integrator (v(qsr), uV rms on 1 pF, 200 kHz to 3 GHz),
* for three reset sequences: ph1 (S1 closed, S2 open, SR closed, as the
* frame runs today), ph2 (S2 closed, S1 open, SR closed) and ph2_soft (as
* ph2 with only SR's NMOS on). CHOP is low in reset. VBN carries the row's
* eight tails and the output buffer's sink filter.
* Figures onoise_reset_SEQ_qsr_uv, each followed by the device shares after a
* line "noise case reset_SEQ_qsr". A run that fails prints 1e6.
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias

* reset with PH1 to start
VPH1 ph1 0 {vdd}
VPH1B ph1b 0 0
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
VRST rsti 0 {vdd}
VRSTB rstib 0 0
VCHOP chop 0 0
VCHOPB chopb 0 {vdd}

XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out y sry s2y s1p sensor_cell_probe
VQS2 y s2y 0
VQS1 plate s1p 0

* charge through SR into a 1 pF integrator; the 1 Tohm keeps its DC level
* and puts its corner near 0.2 Hz, far below the band
VQSR y sry 0
FQSR 0 qsr VQSR 1
CQSR qsr 0 1p
RQSR qsr 0 1T

CSH plate out {80f - cdrawn}
RF bezel finger 1meg
CF finger plate 1f
VBEZ bezel 0 dc 0 ac 1

.include $ROOT/benches/model_vbn_load.inc
XO vdda 0 vbn vstart aoutl outbuf
CADC aoutl 0 1p

.control
set num_threads=1
op
let vdd_now = v(vdda)
set vdd_now = "$&vdd_now"
destroy all

* ph1
let uv = 1e6
noise v(qsr) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_reset_ph1_qsr_uv = $&uv"
echo "noise case reset_ph1_qsr"
print all
destroy all

* ph2
alter vph1 dc = 0
alter vph1b dc = $vdd_now
alter vph2 dc = $vdd_now
alter vph2b dc = 0
let uv = 1e6
noise v(qsr) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_reset_ph2_qsr_uv = $&uv"
echo "noise case reset_ph2_qsr"
print all
destroy all

* ph2, SR's PMOS already open
alter vrstb dc = $vdd_now
let uv = 1e6
noise v(qsr) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_reset_ph2_soft_qsr_uv = $&uv"
echo "noise case reset_ph2_soft_qsr"
print all
destroy all
.endc
.end
