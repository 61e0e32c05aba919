"""Delay of the clock generator's SR-release stage, per corner.

The stage is a slow-rise inverter (pfet_01v8 W 0.42 of length L against a
short nfet) loading a pfet_01v8 MOS capacitor of W x L_cap (gate on the slow
node, the rest on VDDA), squared by a minimum inverter. The input falls with
a 1 ns edge; the delay is from the input's vdd/2 crossing to the squaring
inverter's output falling through vdd/2. In the clock generator that input
is NAND(PH2, RST), so the delay runs from PH2's rise in the last reset cycle
to SR's release.

python3 sizing/reset_delay.py writes tables/reset_delay.csv.
"""
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing" / "reset_delay"
TABLE = Path(__file__).resolve().parent / "tables" / "reset_delay.csv"

PULL_L = [6, 8, 12, 16]
CAPS = [(2, 4), (4, 4), (4, 6), (4, 8)]  # MOS capacitor W, L in um


def deck(corner):
    lines = [kit.header(corner), "* SR release delay", "Vdd vdd 0 {vdd}",
             "Vin in 0 PULSE({vdd} 0 5n 1n 1n 400n 800n)"]
    meas = []
    k = 0
    for l in PULL_L:
        for wc, lc in CAPS:
            lines += [kit.device(f"XP{k}", f"s{k}", "in", "vdd", "vdd", "pfet_01v8", 0.42, l),
                      kit.device(f"XN{k}", f"s{k}", "in", "0", "0", "nfet_01v8", 0.42, 0.15),
                      kit.device(f"XC{k}", "vdd", f"s{k}", "vdd", "vdd", "pfet_01v8", wc, lc),
                      kit.device(f"XQP{k}", f"q{k}", f"s{k}", "vdd", "vdd", "pfet_01v8", 0.42, 0.15),
                      kit.device(f"XQN{k}", f"q{k}", f"s{k}", "0", "0", "nfet_01v8", 0.42, 0.15),
                      f"CQ{k} q{k} 0 5f"]
            meas.append(f".meas tran d{k} trig v(in) val={{vdd/2}} fall=1 targ v(q{k}) val={{vdd/2}} fall=1")
            k += 1
    lines += meas
    lines += [".option num_threads=1", ".tran 0.1n 700n", ".end"]
    return "\n".join(lines) + "\n"


def main():
    rows = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        out = kit.run(deck(corner), BUILD / corner)
        k = 0
        for l in PULL_L:
            for wc, lc in CAPS:
                m = re.search(rf"^d{k}\s*=\s*(\S+)", out, re.M)
                if not m or not math.isfinite(float(m.group(1))):
                    raise RuntimeError(f"{corner}: no delay for case {k}")
                rows.append((corner, l, wc, lc, float(m.group(1)) * 1e9))
                k += 1
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w") as f:
        f.write(f"# written by sizing/reset_delay.py, {datetime.date.today()}; "
                "delay from the input's fall to the squared output's fall\n")
        f.write("corner,pull_l_um,cap_w_um,cap_l_um,delay_ns\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]:g},{r[2]:g},{r[3]:g},{r[4]:.2f}\n")
    for l in PULL_L:
        for wc, lc in CAPS:
            d = {r[0]: r[4] for r in rows if r[1:4] == (l, wc, lc)}
            print(f"L {l:>2} cap {wc}x{lc}: tt {d['tt']:.1f}  ss_cold {d['ss_cold']:.1f}  ff_hot {d['ff_hot']:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
