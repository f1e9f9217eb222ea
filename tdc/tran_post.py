"""Figures of the tdc_tran bench, read from its run folder."""

import dataclasses
import math
import os
import re
import sys

import numpy as np

from tdc import measure
from tdc.waves import WaveformError, read_wrdata

LOG = "run.log"
REPLICA = ("replica.txt", ("v(sa_in)", "v(sa_end)", "v(sb_in)", "v(sb_end)", "v(q_end)", "v(qb_end)", "v(strobe)"))
BIAS = ("bias.txt", ("v(vctrl)", "v(vbn)"))
SUPPLY = ("supply.txt", ("v(vdd)", "i(vdd)"))
MEASUREMENT = ("measurement.txt", ("v(strobe)", "v(q31)", "v(qb_end)"))
STAGES = ("stages.txt", tuple(f"v(q{stage})" for stage in range(32)))
PINS = ("pins.txt", ("v(start)", "v(stop)"))

GLITCH = 100e-12
# The lag is fitted over the first ten decisions after release, where gear 64
# moves vctrl in large steps and vbn stays in a nearly linear range.
BIAS_WINDOW = 40e-9
INTERVALS = 8

EVENTS = {
    "release": ("t_ns",),
    "locked": ("t_ns",),
    "unlock": ("t_ns",),
    "done": ("t_ns",),
    "idle": ("from_ns", "to_ns"),
}
CONVERSION_FIELDS = ("kind", "x_ps", "code", "overflow", "t_start_ns", "t_valid_ns")
KINDS = ("zero", "bisect", "interval", "beyond")

FIGURES = (
    "lock_error_pct", "lock_offset_pct", "lock_cycles", "launch_skew_ps", "capture_margin_ps", "capture_margin_meas_ps", "bias_lag_ns",
    "loop_delay_decisions", "edge_ps", "misplacement_ps", "interval_error_lsb", "codes_read", "overflow_read",
    "power_mw",
)


# Figures that a run may lack, with a note that says why
OPTIONAL = ("bias_lag_ns", "loop_delay_decisions", "capture_margin_ps")

# A start or stop pin edge is searched this long after the driver placed it
PIN_REACH = 1e-9


# Driver log

@dataclasses.dataclass(frozen=True)
class Conversion:
    kind: str
    reading: measure.Reading
    start: float
    valid: float


@dataclasses.dataclass
class DriverLog:
    events: dict = dataclasses.field(default_factory=lambda: {name: [] for name in EVENTS})
    conversions: list = dataclasses.field(default_factory=list)
    errors: list = dataclasses.field(default_factory=list)
    garbled: list = dataclasses.field(default_factory=list)

    def times(self, name):
        return [fields[0] for fields in self.events[name]]

    def of_kind(self, *kinds):
        return [conversion for conversion in self.conversions if conversion.kind in kinds]


def parse_driver_log(text):
    """Collect the driver's tdc_event, tdc_conv and tdc_error records, in seconds.

    Records are found anywhere in a line, and two records run together on
    one line are split, because the simulator's and the driver's output
    share one stream. A record that does not parse is kept in garbled.
    """
    log = DriverLog()
    for number, line in enumerate(text.splitlines(), start=1):
        starts = [match.start() for match in re.finditer(r"tdc_(?:event|conv|error)\b", line)]
        for begin, end in zip(starts, starts[1:] + [len(line)]):
            record = line[begin:end].strip()
            try:
                _parse_record(record, log)
            except ValueError as error:
                log.garbled.append(f"{LOG} line {number}: {error}: {record}")
    return log


def _parse_record(record, log):
    tag, _, rest = record.partition(" ")
    if tag == "tdc_error":
        log.errors.append(rest.strip())
        return

    if tag == "tdc_event":
        name, _, rest = rest.strip().partition(" ")
        if name not in EVENTS:
            raise ValueError(f"unknown event '{name}'")
        fields = _fields(rest, EVENTS[name])
        log.events[name].append(tuple(_number(fields[key]) * 1e-9 for key in EVENTS[name]))
        return

    fields = _fields(rest, CONVERSION_FIELDS)
    if fields["kind"] not in KINDS:
        raise ValueError(f"unknown conversion kind '{fields['kind']}'")
    overflow = _integer(fields["overflow"])
    if overflow not in (0, 1):
        raise ValueError(f"overflow={fields['overflow']}")
    reading = measure.Reading(_number(fields["x_ps"]) * 1e-12, _integer(fields["code"]), bool(overflow))
    start, valid = (_number(fields[key]) * 1e-9 for key in ("t_start_ns", "t_valid_ns"))
    log.conversions.append(Conversion(fields["kind"], reading, start, valid))


def _fields(text, required):
    pairs = re.findall(r"(\w+)=\s*(\S+)", text)
    leftover = re.sub(r"(\w+)=\s*(\S+)", "", text).strip()
    if leftover:
        raise ValueError(f"unexpected text '{leftover}'")
    fields = dict(pairs)
    missing = [key for key in required if key not in fields]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return fields


def _number(token):
    value = float(token)
    if not math.isfinite(value):
        raise ValueError(f"'{token}' is not a finite number")
    return value


def _integer(token):
    if not re.fullmatch(r"[-+]?\d+", token):
        raise ValueError(f"'{token}' is not an integer")
    return int(token)


def check_log(log):
    """What keeps the log from giving every figure, as a list of messages."""
    # A missed overflow is a reading, printed as overflow_read = 0, not a broken run.
    problems = [f"driver reported: {text}" for text in log.errors if not text.startswith("no_overflow")] + list(log.garbled)
    for name, meaning in (("release", "release from PRESET"), ("locked", "lock"), ("done", "end of the run"),
                          ("idle", "idle window")):
        if not log.events[name]:
            problems.append(f"missing: {meaning} (tdc_event {name})")
    for name in ("done", "idle"):
        if len(log.events[name]) > 1:
            problems.append(f"tdc_event {name} appears {len(log.events[name])} times")

    locks, unlocks = log.times("locked"), log.times("unlock")
    if locks and unlocks and max(unlocks) > max(locks):
        problems.append(f"lock lost at {max(unlocks) * 1e9:.3f} ns and not regained")

    intervals = log.of_kind("interval")
    if len(intervals) != INTERVALS:
        problems.append(f"missing: {INTERVALS} interval conversions expected, {len(intervals)} found")
    if not log.of_kind("beyond"):
        problems.append("missing: conversion beyond the line (kind=beyond)")
    try:
        measure.code_edge([conversion.reading for conversion in log.of_kind("zero", "bisect")])
    except measure.MeasureError as error:
        problems.append(f"missing: bisection result ({error})")
    if locks:
        early = [conversion for conversion in log.conversions if conversion.start < min(locks)]
        if early:
            problems.append(f"{len(early)} conversions start before lock")
    return problems


# Figures

class Run:
    """One tdc_tran run folder and the figures taken from it."""

    def __init__(self, folder):
        self.folder = folder
        self.figures = {}
        self.problems = []
        self.notes = []

    def collect(self):
        log_path = os.path.join(self.folder, LOG)
        try:
            with open(log_path, encoding="utf-8", errors="replace") as file:
                log = parse_driver_log(file.read())
        except OSError as error:
            self.problems.append(f"missing: {log_path} ({error.strerror})")
            return
        self.problems += check_log(log)
        done = log.times("done")[-1] if log.events["done"] else None

        supply = self._waves(SUPPLY, done)
        if supply is None:
            self.problems.append("no supply voltage, so no edge threshold and no power")
            return
        threshold = float(np.median(supply["v(vdd)"])) / 2
        self._replica(log, threshold, done)
        readings = self._pins(log, threshold, done)
        if readings is not None:
            self._intervals(log, readings)
            self._measurement(log, readings, threshold, done)
        self._power(log, supply)
        self._bias(log)

    def _waves(self, spec, done):
        name, vectors = spec
        try:
            waves = read_wrdata(os.path.join(self.folder, name), vectors)
        except WaveformError as error:
            self.problems.append(str(error))
            return None
        if done is not None and waves.stop < done - 1e-12:
            self.problems.append(f"{name} ends at {waves.stop * 1e9:.3f} ns, before the run's end at {done * 1e9:.3f} ns")
            return None
        return waves

    def _replica(self, log, threshold, done):
        waves = self._waves(REPLICA, done)
        if waves is None:
            return
        edges = {name: measure.crossings(waves.time, waves[name], threshold, "rise", GLITCH) for name in REPLICA[1]}
        decisions = measure.replica_decisions(edges["v(sa_in)"], edges["v(sa_end)"], edges["v(sb_in)"], edges["v(sb_end)"])
        if done is not None:
            decisions = decisions.select(decisions.start <= done)
        complete = np.isfinite(decisions.difference)
        if complete.any():
            missing = int(np.sum(~complete[: np.flatnonzero(complete)[-1]]))
            if missing:
                self.notes.append(f"{missing} decisions before the last complete one lack an edge and are left out")

        try:
            self.figures["lock_error_pct"] = measure.lock_error_pct(decisions)
        except measure.MeasureError as error:
            self.problems.append(f"lock error: {error}")
        try:
            self.figures["lock_offset_pct"] = measure.lock_offset_pct(decisions)
        except measure.MeasureError as error:
            self.problems.append(f"lock offset: {error}")
        release = log.times("release")[0] if log.events["release"] else None
        if release is not None:
            try:
                self.figures["lock_cycles"] = measure.lock_cycles(decisions, release)
            except measure.NotSettled as error:
                self.figures["lock_cycles"] = math.inf
                self.notes.append(f"lock never settled: {error} ({error.last_outside * 1e9:.3f} ns)")
            except measure.MeasureError as error:
                self.problems.append(f"lock cycles: {error}")
        try:
            self.figures["launch_skew_ps"] = measure.launch_skew(decisions) * 1e12
        except measure.MeasureError as error:
            self.problems.append(f"launch skew: {error}")

        # The phase detector reads the stop-first output, so only its rises are decisions.
        # In PRESET the pump is off and the sequencer counts no decision, while vbn still
        # settles from power-up, so only decisions whose stop edge reaches the end after
        # release are judged.
        margins, ties = measure.replica_capture_margins(decisions, edges["v(strobe)"], edges["v(qb_end)"])
        if release is not None:
            in_preset = (decisions.stop + decisions.stop_delay) < release
            left_out = int(np.count_nonzero(in_preset & np.isfinite(margins)))
            margins[in_preset] = np.nan
            if left_out:
                self.notes.append(f"replica capture: {left_out} stop-first decisions made in PRESET, "
                                  "where the pump is off, are left out")
        if ties:
            self.notes.append(f"replica capture: {ties} stop-first decisions whose end edges were within a quarter "
                              "LSB of each other are left out")
        if np.isfinite(margins).any():
            worst = int(np.nanargmin(margins))
            self.figures["capture_margin_ps"] = float(margins[worst]) * 1e12
            self.notes.append(
                f"replica capture: {int(np.sum(np.isfinite(margins)))} decisions read stop first, the closest "
                f"{margins[worst] * 1e12:.1f} ps at {decisions.start[worst] * 1e9:.3f} ns "
                f"with 32(t1 - t2) = {decisions.difference[worst] / measure.PERIOD:.3f} T")
        else:
            # The figure explains the detector's timing and is no row. A loop that reaches T
            # from below in small steps reads stop first only inside the tie band, which
            # leaves nothing to measure, and that is said.
            self.notes.append("replica capture: no decision after release read stop first outside the tie "
                              "band, so there is no margin figure")

        if complete.any():
            series = decisions.difference[: np.flatnonzero(complete)[-1] + 1]
            if release is not None:
                series = series[decisions.start[: series.size] >= release]
            series = series[np.isfinite(series)]
            try:
                delays = measure.loop_delays(series)
            except measure.MeasureError as error:
                self.notes.append(f"loop delay not measured: {error}")
            else:
                self.figures["loop_delay_decisions"] = max(delay for _, delay in delays)
                self.notes.append("loop delay: " + ", ".join(
                    f"{delay} decisions after the reversal at decision {index}" for index, delay in delays))

    def _pins(self, log, threshold, done):
        """Readings with the intervals measured at the start and stop pins, in log order."""
        waves = self._waves(PINS, done)
        if waves is None:
            return None
        rises = {name: measure.crossings(waves.time, waves[name], threshold, "rise", GLITCH) for name in PINS[1]}
        conversions = log.conversions
        launches, measured = measure.measured_intervals(
            rises["v(start)"], rises["v(stop)"], [conversion.start for conversion in conversions],
            [conversion.reading.interval for conversion in conversions], PIN_REACH)
        missing = [conversion for conversion, value in zip(conversions, measured) if not np.isfinite(value)]
        for conversion in missing:
            self.problems.append(
                f"pins: no start or stop edge for the {conversion.kind} conversion at {conversion.start * 1e9:.3f} ns")
        if missing:
            return None
        readings = []
        for conversion, launch, value in zip(conversions, launches, measured):
            print(f"conversion kind={conversion.kind} requested_ps={conversion.reading.interval * 1e12:.3f} "
                  f"measured_ps={value * 1e12:.3f} code={conversion.reading.code} "
                  f"overflow={int(conversion.reading.overflow)} launch_ns={launch * 1e9:.4f}")
            readings.append(dataclasses.replace(conversion.reading, interval=float(value)))
        self.launches = launches
        misplaced = np.abs(np.array([reading.interval for reading in readings])
                           - np.array([conversion.reading.interval for conversion in conversions]))
        self.figures["misplacement_ps"] = float(np.max(misplaced)) * 1e12
        return readings

    def _measurement(self, log, readings, threshold, done):
        waves = self._waves(MEASUREMENT, done)
        stages = self._waves(STAGES, done)
        if waves is None or stages is None or "edge_ps" not in self.figures:
            return
        strobe = measure.crossings(waves.time, waves["v(strobe)"], threshold, "rise", GLITCH)
        rises = [measure.crossings(stages.time, stages[name], threshold, "rise", GLITCH) for name in STAGES[1]]
        margins, ties = measure.measurement_capture_margins(
            strobe, rises, self.launches, [reading.interval for reading in readings], self.figures["edge_ps"] * 1e-12)
        if ties:
            self.notes.append(f"measurement capture: {ties} stage decisions within a quarter LSB of their code edge "
                              "resolved after the strobe and are left out")
        if np.isfinite(margins).any():
            worst = int(np.nanargmin(margins))
            self.figures["capture_margin_meas_ps"] = float(margins[worst]) * 1e12
            self.notes.append(f"measurement capture: closest {margins[worst] * 1e12:.1f} ps in the "
                              f"{log.conversions[worst].kind} conversion at {log.conversions[worst].start * 1e9:.3f} ns")
        else:
            self.problems.append("measurement capture margin: no conversion read a stage before its strobe")

    def _bias(self, log):
        if not log.events["release"]:
            return
        waves = self._waves(BIAS, log.times("done")[-1] if log.events["done"] else None)
        if waves is None:
            return
        release = log.times("release")[0]
        inside = (waves.time >= release) & (waves.time <= release + BIAS_WINDOW)
        try:
            lag = measure.first_order_lag(waves.time[inside], waves["v(vctrl)"][inside], waves["v(vbn)"][inside])
        except measure.MeasureError as error:
            # The lag is a figure of its own, not a row, so a failed fit is said and left out.
            self.notes.append(f"bias lag not estimated: {error}")
            return
        # From a preset close to lock the first decisions move vctrl by a few gear-64 steps only,
        # and a fit that explains less than 90% of vbn gives no figure.
        if lag.fit < 0.9:
            self.notes.append(f"bias lag not estimated: the first-order lag explains only {lag.fit:.0%} of vbn "
                              f"after release ({lag.time_constant * 1e9:.2f} ns)")
            return
        self.figures["bias_lag_ns"] = lag.time_constant * 1e9

    def _intervals(self, log, readings):
        kinds = [conversion.kind for conversion in log.conversions]
        bisection = [reading for kind, reading in zip(kinds, readings) if kind in ("zero", "bisect")]
        intervals = [reading for kind, reading in zip(kinds, readings) if kind == "interval"]
        beyond = [reading for kind, reading in zip(kinds, readings) if kind == "beyond"]
        try:
            edge = measure.code_edge(bisection)
            error, read = measure.interval_figures(intervals, edge)
        except measure.MeasureError as error:
            self.problems.append(f"intervals from the pins: {error}")
            return
        self.figures["edge_ps"] = edge * 1e12
        self.figures["interval_error_lsb"] = error
        self.figures["codes_read"] = read
        if beyond:
            self.figures["overflow_read"] = int(all(reading.overflow for reading in beyond))

    def _power(self, log, supply):
        if not log.events["idle"]:
            return
        power = measure.supply_power(supply["v(vdd)"], supply["i(vdd)"])
        idle = log.events["idle"][-1]
        locks = log.times("locked")
        if not locks or idle[0] < min(locks):
            self.problems.append("power: the idle window is not locked")
            return
        busy = [conversion for conversion in log.conversions if conversion.start < idle[1] and conversion.valid > idle[0]]
        if busy:
            self.problems.append(f"power: the idle window overlaps the conversion at {busy[0].start * 1e9:.3f} ns")
            return
        starts = sorted(conversion.start for conversion in log.conversions) + [idle[0]]
        windows = []
        for conversion in log.of_kind("interval"):
            following = [start for start in starts if start > conversion.start]
            if not following:
                self.problems.append(f"power: the conversion at {conversion.start * 1e9:.3f} ns comes after the idle window")
                return
            windows.append((conversion.start, following[0]))
        try:
            figure = measure.power_figure(supply.time, power, idle, windows)
        except measure.MeasureError as error:
            self.problems.append(f"power: {error}")
            return
        self.figures["power_mw"] = figure.total * 1e3


def _format(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.6g}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not folder:
        print("usage: python3 -m tdc.tran_post RUN_DIR (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"error: no run folder {folder}")
        return 1

    run = Run(folder)
    run.collect()
    if not run.problems:
        run.problems += [f"no figure for {name}" for name in FIGURES if name not in run.figures and name not in OPTIONAL]
    for note in run.notes:
        print(f"note: {note}")
    if run.problems:
        for problem in run.problems:
            print(f"error: {problem}")
        withheld = ", ".join(f"{name} {_format(run.figures[name])}" for name in FIGURES if name in run.figures)
        print(f"tdc_tran post: run incomplete, no figures reported (withheld: {withheld or 'none'})")
        return 1
    for name in (name for name in FIGURES if name in run.figures):
        print(f"{name} = {_format(run.figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
