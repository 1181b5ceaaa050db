#!/usr/bin/env python3
# ADC reconnect recovery

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

BAND = 0.01

# The last tenth of the record after the edge gives the final value.
FINAL_SHARE = 0.1


def recovery(time, out, edge, band=BAND):
    """Return the recovery time, the initial dip and the final value of out."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.shape != out.shape or time.ndim != 1:
        raise FigureError("time and output differ in shape")
    if not np.all(np.diff(time) > 0):
        raise FigureError("the record's time does not rise monotonically")

    # Split the record at the switch edge
    before = np.nonzero(time < edge)[0]
    after = np.nonzero(time >= edge)[0]
    if len(before) == 0:
        raise FigureError(f"the record starts at {time[0]:g} s, after the switch edge at {edge:g} s")
    if len(after) < 10:
        raise FigureError(f"the record holds {len(after)} points after the switch edge at {edge:g} s")

    # Take the final value and check that the output has settled to it
    final_start = time[-1] - FINAL_SHARE * (time[-1] - edge)
    final = out[time >= final_start].mean()
    if not final > 0:
        raise FigureError(f"the final output {final * 1e3:.3f} mV is not positive")
    limit = band * final
    deviation = np.abs(out[after] - final)
    if np.any(deviation[time[after] >= final_start] > limit):
        raise FigureError(f"out does not stay within {band:.0%} of its final value by the end of the record")

    # Find the last sample outside the band and interpolate its exit
    exit_time = figures.band_exit(time[after], deviation, limit)
    if exit_time is None:
        raise FigureError(f"out never leaves the {band:.0%} band after the edge, so no load was switched on")

    dip = out[before[-1]] - out[after].min()
    return exit_time - edge, dip, final


def measure(folder, temp_c):
    folder = Path(folder)
    values = figures.read_values(folder / "run.log")
    reference = figures.reference_vt0(folder, values, temp_c)
    print(f"reconnect: {folder}, reference {reference * 1e3:.2f} mV", flush=True)

    # Refuse a run whose monitor never started
    out, current, edge = figures.need(values, "raw_out", "raw_supply_current", "raw_switch_time")
    reason = figures.live(current, out, reference)
    if reason:
        raise FigureError(f"the bias is not live before the switch: {reason}")

    table = figures.read_table(folder / "reconnect.txt", 2)
    recovery_time, dip, final = recovery(table[:, 0], table[:, 1], edge)
    return {
        "recovery_us": recovery_time * 1e6,
        "dip_mv": dip * 1e3,
        "final_mv": final * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the recovery of out after the ADC capacitor is switched on.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="temperature in C")
    args = parser.parse_args(argv)
    if args.dir is None or args.temp is None:
        print("reconnect: run folder and temperature are needed (SIGNOFF_DIR, SIGNOFF_TEMP)", file=sys.stderr)
        return 2

    try:
        found = measure(args.dir, float(args.temp))
    except FigureError as error:
        print(f"reconnect: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
