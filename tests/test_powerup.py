"""Power-up post script on two synthetic frames joined end to end."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "powerup.py"
sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


powerup = load("powerup", SCRIPT)
make_cases = load("make_cases", CASES / "make_cases.py")

FINGERS = make_cases.STANDARD
PAIR = (0.5, 1.0)
SMALL, LARGE = 35e-15, 38e-15  # island capacitance of the two sets


def joined(*frames):
    """Frames one after the other, each (n, island capacitances)."""
    cols = None
    for n, cy in frames:
        f = make_cases.frame(FINGERS, n, cy=cy)
        if cols is None:
            cols = f
            continue
        f["time"] = f["time"] + cols["time"][-1] + make_cases.DT
        cols = {k: np.concatenate((cols[k], f[k])) for k in cols}
    return cols


def set_vsense_mv(n, cy):
    ro = make_cases.expected(FINGERS, n, PAIR, cy=cy)["readout_mv"]
    return [ro[1] - ro[2], ro[5] - ro[6]]


@pytest.mark.parametrize("cy", [[SMALL] * 4 + [LARGE] * 4, [LARGE] * 4 + [SMALL] * 4])
def test_vsense_of_each_frame_is_the_smaller_set(cy):
    figs = dict(powerup.figures(joined((7, cy), (8, cy)), FINGERS, PAIR, 0.9))
    for name, n in (("first", 7), ("second", 8)):
        sets = set_vsense_mv(n, cy)
        assert sets[0] != pytest.approx(sets[1], abs=1.0)
        assert figs[f"vsense_{name}_mv"] == pytest.approx(min(sets), abs=0.05)
        assert figs[f"vsense_{name}_set0_mv"] == pytest.approx(sets[0], abs=0.05)
        assert figs[f"vsense_{name}_set1_mv"] == pytest.approx(sets[1], abs=0.05)


@pytest.mark.parametrize("counts", [(7, 8), (8, 7)])
def test_first_off_second_is_the_largest_cell_change(counts):
    """One transfer more in one frame moves each cell by its own step; the
    1.5 fF cell of the smaller island moves most."""
    cy = [SMALL] * 4 + [LARGE] * 4
    figs = dict(powerup.figures(joined((counts[0], cy), (counts[1], cy)), FINGERS, PAIR, 0.9))
    steps = [abs(make_cases.step_v(c, 1.8, y)) * make_cases.GAIN for c, y in zip(FINGERS, cy)]
    assert figs["first_off_second_mv"] == pytest.approx(max(steps) * 1e3, abs=0.05)
    assert sorted(steps)[-1] - sorted(steps)[-2] > 4e-3  # the next cell is well apart


def test_one_frame_fails(tmp_path):
    wave = tmp_path / "one.txt"
    make_cases.write(wave, joined((8, make_cases.CY)))
    r = subprocess.run([sys.executable, str(SCRIPT), "--wave", str(wave), "--vdd", "1.8"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout.strip() == ""
    assert "need 16 for 2 frames" in r.stderr


def test_missing_and_garbled_waveforms_fail(tmp_path):
    good = tmp_path / "two.txt"
    make_cases.write(good, joined((8, make_cases.CY), (8, make_cases.CY)))
    lines = good.read_text().splitlines()
    lines[500] = "2.5e-6 0.4 garbage"
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    for wave, message in ((tmp_path / "missing.txt", "is missing"), (bad, "line 501")):
        r = subprocess.run([sys.executable, str(SCRIPT), "--wave", str(wave), "--vdd", "1.8"],
                           capture_output=True, text=True)
        assert r.returncode == 1 and r.stdout.strip() == ""
        assert message in r.stderr


def test_wrong_slot_order_fails():
    """The second frame reads its cells in reverse order."""
    cols = joined((8, make_cases.CY), (8, make_cases.CY))
    second = cols["time"] > cols["time"][len(cols["time"]) // 2]
    for b in range(3):
        cols[f"sel{b}"] = np.where(second, 1.8 - cols[f"sel{b}"], cols[f"sel{b}"])
    with pytest.raises(powerup.vs.WaveError, match="frame 2"):
        powerup.figures(cols, FINGERS, PAIR, 0.9)
