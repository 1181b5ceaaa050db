#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLY_ENDS = (1.08, 1.32)
NOMINAL_SUPPLY = 1.2
RAMPS = (10e-6, 1e-3, 10e-3)
ERROR_LIMIT = 2.0
BAND = 0.01
TONES = {"at_1khz_db": 1.0e3, "at_100khz_db": 100.0e3}
PSRR_LIMITS = {1.0e3: (-30.0, "limit at 1 kHz"), 100.0e3: (-25.0, "stretch limit at 100 kHz")}
MISMATCH_LIMIT = 0.015
BOLTZMANN = 1.380649e-23
LOAD = 2.0e-12
NOISE_SPOT = 1.0e3
IMPEDANCE_SPOTS = {"zout_10hz_kohm": 10.0, "zout_1khz_kohm": 1.0e3, "zout_100khz_kohm": 100.0e3}

# The band total of the spectrum and the one ngspice prints must agree this well
NOISE_AGREEMENT = 0.02

# 800 x 500 pixels
SIZE = (8.0, 5.0)
DPI = 100

WHERE = re.compile(r"^(\w+) temp=([-+\d.eE]+) vdd=([-+\d.eE]+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^sample (\d+) = (\S+)\s*$")


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet_plots: {text}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def table(path, columns):
    try:
        return figures.read_table(path, columns)
    except FigureError as error:
        raise DatasheetError(str(error)) from None


# Figures of one run, used as the benches' post

def level_crossing(supply, out, level):
    above = np.nonzero(supply >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise FigureError(f"the sweep does not cross {level:g} V from below")
    upper = above[0]
    lower = upper - 1
    fraction = (level - supply[lower]) / (supply[upper] - supply[lower])
    return out[lower] + fraction * (out[upper] - out[lower])


def supply_figures(supply, out):
    supply = np.asarray(supply, dtype=float)
    out = np.asarray(out, dtype=float)
    nominal = level_crossing(supply, out, NOMINAL_SUPPLY)
    if not nominal > 0:
        raise FigureError(f"out is {nominal * 1e3:.3f} mV at {NOMINAL_SUPPLY:g} V")
    low, high = (level_crossing(supply, out, level) for level in SUPPLY_ENDS)
    inside = (supply >= SUPPLY_ENDS[0]) & (supply <= SUPPLY_ENDS[1])

    # Lowest supply from which out stays within the band of its 1.2 V value
    below = supply < NOMINAL_SUPPLY
    outside = np.nonzero(below & (np.abs(out - nominal) > BAND * nominal))[0]
    if len(outside) == 0:
        raise FigureError(f"out is within {BAND:.0%} of its {NOMINAL_SUPPLY:g} V value from the start of the sweep")
    last = outside[-1]
    deviation = np.abs(out[last:last + 2] - nominal)
    fraction = (deviation[0] - BAND * nominal) / (deviation[0] - deviation[1])
    working = supply[last] + fraction * (supply[last + 1] - supply[last])
    return {
        "out_1v08_mv": low * 1e3,
        "out_1v2_mv": nominal * 1e3,
        "out_1v32_mv": high * 1e3,
        "span_mv": (out[inside].max() - out[inside].min()) * 1e3,
        "within_1pct_v": working,
    }


def rejection(supply, out):
    if np.any(np.abs(supply) == 0):
        raise FigureError("the supply carries no ac signal at some frequency")
    return 20.0 * np.log10(np.maximum(np.abs(out / supply), 1e-15))


def psrr_figures(frequency, gain_db):
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.diff(frequency) > 0):
        raise FigureError("the frequencies do not rise monotonically")
    found = {}
    for name, tone in TONES.items():
        if not frequency[0] <= tone <= frequency[-1]:
            raise FigureError(f"the sweep does not reach {tone:g} Hz")
        found[name] = float(np.interp(math.log10(tone), np.log10(frequency), gain_db))
    worst = int(np.argmax(gain_db))
    found["worst_db"] = float(gain_db[worst])
    found["worst_frequency_hz"] = float(frequency[worst])
    return found


def settle_time(time, out, final, band=BAND):
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if not np.all(np.diff(time) > 0):
        raise FigureError("the record's time does not rise monotonically")
    if not final > 0:
        raise FigureError(f"the final output {final * 1e3:.3f} mV is not positive")
    settled = figures.band_exit(time, np.abs(out - final), band * final)
    if settled is None:
        raise FigureError(f"out is within {band:.0%} of its final value from the start")
    if math.isinf(settled):
        raise FigureError(f"out is not within {band:.0%} of its final value at the end of the record")
    return settled


def overshoot(out, final):
    out = np.asarray(out, dtype=float)
    if len(out) < 2:
        raise FigureError("the record holds fewer than two points")
    if not final > 0:
        raise FigureError(f"the final output {final * 1e3:.3f} mV is not positive")
    peak = int(np.argmax(out))
    excess = max(float(out[peak]) - final, 0.0)
    return {"overshoot_mv": excess * 1e3, "overshoot_pct": excess / final * 100.0}, peak


def log_interpolate(frequency, magnitude, spot, what):
    if not frequency[0] <= spot <= frequency[-1]:
        raise FigureError(f"the {what} does not reach {spot:g} Hz")
    if np.any(magnitude <= 0):
        raise FigureError(f"the {what} holds a value that is not positive")
    return float(10 ** np.interp(math.log10(spot), np.log10(frequency), np.log10(magnitude)))


def check_frequencies(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or not frequency[0] > 0:
        raise FigureError("the sweep needs at least two positive frequencies")
    if not np.all(np.diff(frequency) > 0):
        raise FigureError("the frequencies do not rise monotonically")
    return frequency


def band_power(frequency, density):
    # Integrate density squared with a power law on each segment, as ngspice does
    power = np.asarray(density, dtype=float) ** 2
    low, high = frequency[:-1], frequency[1:]
    ratio = high / low
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
        powered = power[:-1] * low / (slope + 1) * (ratio ** (slope + 1) - 1)
    logarithmic = power[:-1] * low * np.log(ratio)
    trapezoid = (power[:-1] + power[1:]) / 2 * (high - low)
    segments = np.where(np.abs(slope + 1) < 1e-6, logarithmic, powered)

    # Segments that touch zero have no power law
    segments = np.where((power[:-1] > 0) & (power[1:] > 0), segments, trapezoid)
    return float(segments.sum())


def noise_figures(frequency, density, temp_c, total=None):
    frequency = check_frequencies(frequency)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise FigureError("the noise density holds a negative or infinite value")
    rms = math.sqrt(band_power(frequency, density))

    # Compare with the total that ngspice integrated itself
    if total is not None and not math.isclose(rms, total, rel_tol=NOISE_AGREEMENT):
        raise FigureError(f"the spectrum gives {rms * 1e6:.3f} uV rms, ngspice {total * 1e6:.3f} uV rms")
    kelvin = temp_c + 273.15
    return {
        "estimated_density_1khz_nv": log_interpolate(frequency, density, NOISE_SPOT, "noise sweep") * 1e9,
        "estimated_rms_uv": rms * 1e6,
        "band_low_hz": float(frequency[0]),
        "band_high_hz": float(frequency[-1]),
        "ktc_uv": math.sqrt(BOLTZMANN * kelvin / LOAD) * 1e6,
    }


def impedance_figures(frequency, impedance):
    frequency = check_frequencies(frequency)
    magnitude = np.abs(np.asarray(impedance))
    found = {"zout_low_kohm": float(magnitude[0]) / 1e3, "low_frequency_hz": float(frequency[0])}
    for name, spot in IMPEDANCE_SPOTS.items():
        found[name] = log_interpolate(frequency, magnitude, spot, "impedance sweep") / 1e3
    return found


def run_figures(bench, folder, temp_c):
    folder = Path(folder)
    values = figures.read_values(folder / "run.log")
    out, current = figures.need(values, "raw_out", "raw_supply_current")
    reference = figures.reference_vt0(folder, values, temp_c)
    say(f"{bench} in {folder}, reference {reference * 1e3:.2f} mV")
    reason = figures.live(current, out, reference)
    if reason:
        say(f"no figures, the bias is not live: {reason}")
        return {}

    found = {"reference_mv": reference * 1e3}
    operating = {"out_mv": out * 1e3, "supply_current_ua": abs(current) * 1e6}
    if bench == "supply_sweep":
        start, stop = figures.need(values, "raw_sweep_start", "raw_sweep_stop")
        _, supply, swept = sweep_window(table(folder / "supply_sweep.txt", 6), start, stop)
        found |= supply_figures(supply, swept)
    elif bench == "psrr_sweep":
        frequency, gain = psrr_table(folder / "psrr_sweep.txt")
        found |= psrr_figures(frequency, gain)
    elif bench == "startup_wave":
        (ramp,) = figures.need(values, "raw_ramp_time")
        record = table(folder / "startup_wave.txt", 4)
        found["final_mv"] = out * 1e3
        found["startup_us"] = settle_time(record[:, 0], record[:, 3], out) * 1e6
        found["ramp_us"] = ramp * 1e6
        excess, peak = overshoot(record[:, 3], out)
        found |= excess
        found["overshoot_at_us"] = record[peak, 0] * 1e6
    elif bench == "noise":
        (total,) = figures.need(values, "raw_noise_total")
        record = table(folder / "noise.txt", 2)
        found |= operating | noise_figures(record[:, 0], record[:, 1], temp_c, total)
    elif bench == "output_impedance":
        frequency, impedance = impedance_table(folder / "output_impedance.txt")
        found |= operating | impedance_figures(frequency, impedance)
    else:
        raise FigureError(f"unknown bench {bench}")
    return found


def sweep_window(record, start, stop):
    window = (record[:, 0] >= start) & (record[:, 0] <= stop)
    if np.count_nonzero(window) < 100:
        raise DatasheetError(f"only {np.count_nonzero(window)} points between {start:g} s and {stop:g} s")
    return record[window, 0], record[window, 1], record[window, 3]


def psrr_table(path):
    # wrdata gives the frequency, then the real and imaginary parts, for each vector
    record = table(path, 6)
    supply = record[:, 1] + 1j * record[:, 2]
    out = record[:, 4] + 1j * record[:, 5]
    return record[:, 0], rejection(supply, out)


def impedance_table(path):
    # out for a unit current, as a complex pair
    record = table(path, 3)
    return record[:, 0], record[:, 1] + 1j * record[:, 2]


# Readers of the runs and records

def read_errors(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    points = {}
    netlists = set()
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for line, row in enumerate(reader, start=2):
            if row["row"] != "error":
                continue
            match = WHERE.match(row["where"] or "")
            if not match:
                raise DatasheetError(f"{path}: line {line} has the point {row['where']!r}, expected 'CORNER temp=T vdd=V'")
            corner = match.group(1)
            temp = number(match.group(2), f"{path}: line {line} temperature")
            vdd = number(match.group(3), f"{path}: line {line} supply")
            value = number(row["value"] or "", f"{path}: line {line} value")
            points.setdefault(corner, {}).setdefault(vdd, []).append((temp, value))
            netlists.add(row.get("netlist") or "unknown")

    # Every corner at both supply ends
    for corner in CORNERS:
        for vdd in SUPPLY_ENDS:
            if not points.get(corner, {}).get(vdd):
                raise DatasheetError(f"{path}: no error row at {corner} and {vdd:g} V")
    netlist = " and ".join(sorted(netlists))
    say(f"error rows on the {netlist} netlist")
    return {corner: {vdd: sorted(found) for vdd, found in points[corner].items()} for corner in CORNERS}, netlist


def read_post(folder):
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = number(match.group(2), f"{path}: line {line_number} {match.group(1)}")
    if not found:
        reason = "the bias was not live" if "not live" in text else "the post printed no figures"
        raise DatasheetError(f"{path}: no figures, {reason}")
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


def corner_runs(folder, bench):
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise DatasheetError(f"{runs}: no such folder")

    # Run folders are named after the corner, then the point
    grouped = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        names = [corner for corner in CORNERS if run.name == corner or run.name.startswith(corner + "_")]
        if names:
            grouped.setdefault(max(names, key=len), []).append(run)
    missing = [corner for corner in CORNERS if corner not in grouped]
    if missing:
        raise DatasheetError(f"{runs}: no run at {', '.join(missing)}")
    return grouped


def one_run(grouped, corner, bench):
    if len(grouped[corner]) != 1:
        raise DatasheetError(f"{bench}: {len(grouped[corner])} runs at {corner}, expected one")
    return grouped[corner][0]


def read_supply_sweeps(folder):
    sweeps = {}
    grouped = corner_runs(folder, "supply_sweep")
    for corner in CORNERS:
        run = one_run(grouped, corner, "supply_sweep")
        found = read_post(run)
        need(found, ["out_1v08_mv", "out_1v2_mv", "out_1v32_mv", "within_1pct_v", "reference_mv"], run / "post.log")
        values = figures.read_values(run / "run.log")
        start, stop = need(values, ["raw_sweep_start", "raw_sweep_stop"], run / "run.log")
        _, supply, out = sweep_window(table(run / "supply_sweep.txt", 6), start, stop)
        sweeps[corner] = {"supply": supply, "out": out, "figures": found}
        say(f"supply_sweep {corner}: {len(supply)} points from {run}")
    return sweeps


def read_psrr_sweeps(folder):
    sweeps = {}
    grouped = corner_runs(folder, "psrr_sweep")
    for corner in CORNERS:
        run = one_run(grouped, corner, "psrr_sweep")
        found = read_post(run)
        need(found, list(TONES) + ["worst_db", "worst_frequency_hz"], run / "post.log")
        frequency, gain = psrr_table(run / "psrr_sweep.txt")
        sweeps[corner] = {"frequency": frequency, "gain_db": gain, "figures": found}
        say(f"psrr_sweep {corner}: {len(frequency)} frequencies from {run}")
    return sweeps


def read_startup_waves(folder):
    waves = {}
    grouped = corner_runs(folder, "startup_wave")
    for corner in CORNERS:
        for run in grouped[corner]:
            found = read_post(run)
            (ramp_us, _, _, _) = need(found, ["ramp_us", "startup_us", "final_mv", "overshoot_mv"], run / "post.log")
            ramp = min(RAMPS, key=lambda known: abs(known - ramp_us * 1e-6))
            if not math.isclose(ramp, ramp_us * 1e-6, rel_tol=1e-3):
                raise DatasheetError(f"{run}: a ramp of {ramp_us:g} us is not one of the plotted ramps")
            if (corner, ramp) in waves:
                raise DatasheetError(f"{run}: a second run with a {ramp_us:g} us ramp at {corner}")
            record = table(run / "startup_wave.txt", 4)
            waves[(corner, ramp)] = {"time": record[:, 0], "supply": record[:, 1], "out": record[:, 3], "figures": found}
            say(f"startup_wave {corner}, {ramp_us:g} us ramp: {len(record)} points from {run}")
    missing = [f"{corner} {ramp * 1e6:g} us" for corner in CORNERS for ramp in RAMPS if (corner, ramp) not in waves]
    if missing:
        raise DatasheetError(f"{Path(folder) / 'spec' / 'startup_wave'}: no run at {', '.join(missing)}")
    return waves


def read_corner_figures(folder, bench, names):
    found = {}
    grouped = corner_runs(folder, bench)
    for corner in CORNERS:
        run = one_run(grouped, corner, bench)
        found[corner] = read_post(run)
        need(found[corner], names, run / "post.log")
        say(f"{bench} {corner}: figures from {run}")
    return found


def read_noise_runs(folder):
    return read_corner_figures(folder, "noise",
                               ["estimated_density_1khz_nv", "estimated_rms_uv", "band_low_hz", "band_high_hz", "ktc_uv"])


def read_impedance_runs(folder):
    return read_corner_figures(folder, "output_impedance", ["zout_low_kohm", "low_frequency_hz"] + list(IMPEDANCE_SPOTS))


def read_mismatch(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    samples = {}
    summary = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}: line {line_number}"
        if line.startswith("sample "):
            match = SAMPLE.match(line)
            if not match:
                raise DatasheetError(f"{where} is not 'sample N = value': {line.strip()!r}")
            index = int(match.group(1))
            if index in samples:
                raise DatasheetError(f"{where} gives sample {index} a second time")
            samples[index] = number(match.group(2), where)
        elif match := FIGURE.match(line):
            if match.group(1) in ("samples", "mean", "sigma", "sigma_over_mean"):
                summary[match.group(1)] = number(match.group(2), where)
    count, mean, sigma = need(summary, ["samples", "mean", "sigma"], path)
    expected = list(range(1, int(count) + 1))
    if sorted(samples) != expected:
        missing = sorted(set(expected) - set(samples))
        extra = sorted(set(samples) - set(expected))
        raise DatasheetError(f"{path}: {int(count)} samples are recorded, but samples {missing} are missing and {extra} are not expected")

    # The summary lines and the samples must agree
    values = np.array([samples[index] for index in expected])
    if not math.isclose(values.mean(), mean, rel_tol=1e-4) or not math.isclose(values.std(ddof=1), sigma, rel_tol=1e-3):
        raise DatasheetError(f"{path}: the samples give a mean of {values.mean():.6g} and a sigma of {values.std(ddof=1):.6g}, "
                             f"the record says {mean:.6g} and {sigma:.6g}")
    return values


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.6})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {path}")


def plot_error(errors, netlist, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {1.08: ("-", "o"), 1.32: ("--", "s")}
    for corner in CORNERS:
        for vdd, points in sorted(errors[corner].items()):
            line, marker = styles.get(vdd, (":", "^"))
            axes.plot([temp for temp, _ in points], [value for _, value in points], line, marker=marker,
                      color=COLOURS[corner], label=f"{corner}, {vdd:g} V")
    for limit in (-ERROR_LIMIT, ERROR_LIMIT):
        axes.axhline(limit, color="black", linestyle=":", linewidth=1.2)
    axes.text(0.01, ERROR_LIMIT, f"+{ERROR_LIMIT:g} % limit", transform=axes.get_yaxis_transform(), va="bottom", fontsize=9)
    axes.text(0.01, -ERROR_LIMIT, f"-{ERROR_LIMIT:g} % limit", transform=axes.get_yaxis_transform(), va="top", fontsize=9)
    axes.set_ylim(-1.25 * ERROR_LIMIT, 1.25 * ERROR_LIMIT)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("out − reference VT0 (%)")
    axes.set_title("Output error without mismatch, " + ("extracted top cell" if netlist == "layout" else f"{netlist} netlist"))
    axes.legend(ncol=3, fontsize=9, loc="upper right", bbox_to_anchor=(1.0, 0.87))
    save(plt, figure, path)


def plot_supply(sweeps, path):
    plt = pyplot()
    figure, (full, zoom) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        sweep = sweeps[corner]
        nominal = sweep["figures"]["out_1v2_mv"]
        full.plot(sweep["supply"], sweep["out"] * 1e3, color=COLOURS[corner], label=corner)
        working = sweep["figures"]["within_1pct_v"]
        full.plot([working], [level_crossing(sweep["supply"], sweep["out"], working) * 1e3], "v", color=COLOURS[corner], markersize=8)
        full.axhline(sweep["figures"]["reference_mv"], color=COLOURS[corner], linestyle=":", linewidth=1.0)
        zoom.plot(sweep["supply"], (sweep["out"] * 1e3 - nominal) / nominal * 100.0, color=COLOURS[corner], label=corner)
    for axes in (full, zoom):
        axes.axvspan(*SUPPLY_ENDS, color="grey", alpha=0.15, label="1.08 to 1.32 V")
    full.plot([], [], color="black", linestyle=":", linewidth=1.0, label="reference VT0")
    full.plot([], [], "v", color="black", label="within 1 % from here")
    full.set_xlabel("Supply (V)")
    full.set_ylabel("out (mV)")
    full.set_title("Output against a slow supply sweep")
    full.legend(fontsize=9, loc="lower right")
    for limit in (-100 * BAND, 100 * BAND):
        zoom.axhline(limit, color="black", linestyle="--", linewidth=1.0)
    zoom.set_xlim(1.0, SUPPLY_ENDS[1])
    zoom.set_ylim(-2.5 * 100 * BAND, 2.5 * 100 * BAND)
    zoom.set_xlabel("Supply (V)")
    zoom.set_ylabel("out against its 1.2 V value (%)")
    zoom.set_title("Within ±1 % (dashed)")
    save(plt, figure, path)


def plot_psrr(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.semilogx(sweeps[corner]["frequency"], sweeps[corner]["gain_db"], color=COLOURS[corner], label=corner)
    for frequency, (limit, words) in PSRR_LIMITS.items():
        axes.plot([frequency / 2, frequency * 2], [limit, limit], color="black", linewidth=2.0)
        axes.annotate(words, (frequency, limit), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("out / vdd (dB)")
    axes.set_title("Supply rejection at out, 2 pF load")
    axes.legend(fontsize=9, loc="upper left")
    save(plt, figure, path)


def plot_startup(waves, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, len(RAMPS), figsize=SIZE, sharey=True)
    for axes, ramp in zip(panels, RAMPS):
        supply_axes = axes.twinx()
        # Show each ramp over a window that holds it and the settling after it
        stop = max(max(waves[(corner, ramp)]["figures"]["startup_us"] * 1e-6 for corner in CORNERS), ramp) * 1.5
        for corner in CORNERS:
            wave = waves[(corner, ramp)]
            shown = wave["time"] <= stop
            axes.plot(wave["time"][shown] * 1e3, wave["out"][shown] * 1e3, color=COLOURS[corner], label=f"{corner} out")
            supply_axes.plot(wave["time"][shown] * 1e3, wave["supply"][shown], color=COLOURS[corner], linestyle="--",
                             linewidth=0.9, label=f"{corner} vdd")
            axes.plot([wave["figures"]["startup_us"] * 1e-3], [wave["figures"]["final_mv"]], "o", color=COLOURS[corner],
                      markersize=6, markeredgecolor="black", zorder=5)
        supply_axes.set_ylim(0.0, 1.6)
        if ramp != RAMPS[-1]:
            supply_axes.set_yticklabels([])
        else:
            supply_axes.set_ylabel("vdd, dashed (V)")
        supply_axes.grid(False)
        axes.set_xlim(0.0, stop * 1e3)
        axes.set_title(f"{ramp * 1e6:g} us ramp" if ramp < 1e-3 else f"{ramp * 1e3:g} ms ramp")
        axes.set_xlabel("Time (ms)")
    panels[0].plot([], [], "o", color="grey", markeredgecolor="black", label="within 1 %")
    panels[0].set_ylabel("out, solid (mV)")
    panels[0].legend(fontsize=8, loc="lower right")
    save(plt, figure, path)


def plot_mismatch(values, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    mean = values.mean()
    sigma = values.std(ddof=1)
    axes.hist(values, bins=20, color="tab:green", alpha=0.7, edgecolor="black", linewidth=0.5, label=f"{len(values)} samples")

    # Normal density with the same mean and sigma, scaled to the counts
    edges = np.linspace(values.min() - sigma, values.max() + sigma, 200)
    width = (values.max() - values.min()) / 20
    density = len(values) * width / (sigma * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((edges - mean) / sigma) ** 2)
    axes.plot(edges, density, color="black", linewidth=1.0, label="normal, same mean and sigma")
    axes.axvline(mean, color="black", linestyle="--", linewidth=1.0, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="grey", linestyle=":", linewidth=1.2, label=f"±1 sigma ({sigma:.2f} mV)" if side > 0 else None)
    axes.set_xlabel("out (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Mismatch at tt, 27 °C, 1.2 V: sigma/mean {sigma / mean:.2%} (limit {MISMATCH_LIMIT:.1%})")
    axes.legend(fontsize=9, loc="upper left")
    save(plt, figure, path)


# Commands

def report(errors, sweeps, psrr, waves, noise, impedance, mismatch):
    worst = max(((corner, vdd, temp, value) for corner in CORNERS for vdd, points in errors[corner].items()
                 for temp, value in points), key=lambda point: abs(point[3]))
    say(f"largest error {worst[3]:+.3f} % at {worst[0]}, {worst[2]:g} C, {worst[1]:g} V")
    for corner in CORNERS:
        found = sweeps[corner]["figures"]
        say(f"{corner}: out {found['out_1v08_mv']:.2f} mV at 1.08 V, {found['out_1v2_mv']:.2f} mV at 1.2 V, "
            f"{found['out_1v32_mv']:.2f} mV at 1.32 V, within 1 % of its 1.2 V value from {found['within_1pct_v']:.3f} V")
    for corner in CORNERS:
        found = psrr[corner]["figures"]
        say(f"{corner}: supply rejection {found['at_1khz_db']:.1f} dB at 1 kHz, {found['at_100khz_db']:.1f} dB at 100 kHz, "
            f"worst {found['worst_db']:.1f} dB at {found['worst_frequency_hz']:.3g} Hz")
    for corner in CORNERS:
        times = ", ".join(f"{waves[(corner, ramp)]['figures']['startup_us']:.4g} us after a {ramp * 1e6:g} us ramp" for ramp in RAMPS)
        say(f"{corner}: out within 1 % of its final value {times}")
    for corner in CORNERS:
        found = waves[(corner, RAMPS[0])]["figures"]
        say(f"{corner}: out rises {found['overshoot_mv']:.3g} mV above its final value after a {RAMPS[0] * 1e6:g} us ramp")
    for corner in CORNERS:
        found = noise[corner]
        say(f"{corner}: estimated output noise {found['estimated_density_1khz_nv']:.4g} nV/sqrt(Hz) at 1 kHz, "
            f"{found['estimated_rms_uv']:.4g} uV rms from {found['band_low_hz']:g} Hz to {found['band_high_hz']:g} Hz "
            f"(kT/C of 2 pF {found['ktc_uv']:.3g} uV)")
    for corner in CORNERS:
        found = impedance[corner]
        say(f"{corner}: output impedance {found['zout_low_kohm']:.4g} kohm at {found['low_frequency_hz']:g} Hz, "
            f"{found['zout_1khz_kohm']:.4g} kohm at 1 kHz, {found['zout_100khz_kohm']:.4g} kohm at 100 kHz")
    say(f"mismatch: {len(mismatch)} samples, mean {mismatch.mean():.3f} mV, sigma/mean {mismatch.std(ddof=1) / mismatch.mean():.3%}")


def plot(args):
    out = Path(args.out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no such folder")
    runs = Path(args.runs)

    # Read everything before the first plot is drawn
    say(f"reading the error rows from {args.values}")
    errors, netlist = read_errors(args.values)
    say(f"reading the datasheet runs under {runs}")
    sweeps = read_supply_sweeps(runs / "supply_sweep")
    psrr = read_psrr_sweeps(runs / "psrr_sweep")
    waves = read_startup_waves(runs / "startup_wave")
    noise = read_noise_runs(runs / "noise")
    impedance = read_impedance_runs(runs / "output_impedance")
    say(f"reading the mismatch record {args.mismatch}")
    mismatch = read_mismatch(args.mismatch)

    plot_error(errors, netlist, out / "datasheet_error.png")
    plot_supply(sweeps, out / "datasheet_supply.png")
    plot_psrr(psrr, out / "datasheet_psrr.png")
    plot_startup(waves, out / "datasheet_startup.png")
    plot_mismatch(mismatch, out / "datasheet_mismatch.png")
    report(errors, sweeps, psrr, waves, noise, impedance, mismatch)
    return 0


def post(args):
    if args.dir is None or args.temp is None:
        say("run folder and temperature are needed (SIGNOFF_DIR, SIGNOFF_TEMP)")
        return 2
    try:
        found = run_figures(args.bench, args.dir, float(args.temp))
    except (FigureError, DatasheetError) as error:
        print(f"datasheet_plots: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots, or print the figures of one datasheet run.")
    commands = parser.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("plot", help="draw every plot from the runs and records")
    drawing.add_argument("--values", default="build/signoff/lacvt_top/spec/values.csv", help="spec/values.csv with the error rows")
    drawing.add_argument("--runs", default="build/datasheet", help="folder with the --out folder of each datasheet bench")
    drawing.add_argument("--mismatch", default="runs/mismatch_200.txt", help="mismatch record with one line for each sample")
    drawing.add_argument("--out", default="doc", help="folder for the PNG files")

    figuring = commands.add_parser("figures", help="print the figures of one run, as a bench's post")
    figuring.add_argument("bench", choices=["supply_sweep", "psrr_sweep", "startup_wave", "noise", "output_impedance"])
    figuring.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    figuring.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="temperature in C")

    args = parser.parse_args(argv)
    if args.command == "figures":
        return post(args)
    try:
        return plot(args)
    except (DatasheetError, FigureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
