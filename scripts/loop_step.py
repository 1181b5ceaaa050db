#!/usr/bin/env python3
# Ringing of the local loops after a supply step

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

SIGNALS = ["vt0", "out", "nd2", "nd4", "vg2", "vbp", "ncl2"]
FLOOR = 0.1


def ringing(time, signal, step_time):
    """Count the swings about the final value after the step that exceed FLOOR of the largest one."""
    after = time > step_time
    if np.count_nonzero(after) < 20:
        raise figures.FigureError(f"only {np.count_nonzero(after)} points after the step")
    t, v = time[after], signal[after]
    final = np.mean(v[t > t[0] + 0.9 * (t[-1] - t[0])])
    deviation = v - final
    peak = np.max(np.abs(deviation))
    if not peak > 0:
        raise figures.FigureError("the signal does not move after the step")

    # Keep only swings larger than the floor, then count their sign changes
    large = np.abs(deviation) > FLOOR * peak
    signs = np.sign(deviation[large])
    swings = int(np.count_nonzero(signs[1:] != signs[:-1]))
    return swings, peak


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the swings of each node after the supply step.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.dir is None:
        print("loop_step: run folder is needed (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        values = figures.read_values(folder / "run.log")
        out, current, step_time = figures.need(values, "raw_out", "raw_supply_current", "raw_step_time")
        if abs(current) < figures.LIVE_CURRENT:
            raise figures.FigureError(f"supply current {abs(current) * 1e6:.3f} uA, the bias is not live")
        table = figures.read_table(folder / "step.txt", 2 * len(SIGNALS))
        time = table[:, 0]
        for index, name in enumerate(SIGNALS):
            swings, peak = ringing(time, table[:, 2 * index + 1], step_time)
            print(f"{name}_swings = {swings}")
            print(f"{name}_peak_mv = {peak * 1e3:.6g}")
    except figures.FigureError as error:
        print(f"loop_step: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
