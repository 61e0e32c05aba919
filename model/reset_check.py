"""Check of the reset-instant term against a transient with seeded noise.

The extracted sensor cell sits in reset with PH1 high (S1 closed, S2 open),
the real bias on VBN. A seeded Gaussian current (trrandom) on the OTA's tail
stands in for the tail's noise, sized so that its share of the charge
through SR over the model's band equals the tail devices' share in the
.noise of that charge. SR opens and closes many times a run, and the source
is switched off while SR is open, so Y holds what the opening froze. The
spread of Y after each opening is compared with the source's charge through
SR divided by C_Y, which is how the model takes the reset-instant term.

    python3 -m model.reset_check [--corner tt] [--runs 4] [--openings 60] [--c-y 27.48]
"""
import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402

from . import blocks  # noqa: E402
from .ktc_check import number  # noqa: E402

CLOSED = 5e-6
OPEN = 1e-6
SETTLED = 0.8e-6
STEP = 1e-9
BAND_LOW = 200e3
BAND_HIGH = 3e9
WORK = ROOT / "build" / "model" / "reset"
TAIL = "xc.xota_tail"
TAIL_DEVICES = ("x1", "x10")

CIRCUIT = """.include {netlist}
.include {probe}
.include {root}/cells/bias.spice
.include {root}/benches/vstart.inc
.include {root}/benches/plate.inc
VDD vdda 0 {{vdd}}
VVS vstart 0 {{vstart}}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias
VPH1 ph1 0 {{vdd}}
VPH1B ph1b 0 0
VPH2 ph2 0 0
VPH2B ph2b 0 {{vdd}}
VRST rsti 0 {reset}
ERSTB rstib 0 vdda rsti 1
VCHOP chop 0 0
VCHOPB chopb 0 {{vdd}}
XC vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate out y sry s2y s1p sensor_cell_probe
VQS2 y s2y 0
VQS1 plate s1p 0
VQSR y sry 0
FQSR 0 qsr VQSR 1
CQSR qsr 0 1p
RQSR qsr 0 1T
CSH plate out {{80f - cdrawn}}
CF plate 0 1f
"""

NOISE_DECK = """* reset instant: .noise and the tail source's transfer to the charge through SR
{header}{circuit}ITN {tail} 0 dc 0 ac 1
.control
set num_threads=1
op
noise v(qsr) itn dec 20 {low} {high} 1
let uv = 1e6*onoise_total
echo "onoise_reset_uv = $&uv"
echo "noise case reset"
print all
destroy all
ac dec 20 {low} {high}
let h = mag(v(qsr))
set wr_singlescale
wrdata transfer.txt h
.endc
.end
"""

TRAN_DECK = """* reset instant: seeded transient
{header}{circuit}VN noise 0 dc 0 trrandom(2 {step} 0 {sigma} 0)
VGATE gate 0 PULSE(1 0 {closed} 1n 1n {open_time} {period})
BTAIL {tail} 0 I = v(noise) * v(gate)
.control
set num_threads=1
save y
tran {step} {stop} 0 {step}
let k = 0
while k < {openings}
  let t = (k + 1) * {period} - {open_time} + {settled}
  let q = 1e6
  meas tran q find v(y) at=$&t
  echo "sample = $&q"
  let k = k + 1
end
.endc
.end
"""


def transfer_power(path, low, high):
    """Integral of |H|^2 df between low and high from the AC run's wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2:
            try:
                rows.append((float(parts[0]), float(parts[1])))
            except ValueError:
                continue
    rows = [(f, h) for f, h in rows if low <= f <= high]
    if len(rows) < 10:
        raise RuntimeError(f"{path}: {len(rows)} points in the band")
    return sum((f2 - f1) * (h1 * h1 + h2 * h2) / 2
               for (f1, h1), (f2, h2) in zip(rows, rows[1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=int, default=4)
    parser.add_argument("--openings", type=int, default=60)
    parser.add_argument("--c-y", type=float, default=27.48, help="fF, the model bench's C_Y")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "sensor_cell.spice"))
    args = parser.parse_args()

    netlist = Path(args.netlist)
    work = WORK / args.corner
    work.mkdir(parents=True, exist_ok=True)
    probe = work / "sensor_cell_probe.spice"
    probe.write_text(blocks.probe_cell(netlist))
    switches, pair = blocks.cell_devices(netlist)
    c_y = args.c_y * 1e-15
    period = CLOSED + OPEN

    closed = CIRCUIT.format(root=ROOT, netlist=netlist, probe=probe, reset="{vdd}")
    out = kit.run(NOISE_DECK.format(header=kit.header(args.corner), circuit=closed, tail=TAIL,
                                    low=BAND_LOW, high=BAND_HIGH), work / "noise")
    shares = blocks.noise_shares(out)["reset"]
    tail_share = math.sqrt(sum(v * v for name, v in shares.items()
                               if name.split(".")[2:3] and name.split(".")[2] in TAIL_DEVICES
                               and name.split(".")[1] == "xc"))
    total = number(out, "onoise_reset_uv") * 1e-6
    if tail_share <= 0:
        raise RuntimeError("no share of the tail devices in the .noise run")
    power = transfer_power(work / "noise" / "transfer.txt", BAND_LOW, BAND_HIGH)
    # one-sided density that gives the tail's share over the band, then the
    # variance of a white source sampled every STEP
    density = tail_share / math.sqrt(power)
    sigma = density / math.sqrt(2 * STEP)
    expected = tail_share * 1e-12 / c_y

    pulse = f"PULSE({{vdd}} 0 {CLOSED:.6g} 1n 1n {OPEN - 2e-9:.6g} {period:.6g})"
    circuit = CIRCUIT.format(root=ROOT, netlist=netlist, probe=probe, reset=pulse)
    stop = args.openings * period + 10e-9

    def spread(run):
        deck = TRAN_DECK.format(header=kit.header(args.corner, seed=run), circuit=circuit,
                                tail=TAIL, step=f"{STEP:.4g}", sigma=f"{sigma:.6g}",
                                closed=f"{CLOSED:.6g}", open_time=f"{OPEN:.6g}",
                                period=f"{period:.6g}", stop=f"{stop:.6g}",
                                openings=args.openings, settled=f"{SETTLED:.6g}")
        out = kit.run(deck, work / f"run{run}", timeout=3600)
        samples = [float(v) for v in re.findall(r"^sample = (\S+)", out, re.M)]
        if len(samples) != args.openings or any(abs(v) >= blocks.FAILED for v in samples):
            raise RuntimeError(f"run {run}: {len(samples)} of {args.openings} samples")
        # the mean is SR's injection, common to every opening
        return statistics.stdev(samples)

    # two ngspice jobs at once, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        per_run = list(pool.map(spread, range(1, args.runs + 1)))

    pooled = math.sqrt(statistics.mean(s * s for s in per_run))
    print(f"corner {args.corner}, C_Y {args.c_y:.2f} fF, {args.runs} runs x {args.openings} "
          f"openings, source {density * 1e15:.3f} fA/rtHz on the tail")
    print(f".noise of the charge through SR: {total * 1e6:.2f} uV on 1 pF, the tail's share "
          f"{tail_share * 1e6:.2f} uV, so {expected * 1e6:.1f} uV on Y")
    print("per run (uV): " + ", ".join(f"{s * 1e6:.1f}" for s in per_run))
    runs = (f"spread of the runs {statistics.stdev(per_run) / expected * 100:.1f} %; "
            if len(per_run) > 1 else "")
    print(f"pooled: {pooled * 1e6:.1f} uV, {pooled / expected:.3f} of the tail's share on C_Y; "
          f"{runs}expected spread of one run {100 / math.sqrt(2 * (args.openings - 1)):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
