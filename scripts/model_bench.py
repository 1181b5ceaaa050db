#!/usr/bin/env python3
# Verilog-A model against the transistors

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import reconnect  # noqa: E402
from datasheet_plots import DatasheetError, number, supply_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_DEVICE = ROOT / "benches" / "reference_device.spice"
TOP_LEVEL = ROOT / "spice" / "lacvt.spice"
MODEL = ROOT / "model" / "lacvt.va"

TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
NOMINAL_TEMP = 27.0
NOMINAL_SUPPLY = 1.2
SUPPLY_ENDS = (1.08, 1.32)
SUPPLIES = (1.08, 1.2, 1.32)

# Transient plateaus in ms: the start-up ramp ends at 10 us, every later
# supply step takes 0.4 ms, and each value is the mean of the last 0.5 ms.
CORE_STEPS = ((0.0, 1.2), (6.0, 1.2), (6.4, 1.08), (8.0, 1.08), (8.4, 1.32), (10.0, 1.32))
CIRCUIT_STEPS = ((0.0, 1.08), (6.0, 1.08), (6.4, 1.32), (9.0, 1.32))
WINDOW_MS = 0.5

# The whole monitor draws about 1.8 uA at typical, the buffer about 0.4 uA
LIVE_CURRENT = figures.LIVE_CURRENT
BUFFER_LIVE_CURRENT = 0.2e-6

# Kit MIM capacitor of 2 pF
LOAD_CAP = "cap_cmim w=36.5u l=36.5u m=1"

# Output stage from an ac run of the buffer with out driven: gm at 10 Hz, the
# mirror pole from the mirror node's lag at 100 kHz, and the cap on out at
# 10 MHz, where the ADC's charge arrives
STAGE_FREQUENCIES = {"gm": 10.0, "tau": 100.0e3, "cout": 10.0e6}

# ADC reconnect: switched at 1 ms, long after the 10 us start-up ramp has settled
SWITCH_TIME = 1.0e-3
RECONNECT_END = 1.02e-3

# Slow supply sweep of the datasheet as steps in ms: 0.3 V held for 1 ms, then
# 30 mV/ms to 1.35 V from the second step to the third
SWEEP = ((0.0, 0.3), (1.0, 0.3), (36.0, 1.35), (37.0, 1.35))
LEAK_WINDOW_MS = (0.5, 1.0)
LOW_SUPPLY = 0.6

# The model's start edge, as in model/lacvt.va
EDGE_WIDTH = 10e-3
EDGE_LEVEL = 0.98

TITLE = "* lacvt model bench, {}\n"

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+.\w]+)")
SCALES = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class ModelError(Exception):
    pass


# Parameter extraction

def temperature_law(temps, vt0s, tnom=NOMINAL_TEMP):
    """Fit VT0(T) = vt0_nom + kt (T - tnom) + kt2 (T - tnom)^2 to the reference device."""
    temps = np.asarray(temps, dtype=float)
    vt0s = np.asarray(vt0s, dtype=float)
    if temps.shape != vt0s.shape or temps.ndim != 1:
        raise ModelError("temperatures and VT0 values must be one list each, of equal length")
    if len(np.unique(temps)) < 3:
        raise ModelError(f"{len(np.unique(temps))} distinct temperatures are too few for a quadratic law")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vt0s))):
        raise ModelError("a temperature or VT0 value is not finite")
    kt2, kt, vt0_nom = np.polyfit(temps - tnom, vt0s, 2)
    return {"vt0_nom": float(vt0_nom), "kt": float(kt), "kt2": float(kt2)}


def circuit_terms(reference, core, offset, nominal=NOMINAL_SUPPLY):
    """e, S and Vos from the core output and the buffer offset, both keyed by supply."""
    if not reference > 0:
        raise ModelError(f"reference VT0 {reference} V is not positive")
    for name, table in (("core output", core), ("buffer offset", offset)):
        missing = [supply for supply in (*SUPPLY_ENDS, nominal) if supply not in table]
        if missing:
            raise ModelError(f"the {name} lacks the supply {', '.join(f'{value:g} V' for value in missing)}")

    low, high = SUPPLY_ENDS
    out = {supply: core[supply] + offset[supply] for supply in (low, high)}
    return {
        "e": core[nominal] / reference - 1.0,
        "s": (out[high] - out[low]) / (high - low),
        "vos": offset[nominal],
    }


def start_share(supply, vstart, width=EDGE_WIDTH):
    """The model's on factor: EDGE_LEVEL at vstart, one above it and zero well below."""
    return 0.5 * (1.0 + math.tanh((supply - vstart) / width + math.atanh(EDGE_LEVEL)))


def model_output(params, temp_c, supply, tnom=NOMINAL_TEMP, nominal=NOMINAL_SUPPLY):
    """The model's equation, for checking the compiled model against its parameters."""
    offset = temp_c - tnom
    vt0 = params["vt0_nom"] + params["kt"] * offset + params["kt2"] * offset**2
    settled = vt0 * (1.0 + params["e"]) + params["s"] * (supply - nominal) + params["vos"]
    return start_share(supply, params["vstart"], params.get("vedge", EDGE_WIDTH)) * settled


def nearest(frequency, wanted):
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1.0) > 0.01:
        raise ModelError(f"the ac run has no point at {wanted:g} Hz (nearest {frequency[index]:g} Hz)")
    return index


def stage_terms(frequency, admittance, common, mirror, points=STAGE_FREQUENCIES):
    """gm, mirror pole tau and the cap on out from the follower's admittance at out.

    common and mirror are the common-source and mirror node voltages over out.
    The five-transistor follower gives Y = gm (1 - k) + gm k / (1 + j w tau) + j w cout,
    with k = common / out, about one half.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance, common, mirror = (np.asarray(values, dtype=complex) for values in (admittance, common, mirror))
    if not (frequency.shape == admittance.shape == common.shape == mirror.shape) or frequency.ndim != 1:
        raise ModelError("the ac run's columns differ in length")
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise ModelError("the ac run's frequencies do not rise monotonically")
    if not np.all(np.isfinite(admittance)) or not np.all(np.isfinite(common)) or not np.all(np.isfinite(mirror)):
        raise ModelError("the ac run holds a value that is not finite")

    low, middle, high = (nearest(frequency, points[name]) for name in ("gm", "tau", "cout"))
    gm = admittance[low].real
    if not gm > 0:
        raise ModelError(f"the follower's output conductance {gm:g} S is not positive")

    # Mirror pole from the lag of the mirror node behind the common source
    omega = 2.0 * math.pi * frequency[middle]
    lag = -np.angle(mirror[middle] / common[middle])
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"the mirror node lags the common source by {math.degrees(lag):.1f} deg")
    tau = math.tan(lag) / omega

    # Cap on out from what the pair and mirror leave of the admittance
    omega = 2.0 * math.pi * frequency[high]
    share = common[high]
    pair = gm * (1.0 - share) + gm * share / (1.0 + 1j * omega * tau)
    cout = (admittance[high] - pair).imag / omega
    if not cout > 0:
        raise ModelError(f"the cap on out comes out at {cout * 1e15:.1f} fF")
    return {"gm": float(gm), "tau": float(tau), "cout": float(cout)}


def relative_pct(model, transistors, what):
    if not transistors > 0:
        raise ModelError(f"the transistors' {what} {transistors:g} is not positive")
    return (model - transistors) / transistors * 100.0


def errors_pct(model, transistors):
    """Model error in % of the transistors' output at every point they share."""
    if set(model) != set(transistors):
        raise ModelError(f"the model has points {sorted(model)} and the transistors {sorted(transistors)}")
    if not model:
        raise ModelError("no point to compare")
    errors = {}
    for point, out in transistors.items():
        if not out > 0:
            raise ModelError(f"transistor output {out} V at {point} is not positive")
        errors[point] = (model[point] - out) / out * 100.0
    return errors


def worst(errors):
    """The point of largest magnitude; equal magnitudes go to the first point in order."""
    if not errors:
        raise ModelError("no error to judge")
    point = max(sorted(errors), key=lambda key: abs(errors[key]))
    return point, errors[point]


# Decks

def run_deck(folder, name, text):
    # Give each deck its own folder, because several run at once
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model_bench: running {name}", flush=True)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{deck}: ngspice exited with {status}, see {log}")
    for marker in ("Error:", "error:", "failed!", "Fatal", "aborted"):
        if marker in text:
            raise ModelError(f"{deck}: ngspice reported '{marker}', see {log}")
    return log


def values_of(log, *names):
    try:
        return figures.need(figures.read_values(log), *names)
    except figures.FigureError as error:
        raise ModelError(str(error)) from None


def header(setup, title, temp_c):
    return (TITLE.format(title) + f".include {setup['header']}\n" + f".include {setup['netlist']}\n"
            + f".temp {temp_c:g}\n")


def pwl(steps):
    points = [(0.0, 0.0), (0.01, steps[0][1])] + [(time, level) for time, level in steps[1:]]
    return " ".join(f"{time:g}m {level:g}" for time, level in points)


def plateau_levels(steps):
    return {index: steps[index][1] for index in range(1, len(steps)) if steps[index - 1][1] == steps[index][1]}


def plateau_measures(steps, signals):
    lines = []
    for index in plateau_levels(steps):
        end = steps[index][0]
        for name, signal in signals.items():
            lines.append(f"meas tran raw_{name}_{index} avg {signal} from={end - WINDOW_MS:g}m to={end:g}m")
    return "\n".join(lines)


def top_under_test(steps):
    return f"""
.include {TOP_LEVEL}
vsup source 0 dc 0 pwl({pwl(steps)})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 {LOAD_CAP}
"""


def reference_vt0(setup, temp_c):
    log = run_deck(setup["dir"], f"reference_{temp_c:g}c", header(setup, f"reference device at {temp_c:g} C", temp_c) + f"""
.include {REFERENCE_DEVICE}
.control
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
""")
    try:
        return figures.reference_vt0(log.parent, figures.read_values(log), temp_c)
    except figures.FigureError as error:
        raise ModelError(f"reference at {temp_c:g} C: {error}") from None


def core_block(setup):
    # Load the core with its next stage, because the buffer's gate leakage on
    # vbp (about 0.3 nA at 27 C) moves vt0 by about 0.4 mV through the core loop.
    signals = {"vt0": "v(vt0)", "vbp": "v(vbp)", "supply": "v(vdd)", "current": "i(vsup)"}
    end = CORE_STEPS[-1][0]
    log = run_deck(setup["dir"], "core", header(setup, "vt0_core at 27 C, loaded by vt0_buffer", NOMINAL_TEMP) + f"""
vsup source 0 dc 0 pwl({pwl(CORE_STEPS)})
rsup source vdd 10
x1 vdd 0 vt0 vbp vbp vt0_core
x2 vdd 0 vbp vt0 out out vt0_buffer
xload out 0 {LOAD_CAP}
.control
save v(vt0) v(vdd) v(vbp) i(vsup)
tran 1u {end:g}m 0 1u uic
{plateau_measures(CORE_STEPS, signals)}
.endc
.end
""")
    levels = plateau_levels(CORE_STEPS)
    core = {}
    for index, supply in levels.items():
        vt0, vbp, voltage, current = values_of(log, *(f"raw_{name}_{index}" for name in signals))
        if abs(current) < LIVE_CURRENT:
            raise ModelError(f"the monitor draws {abs(current) * 1e6:.3f} uA at {supply:g} V, so its bias is not live")
        core[supply] = {"vt0": vt0, "vsg": voltage - vbp, "current": abs(current)}
    return core


def buffer_block(setup, supply, vt0, vsg):
    name = "buffer_" + f"{supply:.2f}".replace(".", "v")
    log = run_deck(setup["dir"], name, header(setup, f"vt0_buffer at 27 C and {supply:g} V", NOMINAL_TEMP) + f"""
vsup vdd 0 dc {supply:.9g}
vbias vdd vbp dc {vsg:.9g}
vinp inp 0 dc {vt0:.9g}
x2 vdd 0 vbp inp out out vt0_buffer
xload out 0 {LOAD_CAP}
.control
op
let raw_out = v(out)
let raw_inp = v(inp)
let raw_supply_current = i(vsup)
print raw_out raw_inp raw_supply_current
.endc
.end
""")
    out, inp, current = values_of(log, "raw_out", "raw_inp", "raw_supply_current")
    if abs(current) < BUFFER_LIVE_CURRENT:
        raise ModelError(f"the buffer draws {abs(current) * 1e6:.3f} uA at {supply:g} V, so its bias is not live")
    return {"offset": out - inp, "out": out}


def output_stage(setup, vt0, vsg, out):
    # Drive out, which is also the follower's inverting input, at its own level
    low, high = min(STAGE_FREQUENCIES.values()), max(STAGE_FREQUENCIES.values())
    log = run_deck(setup["dir"], "stage", header(setup, "vt0_buffer output stage at 27 C", NOMINAL_TEMP) + f"""
vsup vdd 0 dc {NOMINAL_SUPPLY:g}
vbias vdd vbp dc {vsg:.9g}
vinp inp 0 dc {vt0:.9g}
x2 vdd 0 vbp inp out out vt0_buffer
vout out 0 dc {out:.9g} ac 1
.control
op
let raw_tail = i(vsup)
print raw_tail
ac dec 10 {low:g} {high:g}
let admittance = -i(vout)
wrdata stage.txt admittance v(x2.cs) v(x2.mir)
.endc
.end
""")
    (tail,) = values_of(log, "raw_tail")
    if abs(tail) < BUFFER_LIVE_CURRENT:
        raise ModelError(f"the buffer draws {abs(tail) * 1e6:.3f} uA with out held, so its bias is not live")
    try:
        rows = figures.read_table(log.parent / "stage.txt", 9)
    except figures.FigureError as error:
        raise ModelError(str(error)) from None
    columns = [rows[:, index] + 1j * rows[:, index + 1] for index in (1, 4, 7)]
    return stage_terms(rows[:, 0], *columns) | {"itail": abs(tail)}


def circuit(setup, temp_c, reference):
    signals = {"out": "v(out)", "supply": "v(vdd)", "current": "i(vsup)"}
    end = CIRCUIT_STEPS[-1][0]
    name = f"circuit_{temp_c:g}c"
    log = run_deck(setup["dir"], name, header(setup, f"lacvt at {temp_c:g} C", temp_c) + top_under_test(CIRCUIT_STEPS) + f"""\
.control
save v(out) v(vdd) i(vsup)
tran 1u {end:g}m 0 1u uic
{plateau_measures(CIRCUIT_STEPS, signals)}
.endc
.end
""")
    outputs = {}
    for index, supply in plateau_levels(CIRCUIT_STEPS).items():
        out, voltage, current = values_of(log, *(f"raw_{name}_{index}" for name in signals))
        reason = figures.live(current, out, reference)
        if reason:
            raise ModelError(f"lacvt at {temp_c:g} C and {supply:g} V is not live: {reason}")
        outputs[supply] = out
    return outputs


def model_line(params, name="lacvt_fit"):
    return f".model {name} lacvt " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def behaviour(setup, temp_c, params):
    name = f"model_{temp_c:g}c"
    low, high = SUPPLY_ENDS
    log = run_deck(setup["dir"], name, header(setup, f"Verilog-A model at {temp_c:g} C", temp_c) + f"""
{model_line(params)}
vsup vdd 0 dc {low:g}
nmodel vdd 0 out lacvt_fit
xload out 0 {LOAD_CAP}
.control
op
let raw_low = v(out)
print raw_low
alter vsup dc={high:g}
op
let raw_high = v(out)
print raw_high
alter vsup dc={LOW_SUPPLY:g}
op
let raw_below_out = v(out)
let raw_below_current = i(vsup)
print raw_below_out raw_below_current
.endc
.end
""")
    out_low, out_high, below_out, below_current = values_of(log, "raw_low", "raw_high", "raw_below_out",
                                                            "raw_below_current")
    return {low: out_low, high: out_high}, {"out": below_out, "current": abs(below_current)}


def start_edge(setup, temp_c, reference):
    # Run the datasheet's slow sweep, whose first plateau gives the leakage
    start, stop = SWEEP[1][0], SWEEP[2][0]
    end = SWEEP[-1][0]
    log = run_deck(setup["dir"], "sweep", header(setup, f"lacvt in a slow supply sweep at {temp_c:g} C", temp_c)
                   + top_under_test(SWEEP) + f"""\
.control
save v(out) v(vdd) i(vsup)
tran 2u {end:g}m 0 2u uic
meas tran raw_leak avg i(vsup) from={LEAK_WINDOW_MS[0]:g}m to={LEAK_WINDOW_MS[1]:g}m
meas tran raw_out avg v(out) from={end - WINDOW_MS:g}m to={end:g}m
meas tran raw_supply_current avg i(vsup) from={end - WINDOW_MS:g}m to={end:g}m
wrdata sweep.txt v(vdd) v(out)
.endc
.end
""")
    leak, out, current = values_of(log, "raw_leak", "raw_out", "raw_supply_current")
    reason = figures.live(current, out, reference)
    if reason:
        raise ModelError(f"lacvt at the end of the supply sweep is not live: {reason}")
    try:
        rows = figures.read_table(log.parent / "sweep.txt", 4)
        window = (rows[:, 0] >= start * 1e-3) & (rows[:, 0] <= stop * 1e-3)
        found = supply_figures(rows[window, 1], rows[window, 3])
    except figures.FigureError as error:
        raise ModelError(f"supply sweep: {error}") from None
    return {"vstart": found["within_1pct_v"], "ileak": abs(leak)}


def reconnect_run(setup, name, device, model="", reference=None):
    # Switch a discharged 2 pF cap_cmim onto out, as in the ADC reconnect record
    edge = SWITCH_TIME
    log = run_deck(setup["dir"], name, header(setup, f"ADC reconnect, {name}", NOMINAL_TEMP) + f"""
.include {TOP_LEVEL}
{model}
vsup source 0 dc {NOMINAL_SUPPLY:g} pwl(0 0 10u {NOMINAL_SUPPLY:g})
rsup source vdd 10
{device}
xstay out 0 cap_cmim w=5.77u l=5.77u m=1
xwire out 0 cparasitic C=10f
xsample sample 0 {LOAD_CAP}
xconnect out connect_gate sample 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xreset sample reset_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vconnect connect_drive 0 pwl(0 0 {edge:.9g} 0 {edge + 2e-9:.9g} {NOMINAL_SUPPLY:g})
rconnect connect_drive connect_gate 1k
vreset reset_drive 0 pwl(0 0 10u {NOMINAL_SUPPLY:g} {edge - 20e-9:.9g} {NOMINAL_SUPPLY:g} {edge - 18e-9:.9g} 0)
rreset reset_drive reset_gate 1k
.control
save v(out) i(vsup)
tran 10n {RECONNECT_END:.9g} 0 1u uic
meas tran raw_out avg v(out) from={edge - 100e-6:.9g} to={edge:.9g}
meas tran raw_supply_current avg i(vsup) from={edge - 100e-6:.9g} to={edge:.9g}
wrdata reconnect.txt v(out)
.endc
.end
""")
    out, current = values_of(log, "raw_out", "raw_supply_current")
    if reference is not None:
        reason = figures.live(current, out, reference)
        if reason:
            raise ModelError(f"{name}: the bias is not live before the switch: {reason}")
    try:
        rows = figures.read_table(log.parent / "reconnect.txt", 2)
        recovery, dip, final = reconnect.recovery(rows[:, 0], rows[:, 1], edge)
    except figures.FigureError as error:
        raise ModelError(f"{name}: {error}") from None
    return {"recovery": recovery, "dip": dip, "final": final}


# The bench

def corner_temperature(text):
    if text is None:
        raise ModelError("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
    try:
        return number(text, "SIGNOFF_TEMP")
    except DatasheetError as error:
        raise ModelError(str(error)) from None


def compare(setup, jobs):
    # Reference VT0 and its law
    temps = sorted(set(TEMPERATURES) | {setup["temp"]})
    references = {temp_c: reference_vt0(setup, temp_c) for temp_c in temps}
    law = temperature_law(list(TEMPERATURES), [references[temp_c] for temp_c in TEMPERATURES])
    for temp_c, vt0 in references.items():
        print(f"model_bench: reference VT0 {vt0 * 1e3:.3f} mV at {temp_c:g} C", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Start the transistor runs, the longest first
        edge = pool.submit(start_edge, setup, setup["temp"], references[setup["temp"]])
        core = pool.submit(core_block, setup)
        circuits = {temp_c: pool.submit(circuit, setup, temp_c, references[temp_c]) for temp_c in TEMPERATURES}
        switched = pool.submit(reconnect_run, setup, "reconnect_transistors", "xdut vdd 0 out lacvt",
                               reference=references[NOMINAL_TEMP])

        # Fit the circuit terms and the output stage from the blocks at 27 C
        core = core.result()
        blocks = {supply: buffer_block(setup, supply, core[supply]["vt0"], core[supply]["vsg"]) for supply in SUPPLIES}
        nominal = core[NOMINAL_SUPPLY]
        stage = output_stage(setup, nominal["vt0"], nominal["vsg"], blocks[NOMINAL_SUPPLY]["out"])
        terms = circuit_terms(references[NOMINAL_TEMP], {supply: point["vt0"] for supply, point in core.items()},
                              {supply: block["offset"] for supply, block in blocks.items()})
        params = {**law, **terms, **stage, "idd": nominal["current"], **edge.result(), "vedge": EDGE_WIDTH}

        # Run the model at every point of the transistors
        model, transistors, below = {}, {}, {}
        for temp_c in TEMPERATURES:
            transistors |= {(temp_c, supply): out for supply, out in circuits[temp_c].result().items()}
            outputs, below[temp_c] = behaviour(setup, temp_c, params)
            model |= {(temp_c, supply): out for supply, out in outputs.items()}
        switched = {"transistors": switched.result(),
                    "model": reconnect_run(setup, "reconnect_model", "nmodel vdd 0 out lacvt_fit", model_line(params))}

    # Check the compiled model against its own equation
    for (temp_c, supply), out in model.items():
        expected = model_output(params, temp_c, supply)
        if abs(out - expected) > 1e-6:
            raise ModelError(f"the compiled model gives {out * 1e3:.4f} mV at {temp_c:g} C and {supply:g} V, "
                             f"its equation {expected * 1e3:.4f} mV")
    return {"params": params, "model": model, "transistors": transistors, "switched": switched,
            "below": below[NOMINAL_TEMP]}


def model_parameter(name, path=MODEL):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        match = PARAMETER.match(line)
        if not match or match.group(1) != name:
            continue
        number, scale = match.group(2), 1.0
        if number[-1] in SCALES:
            number, scale = number[:-1], SCALES[number[-1]]
        try:
            value = float(number) * scale
        except ValueError:
            raise ModelError(f"{path}: parameter {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: parameter {name} is not finite")
        return value
    raise ModelError(f"{path}: no real parameter {name}")


# Parameters of model/lacvt.va in its order, with their SI units
CARD = (("vt0_nom", "V"), ("kt", "V/K"), ("kt2", "V/K^2"), ("tnom", "C"), ("e", "fraction"), ("s", "V/V"),
        ("vos", "V"), ("vdd_nom", "V"), ("gm", "S"), ("itail", "A"), ("tau", "s"), ("cout", "F"), ("idd", "A"),
        ("vstart", "V"), ("vedge", "V"), ("ileak", "A"))


def card_values(params):
    return {"tnom": NOMINAL_TEMP, "vdd_nom": NOMINAL_SUPPLY, **params}


def card(params, corner):
    values = card_values(params)
    missing = [name for name, _ in CARD if name not in values]
    if missing:
        raise ModelError(f"the fit has no {', '.join(missing)}")
    lines = [f"* lacvt model card at {corner}, generated by scripts/model_bench.py, SI units",
             f".model lacvt_{corner} lacvt"]
    lines += [f"+ {name}={values[name]:.6g}" for name, _ in CARD]
    return "\n".join(lines) + "\n"


def report(result, corner):
    params, model, transistors = result["params"], result["model"], result["transistors"]
    errors = errors_pct(model, transistors)
    for (temp_c, supply), error in sorted(errors.items()):
        print(f"model_bench: {temp_c:g} C, {supply:g} V: transistors {transistors[(temp_c, supply)] * 1e3:.3f} mV, "
              f"model {model[(temp_c, supply)] * 1e3:.3f} mV, error {error:+.4f} %")
    (temp_c, supply), error = worst(errors)
    print(f"model_bench: largest error {error:+.4f} % at {temp_c:g} C and {supply:g} V", flush=True)

    # Compare the ADC reconnect
    switched = result["switched"]
    for name in ("transistors", "model"):
        run = switched[name]
        print(f"model_bench: reconnect, {name}: dip {run['dip'] * 1e3:.2f} mV, recovery to 1 % "
              f"{run['recovery'] * 1e6:.3f} us, final {run['final'] * 1e3:.2f} mV", flush=True)
    dip_error = relative_pct(switched["model"]["dip"], switched["transistors"]["dip"], "dip")
    recovery_error = relative_pct(switched["model"]["recovery"], switched["transistors"]["recovery"], "recovery")

    # Print every fitted value beside the model file's default
    values = card_values(params)
    for name, unit in CARD:
        print(f"model_bench: {name} = {values[name]:.6g} {unit} (default {model_parameter(name):.6g})")

    below = result["below"]
    lines = {
        "error_pct": abs(error),
        "worst_temp_c": temp_c,
        "worst_vdd": supply,
        "reconnect_dip_error_pct": abs(dip_error),
        "reconnect_recovery_error_pct": abs(recovery_error),
        "reconnect_dip_mv": switched["transistors"]["dip"] * 1e3,
        "model_reconnect_dip_mv": switched["model"]["dip"] * 1e3,
        "reconnect_recovery_us": switched["transistors"]["recovery"] * 1e6,
        "model_reconnect_recovery_us": switched["model"]["recovery"] * 1e6,
        "below_start_out_mv": below["out"] * 1e3,
        "below_start_current_na": below["current"] * 1e9,
        "vt0_nom_mv": params["vt0_nom"] * 1e3,
        "kt_uv_per_k": params["kt"] * 1e6,
        "kt2_nv_per_k2": params["kt2"] * 1e9,
        "e_pct": params["e"] * 100.0,
        "s_mv_per_v": params["s"] * 1e3,
        "vos_mv": params["vos"] * 1e3,
        "gm_us": params["gm"] * 1e6,
        "itail_na": params["itail"] * 1e9,
        "tau_ns": params["tau"] * 1e9,
        "cout_ff": params["cout"] * 1e15,
        "idd_ua": params["idd"] * 1e6,
        "vstart_v": params["vstart"],
        "ileak_na": params["ileak"] * 1e9,
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return card(params, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model at 27 C and compare it with the transistors.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist of the blocks")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="corner temperature in C "
                        "(default $SIGNOFF_TEMP), for the start edge")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist and args.corner):
        print("model_bench: run folder, header, netlist and corner are needed (SIGNOFF_DIR, SIGNOFF_HEADER, "
              "SIGNOFF_NETLIST, SIGNOFF_CORNER)", file=sys.stderr)
        return 2

    setup = {"dir": Path(args.dir).resolve(), "header": Path(args.header).resolve(),
             "netlist": Path(args.netlist).resolve()}
    try:
        if args.jobs < 1:
            raise ModelError(f"--jobs {args.jobs} is not a count of runs")
        setup["temp"] = corner_temperature(args.temp)
        for name in ("header", "netlist"):
            if not setup[name].is_file():
                raise ModelError(f"{setup[name]}: no such file")
        result = compare(setup, args.jobs)
        text = report(result, args.corner)
    except ModelError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    # Write the corner's card beside the runs
    path = setup["dir"] / "card.lib"
    path.write_text(text)
    print(f"model_bench: card written to {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
