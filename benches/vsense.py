#!/usr/bin/env python3
"""Vsense post script of the row benches (row, row16).

Reads the waveform that the row deck writes in its run folder (ngspice
`wrdata` with one time column and a header of vector names) and prints the
row's figures as "name = value" lines:

  readout_<i>_mv   AOUT at the end of slot i (last 5 ns averaged), slot ends
                   being the falling edges of SAMPLE (specification,
                   "Readout"); slot i reads cell i
  vsense_mv        readout of the smaller C_finger minus that of the larger,
                   for the pair named by --pair, the smaller of the two sets
                   of cells (specification, "Vsense")
  lin_err_pct      largest |Vsense(C) - line(C)| over 0.5 and 1.0 fF, line
                   through (0.2 fF, 0) and (1.5 fF, Vsense(1.5)), in % of
                   Vsense(1.5), the worse of the two sets (specification,
                   "Linearity")
  step_ratio_pct   |step1/step8 - 1| of the 1.0 fF cell at the cell output,
                   each step taken at the end of a transfer (specification,
                   "First step"): step k = Vout(end of transfer k) -
                   Vout(end of transfer k-1), the end of transfer 0 being the
                   end of reset (3 ns before the rising edge where EN rises)
  n_steps          transfers counted on the 1.5 fF cell's output from the end
                   of reset to the end of readout (design review R14)
  droop_mv         largest change of a cell output from the end of the first
                   readout slot to the end of the last, 3.5 us later (design
                   review R15; the first slot's own settling after the hold
                   starts is not droop)
  out_minus_y_mv   cell output minus its node Y at the end of reset, 1.0 fF
                   cell (design review R2)

Any missing, empty, truncated or unparsable waveform stops the script with a
message and exit status 1, and no figure is printed.
"""
import argparse
import os
import sys

import numpy as np

FINGERS_FF = (0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 1.5)  # cell i's C_finger, fF
AVG_NS = 5.0       # readout: AOUT averaged over the last 5 ns of a slot
BEFORE_NS = 3.0    # a cell output is read this long before a clock edge


class WaveError(Exception):
    """The waveform cannot give the figures."""


def read_wave(path):
    """Parse a wrdata file (header of names, then numeric rows) into a dict of arrays."""
    if not os.path.exists(path):
        raise WaveError(f"waveform file {path} is missing")
    with open(path) as f:
        lines = [l for l in f.read().splitlines() if l.strip()]
    if not lines:
        raise WaveError(f"waveform file {path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"waveform file {path} has no header line starting with 'time'")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(names):
            raise WaveError(f"waveform file {path} line {k}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise WaveError(f"waveform file {path} line {k}: not a number row: {line[:60]!r}")
    if len(rows) < 2:
        raise WaveError(f"waveform file {path} has fewer than two data rows")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise WaveError(f"waveform file {path}: time is not increasing")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def column(w, name):
    key = name.lower()
    if key not in w:
        raise WaveError(f"waveform has no vector {name}; it has {', '.join(sorted(w))}")
    return w[key]


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise WaveError(f"waveform ends at {t[-1]*1e9:.1f} ns, before {when*1e9:.1f} ns is reached")
    return float(np.interp(when, t, v))


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's own points)."""
    if t0 < t[0] or t1 > t[-1]:
        raise WaveError(f"waveform does not cover {t0*1e9:.1f}..{t1*1e9:.1f} ns")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1 - t0))


def slot_ends(t, sample, vhalf):
    """Ends of the readout slots: the falling edges of SAMPLE; exactly 8 are needed."""
    ends = crossings(t, sample, vhalf, rising=False)
    if len(ends) != 8:
        raise WaveError(f"found {len(ends)} falling edges of SAMPLE, need 8 readout slots "
                        "(truncated run or wrong frame)")
    return ends


def readouts(t, aout, ends):
    """AOUT at each slot end, averaged over the last 5 ns (V)."""
    return np.array([mean_over(t, aout, e - AVG_NS * 1e-9, e) for e in ends])


def cells_with(fingers, c):
    """Indices of the cells whose C_finger is c (fF), in slot order."""
    return [i for i, f in enumerate(fingers) if abs(f - c) < 1e-9]


def vsense(values, fingers, small, large):
    """Readout of the smaller C_finger minus the larger, for every set of cells.

    Returns one value per set (cells paired in order of appearance), in V.
    """
    i_small = cells_with(fingers, small)
    i_large = cells_with(fingers, large)
    if not i_small or len(i_small) != len(i_large):
        raise WaveError(f"fingers {fingers} have no matching cells for {small} and {large} fF")
    return [values[a] - values[b] for a, b in zip(i_small, i_large)]


def linearity_pct(values, fingers, ref=0.2, points=(0.5, 1.0), top=1.5):
    """Largest deviation from the straight line through (ref, 0) and (top, Vsense(top)),
    in % of Vsense(top), the worst over the sets of cells."""
    worst = 0.0
    i_ref = cells_with(fingers, ref)
    if not i_ref:
        raise WaveError(f"no cell with {ref} fF")
    for s, base in enumerate(values[i] for i in i_ref):
        span = base - values[index_of(fingers, top, s)]
        if span == 0:
            raise WaveError("Vsense of the top finger is zero: no linearity can be computed")
        for c in points:
            vs = base - values[index_of(fingers, c, s)]
            line = span * (c - ref) / (top - ref)
            worst = max(worst, abs(vs - line) / abs(span) * 100.0)
    return worst


def index_of(fingers, c, s):
    idx = cells_with(fingers, c)
    if len(idx) <= s:
        raise WaveError(f"no set {s} cell for {c} fF")
    return idx[s]


def transfer_times(t, en, vhalf, period):
    """Rising clock edges that end each transfer: en is high for n whole periods."""
    rise = crossings(t, en, vhalf, rising=True)
    fall = crossings(t, en, vhalf, rising=False)
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise WaveError(f"EN must rise once and fall once in the frame (rises {len(rise)}, falls {len(fall)})")
    n = int(round((fall[0] - rise[0]) / period))
    if n < 1:
        raise WaveError("EN was high for less than one clock period")
    return rise[0], [rise[0] + k * period for k in range(1, n + 1)]


def staircase(t, vout, en_rise, ends):
    """Cell output at the end of reset and at the end of each transfer."""
    v0 = value_at(t, vout, en_rise - BEFORE_NS * 1e-9)
    vk = [value_at(t, vout, e - BEFORE_NS * 1e-9) for e in ends]
    return v0, np.array(vk)


def step_ratio_pct(v0, vk):
    if len(vk) < 8:
        raise WaveError(f"only {len(vk)} transfers: the first-step figure needs 8")
    steps = np.diff(np.concatenate(([v0], vk)))
    if steps[7] == 0:
        raise WaveError("the eighth step is zero")
    return abs(steps[0] / steps[7] - 1.0) * 100.0


def count_steps(t, vout, rst_fall, t_end, period):
    """Falling steps larger than a third of the mean step, cycle by cycle (R14)."""
    edges = np.arange(rst_fall + period, t_end + 1e-12, period)
    if len(edges) < 2:
        raise WaveError("too short a waveform to count transfers")
    v = np.array([value_at(t, vout, e - BEFORE_NS * 1e-9) for e in edges])
    v0 = value_at(t, vout, rst_fall + period / 2 - BEFORE_NS * 1e-9)
    d = np.diff(np.concatenate(([v0], v)))
    falls = d[d < 0]
    if len(falls) == 0:
        return 0
    thr = abs(np.sum(falls)) / len(falls) / 3.0
    return int(np.sum(d < -thr))


def figures(w, fingers, pair, vhalf, period=500e-9):
    """All figures of one row run, as an ordered list of (name, value)."""
    t = column(w, "time")
    ends = slot_ends(t, column(w, "sample"), vhalf)
    ro = readouts(t, column(w, "aout"), ends)
    out = [(f"readout_{i}_mv", ro[i] * 1e3) for i in range(8)]
    vs = vsense(ro, fingers, *pair)
    out.append(("vsense_mv", min(vs) * 1e3))
    if all(cells_with(fingers, c) for c in (0.2, 0.5, 1.0, 1.5)):
        out.append(("lin_err_pct", linearity_pct(ro, fingers)))
    en_rise, xfer_ends = transfer_times(t, column(w, "en"), vhalf, period)
    i1 = index_of(fingers, 1.0, 0) if cells_with(fingers, 1.0) else None
    if i1 is not None and len(xfer_ends) >= 8:
        v0, vk = staircase(t, column(w, f"shield{i1}"), en_rise, xfer_ends)
        out.append(("step_ratio_pct", step_ratio_pct(v0, vk)))
    rst_fall = crossings(t, column(w, "rst"), vhalf, rising=False)
    if len(rst_fall) != 1:
        raise WaveError(f"RST must fall once in the frame, fell {len(rst_fall)} times")
    big = fingers.index(max(fingers))
    out.append(("n_steps", count_steps(t, column(w, f"shield{big}"), rst_fall[0],
                                       ends[-1], period)))
    droop = max(abs(value_at(t, column(w, f"shield{i}"), ends[-1])
                    - value_at(t, column(w, f"shield{i}"), ends[0])) for i in range(8))
    out.append(("droop_mv", droop * 1e3))
    if i1 is not None and f"y{i1}" in w:
        when = rst_fall[0] - BEFORE_NS * 1e-9
        d = value_at(t, column(w, f"shield{i1}"), when) - value_at(t, column(w, f"y{i1}"), when)
        out.append(("out_minus_y_mv", d * 1e3))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wave", default="row_wave.txt", help="waveform file, in $SIGNOFF_DIR unless absolute")
    ap.add_argument("--pair", default="0.5,1.0", help="C_finger pair of Vsense, fF: small,large")
    ap.add_argument("--fingers", default=",".join(str(f) for f in FINGERS_FF))
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    a = ap.parse_args(argv)
    path = a.wave if os.path.isabs(a.wave) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), a.wave)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        print("vsense.py: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    fingers = [float(x) for x in a.fingers.split(",")]
    pair = tuple(float(x) for x in a.pair.split(","))
    try:
        figs = figures(read_wave(path), fingers, pair, vdd / 2)
    except WaveError as e:
        print(f"vsense.py: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
