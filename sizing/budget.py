"""Paper budget of the sensor cell's offset and noise at n = 8, per corner
(architecture, §4 Budgets, rows "Offset" and "Noise at AOUT").

Every capacitance, gm and noise figure comes from runs made here at each
corner: the cell bench (benches/cell.sp, through `signoff sim`), a small AC
and operating-point run of the cell, and the cell's .noise deck
(benches/cell_noise.sp).

    python3 sizing/budget.py [--corner tt,ss_cold,ff_hot]
"""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import vsense as vsense_post  # noqa: E402
from model.blocks import figures, need, plate_params, spice_number  # noqa: E402
from model.blocks import noise_shares as noise_sections  # noqa: E402

TABLES = Path(__file__).resolve().parent / "tables"
WORK = kit.ROOT / "build" / "sizing" / "budget"
CONFIG = kit.ROOT / "signoff" / "ebetrace.toml"
CELL_BENCH = kit.ROOT / "benches" / "cell.sp"
NOISE_BENCH = kit.ROOT / "benches" / "cell_noise.sp"
PLATE_INC = kit.ROOT / "benches" / "plate.inc"
CORNERS = ("tt", "ss_cold", "ff_hot")

N = 8
C_F = 1e-15          # the noise deck's finger, and the cell bench's 1 fF cell
CHOP_STATES = ("c1", "c0")
BOLTZMANN = 1.380649e-23
# threshold Pelgrom coefficients of the kit, mV um, as the design review quotes them
PELGROM = {"nfet_01v8": 3.36, "pfet_01v8": 5.86, "pfet_01v8_lvt": 10.9}

# nets of the cell's ports in the decks built here
PORT_NETS = {
    "VDDA": "vdda", "VSSA": "0", "VBN": "vbn", "PH1": "ph1", "PH1B": "ph1b",
    "PH2": "ph2", "PH2B": "ph2b", "RSTI": "rsti", "RSTIB": "rstib",
    "CHOP": "chop", "CHOPB": "chopb", "VSTART": "vstart", "PLATE": "plate",
    "OUT": "out",
}


class BudgetError(RuntimeError):
    pass


# project files

def signoff_settings():
    with open(CONFIG, "rb") as f:
        data = tomllib.load(f)
    return data["library"]["cells"], data.get("spice", {}).get("options", "")


def netlist(cells_dir):
    names, _ = signoff_settings()
    text = ""
    for name in names:
        path = cells_dir / f"{name}.spice"
        if not path.exists():
            raise BudgetError(f"missing cell file {path}")
        text += path.read_text() + "\n"
    return text


def subckt(cells_dir, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    path = cells_dir / f"{name}.spice"
    if not path.exists():
        raise BudgetError(f"missing cell file {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            body, ports = [], [w.upper() for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise BudgetError(f"{path}: no subcircuit {name}")


def transistors(body):
    """Kit transistors of a subcircuit: name, (d, g, s, b), model, w, l in um."""
    out = []
    for line in body:
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if not model or "fet" not in model:
            continue
        params = dict(re.findall(r"(\w+)=([\w.+-]+)", line))
        out.append({
            "name": words[0].upper(),
            "nets": [w.upper() for w in words[1:5]],
            "model": model[len("sky130_fd_pr__"):],
            "w": float(params["w"]), "l": float(params["l"]),
        })
    return out


def cell_structure(cells_dir):
    ports, body = subckt(cells_dir, "sensor_cell")
    unknown = [p for p in ports if p not in PORT_NETS]
    if unknown:
        raise BudgetError(f"sensor_cell ports unknown here: {unknown}")
    ota_line = next((l.split() for l in body if l.split()[-1].lower() == "ota"), None)
    if not ota_line:
        raise BudgetError("sensor_cell has no ota instance")
    if not any("Y" in [w.upper() for w in l.split()[1:]] for l in body):
        raise BudgetError("sensor_cell has no net Y (the noise deck ties it by name)")
    island = {"PLATE", "OUT", "Y", "VSTART"}
    switches = {t["name"].lower() for t in transistors(body)
                if {t["nets"][0], t["nets"][2]} <= island and t["nets"][0] != t["nets"][2]}
    _, ota_body = subckt(cells_dir, "ota")
    devices = transistors(ota_body)
    pair = [t for t in devices if t["nets"][1] in ("INP", "INN")]
    mirror = [t for t in devices if t["model"].startswith("pfet")
              and t["nets"][2] == "VDDA" and t not in pair]
    if len(pair) < 2 or len(mirror) < 2:
        raise BudgetError(f"ota: pair {[t['name'] for t in pair]}, "
                          f"mirror {[t['name'] for t in mirror]}: two of each needed")
    return {
        "ports": ports, "ota": ota_line[0].lower(), "switches": switches,
        "pair": pair, "mirror": mirror, "chopped": "CHOP" in ports,
    }


def bench_loads():
    """C_shield of the cell bench and the noise deck, which must agree, and the
    drawn plate's load to ground."""
    shields = {}
    for path, name in ((CELL_BENCH, "CS10"), (NOISE_BENCH, "CSH")):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0] == name:
                m = re.fullmatch(r"\{(\S+) - cdrawn\}", " ".join(words[3:]))
                if not m:
                    raise BudgetError(f"{path.name}: {name} is not C_shield - cdrawn")
                shields[path.name] = spice_number(m.group(1))
        if path.name not in shields:
            raise BudgetError(f"{path.name}: no {name}")
    if len(set(shields.values())) != 1:
        raise BudgetError(f"C_shield differs between decks: {shields}")
    return next(iter(shields.values())), plate_params(PLATE_INC)["cplate_gnd"]


# runs

def compose(corner, cells_dir, body):
    _, options = signoff_settings()
    head = kit.header(corner)
    if options:
        head += f".option {options}\n"
    return head + netlist(cells_dir) + body


def deck_body(path):
    """A bench deck without its title line, which would not be first here."""
    lines = path.read_text().replace("$ROOT", str(kit.ROOT)).splitlines()
    return "\n".join(["* " + lines[0]] + lines[1:]) + "\n"


def schematic_noise_body():
    """The noise deck on the schematic cell: the drawn cell's plate-to-shield,
    plate and OUT wiring capacitance become lumped loads."""
    body = deck_body(NOISE_BENCH)
    if body.count("{80f - cdrawn}") != 1:
        raise BudgetError(f"{NOISE_BENCH.name}: expected one C_shield - cdrawn")
    body = body.replace("{80f - cdrawn}", "80f")
    loads = "CPL plate 0 {cplate_gnd}\nCWIRE out 0 {cout_wire}\n"
    return body.replace("\n.control", "\n" + loads + ".control", 1)


def source_path(name):
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts[-1].startswith("msky130"):
        parts = parts[:-1]
    return parts


def classify(name, cell):
    path = source_path(name)
    if path[0] == "xb":
        return "bias"
    if path[0] != "xc":
        return "bench"
    if len(path) > 1 and path[1] in cell["switches"]:
        return "switch"
    return "cell"


def rms(values):
    return math.sqrt(sum(v * v for v in values))


def printed_figures(text, bench, corner):
    """The line that `signoff sim` prints for a run: BENCH CORNER: a=1, b=2 ..."""
    prefix = f"{bench} {corner}:"
    lines = [l for l in text.splitlines() if l.startswith(prefix)]
    if len(lines) != 1:
        raise BudgetError(f"signoff sim {bench} at {corner}: no line '{prefix} ...' in its output")
    out = {}
    for item in lines[0][len(prefix):].split(","):
        name, _, value = item.strip().partition("=")
        try:
            out[name] = float(value)
        except ValueError:
            pass
    return out


def signoff_sim(bench, corner, config=CONFIG, out_dir=None):
    out_dir = out_dir or WORK / corner / f"sim_{bench}"
    command = ["signoff", "sim", str(config.relative_to(kit.ROOT)), bench,
               "--corner", corner, "--out", str(out_dir.relative_to(kit.ROOT))]
    r = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True, timeout=3600)
    # exit 1 also means a row of the configuration was missed; the figures are checked below
    if r.returncode not in (0, 1):
        raise BudgetError(f"{' '.join(command)} exited {r.returncode}: "
                          f"{(r.stdout + r.stderr).strip().splitlines()[-3:]}")
    return printed_figures(r.stdout, bench, corner)


def ceff_from_vsense(vsense, vdd):
    """C in fF from the cell-output Vsense of the 0.5 and 1.0 fF cells, solved as
    the row's post script solves it."""
    try:
        return vsense_post.ceff_from_vsense(vsense, N, vdd, 0.5, 1.0)
    except vsense_post.WaveError as e:
        raise BudgetError(str(e))


def run_cell_bench(corner):
    figs = need(signoff_sim("cell", corner),
                ["vsense_cell_mv", "ceff_steps_ff", "sys_mv", "settle_pct", "swap_step_mv",
                 "hold_step_mv", "droop_mv", "vout8_1p0_mv"], f"cell bench, {corner}")
    vdd = kit.corners()[corner]["vdd"]
    figs["c_eff"] = ceff_from_vsense(figs["vsense_cell_mv"] * 1e-3, vdd) * 1e-15
    return figs


def probe_deck(cell):
    levels = {"ph1": "0", "ph1b": "{vdd}", "ph2": "0", "ph2b": "{vdd}",
              "rsti": "{vdd}", "rstib": "0", "chop": "0", "chopb": "{vdd}"}
    nets = [PORT_NETS[p] for p in cell["ports"]]
    sources = "".join(f"V{n.upper()} {n} 0 {levels[n]}\n" for n in nets if n in levels)
    gm_lines = ""
    for t in cell["pair"] + cell["mirror"]:
        device = f"m.xc.{cell['ota']}.{t['name'].lower()}.msky130_fd_pr__{t['model']}"
        gm_lines += f"let g = @{device}[gm]\necho \"gm_{t['name'].lower()} = $&g\"\n"
    return f"""* probe: plate capacitance with S1 and S2 open and SR closed, and the gm of pair and mirror
.include {kit.ROOT}/benches/vstart.inc
VDD vdda 0 {{vdd}}
VVS vstart 0 {{vstart}}
IB vdda ibias 1u
XB vdda 0 ibias vbn bias
{sources}XC {' '.join(nets)} sensor_cell
VX plate 0 dc {{vstart}} ac 1
CW out 0 50f
.control
set num_threads=1
op
{gm_lines}let x_lo = v(vstart) - 0.3
set x_lo = "$&x_lo"
ac lin 1 100k 100k
let c = -imag(i(vx)) / (2 * pi * 100e3)
echo "cx_hi = $&c"
alter vx dc = $x_lo
ac lin 1 100k 100k
let c = -imag(i(vx)) / (2 * pi * 100e3)
echo "cx_lo = $&c"
.endc
.end
"""


def run_probe(corner, cells_dir, cell):
    out = kit.run(compose(corner, cells_dir, probe_deck(cell)), WORK / corner / "probe")
    names = ["cx_hi", "cx_lo"] + [f"gm_{t['name'].lower()}" for t in cell["pair"] + cell["mirror"]]
    figs = need(figures(out), names, f"probe, {corner}")
    if not all(0 < figs[n] < 1e-12 for n in ("cx_hi", "cx_lo")):
        raise BudgetError(f"probe, {corner}: plate capacitance out of range {figs}")
    return figs


def checked_cases(out, cases, where):
    """Total and device shares of each case; the shares must add up to the total."""
    figs = figures(out)
    shares = noise_sections(out)
    result = {}
    for case in cases:
        name = figure_name(case)
        total = need(figs, [name], where)[name] * 1e-6
        parts = shares.get(case)
        if not parts:
            raise BudgetError(f"{where}: no device shares for {case}")
        if abs(rms(parts.values()) - total) > 0.02 * total:
            raise BudgetError(f"{where}, {case}: shares {rms(parts.values()):.3g} V "
                              f"do not add up to the total {total:.3g} V")
        result[case] = {"total": total, "shares": parts}
    return result


def run_noise(corner, cells_dir):
    out = kit.run(compose(corner, cells_dir, schematic_noise_body()), WORK / corner / "noise")
    cases = [f"{stem}_{chop}" for chop in CHOP_STATES for stem in
             ("ph2_hi_out_minus_y", "ph2_lo_out_minus_y", "ph2_hi_y", "ph2_lo_y",
              "hold_hi_out_minus_y", "hold_lo_out_minus_y", "hold_hi_y", "hold_lo_y",
              "hold_hi_out", "hold_lo_out", "lowf_out_minus_y")]
    return checked_cases(out, cases, f"noise deck, {corner}")


def run_charge(corner, cells_dir, c_shield, c_xg, c_y):
    """The noise deck's circuit in PH2, probing the charge that the plate takes
    off Y when S2 opens, (C_sh + C_Xg + C_f) Y - C_sh OUT, over C_Y."""
    body = schematic_noise_body()
    if body.count(".control") != 1:
        raise BudgetError(f"{NOISE_BENCH.name}: expected one .control block")
    circuit = body[:body.index(".control")]
    weight_y = (c_shield + c_xg + C_F) / c_y
    weight_out = c_shield / c_y
    runs = ""
    for chop, level_on in zip(CHOP_STATES, ("$vdd_now", "0")):
        level_off = "0" if level_on != "0" else "$vdd_now"
        for level in ("hi", "lo"):
            case = f"charge_{level}_{chop}"
            runs += f"""alter vchop dc = {level_on}
alter vchopb dc = {level_off}
alter vtie dc = $tie_{level}
destroy all
let uv = 1e6
noise v(charge) vbez dec 20 200k 3G 1
let uv = 1e6*onoise_total
echo "onoise_{case}_uv = $&uv"
echo "noise case {case}"
print all
"""
    deck = circuit + f"""BCHARGE charge 0 v = {weight_y:.6g}*v(xc.y) - {weight_out:.6g}*v(out)
.control
set num_threads=1
op
let vdd_now = v(vdda)
set vdd_now = "$&vdd_now"
let tie = v(vstart)
set tie_hi = "$&tie"
let tie = v(vstart) - 0.3
set tie_lo = "$&tie"
{runs}.endc
.end
"""
    out = kit.run(compose(corner, cells_dir, deck), WORK / corner / "charge")
    cases = [f"charge_{level}_{chop}" for chop in CHOP_STATES for level in ("hi", "lo")]
    return checked_cases(out, cases, f"charge run, {corner}")


def figure_name(case):
    return f"onoise_{case}_uv"


# the budget

def circuit_noise(case, cell, exclude=()):
    """Noise of a case without the switches (their kT/C is a term of its own)
    and without the bench's finger and tie resistors."""
    return rms(v for n, v in case["shares"].items()
               if classify(n, cell) in ("cell", "bias") and n not in exclude)


def budget(corner, cells_dir, cell, c_shield, c_plate_load):
    temp = kit.corners()[corner]["temp"]
    kt = BOLTZMANN * (temp + 273.15)
    bench = run_cell_bench(corner)
    probe = run_probe(corner, cells_dir, cell)
    noise = run_noise(corner, cells_dir)

    c_eff = bench["c_eff"]
    c_xg = c_plate_load + (probe["cx_hi"] + probe["cx_lo"]) / 2
    c_y = c_eff - c_xg - C_F
    if c_y <= 0:
        raise BudgetError(f"{corner}: C_Y {c_y:.3g} F is not positive")
    c_plate_side = c_shield + c_xg + C_F
    c_ser = c_plate_side * c_y / (c_plate_side + c_y)
    offset_gain = 1 + N * (c_shield + c_xg + C_F) / c_eff
    charge = run_charge(corner, cells_dir, c_shield, c_xg, c_y)

    # offset
    def side_area(devices):
        return sum(t["w"] * t["l"] for t in devices) / 2

    def pelgrom(devices):
        models = {t["model"] for t in devices}
        if len(models) != 1 or next(iter(models)) not in PELGROM:
            raise BudgetError(f"no Pelgrom coefficient for {models}")
        return PELGROM[models.pop()]

    gm_pair = sum(probe[f"gm_{t['name'].lower()}"] for t in cell["pair"])
    gm_mirror = sum(probe[f"gm_{t['name'].lower()}"] for t in cell["mirror"])
    sigma_pair = pelgrom(cell["pair"]) / math.sqrt(side_area(cell["pair"]))
    sigma_mirror = (pelgrom(cell["mirror"]) / math.sqrt(side_area(cell["mirror"]))
                    * gm_mirror / gm_pair)
    sigma_mirror_kept = 0.0 if cell["chopped"] else sigma_mirror
    sigma_vos = math.hypot(sigma_pair, sigma_mirror_kept)

    # noise figures taken from the deck, the worst of both Y levels and both chop states
    def cases(stem):
        return [f"{stem.replace('*', level)}_{chop}" for level in ("hi", "lo")
                for chop in CHOP_STATES]

    def worst(stem):
        return max(circuit_noise(noise[c], cell) for c in cases(stem))

    e_s2 = worst("ph2_*_out_minus_y")
    e_s1 = worst("hold_*_out_minus_y")
    y_hold = worst("hold_*_y")
    out_hold = max(rms(v for n, v in noise[c]["shares"].items() if classify(n, cell) != "bench")
                   for c in cases("hold_*_out"))
    # a chopped mirror's low-frequency noise alternates in sign like its offset
    mirror_sources = {f"m.xc.{cell['ota']}.{t['name'].lower()}.msky130_fd_pr__{t['model']}"
                      for t in cell["mirror"]} if cell["chopped"] else set()
    e_low = max(circuit_noise(noise[f"lowf_out_minus_y_{chop}"], cell, exclude=mirror_sources)
                for chop in CHOP_STATES)

    terms = [
        # name, per event (V), events, weight text
        ("reset kT/C_Y", math.sqrt(kt / c_y), 1, "sqrt(kT/C_Y)"),
        ("S1 kT/C", math.sqrt(kt * (c_shield + c_xg)) / c_eff, N, "sqrt(kT(C_sh+C_Xg))/C_eff"),
        ("S2 kT/C", math.sqrt(kt * c_ser) / c_y, N, "sqrt(kT C_ser)/C_Y"),
        ("OTA at S2 opening", e_s2 * (c_shield + c_xg) / c_eff, N,
         f"{e_s2 * 1e6:.0f} uV x (C_sh+C_Xg)/C_eff"),
        ("OTA at S1 opening", e_s1 * c_xg / c_eff, N, f"{e_s1 * 1e6:.0f} uV x C_Xg/C_eff"),
        # Y's swing through the pair's gate reaches the island through the
        # plate's capacitance to fixed nodes twice a transfer: X copies it at
        # S1's opening and takes it off at S2's. Both are taken as hold's, uncorrelated.
        ("gate coupling onto Y", math.sqrt(2) * y_hold * (c_xg + C_F) / c_eff, N,
         f"{y_hold * 1e6:.0f} uV x sqrt2 (C_Xg+C_f)/C_eff"),
        ("OTA below 200 kHz", e_low * offset_gain, 1, f"{e_low * 1e6:.1f} uV x offset gain"),
        ("readout in hold", out_hold, 1, "OUT in hold"),
    ]
    total = math.sqrt(sum(v * v * k for _, v, k, _ in terms))

    # charge view: what the plate carries off Y at S2's opening and onto the island at S1's
    def part(case, kind):
        return rms(v for n, v in case["shares"].items() if classify(n, cell) in kind)

    charge_switch = max(part(charge[c], ("switch",)) for c in charge)
    charge_circuit = max(part(charge[c], ("cell", "bias")) for c in charge)
    out_hold_circuit = worst("hold_*_out")
    charge_terms = [
        ("S1 kT/C", terms[1][1]),
        ("S2 opening, switches", charge_switch),
        ("S2 opening, circuit", charge_circuit),
        ("S1 opening, OUT", out_hold_circuit * (c_xg + C_F) / c_eff),
    ]
    once = sum(v * v for _, v, k, _ in terms if k == 1)
    charge_total = math.sqrt(once + N * sum(v * v for _, v in charge_terms))
    return {
        "corner": corner, "temp": temp, "bench": bench, "probe": probe, "noise": noise,
        "charge": charge, "charge_terms": charge_terms, "charge_total": charge_total,
        "c_eff": c_eff, "c_xg": c_xg, "c_y": c_y, "c_ser": c_ser,
        "c_shield": c_shield, "offset_gain": offset_gain, "gm_ratio": gm_mirror / gm_pair,
        "sigma_pair": sigma_pair, "sigma_mirror": sigma_mirror, "sigma_vos": sigma_vos,
        "offset": sigma_vos * offset_gain, "terms": terms, "total": total,
        "e_s2": e_s2, "e_s1": e_s1, "y_hold": y_hold, "out_hold": out_hold, "e_low": e_low,
    }


def top_shares(case, cell, count=4):
    items = sorted(case["shares"].items(), key=lambda kv: -kv[1])[:count]
    return [(".".join(source_path(n)), v, classify(n, cell)) for n, v in items]


def report(b, cell):
    lines = [
        f"corner {b['corner']}: cell bench vsense_cell_mv {b['bench']['vsense_cell_mv']:.2f}, "
        f"ceff_steps_ff {b['bench']['ceff_steps_ff']:.2f}",
        f"  C_eff {b['c_eff'] * 1e15:.2f} fF (from vsense_cell_mv), C_Xg {b['c_xg'] * 1e15:.2f} fF, "
        f"C_Y {b['c_y'] * 1e15:.2f} fF, C_ser {b['c_ser'] * 1e15:.2f} fF",
        f"  offset: pair {b['sigma_pair']:.2f} mV, mirror {b['sigma_mirror']:.2f} mV "
        f"(gm3/gm1 {b['gm_ratio']:.2f}{', chopped: cancels' if cell['chopped'] else ''}), "
        f"sigma(Vos) {b['sigma_vos']:.2f} mV x gain {b['offset_gain']:.1f} = "
        f"{b['offset']:.1f} mV at n = {N}",
        f"  {'noise term':<24}{'each mV':>9}{'times':>7}{'n=8 mV':>9}  weight",
    ]
    for name, value, count, weight in b["terms"]:
        lines.append(f"  {name:<24}{value * 1e3:>9.3f}{count:>7}"
                     f"{value * 1e3 * math.sqrt(count):>9.3f}  {weight}")
    lines.append(f"  {'sum (rms)':<24}{'':>16}{b['total'] * 1e3:>9.3f}")
    lines.append("  charge view, per transfer:")
    for name, value in b["charge_terms"]:
        lines.append(f"  {name:<24}{value * 1e3:>9.3f}{N:>7}{value * 1e3 * math.sqrt(N):>9.3f}")
    lines.append(f"  {'sum (rms), charge view':<24}{'':>16}{b['charge_total'] * 1e3:>9.3f}")
    lines.append("  largest shares (uV rms), the larger chop state:")
    cases = {**b["noise"], **b["charge"]}
    for stem in ("ph2_lo_out_minus_y", "ph2_lo_y", "hold_lo_y", "hold_lo_out",
                 "lowf_out_minus_y", "charge_lo"):
        case = max((f"{stem}_{chop}" for chop in CHOP_STATES), key=lambda c: cases[c]["total"])
        tops = ", ".join(f"{n} {v * 1e6:.0f}" for n, v, _ in top_shares(cases[case], cell))
        lines.append(f"    {case} {cases[case]['total'] * 1e6:.0f}: {tops}")
    return "\n".join(lines)


def cells_commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=kit.ROOT, capture_output=True,
                              text=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "cells") or "unknown"
    return commit + (" with local changes" if git("status", "--porcelain", "--", "cells") else "")


def write_table(b, cell):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"budget_{b['corner']}.csv"
    rows = [
        ("vsense_cell", b["bench"]["vsense_cell_mv"], "mV"),
        ("ceff_bench_steps", b["bench"]["ceff_steps_ff"], "fF"),
        ("sys_out_minus_y", b["bench"]["sys_mv"], "mV"),
        ("settle", b["bench"]["settle_pct"], "%"),
        ("c_eff", b["c_eff"] * 1e15, "fF"),
        ("c_xg", b["c_xg"] * 1e15, "fF"),
        ("c_y", b["c_y"] * 1e15, "fF"),
        ("c_ser", b["c_ser"] * 1e15, "fF"),
        ("c_shield", b["c_shield"] * 1e15, "fF"),
        ("offset_gain", b["offset_gain"], ""),
        ("gm_mirror_over_pair", b["gm_ratio"], ""),
        ("sigma_pair", b["sigma_pair"], "mV"),
        ("sigma_mirror", b["sigma_mirror"], "mV"),
        ("mirror_chopped", int(cell["chopped"]), ""),
        ("sigma_vos", b["sigma_vos"], "mV"),
        ("offset_sigma_n8", b["offset"], "mV"),
        ("noise_ota_s2", b["e_s2"] * 1e6, "uV"),
        ("noise_ota_s1", b["e_s1"] * 1e6, "uV"),
        ("noise_y_hold", b["y_hold"] * 1e6, "uV"),
        ("noise_out_hold", b["out_hold"] * 1e6, "uV"),
        ("noise_ota_low_band", b["e_low"] * 1e6, "uV"),
    ]
    for name, value, count, _ in b["terms"]:
        key = re.sub(r"\W+", "_", name.lower()).strip("_")
        rows.append((f"term_{key}", value * 1e3, "mV"))
        rows.append((f"term_{key}_n8", value * 1e3 * math.sqrt(count), "mV"))
    rows.append(("noise_sum_n8", b["total"] * 1e3, "mV rms"))
    for name, value in b["charge_terms"]:
        key = re.sub(r"\W+", "_", name.lower()).strip("_")
        rows.append((f"charge_view_{key}", value * 1e3, "mV"))
    rows.append(("charge_view_sum_n8", b["charge_total"] * 1e3, "mV rms"))
    for case, data in sorted({**b["noise"], **b["charge"]}.items()):
        rows.append((f"deck_{case}", data["total"] * 1e6, "uV"))
        for rank, (source, value, _) in enumerate(top_shares(data, cell), 1):
            rows.append((f"share_{case}_{rank}_{source}", value * 1e6, "uV"))
    with open(path, "w", newline="") as f:
        f.write(f"# generated by sizing/budget.py, corner {b['corner']}, "
                f"cells of commit {cells_commit()}\n")
        w = csv.writer(f)
        w.writerow(["quantity", "value", "unit"])
        for name, value, unit in rows:
            w.writerow([name, f"{value:.5g}", unit])
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=",".join(CORNERS))
    args = parser.parse_args()
    cells_dir = kit.ROOT / "cells"
    try:
        cell = cell_structure(cells_dir)
        c_shield, c_plate_load = bench_loads()
        for corner in args.corner.split(","):
            if corner not in kit.corners():
                raise BudgetError(f"unknown corner {corner}")
            b = budget(corner, cells_dir, cell, c_shield, c_plate_load)
            print(report(b, cell))
            print(f"  wrote {write_table(b, cell).relative_to(kit.ROOT)}")
    except (BudgetError, RuntimeError) as err:
        print(f"budget.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
