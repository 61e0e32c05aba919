#!/usr/bin/env python3
"""The datasheet's staircase plot of Ebetrace from the row bench's waveform."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vsense as post  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    plt = None

CELLS = (0, 1, 2, 3)
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


class PlotError(Exception):
    """An input cannot give the plot."""


def supply_of(wave):
    vdd = float(np.max(post.column(wave, "sample")))
    if vdd < 1.0:
        raise PlotError(f"SAMPLE never rises above {vdd:.2f} V: no frame in the waveform")
    return vdd


def staircase(wave_path, png, note):
    try:
        wave = post.read_wave(wave_path)
        t = post.column(wave, "time")
        vdd = supply_of(wave)
        sample = post.column(wave, "sample")
        aout = post.column(wave, "aout")
        falls = post.sample_falls(t, sample, vdd / 2)
        readouts = post.readouts(t, aout, falls)
        en_rise, ends = post.transfer_times(t, post.column(wave, "en"), post.column(wave, "rst"),
                                            vdd / 2, 500e-9)
        shields = [post.column(wave, f"shield{i}") for i in CELLS]
    except post.WaveError as e:
        raise PlotError(str(e))
    if len(ends) != 8:
        raise PlotError(f"EN was high for {len(ends)} transfers, the plot is of an n = 8 frame")

    us = t * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.2), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})

    # cell outputs
    for i, v, color in zip(CELLS, shields, COLORS):
        top.plot(us, v, color=color, lw=0.9, label=f"SHIELD{i} ({post.FINGERS_FF[i]:g} fF)")
    top.axvspan(en_rise * 1e6, ends[-1] * 1e6, color="0.92", zorder=0)
    low, high = top.get_ylim()
    top.set_ylim(low, high + 0.08 * (high - low))
    top.text((en_rise + ends[-1]) / 2 * 1e6, high, "EN, 8 transfers", ha="center", fontsize=8)
    top.text((falls[0] + falls[-1]) / 2 * 1e6, high, "hold, readout slots 0-7", ha="center",
             fontsize=8)
    top.set_ylabel("cell output (V)")
    top.legend(fontsize=8, loc="lower left")
    top.grid(alpha=0.3)

    # readout
    bottom.plot(us, aout, color="black", lw=0.9, label="AOUT")
    bottom.plot(us, sample * 0.1 + float(np.min(aout)) - 0.15, color="tab:purple", lw=0.8,
                label="SAMPLE (scaled)")
    bottom.plot(falls * 1e6, readouts, "o", ms=3.5, color="tab:red", label="readout at SAMPLE fall")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("AOUT (V)")
    bottom.legend(fontsize=8, loc="lower left")
    bottom.grid(alpha=0.3)

    if note:
        fig.text(0.01, 0.005, note, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return readouts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("plot", choices=("staircase",))
    ap.add_argument("source", help="row_wave.txt of the row bench")
    ap.add_argument("png")
    ap.add_argument("--note", default="", help="run named under the plot")
    a = ap.parse_args(argv)
    if plt is None:
        print("plots.py: matplotlib is not installed (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1
    try:
        values = staircase(a.source, a.png, a.note)
        for i, v in enumerate(values):
            print(f"readout_{i}_mv = {v * 1e3:.6g}")
    except PlotError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    print(f"wrote {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
