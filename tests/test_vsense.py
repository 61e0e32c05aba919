"""Vsense post script on the synthetic frames of tests/cases/."""
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "vsense.py"

spec = importlib.util.spec_from_file_location("vsense", SCRIPT)
vsense = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vsense)

gen_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(gen_spec)
gen_spec.loader.exec_module(make_cases)

EXPECTED = json.loads((CASES / "expected.json").read_text())


def run_script(wave, *args):
    return subprocess.run([sys.executable, str(SCRIPT), "--wave", str(wave), "--vdd", "1.8", *args],
                          capture_output=True, text=True)


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_committed_cases_equal_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(make_cases, "HERE", tmp_path)
    make_cases.main()
    for f in sorted(tmp_path.iterdir()):
        assert f.read_bytes() == (CASES / f.name).read_bytes(), f"{f.name} differs from its generator"


@pytest.mark.parametrize("case", ["staircase_n8", "staircase_n16", "valley_first", "ridge_first",
                                  "ramp_at_hold", "late_hold", "stops_in_last_slot"])
def test_figures_match_step_equation(case):
    exp = EXPECTED[case]
    args = ["--fingers", ",".join(str(c) for c in exp["fingers"]),
            "--pair", ",".join(str(c) for c in exp["pair"])]
    r = run_script(CASES / f"{case}.txt", *args)
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert got["vsense_mv"] == pytest.approx(exp["vsense_mv"], abs=0.05)
    for i, v in enumerate(exp["readout_mv"]):
        assert got[f"readout_{i}_mv"] == pytest.approx(v, abs=0.05)
    assert got["step_ratio_pct"] == pytest.approx(exp["step_ratio_pct"], abs=0.05)
    assert got["n_steps"] == exp["n"]
    assert got["hold_margin_ns"] == pytest.approx(exp["hold_margin_ns"], abs=0.01)
    if "lin_err_pct" in exp:
        assert got["lin_err_pct"] == pytest.approx(exp["lin_err_pct"], abs=0.01)
    if exp["fingers"].index(1.0) == 2:  # the cases carry Y of cell 2 only
        assert got["out_minus_y_mv"] == pytest.approx(exp["out_minus_y_mv"], abs=1e-3)


def test_ridge_and_valley_in_both_orders_agree():
    a = parse(run_script(CASES / "valley_first.txt", "--fingers", "0.5,1.0,0.5,1.0,0.5,1.0,0.5,1.0").stdout)
    b = parse(run_script(CASES / "ridge_first.txt", "--fingers", "1.0,0.5,1.0,0.5,1.0,0.5,1.0,0.5").stdout)
    assert a["vsense_mv"] > 0 and b["vsense_mv"] > 0
    assert a["vsense_mv"] == pytest.approx(b["vsense_mv"], abs=0.01)


def test_staircase_falls_with_n():
    """A cell output falls with each transfer."""
    cols = make_cases.frame([1.0] * 8, 8)
    t = cols["time"]
    v = [cols["shield0"][abs(t - (3 * make_cases.T + k * make_cases.T)).argmin()] for k in range(9)]
    assert all(b < a for a, b in zip(v, v[1:]))


@pytest.mark.parametrize("wave,message", [
    ("missing.txt", "is missing"),
    ("empty.txt", "is empty"),
    ("truncated.txt", "need 8 readout slots"),
])
def test_bad_waveform_fails_with_no_figure(wave, message):
    r = run_script(CASES / wave)
    assert r.returncode == 1
    assert r.stdout.strip() == ""
    assert message in r.stderr


def test_unparsable_line_fails(tmp_path):
    src = (CASES / "staircase_n8.txt").read_text().splitlines()
    src[100] = "1.0e-7 nan? garbage"
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(src) + "\n")
    r = run_script(bad)
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert "line 101" in r.stderr


def test_missing_vector_fails(tmp_path):
    lines = [l for l in (CASES / "staircase_n8.txt").read_text().splitlines() if not l.startswith("#")]
    head = lines[0].split()
    keep = [i for i, n in enumerate(head) if n != "aout"]
    out = [" ".join(l.split()[i] for i in keep) for l in lines]
    bad = tmp_path / "noaout.txt"
    bad.write_text("\n".join(out) + "\n")
    r = run_script(bad)
    assert r.returncode == 1 and "no vector aout" in r.stderr


def test_no_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vsense.main(["--wave", str(CASES / "staircase_n8.txt")]) == 1


T = make_cases.T
XFER_END = (1 + 2 + 8) * T  # frame start, reset, transfers
FIRST_HOLD = XFER_END + (make_cases.IDLE + 0.5) * T
LAST_HOLD = FIRST_HOLD + 7 * T


def drifted(drifts):
    """The n = 8 frame with cell i ramping by drifts[i] (V) from t0 to t1."""
    cols = make_cases.frame(make_cases.STANDARD, 8)
    t = cols["time"]
    for i, (dv, t0, t1) in drifts.items():
        cols[f"shield{i}"] = cols[f"shield{i}"] + dv * np.clip((t - t0) / (t1 - t0), 0, 1)
    return cols


def test_hold_entry_droop_is_the_largest_change():
    """A cell drifting 1.5 mV from the first hold instant to the last."""
    cols = drifted({5: (-1.5e-3, FIRST_HOLD, LAST_HOLD)})
    figs = dict(vsense.figures(cols, make_cases.STANDARD, (0.5, 1.0), 0.9))
    assert figs["hold_entry_droop_mv"] == pytest.approx(1.5, abs=0.02)


def test_hold_entry_droop_counts_the_hold_entry():
    """A 1.2 mV step in the idle cycle, before the first SAMPLE fall, is a
    hold-entry droop but no droop between the SAMPLE falls."""
    cols = drifted({3: (1.2e-3, XFER_END + 0.2 * T, XFER_END + 0.6 * T)})
    figs = dict(vsense.figures(cols, make_cases.STANDARD, (0.5, 1.0), 0.9))
    assert figs["hold_entry_droop_mv"] == pytest.approx(1.2, abs=0.02)
    assert figs["droop_mv"] < 0.02


def test_droop_is_between_the_first_and_last_sample_fall():
    cols = drifted({3: (5.0e-3, XFER_END + 0.2 * T, XFER_END + 0.6 * T),
                    6: (-0.9e-3, FIRST_HOLD, LAST_HOLD)})
    figs = dict(vsense.figures(cols, make_cases.STANDARD, (0.5, 1.0), 0.9))
    assert figs["droop_mv"] == pytest.approx(0.9, abs=0.02)
    assert figs["hold_entry_droop_mv"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("first,second", [(0, 6), (6, 0)])
def test_hold_entry_droop_picks_the_worse_cell_in_either_order(first, second):
    cols = drifted({first: (0.8e-3, XFER_END, LAST_HOLD), second: (-1.7e-3, XFER_END, LAST_HOLD)})
    figs = dict(vsense.figures(cols, make_cases.STANDARD, (0.5, 1.0), 0.9))
    assert figs["hold_entry_droop_mv"] == pytest.approx(1.7, abs=0.02)


def test_hold_entry_droop_after_the_last_hold_is_not_counted():
    cols = drifted({4: (-3.0e-3, LAST_HOLD + 10e-9, LAST_HOLD + 200e-9)})
    figs = dict(vsense.figures(cols, make_cases.STANDARD, (0.5, 1.0), 0.9))
    assert figs["hold_entry_droop_mv"] < 0.05


def test_transfers_start_at_the_rst_fall():
    """EN is high one period longer than the n transfers; the staircase starts at RST's fall."""
    cols = make_cases.frame(make_cases.STANDARD, 8)
    start, ends = vsense.transfer_times(cols["time"], cols["en"], cols["rst"], 0.9, T)
    assert start == pytest.approx(3 * T, abs=1e-12)
    assert len(ends) == 8 and ends[-1] == pytest.approx(XFER_END, abs=1e-12)


def test_en_rising_with_rst_fall_fails():
    """The frame before the reset PH2: EN rose on RST's fall."""
    cols = make_cases.frame(make_cases.STANDARD, 8)
    t = cols["time"]
    cols["en"] = np.where(t < 3 * T - make_cases.DT, 0.0, cols["en"])
    with pytest.raises(vsense.WaveError, match="one period before RST falls"):
        vsense.transfer_times(t, cols["en"], cols["rst"], 0.9, T)


def test_readout_is_aout_at_the_sample_fall():
    """AOUT still ramps at 1 to 8 mV/ns through the hold instant: only its value at
    SAMPLE's fall gives the step equation's readouts."""
    exp = EXPECTED["ramp_at_hold"]
    w = vsense.read_wave(CASES / "ramp_at_hold.txt")
    t, aout = w["time"], w["aout"]
    holds = (3 + 8 + make_cases.IDLE + np.arange(8) + 0.5) * make_cases.T
    for k, h in enumerate(holds):
        last_5ns = (t >= h - 5e-9) & (t <= h)
        assert abs(np.mean(aout[last_5ns]) * 1e3 - exp["readout_mv"][k]) > 2.0
        for wrong_edge in (h - make_cases.T / 2, h + make_cases.T / 2):
            near = np.clip(wrong_edge, h - 240e-9, h + 240e-9)
            assert abs(np.interp(near, t, aout) * 1e3 - exp["readout_mv"][k]) > 200.0
    got = parse(run_script(CASES / "ramp_at_hold.txt").stdout)
    for k, v in enumerate(exp["readout_mv"]):
        assert got[f"readout_{k}_mv"] == pytest.approx(v, abs=0.01)


@pytest.mark.parametrize("case", ["sample_at_slot_end", "sel_before_sample"])
def test_swapped_edge_order_is_caught(case):
    """SAMPLE falling on the edge where SEL changes: just before it, or after it."""
    r = run_script(CASES / f"{case}.txt")
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert got["hold_margin_ns"] == pytest.approx(EXPECTED[case]["hold_margin_ns"], abs=0.01)
    assert got["hold_margin_ns"] < 100


def test_sel_after_sample_is_negative_margin():
    assert EXPECTED["sel_before_sample"]["hold_margin_ns"] < 0
    got = parse(run_script(CASES / "sel_before_sample.txt").stdout)
    assert got["hold_margin_ns"] < 0


def rewrite(tmp_path, case, change):
    cols = make_cases.frame(make_cases.STANDARD, 8)
    change(cols)
    path = tmp_path / f"{case}.txt"
    make_cases.write(path, cols)
    return path


def test_missing_sel_fails(tmp_path):
    bad = rewrite(tmp_path, "nosel1", lambda c: c.pop("sel1"))
    r = run_script(bad)
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert "no vector sel1" in r.stderr


def test_stuck_sel_bit_fails(tmp_path):
    bad = rewrite(tmp_path, "stuck", lambda c: c.__setitem__("sel1", np.zeros_like(c["sel1"])))
    r = run_script(bad)
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert "SEL reads 0 in readout slot 2" in r.stderr


def test_non_finite_value_fails(tmp_path):
    def poison(cols):
        cols["aout"] = cols["aout"].copy()
        cols["aout"][1000] = np.nan
    r = run_script(rewrite(tmp_path, "nan", poison))
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert "not a finite number" in r.stderr


def test_sample_pulse_without_rise_fails(tmp_path):
    def high_from_start(cols):
        t = cols["time"]
        first_hold = (3 + 8 + make_cases.IDLE + 0.5) * make_cases.T
        cols["sample"] = np.where(t < first_hold - make_cases.DT, 1.8, cols["sample"])
    r = run_script(rewrite(tmp_path, "norise", high_from_start))
    assert r.returncode == 1 and "SAMPLE pulse 0 has no rising edge" in r.stderr


def test_ceff_known_answer():
    n, vdd = 8, 1.8
    vs = n * vdd * (1.0 / 37.0 - 0.5 / 36.5)
    assert abs(vsense.ceff_from_vsense(vs, n, vdd, 0.5, 1.0) - 36.0) < 0.01


def test_ceff_catches_factor_of_two_and_sign():
    n, vdd = 8, 1.8
    vs = n * vdd * (1.0 / 37.0 - 0.5 / 36.5)
    assert abs(vsense.ceff_from_vsense(2 * vs, n, vdd, 0.5, 1.0) - 36.0) > 10
    with pytest.raises(vsense.WaveError):
        vsense.ceff_from_vsense(-vs, n, vdd, 0.5, 1.0)


def test_count_finger_picks_the_counted_cell():
    exp = EXPECTED["staircase_n16"]
    base = ["--fingers", ",".join(str(c) for c in exp["fingers"]),
            "--pair", ",".join(str(c) for c in exp["pair"])]
    r = run_script(CASES / "staircase_n16.txt", *base, "--count-finger", "0.5")
    assert r.returncode == 0, r.stderr
    assert parse(r.stdout)["n_steps"] == exp["n"]
    r = run_script(CASES / "staircase_n16.txt", *base, "--count-finger", "0.7")
    assert r.returncode != 0


ADVERSE = [0.2, 1.5, 0.5, 1.0, 0.2, 1.5, 0.5, 1.0]


def staircase(t, start=0.4, step=0.02, width=170e-9, top=1.75):
    """The replica's input: 20 mV steps of 170 ns, each rising over 2 ns."""
    k = np.floor(t / width)
    return np.minimum(top, start + step * (k + np.minimum(1, (t - width * k) / 2e-9)))


def readout_frame(fingers):
    """A synthetic frame with MEN over the slots and the replica's staircase
    through the frame's follower (AOUT = GAIN * OUT - SHIFT)."""
    cols = make_cases.frame(fingers, 8)
    t = cols["time"]
    t_read = (3 + 8 + make_cases.IDLE) * make_cases.T
    cols["men"] = make_cases.logic(t, [(t_read, t_read + 8 * make_cases.T)], 1.8)
    cols["rin"] = staircase(t)
    cols["rout"] = cols["rin"] * make_cases.GAIN - make_cases.SHIFT
    cols["vst"] = np.full_like(t, 1.8 - make_cases.VSTART_BELOW)
    return cols, vsense.transfer_from_wave(cols)


def hold_instant(k):
    return (3 + 8 + make_cases.IDLE + k + 0.5) * make_cases.T


def bump_aout(cols, k, volts):
    """AOUT off by `volts` over slot k's second quarter, across its hold instant."""
    t = cols["time"]
    h = hold_instant(k)
    cols["aout"] = cols["aout"] + np.where((t > h - 100e-9) & (t < h + 100e-9), volts, 0.0)


@pytest.mark.parametrize("fingers", [make_cases.STANDARD, ADVERSE])
def test_readout_order_known_answer(fingers):
    cols, transfer = readout_frame(fingers)
    figs = dict(vsense.figures(cols, fingers, (0.5, 1.0), 0.9, transfer=transfer))
    assert figs["readout_order_mv"] < 0.01
    bump_aout(cols, 3, -0.8e-3)
    figs = dict(vsense.figures(cols, fingers, (0.5, 1.0), 0.9, transfer=transfer))
    assert figs["readout_order_mv"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("fingers", [make_cases.STANDARD, ADVERSE])
@pytest.mark.parametrize("first,second", [(2, 6), (6, 2)])
def test_readout_order_takes_the_worst_slot(fingers, first, second):
    cols, transfer = readout_frame(fingers)
    bump_aout(cols, first, 0.4e-3)
    bump_aout(cols, second, -1.3e-3)
    errs = vsense.readout_errors(cols, fingers, vsense.sample_falls(cols["time"], cols["sample"], 0.9),
                                 transfer, 0.9) * 1e3
    assert errs[first] == pytest.approx(0.4, abs=0.01)
    assert errs[second] == pytest.approx(-1.3, abs=0.01)
    figs = dict(vsense.figures(cols, fingers, (0.5, 1.0), 0.9, transfer=transfer))
    assert figs["readout_order_mv"] == pytest.approx(1.3, abs=0.01)


def test_drift_of_every_cell_is_not_a_readout_error():
    """All cells drift 5 mV over slot 0 (the hold settling): the twin carries it.
    Cell 1 alone sitting 1 mV low through its own slot is the readout's and counts."""
    fingers = list(make_cases.STANDARD)
    cols, transfer = readout_frame(fingers)
    t = cols["time"]
    start = (3 + 8) * make_cases.T
    ramp = 5e-3 * np.clip((t - start) / make_cases.T, 0, 1)
    for i in range(8):
        cols[f"shield{i}"] = cols[f"shield{i}"] + ramp
    cols["aout"] = cols["aout"] + make_cases.GAIN * np.where(t < start + make_cases.T, ramp, 5e-3)
    figs = dict(vsense.figures(cols, fingers, (0.5, 1.0), 0.9, transfer=transfer))
    assert figs["readout_order_mv"] < 0.05
    slot1 = (t > start + make_cases.T) & (t < start + 2 * make_cases.T)
    cols["shield1"] = cols["shield1"] - 1e-3 * slot1
    cols["aout"] = cols["aout"] - make_cases.GAIN * 1e-3 * slot1
    figs = dict(vsense.figures(cols, fingers, (0.5, 1.0), 0.9, transfer=transfer))
    assert figs["readout_order_mv"] == pytest.approx(make_cases.GAIN * 1.0, abs=0.02)


def test_buffer_gain_known_answer():
    vin = np.arange(0.4, 1.9, 0.005)
    vstart = 1.35
    aout = 0.97 * vin - 0.45 - 0.2 * np.clip(vin - (vstart - 0.3), 0, None) ** 2
    gain = vsense.buffer_gain_min((vin, aout, vstart))
    # slope 0.97 - 0.4 (v - VSTART + 0.3), least over the last step, VSTART - 10 mV to + 30 mV
    assert gain == pytest.approx(0.97 - 0.4 * 0.31, abs=1e-3)
    assert vsense.buffer_gain_min((vin, 2 * aout, vstart)) > 1.5


def run_frame(tmp_path, change=None):
    cols, _ = readout_frame(list(make_cases.STANDARD))
    if change is not None:
        change(cols)
    wave = tmp_path / "wave.txt"
    make_cases.write(wave, cols)
    return run_script(wave, "--transfer")


def test_transfer_points_are_the_step_ends():
    cols, transfer = readout_frame(list(make_cases.STANDARD))
    vin, aout, vstart = transfer
    assert vin[0] == pytest.approx(0.42, abs=1e-9) and np.allclose(np.diff(vin), 0.02)
    assert np.allclose(aout, vin * make_cases.GAIN - make_cases.SHIFT)
    assert vstart == pytest.approx(1.35)


def test_readout_order_through_the_script(tmp_path):
    r = run_frame(tmp_path)
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert got["readout_order_mv"] < 0.01
    assert got["buffer_gain_min"] == pytest.approx(0.97, abs=1e-4)


@pytest.mark.parametrize("drop", ["rin", "rout", "vst", "men"])
def test_missing_replica_column_fails(tmp_path, drop):
    r = run_frame(tmp_path, lambda c: c.pop(drop))
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert f"no vector {drop}" in r.stderr


def test_staircase_that_never_settles_fails(tmp_path):
    def ramp(cols):
        cols["rin"] = 0.4 + 1e5 * cols["time"]
    r = run_frame(tmp_path, ramp)
    assert r.returncode == 1 and "settled steps" in r.stderr


def test_staircase_that_falls_fails(tmp_path):
    def fall(cols):
        cols["rin"] = 2.2 - cols["rin"]
    r = run_frame(tmp_path, fall)
    assert r.returncode == 1 and "does not climb" in r.stderr


def test_cell_without_twin_fails():
    with pytest.raises(vsense.WaveError):
        vsense.twin([0.2, 0.5, 1.0, 1.5, 0.2, 0.5, 1.0, 0.7], 7)
    assert vsense.twin(ADVERSE, 1) == 5 and vsense.twin(ADVERSE, 6) == 2
