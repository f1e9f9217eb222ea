import numpy as np
import pytest

from tdc import measure
from tdc.measure import LSB, PERIOD, MeasureError, NotSettled, Reading

NS = 1e-9
PS = 1e-12


# Edges

def test_crossing_interpolates_on_the_right_side():
    time = np.array([0, 1, 2, 3]) * NS
    values = np.array([0, 0, 1.2, 1.2])

    assert measure.crossings(time, values, 0.3, "rise") == pytest.approx([1.25 * NS])
    assert measure.crossings(time, values, 0.9, "rise") == pytest.approx([1.75 * NS])
    assert measure.crossings(time, values, 0.3, "fall").size == 0


def test_rising_and_falling_edges_of_a_pulse():
    time = np.array([0, 1, 1.1, 3, 3.3, 5]) * NS
    values = np.array([0, 0, 1.2, 1.2, 0, 0])

    assert measure.crossings(time, values, 0.6, "rise") == pytest.approx([1.05 * NS])
    assert measure.crossings(time, values, 0.6, "fall") == pytest.approx([3.15 * NS])


def test_sample_on_the_threshold():
    time = np.array([0, 1, 2]) * NS
    assert measure.crossings(time, [0, 0.6, 1.2], 0.6, "rise") == pytest.approx([1 * NS])
    assert measure.crossings(time, [1.2, 0.6, 0], 0.6, "fall") == pytest.approx([1 * NS])


def test_glitches_are_dropped_whole():
    # 10 ps spike on the low level, real edge at 2005 ps, 10 ps dip on the high level
    time = np.array([0, 1000, 1010, 1020, 2000, 2010, 3000, 3010, 3020, 5000]) * PS
    values = np.array([0, 0, 1.2, 0, 0, 1.2, 1.2, 0, 1.2, 1.2])

    raw_rises = measure.crossings(time, values, 0.6, "rise")
    rises = measure.crossings(time, values, 0.6, "rise", min_spacing=50 * PS)
    falls = measure.crossings(time, values, 0.6, "fall", min_spacing=50 * PS)

    assert raw_rises.size == 3
    assert rises == pytest.approx([2005 * PS])
    assert falls.size == 0


def test_ringing_edge_reports_its_last_crossing():
    time = np.array([0, 1000, 1010, 1020, 1030, 2000]) * PS
    values = np.array([0, 0, 1.2, 0, 1.2, 1.2])

    assert measure.crossings(time, values, 0.6, "rise", min_spacing=50 * PS) == pytest.approx([1025 * PS])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# Pairing

def test_missing_output_edge_shifts_nothing():
    delays = measure.launch_delays(np.array([0, 4, 8, 12]) * NS, np.array([3, 11, 15]) * NS)
    np.testing.assert_allclose(delays / NS, [3, np.nan, 3, 3])


def test_missing_input_edge_shifts_nothing():
    delays = measure.launch_delays(np.array([0, 8, 12]) * NS, np.array([-1, 3, 7, 11, 15]) * NS)
    np.testing.assert_allclose(delays / NS, [3, 3, 3])


def replica(errors, stop_chain=3.1 * NS, skew=0.0, first=1 * NS):
    """Rising edges of the replica's four nodes for a list of 32(t1 - t2) - T."""
    start_in = first + 2 * PERIOD * np.arange(len(errors))
    stop_in = start_in + PERIOD + skew
    start_end = start_in + stop_chain + PERIOD + np.asarray(errors)
    stop_end = stop_in + stop_chain
    return start_in, start_end, stop_in, stop_end


def test_start_chain_longer_than_its_input_spacing():
    # 32 t1 of 5.1 ns is past the next start edge 4 ns later
    errors = np.array([-300, 20, -10, 5]) * PS
    decisions = measure.replica_decisions(*replica(errors))

    np.testing.assert_allclose(decisions.difference, PERIOD + errors, rtol=0, atol=1e-15)
    np.testing.assert_allclose(decisions.start_delay, 5.1 * NS + errors, rtol=0, atol=1e-15)
    np.testing.assert_allclose(decisions.stop_delay, 3.1 * NS, rtol=0, atol=1e-15)


def test_short_chains_pair_too():
    errors = np.array([-900, 40, -20]) * PS
    decisions = measure.replica_decisions(*replica(errors, stop_chain=1.3 * NS))
    np.testing.assert_allclose(decisions.difference, PERIOD + errors, rtol=0, atol=1e-15)


def test_missing_replica_edges_lose_one_decision_only():
    errors = np.array([10, -20, 30, -40, 50]) * PS
    start_in, start_end, stop_in, stop_end = replica(errors)
    decisions = measure.replica_decisions(start_in, start_end, stop_in, np.delete(stop_end, 1))
    np.testing.assert_allclose(decisions.difference, PERIOD + errors * [1, np.nan, 1, 1, 1], rtol=0, atol=1e-15)

    decisions = measure.replica_decisions(np.delete(start_in, 2), start_end, stop_in, stop_end)
    np.testing.assert_allclose(decisions.difference, PERIOD + np.delete(errors, 2), rtol=0, atol=1e-15)


# Lock

def decisions_of(percent, first=1 * NS):
    return measure.replica_decisions(*replica(np.asarray(percent) / 100 * PERIOD, first=first))


@pytest.mark.parametrize("late", [False, True])
def test_lock_error_takes_the_worst_of_the_last_forty(late):
    window = [0.5] * 40
    window[5 if late else 30] = -1.5
    window[30 if late else 5] = 1.2
    decisions = decisions_of([7.0] * 10 + window)

    assert measure.lock_error_pct(decisions) == pytest.approx(1.5)


def test_lock_error_skips_a_trailing_incomplete_decision():
    start_in, start_end, stop_in, stop_end = replica(np.array([0.8] * 41 + [0.1]) / 100 * PERIOD)
    decisions = measure.replica_decisions(start_in, start_end[:-1], stop_in, stop_end)
    assert measure.lock_error_pct(decisions) == pytest.approx(0.8)


def test_lock_error_needs_forty_decisions():
    with pytest.raises(MeasureError, match="39 complete"):
        measure.lock_error_pct(decisions_of([0.1] * 39))


def test_lock_offset_is_the_signed_mean_of_the_last_forty():
    decisions = decisions_of([9.0] * 10 + [-0.5, -1.5] * 20)
    assert measure.lock_offset_pct(decisions) == pytest.approx(-1.0)
    decisions = decisions_of([-9.0] * 10 + [0.4, 1.2] * 20)
    assert measure.lock_offset_pct(decisions) == pytest.approx(0.8)


def test_lock_offset_needs_forty_decisions():
    with pytest.raises(MeasureError, match="39 complete"):
        measure.lock_offset_pct(decisions_of([0.1] * 39))


def test_lock_cycles_from_release_to_the_last_entry():
    # decisions every 4 ns from 1 ns, release at 40.5 ns; the last one outside is at 77 ns
    percent = [-50] * 10 + [-50, -30, -10, -5, 3, -1, 1, -1, 1, 2.5] + [1, -1.9] * 20
    decisions = decisions_of(percent)

    assert measure.lock_cycles(decisions, 40.5 * NS) == pytest.approx((81 - 40.5) / 2)


def test_lock_cycles_ignore_decisions_before_release():
    decisions = decisions_of([-50] * 10 + [1] * 30)
    assert measure.lock_cycles(decisions, 40.5 * NS) == pytest.approx((41 - 40.5) / 2)


def test_lock_that_never_settles_is_reported():
    decisions = decisions_of([-50] * 10 + [1] * 30 + [-2.2])
    with pytest.raises(NotSettled) as caught:
        measure.lock_cycles(decisions, 40.5 * NS)
    assert caught.value.last_outside == pytest.approx(161 * NS)


def test_lock_cycles_need_a_decision_after_release():
    with pytest.raises(MeasureError):
        measure.lock_cycles(decisions_of([0] * 5), 100 * NS)


@pytest.mark.parametrize("skew", [3 * PS, -4 * PS])
def test_launch_skew_keeps_its_sign(skew):
    decisions = measure.replica_decisions(*replica(np.zeros(6), skew=skew))
    assert measure.launch_skew(decisions) == pytest.approx(skew, abs=1e-16)


def decisions_at(start_end, stop_end):
    """Decisions launched every 2T whose start and stop edges reach the replica end at the given times."""
    start_end, stop_end = np.asarray(start_end, dtype=float), np.asarray(stop_end, dtype=float)
    start = 1 * NS + 2 * PERIOD * np.arange(start_end.size)
    stop = start + PERIOD
    return measure.Decisions(start, stop, start_end - start, stop_end - stop)


@pytest.mark.parametrize("order", [1, -1])
def test_replica_margin_reads_stop_first_decisions_in_either_order(order):
    # stop first by 40 ps, start first by 30 ps, stop first by 20 ps with a 290 ps late decision
    lead = np.array([40, -30, 20])[::order] * PS
    late = np.array([0, 0, 290])[::order] * PS
    start = 1 * NS + 2 * PERIOD * np.arange(3)
    start_end = start + 5 * NS
    stop_end = start_end - lead
    strobe = stop_end + 300 * PS
    stop_first = (stop_end + 60 * PS + late)[lead > 0]
    margins, ties = measure.replica_capture_margins(decisions_at(start_end, stop_end), strobe, stop_first)

    expected = np.array([300 - 60, np.nan, 300 - 60 - 290])[::order]
    np.testing.assert_allclose(margins / PS, expected)
    assert np.nanmin(margins) == pytest.approx(-50 * PS)
    assert ties == 0


def test_replica_margin_leaves_out_ties():
    # the second race is 5 ps wide and resolves 200 ps after the strobe
    start = 1 * NS + 2 * PERIOD * np.arange(2)
    start_end = start + 5 * NS
    stop_end = start_end - np.array([40, 5]) * PS
    strobe = stop_end + 300 * PS
    stop_first = stop_end + np.array([60, 500]) * PS
    margins, ties = measure.replica_capture_margins(decisions_at(start_end, stop_end), strobe, stop_first)

    assert margins[0] == pytest.approx(240 * PS) and np.isnan(margins[1])
    assert ties == 1


def test_replica_margin_pairs_the_strobe_with_the_stop_end():
    # stop first by 0.4 T: the strobe comes before the start edge reaches the end
    start_end = np.array([6]) * NS
    stop_end = start_end - 800 * PS
    margins, _ = measure.replica_capture_margins(decisions_at(start_end, stop_end), stop_end + 300 * PS,
                                                 stop_end + 60 * PS)
    assert margins[0] == pytest.approx(240 * PS)


def test_replica_margin_skips_the_latch_turning_over():
    # start first: the stop-first output rises only when the start pulse ends, 2T after its edge
    start_end = np.array([6, 14]) * NS
    stop_end = start_end + 100 * PS
    strobe = start_end + 300 * PS
    margins, _ = measure.replica_capture_margins(decisions_at(start_end, stop_end), strobe, start_end + PERIOD + 50 * PS)
    assert np.isnan(margins).all()


def test_replica_margin_without_a_strobe_is_nan():
    start_end = np.array([6, 14]) * NS
    stop_end = start_end - 100 * PS
    margins, _ = measure.replica_capture_margins(decisions_at(start_end, stop_end), start_end[:1] + 300 * PS,
                                                 stop_end + 60 * PS)
    assert margins[0] == pytest.approx(340 * PS) and np.isnan(margins[1])


def line_rises(launch, strobe, ones, lead=200 * PS):
    """Stage rises of one conversion: stages below ones rise 50 ps apart, the last lead before the strobe."""
    return [[strobe - lead - (ones - 1 - stage) * 50 * PS] if stage < ones else [] for stage in range(32)]


def merge(*conversions):
    return [sorted(sum((conversion[stage] for conversion in conversions), [])) for stage in range(32)]


@pytest.mark.parametrize("order", [1, -1])
def test_measurement_margin_of_the_last_stage_in_either_order(order):
    launches = np.array([100, 120]) * NS
    strobe = launches + 7 * NS
    leads = [150 * PS, 250 * PS][::order]
    rises = merge(*(line_rises(launch, read, 10, lead) for launch, read, lead in zip(launches, strobe, leads)))
    margins, ties = measure.measurement_capture_margins(strobe, rises, launches, [700 * PS] * 2, 62.5 * PS)

    np.testing.assert_allclose(margins / PS, np.array([150, 250])[::order])
    assert ties == 0


def test_measurement_margin_late_stage_and_tie():
    launches = np.array([100, 120, 140]) * NS
    strobe = launches + 7 * NS
    # codes 10, 10 and 0: a stage far from its edge resolves 80 ps late in the first, the
    # edge stage of the second (700 ps against 62.5 + 10 LSB = 687.5 ps) 30 ps late
    first = line_rises(launches[0], strobe[0], 10)
    first[20] = [strobe[0] + 80 * PS]
    second = line_rises(launches[1], strobe[1], 10)
    second[10] = [strobe[1] + 30 * PS]
    margins, ties = measure.measurement_capture_margins(strobe, merge(first, second), launches,
                                                        [700 * PS, 690 * PS, 0.0], 62.5 * PS)
    np.testing.assert_allclose(margins[:2] / PS, [-80, 200])
    assert np.isnan(margins[2]) and ties == 1


def test_measured_intervals_from_pin_edges():
    starts = np.array([100, 120, 140]) * NS
    requested = np.array([100, -50, 1900]) * PS
    start_rises = starts + 80 * PS
    stop_rises = starts + requested + np.array([95, 70, 80]) * PS
    launches, measured = measure.measured_intervals(start_rises, stop_rises, starts, requested)
    np.testing.assert_allclose(launches, start_rises)
    np.testing.assert_allclose(measured / PS, [115, -60, 1900], atol=1e-6)

    _, measured = measure.measured_intervals(start_rises, stop_rises[[0, 2]], starts, requested)
    assert np.isnan(measured[1]) and np.isfinite(measured[[0, 2]]).all()


def plant(delay, count=60, start=-640.5, steps=(64, 8, 1)):
    """32(t1 - t2) of a bang-bang loop with the given delay, stepping down a gear at each reversal."""
    d = [start]
    gear = 0
    history = [start]
    for number in range(count):
        seen = history[max(0, number - delay + 1)]
        if number and np.sign(seen) != np.sign(history[max(0, number - delay)]):
            gear = min(gear + 1, len(steps) - 1)
        history.append(history[-1] + (-1 if seen > 0 else 1) * steps[gear])
        d.append(seen)
    return PERIOD + np.array(d[1:]) * 0.1 * PS


@pytest.mark.parametrize("delay", [2, 3, 4])
def test_loop_delay_of_a_plant(delay):
    found = measure.loop_delays(plant(delay))
    assert [taken for _, taken in found] == [delay, delay]


def test_loop_delay_needs_a_clear_reversal():
    with pytest.raises(MeasureError, match="no reversal"):
        measure.loop_delays(PERIOD + np.linspace(-100, -10, 30) * PS)
    with pytest.raises(MeasureError):
        measure.loop_delays(np.array([PERIOD, np.nan, PERIOD]))


# Intervals

def test_code_edge_from_bisection_in_any_order():
    readings = [Reading(0, 0), Reading(62.5 * PS, 0), Reading(93.75 * PS, 1), Reading(78 * PS, 0), Reading(86 * PS, 1)]
    assert measure.code_edge(readings) == pytest.approx(82 * PS)
    assert measure.code_edge(readings[::-1]) == pytest.approx(82 * PS)


def test_code_edge_needs_both_sides():
    with pytest.raises(MeasureError):
        measure.code_edge([Reading(0, 0), Reading(50 * PS, 0)])
    with pytest.raises(MeasureError):
        measure.code_edge([Reading(100 * PS, 1), Reading(200 * PS, 3)])
    with pytest.raises(MeasureError, match="monotonic"):
        measure.code_edge([Reading(200 * PS, 0), Reading(100 * PS, 1)])


def test_ideal_converter_stays_within_half_an_lsb():
    intervals = np.linspace(1 * PS, 1990 * PS, 400)
    readings = [Reading(x, int(np.floor(x / LSB))) for x in intervals]
    errors = measure.reading_errors(readings, LSB)

    assert np.max(np.abs(errors)) <= 0.5 + 1e-9
    assert np.max(errors) > 0.45 and np.min(errors) < -0.45


def test_reading_error_sign_and_offset():
    assert measure.reading_errors([Reading(100 * PS, 1)], LSB) == pytest.approx([-0.1])
    assert measure.reading_errors([Reading(100 * PS, 2)], LSB) == pytest.approx([0.9])
    # zero-code offset of 20 ps
    assert measure.reading_errors([Reading(100 * PS, 1)], 82.5 * PS) == pytest.approx([0.22])
    # overflow counts as code 32
    assert measure.reading_errors([Reading(1900 * PS, 31, True)], LSB) == pytest.approx([2.1])


@pytest.mark.parametrize("order", [1, -1])
def test_interval_figures_worst_in_either_order(order):
    # errors of 0.3, -1.2 and 0.8 LSB
    readings = [Reading(x * PS, code) for x, code in ((575, 9), (231.25, 2), (543.75, 9))][::order]
    worst, read = measure.interval_figures(readings, LSB)

    assert worst == pytest.approx(1.2)
    assert read == 2


# Power

def supply(conversions, idle_current=1e-3, peak=20e-3):
    """1.2 V supply drawing idle_current and a 1 ns triangle of peak current at each conversion start."""
    corners = [0.0, 400 * NS]
    for start in conversions:
        corners += [start, start + 0.5 * NS, start + 1 * NS]
    time = np.unique(corners)
    draw = np.full(time.shape, idle_current)
    for start in conversions:
        draw[np.isclose(time, start + 0.5 * NS, rtol=0, atol=1e-15)] += peak
    return time, measure.supply_power(np.full(time.shape, 1.2), -draw)


def test_power_of_idle_and_conversions():
    starts = [100 * NS, 120 * NS, 140 * NS]
    time, power = supply(starts)
    windows = [(100 * NS, 120 * NS), (120 * NS, 140 * NS)]

    figure = measure.power_figure(time, power, (300 * NS, 320 * NS), windows)

    assert figure.idle == pytest.approx(1.2e-3)
    assert figure.conversion_energy == pytest.approx(12e-12)
    assert figure.total == pytest.approx(1.32e-3)


def test_power_averages_unequal_conversions():
    time, power = supply([100 * NS])
    _, double = supply([120 * NS], peak=40e-3)
    power = power + double - 1.2e-3

    figure = measure.power_figure(time, power, (300 * NS, 320 * NS), [(100 * NS, 120 * NS), (120 * NS, 140 * NS)])

    assert figure.conversion_energy == pytest.approx(18e-12)
    assert figure.total == pytest.approx(1.38e-3)


def test_power_rejects_a_reversed_current():
    time, power = supply([100 * NS])
    with pytest.raises(MeasureError, match="sign"):
        measure.power_figure(time, -power, (300 * NS, 320 * NS), [(100 * NS, 120 * NS)])


def test_power_windows_must_be_inside_the_data():
    time, power = supply([100 * NS])
    with pytest.raises(MeasureError, match="not inside"):
        measure.power_figure(time, power, (390 * NS, 410 * NS), [(100 * NS, 120 * NS)])
    with pytest.raises(MeasureError):
        measure.power_figure(time, power, (300 * NS, 320 * NS), [])


def test_window_integral_interpolates_its_ends():
    time = np.array([0, 10]) * NS
    assert measure.window_integral(time, time / NS, 2 * NS, 4 * NS) == pytest.approx(6 * NS)


# Bias lag

def lag_of_ramps(time, steps, tau, width=10 * PS):
    """Exact first-order response to source steps given as (start, height), each a ramp of width."""
    response = np.zeros_like(time)
    for start, height in steps:
        age = time - start
        rising = (age > 0) & (age <= width)
        after = age > width
        response[rising] += height * (age[rising] - tau * (1 - np.exp(-age[rising] / tau))) / width
        response[after] += height * (1 - tau / width * (np.exp(-(age[after] - width) / tau) - np.exp(-age[after] / tau)))
    return response


def ramps(time, steps, width=10 * PS):
    return sum(height * np.clip((time - start) / width, 0, 1) for start, height in steps)


@pytest.mark.parametrize("tau", [0.8 * NS, 2 * NS])
def test_lag_of_a_step(tau):
    time = np.unique(np.concatenate((np.linspace(0, 20 * NS, 2001), [5 * NS + 10 * PS])))
    steps = [(5 * NS, 0.1)]
    source = 0.5 + ramps(time, steps)
    follower = 0.4 - 0.7 * (0.5 + lag_of_ramps(time, steps, tau))

    lag = measure.first_order_lag(time, source, follower)

    assert lag.time_constant == pytest.approx(tau, rel=0.01)
    assert lag.gain == pytest.approx(-0.7, rel=0.01)
    assert lag.offset == pytest.approx(0.4, abs=0.01)
    assert lag.fit > 0.999


def test_lag_of_a_noisy_staircase_that_starts_moving():
    time = np.linspace(0, 40 * NS, 4001)
    steps = [(2 * NS + 4 * NS * n, 0.02 * (1 if n % 3 else -1)) for n in range(9)]
    tau = 1.5 * NS
    source = ramps(time, steps)
    settling = 0.01 * np.exp(-time / tau)
    noise = np.random.default_rng(7).normal(0, 0.5e-3, time.size)
    follower = 0.55 + 0.8 * lag_of_ramps(time, steps, tau) + settling + noise

    lag = measure.first_order_lag(time, source, follower)

    assert lag.time_constant == pytest.approx(tau, rel=0.05)
    assert lag.gain == pytest.approx(0.8, rel=0.05)


def test_lag_needs_a_moving_source_and_follower():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        measure.first_order_lag(time, np.ones_like(time), time)
    with pytest.raises(MeasureError):
        measure.first_order_lag(time, time, np.ones_like(time))
