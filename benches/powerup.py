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
    a = vs.post_args("powerup_wave.txt", __doc__.splitlines()[0]).parse_args(argv)
    return vs.run_post(a, "powerup.py",
                       lambda wave, fingers, pair, vdd: figures(wave, fingers, pair, vdd / 2))


if __name__ == "__main__":
    sys.exit(main())
