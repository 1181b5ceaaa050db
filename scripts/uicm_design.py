#!/usr/bin/env python3
# UICM sizing of the lacvt core

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

# Find gmid beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import SweepError, thermal_voltage, uicm_f, uicm_level  # noqa: E402

AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2


class DesignError(Exception):
    pass


def sign_changes(errors):
    return [index for index in range(len(errors) - 1) if (errors[index] <= 0) != (errors[index + 1] <= 0)]


def pmos_gmid(level, n, phi_t):
    return 2.0 / (n * phi_t * (1.0 + math.sqrt(1.0 + level)))


def largest_contribution(contributions):
    return max(contributions, key=lambda device: abs(contributions[device]))


def print_spread(spread, heading, label, output_v):
    print(f"{heading:<8}{'sigma_vt_mV':>12}{'output_mV':>11}")
    for name, value in sorted(spread["contributions"].items(), key=lambda item: -item[1]):
        print(f"{label(name):<8}{spread['sigma_vt'][name]:>12.3f}{value:>11.3f}")
    print()
    print(f"sigma_mv = {spread['sigma_mv']:.3f}")
    print(f"sigma_pct = {100 * spread['sigma_mv'] * 1e-3 / output_v:.2f}")
    print(f"largest = {label(spread['largest'])}")


# Balanced core
BALANCED_DEVICES = ("m1", "m2", "m3", "m4", "mc1", "mc2")
DIODES = ("dn1", "dn2")
AMPLIFIER = "amp"
RATIOS = ("k2", "kc1", "kc2", "k4")
BRANCHES = {"k2": "p2", "kc1": "pc1", "kc2": "pc2", "k4": "p4"}
CELL_DEVICES = ("m1", "m2", "m3", "m4")
BUILT_FINGERS = (2, 6, 12, 58)

# VT0 is that of two 6 um by 10 um units in series at tt 27 C, while n and ISQ are still
# the figures of one 6 um by 20 um device (make kit-uicm).
# The PMOS ISQ is the kit table's value at L = 10 um, the longest length it lists.
BALANCED_DEFAULTS = {
    "if1": 3.0,
    "if2": 0.45,
    "if3": 0.3,
    "n": 1.22,
    "isq": 198.6e-9,
    "ix": 150e-9,
    "temp": 27.0,
    "vt0": 0.213,
    "finger_width_um": 6.0,
    "unit_length_um": 10.0,
    "series": 2,
    "clamp_fingers": 6,
    "mirror_units": 2,
    "pmos_isq": 47.7e-9,
    "pmos_n": 1.2,
    "follower_level": 3.0,
}

# Branch floor
# ISQ at ss 0 C is 0.939 of its tt 27 C value, and every path current scales with it.
BRANCH_FLOOR = 100e-9
SLOW_COLD_SCALE = 0.939
TT_FLOOR = math.ceil(BRANCH_FLOOR / SLOW_COLD_SCALE * 1e9) * 1e-9
UNIT_LIMIT_UM = 10.0

LOG_X_LOW = math.log(1e-6)
LOG_X_HIGH = math.log(1e4)
NEAR_SPAN = 0.5


@dataclass
class BalancedCore:
    ix_ratio: float
    if1: float
    ir1: float
    if2: float
    if3: float
    ir3: float
    if4: float
    clamp1: float
    clamp2: float
    fraction: float
    vx1: float
    vx2: float
    ncl: float
    vout: float
    diode1: float | None = None
    diode2: float | None = None


@dataclass
class BalancedDesign:
    levels: dict
    sizes: dict
    ratios: dict
    fraction: float
    ix_ratio: float
    vx_over_phi: float
    diode_size: float | None = None


def device_label(name):
    return name[0].upper() + name[1:]


def uicm_g(level):
    return (math.sqrt(1.0 + level) + 1.0) / 2.0


def check_positive(kind, values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DesignError(f"{kind} {name} = {value} must be a positive number")


def unit_ratios(ratios=None):
    merged = dict.fromkeys(RATIOS, 1.0)
    merged.update(ratios or {})
    unknown = set(merged) - set(RATIOS)
    if unknown:
        raise DesignError(f"unknown mirror ratio {', '.join(sorted(unknown))}; expected {', '.join(RATIOS)}")
    check_positive("mirror ratio", merged)
    return merged


def check_fraction(fraction):
    if not (math.isfinite(fraction) and 0.0 < fraction <= 1.0):
        raise DesignError(f"clamp current fraction {fraction} must lie in (0, 1]")


@dataclass(frozen=True)
class Stack:
    fingers: int
    finger_width_um: float
    length_um: float
    series: int = 1

    def __post_init__(self):
        for name in ("fingers", "series"):
            count = getattr(self, name)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise DesignError(f"a stack needs a positive whole number of {name}, got {count}")
        dimensions = {"finger W": self.finger_width_um, "unit L": self.length_um}
        check_positive("stack", dimensions)
        for name, value in dimensions.items():
            if value > UNIT_LIMIT_UM:
                raise DesignError(f"stack {name} of {value:g} um is over the {UNIT_LIMIT_UM:g} um limit of a unit; "
                                  "put more units in series or more fingers in parallel")

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um

    @property
    def size(self):
        return self.width_um / (self.length_um * self.series)

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.series

    def schematic(self):
        return f"w={self.width_um:g}u l={self.length_um:g}u ng={self.fingers}"


def fingers_for(size, finger_width_um, length_um, series):
    check_positive("value", {"W/L": size})
    return size * length_um * series / finger_width_um


def stack_for(size, finger_width_um, length_um, series):
    count = max(1, round(fingers_for(size, finger_width_um, length_um, series)))
    return Stack(count, finger_width_um, length_um, series)


# Schematic stacks outside the cells
STACKS = {
    "dn": Stack(4, 4.0, 10.0, 8),
    "amplifier": Stack(4, 6.0, 10.0, 8),
    "d1": Stack(1, 6.0, 10.0, 2),
    "d2": Stack(5, 6.0, 10.0, 2),
    "pmos": Stack(1, 6.0, 10.0, 3),
}


def balanced_if4(if1, if2, if3):
    check_positive("level", {"if1": if1, "if2": if2, "if3": if3})
    return uicm_level(uicm_f(if3) - uicm_f(if1) + uicm_f(if2))


def balanced_slope(if1, if2, if3, if4):
    return uicm_g(if1) - uicm_g(if2) - uicm_g(if3) + uicm_g(if4)


def design_balanced(if1, if2, if3, ix_ratio, ratios=None, fraction=1.0, clamp_level=None):
    clamp_level = if2 if clamp_level is None else clamp_level
    check_positive("level", {"if1": if1, "if2": if2, "if3": if3, "clamp": clamp_level})
    check_positive("current", {"IX/ISQ": ix_ratio})
    check_fraction(fraction)
    ratios = unit_ratios(ratios)
    if if2 >= if1:
        raise DesignError(f"if2 = {if2} must be below if1 = {if1} to put VX above ground")
    if4 = balanced_if4(if1, if2, if3)

    if ratios["kc1"] != ratios["kc2"]:
        raise DesignError("the clamp pair needs equal currents, so kc1 and kc2 must be equal for a design")

    # Size from ID = S ISQ (if - ir) with ir1 = if2 and ir3 = if4
    clamp_current = fraction * ratios["kc1"] * ix_ratio
    sizes = {
        "m1": (ratios["k2"] * ix_ratio + clamp_current) / (if1 - if2),
        "m2": ratios["k2"] * ix_ratio / if2,
        "m3": (ratios["k4"] * ix_ratio + clamp_current) / (if3 - if4),
        "m4": ratios["k4"] * ix_ratio / if4,
        "mc": clamp_current / clamp_level,
    }

    # Size the clamp-side diode for the rest of the branch
    vx_over_phi = uicm_f(if1) - uicm_f(if2)
    diode_size = None
    if fraction < 1.0:
        diode_level = uicm_level(vx_over_phi + uicm_f(clamp_level))
        diode_size = (1.0 - fraction) * ratios["kc1"] * ix_ratio / diode_level

    levels = {"if1": if1, "if2": if2, "if3": if3, "if4": if4, "clamp": clamp_level}
    return BalancedDesign(levels=levels, sizes=sizes, ratios=ratios, fraction=fraction, ix_ratio=ix_ratio,
                          vx_over_phi=vx_over_phi, diode_size=diode_size)


def cell_stacks(fingers, clamp_fingers, finger_width_um, length_um, series, ratio_width_um=None):
    if len(fingers) != len(CELL_DEVICES):
        raise DesignError(f"expected {len(CELL_DEVICES)} finger counts (M1, M2, M3, M4), got {len(fingers)}")
    counts = dict(zip(CELL_DEVICES, fingers)) | {"mc": clamp_fingers}
    for name, count in counts.items():
        if isinstance(count, bool) or not (isinstance(count, int) and count > 0):
            raise DesignError(f"{device_label(name)} needs a positive whole number of fingers, got {count}")
    stacks = {name: Stack(count, finger_width_um, length_um, series) for name, count in counts.items()}

    # Take the ratio finger as one finger of its own width beside M4
    if ratio_width_um is not None:
        stacks["m4t"] = Stack(1, ratio_width_um, length_um, series)
    return stacks


def stack_sizes(stacks):
    sizes = {name: stack.size for name, stack in stacks.items() if name != "m4t"}
    if "m4t" in stacks:
        sizes["m4"] += stacks["m4t"].size
    return sizes


def finger_sizes(fingers, clamp_fingers, finger_width_um, length_um, series=1, ratio_width_um=None):
    return stack_sizes(cell_stacks(fingers, clamp_fingers, finger_width_um, length_um, series, ratio_width_um))


def check_sizes(sizes):
    missing = [name for name in CELL_DEVICES + ("mc",) if name not in sizes]
    if missing:
        raise DesignError(f"no size given for {', '.join(device_label(name) for name in missing)}")
    check_positive("size", {name: sizes[name] for name in CELL_DEVICES + ("mc",)})


def _cell_at(bottom_size, top_size, top_current, clamp_current, vt_bottom, vt_top, slope, phi_t):
    # The bottom drain is the top source, so ir of the bottom follows if of the top
    top = top_current / top_size
    reverse = uicm_level(uicm_f(top) + (vt_top - vt_bottom) / slope)
    forward = (top_current + clamp_current) / bottom_size + reverse
    return forward, reverse, top, phi_t * (uicm_f(forward) - uicm_f(reverse))


def _balanced_at(log_x, sizes, ratios, fraction, diode, n, phi_t, thresholds, offset=0.0):
    x = math.exp(log_x)
    slope = n * phi_t

    def cell1(clamp_current):
        forward, reverse, top, vx1 = _cell_at(
            sizes["m1"], sizes["m2"], ratios["k2"] * x, clamp_current, thresholds["m1"], thresholds["m2"], slope, phi_t
        )
        ncl = thresholds["mc1"] + n * (vx1 + phi_t * uicm_f(clamp_current / sizes["mc"]))
        return forward, reverse, top, vx1, ncl

    def diode_current(ncl, device):
        return diode * uicm_level((ncl - thresholds[device]) / slope)

    # Split each clamp branch between the clamp device and its diode
    if diode is None:
        clamp1 = fraction * ratios["kc1"] * x
        if1, ir1, if2, vx1, ncl = cell1(clamp1)
        clamp2 = fraction * ratios["kc2"] * x
        diode1 = diode2 = None
    else:
        branch = ratios["kc1"] * x

        def excess(log_clamp):
            clamp = math.exp(log_clamp)
            return clamp + diode_current(cell1(clamp)[4], "dn1") - branch

        log_clamp = brentq(excess, math.log(branch) - 40.0, math.log(branch), xtol=1e-15, rtol=1e-15)
        clamp1 = math.exp(log_clamp)
        if1, ir1, if2, vx1, ncl = cell1(clamp1)
        diode1 = diode_current(ncl, "dn1") / diode
        diode2 = diode_current(ncl + offset, "dn2") / diode
        clamp2 = ratios["kc2"] * x - diode2 * diode
        if clamp2 <= 0:
            raise DesignError(f"the diode on the VX2 clamp takes the whole branch at IX/ISQ = {x:.4g}")

    # The amplifier holds ncl2 on ncl1 plus its offset, and Mc2 shares the gate of Mc1 at its own current
    vx2_clamp = (ncl - thresholds["mc2"]) / n - phi_t * uicm_f(clamp2 / sizes["mc"])
    if3, ir3, if4, vx2 = _cell_at(
        sizes["m3"], sizes["m4"], ratios["k4"] * x, clamp2, thresholds["m3"], thresholds["m4"], slope, phi_t
    )

    core = BalancedCore(
        ix_ratio=x, if1=if1, ir1=ir1, if2=if2, if3=if3, ir3=ir3, if4=if4,
        clamp1=clamp1 / sizes["mc"], clamp2=clamp2 / sizes["mc"], fraction=clamp1 / (ratios["kc1"] * x),
        vx1=vx1, vx2=vx2, ncl=ncl, vout=thresholds["m1"] + slope * uicm_f(if1), diode1=diode1, diode2=diode2,
    )
    return core, (vx2_clamp - vx2) / phi_t


def _balanced_setup(sizes, ratios, fraction, diode, vt0, shifts):
    check_sizes(sizes)
    ratios = unit_ratios(ratios)
    check_fraction(fraction)
    if diode is not None:
        check_positive("size", {"diode": diode})
        if fraction != 1.0:
            raise DesignError("give either a clamp current fraction or a clamp diode, not both")
    shifts = shifts or {}
    unknown = set(shifts) - set(BALANCED_DEVICES + DIODES + (AMPLIFIER,))
    if unknown:
        raise DesignError(f"no device named {', '.join(sorted(unknown))} in the balanced core")
    thresholds = {device: vt0 + shifts.get(device, 0.0) for device in BALANCED_DEVICES + DIODES}
    return ratios, thresholds, shifts.get(AMPLIFIER, 0.0)


def solve_balanced(sizes, ratios=None, fraction=1.0, diode=None, n=1.22, temp=27.0, vt0=0.213, shifts=None,
                   near=None):
    ratios, thresholds, offset = _balanced_setup(sizes, ratios, fraction, diode, vt0, shifts)
    phi_t = thermal_voltage(temp)

    def at(log_x):
        return _balanced_at(log_x, sizes, ratios, fraction, diode, n, phi_t, thresholds, offset)

    def residual(log_x):
        return at(log_x)[1]

    # Bracket near a known root first, so perturbed solves stay cheap
    if near is not None:
        low, high = math.log(near) - NEAR_SPAN, math.log(near) + NEAR_SPAN
        if residual(low) < 0 < residual(high):
            return at(brentq(residual, low, high, xtol=1e-15, rtol=1e-15))[0]

    grid = np.linspace(LOG_X_LOW, LOG_X_HIGH, 161)
    errors = [residual(point) for point in grid]
    crossings = sign_changes(errors)
    if not crossings:
        raise DesignError(
            f"VX1 and VX2 never meet between IX/ISQ = {math.exp(LOG_X_LOW):g} and {math.exp(LOG_X_HIGH):g}"
        )

    # Take the highest current if the loop balances more than once
    index = crossings[-1]
    return at(brentq(residual, grid[index], grid[index + 1], xtol=1e-15, rtol=1e-15))[0]


def balanced_closed_form(if1, if2, if3, if4, clamp_level, n, phi_t, ratios=None, fraction=1.0):
    check_positive("level", {"if1": if1, "if2": if2, "if3": if3, "if4": if4, "clamp": clamp_level})
    ratios = unit_ratios(ratios)
    check_fraction(fraction)
    slope = balanced_slope(if1, if2, if3, if4)
    g1, g2, g3, g4, gc = (uicm_g(level) for level in (if1, if2, if3, if4, clamp_level))
    root1 = (math.sqrt(1.0 + if2) - 1.0) / (math.sqrt(1.0 + if1) - 1.0)
    root3 = (math.sqrt(1.0 + if4) - 1.0) / (math.sqrt(1.0 + if3) - 1.0)
    gain = g1 / slope

    # Add VT steps, each moving VX of its own cell or the clamp
    factors = {
        "slope": slope,
        "m1": (1.0 - root1) * (1.0 - gain),
        "m2": root1 + gain * (1.0 - root1),
        "m3": gain * (1.0 - root3),
        "m4": -gain * (1.0 - root3),
        "mc1": -gain,
        "mc2": gain,
        "clamp": gain,
    }

    # Add mirror ratios through the fractional change of each branch current
    share2 = ratios["k2"] / (ratios["k2"] + fraction * ratios["kc1"])
    share4 = ratios["k4"] / (ratios["k4"] + fraction * ratios["kc2"])
    steps = {
        "k2": {"top1": 1.0, "bottom1": share2},
        "kc1": {"bottom1": 1.0 - share2, "clamp1": 1.0},
        "kc2": {"bottom3": 1.0 - share4, "clamp2": 1.0},
        "k4": {"top3": 1.0, "bottom3": share4},
    }
    for name, step in steps.items():
        top1, top3 = step.get("top1", 0.0), step.get("top3", 0.0)
        rise1 = ((if1 - if2) * step.get("bottom1", 0.0) + if2 * top1) / if1
        rise3 = ((if3 - if4) * step.get("bottom3", 0.0) + if4 * top3) / if3
        clamp = step.get("clamp1", 0.0) - step.get("clamp2", 0.0)
        balance = g1 * rise1 - g2 * top1 - g3 * rise3 + g4 * top3 + gc * clamp
        factors[name] = n * phi_t * g1 * (rise1 - balance / slope)
    return factors


def balanced_numeric_factors(sizes, ratios=None, fraction=1.0, diode=None, n=1.22, temp=27.0, vt0=0.213,
                             step=1e-4, ratio_step=1e-4):
    ratios = unit_ratios(ratios)
    nominal = solve_balanced(sizes, ratios, fraction, diode, n, temp, vt0)
    near = nominal.ix_ratio

    def output(shifts=None, scaled=None, scale=1.0):
        changed = dict(ratios)
        if scaled is not None:
            changed[scaled] *= scale
        return solve_balanced(sizes, changed, fraction, diode, n, temp, vt0, shifts, near=near).vout

    factors = {}
    devices = BALANCED_DEVICES + (DIODES if diode is not None else ()) + (AMPLIFIER,)
    for device in devices:
        factors[device] = (output({device: step}) - output({device: -step})) / (2.0 * step)
    clamp_up = output({"mc1": -step / 2.0, "mc2": step / 2.0})
    clamp_down = output({"mc1": step / 2.0, "mc2": -step / 2.0})
    factors["clamp"] = (clamp_up - clamp_down) / (2.0 * step)

    up, down = math.exp(ratio_step), math.exp(-ratio_step)
    for name in RATIOS:
        factors[name] = (output(scaled=name, scale=up) - output(scaled=name, scale=down)) / (2.0 * ratio_step)

    # Read the slope off the residual at the root
    phi_t = thermal_voltage(temp)
    _, thresholds, _ = _balanced_setup(sizes, ratios, fraction, diode, vt0, None)
    root = math.log(near)
    residuals = [
        _balanced_at(root + delta, sizes, ratios, fraction, diode, n, phi_t, thresholds)[1]
        for delta in (-ratio_step, ratio_step)
    ]
    factors["slope"] = (residuals[1] - residuals[0]) / (2.0 * ratio_step)
    return factors


def follower_drains(vt0, n, phi_t, if1, if3, follower1, follower2, follower_shifts=(0.0, 0.0)):
    check_positive("level", {"if1": if1, "if3": if3, "F1": follower1, "F2": follower2})
    gate1 = vt0 + n * phi_t * uicm_f(if1)
    gate2 = vt0 + n * phi_t * uicm_f(if3)
    drain2 = vt0 + follower_shifts[0] + n * (gate1 + phi_t * uicm_f(follower1))
    drain4 = vt0 + follower_shifts[1] + n * (gate2 + phi_t * uicm_f(follower2))
    return drain2, drain4


def follower_difference(n, phi_t, if3, follower1, follower2, if1=3.0, follower_offset=0.0):
    check_positive("level", {"if1": if1, "if3": if3, "F1": follower1, "F2": follower2})
    terms = uicm_f(follower1) - uicm_f(follower2) + n * (uicm_f(if1) - uicm_f(if3))
    return n * phi_t * terms + follower_offset


def balanced_follower_level(n, phi_t, if3, follower1=3.0, if1=3.0, follower_offset=0.0):
    check_positive("level", {"if1": if1, "if3": if3, "F1": follower1})
    terms = uicm_f(follower1) + n * (uicm_f(if1) - uicm_f(if3)) + follower_offset / (n * phi_t)
    return uicm_level(terms)


def pmos_level_for(unit_current, unit_size, pmos_isq):
    check_positive("PMOS value", {"unit current": unit_current, "W/L": unit_size, "ISQ": pmos_isq})
    return unit_current / (unit_size * pmos_isq)


def balanced_mismatch(factors, areas_um2, pmos_area_um2, pmos_gmid_value, pmos_units, amplifier_area_um2=None):
    needed = list(areas_um2) + list(pmos_units) + ([AMPLIFIER] if amplifier_area_um2 is not None else [])
    missing = [name for name in needed if name not in factors]
    if missing:
        raise DesignError(f"no output factor for {', '.join(device_label(name) for name in missing)}")
    check_positive("area", areas_um2)
    check_positive("PMOS value", {"area": pmos_area_um2, "gm/ID": pmos_gmid_value} | pmos_units)

    # Refer NMOS VT mismatch to the output
    contributions = {}
    sigma_vt = {}
    for device, area in areas_um2.items():
        sigma_vt[device] = AVT_NMOS_MV_UM / math.sqrt(area)
        contributions[device] = abs(factors[device]) * sigma_vt[device]

    # Add the amplifier input pair as an offset between the clamp drains
    if amplifier_area_um2 is not None:
        check_positive("area", {"amplifier input": amplifier_area_um2})
        sigma_vt[AMPLIFIER] = math.sqrt(2.0) * AVT_NMOS_MV_UM / math.sqrt(amplifier_area_um2)
        contributions[AMPLIFIER] = abs(factors[AMPLIFIER]) * sigma_vt[AMPLIFIER]

    # Treat each mirror branch as its own current error
    current_sigma = {}
    unit_sigma_vt = AVT_PMOS_MV_UM / math.sqrt(pmos_area_um2)
    for ratio, units in pmos_units.items():
        branch = BRANCHES[ratio]
        sigma_vt[branch] = unit_sigma_vt / math.sqrt(units)
        current_sigma[branch] = pmos_gmid_value * sigma_vt[branch] * 1e-3
        contributions[branch] = abs(factors[ratio]) * current_sigma[branch] * 1e3

    return {
        "contributions": contributions,
        "sigma_vt": sigma_vt,
        "current_sigma": current_sigma,
        "sigma_mv": math.sqrt(sum(value**2 for value in contributions.values())),
        "largest": largest_contribution(contributions),
    }


def path_currents(core, sizes, ratios, isq, n, temp, vt0, amplifier_size, sink_sizes, diodes):
    check_positive("value", {"ISQ": isq, "n": n, "amplifier W/L": amplifier_size, "D1 W/L": sink_sizes[0],
                             "D2 W/L": sink_sizes[1]})
    ratios = unit_ratios(ratios)
    phi_t = thermal_voltage(temp)
    ix = core.ix_ratio * isq

    # Split each clamp branch
    paths = {"cell 1": ratios["k2"] * ix, "cell 2": ratios["k4"] * ix}
    for side, level in (("1", core.clamp1), ("2", core.clamp2)):
        clamp = level * sizes["mc"] * isq
        paths[f"Mc{side}"] = clamp
        if diodes:
            paths[f"Dn{side}"] = ratios[f"kc{side}"] * ix - clamp

    # Add followers and amplifier
    # D1 shares the gate of M1 and D2 that of M3, and the amplifier inputs sit on the clamp gate.
    # All of them are taken as saturated, with the amplifier offset at zero.
    paths["F1"] = sink_sizes[0] * isq * core.if1
    paths["F2"] = sink_sizes[1] * isq * core.if3
    paths["Ma"] = paths["Mb"] = amplifier_size * isq * uicm_level((core.ncl - vt0) / (n * phi_t))
    return paths


def smallest_path(paths):
    if not paths:
        raise DesignError("no branch paths to compare")
    check_positive("path current", paths)
    return min(paths, key=paths.get)


def print_paths(paths):
    print(f"{'path':<8}{'tt_nA':>9}{'ss_0C_nA':>10}{'margin_nA':>11}")
    for name, current in paths.items():
        print(f"{name:<8}{current * 1e9:>9.1f}{current * SLOW_COLD_SCALE * 1e9:>10.1f}"
              f"{(current - TT_FLOOR) * 1e9:>+11.1f}")


def count_list(kind, devices):
    """Argument type for a comma-separated list of whole counts of kind, one for each of devices."""
    names = f"{', '.join(devices[:-1])} and {devices[-1]}"

    def parse(text):
        try:
            counts = [int(field) for field in text.split(",")]
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of whole {kind} counts") from None
        if len(counts) != len(devices):
            raise argparse.ArgumentTypeError(f"'{text}' gives {len(counts)} {kind} counts; {names} need {len(devices)}")
        if min(counts) <= 0:
            raise argparse.ArgumentTypeError(f"'{text}' holds a {kind} count that is not positive")
        return counts

    return parse


finger_list = count_list("finger", [device_label(name) for name in CELL_DEVICES])


def stack_text(text):
    fields = text.split(",")
    try:
        if len(fields) != 4:
            raise ValueError
        width, length = float(fields[0]), float(fields[1])
        fingers, series = int(fields[2]), int(fields[3])
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"'{text}' is not W,L,NG,SERIES (unit W and L in um, fingers per unit, units in series)"
        ) from None
    if fingers < 1:
        raise argparse.ArgumentTypeError(f"'{text}' needs at least one finger per unit")
    try:
        return Stack(fingers, width / fingers, length, series)
    except DesignError as error:
        raise argparse.ArgumentTypeError(f"'{text}': {error}") from None


def stack_option(stack):
    return f"{stack.width_um:g},{stack.length_um:g},{stack.fingers},{stack.series}"


def balanced_parser():
    defaults = BALANCED_DEFAULTS
    parser = argparse.ArgumentParser(
        prog="uicm_design.py",
        description="Design the balanced lacvt core from inversion levels, or solve it for given finger counts. "
                    "A stack is given as W,L,NG,SERIES, the schematic's w, l and ng of one unit and the units "
                    "in series. 'uicm_design.py pmos' sizes the PMOS monitor instead.",
    )
    stack = {"type": stack_text, "metavar": "W,L,NG,SERIES"}
    parser.add_argument("--if1", type=float, help=f"forward level of M1 (default {defaults['if1']:g})")
    parser.add_argument("--if2", type=float, help=f"forward level of M2 (default {defaults['if2']:g})")
    parser.add_argument("--if3", type=float, help=f"forward level of M3 (default {defaults['if3']:g})")
    parser.add_argument("--clamp-level", type=float, help="forward level of the clamp pair (default if2)")
    parser.add_argument("--ix", type=float, help=f"cell 1 current in A when designing (default {defaults['ix']:g})")
    parser.add_argument("--fingers", type=finger_list, help="unit fingers of M1,M2,M3,M4; solves instead of designing")
    parser.add_argument("--ratio-width", type=float, help="W in um of the one-finger ratio finger M4t beside M4")
    parser.add_argument("--clamp-fingers", type=int, default=defaults["clamp_fingers"], help="unit fingers per clamp")
    parser.add_argument("--finger-width", type=float, default=defaults["finger_width_um"],
                        help="finger W of the cell and clamp units in um")
    parser.add_argument("--unit-length", type=float, default=defaults["unit_length_um"],
                        help="L of the cell and clamp units in um")
    parser.add_argument("--series", type=int, default=defaults["series"], help="cell and clamp units in series")
    parser.add_argument("--p2-units", type=float, default=defaults["mirror_units"], help="mirror units into cell 1")
    parser.add_argument("--pc-units", type=float, default=defaults["mirror_units"], help="mirror units into each clamp, fractional for wider units (2.4 for two 7.2 um stacks)")
    parser.add_argument("--p4-units", type=float, default=defaults["mirror_units"], help="mirror units into cell 2")
    clamp = parser.add_mutually_exclusive_group()
    clamp.add_argument("--clamp-fraction", type=float, default=1.0, help="share of the clamp branch in the clamp device")
    clamp.add_argument("--clamp-diode", **stack, help="diode stack on each clamp drain (Dn1, Dn2)")
    parser.add_argument("--amplifier-input", **stack, default=STACKS["amplifier"],
                        help=f"stack of each amplifier input (default {stack_option(STACKS['amplifier'])})")
    parser.add_argument("--d1", **stack, default=STACKS["d1"],
                        help=f"diode under F1 (default {stack_option(STACKS['d1'])})")
    parser.add_argument("--d2", **stack, default=STACKS["d2"],
                        help=f"diode under F2 (default {stack_option(STACKS['d2'])})")
    parser.add_argument("--pmos-unit", **stack, default=STACKS["pmos"],
                        help=f"PMOS mirror unit (default {stack_option(STACKS['pmos'])})")
    parser.add_argument("--isq", type=float, default=defaults["isq"], help="NMOS sheet specific current in A")
    parser.add_argument("--n", type=float, default=defaults["n"], help="NMOS slope factor")
    parser.add_argument("--temp", type=float, default=defaults["temp"], help="temperature in C")
    parser.add_argument("--vt0", type=float, default=defaults["vt0"], help="NMOS VT0 in V")
    parser.add_argument("--follower-level", type=float, default=defaults["follower_level"], help="level of F1")
    parser.add_argument("--pmos-isq", type=float, default=defaults["pmos_isq"], help="PMOS sheet specific current in A")
    parser.add_argument("--pmos-level", type=float, help="mirror unit level (default from IX and --pmos-isq)")
    parser.add_argument("--pmos-n", type=float, default=defaults["pmos_n"], help="PMOS slope factor")
    return parser


def print_factor_table(closed, solved, names):
    print(f"{'factor':<9}{'closed':>10}{'solved':>10}  unit")
    for name in names:
        if name in RATIOS:
            label, unit = f"d{device_label(name)}", "V per unit dK/K"
        elif name == "clamp":
            label, unit = "VT Mc2-1", "mV/mV"
        elif name == AMPLIFIER:
            label, unit = "Amp Vos", "mV/mV"
        else:
            label, unit = f"VT {device_label(name)}", "mV/mV"
        closed_text = f"{closed[name]:>10.3f}" if name in closed else f"{'':>10}"
        print(f"{label:<9}{closed_text}{solved[name]:>10.3f}  {unit}")


def print_device(label, forward, reverse, size, fingers, stack):
    area = size * (stack.length_um * stack.series) ** 2
    print(f"{label:<8}{forward:>9.4f}{reverse:>10.4f}{size:>9.4f}{fingers:>9.2f}{area:>10.1f}  "
          f"{stack.schematic():<24}{stack.series:>6}")


def balanced_main(argv):
    args = balanced_parser().parse_args(argv)
    try:
        phi_t = thermal_voltage(args.temp)
        units = {"k2": args.p2_units, "kc1": args.pc_units, "kc2": args.pc_units, "k4": args.p4_units}
        check_positive("value", {"ISQ": args.isq, "n": args.n, "P2 units": args.p2_units,
                                 "Pc units": args.pc_units, "P4 units": args.p4_units})
        ratios = {name: count / args.p2_units for name, count in units.items()}
        Stack(1, args.finger_width, args.unit_length, args.series)
        cell_length = args.unit_length * args.series
        print(f"uicm_design: phi_t = {phi_t * 1e3:.3f} mV at {args.temp:g} C, n = {args.n:g}", flush=True)

        # Get the sizes
        diode_stack = None
        design_options = {"--if1": args.if1, "--if2": args.if2, "--if3": args.if3, "--clamp-level": args.clamp_level,
                          "--ix": args.ix}
        if args.fingers is None:
            if args.clamp_diode is not None:
                raise DesignError("--clamp-diode needs --fingers; a design takes --clamp-fraction instead")
            if args.ratio_width is not None:
                raise DesignError("--ratio-width needs --fingers; a design sizes M4 alone")
            for name in ("if1", "if2", "if3", "ix"):
                if getattr(args, name) is None:
                    setattr(args, name, BALANCED_DEFAULTS[name])
            print(f"uicm_design: designing the balanced core for if1 = {args.if1:g}, if2 = {args.if2:g}, "
                  f"if3 = {args.if3:g} at IX = {args.ix * 1e9:.1f} nA", flush=True)
            design = design_balanced(args.if1, args.if2, args.if3, args.ix / args.isq, ratios, args.clamp_fraction,
                                     args.clamp_level)
            sizes = design.sizes
            stacks = {name: stack_for(size, args.finger_width, args.unit_length, args.series)
                      for name, size in sizes.items()}
            fingers = {name: fingers_for(size, args.finger_width, args.unit_length, args.series)
                       for name, size in sizes.items()}
            print(f"uicm_design: if4 = {design.levels['if4']:.4f} balances VX "
                  f"(if3/if4 = {args.if3 / design.levels['if4']:.2f})")

            # Round the designed diode to whole fingers of the schematic's unit
            diode_size = design.diode_size
            if diode_size is not None:
                unit = STACKS["dn"]
                diode_stack = stack_for(diode_size, unit.finger_width_um, unit.length_um, unit.series)
                diode_fingers = fingers_for(diode_size, unit.finger_width_um, unit.length_um, unit.series)
                print(f"uicm_design: a clamp-side diode of W/L = {diode_size:.4f} takes the rest of each "
                      "clamp branch")
            diode = None
        else:
            given = [name for name, value in design_options.items() if value is not None]
            if given:
                raise DesignError(f"{', '.join(given)} sets a design, but --fingers solves the levels from sizes")
            print(f"uicm_design: solving the balanced core with {','.join(map(str, args.fingers))} fingers of "
                  f"{args.finger_width:g} um by {args.unit_length:g} um, {args.series} in series, and "
                  f"{args.clamp_fingers} per clamp", flush=True)
            stacks = cell_stacks(args.fingers, args.clamp_fingers, args.finger_width, args.unit_length, args.series,
                                 args.ratio_width)
            sizes = stack_sizes(stacks)
            fingers = {name: float(stack.fingers) for name, stack in stacks.items()}
            diode_stack = args.clamp_diode
            diode = None if diode_stack is None else diode_stack.size
            diode_size = diode
            diode_fingers = None if diode_stack is None else float(diode_stack.fingers)

        # Solve the equilibrium
        print("uicm_design: solving for the IX at which VX1 = VX2", flush=True)
        fraction = 1.0 if diode is not None else args.clamp_fraction
        common = dict(ratios=ratios, fraction=fraction, diode=diode, n=args.n, temp=args.temp, vt0=args.vt0)
        core = solve_balanced(sizes, **common)
        ix = core.ix_ratio * args.isq
        clamp_gate_level = uicm_level((core.ncl - args.vt0) / (args.n * phi_t))

        # Print the devices
        print()
        print(f"{'device':<8}{'if':>9}{'ir':>10}{'W/L':>9}{'fingers':>9}{'area_um2':>10}  "
              f"{'stack unit':<24}{'series':>6}")
        rows = [("M1", core.if1, core.ir1, "m1"), ("M2", core.if2, 0.0, "m2"), ("M3", core.if3, core.ir3, "m3"),
                ("M4", core.if4, 0.0, "m4"), ("M4t", core.if4, 0.0, "m4t"),
                ("Mc1", core.clamp1, 0.0, "mc"), ("Mc2", core.clamp2, 0.0, "mc")]
        for label, forward, reverse, name in rows:
            if name in stacks:
                size = stacks[name].size if args.fingers is not None else sizes[name]
                print_device(label, forward, reverse, size, fingers[name], stacks[name])
        if diode_stack is not None:
            for label in ("Dn1", "Dn2"):
                print_device(label, clamp_gate_level, 0.0, diode_size, diode_fingers, diode_stack)
        for label, level, stack in (("D1", core.if1, args.d1), ("D2", core.if3, args.d2),
                                    ("Ma", clamp_gate_level, args.amplifier_input),
                                    ("Mb", clamp_gate_level, args.amplifier_input)):
            print_device(label, level, 0.0, stack.size, float(stack.fingers), stack)
        print()
        print(f"ix_na = {ix * 1e9:.2f}")
        print(f"ix_over_isq = {core.ix_ratio:.4f}")
        print(f"clamp_fraction = {core.fraction:.4f}")
        print(f"if1 = {core.if1:.4f}")
        print(f"if2 = {core.if2:.4f}")
        print(f"if3 = {core.if3:.4f}")
        print(f"if4 = {core.if4:.5f}")
        print(f"vx_mv = {core.vx1 * 1e3:.2f}")
        print(f"ncl_mv = {core.ncl * 1e3:.2f}")
        print(f"vt0_mv = {core.vout * 1e3:.2f}")
        print(f"output_minus_vt0_mv = {(core.vout - args.vt0) * 1e3:+.2f}")

        # List the paths from vdd to vss
        print("uicm_design: listing the paths from vdd to vss", flush=True)
        paths = path_currents(core, sizes, ratios, args.isq, args.n, args.temp, args.vt0, args.amplifier_input.size,
                              (args.d1.size, args.d2.size), diode_stack is not None)
        smallest = smallest_path(paths)
        print()
        print_paths(paths)
        print()
        print(f"total_na = {sum(paths.values()) * 1e9:.1f}")
        print(f"smallest = {smallest}")
        print(f"smallest_na = {paths[smallest] * 1e9:.1f}")
        print(f"floor_margin_na = {(paths[smallest] - TT_FLOOR) * 1e9:+.1f}")
        if paths[smallest] < TT_FLOOR:
            print(f"uicm_design: {smallest} is under the {TT_FLOOR * 1e9:.0f} nA at tt that keeps it above "
                  f"{BRANCH_FLOOR * 1e9:.0f} nA at ss 0 C")

        # Compare the output factors
        print("uicm_design: perturbing VT and mirror ratios", flush=True)
        closed = balanced_closed_form(core.if1, core.if2, core.if3, core.if4, core.clamp1, args.n, phi_t, ratios,
                                      core.fraction)
        solved = balanced_numeric_factors(sizes, **common)
        print()
        print(f"slope = {closed['slope']:.4f}")
        print(f"slope_solved = {solved['slope']:.4f}")
        names = BALANCED_DEVICES + ("clamp",) + (DIODES if diode is not None else ()) + (AMPLIFIER,) + RATIOS
        print_factor_table(closed, solved, names)
        print(f"common VT shift gives {sum(solved[device] for device in CELL_DEVICES):.4f} mV/mV")
        if diode is not None:
            print("uicm_design: the closed form holds the clamp fraction fixed and leaves out the gm of the diodes")

        # Equalise the top drains
        follower2 = balanced_follower_level(args.n, phi_t, core.if3, args.follower_level, core.if1)
        drain2, drain4 = follower_drains(args.vt0, args.n, phi_t, core.if1, core.if3, args.follower_level, follower2)
        print()
        print(f"follower_f2_level = {follower2:.2f}")
        print(f"top_drain_mv = {drain2 * 1e3:.1f}")

        # Estimate the mismatch
        print("uicm_design: estimating the mismatch with Pelgrom coefficients", flush=True)
        areas = {device: sizes[device] * cell_length**2 for device in CELL_DEVICES}
        areas |= dict.fromkeys(("mc1", "mc2"), sizes["mc"] * cell_length**2)
        if diode is not None:
            areas |= dict.fromkeys(DIODES, diode_stack.area_um2)
        unit_current = ix / args.p2_units
        pmos_level = args.pmos_level
        if pmos_level is None:
            pmos_level = pmos_level_for(unit_current, args.pmos_unit.size, args.pmos_isq)
        check_positive("value", {"PMOS level": pmos_level, "PMOS n": args.pmos_n})
        gmid_p = pmos_gmid(pmos_level, args.pmos_n, phi_t)
        spread = balanced_mismatch(solved, areas, args.pmos_unit.area_um2, gmid_p, units,
                                   args.amplifier_input.area_um2)
        print(f"uicm_design: PMOS unit {args.pmos_unit.schematic()}, {args.pmos_unit.series} in series, at "
              f"{unit_current * 1e9:.1f} nA, level {pmos_level:.2f}, gm/ID = {gmid_p:.2f} /V")
        if diode is None and fraction < 1.0:
            print("uicm_design: the clamp-side diodes are left out; --clamp-diode with --fingers adds them")
        print()
        print_spread(spread, "term", device_label, core.vout)
    except (DesignError, SweepError, ValueError) as error:
        print(f"uicm_design: error: {error}", file=sys.stderr)
        return 1
    return 0


# PMOS monitor
# The PMOS ISQ at ss 0 C is 0.782 of its tt 27 C value, and every path scales with it.
PMOS_SLOW_COLD_SCALE = 0.782
PMOS_UNIT = Stack(1, 6.0, 10.0)
PMOS_OUTPUT_LEVEL = 3.0
PMOS_DEFAULTS = {
    "if1": 3.0,
    "if2": 0.6,
    "if3": 0.5,
    "isq": 47.7e-9,
    "n": 1.2,
    "vt0": 0.365,
    "output_size": 1.2,
    "k1": 1.0,
    "supply": 1.2,
}
PMOS_DEVICES = ("m1p", "m2p", "m3p", "m4p", "mc1p", "mc2p", "dp1", "dp2", "m12p", "m13p", "m14p", "pa", "pb")
PMOS_CELLS = ("m1p", "m2p", "m3p", "m4p")
PMOS_BUILT_UNITS = (5, 10, 28, 86)

# NMOS copies of Iref into the core
# Each clamp copy sinks two Iref, one through the clamp device and one through the diode beside it.
PMOS_RATIOS = {"k2": 1.0, "kc1": 2.0, "kc2": 2.0, "k4": 1.0}
PMOS_CLAMP_FRACTION = 0.5

# Buffer tail in copies of M13p
PMOS_TAIL_COPIES = 3


@dataclass
class PmosDesign:
    iref_ratio: float
    if4: float
    levels: dict
    reverse: dict
    sizes: dict
    paths: dict


def design_pmos(if1, if2, if3, output_size, k1):
    check_positive("value", {"M14p W/L": output_size, "K1": k1})
    check_positive("level", {"if1": if1, "if2": if2})
    if if2 >= if1:
        raise DesignError(f"if2 = {if2} must be below if1 = {if1} to put VX below vdd")

    # Set Iref so that K1 Iref puts M14p at forward level 3
    iref_ratio = PMOS_OUTPUT_LEVEL * output_size / k1
    core = design_balanced(if1, if2, if3, iref_ratio, PMOS_RATIOS, PMOS_CLAMP_FRACTION)
    if4 = core.levels["if4"]

    # Size the clamp diodes, K1 branch, output and amplifier inputs
    # Dp1, Pa and Pb sit on ncl1, which Mc1p at the level of M2p holds on the gate of M1p, so they run at if1.
    sizes = {"m1p": core.sizes["m1"], "m2p": core.sizes["m2"], "m3p": core.sizes["m3"], "m4p": core.sizes["m4"],
             "mc1p": core.sizes["mc"], "mc2p": core.sizes["mc"], "dp1": core.diode_size, "dp2": core.diode_size,
             "m12p": output_size, "m13p": output_size, "m14p": output_size, "pa": iref_ratio / if1,
             "pb": iref_ratio / if1}
    levels = {"m1p": if1, "m2p": if2, "m3p": if3, "m4p": if4, "mc1p": if2, "mc2p": if2}
    levels |= dict.fromkeys(("dp1", "dp2", "pa", "pb"), if1)
    levels |= dict.fromkeys(("m12p", "m13p", "m14p"), PMOS_OUTPUT_LEVEL)
    reverse = dict.fromkeys(PMOS_DEVICES, 0.0) | {"m1p": if2, "m3p": if4}

    # List the paths in multiples of Iref
    half_tail = PMOS_TAIL_COPIES * k1 / 2.0
    paths = {"cell 1": 1.0, "Mc1p": 1.0, "Dp1": 1.0, "cell 2": 1.0, "Mc2p": 1.0, "Dp2": 1.0, "K1": k1, "output": k1,
             "Pa": 1.0, "Pb": 1.0, "buffer 1": half_tail, "buffer 2": half_tail}
    return PmosDesign(iref_ratio=iref_ratio, if4=if4, levels=levels, reverse=reverse, sizes=sizes, paths=paths)


def pmos_units(size):
    return fingers_for(size, PMOS_UNIT.finger_width_um, PMOS_UNIT.length_um, PMOS_UNIT.series)


def pmos_stack(size):
    return stack_for(size, PMOS_UNIT.finger_width_um, PMOS_UNIT.length_um, PMOS_UNIT.series)


def pmos_built_stacks(sizes, units=PMOS_BUILT_UNITS):
    if len(units) != len(PMOS_CELLS):
        raise DesignError(f"expected {len(PMOS_CELLS)} unit counts (M1p, M2p, M3p, M4p), got {len(units)}")
    stacks = {name: pmos_stack(size) for name, size in sizes.items()}
    for name, count in zip(PMOS_CELLS, units):
        stacks[name] = Stack(count, PMOS_UNIT.finger_width_um, PMOS_UNIT.length_um, PMOS_UNIT.series)
    return stacks


def solve_pmos(stacks, n, temp, vt0):
    sizes = {name: stacks[f"{name}p"].size for name in CELL_DEVICES} | {"mc": stacks["mc1p"].size}
    return solve_balanced(sizes, PMOS_RATIOS, diode=stacks["dp1"].size, n=n, temp=temp, vt0=vt0)


def pmos_paths(core, stacks, k1, isq):
    check_positive("value", {"ISQ": isq, "K1": k1})
    if core.diode1 is None:
        raise DesignError("the PMOS core was solved without its clamp diodes")
    iref = core.ix_ratio * isq

    # Split each clamp copy between the clamp device and its diode
    # Pa shares the gate of Dp1 and Pb that of Dp2, with the amplifier offset at zero.
    half_tail = PMOS_TAIL_COPIES * k1 * iref / 2.0
    return {
        "cell 1": PMOS_RATIOS["k2"] * iref,
        "Mc1p": core.clamp1 * stacks["mc1p"].size * isq,
        "Dp1": core.diode1 * stacks["dp1"].size * isq,
        "cell 2": PMOS_RATIOS["k4"] * iref,
        "Mc2p": core.clamp2 * stacks["mc2p"].size * isq,
        "Dp2": core.diode2 * stacks["dp2"].size * isq,
        "K1": k1 * iref,
        "output": k1 * iref,
        "Pa": core.diode1 * stacks["pa"].size * isq,
        "Pb": core.diode2 * stacks["pb"].size * isq,
        "buffer 1": half_tail,
        "buffer 2": half_tail,
    }


def pmos_floor(paths):
    # Take ties within 1 fA in the listed order, because the solve leaves equal paths apart in their last digits
    least = paths[smallest_path(paths)]
    smallest = next(name for name, current in paths.items() if current - least < 1e-15)
    slow_cold = paths[smallest] * PMOS_SLOW_COLD_SCALE
    return smallest, slow_cold, slow_cold - BRANCH_FLOOR


def pmos_label(name):
    return {"pa": "Pa", "pb": "Pb"}.get(name, device_label(name))


unit_counts = count_list("unit", [device_label(name) for name in PMOS_CELLS])


def pmos_parser():
    defaults = PMOS_DEFAULTS
    built = ",".join(map(str, PMOS_BUILT_UNITS))
    parser = argparse.ArgumentParser(
        prog="uicm_design.py pmos",
        description="Size the PMOS monitor lacvtp from inversion levels, in 6 um by 10 um PMOS units, and solve "
                    "the core with the cells' units as built.",
    )
    parser.add_argument("--if1", type=float, default=defaults["if1"], help="forward level of M1p")
    parser.add_argument("--if2", type=float, default=defaults["if2"], help="forward level of M2p and the clamps")
    parser.add_argument("--if3", type=float, default=defaults["if3"], help="forward level of M3p")
    parser.add_argument("--isq", type=float, default=defaults["isq"], help="PMOS sheet specific current in A at tt")
    parser.add_argument("--n", type=float, default=defaults["n"], help="PMOS slope factor")
    parser.add_argument("--vt0", type=float, default=defaults["vt0"], help="PMOS |VT0| in V")
    parser.add_argument("--output-size", type=float, default=defaults["output_size"], help="W/L of M14p")
    parser.add_argument("--k1", type=float, default=defaults["k1"], help="K1 branch current over Iref")
    parser.add_argument("--units", type=unit_counts, default=list(PMOS_BUILT_UNITS), metavar="M1P,M2P,M3P,M4P",
                        help=f"units of the cells in the solved core (default {built}, as built)")
    parser.add_argument("--supply", type=float, default=defaults["supply"], help="supply in V for the power")
    return parser


def pmos_main(argv):
    args = pmos_parser().parse_args(argv)
    try:
        check_positive("value", {"ISQ": args.isq, "n": args.n, "VT0": args.vt0, "supply": args.supply})
        temp = BALANCED_DEFAULTS["temp"]
        phi_t = thermal_voltage(temp)
        print(f"uicm_design: sizing the PMOS monitor for if1 = {args.if1:g}, if2 = {args.if2:g}, if3 = {args.if3:g}, "
              f"M14p W/L = {args.output_size:g}, K1 = {args.k1:g}", flush=True)
        plan = design_pmos(args.if1, args.if2, args.if3, args.output_size, args.k1)
        iref = plan.iref_ratio * args.isq
        stacks = pmos_built_stacks(plan.sizes, args.units)

        # Print the devices
        print()
        print(f"{'device':<8}{'if':>9}{'ir':>9}{'W/L':>9}{'units':>8}{'built':>7}  schematic")
        for name in PMOS_DEVICES:
            size = plan.sizes[name]
            print(f"{pmos_label(name):<8}{plan.levels[name]:>9.4f}{plan.reverse[name]:>9.4f}{size:>9.4f}"
                  f"{pmos_units(size):>8.2f}{stacks[name].fingers:>7}  {stacks[name].schematic()}")
        print()
        for name in PMOS_CELLS:
            rounded = pmos_stack(plan.sizes[name]).fingers
            if stacks[name].fingers != rounded:
                print(f"uicm_design: {pmos_label(name)} is built with {stacks[name].fingers} units, where its size "
                      f"rounds to {rounded}")
        print(f"if4 = {plan.if4:.5f}")
        print(f"iref_over_isq = {plan.iref_ratio:.4f}")
        print(f"iref_na = {iref * 1e9:.2f}")
        print(f"iref_ss_0c_na = {iref * PMOS_SLOW_COLD_SCALE * 1e9:.2f}")
        print(f"supply_over_iref = {sum(plan.paths.values()):.2f}")

        # Solve the core as built
        # Whole units move Iref and so the level of M14p, which shifts the output from |VT0p|.
        print("uicm_design: solving the core as built", flush=True)
        core = solve_pmos(stacks, args.n, temp, args.vt0)
        output_level = args.k1 * core.ix_ratio / stacks["m14p"].size
        print()
        print(f"built_if1 = {core.if1:.4f}")
        print(f"built_if4 = {core.if4:.5f}")
        print(f"built_clamp_fraction = {core.fraction:.4f}")
        print(f"built_iref_na = {core.ix_ratio * args.isq * 1e9:.2f}")
        print(f"built_m14p_level = {output_level:.4f}")
        print(f"built_output_minus_vt0_mv = {args.n * phi_t * uicm_f(output_level) * 1e3:+.2f}")

        # List the paths from vdd to vss
        print("uicm_design: listing the paths from vdd to vss of the built core", flush=True)
        paths = pmos_paths(core, stacks, args.k1, args.isq)
        print()
        print(f"{'path':<10}{'tt_nA':>9}{'ss_0C_nA':>10}{'margin_nA':>11}")
        for name, current in paths.items():
            slow_cold = current * PMOS_SLOW_COLD_SCALE
            print(f"{name:<10}{current * 1e9:>9.1f}{slow_cold * 1e9:>10.1f}{(slow_cold - BRANCH_FLOOR) * 1e9:>+11.1f}")
        supply = sum(paths.values())
        smallest, slow_cold, margin = pmos_floor(paths)
        print()
        print(f"supply_na = {supply * 1e9:.1f}")
        print(f"supply_ss_0c_na = {supply * PMOS_SLOW_COLD_SCALE * 1e9:.1f}")
        print(f"power_uw = {supply * args.supply * 1e6:.3f}")
        print(f"smallest = {smallest}")
        print(f"smallest_ss_0c_na = {slow_cold * 1e9:.1f}")
        print(f"floor_margin_na = {margin * 1e9:+.1f}")
    except (DesignError, SweepError, ValueError) as error:
        print(f"uicm_design: error: {error}", file=sys.stderr)
        return 1

    if margin < 0:
        print(f"uicm_design: error: {smallest} carries {slow_cold * 1e9:.1f} nA at ss 0 C, under the "
              f"{BRANCH_FLOOR * 1e9:.0f} nA floor", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["pmos"]:
        return pmos_main(argv[1:])
    return balanced_main(argv)


if __name__ == "__main__":
    sys.exit(main())
