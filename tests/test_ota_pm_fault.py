"""A failed .meas in the phase-margin deck must print pm_deg = -1e6, never an
old value. The deliberate test bug tests/faults/ota_pm_no_crossing.patch is
applied to a copy of the deck, which is run at tt."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402


def run_deck(deck_path, workdir):
    body = deck_path.read_text().splitlines()
    cells = "".join(f".include {ROOT / 'cells' / c}.spice\n" for c in ("bias", "ota"))
    text = body[0] + "\n" + kit.header("tt") + cells + "\n".join(body[1:]) + "\n"
    # ngspice directly, because kit.run stops on the errors that the failed
    # .meas lines print and the deck's answer to them is under test
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.sp").write_text(text)
    # the deck includes the project's VSTART rule through $ROOT
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                       text=True, timeout=300, env={**os.environ, "ROOT": str(ROOT)})
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout


def figures(out):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, re.M)}


def test_failed_crossover_gives_failing_pm(tmp_path):
    assert shutil.which("patch"), "the patch command is needed"
    work = tmp_path / "proj"
    (work / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "ota_pm.sp", work / "benches" / "ota_pm.sp")
    r = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "ota_pm_no_crossing.patch")],
                       cwd=work, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    figs = figures(run_deck(work / "benches" / "ota_pm.sp", tmp_path / "run"))
    assert figs["pm_deg"] == -1e6


def test_clean_deck_gives_a_margin(tmp_path):
    figs = figures(run_deck(ROOT / "benches" / "ota_pm.sp", tmp_path / "run"))
    assert 0 < figs["pm_deg"] < 180
