"""Per-stage timing, INL, gain and the vctrl search of the tdc_mismatch bench."""

import dataclasses
import math
import re

import numpy as np

from tdc.measure import LSB, PERIOD, STAGES, MeasureError, crossings

LOCK_TOLERANCE = 1e-3


# Arrival times

def arrival_times(time, waves, threshold):
    """The one rising crossing of threshold on each waveform, in order.

    Every node must start below threshold and cross it upward exactly once,
    so a node that never switched, one that glitched or one that was high
    from the start is an error rather than a shifted edge.
    """
    times = []
    for name, values in waves:
        values = np.asarray(values, dtype=float)
        if values.size and values[0] >= threshold:
            raise MeasureError(f"{name} starts at {values[0]:.3f} V, above the {threshold:.3f} V threshold")
        rises = crossings(time, values, threshold, "rise")
        falls = crossings(time, values, threshold, "fall")
        if rises.size != 1 or falls.size != 0:
            raise MeasureError(f"{name} crosses {threshold:.3f} V {rises.size} times up and {falls.size} times down, "
                               "expected one rising edge")
        times.append(float(rises[0]))
    return np.array(times)


@dataclasses.dataclass(frozen=True)
class LineTiming:
    """Arrival times of the edge at the start chain nodes a0..a32 and the stop chain nodes b0..b32."""

    start: np.ndarray
    stop: np.ndarray

    def __post_init__(self):
        for name in ("start", "stop"):
            times = np.asarray(getattr(self, name), dtype=float)
            if times.shape != (STAGES + 1,):
                raise MeasureError(f"{name} chain has {times.size} arrival times, expected {STAGES + 1}")
            if not np.all(np.isfinite(times)):
                raise MeasureError(f"{name} chain has an arrival time that is not finite")
            if np.any(np.diff(times) <= 0):
                stage = int(np.flatnonzero(np.diff(times) <= 0)[0]) + 1
                raise MeasureError(f"{name} chain edge leaves stage {stage} before it enters it")
            object.__setattr__(self, name, times)

    @property
    def stage_resolutions(self):
        """tR of every stage: its start chain delay less its stop chain delay."""
        return np.diff(self.start) - np.diff(self.stop)

    @property
    def code_edges(self):
        """E_k, the input interval at which code k begins, before the zero-code offset."""
        return np.cumsum(self.stage_resolutions)

    @property
    def span(self):
        """32(t1 - t2) of the whole line."""
        return float(self.code_edges[-1])

    @property
    def t1(self):
        return float(self.start[-1] - self.start[0]) / STAGES

    @property
    def t2(self):
        return float(self.stop[-1] - self.stop[0]) / STAGES


def inl(timing, lsb=LSB):
    """INL of every code edge in LSB, after the zero-code offset (the first edge) is taken off."""
    edges = timing.code_edges
    return (edges - edges[0]) / lsb - np.arange(edges.size)


def stage_dnl(timing, lsb=LSB):
    return timing.stage_resolutions / lsb - 1


def gain_error_pct(measurement, replica):
    """|E_32(measurement) / E_32(replica) - 1| in percent."""
    if replica.span <= 0:
        raise MeasureError(f"replica 32(t1 - t2) is {replica.span * 1e12:.1f} ps, not positive")
    return abs(measurement.span / replica.span - 1) * 100


def figures(measurement, replica, vctrl):
    """Figures of the measurement line, with the LSB that the replica sets in the same run."""
    gain = gain_error_pct(measurement, replica)
    lsb = replica.span / STAGES
    return {
        "vctrl_lock_v": vctrl,
        "t1_ps": measurement.t1 * 1e12,
        "t2_ps": measurement.t2 * 1e12,
        "inl_max_lsb": float(np.max(np.abs(inl(measurement, lsb)))),
        "stage_dnl_max_lsb": float(np.max(np.abs(stage_dnl(measurement, lsb)))),
        "gain_error_pct": gain,
    }


def bias_drift(time, vbn, until):
    """Largest move of vbn from its operating point before the time until."""
    time = np.asarray(time, dtype=float)
    vbn = np.asarray(vbn, dtype=float)
    before = time < until
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"fewer than two points of vbn before {until * 1e9:.3f} ns")
    return float(np.max(np.abs(vbn[before] - vbn[0])))


# vctrl search

class SearchError(MeasureError):
    pass


@dataclasses.dataclass
class Search:
    """Secant search of vctrl for a replica 32(t1 - t2) of one period.

    32(t1 - t2) falls as vctrl rises. The secant runs on its reciprocal,
    which follows the starving current and is far straighter in vctrl than
    the delay itself, so it takes one or two runs fewer. Each new point is
    kept inside the bounds. Given the slope of the reciprocal in vctrl, the
    second point is a Newton step from the first instead.
    """

    first: float
    second: float
    low: float
    high: float
    target: float = PERIOD
    tolerance: float = LOCK_TOLERANCE
    runs: int = 6
    slope: float = None
    points: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        if not self.low <= min(self.first, self.second) < max(self.first, self.second) <= self.high:
            raise ValueError("the two starting points must differ and lie within the bounds")
        if self.runs < 3:
            raise ValueError("a secant search needs three runs or more")
        if self.slope is not None and not self.slope > 0:
            raise ValueError("the reciprocal of 32(t1 - t2) must rise with vctrl")

    def add(self, vctrl, span):
        if not math.isfinite(span) or span <= 0:
            raise SearchError(f"32(t1 - t2) at vctrl {vctrl:.6f} V is {span!r} s, not a positive number")
        self.points.append((float(vctrl), float(span)))

    @property
    def locked(self):
        return bool(self.points) and abs(self.points[-1][1] - self.target) <= self.tolerance * self.target

    def next(self):
        """vctrl of the next run, or None once the last run is locked."""
        if self.locked:
            return None
        if len(self.points) >= self.runs:
            vctrl, span = self.points[-1]
            raise SearchError(f"no lock after {self.runs} runs: 32(t1 - t2) is {span * 1e12:.1f} ps at vctrl {vctrl:.6f} V")
        if not self.points:
            return self.first
        if len(self.points) == 1:
            if self.slope is None:
                return self.second
            vctrl, span = self.points[0]
            return min(max(vctrl + (1 / self.target - 1 / span) / self.slope, self.low), self.high)
        (v0, s0), (v1, s1) = self.points[-2:]
        if s1 == s0 or (s1 - s0) * (v1 - v0) > 0:
            raise SearchError(f"32(t1 - t2) does not fall as vctrl rises between {v0:.6f} and {v1:.6f} V "
                              f"({s0 * 1e12:.1f} and {s1 * 1e12:.1f} ps)")
        step = (1 / self.target - 1 / s1) * (v1 - v0) / (1 / s1 - 1 / s0)
        return min(max(v1 + step, self.low), self.high)


# ngspice log

_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|"
    r"unable to open|cannot open|could not find|undefined parameter|too (few|many) parameters|is not a valid|"
    r"transient op",
    re.I)
_ENDED = re.compile(r"^\s*doAnalyses:|simulation interrupted", re.I)
_PAUSED = re.compile(r"condition met: stop", re.I)


def log_failures(text):
    """Lines of an ngspice log that void its results.

    The transient fallback of the operating point counts as a failure,
    because it leaves the arbiters and vbn unsettled at t = 0. A transient
    that ends early is a failure unless a stop condition ended it. After
    such a stop, ngspice can repeat a stale message from the gmin stepping
    of the operating point (too many iterations), which is then harmless.
    """
    if not text.strip():
        return ["the log is empty"]
    failures, paused = [], False
    for line in text.split("\n"):
        if _PAUSED.search(line):
            paused = True
        elif _FAILURE.search(line) or _ENDED.search(line) and not paused:
            failures.append(line.strip())
    return failures
