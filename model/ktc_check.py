"""Check of the plate's reset kT/C against a transient with seeded noise.

The plate (C_shield to OUT, C_Xg and the finger to ground) is reset to OUT
through the kit's S1 transmission gate, with the gate's thermal noise as a
seeded Gaussian source in series, sized from the .noise of the closed gate.
S1 opens and closes many times a run, and the charge left on the plate after
each opening is compared with sqrt(kT C_X), the model's S1 term.

    python3 -m model.ktc_check [--corner tt] [--runs 4] [--openings 100] [--c-xg 11.9]
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402

from .charge import BOLTZMANN  # noqa: E402

PERIOD = 50e-9
OPEN = 12e-9
STEP = 20e-12
WORK = ROOT / "build" / "model" / "ktc"

CIRCUIT = """.include {root}/benches/vstart.inc
VDD vdd 0 {{vdd}}
VOUT out 0 {{vstart}}
VG ph1 0 {gate}
EGB ph1b 0 vdd ph1 1
XS1N plate ph1 noisy 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P plate ph1b noisy vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
CSH plate out 80f
CXG plate 0 {c_xg}
CF plate 0 1f
"""

NOISE_DECK = """* plate reset: .noise of the closed gate
{header}{circuit}VN noisy out dc 0 ac 1
.control
set num_threads=1
op
noise v(plate) vn dec 10 1k 100G 1
let v = onoise_total
echo "plate_total = $&v"
setplot noise1
let d = onoise_spectrum[10]
echo "plate_density = $&d"
let f = frequency[10]
echo "density_at = $&f"
.endc
.end
"""

TRAN_DECK = """* plate reset: seeded transient
{header}{circuit}VN noisy out dc 0 trrandom(2 {step} 0 {sigma} 0)
.control
set num_threads=1
tran {step} {stop} 0 {step}
let k = 0
while k < {openings}
  let t = {delay} + k * {period} + {closed} + 10n
  meas tran q find v(plate) at=$&t
  let d = q - {vstart_value}
  echo "sample = $&d"
  let k = k + 1
end
.endc
.end
"""


def number(out, name):
    m = re.search(rf"^{name} = (\S+)", out, re.M)
    if not m:
        raise RuntimeError(f"no {name} in the run")
    return float(m.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=int, default=4)
    parser.add_argument("--openings", type=int, default=100)
    parser.add_argument("--c-xg", type=float, default=11.9, help="fF, the model bench's C_Xg")
    args = parser.parse_args()

    corner = kit.corners()[args.corner]
    vdd, temp = corner["vdd"], corner["temp"]
    vstart = kit.vstart(vdd)
    c_x = (80 + args.c_xg + 1) * 1e-15
    kt = BOLTZMANN * (temp + 273.15)
    closed_gate = CIRCUIT.format(root=ROOT, gate="{vdd}", c_xg=f"{args.c_xg}f")
    circuit = CIRCUIT.format(root=ROOT, c_xg=f"{args.c_xg}f",
                             gate=f"PULSE(0 {{vdd}} 0 1n 1n {PERIOD - OPEN:.4g} {PERIOD:.4g})")

    out = kit.run(NOISE_DECK.format(header=kit.header(args.corner), circuit=closed_gate),
                  WORK / args.corner / "noise")
    density = number(out, "plate_density")
    noise_total = number(out, "plate_total")
    # a white source of density S sampled every STEP has a variance of S / (2 STEP)
    sigma = density / math.sqrt(2 * STEP)

    stop = args.openings * PERIOD + 20e-9
    per_run = []
    for run in range(1, args.runs + 1):
        deck = TRAN_DECK.format(header=kit.header(args.corner, seed=run), circuit=circuit,
                                step=f"{STEP:.4g}", sigma=f"{sigma:.6g}", stop=f"{stop:.6g}",
                                openings=args.openings, delay=0, period=PERIOD,
                                closed=PERIOD - OPEN, vstart_value=f"{vstart:.6g}")
        out = kit.run(deck, WORK / args.corner / f"run{run}", timeout=1800)
        samples = [float(v) for v in re.findall(r"^sample = (\S+)", out, re.M)]
        if len(samples) != args.openings:
            raise RuntimeError(f"run {run}: {len(samples)} of {args.openings} samples")
        # the mean is the gate's charge injection, common to every opening
        per_run.append(statistics.stdev(samples))

    expected = math.sqrt(kt / c_x)
    pooled = math.sqrt(statistics.mean(s * s for s in per_run))
    print(f"corner {args.corner}, C_X {c_x * 1e15:.1f} fF, {args.runs} runs x "
          f"{args.openings} openings, source {density * 1e9:.2f} nV/rtHz")
    print(f"kT/C_X: {expected * 1e6:.1f} uV; .noise of the closed gate: {noise_total * 1e6:.1f} uV")
    print("per run (uV): " + ", ".join(f"{s * 1e6:.1f}" for s in per_run))
    print(f"pooled: {pooled * 1e6:.1f} uV, {pooled / expected:.3f} of kT/C_X; "
          f"spread of the runs {statistics.stdev(per_run) / expected * 100:.1f} %; "
          f"expected spread of one run {100 / math.sqrt(2 * (args.openings - 1)):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
