"""Edge timing, lock, interval, power and bias-lag figures of the TDC."""

import dataclasses

import numpy as np

PERIOD = 2e-9
STAGES = 32
LSB = PERIOD / STAGES
CONVERSION_RATE = 10e6
LOCK_TOLERANCE = 0.02
LOCK_WINDOW = 40


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    def __init__(self, message, last_outside):
        super().__init__(message)
        self.last_outside = last_outside


# Edges

def crossings(time, values, threshold, direction="rise", min_spacing=0.0):
    """Linear-interpolated times where values cross threshold.

    A pulse narrower than min_spacing (a crossing followed by the opposite
    one sooner than that) is dropped whole, so a glitch neither adds an edge
    nor removes the level change around it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and values must be equal 1-D arrays of two points or more")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")

    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    at = time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)
    rising = above[index + 1]

    kept = []
    for moment, rise in zip(at, rising):
        if kept and moment - kept[-1][0] < min_spacing:
            kept.pop()
        else:
            kept.append((moment, rise))
    wanted = direction == "rise"
    return np.array([moment for moment, rise in kept if rise == wanted], dtype=float)


def first_in_window(candidates, low, high):
    """For each window (low, high], the first of the sorted candidates inside it, else nan."""
    candidates = np.asarray(candidates, dtype=float)
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    found = np.full(low.shape, np.nan)
    if candidates.size == 0:
        return found
    valid = np.isfinite(low)
    index = np.searchsorted(candidates, np.where(valid, low, 0.0), side="right")
    inside = valid & (index < candidates.size)
    picked = candidates[np.minimum(index, candidates.size - 1)]
    inside &= picked <= high
    found[inside] = picked[inside]
    return found


def launch_delays(inputs, outputs):
    """Delay of each input edge to the output edge it launched.

    The launched edge is the first output edge after the input edge and
    before the next one, so this holds only for a chain shorter than the
    input spacing. A missing edge gives nan for its own input and shifts
    nothing else.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0:
        return inputs.copy()
    following = np.append(inputs[1:], np.inf)
    return first_in_window(outputs, inputs, following) - inputs


# Replica line and lock

@dataclasses.dataclass(frozen=True)
class Decisions:
    start: np.ndarray
    stop: np.ndarray
    start_delay: np.ndarray
    stop_delay: np.ndarray

    @property
    def difference(self):
        """32(t1 - t2) of each decision, nan where an edge is missing."""
        return self.start_delay - self.stop_delay

    def select(self, mask):
        return Decisions(self.start[mask], self.stop[mask], self.start_delay[mask], self.stop_delay[mask])


def replica_decisions(start_in, start_end, stop_in, stop_end, period=PERIOD):
    """Pair the replica's rising edges into one decision per start chain edge.

    The stop chain edge is the one about a period after the start edge.
    The start chain can be longer than its own input spacing of two periods
    (32 t1 reaches about 5.2 ns at the slow corners), so its end edge is
    searched where the end arbiter can compare it, with 32(t1 - t2) in
    (0, 2T]. Outside that range the phase detector misreads anyway.
    """
    start_in = np.sort(np.asarray(start_in, dtype=float))
    start_end = np.sort(np.asarray(start_end, dtype=float))
    stop_in = np.sort(np.asarray(stop_in, dtype=float))
    stop_end = np.sort(np.asarray(stop_end, dtype=float))

    stop = first_in_window(stop_in, start_in + period / 2, start_in + 1.5 * period)
    delays = launch_delays(stop_in, stop_end)
    stop_delay = np.full(start_in.shape, np.nan)
    known = np.isfinite(stop)
    stop_delay[known] = delays[np.searchsorted(stop_in, stop[known])]

    launched = start_in + stop_delay
    start_delay = first_in_window(start_end, launched, launched + 2 * period) - start_in
    return Decisions(start_in, stop, start_delay, stop_delay)


def _last_complete(decisions, count, figure):
    """32(t1 - t2) of the last count complete decisions."""
    difference = decisions.difference
    difference = difference[np.isfinite(difference)]
    if difference.size < count:
        raise MeasureError(f"only {difference.size} complete decisions, {count} needed for the {figure}")
    return difference[-count:]


def lock_error_pct(decisions, period=PERIOD, count=LOCK_WINDOW):
    """Worst |32(t1 - t2) - T| / T in percent over the last count complete decisions."""
    return float(np.max(np.abs(_last_complete(decisions, count, "lock error") - period)) / period * 100)


def lock_offset_pct(decisions, period=PERIOD, count=LOCK_WINDOW):
    """Mean of (32(t1 - t2) - T) / T in percent over the last count complete decisions."""
    return float(np.mean(_last_complete(decisions, count, "lock offset") - period) / period * 100)


def lock_cycles(decisions, release, period=PERIOD, tolerance=LOCK_TOLERANCE):
    """Clock cycles from release to the decision after which 32(t1 - t2) stays within tolerance of T.

    Raises NotSettled when the last decision is still outside.
    """
    complete = np.isfinite(decisions.difference) & (decisions.start >= release)
    after = decisions.select(complete)
    if after.start.size == 0:
        raise MeasureError("no complete decision after release")
    outside = np.flatnonzero(np.abs(after.difference - period) > tolerance * period)
    if outside.size and outside[-1] == after.start.size - 1:
        last = float(after.start[-1])
        raise NotSettled(f"32(t1 - t2) is still outside {tolerance:.0%} of T at the last decision", last)
    settled = outside[-1] + 1 if outside.size else 0
    return float((after.start[settled] - release) / period)


def launch_skew(decisions, period=PERIOD):
    """Mean of t(stop launch) - t(start launch) - T over the decisions."""
    skew = decisions.stop - decisions.start - period
    skew = skew[np.isfinite(skew)]
    if skew.size == 0:
        raise MeasureError("no start edge has a stop edge a period later")
    return float(np.mean(skew))


def replica_capture_margins(decisions, strobe, stop_first, late=PERIOD / 4, tie=0.25 * LSB):
    """t(strobe) - t(stop-first output rises) for every decision that the strobe reads as stop first.

    The phase detector captures the end arbiter's stop-first output, whose
    reset level reads start first, on a strobe taken from the stop chain
    end. A decision is read as stop first when that output rises after the
    stop edge reaches the end and before a quarter period past the strobe,
    so a late decision gives a negative margin. The rise as the latch turns
    over when the start pulse ends and the start-first output are no
    decision that the strobe reads. A race whose two edges reach the end
    within tie of each other resolves late by nature and may be read either
    way, so it is left out, as is a decision with no strobe within T of its
    stop end edge. Returns (margins, ties), margins nan where no stop-first
    decision was read.
    """
    strobe = np.sort(np.asarray(strobe, dtype=float))
    stop_first = np.sort(np.asarray(stop_first, dtype=float))
    start_end = decisions.start + decisions.start_delay
    stop_end = decisions.stop + decisions.stop_delay
    read = first_in_window(strobe, stop_end, stop_end + PERIOD)
    rise = first_in_window(stop_first, stop_end, read + late)
    margins = read - rise
    ties = np.isfinite(margins) & (np.abs(start_end - stop_end) < tie)
    margins[ties] = np.nan
    return margins, int(np.count_nonzero(ties))


def measurement_capture_margins(strobe, stage_rises, launches, intervals, edge, lsb=LSB,
                                late=PERIOD / 4, tie=0.25):
    """Margin of each conversion's strobe over the last stage that resolves before it.

    stage_rises holds the rising edges of q[k] for every stage k, launches
    the measured start edges and intervals the measured intervals. The
    strobe of a conversion is the first one after its launch and before
    the next launch. A stage that rises after the strobe but within a
    quarter period of it is a late decision and gives a negative margin,
    unless its race was a tie, within tie LSB of its code edge
    (edge + k LSB), where the strobe may read either side.
    Returns (margins, ties), margins nan for a conversion with no stage
    read 1 before its strobe.
    """
    launches = np.asarray(launches, dtype=float)
    intervals = np.asarray(intervals, dtype=float)
    following = np.append(launches[1:], np.inf)
    strobes = first_in_window(np.sort(np.asarray(strobe, dtype=float)), launches, following)
    margins = np.full(launches.shape, np.nan)
    ties = 0
    for index, (launch, read) in enumerate(zip(launches, strobes)):
        if not np.isfinite(read):
            continue
        before, late_rises = [], []
        for stage, rises in enumerate(stage_rises):
            rise = first_in_window(np.sort(np.asarray(rises, dtype=float)), launch, read + late)
            if not np.isfinite(rise):
                continue
            if rise <= read:
                before.append(rise)
            elif abs(intervals[index] - edge - stage * lsb) < tie * lsb:
                ties += 1
            else:
                late_rises.append(rise)
        candidates = [read - rise for rise in late_rises]
        if before:
            candidates.append(read - max(before))
        if candidates:
            margins[index] = min(candidates)
    return margins, ties


# Loop delay

def loop_delays(difference, period=PERIOD, reversals=2):
    """Decisions from each of the first reversals to the first decision that sees its pump.

    difference holds 32(t1 - t2) of consecutive decisions. At a reversal
    (the first decision on the other side of T) the pump changes
    direction, and the loop delay L is the number of decisions until d
    first moves the new way. Only the first reversals count, where the
    gear steps stand well above the decision-to-decision scatter. A
    reversal must follow at least two decisions that moved toward T.
    Returns a list of (index of the reversal, L).
    """
    difference = np.asarray(difference, dtype=float)
    if difference.ndim != 1 or not np.isfinite(difference).all():
        raise MeasureError("32(t1 - t2) must be a complete 1-D series")
    side = np.sign(difference - period)
    step = np.diff(difference, prepend=np.nan)
    found = []
    index = 3
    while index < difference.size and len(found) < reversals:
        toward = -side[index - 1]
        approached = side[index] == -side[index - 1] != 0 and np.all(np.sign(step[index - 2: index]) == toward)
        if not approached:
            index += 1
            continue
        later = np.flatnonzero(np.sign(step[index + 1:]) == -toward)
        if later.size == 0:
            break
        delay = int(later[0]) + 1
        found.append((index, delay))
        index += delay + 1
    if not found:
        raise MeasureError("no reversal with a clear approach, so no loop delay")
    return found


# Intervals

@dataclasses.dataclass(frozen=True)
class Reading:
    interval: float
    code: int
    overflow: bool = False

    @property
    def value(self):
        """Code in LSB, with an overflow taken as the first code past the line."""
        return STAGES if self.overflow else self.code


def code_edge(readings, lsb=LSB):
    """First code edge from a bisection: the mean of the widest interval read 0 and the narrowest read 1 or more."""
    zeros = [reading.interval for reading in readings if reading.value == 0]
    ones = [reading.interval for reading in readings if reading.value >= 1]
    if not zeros or not ones:
        raise MeasureError("the bisection has no interval read 0 and one read 1 or more")
    below, above = max(zeros), min(ones)
    if below > above + lsb:
        raise MeasureError(f"the bisection is not monotonic: {below * 1e12:.1f} ps read 0, {above * 1e12:.1f} ps read 1")
    return (below + above) / 2


def reading_errors(readings, edge, lsb=LSB):
    """Error in LSB of each reading against the centre of its ideal code bin, after the zero-code offset."""
    offset = edge - lsb
    return np.array([((reading.value + 0.5) * lsb - (reading.interval - offset)) / lsb for reading in readings])


def interval_figures(readings, edge, lsb=LSB, limit=1.0):
    """Worst absolute error in LSB and the number of readings within limit."""
    errors = np.abs(reading_errors(readings, edge, lsb))
    if errors.size == 0:
        raise MeasureError("no interval readings")
    return float(np.max(errors)), int(np.sum(errors <= limit))


def measured_intervals(start_rises, stop_rises, starts, requested, reach=1e-9):
    """Interval of each conversion from the start and stop pin crossings.

    starts and requested are the driver's start times and intervals. The
    start edge is the first start pin rise in [start, start + reach] and
    the stop edge the first stop pin rise in [start + x, start + x + reach],
    so a missing edge gives nan for its own conversion only.
    """
    starts = np.asarray(starts, dtype=float)
    stop_times = starts + np.asarray(requested, dtype=float)
    start_edges = first_in_window(np.sort(np.asarray(start_rises, dtype=float)), starts, starts + reach)
    stop_edges = first_in_window(np.sort(np.asarray(stop_rises, dtype=float)), stop_times, stop_times + reach)
    return start_edges, stop_edges - start_edges


# Power

def window_integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], which must lie inside time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the data "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def window_mean(time, values, start, stop):
    return window_integral(time, values, start, stop) / (stop - start)


def supply_power(voltage, current):
    """Power delivered by a voltage source, from ngspice's current into its + terminal."""
    return -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)


@dataclasses.dataclass(frozen=True)
class Power:
    idle: float
    conversion_energy: float
    total: float


def power_figure(time, power, idle, conversions, rate=CONVERSION_RATE):
    """Idle power plus rate times the mean energy above idle of the conversion windows.

    idle is a (start, stop) window and conversions a list of them.
    """
    if not conversions:
        raise MeasureError("no conversion windows for the power")
    idle_power = window_mean(time, power, *idle)
    if idle_power <= 0:
        raise MeasureError(f"idle power is {idle_power * 1e3:.4g} mW, not positive (check the current's sign)")
    energies = [window_integral(time, power, start, stop) - idle_power * (stop - start) for start, stop in conversions]
    energy = float(np.mean(energies))
    return Power(idle_power, energy, idle_power + rate * energy)


# Bias lag

@dataclasses.dataclass(frozen=True)
class Lag:
    time_constant: float
    gain: float
    offset: float
    fit: float


def first_order_lag(time, source, follower, shortest=1e-12, longest=None):
    """Fit follower = offset + gain * lag(source) with a first-order lag.

    The lag starts at rest, and a free decaying term absorbs a follower
    that was still moving when the window opened. The time constant is
    searched on a log grid between shortest and longest (default the
    window length) and refined by golden section. fit is the share of
    the follower's variance that the model explains.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    follower = np.asarray(follower, dtype=float)
    if not time.shape == source.shape == follower.shape or time.size < 4:
        raise MeasureError("time, source and follower must be equal arrays of four points or more")
    keep = np.append(np.diff(time) > 0, True)
    time, source, follower = time[keep], source[keep], follower[keep]
    if np.ptp(source) == 0 or np.ptp(follower) == 0:
        raise MeasureError("the source or the follower does not move, so no lag can be fitted")
    longest = longest or float(time[-1] - time[0])

    def residual(log_tau):
        return _lag_fit(time, source, follower, np.exp(log_tau))[0]

    grid = np.linspace(np.log(shortest), np.log(longest), 49)
    costs = [residual(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasureError(
            f"the lag is outside {shortest * 1e9:.3g} to {longest * 1e9:.3g} ns or the follower does not follow")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (np.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_cost, right_cost = residual(left), residual(right)
    for _ in range(30):
        if left_cost < right_cost:
            high, right, right_cost = right, left, left_cost
            left = high - ratio * (high - low)
            left_cost = residual(left)
        else:
            low, left, left_cost = left, right, right_cost
            right = low + ratio * (high - low)
            right_cost = residual(right)
    tau = float(np.exp((low + high) / 2))
    cost, gain, offset = _lag_fit(time, source, follower, tau)
    spread = float(np.sum((follower - np.mean(follower)) ** 2))
    fit = 1 - cost / spread if spread > 0 else 0.0
    return Lag(tau, gain, offset, fit)


def _lag_fit(time, source, follower, tau):
    step = np.diff(time)
    decay = np.exp(-step / tau)
    slope = np.diff(source) / step
    lagged = np.empty_like(source)
    lagged[0] = source[0]
    for n in range(step.size):
        # exact response to a source that is linear between samples
        lagged[n + 1] = source[n + 1] - slope[n] * tau + (lagged[n] - source[n] + slope[n] * tau) * decay[n]
    basis = np.column_stack((np.ones_like(time), lagged, np.exp(-(time - time[0]) / tau)))
    coefficients, *_ = np.linalg.lstsq(basis, follower, rcond=None)
    cost = float(np.sum((basis @ coefficients - follower) ** 2))
    return cost, float(coefficients[1]), float(coefficients[0])
