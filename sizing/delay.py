"""Delay tables for the digital blocks (clock generator, bezel driver).

Gates of nfet_01v8 and pfet_01v8 at tt, ss_cold and ff_hot:
  inv       inverter, L 0.15, loads 5 fF to 10 pF
  nand2     2-input NAND, L 0.15, the input next to the output switching
  inv_long  inverter with both devices long, W 0.42/0.84, L 0.5 to 8
  dly_rise  long pfet 0.42/L and short nfet 0.42/0.15 (slow rise)
  dly_fall  long nfet 0.42/L and short pfet 0.42/0.15 (slow fall)
The l_um column is the long device's L. The input capacitance is the charge
drawn on the rising input edge over vdd, Miller included. The input is an
ideal 0.3 ns ramp.
"""
import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "clkgen" / "delay"

SIZES = [(0.42, 0.84), (1, 2), (2, 4), (4, 8), (8, 16), (16, 32)]
LOADS_FF = [5, 20, 40, 100, 1000, 10000]
LONG_L = [0.5, 1, 2, 4, 6, 8]
DLY_L = [2, 4, 6, 8]
LONG_LOADS_FF = [5, 20, 40]
T_IN = 0.3e-9  # input ramp, 0-100 %


def dev(name, d, g, s, b, kind, w, l):
    """One kit device line; widths above 4 um become m fingers of w/m."""
    m = max(1, math.ceil(w / 4.0 - 1e-9))
    wf = w / m
    a = 0.29 * wf
    p = 2 * (wf + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={wf:.4g} l={l:.4g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g} m={m}")


def dut(cell, k, wn, wp, l):
    """Device lines of one gate under test: input in{k}, output out{k}."""
    i, o = f"in{k}", f"out{k}"
    if cell == "dly_rise":
        return [dev(f"XP{k}", o, i, "vdd", "vdd", "pfet_01v8", wp, l),
                dev(f"XN{k}", o, i, "0", "0", "nfet_01v8", wn, 0.15)]
    if cell == "dly_fall":
        return [dev(f"XP{k}", o, i, "vdd", "vdd", "pfet_01v8", wp, 0.15),
                dev(f"XN{k}", o, i, "0", "0", "nfet_01v8", wn, l)]
    if cell in ("inv", "inv_long"):
        return [dev(f"XP{k}", o, i, "vdd", "vdd", "pfet_01v8", wp, l),
                dev(f"XN{k}", o, i, "0", "0", "nfet_01v8", wn, l)]
    if cell == "nand2":
        return [dev(f"XPA{k}", o, i, "vdd", "vdd", "pfet_01v8", wp, l),
                dev(f"XPB{k}", o, "vdd", "vdd", "vdd", "pfet_01v8", wp, l),
                dev(f"XNA{k}", o, i, f"x{k}", "0", "nfet_01v8", wn, l),
                dev(f"XNB{k}", f"x{k}", "vdd", "0", "0", "nfet_01v8", wn, l)]
    raise ValueError(cell)


def deck(corner, cell, wn, wp, l, loads):
    """One deck: the gate of one size at every load, one instance per load."""
    vdd = kit.corners()[corner]["vdd"]
    # half period long enough for the weakest gate into the largest load
    r_est = 40e3 * 0.42 / wn * (l / 0.15)
    th = max(20e-9, 12 * r_est * max(loads) * 1e-15)
    lines = [kit.header(corner), f"* {cell} wn={wn} wp={wp} l={l}",
             "Vdd vdd 0 {vdd}"]
    meas = []
    for k, cl in enumerate(loads):
        lines.append(f"Vin{k} in{k} 0 PULSE(0 {{vdd}} 1n {T_IN} {T_IN} {th} {2 * th})")
        lines += dut(cell, k, wn, wp, l)
        lines.append(f"CL{k} out{k} 0 {cl}f")
        h, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
        meas += [
            f".meas tran tphl{k} trig v(in{k}) val={h} rise=1 targ v(out{k}) val={h} fall=1",
            f".meas tran tplh{k} trig v(in{k}) val={h} fall=1 targ v(out{k}) val={h} rise=1",
            f".meas tran tf{k} trig v(out{k}) val={hi} fall=1 targ v(out{k}) val={lo} fall=1",
            f".meas tran tr{k} trig v(out{k}) val={lo} rise=1 targ v(out{k}) val={hi} rise=1",
            f".meas tran qin{k} integ i(Vin{k}) from=0.9n to={1e-9 + T_IN + 0.5 * th}",
        ]
    step = min(th / 2000, 20e-12 * max(1.0, th / 20e-9))
    lines += meas
    lines += [".option num_threads=1",
              f".tran {step:.4g} {1e-9 + 2 * th + 2 * T_IN:.4g}",
              ".end"]
    return "\n".join(lines) + "\n", vdd


def parse(out, n):
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    rows = []
    for k in range(n):
        row = {}
        for q in ("tphl", "tplh", "tf", "tr", "qin"):
            row[q] = vals.get(f"{q}{k}", float("nan"))  # a failed .meas stays NaN
        rows.append(row)
    return rows


def sweep(corners, outdir):
    outdir.mkdir(parents=True, exist_ok=True)
    date = datetime.date.today().isoformat()
    cmd = "python3 sizing/delay.py --corners " + ",".join(corners)
    plan = {
        "inv": [(wn, wp, 0.15) for wn, wp in SIZES],
        "nand2": [(wn, wp, 0.15) for wn, wp in SIZES],
        "inv_long": [(0.42, 0.84, l) for l in LONG_L],
        "dly_rise": [(0.42, 0.42, l) for l in DLY_L],
        "dly_fall": [(0.42, 0.42, l) for l in DLY_L],
    }
    for cell, sizes in plan.items():
        loads = LOADS_FF if cell in ("inv", "nand2") else LONG_LOADS_FF
        rows = []
        for corner in corners:
            for wn, wp, l in sizes:
                text, vdd = deck(corner, cell, wn, wp, l, loads)
                wd = BUILD / f"{cell}_{corner}_{wn}_{l}"
                out = kit.run(text, wd.resolve())
                for cl, r in zip(loads, parse(out, len(loads))):
                    rows.append([corner, wn, wp, l, cl,
                                 r["tphl"] * 1e9, r["tplh"] * 1e9,
                                 r["tf"] * 1e9, r["tr"] * 1e9,
                                 -r["qin"] / vdd * 1e15])
        f = outdir / f"{cell}.csv"
        with open(f, "w") as fh:
            fh.write(f"# generated by sizing/delay.py ({cmd}, {date}); "
                     f"input ramp {T_IN * 1e9:g} ns 0-100 %; times in ns, cin in fF\n")
            fh.write("corner,wn_um,wp_um,l_um,load_ff,tphl_ns,tplh_ns,tf_ns,tr_ns,cin_ff\n")
            for r in rows:
                fh.write(",".join([r[0]] + [f"{v:.4g}" for v in r[1:]]) + "\n")
        print(f"wrote {f} ({len(rows)} rows)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--out", default=str(ROOT / "sizing" / "tables"))
    a = ap.parse_args()
    sweep(a.corners.split(","), Path(a.out))


if __name__ == "__main__":
    main()
