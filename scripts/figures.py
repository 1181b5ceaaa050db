#!/usr/bin/env python3
# Bench figures from ngspice runs

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# The supply current of the whole monitor is about 1.8 uA (lacvt) or
# 2.2 uA (lacvtp) at typical; a run below 0.9 uA, or with out far from the
# reference, sits at or near the zero-current state and gets no figures.
LIVE_CURRENT = 0.9e-6
LIVE_FRACTION = 0.2

# The buffer alone draws five units of about 100 nA (tail and bench bias),
# and its out is compared with the bench's drive level, not the reference.
BUFFER_LIVE_CURRENT = 0.25e-6

LINE_LOW = 1.08
LINE_HIGH = 1.32
TONES = {"at_1khz_db": 1.0e3, "at_100khz_db": 100.0e3}

VALUE = re.compile(r"^\s*(raw_\w+)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")

    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"{path}: line {number} gives {match.group(1)} no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}: line {number} gives {match.group(1)} a value that is not finite")
        values[match.group(1)] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"the run printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise FigureError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FigureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    if len(rows) < 2:
        raise FigureError(f"{path}: too few rows ({len(rows)})")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: holds a value that is not finite")
    return table


def reference_vt0(folder, values, temp_c):
    (vds,) = need(values, "raw_reference_vds")
    try:
        gate, current = gmid.read_sweep(Path(folder) / "reference.txt")
        return gmid.extract(gate, current, temp_c, vds=vds).vt0
    except gmid.SweepError as error:
        raise FigureError(f"reference extraction: {error}") from None


def live(supply_current, out, reference, least=LIVE_CURRENT, against="the reference"):
    current = abs(supply_current)
    if current < least:
        return f"supply current {current * 1e6:.3f} uA is below {least * 1e6:.2f} uA"
    if not abs(out - reference) <= LIVE_FRACTION * abs(reference):
        return f"out {out * 1e3:.1f} mV is more than {LIVE_FRACTION:.0%} from {against} {reference * 1e3:.1f} mV"
    return ""


def vt0_figures(values, reference):
    out, current, voltage = need(values, "raw_out", "raw_supply_current", "raw_supply_voltage")

    figures = {
        "output_mv": out * 1e3,
        "reference_mv": reference * 1e3,
        "error_pct": (out - reference) / reference * 100.0,
        "settling_pct": settling(values),
        "power_uw": abs(current * voltage) * 1e6,
    }

    # Split the error where the run probed the core
    if "raw_core_vt0" in values:
        figures["buffer_offset_mv"] = (out - values["raw_core_vt0"]) * 1e3
    for pair in ("top_drain", "clamp_drain"):
        first, second = f"raw_{pair}_1", f"raw_{pair}_2"
        if first in values and second in values:
            figures[f"{pair}_mv"] = (values[first] - values[second]) * 1e3

    # Spread of the ratio copies' drains where the run probed them
    drains = {name: value for name, value in values.items() if name.startswith("raw_copy_drain_")}
    if drains:
        if len(drains) < 2:
            raise FigureError("the run printed one copy drain, so it shows no spread")
        highest, lowest = max(drains, key=drains.get), min(drains, key=drains.get)
        print(f"figures: copy drains from {highest[len('raw_copy_drain_'):]} down to {lowest[len('raw_copy_drain_'):]}")
        figures["copy_drain_spread_mv"] = (drains[highest] - drains[lowest]) * 1e3
    return figures


def currents(values, prefix):
    found = {name[len(prefix):]: abs(value) for name, value in values.items() if name.startswith(prefix)}
    if not found:
        raise FigureError(f"the run printed no {prefix} currents")
    return found


def bias_figures(values):
    paths = currents(values, "raw_path_")
    startup = currents(values, "raw_startup_")
    vds, vdss, gm, ids = need(values, "raw_tail_vds", "raw_tail_vdss", "raw_pair_gm", "raw_pair_ids")
    if not abs(ids) > 0:
        raise FigureError("the buffer pair carries no current")

    # Log every current
    for name, current in paths.items():
        print(f"figures: path {name} {current * 1e9:.3f} nA", flush=True)
    for name, current in startup.items():
        print(f"figures: start-up {name} {current * 1e9:.4g} nA", flush=True)

    # Name the extremes in the log
    smallest = min(paths, key=paths.get)
    largest = max(startup, key=startup.get)
    print(f"figures: smallest path is {smallest}")
    print(f"figures: largest start-up current is {largest}")

    found = {
        "branch_min_na": paths[smallest] * 1e9,
        "startup_max_na": startup[largest] * 1e9,
        "headroom_mv": (abs(vds) - abs(vdss)) * 1e3,
        "pair_gm_id": abs(gm / ids),
    }
    if "raw_copy_vds" in values:
        copy_vds, copy_vdss = need(values, "raw_copy_vds", "raw_copy_vdss")
        found["copy_headroom_mv"] = (abs(copy_vds) - abs(copy_vdss)) * 1e3
    found.update({f"path_{name}_na": current * 1e9 for name, current in paths.items()})
    return found


def core_figures(values, reference):
    (out,) = need(values, "raw_out")
    return {
        "core_vt0_mv": out * 1e3,
        "reference_mv": reference * 1e3,
        "core_error_pct": (out - reference) / reference * 100.0,
    }


def settling(values):
    # Print the settling error as a magnitude about the final value
    out, high, low = need(values, "raw_out", "raw_out_high", "raw_out_low")
    if out <= 0:
        raise FigureError(f"final output {out} V is not positive")
    return abs(max(high - out, out - low) / out * 100.0)


def band_exit(x, deviation, limit):
    """Interpolated x where the deviation last falls within its limit.

    None when it never leaves the band, and infinity when the record ends outside it.
    """
    outside = np.nonzero(deviation > limit)[0]
    if len(outside) == 0:
        return None
    last = outside[-1]
    if last == len(x) - 1:
        return math.inf
    fraction = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
    return x[last] + fraction * (x[last + 1] - x[last])


def supply_dip_figures(values):
    before, dip = need(values, "raw_out_before", "raw_out_dip")
    return {"settling_pct": settling(values), "dip_depth_mv": (before - dip) * 1e3}


def line_figures(values):
    out_low, out_high, supply_low, supply_high = need(
        values, "raw_out_low", "raw_out_high", "raw_supply_low", "raw_supply_high")
    span = supply_high - supply_low
    if not span > 0.5 * (LINE_HIGH - LINE_LOW):
        raise FigureError(f"the supply moved by {span * 1e3:.1f} mV only")
    return {"sensitivity_mv_per_v": abs(out_high - out_low) / span * 1e3}


def tone_amplitudes(time, signal, frequencies):
    # Fit a constant, a drift and a sine and cosine per tone
    columns = [np.ones_like(time), time - time.mean()]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return [math.hypot(solution[2 + 2 * k], solution[3 + 2 * k]) for k in range(len(frequencies))]


def psrr_figures(table, start, stop):
    window = (table[:, 0] >= start) & (table[:, 0] <= stop)
    if np.count_nonzero(window) < 100:
        raise FigureError(f"only {np.count_nonzero(window)} points between {start} s and {stop} s")
    time, supply, out = table[window, 0], table[window, 1], table[window, 2]
    frequencies = list(TONES.values())
    supply_tones = tone_amplitudes(time, supply, frequencies)
    out_tones = tone_amplitudes(time, out, frequencies)

    figures = {}
    for (name, frequency), tone_in, tone_out in zip(TONES.items(), supply_tones, out_tones):
        if not tone_in > 1e-4:
            raise FigureError(f"the supply carries no {frequency:g} Hz tone ({tone_in * 1e3:.3f} mV)")
        figures[name] = 20.0 * math.log10(max(tone_out, 1e-15) / tone_in)
    return figures


def loop_gain(voltage_run, current_run):
    # Combine voltage and current injection at the break (double injection)
    frequency = voltage_run[:, 0]
    if not np.allclose(frequency, current_run[:, 0], rtol=1e-9):
        raise FigureError("the two injection runs have different frequencies")
    forward = voltage_run[:, 1] + 1j * voltage_run[:, 2]
    back = voltage_run[:, 3] + 1j * voltage_run[:, 4]
    probe = current_run[:, 1] + 1j * current_run[:, 2]
    if np.any(forward == 0) or np.any(probe == 1):
        raise FigureError("the injection runs hold a zero where a ratio is taken")

    # probe is the current from the forward node through the 0 V source to the return node
    voltage_ratio = -back / forward
    current_ratio = probe / (1.0 - probe)
    gain = (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)
    return frequency, gain


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if not magnitude[0] > 1.0:
        raise FigureError(f"the loop gain is {20 * math.log10(magnitude[0]):.1f} dB at {frequency[0]:g} Hz, below unity")
    if not gain[0].real > 0:
        raise FigureError(f"the loop feeds back positively at {frequency[0]:g} Hz (phase {math.degrees(np.angle(gain[0])):.0f} deg)")

    # Take every unity crossing, since a resonance can cross more than once
    above = magnitude > 1.0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise FigureError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    phase = np.unwrap(np.angle(gain))

    margins = []
    for lower in crossings:
        upper = lower + 1
        fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
        crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
        crossing = math.exp(math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower])))
        margins.append((180.0 + math.degrees(crossing_phase), crossing))
    return min(margins)


# The PMOS monitor's benches print the same figures as the NMOS monitor's
PMOS_BENCHES = {"vt0p": "vt0", "biasp": "bias", "linep": "line", "psrrp": "psrr", "bufferp_loop": "buffer_loop",
                "corep_loop": "core_loop", "supply_dipp": "supply_dip"}


def figures(bench, folder, temp_c):
    bench = PMOS_BENCHES.get(bench, bench)
    folder = Path(folder)
    values = read_values(folder / "run.log")
    out, current = need(values, "raw_out", "raw_supply_current")
    if current == 0:
        raise FigureError("the supply current is exactly zero, so the run did not read it")

    # Hold the buffer alone to its drive, every other bench to the reference device
    if bench == "buffer_alone_loop":
        (drive,) = need(values, "raw_drive")
        print(f"figures: {bench} in {folder}, drive {drive * 1e3:.2f} mV", flush=True)
        reason = live(current, out, drive, least=BUFFER_LIVE_CURRENT, against="the drive")
    else:
        reference = reference_vt0(folder, values, temp_c)
        print(f"figures: {bench} in {folder}, reference {reference * 1e3:.2f} mV", flush=True)
        reason = live(current, out, reference)
    if reason:
        print(f"figures: no figures, the bias is not live: {reason}")
        return {}

    if bench == "vt0":
        return vt0_figures(values, reference)
    if bench == "bias":
        return bias_figures(values)
    if bench == "core_alone":
        return core_figures(values, reference)
    if bench == "line":
        return line_figures(values)
    if bench == "supply_dip":
        return supply_dip_figures(values)
    if bench == "psrr":
        start, stop = need(values, "raw_window_start", "raw_window_stop")
        return psrr_figures(read_table(folder / "psrr.txt", 4)[:, [0, 1, 3]], start, stop)
    if bench in ("buffer_loop", "core_loop", "buffer_alone_loop"):
        # wrdata gives x with each vector, so keep every other column
        voltage_run = read_table(folder / "voltage_injection.txt", 6)[:, [0, 1, 2, 4, 5]]
        current_run = read_table(folder / "current_injection.txt", 3)
        margin, crossing = phase_margin(*loop_gain(voltage_run, current_run))
        print(f"figures: smallest margin at the unity crossing near {crossing:.4g} Hz")
        return {"phase_margin_deg": margin}
    raise FigureError(f"unknown bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its run folder.")
    parser.add_argument("bench", choices=["vt0", "bias", "core_alone", "line", "psrr", "buffer_loop", "core_loop",
                                          "buffer_alone_loop", "supply_dip", *PMOS_BENCHES])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="temperature in C")
    args = parser.parse_args(argv)
    if args.dir is None or args.temp is None:
        print("figures: run folder and temperature are needed (SIGNOFF_DIR, SIGNOFF_TEMP)", file=sys.stderr)
        return 2

    try:
        found = figures(args.bench, args.dir, float(args.temp))
    except FigureError as error:
        print(f"figures: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
