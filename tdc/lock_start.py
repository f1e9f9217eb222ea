"""Whole loop started from a held vctrl: d of every replica decision, each paired with its own launch, and where it ends."""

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


def quiet_from(time, waves, names, threshold, powered):
    """The moment from which the edges of a chain are paired.

    With the supply off at the start the chains are empty. The starved chain then holds
    nodes at mid-rail until its bias comes up and they fall together, so where its probes
    are low together after power-up, pairing starts there instead.
    """
    low = np.all([waves[name] < threshold for name in names], axis=0)
    if not low[0]:
        raise dir_sweep.SweepError(f"{', '.join(names)} do not start low, so their edges cannot be paired")
    later = low & (time >= powered)
    return float(time[np.argmax(later)]) if np.any(later) else float(time[0])


def halves_offset(launches, middle, end, tries=4):
    """How many start launches the chain swallowed ahead of stage 16, and of the line end.

    The starved chain loses its first pulses while the bias comes up, so counting edges
    from power-up pairs them with the wrong launch, by whole launches. Both halves of the
    chain have the same delay once the bias has settled, so the pairing that makes them
    agree is the right one. Returns (ahead of stage 16, between stage 16 and the end).
    """
    best = None
    for first in range(tries):
        for second in range(tries):
            count = min(launches.size - first - second, middle.size - second, end.size)
            if count < 2:
                continue
            lead = middle[second:second + count] - launches[first + second:first + second + count]
            tail = end[:count] - middle[second:second + count]
            if np.any(lead <= 0) or np.any(tail <= 0):
                continue
            mismatch = float(np.median(np.abs(lead - tail)))
            if best is None or mismatch < best[0]:
                best = (mismatch, first, second)
    if best is None:
        raise dir_sweep.SweepError("no pairing of the start chain edges gives positive delays")
    return best[1], best[2]


def replica_decisions(waves, period=PERIOD):
    """Every complete decision of the replica line, each paired with its own launch."""
    time = waves.time
    supply = float(np.median(waves["v(vdd)"]))
    threshold = supply / 2
    powered = float(time[np.argmax(waves["v(vdd)"] > 0.95 * supply)])
    edges = []
    for chain in ("a", "b"):
        names = [f"v({chain}{stage})" for stage in (0, 16, 32)]
        quiet = quiet_from(time, waves, names, threshold, powered)
        for name in names:
            rises = crossings(time, waves[name], threshold, "rise", dir_sweep.GLITCH)
            edges.append(rises[rises > quiet])
    first, second = halves_offset(*edges[:3])
    edges[0] = edges[0][first + second:]
    edges[1] = edges[1][second:]
    found, _ = dir_sweep.decisions(*edges, [False] * 6, period, waves.stop)
    return found


def figures(waves, period=PERIOD, window=WINDOW):
    time = waves.time
    threshold = float(np.median(waves["v(vdd)"])) / 2
    found = replica_decisions(waves, period)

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
