import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, charge, fit  # noqa: E402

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
    base = dict(temp_c=300.0 - 273.15, c_f=1 * FF, ota_s2=0.0, ota_s1=0.0, y_ph2=0.0,
                y_hold=0.0, pair_low=0.0, readout=0.0)
    base.update(kw)
    return charge.NoiseInputs(**base)


def test_noise_sum_of_known_terms():
    assert charge.total([("a", 3e-3, 1), ("b", 4e-3, 1)]) == pytest.approx(5e-3)
    assert charge.total([("a", 1e-3, 8)]) == pytest.approx(math.sqrt(8) * 1e-3)


def test_ktc_terms_at_their_weights():
    cell = ideal()
    terms = {name: (value, count) for name, value, count in charge.noise_terms(cell, quiet(), 8)}
    c_tot = 38 * FF
    assert terms["reset"] == (pytest.approx(math.sqrt(KT_300 / (25 * FF))), 1)
    assert terms["s1_ktc"][0] == pytest.approx(math.sqrt(KT_300 * 93 * FF) / c_tot)
    c_ser = 93 * 25 / 118 * FF
    assert terms["s2_ktc"][0] == pytest.approx(math.sqrt(KT_300 * c_ser) / (25 * FF))
    assert terms["s1_ktc"][1] == terms["s2_ktc"][1] == 8
    for name in ("ota_s2", "ota_s1", "gate_coupling", "pair_flicker", "readout"):
        assert terms[name][0] == 0


def test_ota_error_weights_and_readout():
    cell = ideal()
    noise = quiet(ota_s2=100e-6, ota_s1=200e-6, y_ph2=300e-6, y_hold=400e-6,
                  pair_low=10e-6, readout=1e-3)
    terms = {name: value for name, value, _ in charge.noise_terms(cell, noise, 8)}
    assert terms["ota_s2"] == pytest.approx(80 / 38 * 100e-6)
    assert terms["ota_s1"] == pytest.approx(13 / 38 * 200e-6)
    assert terms["gate_coupling"] == pytest.approx(13 / 38 * 500e-6)
    assert terms["pair_flicker"] == pytest.approx((1 + 8 * 93 / 38) * 10e-6)
    assert terms["readout"] == pytest.approx(1e-3)


def test_a_factor_of_two_is_caught():
    cell = ideal()
    one = charge.total(charge.noise_terms(cell, quiet(), 8))
    doubled = charge.Cell(vdd=1.8, c_y=50 * FF, c_xg=24 * FF, c_shield=160 * FF)
    assert charge.total(charge.noise_terms(doubled, quiet(c_f=2 * FF), 8)) == \
        pytest.approx(one / math.sqrt(2), rel=1e-9)
    assert charge.vsense(ideal(vdd=3.6), 0.5 * FF, 1 * FF, 1.4, 8) == \
        pytest.approx(2 * charge.vsense(cell, 0.5 * FF, 1 * FF, 1.4, 8))


# block figures

def synthetic_block(c_y=25 * FF, c_xg=12 * FF, injection=3e-3):
    """Block figures of an ideal cell with a known C_Y and a constant injection."""
    cell = charge.Cell(vdd=1.8, c_y=c_y, c_xg=c_xg, c_shield=80 * FF, injection=injection)
    finger = charge.staircase(cell, 1 * FF, 1.45, 4)
    alone = charge.staircase(cell, 0.0, 1.45, 4)
    xfer = {"y_f_0": 1.45, "y_z_0": 1.45, "sr_f": 0.0, "sr_z": 0.0}
    for k in range(1, 5):
        xfer[f"bez_{k}"] = 1.8
        for name, levels in (("f", finger), ("z", alone)):
            xfer[f"y_{name}_{k}"] = levels[k]
            xfer[f"e_{name}_{k}"] = 0.0
            xfer[f"s2_{name}_{k}"] = 0.0
            xfer[f"ph1_{name}_{k}"] = injection
    case = {"total": 1e-4, "circuit": 1e-4, "pair": 1e-5, "switch": 0.0, "bench": 0.0}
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
    }


def test_fit_recovers_a_known_cell():
    block = synthetic_block()
    cell = fit.cell(block)
    assert cell.c_y == pytest.approx(25 * FF, rel=1e-6)
    assert cell.c_xg == pytest.approx(12 * FF, rel=1e-9)
    assert cell.injection == pytest.approx(3e-3, rel=1e-6)
    assert cell.gain == pytest.approx(1.0)


def test_fit_sees_a_swapped_sign():
    block = synthetic_block()
    for k in range(1, 5):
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
