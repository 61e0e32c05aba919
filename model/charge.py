"""Charge-transfer equations of the AOVF cell and its noise at AOUT.

Capacitances in F, voltages in V. The island is {X, Y} in PH2; C_P is the
plate's capacitance to fixed nodes with the finger (C_Xg + C_f), C_Y is Y's
own, and the follower's error is e = OUT - Y.
"""
import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Cell:
    vdd: float            # bezel swing per transfer
    c_y: float            # Y's own capacitance to fixed nodes
    c_xg: float           # plate to fixed nodes
    c_shield: float       # plate to OUT
    gain: float = 1.0     # follower, dOUT/dY
    error: float = 0.0    # OUT - Y at the reference level y_ref
    y_ref: float = 0.0
    injection: float = 0.0  # Y's step per transfer from S2 and the chopper, at y_injection
    injection_slope: float = 0.0
    y_injection: float = 0.0
    buffer_gain: float = 1.0
    # Y's move from the last S2 opening to SAMPLE's fall of each readout slot,
    # linear in Y about y_hold_ref, and AOUT against Y in hold
    hold_entry: tuple = (0.0,) * 8
    hold_slope: tuple = (0.0,) * 8
    y_hold_ref: float = 0.0
    aout_gain: float = 1.0

    def c_eff(self):
        """Island capacitance to fixed nodes, with the follower's finite gain."""
        return self.c_y + self.c_xg + (1.0 - self.gain) * self.c_shield

    def switch_charge(self, y):
        return self.injection + self.injection_slope * (y - self.y_injection)

    def tracking(self, y):
        return self.error + (self.gain - 1.0) * (y - self.y_ref)


def step(cell, c_f, y):
    """Y after one transfer that starts from the held level y.

    Charge of the island from S1's opening to S2's,
      (C_Y + C_Xg + C_f) dY = -C_f Vdd + (C_Xg + C_f) e(y) + C_sh e(y + dY),
    solved with e linear in Y, and the switches' charge on top.
    """
    c_error = cell.c_shield + cell.c_xg + c_f
    dy = (-c_f * cell.vdd + c_error * cell.tracking(y)) / (c_f + cell.c_eff())
    return y + dy + cell.switch_charge(y)


def staircase(cell, c_f, y0, n):
    """Y at S2's opening of transfers 0..n."""
    levels = [y0]
    for _ in range(n):
        levels.append(step(cell, c_f, levels[-1]))
    return levels


def out_level(cell, y):
    return y + cell.tracking(y)


def vsense(cell, small, large, y0, n):
    """Smaller finger's cell output minus the larger's before the last S2 opening."""
    y_small = staircase(cell, small, y0, n)[-1]
    y_large = staircase(cell, large, y0, n)[-1]
    return out_level(cell, y_small) - out_level(cell, y_large)


def hold_level(cell, y, slot):
    """Y at SAMPLE's fall of a readout slot, from Y before the last S2 opening."""
    return y + cell.hold_entry[slot] + cell.hold_slope[slot] * (y - cell.y_hold_ref)


def vsense_aout(cell, small, large, y0, n, slots):
    """AOUT of the smaller finger's slot minus the larger's, at SAMPLE's fall."""
    y_small = hold_level(cell, staircase(cell, small, y0, n)[-1], slots[0])
    y_large = hold_level(cell, staircase(cell, large, y0, n)[-1], slots[1])
    return cell.aout_gain * (y_small - y_large)


def plain_vsense(vdd, c_eff, small, large, n):
    """Ideal switches and an ideal follower."""
    return n * vdd * (large / (large + c_eff) - small / (small + c_eff))


RESET_SEQUENCES = ("ph1", "ph2", "ph2_soft")


@dataclass(frozen=True)
class NoiseInputs:
    temp_c: float
    c_f: float
    charge_reset: float   # through SR before it opens, C rms
    charge_s2: float      # through S2 into Y in PH2, C rms
    charge_s1: float      # through S1 into the plate in hold, C rms
    pair_low: float       # unchopped pair, OUT - Y below 200 kHz, V rms
    readout: float        # AOUT in hold, V rms
    reset_sequence: str = "ph1"


def noise_terms(cell, noise, n):
    """Every term at AOUT: (name, rms per event in V at AOUT, events).

    Each sampling event is the charge through the switch that opens, so one
    term holds that switch's kT/C and the OTA's noise of the same instant.
    SR's and S2's charge stays on Y. S1's joins the island at the next PH2.
    With SR opening in a PH2 of reset, the plate shares Y's charge, and that
    PH2's own S2 opening adds one event."""
    if noise.reset_sequence not in RESET_SEQUENCES:
        raise ValueError(f"reset sequence {noise.reset_sequence!r}, not one of {RESET_SEQUENCES}")
    c_tot = noise.c_f + cell.c_eff()
    c_p = cell.c_xg + noise.c_f
    in_ph2 = noise.reset_sequence != "ph1"
    offset_gain = 1.0 + n * (cell.c_shield + c_p) / c_tot
    to_aout = cell.gain * cell.buffer_gain
    terms = [
        ("reset_instant", noise.charge_reset / (c_tot if in_ph2 else cell.c_y), 1),
        ("s2_event", noise.charge_s2 / cell.c_y, n + (1 if in_ph2 else 0)),
        ("s1_event", noise.charge_s1 / c_tot, n),
        ("pair_flicker", noise.pair_low * offset_gain, 1),
    ]
    at_aout = [(name, value * to_aout, count) for name, value, count in terms]
    at_aout.append(("readout", noise.readout, 1))
    return at_aout


def ktc_floor(cell, c_f, temp_c, n):
    """The plain kT/C terms of SR, S1 and S2 alone at AOUT, for reference."""
    kt = BOLTZMANN * (temp_c + 273.15)
    c_tot = c_f + cell.c_eff()
    c_x = cell.c_shield + cell.c_xg + c_f
    c_ser = c_x * cell.c_y / (c_x + cell.c_y)
    variance = kt / cell.c_y + n * kt * c_x / c_tot ** 2 + n * kt * c_ser / cell.c_y ** 2
    return math.sqrt(variance) * cell.gain * cell.buffer_gain


def total(terms):
    """Uncorrelated sum of (name, rms per event, events)."""
    return math.sqrt(sum(count * value ** 2 for _, value, count in terms))
