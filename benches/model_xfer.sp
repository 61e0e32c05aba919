Ebetrace model block run: the first transfers of one cell
* A 1.0 fF cell (XC) and the same cell without a finger (XZ, whose steps are
* the injection and error charge alone) behind the real bias, clock generator
* and bezel driver, the controller at n = 8, run through the readout.
* Every instant is taken from the waveform's own edges: transfer 8 ends at the
* frame's last PH2 fall (S2 opens) and transfer k one clock period (500 ns)
* per transfer earlier, SR opens at RSTI's fall, and the readout slots end at
* SAMPLE's falls.
* Per transfer k and cell c (c = f with the finger, z without): y_c_k and
* e_c_k (Y and OUT - Y 3 ns before S2 opens), s2_c_k (Y's move across S2's
* opening), ph1_c_k (Y's move over the next 200 ns: PH1 rise, CHOP edge,
* bezel rise), bez_k (bezel swing). y_c_0 is Y 3 ns before SR opens and sr_c
* Y's move from there to 260 ns before transfer 1 ends. hold_c_i is Y at
* SAMPLE's fall of readout slot i (i = 0..7). Every measured vector is set to
* 1e6 before its measure, so a failed one prints 1e6 and never the value of
* the transfer before.
.option num_threads=1
.param nsel1=0 nsel0=1
.include $ROOT/benches/vstart.inc
.include $ROOT/benches/frame_ctrl.inc
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/plate.inc

XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platef outf sensor_cell
RF bezel finger 1meg
CF finger platef 1f
CSF platef outf {80f - cdrawn}
XZ vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platez outz sensor_cell
CSZ platez outz {80f - cdrawn}

.control
set num_threads=1
save outf xc.y outz xz.y bezel sample vdda ph2 rsti
* past the n = 8 readout with a spare cycle
tran 0.5n 10.6u 0 1n
let e_f = outf - xc.y
let e_z = outz - xz.y

let half = vdda[0] / 2

* the last PH2 fall ends transfer 8, and the clock's period separates the transfers
let t_last = 1e6
meas tran t_last when ph2=$&half fall=LAST
let tr = 1e6
meas tran tr when rsti=$&half fall=1
let t_reset = tr - 3n

let y0f = 1e6
meas tran y0f find xc.y at=$&t_reset
let v = y0f
echo "y_f_0 = $&v"
let y0z = 1e6
meas tran y0z find xz.y at=$&t_reset
let v = y0z
echo "y_z_0 = $&v"
let t_sr = t_last - 7*500n - 260n
let ysr = 1e6
meas tran ysr find xc.y at=$&t_sr
let v = ysr - y0f
echo "sr_f = $&v"
let ysr = 1e6
meas tran ysr find xz.y at=$&t_sr
let v = ysr - y0z
echo "sr_z = $&v"

let k = 1
while k <= 8
  let te = t_last - (8 - k)*500n
  let t_open = te - 3n
  let t_opened = te + 4n
  let t_after = te + 200n
  let t_high = te - 260n
  let bh = 1e6
  meas tran bh find bezel at=$&t_high
  let bl = 1e6
  meas tran bl find bezel at=$&t_open
  let v = bh - bl
  echo "bez_$&k = $&v"
  let yk = 1e6
  meas tran yk find xc.y at=$&t_open
  let v = yk
  echo "y_f_$&k = $&v"
  let ek = 1e6
  meas tran ek find e_f at=$&t_open
  let v = ek
  echo "e_f_$&k = $&v"
  let yo = 1e6
  meas tran yo find xc.y at=$&t_opened
  let v = yo - yk
  echo "s2_f_$&k = $&v"
  let ya = 1e6
  meas tran ya find xc.y at=$&t_after
  let v = ya - yo
  echo "ph1_f_$&k = $&v"
  let yk = 1e6
  meas tran yk find xz.y at=$&t_open
  let v = yk
  echo "y_z_$&k = $&v"
  let ek = 1e6
  meas tran ek find e_z at=$&t_open
  let v = ek
  echo "e_z_$&k = $&v"
  let yo = 1e6
  meas tran yo find xz.y at=$&t_opened
  let v = yo - yk
  echo "s2_z_$&k = $&v"
  let ya = 1e6
  meas tran ya find xz.y at=$&t_after
  let v = ya - yo
  echo "ph1_z_$&k = $&v"
  let k = k + 1
end

let i = 0
while i < 8
  let fall = i + 1
  let ts = 1e6
  meas tran ts when sample=$&half fall=$&fall
  let yh = 1e6
  meas tran yh find xc.y at=$&ts
  let v = yh
  echo "hold_f_$&i = $&v"
  let yh = 1e6
  meas tran yh find xz.y at=$&ts
  let v = yh
  echo "hold_z_$&i = $&v"
  let i = i + 1
end
.endc
.end
