import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tdc import mismatch
from tdc.measure import LSB, PERIOD, STAGES, MeasureError
from tdc.mismatch import LineTiming, Search, SearchError

PS = 1e-12
NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent


def line(t1=100 * PS, t2=37.5 * PS, start_extra=(), stop_extra=(), launch=1 * NS):
    """Arrival times of a line with stage delays t1 and t2, plus (stage, extra delay) pairs."""
    start = np.full(STAGES, t1)
    stop = np.full(STAGES, t2)
    for stage, extra in start_extra:
        start[stage - 1] += extra
    for stage, extra in stop_extra:
        stop[stage - 1] += extra
    return LineTiming(launch + np.concatenate(([0], np.cumsum(start))), launch + np.concatenate(([0], np.cumsum(stop))))


# Arrival times

def ramp(time, at, vdd=1.2, width=20 * PS):
    return np.clip((time - at) / width + 0.5, 0, 1) * vdd


def test_arrival_is_the_mid_swing_crossing():
    time = np.linspace(0, 2 * NS, 2001)
    waves = [("v(a0)", ramp(time, 0.5 * NS)), ("v(a1)", ramp(time, 0.6 * NS)), ("v(a2)", ramp(time, 0.75 * NS))]

    times = mismatch.arrival_times(time, waves, 0.6)

    np.testing.assert_allclose(times / PS, [500, 600, 750], atol=0.01)


def test_arrival_rejects_a_node_that_never_switches():
    time = np.linspace(0, 2 * NS, 201)
    with pytest.raises(MeasureError, match="v\\(a1\\) crosses 0.600 V 0 times"):
        mismatch.arrival_times(time, [("v(a0)", ramp(time, NS)), ("v(a1)", np.zeros_like(time))], 0.6)


def test_arrival_rejects_a_node_that_starts_high():
    time = np.linspace(0, 2 * NS, 201)
    with pytest.raises(MeasureError, match="starts at 1.200 V"):
        mismatch.arrival_times(time, [("v(b3)", np.full_like(time, 1.2))], 0.6)


def test_arrival_rejects_a_glitch():
    time = np.linspace(0, 2 * NS, 2001)
    glitch = ramp(time, 0.5 * NS) - ramp(time, 0.6 * NS) + ramp(time, 1.2 * NS)
    with pytest.raises(MeasureError, match="2 times up and 1 times down"):
        mismatch.arrival_times(time, [("v(a4)", glitch)], 0.6)


# Line figures

def test_ideal_line():
    timing = line()

    np.testing.assert_allclose(timing.stage_resolutions / PS, np.full(STAGES, 62.5))
    np.testing.assert_allclose(timing.code_edges / PS, 62.5 * np.arange(1, STAGES + 1))
    assert timing.span == pytest.approx(PERIOD)
    assert timing.t1 == pytest.approx(100 * PS)
    assert timing.t2 == pytest.approx(37.5 * PS)
    np.testing.assert_allclose(mismatch.inl(timing), np.zeros(STAGES), atol=1e-9)
    np.testing.assert_allclose(mismatch.stage_dnl(timing), np.zeros(STAGES), atol=1e-9)


def test_resolution_is_start_delay_less_stop_delay():
    timing = line(start_extra=[(5, 31.25 * PS)], stop_extra=[(9, 31.25 * PS)])

    assert timing.stage_resolutions[4] == pytest.approx(93.75 * PS)
    assert timing.stage_resolutions[8] == pytest.approx(31.25 * PS)
    assert mismatch.stage_dnl(timing)[4] == pytest.approx(0.5)
    assert mismatch.stage_dnl(timing)[8] == pytest.approx(-0.5)


def test_inl_counts_from_the_first_code_edge():
    # a wide first stage is zero-code offset and leaves no INL
    assert np.max(np.abs(mismatch.inl(line(start_extra=[(1, 40 * PS)])))) == pytest.approx(0, abs=1e-9)

    # stages of 2 LSB put the last of 32 edges 31 LSB off
    doubled = mismatch.inl(line(t1=162.5 * PS))
    assert doubled[-1] == pytest.approx(31)
    assert doubled[0] == pytest.approx(0)


def test_inl_of_one_wide_stage():
    inl = mismatch.inl(line(start_extra=[(10, 31.25 * PS)]))

    np.testing.assert_allclose(inl[:9], 0, atol=1e-9)
    np.testing.assert_allclose(inl[9:], 0.5)


@pytest.mark.parametrize("first, second", [(0.4, -0.6), (-0.6, 0.4), (0.6, -0.4), (-0.4, 0.6)])
def test_worst_stage_in_either_order(first, second):
    timing = line(start_extra=[(6, first * LSB), (20, second * LSB)])

    assert mismatch.figures(timing, line(), 0.63)["stage_dnl_max_lsb"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.4, -1.0), (-0.4, 1.0), (0.6, -1.0), (-0.6, 1.0)])
def test_worst_edge_in_either_order(first, second):
    # INL is first from code edge 6 and first + second from edge 20
    timing = line(start_extra=[(6, first * LSB), (20, second * LSB)])

    assert mismatch.figures(timing, line(), 0.63)["inl_max_lsb"] == pytest.approx(0.6)


def test_figures_of_a_known_line():
    measurement = line(t1=101 * PS)
    replica = line()
    figures = mismatch.figures(measurement, replica, 0.631)

    assert figures["vctrl_lock_v"] == 0.631
    assert figures["t1_ps"] == pytest.approx(101)
    assert figures["t2_ps"] == pytest.approx(37.5)
    assert figures["stage_dnl_max_lsb"] == pytest.approx(1 / 62.5)
    assert figures["inl_max_lsb"] == pytest.approx(31 / 62.5)
    assert figures["gain_error_pct"] == pytest.approx(32 / 2000 * 100)


def test_inl_takes_the_replica_lsb():
    # both lines 1% slow together: the replica sets a 1% longer LSB, so neither has INL
    slow = line(t1=101 * PS, t2=37.875 * PS)
    figures = mismatch.figures(slow, slow, 0.6)

    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["stage_dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("t1", [98 * PS, 102 * PS])
def test_gain_error_either_side(t1):
    assert mismatch.gain_error_pct(line(t1=t1), line()) == pytest.approx(64 / 2000 * 100)


def test_gain_error_is_against_the_replica():
    assert mismatch.gain_error_pct(line(), line(t1=102 * PS)) == pytest.approx(64 / 2064 * 100)


def test_swapped_chains_have_no_gain():
    swapped = line()
    swapped = LineTiming(swapped.stop, swapped.start)
    assert swapped.span == pytest.approx(-PERIOD)
    with pytest.raises(MeasureError, match="not positive"):
        mismatch.gain_error_pct(line(), swapped)


def test_line_rejects_missing_garbled_or_reordered_times():
    good = line()
    with pytest.raises(MeasureError, match="32 arrival times"):
        LineTiming(good.start[:-1], good.stop)
    with pytest.raises(MeasureError, match="not finite"):
        LineTiming(np.where(np.arange(STAGES + 1) == 7, np.nan, good.start), good.stop)
    with pytest.raises(MeasureError, match="leaves stage 4 before"):
        LineTiming(good.start, good.stop[[0, 1, 2, 4, 3, *range(5, STAGES + 1)]])


# Bias

def test_bias_drift_before_the_edge():
    time = np.linspace(0, 2 * NS, 201)
    vbn = 0.64 + 0.002 * (time > 1.5 * NS) + 1e-6 * time / NS

    assert mismatch.bias_drift(time, vbn, 1 * NS) == pytest.approx(1e-6, rel=0.02)
    assert mismatch.bias_drift(time, vbn, 1.8 * NS) == pytest.approx(0.002, rel=0.01)
    with pytest.raises(MeasureError):
        mismatch.bias_drift(time, vbn, 0.005 * NS)


# Search

def span(vctrl):
    """A replica 32(t1 - t2) that falls with vctrl, 2 ns at 0.63 V, curved like 1/I."""
    return 0.6 * NS + 1.4 * NS * ((0.63 - 0.25) / (vctrl - 0.25)) ** 2


def run_search(search, curve=span):
    while (vctrl := search.next()) is not None:
        search.add(vctrl, curve(vctrl))
    return search


def test_search_locks_within_tolerance():
    search = run_search(Search(0.65, 0.75, 0.3, 1.2))

    assert search.locked
    assert search.points[-1][0] == pytest.approx(0.63, abs=1e-3)
    assert abs(search.points[-1][1] - PERIOD) <= 1e-3 * PERIOD
    assert [point[0] for point in search.points[:2]] == [0.65, 0.75]
    assert len(search.points) <= 6


def test_search_of_a_hyperbola_locks_on_the_third_run():
    search = run_search(Search(0.65, 0.75, 0.3, 1.2), lambda vctrl: 0.76 * NS / (vctrl - 0.25))

    assert len(search.points) == 3
    assert search.points[-1][0] == pytest.approx(0.63, abs=1e-9)


def test_search_with_a_slope_locks_on_the_second_run():
    # the reciprocal of this curve is straight, 1.316 / ns per V
    curve = lambda vctrl: 0.76 * NS / (vctrl - 0.25)
    search = run_search(Search(0.6, 0.7, 0.3, 1.2, slope=1 / (0.76 * NS)), curve)

    assert len(search.points) == 2
    assert search.points[-1][0] == pytest.approx(0.63, abs=1e-9)


def test_search_with_a_rough_slope_goes_on_by_secant():
    search = run_search(Search(0.6, 0.7, 0.3, 1.2, slope=0.8 / (0.76 * NS)))

    assert search.locked and len(search.points) <= 5


def test_search_from_either_side():
    assert run_search(Search(0.5, 0.55, 0.3, 1.2)).locked
    assert run_search(Search(0.8, 0.7, 0.3, 1.2)).locked


def test_search_stops_by_count():
    with pytest.raises(SearchError, match="no lock after 3 runs"):
        run_search(Search(0.65, 0.75, 0.3, 1.2, runs=3))


def test_search_rejects_a_rising_curve():
    with pytest.raises(SearchError, match="does not fall"):
        run_search(Search(0.65, 0.75, 0.3, 1.2), lambda vctrl: PERIOD + (vctrl - 0.7) * 3.6 * NS)


def test_search_keeps_to_its_bounds():
    search = Search(0.65, 0.75, 0.64, 1.2)
    search.add(0.65, span(0.65))
    search.add(0.75, span(0.75))

    assert search.next() == 0.64


def test_search_rejects_bad_input():
    with pytest.raises(SearchError):
        Search(0.65, 0.75, 0.3, 1.2).add(0.65, float("nan"))
    with pytest.raises(SearchError):
        Search(0.65, 0.75, 0.3, 1.2).add(0.65, -PERIOD)
    with pytest.raises(ValueError):
        Search(0.65, 0.65, 0.3, 1.2)
    with pytest.raises(ValueError):
        Search(0.65, 0.75, 0.7, 1.2)
    with pytest.raises(ValueError):
        Search(0.65, 0.75, 0.3, 1.2, slope=-1.0)


# ngspice log

CLEAN_LOG = """\
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xmeas.xs15.xarb.m2
Note: Dynamic gmin stepping completed
Circuit: tdc mismatch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
No. of Data Rows : 981
"""


def test_clean_log_passes():
    assert mismatch.log_failures(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22: trouble with node xrep.a7",
    "Note: Transient op started",
    "Error: no such vector v(xmeas.a34)",
    "Error on line 12 : xmeas start_m stop_m tdc_line",
    "Could not find include file cells.spice",
])
def test_failed_run_is_caught(line):
    assert mismatch.log_failures(CLEAN_LOG + line + "\n") == [line]


STOPPED = """\
136: condition met: stop  when v(xmeas.a33) > 1.08 when v(xrep.a33) > 1.08
doAnalyses: Too many iterations without convergence
tran simulation interrupted
"""


def test_run_ended_by_its_stop_condition_passes():
    assert mismatch.log_failures(CLEAN_LOG + STOPPED) == []


def test_run_ended_without_its_stop_condition_fails():
    ended = STOPPED.split("\n", 1)[1]
    assert mismatch.log_failures(CLEAN_LOG + ended) == ended.strip().split("\n")


def test_empty_log_fails():
    assert mismatch.log_failures(" \n") == ["the log is empty"]


# Bench

def test_bench_refuses_to_run_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/tdc_mismatch.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)

    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout
