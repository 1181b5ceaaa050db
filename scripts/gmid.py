#!/usr/bin/env python3
# gm/ID threshold extraction

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
THRESHOLD_LEVEL = 3.0
MIN_POINTS = 50
MEDIAN_WIDTH = 5


class SweepError(Exception):
    pass


@dataclass
class Extraction:
    vt0: float
    gmid_max: float
    slope_factor: float
    ratio: float
    reverse_level: float
    vds: float
    phi_t: float
    peak_vg: float
    isq: float | None = None


def thermal_voltage(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise SweepError(f"temperature {temp_c} C is {kelvin:g} K, which is not above absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def uicm_f(level):
    root = np.sqrt(1.0 + level)
    return root - 2.0 + np.log(level / (root + 1.0))


def uicm_level(value):
    # Invert F through u + ln(u) = F + 1 with u = sqrt(1 + i) - 1
    value = float(value)
    if value + 1.0 < 700.0:
        u = float(lambertw(math.exp(value + 1.0)).real)
    else:
        u = value + 1.0 - math.log(value + 1.0)
        for _ in range(50):
            step = (u + math.log(u) - value - 1.0) / (1.0 + 1.0 / u)
            u -= step
            if abs(step) < 1e-15 * u:
                break
    return u * (u + 2.0)


def reverse_level(vds, phi_t, forward=THRESHOLD_LEVEL):
    return uicm_level(uicm_f(forward) - vds / phi_t)


def crossing_ratio(vds, phi_t):
    reverse = reverse_level(vds, phi_t)
    return 2.0 / (math.sqrt(1.0 + THRESHOLD_LEVEL) + math.sqrt(1.0 + reverse))


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")

    gate, drain = [], []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SweepError(f"{path}: line {number} has {len(fields)} columns, expected 2 (VG and ID)")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SweepError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{path}: line {number} holds a value that is not finite")
            gate.append(values[0])
            drain.append(values[1])

    return np.array(gate), np.array(drain)


def median_filter(values, width=MEDIAN_WIDTH):
    half = width // 2
    padded = np.concatenate([np.full(half, values[0]), values, np.full(half, values[-1])])
    return np.median(np.lib.stride_tricks.sliding_window_view(padded, width), axis=1)


def check_sweep(gate, current):
    if gate.shape != current.shape or gate.ndim != 1:
        raise SweepError("VG and ID must be one-dimensional and of equal length")
    if len(gate) < MIN_POINTS:
        raise SweepError(f"sweep too short: {len(gate)} points, at least {MIN_POINTS} needed")

    steps = np.diff(gate)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        rising = steps[0] > 0
        turn = int(np.nonzero(steps <= 0 if rising else steps >= 0)[0][0]) + 2
        raise SweepError(f"VG sweep is not strictly monotonic (it turns at point {turn})")

    if np.any(current == 0):
        zero = int(np.nonzero(current == 0)[0][0]) + 1
        raise SweepError(f"ID is zero at point {zero}")
    if not (np.all(current > 0) or np.all(current < 0)):
        raise SweepError("ID changes sign within the sweep")


def extract(gate, current, temp_c, vds=None, width=None, length=None):
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    phi_t = thermal_voltage(temp_c)
    check_sweep(gate, current)
    if (width is None) != (length is None):
        raise SweepError("width and length must be given together")
    if width is not None and not (width > 0 and length > 0):
        raise SweepError("width and length must be positive")
    if vds is None:
        vds = phi_t / 2.0
    if not vds > 0:
        raise SweepError(f"drain voltage {vds} V must be positive")

    # Sort so both sweep directions agree
    order = np.argsort(gate)
    gate = gate[order]
    log_current = np.log(np.abs(current[order]))

    # Find the plateau on a median-filtered gm/ID, because ngspice leaves an
    # occasional one-point kink in the current that would pass for the peak
    gmid = median_filter(np.gradient(log_current, gate))
    peak = int(np.argmax(gmid))
    if peak == 0 or peak == len(gate) - 1:
        end = "lower" if peak == 0 else "upper"
        raise SweepError(f"no weak-inversion plateau: gm/ID peaks at the {end} end of the sweep")
    gmid_max = float(gmid[peak])

    # Interpolate the crossing above the peak
    ratio = crossing_ratio(vds, phi_t)
    target = ratio * gmid_max
    below = np.nonzero(gmid[peak:] <= target)[0]
    if len(below) == 0:
        raise SweepError(
            f"no weak-inversion plateau: gm/ID never falls to {ratio:.3f} of its peak above VG = {gate[peak]:.4f} V"
        )
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (target - gmid[lower]) / (gmid[upper] - gmid[lower])
    vt0 = float(gate[lower] + fraction * (gate[upper] - gate[lower]))

    reverse = reverse_level(vds, phi_t)
    result = Extraction(
        vt0=vt0,
        gmid_max=gmid_max,
        slope_factor=1.0 / (gmid_max * phi_t),
        ratio=ratio,
        reverse_level=reverse,
        vds=vds,
        phi_t=phi_t,
        peak_vg=float(gate[peak]),
    )
    if width is not None:
        current_at_vt0 = math.exp(np.interp(vt0, gate, log_current))
        result.isq = current_at_vt0 / ((THRESHOLD_LEVEL - reverse) * width / length)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract VT0 from an ngspice wrdata sweep of ID against VG.")
    parser.add_argument("sweep", help="wrdata file with VG and ID columns")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--vds", type=float, help="drain-source voltage of the sweep in V (default phi_t/2)")
    parser.add_argument("--width", type=float, help="gate width in m")
    parser.add_argument("--length", type=float, help="gate length in m")
    args = parser.parse_args(argv)

    try:
        gate, current = read_sweep(args.sweep)
        print(f"gmid: read {len(gate)} points from {args.sweep}", flush=True)
        result = extract(gate, current, args.temp, vds=args.vds, width=args.width, length=args.length)
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    print(
        f"gmid: phi_t {result.phi_t * 1e3:.3f} mV, VDS {result.vds * 1e3:.3f} mV, "
        f"ratio {result.ratio:.4f}, peak at VG = {result.peak_vg:.4f} V"
    )
    print(f"reference_mv = {result.vt0 * 1e3:.3f}")
    print(f"gmid_max = {result.gmid_max:.2f}")
    print(f"slope_factor = {result.slope_factor:.3f}")
    if result.isq is not None:
        print(f"isq_na = {result.isq * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
