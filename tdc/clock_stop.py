"""Whole loop through a stopped clock: the pump and vctrl while it is stopped, and the loop after restart."""

import os
import sys

import numpy as np

from tdc import lock_start
from tdc.measure import LOCK_TOLERANCE, PERIOD, MeasureError, crossings
from tdc.waves import WaveformError, read_wrdata

DATA = "stop.txt"
LOG = "run.log"
NAMES = (
    "v(vdd)", "v(clk)", "v(vctrl)", "v(vbn)", "v(preset)", "v(locked)", "v(valid)", "v(dir)", "v(tick)",
    "v(pulse)", "v(strobe_stop_rep)",
    "v(a0)", "v(a16)", "v(a32)", "v(b0)", "v(b16)", "v(b32)",
)

# A gap of at least this many periods between clock rises is the stop
STOPPED_PERIODS = 5
# Drift is read from this long after the last pump pulse of the stop. The pump's switched
# source nodes go on discharging into vctrl for several ns after a pulse closes, and vbn
# follows vctrl through the bias lag (at most 4 ns).
SETTLE = 10e-9
# the clock's own edges stay clear of the stop's ends by this much
EDGE_GUARD = 0.2e-9
# decisions just before the stop that give the lock point it left
BEFORE = 10


class ClockStopError(MeasureError):
    pass


def void_lines(path):
    """Lines of an ngspice log that void the run: simulator errors and the Icarus shim's time reversals."""
    try:
        with open(path, encoding="utf-8", errors="replace") as file:
            lines = file.read().splitlines()
    except FileNotFoundError:
        raise ClockStopError(f"{path}: no such file") from None
    return [line for line in lines if line.lstrip().startswith("Error") or "time reversal" in line]


def stop_and_restart(time, clock, threshold, period=PERIOD):
    """The last clock rise before the longest gap and the first after it."""
    rises = crossings(time, clock, threshold, "rise")
    if rises.size < 2:
        raise ClockStopError("the clock has fewer than two rising edges")
    gaps = np.diff(rises)
    widest = int(np.argmax(gaps))
    if gaps[widest] < STOPPED_PERIODS * period:
        raise ClockStopError(f"the clock never stopped (longest gap {gaps[widest] * 1e9:.2f} ns)")
    stop, restart = float(rises[widest]), float(rises[widest + 1])
    inside = (time > stop + EDGE_GUARD) & (time < restart - period / 2 - EDGE_GUARD)
    if not np.all(clock[inside] > threshold):
        raise ClockStopError("the clock did not stay high while it was stopped")
    return stop, restart


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def inside(edges, low, high):
    return edges[(edges > low) & (edges < high)]


def high_time(time, values, threshold, low, high):
    """How long values stay above threshold between low and high."""
    grid = np.concatenate([[low], time[(time > low) & (time < high)], [high]])
    middle = np.interp((grid[1:] + grid[:-1]) / 2, time, values)
    return float(np.sum(np.diff(grid)[middle > threshold]))


def stray_pulses(pulses, strobes, period=PERIOD):
    """Pump pulses that no strobe opened: each strobe opens the first pulse within a period after it."""
    unused = sorted(strobes)
    stray = 0
    for pulse in sorted(pulses):
        opener = [strobe for strobe in unused if pulse - period < strobe < pulse]
        if opener:
            unused.remove(opener[0])
        else:
            stray += 1
    return stray


def recovery(found, restart, relocked, period=PERIOD, tolerance=LOCK_TOLERANCE):
    """Decisions and clock cycles from restart until 32 (t1 - t2) stays within tolerance of T
    and locked is high again at relocked, with 32 (t1 - t2) of every decision after restart.

    Decisions and cycles are nan when the last decision is still outside or relocked is None.
    """
    after = [decision for decision in found if decision.start >= restart]
    if not after:
        raise ClockStopError("no complete decision after restart")
    difference = np.array([decision.difference for decision in after])
    outside = np.flatnonzero(np.abs(difference - period) > tolerance * period)
    if relocked is None or outside.size and outside[-1] == len(after) - 1:
        return float("nan"), float("nan"), difference
    settled = after[outside[-1] + 1].start if outside.size else restart
    moment = max(settled, relocked)
    decisions = sum(decision.start < moment for decision in after)
    return decisions, (moment - restart) / period, difference


def figures(waves, period=PERIOD):
    time = waves.time
    threshold = float(np.median(waves["v(vdd)"])) / 2
    stop, restart = stop_and_restart(time, waves["v(clk)"], threshold, period)
    if level_at(time, waves["v(locked)"], stop) < threshold:
        raise ClockStopError(f"locked was low when the clock stopped at {stop * 1e9:.2f} ns")

    # Pump while stopped
    opened = inside(crossings(time, waves["v(pulse)"], threshold, "rise"), stop, restart)
    closed = inside(crossings(time, waves["v(pulse)"], threshold, "fall"), stop, restart)
    pump_high = level_at(time, waves["v(pulse)"], restart) > threshold
    quiet = float(closed[-1]) if closed.size else stop
    all_strobes = crossings(time, waves["v(strobe_stop_rep)"], threshold, "rise")
    strobes = inside(all_strobes, stop, restart)
    strobe_held = level_at(time, waves["v(strobe_stop_rep)"], restart - EDGE_GUARD) > threshold

    control = waves["v(vctrl)"]
    bias = waves["v(vbn)"]
    settled = quiet + SETTLE
    if settled >= restart:
        raise ClockStopError("the stop ends before vctrl and vbn could settle after the last pump pulse")

    # Loop after restart
    locked_falls = crossings(time, waves["v(locked)"], threshold, "fall")
    locked_rises = crossings(time, waves["v(locked)"], threshold, "rise")
    preset_rises = crossings(time, waves["v(preset)"], threshold, "rise")
    locked_at_end = bool(waves["v(locked)"][-1] > threshold)
    dropped = locked_falls[locked_falls > restart]
    if not locked_at_end:
        relocked = None
    else:
        relocked = float(locked_rises[-1]) if dropped.size else restart

    found = lock_start.replica_decisions(waves, period)
    before = np.array([decision.difference for decision in found if decision.start < stop])
    if before.size < BEFORE:
        raise ClockStopError(f"only {before.size} decisions before the stop, {BEFORE} needed")
    decisions, cycles, after = recovery(found, restart, relocked, period)
    valid_rises = crossings(time, waves["v(valid)"], threshold, "rise")

    return {
        "stop_ns": stop * 1e9,
        "restart_ns": restart * 1e9,
        "stopped_ns": (restart - stop) * 1e9,
        "stop_strobes": strobes.size,
        "strobe_held_high": int(strobe_held),
        "stop_pulses": opened.size,
        "stray_pulses": stray_pulses(opened, all_strobes, period),
        "pump_open_ns": high_time(time, waves["v(pulse)"], threshold, stop, restart) * 1e9,
        "pump_open_at_restart": int(pump_high),
        "last_pulse_closed_ns": (quiet - stop) * 1e9,
        "vctrl_pumped_mv": (level_at(time, control, settled) - level_at(time, control, stop)) * 1e3,
        "vctrl_tail_mv": (level_at(time, control, settled) - level_at(time, control, quiet)) * 1e3,
        "vctrl_drift_mv": (level_at(time, control, restart) - level_at(time, control, settled)) * 1e3,
        "vbn_drift_mv": (level_at(time, bias, restart) - level_at(time, bias, settled)) * 1e3,
        "drift_ns": (restart - settled) * 1e9,
        "valid_in_stop": inside(valid_rises, stop, restart).size,
        "locked_fell_in_stop": inside(locked_falls, stop, restart).size,
        "locked_fell_after_restart": dropped.size,
        "preset_after_restart": inside(preset_rises, restart, np.inf).size,
        "d_before_t": float(np.mean(before[-BEFORE:])) / period,
        "d_first_after_t": float(after[0]) / period,
        "error_after_restart_pct": float(np.max(np.abs(after - period))) / period * 100,
        "decisions_after_restart": after.size,
        "recovery_decisions": float(decisions),
        "recovery_cycles": cycles,
        "locked_at_end": int(locked_at_end),
    }


def healthy(values):
    """The stop cost nothing: only the decisions in flight pumped, each once, no code was
    delivered, the pump was closed at restart and the loop ended locked at T."""
    return (values["stray_pulses"] == 0 and not values["pump_open_at_restart"]
            and values["valid_in_stop"] == 0 and values["locked_at_end"] == 1
            and np.isfinite(values["recovery_cycles"]))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m tdc.clock_stop RUN_DIR", file=sys.stderr)
        return 2
    folder = arguments[0]
    try:
        void = void_lines(os.path.join(folder, LOG))
        if void:
            raise ClockStopError(f"the run is void: {void[0].strip()} ({len(void)} such lines)")
        values = figures(read_wrdata(os.path.join(folder, DATA), NAMES))
    except (WaveformError, MeasureError) as error:
        print(f"error: {error}")
        print("clock_stop: no figures reported")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0 if healthy(values) else 1


if __name__ == "__main__":
    sys.exit(main())
