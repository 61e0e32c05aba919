"""Soft reset: the noise that SR's opening freezes on Y, from the charge through
SR in the state just before it opens, per corner.

Eight extracted cells on the bias unit (so VBN is loaded as in the row), one
of them with a 0 V source between SR and VSTART whose current is integrated
into 1 pF (a charge of 1 fC reads 1 mV). The .noise of that node over 10 kHz to
10 GHz is the frozen charge. The states:
  reset_ph1  PH1 on, S2 open, SR fully on (the reset before revision 3)
  full       the reset PH2: PH2 on, S2 closed, SR fully on
  nmos_only  the reset PH2 with SR's PMOS open and its NMOS alone on
  pmos_at_V  the reset PH2 with SR's NMOS open and RSTIB at V, so the PMOS
             alone is weakly on
Each state also gives the time constant of Y toward VSTART through SR (the
-3 dB point of an AC run from VSTART to Y, relative to its DC gain) and that
DC gain, which is below 1 where SR no longer holds Y at VSTART. The soft phase
must outlast a few time constants for the frozen charge to fall to the soft
state's own.

python3 sizing/soft_reset.py writes tables/soft_reset.csv.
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
BUILD = ROOT / "build" / "sizing" / "soft_reset"
CELL = ROOT / "build" / "extracted" / "sensor_cell.spice"
PLATE = ROOT / "build" / "plate.inc"
TABLE = Path(__file__).resolve().parent / "tables" / "soft_reset.csv"

CSHIELD = 80e-15
CFINGER = 1.0e-15
CROUTE = 50e-15  # a cell's route to the mux until the row is drawn
BAND = (1e4, 1e10)

# (PH1, PH2, RSTI, RSTIB) as fractions of vdd
STATES = {
    "reset_ph1": (1, 0, 1, 0),
    "full": (0, 1, 1, 0),
    "nmos_only": (0, 1, 1, 1),
}
SOFT_LEVELS = [0.20 + 0.05 * k for k in range(21)]  # RSTIB in V, PMOS alone


def cell_with_sr_port(text):
    """The extracted cell with SR's VSTART side on a port of its own, VSR."""
    out = []
    found = 0
    for line in text.splitlines():
        if line.lower().startswith(".subckt sensor_cell"):
            line = line + " VSR"
        parts = line.split()
        if parts and parts[0].upper().startswith("X") and len(parts) > 5 and parts[2] in ("RSTI", "RSTIB"):
            if "VSTART" not in (parts[1], parts[3]):
                raise RuntimeError(f"SR device without VSTART: {line}")
            parts = ["VSR" if p == "VSTART" else p for p in parts]
            line = " ".join(parts)
            found += 1
        out.append(line)
    if found != 2:
        raise RuntimeError(f"found {found} SR devices in {CELL}, expected 2")
    return "\n".join(out) + "\n"


def deck(corner, state, level=None):
    c = kit.corners()[corner]
    if level is None:
        ph1, ph2, rsti, rstib = STATES[state]
        rstib_v = rstib * c["vdd"]
    else:
        ph1, ph2, rsti = 0, 1, 0
        rstib_v = level
    lines = [kit.header(corner), f"* soft reset, {state}", cell_with_sr_port(CELL.read_text()),
             (ROOT / "cells" / "bias.spice").read_text(), f".include {PLATE}",
             ".param vstart={0.115 + 0.74 * vdd}",
             "VDDA vdda 0 {vdd}", "IBIAS 0 ibias 1u", "XB vdda 0 ibias vbn bias",
             "VST vstart 0 {vstart} ac 1",
             f"VPH1 ph1 0 {ph1 * c['vdd']}", f"VPH1B ph1b 0 {(1 - ph1) * c['vdd']}",
             f"VPH2 ph2 0 {ph2 * c['vdd']}", f"VPH2B ph2b 0 {(1 - ph2) * c['vdd']}",
             f"VRSTI rsti 0 {rsti * c['vdd']}", f"VRSTIB rstib 0 {rstib_v}",
             "VCHOP chop 0 0", "VCHOPB chopb 0 {vdd}"]
    for k in range(8):
        sr = "vsr0" if k == 0 else "vstart"
        lines += [f"XC{k} vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart plate{k} out{k} {sr} sensor_cell",
                  f"CS{k} plate{k} out{k} {{{CSHIELD} - cdrawn}}",
                  f"RF{k} plate{k} f{k} 1meg", f"CF{k} f{k} 0 {CFINGER}",
                  f"CR{k} out{k} 0 {CROUTE}"]
    # charge through SR, integrated into 1 pF
    lines += ["VQ vsr0 vstart 0", "FQ 0 q VQ 1", "CQ q 0 1p", "RQ q 0 1e15",
              ".option num_threads=1", ".control", "set num_threads=1",
              "op", "print v(xc0.y) v(out0)",
              f"noise v(q) VST dec 20 {BAND[0]:g} {BAND[1]:g}",
              "setplot noise2", "print onoise_total", "setplot op1",
              "ac dec 20 1e-3 100G",
              "let g = mag(v(xc0.y))",
              "let gdc = g[0]",
              "let gn = g/gdc",
              "let fp = 0",
              "if gn[length(gn)-1] < 0.7071",
              "  meas ac fp when gn=0.7071 fall=1",
              "end",
              "print gdc fp",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(out, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", out, re.M | re.I)
    if not m:
        raise RuntimeError(f"no {name} in the ngspice output")
    v = float(m.group(1))
    if not math.isfinite(v):
        raise RuntimeError(f"{name} is not finite")
    return v


def run(corner, state, level=None):
    out = kit.run(deck(corner, state, level), BUILD / corner / state)
    q_uv = number(out, "onoise_total") * 1e6
    fp = number(out, "fp")
    tau = 1e9 / (2 * math.pi * fp) if fp > 0 else math.inf
    return {"y_v": number(out, "v(xc0.y)"), "q_uv": q_uv, "tau_ns": tau, "gdc": number(out, "gdc")}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    a = ap.parse_args(argv)
    rows = []
    for corner in a.corners.split(","):
        cases = [(state, None) for state in STATES] + [(f"pmos_at_{v:.2f}", v) for v in SOFT_LEVELS]
        for state, level in cases:
            r = run(corner, state, level)
            rows.append((corner, state, r))
            print(f"{corner:8s} {state:13s} Y {r['y_v']:.4f} V  DC gain {r['gdc']:.3f}  "
                  f"charge {r['q_uv']:.2f} uV on 1 pF  tau {r['tau_ns']:.4g} ns", flush=True)
            if level is not None and r["tau_ns"] > 2000:
                break
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w") as f:
        f.write(f"# written by sizing/soft_reset.py, {datetime.date.today()}; "
                f"charge through SR, {BAND[0]:g}-{BAND[1]:g} Hz, on 1 pF\n")
        f.write("corner,state,y_v,dc_gain,charge_uv,tau_ns\n")
        for corner, state, r in rows:
            f.write(f"{corner},{state},{r['y_v']:.4f},{r['gdc']:.4f},{r['q_uv']:.3f},{r['tau_ns']:.4g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
