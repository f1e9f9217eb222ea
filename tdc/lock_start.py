"""Whole loop started near 3T: d of every replica decision, each paired with its own launch, and where it ends."""

import os
import sys

import numpy as np

from tdc import dir_sweep
from tdc.measure import LOCK_TOLERANCE, PERIOD, MeasureError, crossings
from tdc.waves import WaveformError, read_wrdata

DATA = "lock.txt"
# The run stops when locked rises, so the lock point is taken over the decisions just before it
WINDOW = 10
NAMES = ("v(vdd)", "v(vctrl)", "v(preset)", "v(locked)", "v(a0)", "v(a16)", "v(a32)", "v(b0)", "v(b16)", "v(b32)")


def figures(waves, period=PERIOD, window=WINDOW):
    time = waves.time
    threshold = float(np.median(waves["v(vdd)"])) / 2
    nodes = ("v(a0)", "v(a16)", "v(a32)", "v(b0)", "v(b16)", "v(b32)")
    found = dir_sweep.decisions(*(crossings(time, waves[name], threshold, "rise", dir_sweep.GLITCH) for name in nodes),
                                [bool(waves[name][0] > threshold) for name in nodes], period)

    released = crossings(time, waves["v(preset)"], threshold, "fall")
    if released.size == 0:
        raise dir_sweep.SweepError("the sequencer never released the loop")
    release = float(released[-1])
    after = [decision for decision in found if decision.start > release]
    if len(after) < window:
        raise dir_sweep.SweepError(f"only {len(after)} decisions after release, {window} needed")
    difference = np.array([decision.difference for decision in after]) / period

    locked = crossings(time, waves["v(locked)"], threshold, "rise")
    high_at_end = bool(waves["v(locked)"][-1] > threshold)
    return {
        "release_ns": release * 1e9,
        "d_release_t": float(difference[0]),
        "d_peak_t": float(np.max(difference)),
        "d_final_t": float(np.mean(difference[-window:])),
        "lock_error_pct": float(np.max(np.abs(difference[-window:] - 1)) * 100),
        "locked_at_end": int(high_at_end),
        "locked_ns": float(locked[-1] * 1e9) if high_at_end and locked.size else float("nan"),
        "locked_at_t": int(high_at_end and np.max(np.abs(difference[-window:] - 1)) <= LOCK_TOLERANCE),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m tdc.lock_start RUN_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(read_wrdata(os.path.join(arguments[0], DATA), NAMES))
    except (WaveformError, MeasureError) as error:
        print(f"error: {error}")
        print("lock_start: no figures reported")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0 if values["locked_at_t"] else 1


if __name__ == "__main__":
    sys.exit(main())
