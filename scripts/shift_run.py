#!/usr/bin/env python3
# Output shift for a VT step on one core device

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

NETLISTS = Path("build/netlist")
FIGURE = re.compile(r"\boutput_mv=([-+0-9.eE]+)")


def shifted_netlist(text, device, shift):
    # Feed the gate of the device, or of every unit of its stack, through a source that raises its VT by shift
    pattern = re.compile(rf"^(X{re.escape(device)}(?:_\d+)?) (\S+) (\S+) (.*)$", re.M | re.I)
    found = list(pattern.finditer(text))
    matches = [match for match in found if match.group(1).lower() == f"x{device.lower()}"] or found
    if not matches:
        raise SystemExit(f"shift_run: no instance X{device} or stack of it in the core netlist")
    for match in reversed(matches):
        name, drain, gate, rest = match.groups()
        node = f"{gate}_shifted_{name[1:].lower()}"
        replacement = f"{name} {drain} {node} {rest}\nvshift_{name[1:].lower()} {node} {gate} dc {-shift:g}"
        text = text[: match.start()] + replacement + text[match.end():]
    return text


def write_shifted(folder, device, shift, cell="vt0_core"):
    # Copy every netlist into a fresh folder, with the device shifted in its own cell
    shutil.rmtree(folder, ignore_errors=True)
    netlists = Path(folder) / "netlist"
    netlists.mkdir(parents=True)
    for path in NETLISTS.glob("*.spice"):
        text = path.read_text()
        if path.stem == cell:
            text = shifted_netlist(text, device, shift)
        (netlists / path.name).write_text(text)
    return netlists


def output_mv(netlists, out, corner):
    # The records configuration simulates the schematic netlists, which the shift edits
    command = ["signoff", "sim", "runs/records.toml", "vt0", "--corner", corner, "--samples", "0",
               "--at", "temp=27", "--at", "vdd=1.2", "--at", "ramp=10u", "-D", f"netlists={netlists}", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    found = FIGURE.findall(done.stdout)
    if len(found) != 1:
        raise SystemExit(f"shift_run: {' '.join(command)} gave no single output_mv:\n{done.stdout[-2000:]}")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the vt0 bench with one core device's VT raised.")
    parser.add_argument("--device", default="M2", help="instance name without the X")
    parser.add_argument("--shift", type=float, default=1e-3, help="VT step in V")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    folder = Path("build/runs") / f"shift_{args.device.lower()}"
    netlists = write_shifted(folder, args.device, args.shift)

    print(f"shift_run: vt0 bench at {args.corner}, 27 C, 1.2 V, nominal", file=sys.stderr, flush=True)
    nominal = output_mv(NETLISTS, folder / "nominal", args.corner)
    print(f"shift_run: the same with VT of {args.device} raised by {args.shift * 1e3:g} mV", file=sys.stderr, flush=True)
    shifted = output_mv(netlists, folder / "shifted", args.corner)

    print(f"nominal_mv = {nominal:.4f}")
    print(f"shifted_mv = {shifted:.4f}")
    print(f"factor_mv_per_mv = {(shifted - nominal) / (args.shift * 1e3):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
