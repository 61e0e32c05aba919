#!/usr/bin/env python3
"""Generator of the synthetic row waveforms in tests/cases/ (files written by
this script; run it again to rebuild them: python3 tests/cases/make_cases.py).

Each waveform has the columns that the row deck writes (time, aout, sample,
en, rst, shield0..7, y2) for one frame with a 500 ns clock period: 2 reset
cycles, n transfers and 8 readout slots. Each cell output falls by a known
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
FIRST_STEP_EXTRA = 0.05  # the first step is 5 % larger, so step_ratio_pct = 5


def step_v(cf_ff, vdd):
    cf = cf_ff * 1e-15
    return -vdd * cf / (cf + CY)


def frame(fingers, n, vdd=1.8):
    t0 = T  # the frame starts at the second rising edge
    t_rst_end = t0 + 2 * T
    t_en_end = t_rst_end + n * T
    t_end = t_en_end + 8 * T
    t = np.arange(0.0, t_end + 50e-9, DT)
    clk_high = (np.mod(t, T) < T / 2)
    rst = np.where((t >= t0) & (t < t_rst_end), vdd, 0.0)
    en = np.where((t >= t_rst_end) & (t < t_en_end), vdd, 0.0)
    reading = (t >= t_en_end) & (t < t_end)
    sample = np.where(reading & ~clk_high, vdd, 0.0)
    vstart = vdd - VSTART_BELOW
    shields = []
    for cf in fingers:
        v = np.full_like(t, vstart)
        dv = step_v(cf, vdd)
        for k in range(n):
            s = dv * (1 + FIRST_STEP_EXTRA) if k == 0 else dv
            ts = t_rst_end + k * T + T / 2  # PH2 of transfer k+1 starts at the falling edge
            v += np.where(t >= ts, s * (1 - np.exp(-np.maximum(t - ts, 0.0) / 10e-9)), 0.0)
        shields.append(v)
    sel = np.clip(np.floor((t - t_en_end) / T).astype(int), 0, 7)
    target = np.array([shields[s][i] for i, s in enumerate(sel)]) * GAIN - SHIFT
    aout = np.empty_like(t)
    aout[0] = target[0]
    a = 1 - np.exp(-DT / 20e-9)  # exact first-order step on the grid
    for i in range(1, len(t)):
        aout[i] = aout[i - 1] + (target[i - 1] - aout[i - 1]) * a  # causal: a new slot acts after its edge
    cols = {"time": t, "aout": aout, "sample": sample, "en": en, "rst": rst}
    for i, v in enumerate(shields):
        cols[f"shield{i}"] = v
    cols["y2"] = shields[2] - 1e-4  # OUT - Y = +0.1 mV
    return cols


def expected(fingers, n, pair, vdd=1.8):
    """Figures from the step equation alone (readouts after full settling)."""
    vstart = vdd - VSTART_BELOW
    ro = [(vstart + step_v(c, vdd) * (n + FIRST_STEP_EXTRA)) * GAIN - SHIFT for c in fingers]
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


CASES = {
    # name: fingers, n, pair
    "staircase_n8": ([0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 1.5], 8, (0.5, 1.0)),
    "staircase_n16": ([0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 1.5], 16, (0.2, 0.5)),
    # valley (0.5 fF) read before ridge (1.0 fF), and ridge before valley
    "valley_first": ([0.5, 1.0, 0.5, 1.0, 0.5, 1.0, 0.5, 1.0], 8, (0.5, 1.0)),
    "ridge_first": ([1.0, 0.5, 1.0, 0.5, 1.0, 0.5, 1.0, 0.5], 8, (0.5, 1.0)),
}


def main():
    exp = {}
    for name, (fingers, n, pair) in CASES.items():
        write(HERE / f"{name}.txt", frame(fingers, n))
        exp[name] = {"fingers": fingers, "n": n, "pair": list(pair), **expected(fingers, n, pair)}
    f, n, _ = CASES["staircase_n8"]
    write(HERE / "truncated.txt", frame(f, n), cut_at=0.9)  # ends inside the readout
    (HERE / "empty.txt").write_text("")
    (HERE / "expected.json").write_text(json.dumps(exp, indent=1) + "\n")


if __name__ == "__main__":
    main()
