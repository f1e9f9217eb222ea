"""Phase detector direction against 32(t1 - t2) of the replica, from a tdc_dir_sweep run."""

import dataclasses
import os
import sys

import numpy as np

from tdc.measure import PERIOD, MeasureError, crossings
from tdc.waves import WaveformError, read_wrdata

DATA = "sweep.txt"
NAMES = (
    "v(vdd)", "v(vctrl)", "v(a0)", "v(a21)", "v(a32)", "v(b0)", "v(b21)", "v(b32)",
    "v(q_end)", "v(qb_end)", "v(q_mid)", "v(qb_mid)", "v(strobe_stop)", "v(strobe_mid)",
    "v(dir)", "v(dirb)", "v(pulse)",
)

# Inside this band around T either reading is right: the launch skew and the arbiter
# offset move the decision by a few ps.
TIE = 10e-12

# The middle capture reads stage MID_STAGE, which sees MID_STAGE / 32 of d, so it turns to
# stop first at HANDOVER T.
MID_STAGE = 21
HANDOVER = 32 / MID_STAGE

# A decision whose edges flew while vctrl moved sees one d at the middle stage and another at
# the end. It is judged only when the two agree within this share of T and lie on the same
# side of HANDOVER T, where the middle read changes.
STEADY = 0.3

# Bands of d / T that need a judged decision: below T and T to 2T always, 2T to 4T when the
# sweep reaches past 2T. Past JUDGED T the detector may read either way.
BANDS = ((None, 1.0), (1.0, 2.0), (2.0, 4.0))
ALWAYS = 2
JUDGED = 4.0

# vctrl within TOP_V of vdd is the top of the control range and below FLOOR_V the floor. A
# decision counts at the floor when it is launched at least SETTLE after vctrl got there, which
# allows for the bias lag (at most one decision).
TOP_V = 0.005
FLOOR_V = 0.005
SETTLE = 2 * 2e-9
FLOOR_POINTS = 2
GLITCH = 50e-12


class SweepError(MeasureError):
    pass


@dataclasses.dataclass(frozen=True)
class Decision:
    start: float
    difference: float
    mid_difference: float
    stop_end: float
    stop_mid: float


def paired_delays(launches, arrivals, first_high_in, first_high_out, period=PERIOD, end=None):
    """Delay of each rising launch edge to its own rising edge at the chain end.

    A chain never lets an edge overtake another, so with the same level at both ends
    when the run starts, the k-th rising edge out belongs to the k-th rising edge in.
    Launches whose edge has not arrived by the end of the run get nan. A jump of more than a
    period in the delay means that the chain lost a pulse on the way, which makes every later
    pairing wrong and raises SweepError. Edges still missing a period past the last delay seen
    before end are lost at the end of the run, and are counted in the second value returned.
    """
    if first_high_in != first_high_out:
        raise SweepError("the chain starts with different levels at its two ends, so its edges cannot be paired")
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size > launches.size:
        raise SweepError(f"{arrivals.size} edges arrived from {launches.size} launches")
    delays = np.full(launches.shape, np.nan)
    delays[: arrivals.size] = arrivals - launches[: arrivals.size]
    if np.any(delays[: arrivals.size] <= 0):
        raise SweepError("an edge arrived before its launch")

    # A pulse that the chain swallows shifts every later pairing by one launch
    arrived = delays[: arrivals.size]
    if arrived.size > 1 and np.max(np.abs(np.diff(arrived))) > period:
        raise SweepError("the chain delay jumps by more than a period between launches, so an edge was lost")
    lost = 0
    if arrived.size and end is not None:
        lost = int(np.sum(launches[arrivals.size:] + arrived[-1] + period < end))
    return delays, lost


def decisions(start, start_mid, start_end, stop, stop_mid, stop_end, levels, period=PERIOD, end=None):
    """One decision per start launch whose stop launch follows a period later and whose edges all arrived.

    levels holds the starting level (True for high) of a0, a21, a32, b0, b21 and b32, and end
    the end of the run. Also returns how many edges the chains lost at the end of the run.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    start_delay, start_lost = paired_delays(start, start_end, levels[0], levels[2], period, end)
    stop_delay, stop_lost = paired_delays(stop, stop_end, levels[3], levels[5], period, end)
    stop_mid_delay, stop_mid_lost = paired_delays(stop, stop_mid, levels[3], levels[4], period, end)
    start_mid_delay, start_mid_lost = paired_delays(start, start_mid, levels[0], levels[1], period, end)

    found = []
    for k, launch in enumerate(start):
        following = np.flatnonzero((stop > launch + period / 2) & (stop < launch + 1.5 * period))
        if following.size != 1:
            continue
        j = following[0]
        if not (np.isfinite(start_delay[k]) and np.isfinite(stop_delay[j])):
            continue
        found.append(Decision(float(launch), float(start_delay[k] - stop_delay[j]),
                              float(32 / MID_STAGE * (start_mid_delay[k] - stop_mid_delay[j])),
                              float(stop[j] + stop_delay[j]), float(stop[j] + stop_mid_delay[j])))
    return found, start_lost + stop_lost + stop_mid_lost + start_mid_lost


def level_between(time, values, low, high, threshold):
    """True or False where values stay on one side of threshold over [low, high], else None."""
    inside = (time >= low) & (time <= high)
    window = values[inside]
    if window.size == 0:
        window = np.interp([low, high], time, values)
    if np.all(window > threshold):
        return True
    if np.all(window < threshold):
        return False
    return None


@dataclasses.dataclass(frozen=True)
class Reading:
    difference: float
    slow: object
    lead: float
    mid_difference: float = None
    decision: Decision = None

    def steady(self, period=PERIOD):
        mid = self.difference if self.mid_difference is None else self.mid_difference
        return (abs(mid - self.difference) <= STEADY * period
                and (mid > HANDOVER * period) == (self.difference > HANDOVER * period))


def readings(found, time, direction, complement, pulse, threshold, period=PERIOD):
    """dir over the pump pulse that each decision opens, and how long before the pulse dir settled.

    slow is True (pump up) or False while dir and dirb hold opposite levels over the whole
    pulse, None when either moves or they agree. lead is nan when dir did not change.
    """
    rises = crossings(time, pulse, threshold, "rise", GLITCH)
    falls = crossings(time, pulse, threshold, "fall", GLITCH)
    edges = np.sort(np.concatenate([crossings(time, direction, threshold, "rise"),
                                    crossings(time, direction, threshold, "fall"),
                                    crossings(time, complement, threshold, "rise"),
                                    crossings(time, complement, threshold, "fall")]))
    result = []
    for decision in found:
        opened = rises[(rises > decision.stop_end) & (rises < decision.stop_end + period)]
        if opened.size == 0:
            continue
        opened = opened[0]
        closed = falls[falls > opened]
        if closed.size == 0:
            continue
        closed = closed[0]
        slow = level_between(time, direction, opened, closed, threshold)
        fast = level_between(time, complement, opened, closed, threshold)
        if slow is None or fast is None or slow == fast:
            slow = None
        before = edges[(edges < opened) & (edges > decision.stop_end)]
        lead = float(opened - before[-1]) if before.size else float("nan")
        result.append(Reading(decision.difference, slow, lead, decision.mid_difference, decision))
    return result


def wrong(reading, period=PERIOD, tie=TIE, judged=JUDGED):
    """True where dir points away from T: too slow below it, too fast from T to judged T."""
    if not judged_at(reading, period, tie, judged):
        return False
    if reading.slow is None:
        return True
    return reading.slow != (reading.difference > period)


def judged_at(reading, period=PERIOD, tie=TIE, judged=JUDGED):
    return (abs(reading.difference - period) > tie and reading.difference <= judged * period
            and reading.steady(period))


def coverage_gaps(differences, reached, period=PERIOD, bands=BANDS, always=ALWAYS):
    """The bands of d / T that hold no decision.

    The first always bands are needed in every sweep, the others only when the largest d that
    the sweep reached lies above their lower end.
    """
    ratio = np.asarray(differences, dtype=float) / period
    gaps = []
    for index, (low, high) in enumerate(bands):
        if index >= always and reached <= low * period:
            continue
        inside = ratio < high if low is None else (ratio >= low) & (ratio <= high)
        if not np.any(inside):
            gaps.append((low, high))
    return gaps


def floor_start(time, control, floor=FLOOR_V):
    """When vctrl got below floor for good, or None if it is above floor at the end of the run."""
    above = np.flatnonzero(np.asarray(control) >= floor)
    if above.size == 0:
        return float(time[0])
    if above[-1] == len(time) - 1:
        return None
    return float(time[above[-1] + 1])


def floor_difference(read, time, control, supply, period=PERIOD):
    """d at the floor, and the readings taken there.

    Raises SweepError when the sweep does not start at vdd or ends before it has
    FLOOR_POINTS decisions at the floor.
    """
    top = supply - np.asarray(control) <= TOP_V
    if not top[0] or not any(top[np.searchsorted(time, r.decision.stop_end) - 1] for r in read):
        raise SweepError("no decision was made at the top of the control range (vctrl = vdd)")
    reached = floor_start(time, control)
    if reached is None:
        raise SweepError(f"the sweep ends at vctrl = {control[-1]:.3f} V, before the floor")
    at_floor = [r for r in read if r.decision.start >= reached + SETTLE]
    if len(at_floor) < FLOOR_POINTS:
        raise SweepError(f"the sweep ends {len(at_floor)} decisions after vctrl reached the floor, "
                         f"short of {FLOOR_POINTS}")
    return float(np.mean([r.difference for r in at_floor])), at_floor


def decision_times(time, start, stop, outputs, threshold, strobes, late=PERIOD / 4):
    """The arbiter decision that each strobe reads: the first rise of either output after the
    latch was last reset (both inputs low) before the strobe.

    Later rises are the latch turning over as its inputs fall, which is no decision. A decision
    more than late after the strobe, or a latch with no reset in the two periods before it,
    gives nan.
    """
    both_low = (np.asarray(start) < threshold) & (np.asarray(stop) < threshold)
    ends = time[1:][both_low[:-1] & ~both_low[1:]]
    rises = np.sort(np.concatenate([crossings(time, output, threshold, "rise") for output in outputs]))
    found = np.full(len(strobes), np.nan)
    for index, strobe in enumerate(strobes):
        reset = ends[(ends <= strobe) & (ends > strobe - 2 * PERIOD)]
        if reset.size == 0:
            continue
        after = rises[rises > reset[-1]]
        if after.size and after[0] <= strobe + late:
            found[index] = after[0]
    return found


def worst_margin(strobe, decided, references, centre, tie, period=PERIOD):
    """Smallest strobe-minus-decision margin, and the mean strobe delay, over the strobes
    that follow each (reference edge, d) within a period.

    decided holds the decision read by each strobe, nan where the latch never reset. Strobes
    of decisions within tie of centre are left out of the margin: there the arbiter resolves
    a tie. Also returns how many strobes read a latch that never reset.
    """
    strobe = np.asarray(strobe, dtype=float)
    margins = strobe - np.asarray(decided, dtype=float)
    picked, delays = [], []
    for reference, difference in references:
        index = np.searchsorted(strobe, reference, side="right")
        if index == strobe.size or strobe[index] - reference > period:
            raise SweepError(f"no strobe follows the stop edge at {reference * 1e9:.3f} ns")
        delays.append(strobe[index] - reference)
        if abs(difference - centre) > tie:
            picked.append(margins[index])
    picked = np.asarray(picked, dtype=float)
    if not np.any(np.isfinite(picked)):
        raise SweepError("no strobe has an arbiter decision before it")
    return float(np.nanmin(picked)), float(np.mean(delays)), int(np.sum(~np.isfinite(picked)))


def figures(waves, period=PERIOD, tie=TIE):
    time = waves.time
    threshold = float(np.median(waves["v(vdd)"])) / 2
    if not threshold > 0.2:
        raise SweepError(f"vdd reads {2 * threshold:.3f} V")

    def rising(name):
        return crossings(time, waves[name], threshold, "rise", GLITCH)

    nodes = ("v(a0)", "v(a21)", "v(a32)", "v(b0)", "v(b21)", "v(b32)")
    levels = [bool(waves[name][0] > threshold) for name in nodes]
    found, lost = decisions(*(rising(name) for name in nodes), levels, period, waves.stop)
    # the first decision runs on the line and latch states of the operating point
    found = found[1:]
    if len(found) < 2:
        raise SweepError(f"only {len(found)} complete decisions")

    read = readings(found, time, waves["v(dir)"], waves["v(dirb)"], waves["v(pulse)"], threshold, period)
    if len(read) < len(found) - 1:
        raise SweepError(f"{len(found) - len(read)} decisions opened no pump pulse")
    if lost:
        raise SweepError(f"the line lost {lost} launched edges")
    differences = [reading.difference for reading in read]
    control = waves["v(vctrl)"]
    supply = float(np.median(waves["v(vdd)"]))
    d_floor, at_floor = floor_difference(read, time, control, supply, period)
    judged = [reading for reading in read if judged_at(reading, period, tie)]
    gaps = coverage_gaps([reading.difference for reading in judged], max(differences), period)
    if gaps:
        reach = f"it reached {min(differences) / period:.3f} to {max(differences) / period:.3f} T"
        spans = ", ".join(f"{'' if low is None else low}-{high} T" for low, high in gaps)
        raise SweepError(f"the sweep left no judged decision in {spans} ({reach})")

    strobe_stop = rising("v(strobe_stop)")
    strobe_mid = rising("v(strobe_mid)")
    end_decided = decision_times(time, waves["v(a32)"], waves["v(b32)"], (waves["v(q_end)"], waves["v(qb_end)"]),
                                 threshold, strobe_stop, period / 4)
    mid_decided = decision_times(time, waves["v(a21)"], waves["v(b21)"], (waves["v(q_mid)"], waves["v(qb_mid)"]),
                                 threshold, strobe_mid, period / 4)
    end_margin, end_delay, end_unreset = worst_margin(strobe_stop, end_decided,
                                         [(r.decision.stop_end, r.difference) for r in judged], period, tie, period)
    mid_margin, mid_delay, mid_unreset = worst_margin(strobe_mid, mid_decided,
                                         [(r.decision.stop_mid, r.mid_difference) for r in judged], HANDOVER * period, 2 * tie, period)
    leads = np.array([reading.lead for reading in read])
    leads = leads[np.isfinite(leads)]

    return {
        "dir_wrong_points": sum(wrong(reading, period, tie) for reading in read),
        "dir_points": len(judged),
        "dir_tie_points": sum(abs(reading.difference - period) <= tie for reading in read),
        "dir_unsteady_points": sum(not reading.steady(period) for reading in read),
        "dir_wrong_above_4t": sum(reading.difference > JUDGED * period and reading.steady(period)
                                  and reading.slow is not True for reading in read),
        "d_low_t": min(differences) / period,
        "d_high_t": max(differences) / period,
        "d_floor_t": d_floor / period,
        "floor_points": len(at_floor),
        "capture_margin_end_ps": end_margin * 1e12,
        "capture_margin_mid_ps": mid_margin * 1e12,
        "end_unreset_points": end_unreset,
        "mid_unreset_points": mid_unreset,
        "strobe_stop_delay_ps": end_delay * 1e12,
        "strobe_mid_delay_ps": mid_delay * 1e12,
        "dir_lead_ps": float(np.min(leads)) * 1e12 if leads.size else float("nan"),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not folder:
        print("usage: python3 -m tdc.dir_sweep RUN_DIR (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        waves = read_wrdata(os.path.join(folder, DATA), NAMES)
        values = figures(waves)
    except (WaveformError, MeasureError) as error:
        print(f"error: {error}")
        print("tdc_dir post: no figures reported")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
