"""The phase-margin deck rebuilds the sensor cell around the OTA (the cell ties
INN to OUT inside itself, so the loop cannot be broken in the cell); these
tests hold the deck's copies of C_S, the MOS capacitor, S1, S2 and SR equal
to the cell's."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("XCS", "XCM", "XS1N", "XS1P", "XS2N", "XS2P", "XSRN", "XSRP")


def sizes(line):
    parts = line.split()
    model = next(p for p in parts if p.startswith("sky130_fd_pr__"))
    params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
    return model, params.get("w"), params.get("l")


def cell_devices():
    out = {}
    for line in (ROOT / "cells" / "sensor_cell.spice").read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.upper() in DEVICES:
            out[name.upper()] = sizes(line)
    return out


def test_cell_has_every_device():
    assert set(cell_devices()) == set(DEVICES)


def test_ota_pm_copies_equal_the_cell():
    cell = cell_devices()
    seen = {d: 0 for d in DEVICES}
    for line in (ROOT / "benches" / "ota_pm.sp").read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        base = line.split()[0].upper()
        if base in DEVICES:
            seen[base] += 1
            assert sizes(line) == cell[base], f"{line.split()[0]} differs from the cell's {base}"
    assert all(n == 1 for n in seen.values()), f"each device once in the loop case: {seen}"
