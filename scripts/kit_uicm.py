#!/usr/bin/env python3
# Kit n and ISQ at the core gate voltages

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit_table  # noqa: E402

SweepError = gmid.SweepError

CORNERS = [("tt", 0.0), ("tt", 27.0), ("tt", 85.0), ("ss", 0.0), ("ss", 27.0), ("ss", 85.0),
           ("ff", 0.0), ("ff", 27.0), ("ff", 85.0)]
CELL2_LEVEL = 0.3
CORE_LEVELS = (3.0, 0.45, 0.3, 0.0295)
SOURCE_STEPS = (-2e-3, -1e-3, 0.0, 1e-3, 2e-3)
GATE_SPAN = 6e-3
GATE_STEP = 0.25e-3
MIN_GATE_POINTS = 9
GATES = ("plateau", "cell1", "cell2")

REFERENCE_DECK = """* sg13_lv_nmos gm/ID sweep, W = {width:g}, L = {length:g} in {series} units, ng = {fingers}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vdrain drain 0 {drain:.9g}
vgate gate 0 0
{device}
.option reltol=1e-6
.control
dc vgate -0.2 1.0 1e-3
wrdata {output} i(vdrain)
.endc
.end
"""

STEP_DECK = """* sg13_lv_nmos source steps at fixed gate, W = {width:g}, L = {length:g} in {series} units, ng = {fingers}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vsource source 0 0
vdrain drain source {vds:.9g}
vgate gate 0 0
{device}
.option reltol=1e-8 abstol=1e-15
.control
set numdgt=15
{sweeps}.endc
.end
"""


@dataclass
class Slopes:
    gate: float
    current: float
    slope_factor: float
    source_ratio: float


@dataclass
class Point:
    gate: float
    current: float
    slope_factor: float
    forward: float
    reverse: float
    isq: float


@dataclass
class Corner:
    process: str
    temp: float
    reference: gmid.Extraction
    plateau: Slopes
    cell1: Point
    cell2: Point

    @property
    def source_scale(self):
        return 1.0 / self.plateau.source_ratio

    @property
    def n_shift_pct(self):
        return (self.cell1.slope_factor / self.plateau.slope_factor - 1.0) * 100.0

    @property
    def isq_shift_pct(self):
        return (self.cell2.isq / self.cell1.isq - 1.0) * 100.0

    @property
    def per_percent_mv(self):
        return mv_per_percent(self.reference.slope_factor, self.reference.phi_t, self.reference.vds)

    @property
    def n_part_mv(self):
        return self.n_shift_pct * self.per_percent_mv

    @property
    def reference_mv(self):
        return reference_error_mv(self.reference, self.plateau, self.cell1)

    @property
    def core_mv(self):
        return core_error_mv(self.reference.slope_factor, self.reference.phi_t, self.cell2.isq / self.cell1.isq)

    @property
    def total_mv(self):
        return self.reference_mv + self.core_mv


def check_steps(steps):
    voltages = sorted(steps)
    if len(voltages) < 3:
        raise SweepError(f"{len(voltages)} source steps given, at least 3 needed")
    if 0.0 not in steps:
        raise SweepError("no sweep with the source at 0 V")
    if voltages[0] >= 0.0 or voltages[-1] <= 0.0:
        raise SweepError("the source steps must lie on both sides of 0 V")


def spline(gate, current, source):
    where = f"sweep at VS = {source * 1e3:g} mV"
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.ndim != 1 or len(gate) < MIN_GATE_POINTS:
        raise SweepError(f"{where} has fewer than {MIN_GATE_POINTS} points")
    if not np.all(np.isfinite(current)) or not np.all(current > 0):
        raise SweepError(f"{where} holds a drain current that is not positive")
    order = np.argsort(gate)
    gate, current = gate[order], current[order]
    if not np.all(np.diff(gate) > 0):
        raise SweepError(f"{where} repeats a gate voltage")
    log_current = np.log(current)
    if not np.all(np.diff(log_current) > 0):
        raise SweepError(f"{where}: the drain current does not rise with the gate voltage")
    return CubicSpline(gate, log_current)


def source_slopes(center, steps, phi_t):
    check_steps(steps)
    curves = {source: spline(*sweep, source) for source, sweep in steps.items()}
    sources = np.array(sorted(curves))

    # Check the gate span
    for source in sources:
        if not curves[source].x[0] <= center <= curves[source].x[-1]:
            raise SweepError(f"VG = {center:.4f} V lies outside the sweep at VS = {source * 1e3:g} mV")

    # Find the gate voltage that restores the current at each source step
    target = float(curves[0.0](center))
    restoring = []
    for source in sources:
        curve = curves[source]
        low, high = curve.x[0], curve.x[-1]
        if not curve(low) < target < curve(high):
            raise SweepError(f"the sweep at VS = {source * 1e3:g} mV does not reach the current at VS = 0, "
                             "so the gate span is too short for the source step")
        restoring.append(brentq(lambda gate: float(curve(gate)) - target, low, high, xtol=1e-13))

    # Take both slopes at VS = 0 from quadratic fits
    slope_factor = float(np.polyfit(sources, restoring, 2)[1])
    log_at_center = [float(curves[source](center)) for source in sources]
    source_ratio = -phi_t * float(np.polyfit(sources, log_at_center, 2)[1])
    if not slope_factor > 0 or not source_ratio > 0:
        raise SweepError(f"at VG = {center:.4f} V the current rises with the source voltage "
                         f"(dVG/dVS = {slope_factor:.4f}, phi_t gms/ID = {source_ratio:.4f})")
    return Slopes(center, math.exp(target), slope_factor, source_ratio)


def forward_level(ratio, vds, phi_t):
    # Solve phi_t gms/ID = 2 / (sqrt(1 + if) + sqrt(1 + ir)), with ir tied to if by VDS
    def excess(log_level):
        forward = math.exp(log_level)
        reverse = gmid.reverse_level(vds, phi_t, forward)
        return 2.0 / (math.sqrt(1.0 + forward) + math.sqrt(1.0 + reverse)) - ratio

    if not 0.0 < ratio < 1.0:
        raise SweepError(f"phi_t gms/ID = {ratio:.4f} lies outside (0, 1), so no forward level fits")
    forward = math.exp(brentq(excess, -25.0, 25.0, xtol=1e-13))
    return forward, gmid.reverse_level(vds, phi_t, forward)


def cell_point(slopes, plateau, vds, phi_t, width, length):
    # Scale the thermal voltage by the plateau's own source slope, because PSP gives
    # gms/ID below 1/phi_t in weak inversion and the levels would come out too high
    if not 0.8 < plateau.source_ratio < 1.02:
        raise SweepError(f"phi_t gms/ID = {plateau.source_ratio:.4f} on the gm/ID plateau, "
                         "which is not a weak-inversion value")
    phi_device = phi_t / plateau.source_ratio
    forward, reverse = forward_level(slopes.source_ratio / plateau.source_ratio, vds, phi_device)
    isq = slopes.current / (forward - reverse) * length / width
    return Point(slopes.gate, slopes.current, slopes.slope_factor, forward, reverse, isq)


def mv_per_percent(slope_factor, phi_t, vds=None):
    # Crossing shift per 1 % of n
    vds = phi_t / 2.0 if vds is None else vds
    reverse = gmid.reverse_level(vds, phi_t)
    root_f, root_r = math.sqrt(1.0 + gmid.THRESHOLD_LEVEL), math.sqrt(1.0 + reverse)
    log_slope = ((root_f - 1.0) / root_f + (root_r - 1.0) / root_r) / (root_f + root_r)
    return slope_factor * phi_t * 0.01 / log_slope * 1e3


def reference_error_mv(reference, plateau, cell1):
    # Find where the reference's gm/ID target falls on a UICM device with the measured n and
    # source slope. The output sits at VP = 0, where if = 3.
    phi_device = reference.phi_t / plateau.source_ratio
    target = gmid.crossing_ratio(reference.vds, reference.phi_t) * cell1.slope_factor / plateau.slope_factor

    def excess(pinch):
        forward = gmid.uicm_level(pinch)
        reverse = gmid.uicm_level(pinch - reference.vds / phi_device)
        return 2.0 / (math.sqrt(1.0 + forward) + math.sqrt(1.0 + reverse)) - target

    if not 0.0 < target < 1.0:
        raise SweepError(f"gm/ID target {target:.4f} of the plateau lies outside (0, 1)")
    pinch = brentq(excess, -30.0, 30.0, xtol=1e-12)
    return -cell1.slope_factor * phi_device * pinch * 1e3


def core_error_mv(slope_factor, phi_t, isq_ratio, levels=CORE_LEVELS):
    # Cell 2's levels scale with 1/ISQ against cell 1's, and the loop moves M1's level to match
    if not isq_ratio > 0:
        raise SweepError(f"ISQ ratio {isq_ratio} must be positive")
    half = [(math.sqrt(1.0 + level) + 1.0) / 2.0 for level in levels]
    loop_slope = half[0] - half[1] - half[2] + half[3]
    return -slope_factor * phi_t * half[0] * (half[2] - half[3]) / loop_slope * math.log(isq_ratio) * 1e3


def read_steps(folder, name, sources=SOURCE_STEPS):
    return {source: gmid.read_sweep(Path(folder) / f"{name}_{index}.txt") for index, source in enumerate(sources)}


def measure(folder, tag, reference, centers, vds, width, length):
    slopes = {name: source_slopes(centers[name], read_steps(folder, f"{name}_{tag}"), reference.phi_t)
              for name in GATES}
    plateau = slopes["plateau"]
    cells = {name: cell_point(slopes[name], plateau, vds, reference.phi_t, width, length)
             for name in ("cell1", "cell2")}
    return plateau, cells["cell1"], cells["cell2"]


def run_deck(folder, deck, text, outputs):
    path = folder / deck
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=900)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice timed out on {path}") from None
    missing = [name for name in outputs if not (folder / name).is_file()]
    if done.returncode != 0 or missing:
        raise SweepError(f"ngspice failed on {path}: {(done.stdout + done.stderr)[-600:]}")


def step_sweeps(name, center, sources=SOURCE_STEPS):
    lines = []
    for index, source in enumerate(sources):
        lines.append(f"alter vsource dc={source:.9g}")
        lines.append(f"dc vgate {center - GATE_SPAN:.9g} {center + GATE_SPAN:.9g} {GATE_STEP:.9g}")
        lines.append(f"wrdata {name}_{index}.txt -i(vdrain)")
    return "".join(line + "\n" for line in lines)


def device_chain(drain, source, width, length, fingers, series):
    """Units of one gate in series from drain to source, as M1's stack is drawn."""
    nodes = [drain, *[f"unit{index}" for index in range(1, series)], source]
    return "\n".join(f"xdut{index} {nodes[index]} gate {nodes[index + 1]} 0 sg13_lv_nmos w={width:g} l={length:g} "
                     f"ng={fingers} m=1" for index in range(series))


def measure_corner(folder, process, temp_c, width, length, fingers, vds, log, series=1):
    tag = f"{process}_{temp_c:g}"
    phi_t = gmid.thermal_voltage(temp_c)
    total = width * fingers
    vds = phi_t / 2.0 if vds is None else vds
    stack_length = length * series

    # Extract the gm/ID reference
    log(f"{tag}: gm/ID sweep at VDS = phi_t/2")
    sweep = f"reference_{tag}.txt"
    run_deck(folder, f"reference_{tag}.sp", REFERENCE_DECK.format(
        width=total, length=length, series=series, fingers=fingers, process=process, temp=temp_c,
        drain=phi_t / 2.0, output=sweep, device=device_chain("drain", "0", total, length, fingers, series)), [sweep])
    gate, current = gmid.read_sweep(folder / sweep)
    reference = gmid.extract(gate, current, temp_c, width=total, length=stack_length)

    # Step the source on the plateau and at both cell gate voltages
    centers = {"plateau": reference.peak_vg, "cell1": reference.vt0,
               "cell2": reference.vt0 + reference.slope_factor * phi_t * float(gmid.uicm_f(CELL2_LEVEL))}
    log(f"{tag}: VT0 {reference.vt0 * 1e3:.1f} mV, n {reference.slope_factor:.4f}; source steps at VG = "
        + ", ".join(f"{centers[name] * 1e3:.1f}" for name in GATES) + " mV")
    sweeps = "".join(step_sweeps(f"{name}_{tag}", centers[name]) for name in GATES)
    outputs = [f"{name}_{tag}_{index}.txt" for name in GATES for index in range(len(SOURCE_STEPS))]
    run_deck(folder, f"steps_{tag}.sp", STEP_DECK.format(
        width=total, length=length, series=series, fingers=fingers, process=process, temp=temp_c, vds=vds,
        sweeps=sweeps, device=device_chain("drain", "source", total, length, fingers, series)), outputs)
    corner = Corner(process, temp_c, reference, *measure(folder, tag, reference, centers, vds, total, stack_length))
    log(f"{tag}: n {corner.plateau.slope_factor:.4f}, {corner.cell1.slope_factor:.4f}, "
        f"{corner.cell2.slope_factor:.4f}; ISQ {corner.cell1.isq * 1e9:.1f} and {corner.cell2.isq * 1e9:.1f} nA; "
        f"{corner.total_mv:+.2f} mV")
    return corner


def list_table(caption, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def table(corners, command, width, length, fingers, vds, series=1):
    drain = "phi_t/2" if vds is None else f"{vds * 1e3:g} mV"
    device = "One sg13_lv_nmos" if series == 1 else f"A stack of {series} sg13_lv_nmos units in series, each"
    lines = [f"Generated by ``{command}``. {device} with {fingers} finger{'s' if fingers > 1 else ''} "
             f"of W = {width * 1e6:g} um and L = {length * 1e6:g} um, source steps of 1 and 2 mV at VDS = {drain}.", ""]

    rows = [["Corner", "VT0 (mV)", "n from gm/ID", "ISQ from gm/ID (nA)", "n on the plateau",
             "phi_t gms/ID on the plateau"]]
    for corner in corners:
        reference = corner.reference
        rows.append([f"{corner.process} {corner.temp:g} C", f"{reference.vt0 * 1e3:.1f}",
                     f"{reference.slope_factor:.4f}", f"{reference.isq * 1e9:.1f}",
                     f"{corner.plateau.slope_factor:.4f}", f"{corner.plateau.source_ratio:.4f}"])
    lines += list_table("Weak inversion, at the gm/ID peak:", rows)

    rows = [["Corner", "n, cell 1", "ISQ, cell 1 (nA)", "if, cell 1", "VG, cell 2 (mV)", "n, cell 2",
             "ISQ, cell 2 (nA)", "if, cell 2"]]
    for corner in corners:
        cell1, cell2 = corner.cell1, corner.cell2
        rows.append([f"{corner.process} {corner.temp:g} C", f"{cell1.slope_factor:.4f}", f"{cell1.isq * 1e9:.1f}",
                     f"{cell1.forward:.3f}", f"{cell2.gate * 1e3:.1f}", f"{cell2.slope_factor:.4f}",
                     f"{cell2.isq * 1e9:.1f}", f"{cell2.forward:.3f}"])
    lines += list_table("At the cell gate voltages (cell 1 at VT0):", rows)

    rows = [["Corner", "n at cell 1 over the plateau (%)", "Reference per % of n (mV)", "From n (mV)",
             "From the source slope (mV)", "ISQ at cell 2 over cell 1 (%)", "From ISQ (mV)",
             "Output minus reference (mV)"]]
    for corner in corners:
        rows.append([f"{corner.process} {corner.temp:g} C", f"{corner.n_shift_pct:+.2f}",
                     f"{corner.per_percent_mv:.2f}", f"{corner.n_part_mv:+.2f}",
                     f"{corner.reference_mv - corner.n_part_mv:+.2f}", f"{corner.isq_shift_pct:+.2f}",
                     f"{corner.core_mv:+.2f}", f"{corner.total_mv:+.2f}"])
    lines += list_table("Error that the differences cause:", rows)
    return "\n".join(lines)


def parse_corner(text):
    process, _, temp = text.partition(":")
    if process not in ("tt", "ss", "ff") or not temp:
        raise argparse.ArgumentTypeError(f"corner {text!r} is not PROCESS:TEMP with PROCESS tt, ss or ff")
    try:
        return process, float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"corner {text!r} has no numeric temperature") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Measure n and ISQ of one sg13_lv NMOS at the core cells' gate "
                                                 "voltages against the values of the gm/ID reference.")
    parser.add_argument("--width", type=float, default=12e-6, help="width of one finger in m")
    parser.add_argument("--length", type=float, default=10e-6, help="gate length of one unit in m")
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--series", type=int, default=1, help="units in series, one gate")
    parser.add_argument("--vds", type=float, help="drain-source voltage of the source steps in V (default phi_t/2)")
    parser.add_argument("--corner", type=parse_corner, action="append",
                        help="PROCESS:TEMP, repeatable (default tt, ss and ff at 0, 27 and 85 C)")
    parser.add_argument("--out", default="build/kit_uicm", help="scratch folder, emptied first")
    parser.add_argument("--record", help="write the table to this file instead of stdout")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    def log(text):
        print(f"kit_uicm: {text}", file=sys.stderr, flush=True)

    try:
        if not (args.width > 0 and args.length > 0 and args.fingers >= 1 and args.series >= 1):
            raise SweepError("width and length must be positive, and fingers and units in series at least 1")
        if args.vds is not None and not args.vds > 0:
            raise SweepError(f"drain-source voltage {args.vds} V must be positive")
        folder = Path(args.out).resolve()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        try:
            kit_table.spiceinit(folder)
        except OSError as error:
            raise SweepError(f"cannot copy the kit's .spiceinit: {error}") from None

        log(f"{len(corners)} corners, {args.jobs} ngspice runs at a time, scratch in {args.out}")
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            results = list(pool.map(lambda corner: measure_corner(
                folder, *corner, args.width, args.length, args.fingers, args.vds, log, args.series), corners))
    except SweepError as error:
        print(f"kit_uicm: error: {error}", file=sys.stderr)
        return 1

    text = table(results, " ".join(["scripts/kit_uicm.py", *argv]), args.width, args.length, args.fingers, args.vds,
                 args.series)
    if args.record:
        Path(args.record).write_text(text)
        log(f"wrote {args.record}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
