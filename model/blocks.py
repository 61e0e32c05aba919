"""Block runs of the charge-transfer model, at one corner.

Every deck is built from the kit header and the sensor cell that the sign-off
command hands to the model bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the
schematic blocks around the cell, and a bench deck from benches/.
"""
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SCHEMATIC_BLOCKS = ("bias", "clkgen", "bezel_drv", "colmux", "outbuf")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}
FAILED = 1e5


class BlockRunError(RuntimeError):
    pass


def spice_number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise BlockRunError(f"not a SPICE number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def plate_params(path=BENCHES / "plate.inc"):
    """cdrawn, cplate_gnd and cout_wire of the drawn cell."""
    if not path.exists():
        raise BlockRunError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        if m:
            found[m.group(1)] = spice_number(m.group(2))
    missing = {"cdrawn", "cplate_gnd", "cout_wire"} - found.keys()
    if missing:
        raise BlockRunError(f"{path.name}: no {sorted(missing)}")
    return found


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def need(figs, names, where):
    got = {}
    for name in names:
        value = figs.get(name)
        if value is None or not math.isfinite(value) or abs(value) >= FAILED:
            raise BlockRunError(f"{where}: no valid figure {name} ({value})")
        got[name] = value
    return got


def noise_shares(text):
    """Per noise case: {source: V rms}, the device totals only."""
    sections, case = {}, None
    for line in text.splitlines():
        if line.startswith("noise case "):
            case = line.split()[2]
            sections[case] = {}
            continue
        m = re.fullmatch(r"onoise_total([._])(\S+)\s*=\s*(\S+)", line.strip())
        if m and case:
            sections[case][m.group(2)] = float(m.group(3))
    totals = {}
    for case, items in sections.items():
        # a source's own parts (.id, .1overf, _thermal ...) follow its total
        totals[case] = {n: v for n, v in items.items()
                        if not any(n[:i] in items for i, c in enumerate(n) if c in "._")}
    return totals


class Runner:
    """Composes and runs the decks of one corner in a work folder."""

    def __init__(self, header, netlist, workdir, cells_dir=ROOT / "cells"):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.cells_dir = Path(cells_dir)
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BlockRunError(f"missing {path}")
        # written afresh for every runner, so a folder reused for another netlist
        # never keeps an old probe copy
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.probe = self.workdir / f"{PROBE_CELL}.spice"
        self.probe.write_text(probe_cell(self.netlist))

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"])
        except KeyError as e:
            raise BlockRunError(f"not run by the sign-off command: no {e.args[0]}")

    def deck(self, bench):
        path = BENCHES / bench
        if not path.exists():
            raise BlockRunError(f"missing deck {path}")
        lines = self.inline(path.read_text()).splitlines()
        blocks = []
        for name in SCHEMATIC_BLOCKS:
            cell = self.cells_dir / f"{name}.spice"
            if not cell.exists():
                raise BlockRunError(f"missing cell {cell}")
            blocks.append(f".include {cell}")
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}",
                          f".include {self.probe}", *blocks, *lines[1:]]) + "\n"

    def inline(self, text):
        """The deck with its project includes in place and $ROOT resolved, as the
        sign-off command reads a deck."""
        out = []
        for line in text.splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
                path = ROOT / words[1][len("$ROOT/"):]
                if not path.exists():
                    raise BlockRunError(f"missing include {path}")
                out.append(self.inline(path.read_text()))
            else:
                out.append(line.replace("$ROOT", str(ROOT)))
        return "\n".join(out)

    @staticmethod
    def local_cosim(text, folder):
        """ngspice lowers the case of a d_cosim path, so each co-simulated model
        is copied into the run's folder under a lower-case name, as the sign-off
        command does."""
        def copy(match):
            source = Path(match.group(1))
            if not source.exists():
                raise BlockRunError(f"missing co-simulation model {source}")
            name = f"cosim{copy.count}.vvp"
            copy.count += 1
            shutil.copyfile(source, folder / name)
            return f'sim_args=["./{name}"]'
        copy.count = 0
        return re.sub(r'sim_args=\["([^"]+)"\]', copy, text)

    def run(self, bench, timeout=1800):
        folder = self.workdir / Path(bench).stem
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(self.local_cosim(self.deck(bench), folder))
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
        out = r.stdout + r.stderr
        (folder / "run.log").write_text(out)
        bad = [l for l in out.splitlines()
               if l.lower().startswith("error") or "simulation interrupted" in l.lower()
               or "doanalyses" in l.lower()]
        if r.returncode != 0 or bad:
            raise BlockRunError(f"ngspice failed on {bench} in {folder}: "
                                f"{bad[:3] or ['exit %d' % r.returncode]}")
        return out

    def run_all(self, benches):
        # two ngspice jobs at once, one thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            outs = list(pool.map(self.run, benches))
        return dict(zip(benches, outs))


# the cell's devices

ISLAND_NETS = {"plate", "out", "y", "vstart"}


def netlist_text(netlist, depth=0):
    """The netlist with its .include lines in place. The sign-off command hands
    over a file that may only include the configured netlist (a per-cell
    netlist key), so the cell's devices are read through the include."""
    path = Path(netlist)
    if not path.exists():
        raise BlockRunError(f"missing netlist {path}")
    if depth > 4:
        raise BlockRunError(f"{path}: includes nested too deep")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip('"\''))
            if not target.is_absolute():
                target = path.parent / target
            out.append(netlist_text(target, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def cell_devices(netlist):
    """Switches and input pair of the simulated sensor cell, by instance name."""
    text = netlist_text(netlist)
    switches, pair, inside = set(), set(), False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "sensor_cell"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x") or len(words) < 6:
            continue
        if not words[5].startswith("sky130_fd_pr__") or "fet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if {drain, source} <= ISLAND_NETS and drain != source:
            switches.add(words[0])
        elif gate in ("y", "out") and drain != source and {drain, source} != {"vssa"}:
            pair.add(words[0])
    if len(switches) < 6 or len(pair) < 2:
        raise BlockRunError(f"{netlist}: switches {sorted(switches)}, pair {sorted(pair)}: "
                            "expected S1, S2 and SR and a pair")
    return switches, pair


# each switch's terminal on the node whose charge its opening freezes
PROBED_SIDE = {"sr": ("y", "vstart"), "s2": ("y", "plate"), "s1": ("plate", "out")}
PROBE_PORTS = ("Y", "SR_Y", "S2_Y", "S1_PLATE")
PROBE_CELL = "sensor_cell_probe"


def probe_cell(netlist):
    """The sensor cell with each switch's path brought out to ports, so that a
    bench can put a 0 V source in series with it: SR and S2 reach Y through
    SR_Y and S2_Y, and S1 reaches the plate through S1_PLATE."""
    lines, inside, found = [], False, {k: 0 for k in PROBED_SIDE}
    for line in netlist_text(netlist).splitlines():
        words = line.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", "sensor_cell"]:
            inside = True
            lines.append(" ".join([".subckt", PROBE_CELL, *words[2:], *PROBE_PORTS]))
            continue
        if not inside:
            continue
        if low and low[0] == ".ends":
            lines.append(f".ends {PROBE_CELL}")
            break
        if (low and low[0].startswith("x") and len(low) >= 6
                and low[5].startswith("sky130_fd_pr__") and "fet" in low[5]):
            ends = {low[1], low[3]}
            for switch, (side, other) in PROBED_SIDE.items():
                if ends == {side, other}:
                    at = 1 if low[1] == side else 3
                    words[at] = f"{switch}_{side}"
                    found[switch] += 1
        lines.append(" ".join(words))
    if not inside or any(count < 1 for count in found.values()):
        raise BlockRunError(f"{netlist}: no sensor_cell with SR, S2 and S1 to probe ({found})")
    return "\n".join(lines) + "\n"


def source_kind(name, switches, pair):
    parts = name.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts[0] == "xc" and len(parts) > 1:
        if parts[1] in switches:
            return "switch"
        if parts[1] in pair:
            return "pair"
        return "cell"
    if parts[0].startswith("xl"):
        return "cell"
    if parts[0] in ("xb", "xm", "xo"):
        return "readout" if parts[0] != "xb" else "cell"
    return "bench"


def rms(values):
    return math.sqrt(sum(v * v for v in values))


def noise_cases(text, names, switches, pair, where):
    """Per case: the circuit's noise without the switches and without the
    bench's ties, finger and probes, the same with the switches (for a charge
    through a switch before it opens), and the pair's alone."""
    figs = figures(text)
    shares = noise_shares(text)
    out = {}
    for case in names:
        total = need(figs, [f"onoise_{case}_uv"], where)[f"onoise_{case}_uv"] * 1e-6
        parts = shares.get(case)
        if not parts:
            raise BlockRunError(f"{where}: no device shares for {case}")
        if abs(rms(parts.values()) - total) > 0.02 * total:
            raise BlockRunError(f"{where}, {case}: shares do not add up to {total:.3g} V")
        kinds = {}
        for source, value in parts.items():
            kinds.setdefault(source_kind(source, switches, pair), []).append(value)
        circuit = kinds.get("cell", []) + kinds.get("pair", []) + kinds.get("readout", [])
        out[case] = {
            "total": total,
            "circuit": rms(circuit),
            # what a switch's opening freezes: the circuit and the switches' own noise
            "event": rms(circuit + kinds.get("switch", [])),
            "pair": rms(kinds.get("pair", [])),
            "switch": rms(kinds.get("switch", [])),
            "bench": rms(kinds.get("bench", [])),
        }
    return out


NOISE_DECK_CASES = [f"{stem}_{chop}" for chop in ("c1", "c0") for stem in (
    "ph2_hi_qs2", "ph2_lo_qs2", "hold_hi_qs1", "hold_lo_qs1", "lowf_out_minus_y")]
RESET_CASES = [f"reset_{sequence}_qsr" for sequence in ("ph1", "ph2", "ph2_soft")]
BLOCK_DECKS = ("model_xfer.sp", "cell_noise.sp", "model_reset.sp", "model_hold.sp",
               "model_plate.sp")
TRANSFERS = 8
SLOTS = 8
# the integrators of the charge probes are 1 pF
PROBE_FARAD = 1e-12


def collect(outputs, netlist, corner, temp, vdd):
    """The block figures that the model takes, as one JSON-ready dict."""
    switches, pair = cell_devices(netlist)
    xfer = figures(outputs["model_xfer.sp"])
    names = ["y_f_0", "y_z_0", "sr_f", "sr_z"] + [f"bez_{k}" for k in range(1, TRANSFERS + 1)]
    names += [f"{q}_{c}_{k}" for k in range(1, TRANSFERS + 1) for c in "fz"
              for q in ("y", "e", "s2", "ph1")]
    names += [f"hold_{c}_{i}" for i in range(SLOTS) for c in "fz"]
    xfer = need(xfer, names, "model_xfer.sp")
    noise_text = outputs["cell_noise.sp"]
    deck = need(figures(noise_text), ["y_hi_v_c1", "out_hi_v_c1", "y_lo_v_c1", "out_lo_v_c1"],
                "cell_noise.sp")
    hold_text = outputs["model_hold.sp"]
    hold = need(figures(hold_text), ["y_hi", "out_hi", "aout_hi", "y_lo", "out_lo", "aout_lo"],
                "model_hold.sp")
    plate = need(figures(outputs["model_plate.sp"]), ["cx_hi", "cx_lo"], "model_plate.sp")
    return {
        "corner": corner, "temp": temp, "vdd": vdd,
        "c_f": 1e-15, "c_shield": 80e-15,
        "plate_inc": plate_params(),
        "xfer": xfer,
        "plate": plate,
        "follower_op": deck,
        "noise": noise_cases(noise_text, NOISE_DECK_CASES, switches, pair, "cell_noise.sp"),
        "reset": noise_cases(outputs["model_reset.sp"], RESET_CASES, switches, pair,
                             "model_reset.sp"),
        "hold_op": hold,
        "readout": noise_cases(hold_text, ["hold_hi_aout", "hold_lo_aout"], switches, pair,
                               "model_hold.sp"),
        "switches": sorted(switches), "pair": sorted(pair),
    }


def save(block, path):
    Path(path).write_text(json.dumps(block, indent=1, sort_keys=True) + "\n")


def load(path):
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"missing block-run file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise BlockRunError(f"{path}: {e}")
