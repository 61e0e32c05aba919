"""Kit header and ngspice runner for the sizing sweeps.

The header loads the same model files that `signoff sim` places before a deck.
Corners are read from the locked limits file and sizing/crossings.toml.
"""
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ebetrace.limits.toml"
CROSSINGS = ROOT / "sizing" / "crossings.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"


def corners():
    """Corners by name, as dicts (process, vdd, temp, res, cap): the
    specification's from the locked limits file, then the crossings of
    sizing/crossings.toml."""
    out = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as f:
            data = tomllib.load(f)
        for c in data["corner"]:
            out[c["name"]] = {
                "process": c["process"],
                "vdd": float(c["vdd"]),
                "temp": float(c["temp"]),
                "res": c.get("res", "typical"),
                "cap": c.get("cap", "typical"),
            }
    return out


def vstart(vdd):
    """VSTART at one supply, from the benches' rule `.param vstart={a + b * vdd}`."""
    t = (ROOT / "benches" / "vstart.inc").read_text()
    m = re.search(r"\.param\s+vstart\s*=\s*\{\s*(-?[0-9.]+)\s*\+\s*(-?[0-9.]+)\s*\*\s*vdd\s*\}", t)
    if not m:
        raise RuntimeError("benches/vstart.inc: no rule of the form {a + b * vdd}")
    return float(m.group(1)) + float(m.group(2)) * vdd


def header(corner, mismatch=False, seed=1):
    """SPICE lines loading the kit's models at one corner (name from corners())."""
    c = corners()[corner]
    p = c["process"]
    rc = {"typical": "nom", "high": "high", "low": "low"}
    rescap = f"res_{c['res']}__cap_{c['cap']}"
    cont = COMBINED / "continuous"
    lines = [
        f"* kit header: corner {corner} ({p}, {c['vdd']} V, {c['temp']} C)",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{p}.spice",
        f".include {cont}/parameters_res_{rc[c['res']]}.spice",
        f".include {cont}/parameters_cap_{rc[c['cap']]}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [
        f".include {COMBINED}/corners/{p}.spice",
        f".include {COMBINED}/corners/{p}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".option num_threads=1",
    ]
    return "\n".join(lines) + "\n"


def run(deck, workdir=None, timeout=900):
    """Run ngspice in batch mode on the deck text; return its stdout.

    Raises RuntimeError when ngspice fails or prints an error, so a sweep never
    writes a table from a failed run.
    """
    wd = (Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="sizing_"))).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    sp = wd / "deck.sp"
    sp.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(sp)], cwd=wd, capture_output=True,
                       text=True, timeout=timeout)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines()
           if l.lower().startswith("error") or "simulation interrupted" in l.lower()]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {sp}: {bad[:3] or r.returncode}")
    return out


def device(name, d, g, s, b, model, w, l):
    """One kit device line, single finger, with its junction areas and perimeters."""
    a = 0.29 * w
    p = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:.4g} l={l:.4g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
