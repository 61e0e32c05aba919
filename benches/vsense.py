#!/usr/bin/env python3
"""Vsense post script of the row benches (row, row16).

Reads the row deck's wrdata waveform and prints these figures as
"name = value" lines:

  readout_<i>_mv   AOUT at the SAMPLE fall of slot i, which reads cell i
  hold_margin_ns   smallest time from a SAMPLE fall to the SEL change that
                   ends its slot, negative if SEL changes first
  vsense_mv        readout of the smaller C_finger minus the larger, for the
                   --pair fingers, the smaller of the two sets of cells
  lin_err_pct      largest deviation of Vsense at 0.5 and 1.0 fF from the line
                   through (0.2 fF, 0) and (1.5 fF, Vsense(1.5)), in % of
                   Vsense(1.5), the worse set
  step_ratio_pct   |step1/step8 - 1| at the 1.0 fF cell output
  n_steps          transfers counted on the largest finger's cell output (or
                   the --count-finger cell's)
  ceff_ff          island capacitance for which ideal transfers give the
                   cell-output Vsense of the 0.5 and 1.0 fF cells
  droop_mv         largest cell-output change from the first SAMPLE fall to
                   the last
  hold_entry_droop_mv  largest cell-output change from S2's last opening (the
                   end of the last transfer) to the last SAMPLE fall
  out_minus_y_mv   1.0 fF cell output minus its node Y at the end of reset
  readout_order_mv largest |AOUT at SAMPLE's fall - settled reading| over the
                   slots (with --transfer)
  buffer_gain_min  smallest slope of the readout path's DC transfer over
                   VSTART - 0.56 V to VSTART + 30 mV, in 50 mV steps (with
                   --transfer)

The settled reading of cell i is the readout path's DC transfer (--transfer:
the replica mux and buffer's staircase in the same run) of the cell output as it
stood just before its slot, plus the change that a cell with the same
finger, off the mux, shows from then to SAMPLE's fall. The twin carries
whatever moves every cell alike (the hold settling, VBN), so the figure
holds only what the readout does to the cell it reads.

A waveform that cannot give the figures stops the script with exit status 1,
and no figure is printed.
"""
import argparse
import os
import sys

import numpy as np

FINGERS_FF = (0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 1.5)  # cell i's C_finger, fF
SEL_GROUP_NS = 20.0  # bit crossings this close together are one SEL change
BEFORE_NS = 3.0    # a cell output is read this long before a clock edge


class WaveError(Exception):
    """The waveform cannot give the figures."""


def read_wave(path):
    """Parse a wrdata file (header of names, then numeric rows) into a dict of arrays."""
    if not os.path.exists(path):
        raise WaveError(f"waveform file {path} is missing")
    with open(path) as f:
        lines = [(k, l) for k, l in enumerate(f.read().splitlines(), start=1) if l.strip()]
    while lines and lines[0][1].startswith("#"):
        lines.pop(0)
    if not lines:
        raise WaveError(f"waveform file {path} is empty")
    names = lines[0][1].split()
    if not names or names[0] != "time":
        raise WaveError(f"waveform file {path} has no header line starting with 'time'")
    rows = []
    for k, line in lines[1:]:
        parts = line.split()
        if len(parts) != len(names):
            raise WaveError(f"waveform file {path} line {k}: {len(parts)} columns, header has {len(names)}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise WaveError(f"waveform file {path} line {k}: not a number row: {line[:60]!r}")
        if not np.all(np.isfinite(row)):
            raise WaveError(f"waveform file {path} line {k}: not a finite number: {line[:60]!r}")
        rows.append(row)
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


def sample_falls(t, sample, vhalf):
    """The hold instants, SAMPLE's falling edges; exactly 8 are needed."""
    falls = crossings(t, sample, vhalf, rising=False)
    if len(falls) != 8:
        raise WaveError(f"found {len(falls)} falling edges of SAMPLE, need 8 readout slots "
                        "(truncated run or wrong frame)")
    return falls


def readouts(t, aout, falls):
    """AOUT at each hold instant (V)."""
    return np.array([value_at(t, aout, f) for f in falls])


def sel_code(w, when, vhalf):
    t = column(w, "time")
    return sum(int(value_at(t, column(w, f"sel{b}"), when) > vhalf) << b for b in range(3))


def sel_changes(w, vhalf):
    """Times of the SEL changes, each the earliest bit crossing of its group."""
    t = column(w, "time")
    times = np.sort(np.concatenate([crossings(t, column(w, f"sel{b}"), vhalf, rising)
                                    for b in range(3) for rising in (True, False)]))
    if len(times) == 0:
        return times
    new_group = np.diff(times) > SEL_GROUP_NS * 1e-9
    return times[np.concatenate(([True], new_group))]


def sample_rises(t, sample, falls, vhalf):
    """The rise that opens each SAMPLE pulse, the last one before its fall."""
    up = crossings(t, sample, vhalf, rising=True)
    rises = []
    for i, f in enumerate(falls):
        before = up[(up < f) & (up > (falls[i - 1] if i else -np.inf))]
        if len(before) == 0:
            raise WaveError(f"SAMPLE pulse {i} has no rising edge")
        rises.append(before[-1])
    return np.array(rises)


def hold_margin(w, falls, vhalf):
    """Smallest time from a SAMPLE fall to the SEL change that ends its slot (s).

    A SEL change is the earliest bit crossing of its group. Slot 0 starts with
    SEL already at 0, and the last slot ends at the change back to 0. Where the
    waveform stops before that change its end stands in, which can only
    understate the margin.
    """
    t = column(w, "time")
    rises = sample_rises(t, column(w, "sample"), falls, vhalf)
    for i, (r, f) in enumerate(zip(rises, falls)):
        code = sel_code(w, (r + f) / 2, vhalf)
        if code != i:
            raise WaveError(f"SEL reads {code} in readout slot {i}: the slots must read cells 0..7")
    changes = sel_changes(w, vhalf)
    changes = changes[changes > rises[0]]
    if len(changes) < 7:
        raise WaveError(f"SEL changed {len(changes)} times in the readout, need at least 7")
    ends = np.append(changes[:8], t[-1])[:8]
    return float(np.min(ends - falls))


def transfer_from_wave(w, flat_ns=100.0, min_step=5e-3):
    """The readout path's DC transfer from the replica's staircase: its input rin
    and output rout at the end of every step flat for flat_ns or longer, and
    VSTART (column vst). Returns (vin, aout, vstart) with vin increasing."""
    t, vin, aout = column(w, "time"), column(w, "rin"), column(w, "rout")
    vstart = float(column(w, "vst")[0])
    flat = np.abs(np.diff(vin)) < 1e-6
    points = []
    k = 0
    while k < len(flat):
        if not flat[k]:
            k += 1
            continue
        start = k
        while k < len(flat) and flat[k]:
            k += 1
        if t[k] - t[start] >= flat_ns * 1e-9:
            points.append(k)
    keep = []
    for k in points:
        if keep and vin[k] < vin[keep[-1]] - min_step:
            raise WaveError("the replica's staircase does not climb")
        if not keep or vin[k] > vin[keep[-1]] + min_step:
            keep.append(k)
    if len(keep) < 10:
        raise WaveError(f"the replica's staircase gives {len(keep)} settled steps, the transfer needs at least 10")
    return vin[keep], aout[keep], vstart


def transfer_at(transfer, v):
    vin, aout, _ = transfer
    if not vin[0] <= v <= vin[-1]:
        raise WaveError(f"cell output {v:.4f} V lies outside the transfer sweep "
                        f"{vin[0]:.3f}-{vin[-1]:.3f} V")
    return float(np.interp(v, vin, aout))


def slot_starts(w, falls, vhalf):
    """The instant each slot connects its cell: the last SEL change or MEN
    rise before the slot's SAMPLE fall, and after the one before."""
    t = column(w, "time")
    edges = np.sort(np.concatenate([sel_changes(w, vhalf),
                                    crossings(t, column(w, "men"), vhalf, rising=True)]))
    starts = []
    for i, f in enumerate(falls):
        before = edges[(edges < f) & (edges > (falls[i - 1] if i else -np.inf))]
        if len(before) == 0:
            raise WaveError(f"readout slot {i} has no SEL change or MEN rise before its SAMPLE fall")
        starts.append(before[-1])
    return np.array(starts)


def twin(fingers, i):
    """Another cell with cell i's finger, the one four slots away if it has it."""
    n = len(fingers)
    order = [(i + n // 2) % n] + [j for j in range(n) if j != i]
    for j in order:
        if j != i and abs(fingers[j] - fingers[i]) < 1e-9:
            return j
    raise WaveError(f"cell {i} ({fingers[i]} fF) has no other cell with its finger")


def readout_errors(w, fingers, falls, transfer, vhalf):
    """AOUT at each SAMPLE fall minus the settled reading of its cell (V)."""
    t = column(w, "time")
    aout = column(w, "aout")
    starts = slot_starts(w, falls, vhalf)
    errs = []
    for i, (s, f) in enumerate(zip(starts, falls)):
        before = s - BEFORE_NS * 1e-9
        j = twin(fingers, i)
        mate = column(w, f"shield{j}")
        out = value_at(t, column(w, f"shield{i}"), before)
        settled = transfer_at(transfer, out + value_at(t, mate, f) - value_at(t, mate, before))
        errs.append(value_at(t, aout, f) - settled)
    return np.array(errs)


def buffer_gain_min(transfer, below=0.56, above=0.03, step=0.05):
    """Smallest slope of the DC transfer over [VSTART - below, VSTART + above],
    taken over steps of `step` volts."""
    vstart = transfer[2]
    grid = np.arange(vstart - below, vstart + above + 1e-9, step)
    if grid[-1] < vstart + above - 1e-9:
        grid = np.append(grid, vstart + above)
    a = np.array([transfer_at(transfer, v) for v in grid])
    return float(np.min(np.diff(a) / np.diff(grid)))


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


def transfer_times(t, en, rst, vhalf, period):
    """Rising clock edges that end each transfer, and the one that starts them.

    EN rises in the last reset cycle, one period before RST falls; the
    transfers run from RST's fall to EN's fall, n whole periods.
    """
    rise = crossings(t, en, vhalf, rising=True)
    fall = crossings(t, en, vhalf, rising=False)
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise WaveError(f"EN must rise once and fall once in the frame (rises {len(rise)}, falls {len(fall)})")
    rst_fall = crossings(t, rst, vhalf, rising=False)
    if len(rst_fall) != 1:
        raise WaveError(f"RST must fall once in the frame, fell {len(rst_fall)} times")
    start = rst_fall[0]
    if abs((start - rise[0]) / period - 1.0) > 0.1:
        raise WaveError(f"EN must rise one period before RST falls, not {(start - rise[0]) * 1e9:.1f} ns")
    n = int(round((fall[0] - start) / period))
    if n < 1:
        raise WaveError("EN was high for less than one clock period after RST fell")
    return start, [start + k * period for k in range(1, n + 1)]


def staircase(t, vout, start, ends):
    """Cell output at the end of reset and at the end of each transfer.

    Each is read BEFORE_NS before the rising edge that ends it.
    """
    v0 = value_at(t, vout, start - BEFORE_NS * 1e-9)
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
    """Falling steps larger than half the median fall, cycle by cycle.

    The median ignores the small moves of the hold and readout, which a mean
    of all falls would let pull the threshold down to their size."""
    edges = np.arange(rst_fall + period, t_end + 1e-12, period)
    if len(edges) < 2:
        raise WaveError("too short a waveform to count transfers")
    v = np.array([value_at(t, vout, e - BEFORE_NS * 1e-9) for e in edges])
    v0 = value_at(t, vout, rst_fall + period / 2 - BEFORE_NS * 1e-9)
    d = np.diff(np.concatenate(([v0], v)))
    falls = d[d < 0]
    if len(falls) == 0:
        return 0
    thr = abs(np.median(falls)) / 2.0
    return int(np.sum(d < -thr))


def hold_entry_droop(t, outputs, last_end, last_hold):
    """Largest change of a cell output from S2's last opening to the last hold (V).

    The start is read BEFORE_NS before the edge that ends the last transfer, as
    the staircase is, so the hold's first PH1 and its idle cycle are counted.
    """
    if last_hold <= last_end:
        raise WaveError("the last SAMPLE fall comes before the end of the transfers")
    start = last_end - BEFORE_NS * 1e-9
    return max(abs(value_at(t, v, last_hold) - value_at(t, v, start)) for v in outputs)


def ceff_from_vsense(vs, n, vdd, small, large):
    """Island capacitance (fF) for which n ideal transfers give the cell-output
    Vsense vs (V) between fingers small and large (fF):
    vs = n vdd (large/(large + C) - small/(small + C))."""
    def model(c):
        return n * vdd * (large / (large + c) - small / (small + c))
    lo, hi = max(np.sqrt(small * large), 1e-3), 1e4
    if not model(hi) < vs < model(lo):
        raise WaveError(f"cell Vsense {vs * 1e3:.1f} mV has no island capacitance for "
                        f"{small} and {large} fF at n = {n}")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if model(mid) > vs:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def figures(w, fingers, pair, vhalf, period=500e-9, count_finger=None, transfer=None):
    """All figures of one row run, as an ordered list of (name, value)."""
    t = column(w, "time")
    holds = sample_falls(t, column(w, "sample"), vhalf)
    ro = readouts(t, column(w, "aout"), holds)
    out = [(f"readout_{i}_mv", ro[i] * 1e3) for i in range(8)]
    out.append(("hold_margin_ns", hold_margin(w, holds, vhalf) * 1e9))
    vs = vsense(ro, fingers, *pair)
    out.append(("vsense_mv", min(vs) * 1e3))
    if all(cells_with(fingers, c) for c in (0.2, 0.5, 1.0, 1.5)):
        out.append(("lin_err_pct", linearity_pct(ro, fingers)))
    xfer_start, xfer_ends = transfer_times(t, column(w, "en"), column(w, "rst"), vhalf, period)
    i1 = index_of(fingers, 1.0, 0) if cells_with(fingers, 1.0) else None
    if i1 is not None and len(xfer_ends) >= 8:
        v0, vk = staircase(t, column(w, f"shield{i1}"), xfer_start, xfer_ends)
        out.append(("step_ratio_pct", step_ratio_pct(v0, vk)))
    if i1 is not None and cells_with(fingers, 0.5):
        i05 = index_of(fingers, 0.5, 0)
        when = xfer_ends[-1] - BEFORE_NS * 1e-9
        vs_cell = (value_at(t, column(w, f"shield{i05}"), when)
                   - value_at(t, column(w, f"shield{i1}"), when))
        out.append(("ceff_ff", ceff_from_vsense(vs_cell, len(xfer_ends), 2 * vhalf, 0.5, 1.0)))
    rst_fall = crossings(t, column(w, "rst"), vhalf, rising=False)
    if len(rst_fall) != 1:
        raise WaveError(f"RST must fall once in the frame, fell {len(rst_fall)} times")
    counted = max(fingers) if count_finger is None else count_finger
    if counted not in fingers:
        raise WaveError(f"no cell with {counted} fF to count transfers on")
    big = fingers.index(counted)
    out.append(("n_steps", count_steps(t, column(w, f"shield{big}"), rst_fall[0],
                                       holds[-1], period)))
    outputs = [column(w, f"shield{i}") for i in range(8)]
    out.append(("droop_mv", max(abs(value_at(t, v, holds[-1]) - value_at(t, v, holds[0]))
                                for v in outputs) * 1e3))
    out.append(("hold_entry_droop_mv",
                hold_entry_droop(t, outputs, xfer_ends[-1], holds[-1]) * 1e3))
    if i1 is not None and f"y{i1}" in w:
        when = rst_fall[0] - BEFORE_NS * 1e-9
        d = value_at(t, column(w, f"shield{i1}"), when) - value_at(t, column(w, f"y{i1}"), when)
        out.append(("out_minus_y_mv", d * 1e3))
    if transfer is not None:
        errs = readout_errors(w, fingers, holds, transfer, vhalf)
        out.append(("readout_order_mv", float(np.max(np.abs(errs))) * 1e3))
        out.append(("buffer_gain_min", buffer_gain_min(transfer)))
    return out


def post_args(wave, description):
    """The arguments that the row posts share; --wave defaults to `wave`."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--wave", default=wave, help="waveform file, in $SIGNOFF_DIR unless absolute")
    ap.add_argument("--pair", default="0.5,1.0", help="C_finger pair of Vsense, fF: small,large")
    ap.add_argument("--fingers", default=",".join(str(f) for f in FINGERS_FF))
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    return ap


def run_post(a, prog, figures_of):
    """Reads the waveform, prints figures_of(wave, fingers, pair, vdd) as
    "name = value" lines and returns 0, or says what is wrong and returns 1."""
    here = os.environ.get("SIGNOFF_DIR", ".")
    path = a.wave if os.path.isabs(a.wave) else os.path.join(here, a.wave)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        print(f"{prog}: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    fingers = [float(x) for x in a.fingers.split(",")]
    pair = tuple(float(x) for x in a.pair.split(","))
    try:
        figs = figures_of(read_wave(path), fingers, pair, vdd)
    except WaveError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    ap = post_args("row_wave.txt", __doc__.splitlines()[0])
    ap.add_argument("--count-finger", type=float, default=None,
                    help="C_finger (fF) of the cell whose steps n_steps counts (default: the largest)")
    ap.add_argument("--transfer", action="store_true",
                    help="readout_order_mv and buffer_gain_min from the replica's columns rin, rout, vst")
    a = ap.parse_args(argv)

    def row_figures(wave, fingers, pair, vdd):
        transfer = transfer_from_wave(wave) if a.transfer else None
        return figures(wave, fingers, pair, vdd / 2, count_finger=a.count_finger, transfer=transfer)

    return run_post(a, "vsense.py", row_figures)


if __name__ == "__main__":
    sys.exit(main())
