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


def vsense(cell, small, large, y0, n, at_aout=False):
    """Smaller finger's output minus the larger's after n transfers."""
    y_small = staircase(cell, small, y0, n)[-1]
    y_large = staircase(cell, large, y0, n)[-1]
    difference = out_level(cell, y_small) - out_level(cell, y_large)
    return difference * (cell.buffer_gain if at_aout else 1.0)


def plain_vsense(vdd, c_eff, small, large, n):
    """Ideal switches and an ideal follower."""
    return n * vdd * (large / (large + c_eff) - small / (small + c_eff))


@dataclass(frozen=True)
class NoiseInputs:
    temp_c: float
    c_f: float
    ota_s2: float         # OUT - Y in PH2, rms
    ota_s1: float         # OUT - Y in hold, rms
    y_ph2: float          # Y in PH2, the pair's gate coupling, rms
    y_hold: float         # Y floating in hold, rms
    pair_low: float       # unchopped pair, OUT - Y below 200 kHz, rms
    readout: float        # AOUT in hold, rms


def noise_terms(cell, noise, n):
    """Every term at AOUT: (name, rms per event in V at AOUT, events)."""
    kt = BOLTZMANN * (noise.temp_c + 273.15)
    c_tot = noise.c_f + cell.c_eff()
    c_p = cell.c_xg + noise.c_f
    c_x = cell.c_shield + c_p
    c_ser = c_x * cell.c_y / (c_x + cell.c_y)
    offset_gain = 1.0 + n * (cell.c_shield + c_p) / c_tot
    to_aout = cell.gain * cell.buffer_gain
    terms = [
        ("reset", math.sqrt(kt / cell.c_y), 1),
        ("s1_ktc", math.sqrt(kt * c_x) / c_tot, n),
        ("s2_ktc", math.sqrt(kt * c_ser) / cell.c_y, n),
        ("ota_s2", cell.c_shield * noise.ota_s2 / c_tot, n),
        ("ota_s1", c_p * noise.ota_s1 / c_tot, n),
        ("gate_coupling", c_p * math.hypot(noise.y_ph2, noise.y_hold) / c_tot, n),
        ("pair_flicker", noise.pair_low * offset_gain, 1),
    ]
    at_aout = [(name, value * to_aout, count) for name, value, count in terms]
    at_aout.append(("readout", noise.readout, 1))
    return at_aout


def total(terms):
    """Uncorrelated sum of (name, rms per event, events)."""
    return math.sqrt(sum(count * value ** 2 for _, value, count in terms))
