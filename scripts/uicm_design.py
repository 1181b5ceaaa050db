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

# Design point
# VT0 only sets the drain voltage of the diode-connected M2 and M6. Replace it with the gm/ID reference once measured.
DEFAULTS = {
    "k1": 6.0,
    "k2": 1.0,
    "if1": 3.0,
    "if2": 0.5,
    "if5": 1.0,
    "if6": 0.126,
    "n": 1.3,
    "iu": 130e-9,
    "isq": 195e-9,
    "temp": 27.0,
    "vt0": 0.24,
    "drain1": 0.6,
    "drain_shift": 0.0,
    "length_um": 10.0,
    "pmos_area_um2": 50.0,
    "pmos_level": 10.0,
    "pmos_n": 1.3,
}

AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
DEVICES = ("m1", "m2", "m5", "m6")
SCAN_LOW = 1e-14
SCAN_HIGH = 1e-4


class DesignError(Exception):
    pass


@dataclass
class Core:
    iu: float
    if1: float
    ir1: float
    if2: float
    ir2: float
    if5: float
    ir5: float
    if6: float
    ir6: float
    vg: float
    vx: float
    vg6: float


@dataclass
class Sizing:
    core: Core
    sizes: dict
    currents: dict
    phi_t: float


def loop_balance(if1, if2, if5, if6):
    return uicm_f(if1) - uicm_f(if2) - uicm_f(if5) + uicm_f(if6)


def balanced_if6(if1, if2, if5):
    return uicm_level(uicm_f(if2) + uicm_f(if5) - uicm_f(if1))


def loop_slope(if1, if2, if5, if6):
    root1, root2, root5, root6 = (math.sqrt(1.0 + level) for level in (if1, if2, if5, if6))
    return (root1 - root2 - root5 + root6) / (2.0 * if1)


def closed_form_factors(if1, if2, if5, if6, k2, n, phi_t):
    slope = loop_slope(if1, if2, if5, if6)
    root1, root5, root6 = (math.sqrt(1.0 + level) for level in (if1, if5, if6))
    gain = (root1 + 1.0) / (2.0 * if1 * slope)

    # A VT step between M5 and M6 also moves the reverse level of M5, which lowers their factor.
    m5 = gain * (1.0 - (root6 - 1.0) / (root5 - 1.0))

    # Add mirror ratios at fixed sizes
    swing = n * phi_t * (root1 + 1.0) / 2.0
    shared = (if5 - if6) / (1.0 + k2) + if6
    balance_k2 = shared / (2.0 * (root5 - 1.0)) - if6 / (2.0 * (root6 - 1.0))

    return {
        "slope": slope,
        "m1": 1.0 - gain,
        "m2": gain,
        "m5": m5,
        "m6": -m5,
        "k1": swing * (1.0 - gain),
        "k2": -swing * balance_k2 / (if1 * slope),
    }


def size_core(if1, if2, if5, if6, k1, k2, iu, isq, n, temp, vt0, drain1, if5_forward=True, drain_shift=0.0):
    phi_t = thermal_voltage(temp)
    if min(if1, if2, if5, if6) <= 0:
        raise DesignError("inversion levels must be positive")

    # Set terminal voltages at the chosen levels
    vg = vt0 + n * phi_t * uicm_f(if1)
    vx = phi_t * (uicm_f(if1) - uicm_f(if2))
    vg6 = vt0 + n * phi_t * uicm_f(if5)
    if vx <= 0:
        raise DesignError(f"if2 = {if2} must be below if1 = {if1} to put vx above ground")

    # Take reverse levels from the drain voltages
    core = Core(
        iu=iu,
        if1=if1,
        ir1=uicm_level(uicm_f(if1) - drain1 / phi_t),
        if2=if2,
        ir2=uicm_level(uicm_f(if1) - (vg + drain_shift) / phi_t),
        if5=if5,
        ir5=uicm_level(uicm_f(if5) - vx / phi_t),
        if6=if6,
        ir6=uicm_level(uicm_f(if5) - (vg6 + drain_shift) / phi_t),
        vg=vg,
        vx=vx,
        vg6=vg6,
    )

    currents = {"m1": k1 * iu, "m2": iu, "m6": iu / k2}
    currents["m5"] = currents["m2"] + currents["m6"]

    # Size from ID = IS (if - ir)
    sizes = {
        "m1": currents["m1"] / (isq * (core.if1 - core.ir1)),
        "m2": currents["m2"] / (isq * (core.if2 - core.ir2)),
        "m6": currents["m6"] / (isq * (core.if6 - core.ir6)),
    }
    if if5_forward:
        if core.if5 <= core.ir5:
            raise DesignError(f"if5 = {if5} leaves M5 without drain current at vx = {vx * 1e3:.1f} mV")
        sizes["m5"] = currents["m5"] / (isq * (core.if5 - core.ir5))
    else:
        sizes["m5"] = currents["m5"] / (isq * core.if5)

    return Sizing(core=core, sizes=sizes, currents=currents, phi_t=phi_t)


def _level_for_current(current, reverse_of):
    def excess(log_level):
        level = math.exp(log_level)
        return level - reverse_of(level) - current

    low = current
    if excess(math.log(low)) >= 0:
        return low
    high = 2.0 * current
    while excess(math.log(high)) < 0:
        high *= 2.0
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-15, rtol=1e-15))


def _core_at(iu, sizes, k1, k2, isq, n, phi_t, thresholds, drain1, drain_shift=0.0):
    slope = n * phi_t
    currents = {"m1": k1 * iu, "m2": iu, "m6": iu / k2}
    currents["m5"] = currents["m2"] + currents["m6"]

    # Solve M1 for the gate
    if1 = _level_for_current(
        currents["m1"] / (sizes["m1"] * isq),
        lambda level: uicm_level(uicm_f(level) - drain1 / phi_t),
    )
    ir1 = uicm_level(uicm_f(if1) - drain1 / phi_t)
    vg = thresholds["m1"] + slope * uicm_f(if1)

    # Solve M2 for vx
    ir2 = uicm_level((vg - thresholds["m2"]) / slope - (vg + drain_shift) / phi_t)
    if2 = currents["m2"] / (sizes["m2"] * isq) + ir2
    vx = phi_t * ((vg - thresholds["m2"]) / slope - uicm_f(if2))

    # Solve M6 for the self-cascode gate
    def reverse6(level):
        gate = thresholds["m6"] + slope * (uicm_f(level) + vx / phi_t)
        return uicm_level(uicm_f(level) + vx / phi_t - (gate + drain_shift) / phi_t)

    if6 = _level_for_current(currents["m6"] / (sizes["m6"] * isq), reverse6)
    ir6 = reverse6(if6)
    vg6 = thresholds["m6"] + slope * (uicm_f(if6) + vx / phi_t)

    # Close the loop through M5
    pinch5 = (vg6 - thresholds["m5"]) / slope
    if5 = uicm_level(pinch5)
    ir5 = uicm_level(pinch5 - vx / phi_t)
    error = sizes["m5"] * isq * (if5 - ir5) / currents["m5"] - 1.0

    core = Core(iu=iu, if1=if1, ir1=ir1, if2=if2, ir2=ir2, if5=if5, ir5=ir5, if6=if6, ir6=ir6, vg=vg, vx=vx, vg6=vg6)
    return core, error


def sign_changes(errors):
    return [index for index in range(len(errors) - 1) if (errors[index] <= 0) != (errors[index + 1] <= 0)]


def _scan(sizes, k1, k2, isq, n, temp, vt0, drain1, shifts, drain_shift=0.0):
    phi_t = thermal_voltage(temp)
    shifts = shifts or {}
    thresholds = {device: vt0 + shifts.get(device, 0.0) for device in DEVICES}

    def core_at(log_iu):
        return _core_at(math.exp(log_iu), sizes, k1, k2, isq, n, phi_t, thresholds, drain1, drain_shift)

    # Bracket operating points on a coarse grid
    grid = np.linspace(math.log(SCAN_LOW), math.log(SCAN_HIGH), 121)
    errors = [core_at(point)[1] for point in grid]
    return core_at, grid, errors


def _refine(core_at, grid, index):
    log_iu = brentq(lambda point: core_at(point)[1], grid[index], grid[index + 1], xtol=1e-15, rtol=1e-15)
    return core_at(log_iu)[0]


def solve_core(sizes, k1, k2, isq, n, temp, vt0, drain1, shifts=None, drain_shift=0.0):
    core_at, grid, errors = _scan(sizes, k1, k2, isq, n, temp, vt0, drain1, shifts, drain_shift)
    crossings = sign_changes(errors)
    if not crossings:
        raise DesignError(f"the sized core has no operating point between {SCAN_LOW:g} and {SCAN_HIGH:g} A")

    # Take the highest current, because the lower crossings are weak-inversion states that start-up must avoid
    return _refine(core_at, grid, crossings[-1])


def operating_points(sizes, k1, k2, isq, n, temp, vt0, drain1, drain_shift=0.0):
    core_at, grid, errors = _scan(sizes, k1, k2, isq, n, temp, vt0, drain1, None, drain_shift)
    return [_refine(core_at, grid, index) for index in sign_changes(errors)]


def solve_if1(sizes, k1, k2, isq, n, temp, vt0, drain1, drain_shift=0.0):
    return solve_core(sizes, k1, k2, isq, n, temp, vt0, drain1, drain_shift=drain_shift).if1


def numeric_factors(sizes, k1, k2, isq, n, temp, vt0, drain1, step=1e-4, ratio_step=1e-4, drain_shift=0.0):
    def gate(shifts=None, k1_scale=1.0, k2_scale=1.0):
        return solve_core(sizes, k1 * k1_scale, k2 * k2_scale, isq, n, temp, vt0, drain1, shifts, drain_shift).vg

    factors = {}
    for device in DEVICES:
        factors[device] = (gate({device: step}) - gate({device: -step})) / (2.0 * step)

    up, down = math.exp(ratio_step), math.exp(-ratio_step)
    factors["k1"] = (gate(k1_scale=up) - gate(k1_scale=down)) / (2.0 * ratio_step)
    factors["k2"] = (gate(k2_scale=up) - gate(k2_scale=down)) / (2.0 * ratio_step)
    return factors


def pmos_gmid(level, n, phi_t):
    return 2.0 / (n * phi_t * (1.0 + math.sqrt(1.0 + level)))


def mismatch(factors, areas_um2, k1, k2, pmos_area_um2, pmos_level, pmos_n, phi_t):
    contributions = {}
    sigma_vt = {}

    # Refer NMOS VT mismatch to the output
    for device in DEVICES:
        sigma_vt[device] = AVT_NMOS_MV_UM / math.sqrt(areas_um2[device])
        contributions[device] = abs(factors[device]) * sigma_vt[device]

    # Treat mirror units as current errors
    # M4 sits in both ratios, so its error enters through the difference of the two factors.
    unit_sigma_vt = AVT_PMOS_MV_UM / math.sqrt(pmos_area_um2)
    unit = pmos_gmid(pmos_level, pmos_n, phi_t) * unit_sigma_vt * 1e-3
    for device in ("m3", "m4", "m7"):
        sigma_vt[device] = unit_sigma_vt
    contributions["m3"] = abs(factors["k1"]) * unit / math.sqrt(k1) * 1e3
    contributions["m4"] = abs(factors["k2"] - factors["k1"]) * unit * 1e3
    contributions["m7"] = abs(factors["k2"]) * unit * math.sqrt(k2) * 1e3

    total = math.sqrt(sum(value**2 for value in contributions.values()))
    return {
        "contributions": contributions,
        "sigma_vt": sigma_vt,
        "current_sigma": unit,
        "sigma_mv": total,
        "largest": largest_contribution(contributions),
    }


def largest_contribution(contributions):
    return max(contributions, key=lambda device: abs(contributions[device]))


def level_or_balanced(text):
    if text == "balanced":
        return None
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the lacvt core from UICM inversion levels.")
    parser.add_argument("--k1", type=float, default=DEFAULTS["k1"], help="M3 to M4 mirror ratio")
    parser.add_argument("--k2", type=float, default=DEFAULTS["k2"], help="M4 to M7 mirror ratio")
    parser.add_argument("--if1", type=float, default=DEFAULTS["if1"])
    parser.add_argument("--if2", type=float, default=DEFAULTS["if2"])
    parser.add_argument("--if5", type=float, default=DEFAULTS["if5"], help="forward level of M5")
    parser.add_argument("--if6", type=level_or_balanced, default=DEFAULTS["if6"], help="level or 'balanced'")
    parser.add_argument("--n", type=float, default=DEFAULTS["n"], help="NMOS slope factor")
    parser.add_argument("--iu", type=float, default=DEFAULTS["iu"], help="unit current in A")
    parser.add_argument("--isq", type=float, default=DEFAULTS["isq"], help="NMOS sheet specific current in A")
    parser.add_argument("--temp", type=float, default=DEFAULTS["temp"], help="temperature in C")
    parser.add_argument("--vt0", type=float, default=DEFAULTS["vt0"], help="nominal NMOS VT0 in V")
    parser.add_argument("--drain1", type=float, default=DEFAULTS["drain1"], help="M1 drain voltage in V")
    parser.add_argument("--drain-shift", type=float, default=DEFAULTS["drain_shift"],
                        help="drain of M2 and M6 above their gates in V (0 for diodes)")
    parser.add_argument("--length", type=float, default=DEFAULTS["length_um"], help="NMOS gate length in um")
    parser.add_argument("--pmos-area", type=float, default=DEFAULTS["pmos_area_um2"], help="mirror unit area in um2")
    parser.add_argument("--pmos-level", type=float, default=DEFAULTS["pmos_level"], help="mirror inversion level")
    parser.add_argument("--pmos-n", type=float, default=DEFAULTS["pmos_n"], help="PMOS slope factor")
    args = parser.parse_args(argv)

    try:
        phi_t = thermal_voltage(args.temp)
        print(f"uicm_design: phi_t = {phi_t * 1e3:.3f} mV at {args.temp:g} C", flush=True)

        # Check the loop balance
        balanced = balanced_if6(args.if1, args.if2, args.if5)
        if6 = balanced if args.if6 is None else args.if6
        residual = loop_balance(args.if1, args.if2, args.if5, if6)
        print(f"uicm_design: balance G = {residual:+.5f} at if6 = {if6:.5f}, balanced if6 = {balanced:.5f}", flush=True)

        # Size the devices
        print(f"uicm_design: sizing M1, M2, M5 and M6 for Iu = {args.iu * 1e9:.1f} nA", flush=True)
        common = dict(k1=args.k1, k2=args.k2, isq=args.isq, n=args.n, temp=args.temp, vt0=args.vt0, drain1=args.drain1,
                      drain_shift=args.drain_shift)
        sizing = size_core(args.if1, args.if2, args.if5, if6, iu=args.iu, **common)
        core = sizing.core
        areas = {device: sizing.sizes[device] * args.length**2 for device in DEVICES}
        print()
        print(f"{'device':<8}{'if':>9}{'ir':>11}{'I_nA':>9}{'W/L':>9}{'W_um':>9}{'L_um':>8}{'area_um2':>10}")
        for device in DEVICES:
            number = device[1]
            print(
                f"{device.upper():<8}{getattr(core, 'if' + number):>9.4f}{getattr(core, 'ir' + number):>11.3e}"
                f"{sizing.currents[device] * 1e9:>9.1f}{sizing.sizes[device]:>9.4f}"
                f"{sizing.sizes[device] * args.length:>9.2f}{args.length:>8.2f}{areas[device]:>10.1f}"
            )
        print()
        print(f"uicm_design: VG1 = {core.vg * 1e3:.2f} mV, vx = {core.vx * 1e3:.2f} mV, VG6 = {core.vg6 * 1e3:.2f} mV")

        # Solve the sized core
        print("uicm_design: solving the sized core for its operating point", flush=True)
        points = operating_points(sizing.sizes, **common)
        solved = points[-1]
        print(f"uicm_design: if1 = {solved.if1:.4f} at Iu = {solved.iu * 1e9:.2f} nA, VG1 = {solved.vg * 1e3:.2f} mV")
        for point in points[:-1]:
            print(f"uicm_design: the loop also balances at Iu = {point.iu * 1e9:.3f} nA, VG1 = {point.vg * 1e3:.1f} mV")
        table_sizes = size_core(args.if1, args.if2, args.if5, if6, iu=args.iu, if5_forward=False, **common).sizes
        table_if1 = solve_if1(table_sizes, **common)
        print(f"uicm_design: if1 = {table_if1:.4f} if S5 is sized with I5/(S5 ISQ) taken as if5")

        # Compare the loop factors
        print("uicm_design: perturbing VT and mirror ratios", flush=True)
        closed = closed_form_factors(args.if1, args.if2, args.if5, if6, args.k2, args.n, phi_t)
        numeric = numeric_factors(sizing.sizes, **common)
        print()
        print(f"loop slope G' = {closed['slope']:.4f}")
        print(f"{'factor':<8}{'closed':>10}{'solved':>10}  unit")
        for name in DEVICES + ("k1", "k2"):
            unit = "mV/mV" if name in DEVICES else "V per unit dK/K"
            label = f"VT {name.upper()}" if name in DEVICES else f"d{name.upper()}"
            print(f"{label:<8}{closed[name]:>10.3f}{numeric[name]:>10.3f}  {unit}")
        print(f"common VT shift gives {sum(numeric[device] for device in DEVICES):.4f} mV/mV")
        print()

        # Estimate the mismatch
        print("uicm_design: estimating the mismatch with Pelgrom coefficients", flush=True)
        spread = mismatch(
            numeric, areas, args.k1, args.k2, args.pmos_area, args.pmos_level, args.pmos_n, phi_t
        )
        print(f"uicm_design: PMOS gm/ID = {pmos_gmid(args.pmos_level, args.pmos_n, phi_t):.2f} /V, "
              f"unit current sigma = {spread['current_sigma'] * 100:.3f} %")
        print()
        print(f"{'device':<8}{'sigma_vt_mV':>12}{'output_mV':>11}")
        for device, value in sorted(spread["contributions"].items(), key=lambda item: -item[1]):
            print(f"{device.upper():<8}{spread['sigma_vt'][device]:>12.3f}{value:>11.3f}")
        print()
        print(f"sigma_mv = {spread['sigma_mv']:.3f}")
        print(f"sigma_pct = {100 * spread['sigma_mv'] * 1e-3 / solved.vg:.2f}")
        print(f"largest = {spread['largest'].upper()}")
    except (DesignError, SweepError, ValueError) as error:
        print(f"uicm_design: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
