# ---------------------------------------------------------------------------
# hake_model.py    2:1 converter model: output resistance, losses, ripple
# ---------------------------------------------------------------------------
"""Steady-state model of hake-rail from block figures.

The controller's rules run slot by slot on the RC charge of each slot's
path, which gives the share of periods in which each phase conducts each
slot. From those shares come the output resistance (R_SSL and R_FSL in
quadrature, with the slot order of the segmented switch), the switching
events of every part and the losses.
"""

import math

F_CLOCK = 160e6
SLOTS   = 8
F_SW    = F_CLOCK / SLOTS
T_SW    = 1 / F_SW
T_SLOT  = T_SW / SLOTS
VREF    = 0.9
DIVIDER = 0.75

SMALL_PARTS = ("s1s", "s3s", "s4s", "seg1")
LARGE_PARTS = ("s1l", "s3l", "s4l")

# every figure a block run must give, with its unit in the name
BLOCK_FIGURES = (
    "r_s1_small_ohm", "r_s1_large_ohm", "r_s3_small_ohm", "r_s3_large_ohm",
    "r_s4_small_ohm", "r_s4_large_ohm", "r_seg1_ohm", "r_seg12_ohm", "r_seg125_ohm",
    *(f"q_vin_{part}" for part in (*SMALL_PARTS, *LARGE_PARTS, "seg2", "seg5")),
    *(f"q_vdd_{part}" for part in (*SMALL_PARTS, *LARGE_PARTS, "seg2", "seg5")),
    "q_ret_s3s", "q_ret_s3l",
    "c_fly_pf", "c_bot_pf", "c_top_pf", "c_out_pf",
    "i_vdd_clock_ua", "q_strobe_pc", "i_vin_static_ua", "i_divider_ua",
    "offset_mv", "noise_vout_uv",
)

# figures that must be positive; the offset may take either sign
POSITIVE = tuple(name for name in BLOCK_FIGURES if name != "offset_mv")


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def check(blocks):
    """Every block figure present, finite and, where it must be, positive."""
    missing = [name for name in BLOCK_FIGURES if name not in blocks]
    if missing:
        raise ValueError(f"block figures missing: {', '.join(missing)}")
    for name in BLOCK_FIGURES:
        value = blocks[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"block figure {name} is not a number: {value!r}")
        if name in POSITIVE and not value > 0:
            raise ValueError(f"block figure {name} must be positive: {value}")


# ---------------------------------------------------------------------------
# Output resistance
# ---------------------------------------------------------------------------

def slot_resistances(blocks):
    """Path resistance of each slot, phase 1 and phase 2, small and large parts."""
    s1_small = blocks["r_s1_small_ohm"]
    s1_both  = parallel(s1_small, blocks["r_s1_large_ohm"])
    segments = [blocks["r_seg1_ohm"], blocks["r_seg12_ohm"], blocks["r_seg125_ohm"]]
    phase2_small = blocks["r_s3_small_ohm"] + blocks["r_s4_small_ohm"]
    phase2_both  = (parallel(blocks["r_s3_small_ohm"], blocks["r_s3_large_ohm"])
                    + parallel(blocks["r_s4_small_ohm"], blocks["r_s4_large_ohm"]))
    # each phase takes its large parts from slot 2 only
    return {
        "phase1_small": [s1_small + segment for segment in segments],
        "phase1_large": [s1_small + segments[0], s1_both + segments[1], s1_both + segments[2]],
        "phase2_small": [phase2_small] * 3,
        "phase2_large": [phase2_small, phase2_both, phase2_both],
    }


def conductance_time(conducting, heavy, small, large):
    """Sum over slots of t_slot / R per period, from the share of periods each slot conducts."""
    return sum(T_SLOT * ((share - share_large) / r_small + share_large / r_large)
               for share, share_large, r_small, r_large in zip(conducting, heavy, small, large))


def r_ssl(c_fly, f_conducting):
    """Slow-switching limit of a 2:1 series-parallel stage, both charge multipliers 1/2."""
    return 1 / (4 * c_fly * f_conducting)


def r_fsl(g_phase1, g_phase2, period=T_SW):
    """Fast-switching limit from each phase's conductance-time per period."""
    return period / 4 * (1 / g_phase1 + 1 / g_phase2)


def r_out(r_slow, r_fast):
    return math.hypot(r_slow, r_fast)


def output_resistance(blocks, shares):
    paths = slot_resistances(blocks)
    g1 = conductance_time(shares["phase1"], shares["large1"], paths["phase1_small"], paths["phase1_large"])
    g2 = conductance_time(shares["phase2"], shares["large2"], paths["phase2_small"], paths["phase2_large"])
    f_conducting = F_SW * (shares["phase1"][0] + shares["phase2"][0]) / 2
    slow = r_ssl(1e-12 * blocks["c_fly_pf"], f_conducting)
    fast = r_fsl(g1, g2)
    return {"r_ssl": slow, "r_fsl": fast, "r_out": r_out(slow, fast)}


def full_shares(large=0.0):
    """Every phase to its last slot, a share of them with the large parts."""
    return {"phase1": [1.0] * 3, "phase2": [1.0] * 3,
            "large1": [0.0, large, large], "large2": [0.0, large, large]}


# ---------------------------------------------------------------------------
# Controller, slot by slot
# ---------------------------------------------------------------------------

def controller(blocks, vin, iload, periods=2000, settle=400):
    """Run the controller's rules on the charge of each slot; shares per period.

    Each conducting slot moves the RC charge of its path between CFLY and
    COUT in series. The comparator strobes mid-slot: in slot 0 it decides
    whether the phase starts, in slots 1 and 2 whether the next slot runs.
    The large parts join a phase when the two phases before it both ran to
    their last slot, from its slot 2."""
    paths = slot_resistances(blocks)
    c_fly, c_out = 1e-12 * blocks["c_fly_pf"], 1e-12 * blocks["c_out_pf"]
    c_series = c_fly * c_out / (c_fly + c_out)
    sag = iload * T_SLOT / c_out
    target = threshold(blocks)

    vout, vfly = target, vin / 2
    counts = {name: [0, 0, 0] for name in ("phase1", "phase2", "large1", "large2")}
    full_last = full_before = False
    largest, vout_sum, slots = 0.0, 0.0, 0
    for period in range(settle + periods):
        counting = period >= settle
        for phase in (1, 2):
            run = vout - sag / 2 < target
            vout -= sag
            heavy = full_last and full_before
            charge = 0.0
            for slot in range(3):
                if run:
                    large = heavy and slot > 0
                    resistance = paths[f"phase{phase}_{'large' if large else 'small'}"][slot]
                    drive = vin - vfly - vout if phase == 1 else vfly - vout
                    moved = c_series * drive * (1 - math.exp(-T_SLOT / (resistance * c_series)))
                    halfway = c_series * drive * (1 - math.exp(-T_SLOT / (2 * resistance * c_series)))
                    middle = vout + halfway / c_out - sag / 2
                    vfly += moved / c_fly if phase == 1 else -moved / c_fly
                    vout += moved / c_out
                    charge += moved
                    if counting:
                        counts[f"phase{phase}"][slot] += 1
                        counts[f"large{phase}"][slot] += large
                    run = middle < target and slot < 2
                    ran_last = slot == 2
                else:
                    ran_last = False
                vout -= sag
                if counting:
                    vout_sum += vout
                    slots += 1
            full_before, full_last = full_last, ran_last
            if counting:
                largest = max(largest, charge)
    shares = {name: [count / periods for count in values] for name, values in counts.items()}
    return shares, vout_sum / slots, largest


# ---------------------------------------------------------------------------
# Losses
# ---------------------------------------------------------------------------

def part_activity(shares):
    """Switching events of each part per period, one per phase in which it conducts."""
    return {
        "s1s":  shares["phase1"][0],
        "seg1": shares["phase1"][0],
        "seg2": shares["phase1"][1],
        "seg5": shares["phase1"][2],
        "s1l":  shares["large1"][1],
        "s3s":  shares["phase2"][0],
        "s4s":  shares["phase2"][0],
        "s3l":  shares["large2"][1],
        "s4l":  shares["large2"][1],
    }


def strobes_per_period(shares):
    """Both non-overlap slots, and slots 1 and 2 of each conducting phase."""
    return 2 + sum(shares["phase1"][:2]) + sum(shares["phase2"][:2])


def bottom_plate_loss(c_bot, vin, vout, f_swing):
    """BOT rises by VOUT through CFLY, with charge that VIN pays at VIN/2 per coulomb."""
    return c_bot * vout * vin / 2 * f_swing


def top_plate_loss(c_top, vin, vout, f_swing):
    return c_top * (vin - vout) ** 2 * f_swing


def plate_loss(blocks, vin, vout, f_swing):
    """TOP and BOT parasitics together, the figure of a misplaced plate."""
    return (bottom_plate_loss(1e-12 * blocks["c_bot_pf"], vin, vout, f_swing)
            + top_plate_loss(1e-12 * blocks["c_top_pf"], vin, vout, f_swing))


def gate_drive_loss(blocks, activity, vin, vout):
    """VIN charge of level shifter, driver and gate per cycle; S3 drivers return theirs to VOUT."""
    energy = sum(events * (vin * 1e-12 * blocks[f"q_vin_{part}"]
                           - vout * 1e-12 * blocks.get(f"q_ret_{part}", 0.0))
                 for part, events in activity.items())
    return energy * F_SW


def control_rail_current(blocks, shares, activity):
    strobes = 1e-12 * blocks["q_strobe_pc"] * strobes_per_period(shares) * F_SW
    shifters = sum(events * 1e-12 * blocks[f"q_vdd_{part}"] for part, events in activity.items()) * F_SW
    return 1e-6 * blocks["i_vdd_clock_ua"] + strobes + shifters


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def threshold(blocks):
    return (VREF + 1e-3 * blocks["offset_mv"]) / DIVIDER


def threshold_spread(blocks):
    """Peak-to-peak band of the trip point at VOUT, six sigma of the .noise estimate.

    ngspice has no periodic noise analysis, so this is the divider's and the
    comparator input's noise from .noise, referred to VOUT."""
    return 6e-6 * blocks["noise_vout_uv"]


def losses(blocks, shares, vin, vout, iload, vdd):
    """Every loss at one operating point, in W."""
    activity = part_activity(shares)
    f_swing = F_SW * (shares["phase1"][0] + shares["phase2"][0]) / 2
    returned = sum(events * 1e-12 * blocks.get(f"q_ret_{part}", 0.0) for part, events in activity.items()) * F_SW
    current = iload + 1e-6 * blocks["i_divider_ua"] - returned
    return {
        "conduction": current * (vin / 2 - vout),
        "divider":    vout * 1e-6 * blocks["i_divider_ua"],
        "bottom":     bottom_plate_loss(1e-12 * blocks["c_bot_pf"], vin, vout, f_swing),
        "top":        top_plate_loss(1e-12 * blocks["c_top_pf"], vin, vout, f_swing),
        "gate":       gate_drive_loss(blocks, activity, vin, vout),
        "control":    vdd * control_rail_current(blocks, shares, activity),
        "static":     vin * 1e-6 * blocks["i_vin_static_ua"],
    }


def operating_point(blocks, vin, iload, vdd=1.2):
    """Every figure of the model at one supply and load."""
    check(blocks)
    shares, vout, largest = controller(blocks, vin, iload + 1e-6 * blocks["i_divider_ua"])
    resistance = output_resistance(blocks, shares) if shares["phase1"][0] and shares["phase2"][0] else None
    loss = losses(blocks, shares, vin, vout, iload, vdd)
    p_out = vout * iload
    return {
        "shares": shares,
        "vout": vout,
        "ripple_mv": 1e3 * (largest / (1e-12 * blocks["c_out_pf"]) + threshold_spread(blocks)),
        "threshold_spread_mv": 1e3 * threshold_spread(blocks),
        "r_ssl_ohm": resistance["r_ssl"] if resistance else math.inf,
        "r_fsl_ohm": resistance["r_fsl"] if resistance else math.inf,
        "r_out_ohm": resistance["r_out"] if resistance else math.inf,
        "losses_uw": {name: 1e6 * value for name, value in loss.items()},
        "efficiency_pct": 100 * p_out / (p_out + sum(loss.values())),
    }
