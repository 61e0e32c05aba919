#!/usr/bin/env python3
"""Power-up post script: the two frames that the power-up deck runs.

Reads the deck's wrdata waveform, 16 SAMPLE falls in two frames of eight
slots, and prints these figures as "name = value" lines:

  vsense_first_mv        Vsense of the --pair fingers in the first frame, the
                         smaller of the two sets of cells
  vsense_first_set<s>_mv the same for set s (set 0 holds each finger's first
                         cell, cells 0-3 in the default order)
  vsense_second_mv, vsense_second_set<s>_mv   the second frame's
  first_off_second_mv    largest |readout in the first frame - readout in the
                         second| over the cells

A waveform that cannot give the figures stops the script with exit status 1,
and no figure is printed.
"""
import argparse
import os
import sys

import numpy as np

import vsense as vs

SLOTS = 8


def frame_readouts(w, vhalf, frames=2):
    """AOUT at the SAMPLE falls, one row of eight a frame, after checking that
    slot k of every frame reads cell k."""
    t = vs.column(w, "time")
    sample = vs.column(w, "sample")
    falls = vs.crossings(t, sample, vhalf, rising=False)
    if len(falls) != frames * SLOTS:
        raise vs.WaveError(f"found {len(falls)} falling edges of SAMPLE, need {frames * SLOTS} "
                           f"for {frames} frames (truncated run or wrong frame)")
    rises = vs.sample_rises(t, sample, falls, vhalf)
    for k, (r, f) in enumerate(zip(rises, falls)):
        code = vs.sel_code(w, (r + f) / 2, vhalf)
        if code != k % SLOTS:
            raise vs.WaveError(f"SEL reads {code} in slot {k % SLOTS} of frame {k // SLOTS + 1}")
    return vs.readouts(t, vs.column(w, "aout"), falls).reshape(frames, SLOTS)


def figures(w, fingers, pair, vhalf):
    first, second = frame_readouts(w, vhalf)
    out = []
    for name, ro in (("first", first), ("second", second)):
        sets = vs.vsense(ro, fingers, *pair)
        out.append((f"vsense_{name}_mv", min(sets) * 1e3))
        out.extend((f"vsense_{name}_set{s}_mv", v * 1e3) for s, v in enumerate(sets))
    out.append(("first_off_second_mv", float(np.max(np.abs(first - second))) * 1e3))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wave", default="powerup_wave.txt", help="waveform file, in $SIGNOFF_DIR unless absolute")
    ap.add_argument("--pair", default="0.5,1.0", help="C_finger pair of Vsense, fF: small,large")
    ap.add_argument("--fingers", default=",".join(str(f) for f in vs.FINGERS_FF))
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    a = ap.parse_args(argv)
    here = os.environ.get("SIGNOFF_DIR", ".")
    path = a.wave if os.path.isabs(a.wave) else os.path.join(here, a.wave)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        print("powerup.py: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    fingers = [float(x) for x in a.fingers.split(",")]
    pair = tuple(float(x) for x in a.pair.split(","))
    try:
        figs = figures(vs.read_wave(path), fingers, pair, vdd / 2)
    except vs.WaveError as e:
        print(f"powerup.py: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
