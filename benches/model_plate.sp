Ebetrace model block run: plate capacitance to fixed nodes
* S1 and S2 open, SR closed, Y at VSTART; an AC source on the plate at
* VSTART and VSTART - 0.3 V. OUT follows the held Y, so at 100 kHz it is an AC
* ground and the drawn plate-to-shield capacitance appears in the probe;
* the model subtracts cdrawn. Figures cx_hi and cx_lo in F, 1e6 on failure.
.option num_threads=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/plate.inc
VDD vdda 0 {vdd}
VVS vstart 0 {vstart}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
VRST rsti 0 {vdd}
VRSTB rstib 0 0
VCHOP chop 0 0
VCHOPB chopb 0 {vdd}
XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out sensor_cell
VX plate 0 dc {vstart} ac 1

.control
set num_threads=1
op
let x_lo = v(vstart) - 0.3
set x_lo = "$&x_lo"
let c = 1e6
ac lin 1 100k 100k
let c = -imag(i(vx)) / (2 * pi * 100e3)
echo "cx_hi = $&c"
alter vx dc = $x_lo
let c = 1e6
ac lin 1 100k 100k
let c = -imag(i(vx)) / (2 * pi * 100e3)
echo "cx_lo = $&c"
.endc
.end
