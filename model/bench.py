"""The model bench: block runs at one corner, the model, and the transistor
cells it is compared with. Run by the sign-off command (command bench `model`)
or by hand with --header, --netlist and --dir.

Prints noise_mv (rms at AOUT after 8 transfers, an estimate from .noise and
kT/C terms) and vsense_err_pct (|model/transistors - 1| of the cell-output
Vsense, 0.5 against 1.0 fF at n = 8, benches/cell.sp in the same run).
"""
import argparse
import os
import sys
from pathlib import Path

from . import blocks, charge, fit

N = 8
SMALL, LARGE = 0.5e-15, 1.0e-15
TRANSISTOR_DECK = "cell.sp"


def estimate(block, n=N):
    cell = fit.cell(block)
    y0 = fit.start_level(block, cell)
    terms = charge.noise_terms(cell, fit.noise(block), n)
    return {
        "cell": cell, "y0": y0, "terms": terms,
        "noise": charge.total(terms),
        "vsense": charge.vsense(cell, SMALL, LARGE, y0, n),
        "vsense_aout": charge.vsense(cell, SMALL, LARGE, y0, n, at_aout=True),
    }


def report(block, result, vsense_transistors):
    cell = result["cell"]
    x = block["xfer"]
    err = abs(result["vsense"] / vsense_transistors - 1) * 100
    lines = [
        f"noise_mv = {result['noise'] * 1e3:.4f}",
        f"vsense_err_pct = {err:.4f}",
        f"vsense_model_mv = {result['vsense'] * 1e3:.3f}",
        f"vsense_transistors_mv = {vsense_transistors * 1e3:.3f}",
        f"vsense_model_aout_mv = {result['vsense_aout'] * 1e3:.3f}",
        f"c_eff_ff = {cell.c_eff() * 1e15:.3f}",
        f"c_y_ff = {cell.c_y * 1e15:.3f}",
        f"c_xg_ff = {cell.c_xg * 1e15:.3f}",
        f"follower_gain = {cell.gain:.5f}",
        f"buffer_gain = {cell.buffer_gain:.5f}",
        f"tracking_mv = {cell.error * 1e3:.4f}",
        f"injection_mv = {cell.injection * 1e3:.4f}",
        f"sr_injection_mv = {x['sr_z'] * 1e3:.4f}",
        f"s2_opening_mv = {sum(x[f's2_z_{k}'] for k in fit.MOVES) / len(fit.MOVES) * 1e3:.4f}",
        f"ph1_chop_mv = {sum(x[f'ph1_z_{k}'] for k in fit.MOVES) / len(fit.MOVES) * 1e3:.4f}",
    ]
    for name, value, count in result["terms"]:
        lines.append(f"term_{name}_mv = {value * count ** 0.5 * 1e3:.4f}")
    return "\n".join(lines)


def transistor_vsense(output):
    figs = blocks.need(blocks.figures(output), ["vsense_cell_mv"], TRANSISTOR_DECK)
    value = figs["vsense_cell_mv"] * 1e-3
    if value <= 0:
        raise blocks.BlockRunError(f"{TRANSISTOR_DECK}: Vsense {value} V")
    return value


def run(runner, corner, temp, vdd):
    outputs = runner.run_all(list(blocks.BLOCK_DECKS) + [TRANSISTOR_DECK])
    block = blocks.collect(outputs, runner.netlist, corner, temp, vdd)
    path = runner.workdir / "block_runs.json"
    blocks.save(block, path)
    block = blocks.load(path)
    return block, transistor_vsense(outputs[TRANSISTOR_DECK])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    try:
        if args.header:
            runner = blocks.Runner(args.header, args.netlist, args.dir)
        else:
            runner = blocks.Runner.from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        block, vsense_transistors = run(runner, corner, temp, vdd)
        print(report(block, estimate(block), vsense_transistors))
    except (blocks.BlockRunError, OSError, ValueError, KeyError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
