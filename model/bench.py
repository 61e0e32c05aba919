"""The model bench: block runs at one corner, the model, and the transistor
row it is compared with. Run by the sign-off command (command bench `model`)
or by hand with --header, --netlist and --dir.

Prints noise_mv (rms at AOUT after 8 transfers, an estimate from .noise
runs of the charge through each switch before it opens) and
vsense_err_pct (|model/transistors - 1| of Vsense at AOUT at SAMPLE's fall,
0.5 against 1.0 fF at n = 8, against the row run in the same bench), and the
same agreement at n = 4 and at n = 16 (0.2 against 0.5 fF).
"""
import argparse
import functools
import importlib.util
import os
import sys

from . import blocks, charge, fit

N = 8
FF = 1e-15
# transfers, then the finger pair whose Vsense is compared at that count
COUNTS = {4: (0.5, 1.0), 8: (0.5, 1.0), 16: (0.2, 0.5)}
ROW_DECKS = {n: f"model_row{n}.sp" for n in COUNTS}
# the reset sequence of the frame: "ph1" holds PH1 through reset, "ph2" ends
# reset with a PH2 in which SR opens, "ph2_soft" as ph2 with SR's PMOS open first
RESET_SEQUENCE = "ph2"


@functools.lru_cache(maxsize=None)
def vsense_module():
    path = blocks.BENCHES / "vsense.py"
    if not path.exists():
        raise blocks.BlockRunError(f"missing {path}")
    spec = importlib.util.spec_from_file_location("vsense", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def slots(pair):
    fingers = vsense_module().FINGERS_FF
    return tuple(fingers.index(c) for c in pair)


def estimate(block, sequence=RESET_SEQUENCE, n=N):
    cell = fit.cell(block)
    y0 = fit.start_level(block, cell)
    terms = charge.noise_terms(cell, fit.noise(block, sequence), n)
    aout = {}
    for count, pair in COUNTS.items():
        small, large = (c * FF for c in pair)
        aout[count] = charge.vsense_aout(cell, small, large, y0, count, slots(pair))
    return {
        "cell": cell, "y0": y0, "terms": terms,
        "noise": charge.total(terms),
        "ktc_floor": charge.ktc_floor(cell, fit.field(block, "c_f"), fit.field(block, "temp"), n),
        "vsense_cell": charge.vsense(cell, 0.5 * FF, 1.0 * FF, y0, n),
        "vsense_aout": aout,
    }


def agreement(model, transistors):
    return abs(model / transistors - 1) * 100


def report(block, result, rows):
    cell = result["cell"]
    x = block["xfer"]
    lines = [
        f"noise_mv = {result['noise'] * 1e3:.4f}",
        f"vsense_err_pct = {agreement(result['vsense_aout'][N], rows[N]):.4f}",
    ]
    for count in COUNTS:
        if count != N:
            lines.append(f"vsense_err_n{count}_pct = "
                         f"{agreement(result['vsense_aout'][count], rows[count]):.4f}")
    for count in COUNTS:
        lines.append(f"vsense_model_n{count}_mv = {result['vsense_aout'][count] * 1e3:.3f}")
        lines.append(f"vsense_row_n{count}_mv = {rows[count] * 1e3:.3f}")
    for other in charge.RESET_SEQUENCES:
        figure = charge.total(charge.noise_terms(cell, fit.noise(block, other), N))
        lines.append(f"noise_reset_{other}_mv = {figure * 1e3:.4f}")
    soft_uv = block["reset"]["reset_ph2_soft_qsr"]["event"] * 1e6
    lines += [
        f"soft_state_charge_uv_on_1p = {soft_uv:.3f}",
        f"ktc_floor_mv = {result['ktc_floor'] * 1e3:.4f}",
        f"vsense_cell_model_mv = {result['vsense_cell'] * 1e3:.3f}",
        f"c_eff_ff = {cell.c_eff() * 1e15:.3f}",
        f"c_y_ff = {cell.c_y * 1e15:.3f}",
        f"c_xg_ff = {cell.c_xg * 1e15:.3f}",
        f"follower_gain = {cell.gain:.5f}",
        f"follower_gain_op = {fit.operating_gain(block):.5f}",
        f"buffer_gain = {cell.buffer_gain:.5f}",
        f"aout_gain = {cell.aout_gain:.5f}",
        f"tracking_mv = {cell.error * 1e3:.4f}",
        f"injection_mv = {cell.injection * 1e3:.4f}",
        f"hold_entry_mv = {cell.hold_entry[2] * 1e3:.4f}",
        f"hold_slope_mv_per_v = {cell.hold_slope[2] * 1e3:.3f}",
        f"sr_injection_mv = {x['sr_z'] * 1e3:.4f}",
        f"s2_opening_mv = {sum(x[f's2_z_{k}'] for k in fit.MOVES) / len(fit.MOVES) * 1e3:.4f}",
        f"ph1_chop_mv = {sum(x[f'ph1_z_{k}'] for k in fit.MOVES) / len(fit.MOVES) * 1e3:.4f}",
    ]
    for name, value, count in result["terms"]:
        lines.append(f"term_{name}_mv = {value * count ** 0.5 * 1e3:.4f}")
    return "\n".join(lines)


def row_vsense(runner, count, vdd):
    """AOUT of the smaller finger minus the larger at SAMPLE's fall, the smaller of
    the two sets of cells, from the row deck's waveform."""
    vs = vsense_module()
    path = runner.workdir / ROW_DECKS[count].removesuffix(".sp") / "row_wave.txt"
    try:
        wave = vs.read_wave(str(path))
        t = vs.column(wave, "time")
        falls = vs.sample_falls(t, vs.column(wave, "sample"), vdd / 2)
        values = vs.readouts(t, vs.column(wave, "aout"), falls)
        value = min(vs.vsense(values, vs.FINGERS_FF, *COUNTS[count]))
    except vs.WaveError as err:
        raise blocks.BlockRunError(f"{ROW_DECKS[count]}: {err}")
    if value <= 0:
        raise blocks.BlockRunError(f"{ROW_DECKS[count]}: Vsense {value} V")
    return value


def run(runner, corner, temp, vdd):
    # the long row runs first, so the two ngspice jobs end close together
    decks = [ROW_DECKS[16], ROW_DECKS[8], ROW_DECKS[4], *blocks.BLOCK_DECKS]
    outputs = runner.run_all(decks)
    block = blocks.collect(outputs, runner.netlist, corner, temp, vdd)
    path = runner.workdir / "block_runs.json"
    blocks.save(block, path)
    block = blocks.load(path)
    return block, {count: row_vsense(runner, count, vdd) for count in COUNTS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--reset-sequence", choices=charge.RESET_SEQUENCES,
                        default=RESET_SEQUENCE)
    args = parser.parse_args(argv)
    try:
        if args.header:
            runner = blocks.Runner(args.header, args.netlist, args.dir)
        else:
            runner = blocks.Runner.from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        block, rows = run(runner, corner, temp, vdd)
        result = estimate(block, args.reset_sequence)
        print(report(block, result, rows))
    except (blocks.BlockRunError, OSError, ValueError, KeyError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
