import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, blocks, charge, fit  # noqa: E402

FF = 1e-15
KT_300 = charge.BOLTZMANN * 300.0


def ideal(c_y=25 * FF, c_xg=12 * FF, vdd=1.8):
    return charge.Cell(vdd=vdd, c_y=c_y, c_xg=c_xg, c_shield=80 * FF)


# known answers

def test_ideal_cell_gives_the_plain_equation():
    cell = ideal()
    c_eff = cell.c_eff()
    assert c_eff == pytest.approx(37 * FF)
    levels = charge.staircase(cell, 1 * FF, 1.4, 3)
    for before, after in zip(levels, levels[1:]):
        assert after - before == pytest.approx(-1.8 * 1 / 38, rel=1e-12)
    got = charge.vsense(cell, 0.5 * FF, 1.0 * FF, 1.4, 8)
    assert got == pytest.approx(charge.plain_vsense(1.8, c_eff, 0.5 * FF, 1.0 * FF, 8), rel=1e-12)
    assert got == pytest.approx(8 * 1.8 * (1 / 38 - 0.5 / 37.5), rel=1e-12)


def test_finite_gain_adds_the_shield_to_c_eff():
    cell = charge.Cell(vdd=1.8, c_y=25 * FF, c_xg=12 * FF, c_shield=80 * FF, gain=0.99)
    assert cell.c_eff() == pytest.approx(37.8 * FF)
    # at the follower's balance point the step is the plain one with that C_eff
    assert charge.step(cell, 1 * FF, 0.0) == pytest.approx(-1.8 / 38.8)


def test_tracking_error_charge_sign():
    # OUT above Y leaves the plate side's charge on the island, so Y falls less
    plain = charge.step(ideal(), 1 * FF, 1.0)
    high = charge.step(charge.Cell(vdd=1.8, c_y=25 * FF, c_xg=12 * FF, c_shield=80 * FF,
                                   error=1e-3, y_ref=1.0), 1 * FF, 1.0)
    assert high - plain == pytest.approx(93 / 38 * 1e-3, rel=1e-9)


def test_injection_is_a_plain_shift_and_cancels_in_vsense():
    shifted = charge.Cell(vdd=1.8, c_y=25 * FF, c_xg=12 * FF, c_shield=80 * FF, injection=5e-3)
    assert charge.step(shifted, 1 * FF, 1.0) - charge.step(ideal(), 1 * FF, 1.0) == \
        pytest.approx(5e-3)
    assert charge.vsense(shifted, 0.5 * FF, 1 * FF, 1.4, 8) == \
        pytest.approx(charge.vsense(ideal(), 0.5 * FF, 1 * FF, 1.4, 8), rel=1e-12)


def test_vsense_sign_and_order():
    cell = ideal()
    assert charge.vsense(cell, 0.5 * FF, 1 * FF, 1.4, 8) > 0
    assert charge.vsense(cell, 1 * FF, 0.5 * FF, 1.4, 8) == \
        pytest.approx(-charge.vsense(cell, 0.5 * FF, 1 * FF, 1.4, 8))


# noise

def quiet(**kw):
    base = dict(temp_c=300.0 - 273.15, c_f=1 * FF, charge_reset=0.0, charge_s2=0.0,
                charge_s1=0.0, pair_low=0.0, readout=0.0)
    base.update(kw)
    return charge.NoiseInputs(**base)


def test_noise_sum_of_known_terms():
    assert charge.total([("a", 3e-3, 1), ("b", 4e-3, 1)]) == pytest.approx(5e-3)
    assert charge.total([("a", 1e-3, 8)]) == pytest.approx(math.sqrt(8) * 1e-3)


def named(cell, noise, n=8):
    return {name: (value, count) for name, value, count in charge.noise_terms(cell, noise, n)}


def test_switch_events_at_their_weights():
    # 25 fF of C_Y, 38 fF of island with the finger
    noise = quiet(charge_reset=100e-18, charge_s2=20e-18, charge_s1=38e-18,
                  pair_low=10e-6, readout=1e-3)
    terms = named(ideal(), noise)
    assert terms["reset_instant"] == (pytest.approx(4e-3), 1)
    assert terms["s2_event"] == (pytest.approx(0.8e-3), 8)
    assert terms["s1_event"] == (pytest.approx(1e-3), 8)
    assert terms["pair_flicker"] == (pytest.approx((1 + 8 * 93 / 38) * 10e-6), 1)
    assert terms["readout"] == (pytest.approx(1e-3), 1)
    assert set(terms) == {"reset_instant", "s2_event", "s1_event", "pair_flicker", "readout"}


def test_reset_in_ph2_shares_the_plate_and_adds_an_s2_opening():
    noise = quiet(charge_reset=76e-18, charge_s2=20e-18, reset_sequence="ph2")
    terms = named(ideal(), noise)
    assert terms["reset_instant"] == (pytest.approx(2e-3), 1)
    assert terms["s2_event"] == (pytest.approx(0.8e-3), 9)
    soft = named(ideal(), quiet(charge_reset=76e-18, reset_sequence="ph2_soft"))
    assert soft["reset_instant"][0] == pytest.approx(2e-3)


def test_unknown_reset_sequence_fails():
    with pytest.raises(ValueError):
        charge.noise_terms(ideal(), quiet(reset_sequence="ph3"), 8)


def test_gains_to_aout():
    cell = charge.Cell(vdd=1.8, c_y=25 * FF, c_xg=12 * FF, c_shield=80 * FF, gain=0.99,
                       buffer_gain=0.98)
    # 25 aC on 25 fF is 1 mV on Y; the readout is already at AOUT
    terms = named(cell, quiet(charge_reset=25e-18, readout=1e-3))
    assert terms["reset_instant"][0] == pytest.approx(0.99 * 0.98 * 1e-3)
    assert terms["readout"][0] == pytest.approx(1e-3)


def test_ktc_floor_known_answer():
    kt = KT_300
    c_ser = 93 * 25 / 118 * FF
    want = math.sqrt(kt / (25 * FF) + 8 * kt * 93 * FF / (38 * FF) ** 2
                     + 8 * kt * c_ser / (25 * FF) ** 2)
    assert charge.ktc_floor(ideal(), 1 * FF, 300 - 273.15, 8) == pytest.approx(want)


def test_a_factor_of_two_is_caught():
    cell = ideal()
    noise = quiet(charge_reset=50e-18, charge_s2=20e-18, charge_s1=30e-18)
    one = charge.total(charge.noise_terms(cell, noise, 8))
    doubled = quiet(charge_reset=100e-18, charge_s2=40e-18, charge_s1=60e-18)
    assert charge.total(charge.noise_terms(cell, doubled, 8)) == pytest.approx(2 * one)
    assert charge.vsense(ideal(vdd=3.6), 0.5 * FF, 1 * FF, 1.4, 8) == \
        pytest.approx(2 * charge.vsense(cell, 0.5 * FF, 1 * FF, 1.4, 8))


# AOUT path

def held(entry=(0.01,) * 8, slope=(0.0,) * 8, aout_gain=0.97):
    return charge.Cell(vdd=1.8, c_y=25 * FF, c_xg=12 * FF, c_shield=80 * FF,
                       hold_entry=entry, hold_slope=slope, y_hold_ref=1.2, aout_gain=aout_gain)


def test_aout_vsense_known_answer():
    plain = charge.plain_vsense(1.8, 37 * FF, 0.5 * FF, 1 * FF, 8)
    # a constant entry cancels; the slope scales the difference by (1 + s)
    assert charge.vsense_aout(held(), 0.5 * FF, 1 * FF, 1.4, 8, (1, 2)) == \
        pytest.approx(0.97 * plain, rel=1e-12)
    sloped = held(slope=(0.02,) * 8)
    assert charge.vsense_aout(sloped, 0.5 * FF, 1 * FF, 1.4, 8, (1, 2)) == \
        pytest.approx(0.97 * 1.02 * plain, rel=1e-12)


def test_aout_vsense_takes_each_finger_slot():
    entry = (0.0, 0.004, 0.001, 0, 0, 0, 0, 0)
    cell = held(entry=entry, aout_gain=1.0)
    plain = charge.plain_vsense(1.8, 37 * FF, 0.5 * FF, 1 * FF, 8)
    assert charge.vsense_aout(cell, 0.5 * FF, 1 * FF, 1.4, 8, (1, 2)) == \
        pytest.approx(plain + 0.003, rel=1e-12)
    assert charge.vsense_aout(cell, 0.5 * FF, 1 * FF, 1.4, 8, (2, 1)) == \
        pytest.approx(plain - 0.003, rel=1e-12)


# block figures

def synthetic_block(c_y=25 * FF, c_xg=12 * FF, injection=3e-3):
    """Block figures of an ideal cell with a known C_Y and a constant injection."""
    cell = charge.Cell(vdd=1.8, c_y=c_y, c_xg=c_xg, c_shield=80 * FF, injection=injection)
    finger = charge.staircase(cell, 1 * FF, 1.45, 8)
    alone = charge.staircase(cell, 0.0, 1.45, 8)
    xfer = {"y_f_0": 1.45, "y_z_0": 1.45, "sr_f": 0.0, "sr_z": 0.0}
    for k in range(1, 9):
        xfer[f"bez_{k}"] = 1.8
        for name, levels in (("f", finger), ("z", alone)):
            xfer[f"y_{name}_{k}"] = levels[k]
            xfer[f"e_{name}_{k}"] = 0.0
            xfer[f"s2_{name}_{k}"] = 0.0
            xfer[f"ph1_{name}_{k}"] = injection
    # Y in hold: 10 mV above Y before the last S2 opening, 20 mV/V against Y
    for i in range(8):
        for name, levels in (("f", finger), ("z", alone)):
            xfer[f"hold_{name}_{i}"] = levels[8] + 0.01 + i * 1e-4 + 0.02 * (levels[8] - finger[8])
    case = {"total": 1e-4, "circuit": 1e-4, "event": 2e-5, "pair": 1e-5, "switch": 0.0,
            "bench": 0.0}
    return {
        "corner": "tt", "temp": 27.0, "vdd": 1.8, "c_f": 1 * FF, "c_shield": 80 * FF,
        "plate_inc": {"cdrawn": 55 * FF, "cplate_gnd": 10 * FF, "cout_wire": 84 * FF},
        "xfer": xfer,
        "plate": {"cx_hi": 55 * FF + c_xg, "cx_lo": 55 * FF + c_xg},
        "follower_op": {"y_hi_v_c1": 1.45, "out_hi_v_c1": 1.45,
                        "y_lo_v_c1": 1.15, "out_lo_v_c1": 1.15},
        "hold_op": {"y_hi": 1.45, "out_hi": 1.45, "aout_hi": 0.95,
                    "y_lo": 1.15, "out_lo": 1.15, "aout_lo": 0.65},
        "noise": {name: dict(case) for name in blocks.NOISE_DECK_CASES},
        "readout": {"hold_hi_aout": dict(case), "hold_lo_aout": dict(case)},
        "reset": {name: dict(case) for name in blocks.RESET_CASES},
    }


def test_fit_recovers_a_known_cell():
    block = synthetic_block()
    cell = fit.cell(block)
    assert cell.c_y == pytest.approx(25 * FF, rel=1e-6)
    assert cell.c_xg == pytest.approx(12 * FF, rel=1e-9)
    assert cell.injection == pytest.approx(3e-3, rel=1e-6)
    assert cell.gain == pytest.approx(1.0)
    assert cell.aout_gain == pytest.approx(1.0)
    assert cell.hold_entry[3] == pytest.approx(0.0103, rel=1e-9)
    assert cell.hold_slope[5] == pytest.approx(0.02, rel=1e-6)


def test_follower_gain_from_the_transfers_ignores_a_shared_drift():
    block = synthetic_block()
    x = block["xfer"]
    for k in range(1, 9):
        drift = 0.4e-3 * k
        for c in "fz":
            x[f"e_{c}_{k}"] = -0.009 * (x[f"y_{c}_{k}"] - 1.3) + drift
    assert fit.follower_gain(block) == pytest.approx(0.991, rel=1e-9)
    # the wrong sign of the slope is a gain above 1, which the fit refuses
    for k in range(1, 9):
        for c in "fz":
            x[f"e_{c}_{k}"] = 0.2 * (x[f"y_{c}_{k}"] - 1.3)
    with pytest.raises(blocks.BlockRunError, match="follower gain"):
        fit.cell(block)


def test_fit_noise_takes_the_event_charge():
    noise = fit.noise(synthetic_block(), "ph2")
    assert noise.charge_s2 == pytest.approx(2e-17)
    assert noise.charge_reset == pytest.approx(2e-17)
    assert noise.reset_sequence == "ph2"
    with pytest.raises(blocks.BlockRunError):
        fit.noise(synthetic_block(), "ph3")


def test_missing_noise_case_fails():
    block = synthetic_block()
    del block["noise"]["ph2_lo_qs2_c0"]
    with pytest.raises(blocks.BlockRunError, match="no noise case"):
        fit.noise(block)
    block = synthetic_block()
    del block["reset"]["reset_ph1_qsr"]
    with pytest.raises(blocks.BlockRunError):
        fit.noise(block)


def test_hold_entry_without_a_level_difference_fails():
    block = synthetic_block()
    block["xfer"]["y_z_8"] = block["xfer"]["y_f_8"]
    with pytest.raises(blocks.BlockRunError):
        fit.hold_entry(block)


def test_fit_sees_a_swapped_sign():
    block = synthetic_block()
    for k in range(1, 9):
        block["xfer"][f"y_f_{k}"] = 2 * 1.45 - block["xfer"][f"y_f_{k}"]
    with pytest.raises(blocks.BlockRunError):
        fit.cell(block)


def test_missing_block_run_file_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="missing block-run file"):
        blocks.load(tmp_path / "block_runs.json")


def test_garbled_block_run_file_fails(tmp_path):
    path = tmp_path / "block_runs.json"
    path.write_text("{ not json")
    with pytest.raises(blocks.BlockRunError):
        blocks.load(path)
    path.write_text(json.dumps({"xfer": {}}))
    with pytest.raises(blocks.BlockRunError):
        fit.cell(blocks.load(path))


def test_failed_measurement_is_refused():
    with pytest.raises(blocks.BlockRunError, match="no valid figure"):
        blocks.need({"cx_hi": 1e6}, ["cx_hi"], "model_plate.sp")
    with pytest.raises(blocks.BlockRunError):
        blocks.need({}, ["cx_hi"], "model_plate.sp")


def test_missing_deck_or_header_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="missing"):
        blocks.Runner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_cosim_model_copied_under_a_lower_case_name(tmp_path):
    source = tmp_path / "Upper" / "ctrl.vvp"
    source.parent.mkdir()
    source.write_text("model")
    run = tmp_path / "run"
    run.mkdir()
    deck = f'.model ctrl d_cosim simulation="ivlng" sim_args=["{source}"]\n'
    text = blocks.Runner.local_cosim(deck, run)
    assert 'sim_args=["./cosim0.vvp"]' in text
    assert (run / "cosim0.vvp").read_text() == "model"


def test_missing_cosim_model_fails(tmp_path):
    deck = f'.model ctrl d_cosim simulation="ivlng" sim_args=["{tmp_path / "none.vvp"}"]\n'
    with pytest.raises(blocks.BlockRunError):
        blocks.Runner.local_cosim(deck, tmp_path)


# probe cell and block runs

CELL_TEXT = """.subckt sensor_cell VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE OUT
X2 VSTART RSTIB y VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X18 y RSTI VSTART VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X3 y PH2 PLATE VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 PLATE PH2B y VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X21 PLATE PH1 OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X28 OUT PH1B PLATE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X5 xota_d1 y xota_tail xota_tail sky130_fd_pr__nfet_01v8 w=7 l=4
X13 OUT OUT xota_tail xota_tail sky130_fd_pr__nfet_01v8 w=7 l=4
Cw1 PLATE y 0.67f
.ends sensor_cell
"""


def test_probe_cell_brings_each_switch_path_out(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL_TEXT)
    lines = blocks.probe_cell(path).splitlines()
    assert lines[0].split()[1] == "sensor_cell_probe"
    assert lines[0].split()[-4:] == ["Y", "SR_Y", "S2_Y", "S1_PLATE"]
    devices = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("X")}
    assert devices["X2"] == ["VSTART", "RSTIB", "sr_y"]
    assert devices["X18"] == ["sr_y", "RSTI", "VSTART"]
    assert devices["X3"] == ["s2_y", "PH2", "PLATE"]
    assert devices["X12"] == ["PLATE", "PH2B", "s2_y"]
    assert devices["X21"] == ["s1_plate", "PH1", "OUT"]
    assert devices["X28"] == ["OUT", "PH1B", "s1_plate"]
    assert devices["X5"] == ["xota_d1", "y", "xota_tail"]
    # the wiring stays on the nodes it was extracted on
    assert "Cw1 PLATE y 0.67f" in lines
    assert lines[-1] == ".ends sensor_cell_probe"


def test_cell_devices_read_through_an_include(tmp_path):
    """The sign-off command's cell file may only include the configured netlist."""
    (tmp_path / "variant").mkdir()
    (tmp_path / "variant/cell.spice").write_text(CELL_TEXT)
    top = tmp_path / "cells.spice"
    top.write_text(f'* the cells of a bench\n.include "{tmp_path / "variant/cell.spice"}"\n')
    switches, pair = blocks.cell_devices(top)
    assert switches == {"x2", "x18", "x3", "x12", "x21", "x28"}
    assert pair == {"x5", "x13"}
    assert "X5 xota_d1 y xota_tail" in blocks.probe_cell(top)


def test_cell_devices_missing_include_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f".include {tmp_path / 'absent.spice'}\n")
    with pytest.raises(blocks.BlockRunError, match="missing netlist"):
        blocks.cell_devices(top)


def test_probe_cell_without_a_switch_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(l for l in CELL_TEXT.splitlines() if not l.startswith("X2")
                              and not l.startswith("X18")) + "\n")
    with pytest.raises(blocks.BlockRunError, match="SR, S2 and S1"):
        blocks.probe_cell(path)


def test_event_holds_the_switches_and_circuit_does_not():
    text = "\n".join([
        "onoise_ph2_hi_qs2_c1_uv = 50", "noise case ph2_hi_qs2_c1",
        "onoise_total.m.xc.x3.msky130_fd_pr__nfet_01v8 = 3e-05",
        "onoise_total.m.xc.x5.msky130_fd_pr__nfet_01v8 = 4e-05",
        "onoise_total_rtie = 0.0"])
    case = blocks.noise_cases(text, ["ph2_hi_qs2_c1"], {"x3"}, {"x5"}, "deck")["ph2_hi_qs2_c1"]
    assert case["event"] == pytest.approx(50e-6)
    assert case["circuit"] == pytest.approx(40e-6)
    assert case["switch"] == pytest.approx(30e-6)


def fake_outputs(drop=None, garble=None):
    block = synthetic_block()
    xfer = "\n".join(f"{k} = {v}" for k, v in block["xfer"].items()
                     if k != drop) + "\n"
    if garble:
        xfer += f"{garble} = 1e6\n"
    noise = "y_hi_v_c1 = 1.45\nout_hi_v_c1 = 1.44\ny_lo_v_c1 = 1.15\nout_lo_v_c1 = 1.14\n"
    return {"model_xfer.sp": xfer, "cell_noise.sp": noise, "model_reset.sp": "",
            "model_hold.sp": "", "model_plate.sp": ""}


@pytest.mark.parametrize("drop, garble", [("hold_f_3", None), (None, "hold_z_6"),
                                          ("y_f_2", None), (None, "bez_1")])
def test_missing_or_garbled_block_figure_fails(tmp_path, drop, garble):
    path = tmp_path / "cell.spice"
    path.write_text(CELL_TEXT)
    with pytest.raises(blocks.BlockRunError, match="model_xfer.sp: no valid figure"):
        blocks.collect(fake_outputs(drop, garble), path, "tt", 27.0, 1.8)


# the transistor row's Vsense at AOUT

CASES = Path(__file__).resolve().parent / "cases"


class FakeRunner:
    def __init__(self, workdir):
        self.workdir = workdir


def row_from_case(tmp_path, case, count):
    folder = tmp_path / bench.ROW_DECKS[count].removesuffix(".sp")
    folder.mkdir()
    (folder / "row_wave.txt").write_text((CASES / f"{case}.txt").read_text())
    return FakeRunner(tmp_path)


def test_row_vsense_reads_aout_at_sample_fall(tmp_path):
    expected = json.loads((CASES / "expected.json").read_text())["staircase_n8"]
    runner = row_from_case(tmp_path, "staircase_n8", 8)
    assert bench.row_vsense(runner, 8, 1.8) == pytest.approx(expected["vsense_mv"] * 1e-3,
                                                              rel=1e-5)


@pytest.mark.parametrize("case", ["truncated", "empty", "valley_first"])
def test_row_vsense_refuses_a_bad_waveform(tmp_path, case):
    runner = row_from_case(tmp_path, case, 8)
    with pytest.raises(blocks.BlockRunError):
        bench.row_vsense(runner, 8, 1.8)


def test_row_vsense_missing_waveform_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="missing"):
        bench.row_vsense(FakeRunner(tmp_path), 8, 1.8)


def test_agreement_is_symmetric_and_catches_a_factor_of_two():
    assert bench.agreement(0.19, 0.2) == pytest.approx(5.0)
    assert bench.agreement(0.21, 0.2) == pytest.approx(5.0)
    assert bench.agreement(0.1, 0.2) == pytest.approx(50.0)


# the reset-instant transient check

def test_transfer_power_known_answer(tmp_path):
    from model import reset_check
    path = tmp_path / "transfer.txt"
    freqs = [10 ** (3 + k / 20) for k in range(61)]
    path.write_text("\n".join(f"{f:.6e} {2.0 if f < 1e5 else 1.0:.6e}" for f in freqs) + "\n")
    # |H| = 1 from 1e5 to 1e6 and 2 below: only the first decade above 1e5 counts here
    assert reset_check.transfer_power(path, 1e5, 1e6) == pytest.approx(9e5, rel=1e-6)
    below = reset_check.transfer_power(path, 1e3, 1e5 * 0.99)
    assert below == pytest.approx(4 * (10 ** (3 + 39 / 20) - 1e3), rel=1e-6)


def test_transfer_power_refuses_a_garbled_file(tmp_path):
    from model import reset_check
    path = tmp_path / "transfer.txt"
    path.write_text("frequency h\nnot numbers\n")
    with pytest.raises(RuntimeError):
        reset_check.transfer_power(path, 1e5, 1e6)


def test_runner_writes_the_probe_cell_afresh(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL_TEXT)
    work = tmp_path / "work"
    work.mkdir()
    (work / "sensor_cell_probe.spice").write_text("* an old probe copy\n")
    runner = blocks.Runner(header, netlist, work)
    assert "sensor_cell_probe" in runner.probe.read_text().splitlines()[0]
    deck = runner.deck("model_plate.sp")
    assert f".include {runner.probe}" in deck.splitlines()


@pytest.mark.parametrize("larger", ["ph2_hi_qs2_c1", "ph2_lo_qs2_c0"])
def test_worst_case_charge_in_either_order(larger):
    block = synthetic_block()
    block["noise"][larger]["event"] = 3e-5
    assert fit.noise(block).charge_s2 == pytest.approx(3e-17)
    assert fit.noise(block).charge_s1 == pytest.approx(2e-17)
