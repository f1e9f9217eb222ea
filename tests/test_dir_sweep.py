import re

import numpy as np
import pytest

from tdc import dir_sweep
from tdc.dir_sweep import SweepError
from tdc.waves import Waves

from synthetic import square

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 2 * NS
RAMP = 20 * PS
STOP_DELAY = 5 * NS
END_DECISION = 100 * PS
MID_DECISION = 60 * PS
STROBE = 280 * PS
DIR_DELAY = 250 * PS
PULSE_DELAY = 350 * PS
PULSE_WIDTH = 1.5 * NS
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# one decision a step from vctrl = vdd at 0.2 T to the floor at 2.4 T, none within the tie band of T
SWEEP = [0.2, 0.5, 0.8, 1.1, 1.4, 1.8, 2.2, 2.3, 2.5]



def levels(time, changes, initial):
    """A wave that steps to each (moment, high) in changes, with RAMP edges."""
    wave = np.full_like(time, VDD if initial else 0.0)
    for moment, high in changes:
        target = VDD if high else 0.0
        share = np.clip((time - moment) / RAMP + 0.5, 0, 1)
        wave = np.where(time >= moment - RAMP, wave * (1 - share) + target * share, wave)
    return wave


def sweep_waves(ratios, slow=None, first=1 * NS, glitch=None, skew=None, floor_points=2, floor=0.0, preset=True):
    """Replica and detector waves for one decision per entry of ratios (d / T).

    slow gives dir at each decision (default: the right reading). glitch is the index of a
    decision whose dir flips back in the middle of its pump pulse. skew maps the index of a
    decision to the share of T by which its middle-stage d exceeds its end d. vctrl holds vdd over
    the first decision unless preset is False, and falls to floor in time for the last
    floor_points decisions.
    """
    ratios = [0.3] + list(ratios)
    if slow is None:
        slow = [ratio > 1 for ratio in ratios[1:]]
    slow = [False] + list(slow)
    launches = first + 2 * PERIOD * np.arange(len(ratios))
    difference = np.array(ratios) * PERIOD
    end = launches[-1] + STOP_DELAY + max(difference) + 2 * PERIOD + 2 * NS
    time = np.arange(0, end, 2 * PS)

    stop = launches + PERIOD
    start_end = launches + STOP_DELAY + difference
    mid_extra = np.zeros(len(ratios))
    for index, share in (skew or {}).items():
        mid_extra[index + 1] = share * PERIOD
    share = dir_sweep.MID_STAGE / 32
    start_mid = launches + (STOP_DELAY + difference + mid_extra) * share
    stop_end = stop + STOP_DELAY
    stop_mid = stop + STOP_DELAY * share
    strobe_stop = stop_end + STROBE
    strobe_mid = stop_mid + STROBE

    stop_first = difference > PERIOD
    mid_stop_first = difference > dir_sweep.HANDOVER * PERIOD
    end_settle = np.where(stop_first, stop_end, start_end) + END_DECISION
    mid_settle = np.where(mid_stop_first, stop_mid, start_mid) + MID_DECISION
    pulse = strobe_stop + PULSE_DELAY

    held = stop_end[1] + 0.1 * NS if preset else 0.0
    reached = launches[-floor_points] - dir_sweep.SETTLE - 0.1 * NS if floor_points else end + 1 * NS
    control = np.interp(time, [0, held, reached, end + 2 * NS], [VDD, VDD, floor, floor])

    changes = []
    for k, value in enumerate(slow):
        changes.append((strobe_stop[k] + DIR_DELAY, value))
        if k == glitch:
            changes.append((pulse[k] + PULSE_WIDTH / 2, not value))
    direction = levels(time, changes, False)

    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(vctrl)": control,
        "v(a0)": square(time, launches, PERIOD),
        "v(a21)": square(time, start_mid, PERIOD),
        "v(a32)": square(time, start_end, PERIOD),
        "v(b0)": square(time, stop, PERIOD),
        "v(b21)": square(time, stop_mid, PERIOD),
        "v(b32)": square(time, stop_end, PERIOD),
        "v(q_end)": square(time, end_settle[~stop_first], 500 * PS),
        "v(qb_end)": square(time, end_settle[stop_first], 500 * PS),
        "v(q_mid)": square(time, mid_settle[~mid_stop_first], 500 * PS),
        "v(qb_mid)": square(time, mid_settle[mid_stop_first], 500 * PS),
        "v(strobe_stop)": square(time, strobe_stop, 300 * PS),
        "v(strobe_mid)": square(time, strobe_mid, 300 * PS),
        "v(dir)": direction,
        "v(dirb)": VDD - direction,
        "v(pulse)": square(time, pulse, PULSE_WIDTH),
    }
    return Waves("synthetic", time, columns)


def write_wrdata(path, waves):
    names = list(dir_sweep.NAMES)
    table = np.column_stack([waves.time] + [waves[name] for name in names])
    header = " ".join(["time"] + names)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table)
    path.write_text(f"{header}\n{rows}\n")


# Known sweep

def test_right_readings_give_no_wrong_point_and_the_known_figures():
    values = dir_sweep.figures(sweep_waves(SWEEP))

    assert values["dir_wrong_points"] == 0
    assert values["dir_tie_points"] == 0
    assert values["dir_points"] == len(SWEEP)
    assert values["d_low_t"] == pytest.approx(0.2, abs=1e-3)
    assert values["d_high_t"] == pytest.approx(2.5, abs=1e-3)
    assert values["d_floor_t"] == pytest.approx(2.4, abs=1e-3)
    assert values["floor_points"] == 2
    assert values["dir_unsteady_points"] == 0
    assert values["capture_margin_end_ps"] == pytest.approx((STROBE - END_DECISION) / PS, abs=1)
    assert values["capture_margin_mid_ps"] == pytest.approx((STROBE - MID_DECISION) / PS, abs=1)
    assert values["strobe_stop_delay_ps"] == pytest.approx(STROBE / PS, abs=1)
    assert values["strobe_mid_delay_ps"] == pytest.approx(STROBE / PS, abs=1)
    assert values["dir_lead_ps"] == pytest.approx((PULSE_DELAY - DIR_DELAY) / PS, abs=1)
    assert values["end_unreset_points"] == 0
    assert values["mid_unreset_points"] == 0


def test_pairing_follows_each_launch_when_the_line_holds_two_edges():
    # 32 t1 up to 5 ns + 4.4 T is four launches in flight
    found, lost = dir_sweep.decisions(
        *[np.array(edges) for edges in (
            [0, 4, 8, 12], [3, 7.5, 12, 16.5], [6, 11, 16, 21], [2, 6, 10, 14], [4, 8, 12, 16], [6, 10, 14, 18])],
        [False] * 6, period=2)
    assert [decision.difference for decision in found] == [2, 3, 4, 5]
    assert lost == 0
    assert [decision.stop_end for decision in found] == [6, 10, 14, 18]


def test_a_swallowed_pulse_is_not_paired_with_a_later_launch():
    # the pulse launched at 4 never arrives, so 11 and 15 would pair with 4 and 8
    with pytest.raises(SweepError, match="jumps"):
        dir_sweep.paired_delays([0, 4, 8, 12], [3, 11, 15], False, False, period=2.0)
    # the last pulse never arrives although the run went on long enough
    delays, lost = dir_sweep.paired_delays([0, 4, 8, 12], [3, 7, 11], False, False, period=2.0, end=30.0)
    assert lost == 1
    # still in flight when the run ends
    delays, lost = dir_sweep.paired_delays([0, 4, 8, 12], [3, 7, 11], False, False, period=2.0, end=16.0)
    assert np.isnan(delays[3])
    assert lost == 0


def test_levels_that_differ_at_the_start_cannot_be_paired():
    with pytest.raises(SweepError):
        dir_sweep.paired_delays([0, 4], [3, 7], False, True)
    with pytest.raises(SweepError):
        dir_sweep.paired_delays([0, 4], [3, 7, 11], False, False)


def test_a_sweep_cut_short_by_a_lost_pulse_says_so():
    # the line swallows the start pulses launched after the floor decisions
    waves = sweep_waves(SWEEP + [2.5, 2.5], floor_points=4)
    columns = dict(waves.columns)
    cut = waves.time > waves.time[-1] - 7 * NS
    columns["v(a32)"] = np.where(cut, 0.0, columns["v(a32)"])
    with pytest.raises(SweepError, match="lost"):
        dir_sweep.figures(Waves("cut", waves.time, columns))


# Wrong readings

@pytest.mark.parametrize("index", [1, 5, 8])
def test_one_wrong_reading_is_counted_below_and_above_t(index):
    slow = [ratio > 1 for ratio in SWEEP]
    slow[index] = not slow[index]
    assert dir_sweep.figures(sweep_waves(SWEEP, slow))["dir_wrong_points"] == 1


def test_reading_past_4t_is_reported_apart():
    ratios = SWEEP[:-2] + [2.8, 3.4, 4.0, 4.6, 4.6]
    slow = [ratio > 1 for ratio in ratios]
    slow[-1] = False
    values = dir_sweep.figures(sweep_waves(ratios, slow))
    assert values["dir_wrong_points"] == 0
    assert values["dir_wrong_above_4t"] == 1
    assert values["dir_points"] == len(ratios) - 2


def test_a_tie_at_t_is_not_judged_either_way():
    ratios = SWEEP[:3] + [1.0] + SWEEP[3:]
    for reading in (False, True):
        slow = [ratio > 1 for ratio in SWEEP[:3]] + [reading] + [ratio > 1 for ratio in SWEEP[3:]]
        values = dir_sweep.figures(sweep_waves(ratios, slow))
        assert values["dir_wrong_points"] == 0
        assert values["dir_tie_points"] == 1


def test_a_decision_whose_d_moved_in_flight_is_not_judged():
    slow = [ratio > 1 for ratio in SWEEP]
    slow[5] = False
    # 1.8 T at the end and 1.5 T at the middle stage, either side of the handover at 1.52 T
    values = dir_sweep.figures(sweep_waves(SWEEP, slow, skew={5: -0.3}))
    assert values["dir_wrong_points"] == 0
    assert values["dir_unsteady_points"] == 1
    # 1.8 T and 1.65 T, steady, so the wrong reading counts
    assert dir_sweep.figures(sweep_waves(SWEEP, slow, skew={5: -0.15}))["dir_wrong_points"] == 1
    slow[6] = False
    # 2.2 T at the end and 1.8 T at the middle stage, too far apart
    assert dir_sweep.figures(sweep_waves(SWEEP, slow, skew={5: -0.3, 6: -0.4}))["dir_unsteady_points"] == 2


def test_dir_that_moves_under_the_pump_pulse_is_wrong():
    assert dir_sweep.figures(sweep_waves(SWEEP, glitch=4))["dir_wrong_points"] == 1


def test_the_rule_on_single_readings():
    assert dir_sweep.wrong(dir_sweep.Reading(0.5 * PERIOD, True, 0))
    assert not dir_sweep.wrong(dir_sweep.Reading(0.5 * PERIOD, False, 0))
    assert dir_sweep.wrong(dir_sweep.Reading(3.5 * PERIOD, False, 0))
    assert not dir_sweep.wrong(dir_sweep.Reading(3.5 * PERIOD, True, 0))
    assert dir_sweep.wrong(dir_sweep.Reading(1.5 * PERIOD, None, 0))


# Worst margin

def test_the_smaller_margin_wins_in_either_order():
    strobe = np.array([10.0, 20.0])
    for decided in ([9.0, 19.5], [9.5, 19.0]):
        margin, delay, unreset = dir_sweep.worst_margin(strobe, decided, [(9.8, 1.5), (19.8, 1.5)], 1.0, 0.01,
                                                        period=2.0)
        assert margin == pytest.approx(0.5)
        assert delay == pytest.approx(0.2)
        assert unreset == 0


def test_a_latch_that_never_reset_is_counted_not_judged():
    margin, _, unreset = dir_sweep.worst_margin([10.0, 20.0], [np.nan, 19.5], [(9.8, 1.5), (19.8, 1.5)], 1.0, 0.01,
                                                period=2.0)
    assert margin == pytest.approx(0.5)
    assert unreset == 1
    with pytest.raises(SweepError):
        dir_sweep.worst_margin([10.0], [np.nan], [(9.8, 1.5)], 1.0, 0.01, period=2.0)


def test_a_tie_decision_does_not_set_the_margin():
    margin, _, _ = dir_sweep.worst_margin([10.0, 20.0], [9.0, 19.99], [(9.8, 1.5), (19.8, 1.0)], 1.0, 0.01,
                                          period=2.0)
    assert margin == pytest.approx(1.0)


def test_the_decision_is_the_first_rise_after_reset_not_the_turnover():
    time = np.arange(0, 6 * NS, 1 * PS)
    # start first at 1 ns, stop at 1.5 ns, start falls at 2 ns with stop high, so the
    # latch turns over at 2.2 ns, after the strobe at 1.8 ns
    start = square(time, [1 * NS], 1 * NS)
    stop = square(time, [1.5 * NS], 1 * NS)
    q = square(time, [1.1 * NS], 1.0 * NS)
    qb = square(time, [2.2 * NS], 0.3 * NS)
    decided = dir_sweep.decision_times(time, start, stop, (q, qb), VDD / 2, [1.8 * NS])
    assert decided[0] == pytest.approx(1.1 * NS, abs=2 * PS)

    # a decision 100 ps after its strobe is read as a negative margin
    late = square(time, [1.9 * NS], 0.5 * NS)
    decided = dir_sweep.decision_times(time, start, stop, (late, np.zeros_like(time)), VDD / 2, [1.8 * NS])
    assert 1.8 * NS - decided[0] == pytest.approx(-100 * PS, abs=2 * PS)


# Coverage and bad input

def test_a_sweep_that_misses_a_band_fails():
    # every decision from T to 2T moved in flight, so none is judged
    unsteady = {index: -0.4 for index, ratio in enumerate(SWEEP) if 1 <= ratio <= 2}
    with pytest.raises(SweepError, match="1.0-2.0"):
        dir_sweep.figures(sweep_waves(SWEEP, skew=unsteady))
    unsteady = {index: -0.4 for index, ratio in enumerate(SWEEP) if ratio > 2}
    with pytest.raises(SweepError, match="2.0-4.0"):
        dir_sweep.figures(sweep_waves(SWEEP, skew=unsteady))
    with pytest.raises(SweepError, match=r"in -1.0 T"):
        dir_sweep.figures(sweep_waves([1.1, 1.2, 1.4, 1.6, 1.8, 1.9]))


def test_a_floor_below_2t_needs_no_decision_past_2t():
    values = dir_sweep.figures(sweep_waves([0.3, 0.6, 0.9, 1.2, 1.5, 1.6, 1.6]))
    assert values["d_floor_t"] == pytest.approx(1.6, abs=1e-3)
    assert values["dir_points"] == 7


def test_a_sweep_that_ends_before_the_floor_fails():
    with pytest.raises(SweepError, match="before the floor"):
        dir_sweep.figures(sweep_waves(SWEEP, floor=0.2))
    with pytest.raises(SweepError, match="1 decisions after"):
        dir_sweep.figures(sweep_waves(SWEEP, floor_points=1))
    with pytest.raises(SweepError, match="before the floor"):
        dir_sweep.figures(sweep_waves(SWEEP, floor_points=0))


def test_a_sweep_that_leaves_vdd_too_soon_fails():
    with pytest.raises(SweepError, match="top of the control range"):
        dir_sweep.figures(sweep_waves(SWEEP, preset=False))


def test_the_floor_starts_where_vctrl_last_falls_below_it():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert dir_sweep.floor_start(time, [1.2, 0.5, 0.0, 0.0, 0.0]) == 2.0
    assert dir_sweep.floor_start(time, [1.2, 0.0, 0.1, 0.0, 0.0]) == 3.0
    assert dir_sweep.floor_start(time, [1.2, 0.5, 0.0, 0.0, 0.1]) is None


def test_main_prints_the_figures(tmp_path, capsys):
    write_wrdata(tmp_path / dir_sweep.DATA, sweep_waves(SWEEP))
    assert dir_sweep.main([str(tmp_path)]) == 0
    printed = dict(FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines())
    assert float(printed["dir_wrong_points"]) == 0
    assert float(printed["capture_margin_end_ps"]) == pytest.approx(180, abs=1)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert dir_sweep.main([str(tmp_path)]) == 1
    (tmp_path / dir_sweep.DATA).write_text("time v(vdd)\n0 1.2\n1e-9 oops\n")
    assert dir_sweep.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "no figures reported" in out
    assert not FIGURE.search(out)
