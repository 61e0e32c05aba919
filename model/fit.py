"""Model parameters from the block figures of one corner (model/blocks.py)."""
from statistics import mean

from .blocks import PROBE_FARAD, SLOTS, TRANSFERS, BlockRunError
from .charge import RESET_SEQUENCES, Cell, NoiseInputs

# steps 2..8 of the block run; the first starts with SR's opening
FIT_STEPS = tuple(range(2, TRANSFERS + 1))
# the last transfer's own move runs into hold
MOVES = tuple(range(1, TRANSFERS))


def field(block, *keys):
    value = block
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BlockRunError(f"block figures lack {'.'.join(keys)}")
        value = value[key]
    return value


def slope(low, high, low_in, high_in, what):
    if abs(high_in - low_in) < 1e-3:
        raise BlockRunError(f"{what}: levels {low_in} and {high_in} too close for a gain")
    return (high - low) / (high_in - low_in)


def follower_gain(block):
    """dOUT/dY of the follower in the transfers, from OUT - Y at S2's openings
    of both cells: their difference against their Y difference leaves out the
    drift that both share from one transfer to the next."""
    x = field(block, "xfer")
    points = [(x[f"y_f_{k}"] - x[f"y_z_{k}"], x[f"e_f_{k}"] - x[f"e_z_{k}"]) for k in FIT_STEPS]
    return 1.0 + line(points)


def operating_gain(block):
    """dOUT/dY from the operating points in PH2, for comparison only: with a
    bias far off it misses the transfers' own gain."""
    op = field(block, "follower_op")
    return slope(op["out_lo_v_c1"], op["out_hi_v_c1"], op["y_lo_v_c1"], op["y_hi_v_c1"],
                 "follower")


def island(block):
    """C_Xg, follower gain and buffer gain."""
    plate = field(block, "plate")
    c_xg = (plate["cx_hi"] + plate["cx_lo"]) / 2 - field(block, "plate_inc", "cdrawn")
    gain = follower_gain(block)
    hold = field(block, "hold_op")
    buffer_gain = slope(hold["aout_lo"], hold["aout_hi"], hold["out_lo"], hold["out_hi"],
                        "readout")
    if not 0 < c_xg < 100e-15:
        raise BlockRunError(f"plate capacitance to fixed nodes {c_xg:.3g} F out of range")
    if not 0.5 < gain <= 1.05 or not 0.5 < buffer_gain <= 1.05:
        raise BlockRunError(f"follower gain {gain:.4g}, buffer gain {buffer_gain:.4g}")
    return c_xg, gain, buffer_gain


def own_moves(block):
    """Y's moves on its own after S2's opening (S2's charge, the PH1 rise, the
    CHOP edge) against Y, from the cell with the finger: the cell without one
    stays near VSTART and tells nothing of the slope."""
    x = field(block, "xfer")
    return [(x[f"y_f_{k}"], x[f"s2_f_{k}"] + x[f"ph1_f_{k}"]) for k in MOVES]


def line(points):
    xs, ys = zip(*points)
    x_mean, y_mean = mean(xs), mean(ys)
    spread = sum((v - x_mean) ** 2 for v in xs)
    if spread <= 0:
        raise BlockRunError("injection: every level of Y alike")
    return sum((a - x_mean) * (b - y_mean) for a, b in points) / spread


def injection(block, c_xg, c_eff):
    """Per-transfer step of the cell without a finger, less its tracking-error
    charge, at that cell's mean level."""
    x = field(block, "xfer")
    c_shield = field(block, "c_shield")
    steps = [x[f"y_z_{k}"] - x[f"y_z_{k - 1}"]
             - (c_shield + c_xg) * x[f"e_z_{k - 1}"] / c_eff for k in FIT_STEPS]
    level = mean(x[f"y_z_{k - 1}"] for k in FIT_STEPS)
    return mean(steps), level


def hold_entry(block):
    """Y's move from the last S2 opening to SAMPLE's fall of each slot, for
    both cells of the block run, as a level at the finger cell's Y and a slope."""
    x = field(block, "xfer")
    y_f, y_z = x[f"y_f_{FIT_STEPS[-1]}"], x[f"y_z_{FIT_STEPS[-1]}"]
    entries, slopes = [], []
    for i in range(SLOTS):
        entry_f = x[f"hold_f_{i}"] - y_f
        entry_z = x[f"hold_z_{i}"] - y_z
        entries.append(entry_f)
        slopes.append(slope(entry_z, entry_f, y_z, y_f, "hold entry"))
    return tuple(entries), tuple(slopes), y_f


def aout_gain(block):
    hold = field(block, "hold_op")
    gain = slope(hold["aout_lo"], hold["aout_hi"], hold["y_lo"], hold["y_hi"], "AOUT in hold")
    if not 0.5 < gain <= 1.05:
        raise BlockRunError(f"AOUT against Y in hold {gain:.4g}")
    return gain


def cell(block):
    """The cell of the model, its C_Y solved from the block run's steps."""
    c_xg, gain, buffer_gain = island(block)
    c_f = field(block, "c_f")
    c_shield = field(block, "c_shield")
    x = field(block, "xfer")
    vdd = mean(x[f"bez_{k}"] for k in range(1, TRANSFERS + 1))
    follower = (1.0 - gain) * c_shield
    slope = line(own_moves(block))

    # (C_f + C_eff) (dY - injection) = -C_f Vdd + (C_sh + C_Xg + C_f) e, per transfer;
    # the injection's own error charge depends on C_eff, so the pair is iterated
    c_eff = 40e-15
    for _ in range(20):
        shift, level = injection(block, c_xg, c_eff)
        totals = []
        for k in FIT_STEPS:
            start = x[f"y_f_{k - 1}"]
            charge = -c_f * vdd + (c_shield + c_xg + c_f) * x[f"e_f_{k - 1}"]
            dy = x[f"y_f_{k}"] - start - shift - slope * (start - level)
            if dy >= 0 or charge >= 0:
                raise BlockRunError(f"transfer {k}: Y step {dy:.4g} V, charge {charge:.3g} C")
            totals.append(charge / dy)
        c_eff = mean(totals) - c_f
    c_y = c_eff - c_xg - follower
    if c_y <= 0:
        raise BlockRunError(f"C_Y {c_y:.3g} F is not positive")
    levels = [x[f"y_f_{k}"] for k in range(1, TRANSFERS + 1)]
    entries, entry_slopes, y_hold_ref = hold_entry(block)
    return Cell(vdd=vdd, c_y=c_y, c_xg=c_xg, c_shield=c_shield, gain=gain,
                error=mean(x[f"e_f_{k}"] for k in range(1, TRANSFERS + 1)), y_ref=mean(levels),
                injection=shift, injection_slope=slope, y_injection=level,
                buffer_gain=buffer_gain, hold_entry=entries, hold_slope=entry_slopes,
                y_hold_ref=y_hold_ref, aout_gain=aout_gain(block))


def start_level(block, cell):
    """Y before transfer 1, moved by the first transfer's own share of SR's
    injection so that the model's transfers are all alike."""
    x = field(block, "xfer")
    first = (x["y_z_1"] - x["y_z_0"]
             - (cell.c_shield + cell.c_xg) * x["e_z_1"] / cell.c_eff())
    return x["y_f_0"] + first - cell.switch_charge(x["y_z_0"])


def worst(cases, names, part):
    missing = [n for n in names if n not in cases]
    if missing:
        raise BlockRunError(f"no noise case {missing[0]}")
    return max(cases[n][part] for n in names)


def both(state, probe):
    """Both Y levels and both chop states of one probe."""
    return [f"{state}_{level}_{probe}_{chop}" for level in ("hi", "lo") for chop in ("c1", "c0")]


def reset_charge(block, sequence):
    """The charge that SR's opening freezes. A soft reset's weak NMOS alone
    conducts far too little to settle Y within a phase, so the PMOS's opening
    in the full PH2 state freezes the charge and the soft state's own figure
    is not used."""
    if sequence not in RESET_SEQUENCES:
        raise BlockRunError(f"reset sequence {sequence!r}, not one of {RESET_SEQUENCES}")
    case = "reset_ph1_qsr" if sequence == "ph1" else "reset_ph2_qsr"
    return worst(field(block, "reset"), [case], "event") * PROBE_FARAD


def noise(block, sequence="ph1"):
    cases = field(block, "noise")
    readout = field(block, "readout")
    return NoiseInputs(
        temp_c=field(block, "temp"),
        c_f=field(block, "c_f"),
        charge_reset=reset_charge(block, sequence),
        charge_s2=worst(cases, both("ph2", "qs2"), "event") * PROBE_FARAD,
        charge_s1=worst(cases, both("hold", "qs1"), "event") * PROBE_FARAD,
        # the chopped mirror's low-frequency noise cancels over the even n; the pair's stays
        pair_low=worst(cases, ["lowf_out_minus_y_c1", "lowf_out_minus_y_c0"], "pair"),
        readout=max(v["circuit"] for v in readout.values()),
        reset_sequence=sequence,
    )
