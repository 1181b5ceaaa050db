#!/usr/bin/env python3
# Verilog-A model against the transistors

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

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


def model_output(params, temp_c, supply, tnom=NOMINAL_TEMP, nominal=NOMINAL_SUPPLY):
    """The model's equation, for checking the compiled model against its parameters."""
    offset = temp_c - tnom
    vt0 = params["vt0_nom"] + params["kt"] * offset + params["kt2"] * offset**2
    return vt0 * (1.0 + params["e"]) + params["s"] * (supply - nominal) + params["vos"]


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
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model_bench: running {deck.name}", flush=True)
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


def reference_vt0(setup, temp_c):
    # Sweep each temperature in its own folder, where the benches' reader expects reference.txt
    folder = setup["dir"] / f"reference_{temp_c:g}c"
    log = run_deck(folder, "reference", header(setup, f"reference device at {temp_c:g} C", temp_c) + f"""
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
        return figures.reference_vt0(folder, figures.read_values(log), temp_c)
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
    return out - inp


def circuit(setup, temp_c, reference):
    signals = {"out": "v(out)", "supply": "v(vdd)", "current": "i(vsup)"}
    end = CIRCUIT_STEPS[-1][0]
    name = f"circuit_{temp_c:g}c"
    log = run_deck(setup["dir"], name, header(setup, f"lacvt at {temp_c:g} C", temp_c) + f"""
.include {TOP_LEVEL}
vsup source 0 dc 0 pwl({pwl(CIRCUIT_STEPS)})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 {LOAD_CAP}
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


def behaviour(setup, temp_c, params):
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    name = f"model_{temp_c:g}c"
    low, high = SUPPLY_ENDS
    log = run_deck(setup["dir"], name, header(setup, f"Verilog-A model at {temp_c:g} C", temp_c) + f"""
.model lacvt_fit lacvt {values}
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
.endc
.end
""")
    out_low, out_high = values_of(log, "raw_low", "raw_high")
    return {low: out_low, high: out_high}


# The bench

def compare(setup):
    # Reference VT0 and its law
    references = {temp_c: reference_vt0(setup, temp_c) for temp_c in TEMPERATURES}
    law = temperature_law(list(references), list(references.values()))
    for temp_c, vt0 in references.items():
        print(f"model_bench: reference VT0 {vt0 * 1e3:.3f} mV at {temp_c:g} C", flush=True)

    # Circuit terms from the blocks at 27 C
    core = core_block(setup)
    offsets = {supply: buffer_block(setup, supply, core[supply]["vt0"], core[supply]["vsg"]) for supply in SUPPLIES}
    terms = circuit_terms(references[NOMINAL_TEMP], {supply: point["vt0"] for supply, point in core.items()}, offsets)
    params = {**law, **terms, "idd": core[NOMINAL_SUPPLY]["current"]}

    # Model and transistors at every point
    model, transistors = {}, {}
    for temp_c in TEMPERATURES:
        for supply, out in circuit(setup, temp_c, references[temp_c]).items():
            transistors[(temp_c, supply)] = out
        for supply, out in behaviour(setup, temp_c, params).items():
            model[(temp_c, supply)] = out

    # The compiled model must give its own equation
    for (temp_c, supply), out in model.items():
        expected = model_output(params, temp_c, supply)
        if abs(out - expected) > 1e-6:
            raise ModelError(f"the compiled model gives {out * 1e3:.4f} mV at {temp_c:g} C and {supply:g} V, "
                             f"its equation {expected * 1e3:.4f} mV")
    return params, model, transistors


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


def report(params, model, transistors):
    tau = model_parameter("tau")
    print(f"model_bench: model time constant {tau * 1e6:.4g} us, from {MODEL.name}", flush=True)
    errors = errors_pct(model, transistors)
    for (temp_c, supply), error in sorted(errors.items()):
        print(f"model_bench: {temp_c:g} C, {supply:g} V: transistors {transistors[(temp_c, supply)] * 1e3:.3f} mV, "
              f"model {model[(temp_c, supply)] * 1e3:.3f} mV, error {error:+.4f} %")
    (temp_c, supply), error = worst(errors)
    print(f"model_bench: largest error {error:+.4f} % at {temp_c:g} C and {supply:g} V", flush=True)

    lines = {
        "error_pct": abs(error),
        "worst_temp_c": temp_c,
        "worst_vdd": supply,
        "vt0_nom_mv": params["vt0_nom"] * 1e3,
        "kt_uv_per_k": params["kt"] * 1e6,
        "kt2_nv_per_k2": params["kt2"] * 1e9,
        "e_pct": params["e"] * 100.0,
        "s_mv_per_v": params["s"] * 1e3,
        "vos_mv": params["vos"] * 1e3,
        "idd_ua": params["idd"] * 1e6,
        "tau_us": tau * 1e6,
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model at 27 C and compare it with the transistors.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist of the blocks")
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("model_bench: run folder, header and netlist are needed (SIGNOFF_DIR, SIGNOFF_HEADER, "
              "SIGNOFF_NETLIST)", file=sys.stderr)
        return 2

    setup = {"dir": Path(args.dir).resolve(), "header": Path(args.header).resolve(),
             "netlist": Path(args.netlist).resolve()}
    try:
        for name in ("header", "netlist"):
            if not setup[name].is_file():
                raise ModelError(f"{setup[name]}: no such file")
        params, model, transistors = compare(setup)
        report(params, model, transistors)
    except ModelError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
