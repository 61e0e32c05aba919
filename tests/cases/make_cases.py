#!/usr/bin/env python3
"""Generator of the synthetic row waveforms in tests/cases/ (files written by
this script; run it again to rebuild them: python3 tests/cases/make_cases.py).

Each waveform has the columns that the row deck writes (time, aout, sample,
en, rst, sel0..sel2, shield0..7, y2) for one frame with a 500 ns clock period:
2 reset cycles (EN high in the second), n transfers, one idle hold cycle and
8 readout slots, SEL changing on the slots'
rising edges and SAMPLE falling on their falling edges unless a case moves
them. Logic edges are ramps that cross vdd/2 at exactly the edge time. Each cell output falls by a known
step per transfer, dV = -vdd*C_f/(C_f + C_Y), settling with a 10 ns time
constant in the low half of the clock (PH2); AOUT follows the selected cell
through a follower of known gain and level shift, settling with a 20 ns time
constant. The expected figures follow from those steps alone, so the tests
compare vsense.py with the charge-transfer equation, not with itself.
"""
import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
T = 500e-9
CY = 35e-15
GAIN, SHIFT = 0.97, 0.45
VSTART_BELOW = 0.45
DT = 5e-9  # grid of the synthetic waveforms; crossings are interpolated
NOTE = "written by tests/cases/make_cases.py, do not edit"
FIRST_STEP_EXTRA = 0.05  # the first step is 5 % larger, so step_ratio_pct = 5
IDLE = 1  # hold cycles between the last transfer and slot 0


def step_v(cf_ff, vdd, cy=CY):
    cf = cf_ff * 1e-15
    return -vdd * cf / (cf + cy)


def edge(t, when, vdd):
    """A rising logic edge 2 DT wide, crossing vdd/2 at exactly `when`."""
    return vdd * np.clip((t - when) / (2 * DT) + 0.5, 0.0, 1.0)


def logic(t, pulses, vdd):
    """A logic waveform high over each (on, off) interval."""
    v = np.zeros_like(t)
    for on, off in pulses:
        v += edge(t, on, vdd) - edge(t, off, vdd)
    return v


def frame(fingers, n, vdd=1.8, sample_on=0.0, sample_off=T / 2, sel_delay=0.0,
          sel_skew=(0.0, 0.0, 0.0), ramp=None, stop=None, cy=CY):
    """One frame. SAMPLE is high from sample_on to sample_off after each slot's
    rising edge; SEL bit b changes sel_delay + sel_skew[b] after it, and goes
    back to 0 at the frame's end. With ramp (V/s, one a slot), AOUT is the
    settled readout plus ramp[i] * (t - hold instant) over slot i. The
    waveform stops at `stop` when given. Cell i's island capacitance is cy
    (F), or cy[i] for a list."""
    t0 = T  # the frame starts at the second rising edge
    t_rst_end = t0 + 2 * T
    t_en_end = t_rst_end + n * T
    t_read = t_en_end + IDLE * T
    t_end = t_read + 8 * T
    t = np.arange(0.0, t_end + 50e-9, DT)
    rst = logic(t, [(t0, t_rst_end)], vdd)
    en = logic(t, [(t_rst_end - T, t_en_end)], vdd)
    starts = t_read + T * np.arange(8)
    sample = logic(t, [(s + sample_on, s + sample_off) for s in starts], vdd)
    sels = []
    for b in range(3):
        shift = sel_delay + sel_skew[b]
        pulses = [(t_read + k * T + shift, t_read + (k + 1) * T + shift)
                  for k in range(8) if (k >> b) & 1]
        sels.append(logic(t, pulses, vdd))
    vstart = vdd - VSTART_BELOW
    shields = []
    for cf, c in zip(fingers, islands(cy, len(fingers))):
        v = np.full_like(t, vstart)
        dv = step_v(cf, vdd, c)
        for k in range(n):
            s = dv * (1 + FIRST_STEP_EXTRA) if k == 0 else dv
            ts = t_rst_end + k * T + T / 2  # PH2 of transfer k+1 starts at the falling edge
            v += np.where(t >= ts, s * (1 - np.exp(-np.maximum(t - ts, 0.0) / 10e-9)), 0.0)
        shields.append(v)
    code = sum((sels[b] > vdd / 2).astype(int) << b for b in range(3))
    target = np.array([shields[c][i] for i, c in enumerate(code)]) * GAIN - SHIFT
    aout = np.empty_like(t)
    aout[0] = target[0]
    a = 1 - np.exp(-DT / 20e-9)  # exact first-order step on the grid
    for i in range(1, len(t)):
        aout[i] = aout[i - 1] + (target[i - 1] - aout[i - 1]) * a  # causal: a new slot acts after its edge
    if ramp is not None:
        for k, s in enumerate(starts):
            inside = (t >= s) & (t < s + T)
            hold = s + sample_off
            aout[inside] = (shields[k][inside][-1] * GAIN - SHIFT) + ramp[k] * (t[inside] - hold)
    cols = {"time": t, "aout": aout, "sample": sample, "en": en, "rst": rst,
            "sel0": sels[0], "sel1": sels[1], "sel2": sels[2]}
    for i, v in enumerate(shields):
        cols[f"shield{i}"] = v
    cols["y2"] = shields[2] - 1e-4  # OUT - Y = +0.1 mV
    if stop is not None:
        keep = t <= stop
        cols = {k: v[keep] for k, v in cols.items()}
    return cols


def islands(cy, cells):
    return list(cy) if np.ndim(cy) else [cy] * cells


def expected(fingers, n, pair, vdd=1.8, cy=CY):
    """Figures from the step equation alone (readouts after full settling)."""
    vstart = vdd - VSTART_BELOW
    ro = [(vstart + step_v(c, vdd, y) * (n + FIRST_STEP_EXTRA)) * GAIN - SHIFT
          for c, y in zip(fingers, islands(cy, len(fingers)))]
    small, large = pair
    vs = [ro[a] - ro[b] for a, b in zip(
        [i for i, c in enumerate(fingers) if c == small],
        [i for i, c in enumerate(fingers) if c == large])]
    out = {"vsense_mv": min(vs) * 1e3, "readout_mv": [r * 1e3 for r in ro],
           "step_ratio_pct": FIRST_STEP_EXTRA * 100, "n_steps": n, "out_minus_y_mv": 0.1}
    if sorted(set(fingers)) == [0.2, 0.5, 1.0, 1.5]:
        worst = 0.0
        for s in range(2):
            idx = {c: [i for i, f in enumerate(fingers) if f == c][s] for c in (0.2, 0.5, 1.0, 1.5)}
            span = ro[idx[0.2]] - ro[idx[1.5]]
            for c in (0.5, 1.0):
                vsc = ro[idx[0.2]] - ro[idx[c]]
                worst = max(worst, abs(vsc - span * (c - 0.2) / 1.3) / span * 100)
        out["lin_err_pct"] = worst
    return out


def write(path, cols, cut_at=None):
    names = list(cols)
    data = np.column_stack([cols[k] for k in names])
    if cut_at is not None:
        data = data[: int(len(data) * cut_at)]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{x:.7g}" for x in row) + "\n")


def hold_margin_ns(n, sample_off=T / 2, sel_delay=0.0, sel_skew=(0.0, 0.0, 0.0), stop=None, **_):
    """From the frame's timing alone: each slot's hold to the first SEL bit that
    changes after it (all three at the frame's end), or to the waveform's end."""
    t_read = (3 + n + IDLE) * T
    margins = []
    for k in range(8):
        flipped = [b for b in range(3) if ((k ^ ((k + 1) % 8)) >> b) & 1]
        change = t_read + (k + 1) * T + sel_delay + min(sel_skew[b] for b in flipped)
        if stop is not None:
            change = min(change, np.floor(stop / DT + 1e-9) * DT)
        margins.append(change - (t_read + k * T + sample_off))
    return min(margins) * 1e9


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[k] for k in names])
    with open(path, "w") as f:
        f.write(f"# {NOTE}\n")
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{x:.7g}" for x in row) + "\n")


STANDARD = [0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 1.5]
CASES = {
    # name: fingers, n, pair, frame timing
    "staircase_n8": (STANDARD, 8, (0.5, 1.0), {}),
    "staircase_n16": (STANDARD, 16, (0.2, 0.5), {}),
    # valley (0.5 fF) read before ridge (1.0 fF), and ridge before valley
    "valley_first": ([0.5, 1.0, 0.5, 1.0, 0.5, 1.0, 0.5, 1.0], 8, (0.5, 1.0), {}),
    "ridge_first": ([1.0, 0.5, 1.0, 0.5, 1.0, 0.5, 1.0, 0.5], 8, (0.5, 1.0), {}),
    # AOUT still moving at the hold, 1 to 8 mV/ns: only the value at SAMPLE's
    # fall gives the step equation's readouts
    "ramp_at_hold": (STANDARD, 8, (0.5, 1.0), {"ramp": [(k + 1) * 1e6 for k in range(8)]}),
    # hold 420 ns into the slot, SEL bits 2, 1 and 3 ns late: 81 ns margin
    "late_hold": (STANDARD, 8, (0.5, 1.0),
                  {"sample_off": 420e-9, "sel_delay": 1e-9, "sel_skew": (1e-9, 0.0, 2e-9)}),
    # the run stops 150 ns after the last hold, before SEL goes back to 0
    "stops_in_last_slot": (STANDARD, 8, (0.5, 1.0), {"stop": (3 + 8 + IDLE + 7.5) * T + 150e-9}),
    # SAMPLE high in the slot's second half, falling on the rising edge:
    # 1 ns before SEL changes, and 2 ns after it
    "sample_at_slot_end": (STANDARD, 8, (0.5, 1.0),
                           {"sample_on": T / 2, "sample_off": T, "sel_delay": 1e-9}),
    "sel_before_sample": (STANDARD, 8, (0.5, 1.0),
                          {"sample_on": T / 2, "sample_off": T, "sel_delay": -2e-9}),
}


def main():
    exp = {}
    for name, (fingers, n, pair, timing) in CASES.items():
        write(HERE / f"{name}.txt", frame(fingers, n, **timing))
        exp[name] = {"fingers": fingers, "n": n, "pair": list(pair), **expected(fingers, n, pair),
                     "hold_margin_ns": hold_margin_ns(n, **timing)}
    fingers, n, _, _ = CASES["staircase_n8"]
    cols = frame(fingers, n)
    cut = int(len(cols["time"]) * 0.9)  # ends inside the readout
    write(HERE / "truncated.txt", {k: v[:cut] for k, v in cols.items()})
    (HERE / "empty.txt").write_text("")
    body = json.dumps(exp, indent=1)
    (HERE / "expected.json").write_text(f'{{"note": "{NOTE}",\n' + body[2:] + "\n")


if __name__ == "__main__":
    main()
