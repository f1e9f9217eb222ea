import numpy as np
import pytest

from tdc import lock_start
from tdc.waves import Waves

from synthetic import VDD, square, step

NS = 1e-9
PS = 1e-12
PERIOD = 2 * NS
STOP_DELAY = 5 * NS


def lock_waves(ratios, release=20 * NS, locked=None, swallowed=0):
    """Replica waves with one decision per entry of ratios (d / T), launched every 2T from 1 ns."""
    launches = 1 * NS + 2 * PERIOD * np.arange(len(ratios))
    difference = np.asarray(ratios) * PERIOD
    time = np.arange(0, launches[-1] + STOP_DELAY + difference.max() + 3 * PERIOD, 2 * PS)
    stop = launches + PERIOD
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(vctrl)": np.full_like(time, 0.5),
        "v(preset)": step(time, release, False),
        "v(locked)": np.zeros_like(time) if locked is None else step(time, locked, True),
        "v(a0)": square(time, launches, PERIOD),
        "v(a16)": square(time, (launches + (STOP_DELAY + difference) / 2)[swallowed:], PERIOD),
        "v(a32)": square(time, (launches + STOP_DELAY + difference)[swallowed:], PERIOD),
        "v(b0)": square(time, stop, PERIOD),
        "v(b16)": square(time, stop + STOP_DELAY / 2, PERIOD),
        "v(b32)": square(time, stop + STOP_DELAY, PERIOD),
    }
    return Waves("synthetic", time, columns)


def from_3t(count=70, final=1.0, dither=0.004):
    """Preset decisions at 3 T, then a fall to final and a dither of +-dither about it."""
    ratios = [3.0] * 5 + list(np.linspace(3.0, final, 20)) + [final + dither * (-1) ** k for k in range(count)]
    return ratios


def test_a_loop_that_comes_down_from_3t_ends_locked_at_t():
    values = lock_start.figures(lock_waves(from_3t(), release=20 * NS, locked=300 * NS))
    assert values["release_ns"] == pytest.approx(20, abs=0.01)
    assert values["d_release_t"] == pytest.approx(3.0, abs=1e-3)
    assert values["d_peak_t"] == pytest.approx(3.0, abs=1e-3)
    assert values["d_final_t"] == pytest.approx(1.0, abs=1e-3)
    assert values["lock_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert values["locked_ns"] == pytest.approx(300, abs=0.01)
    assert values["locked_at_t"] == 1


def test_pulses_lost_at_power_up_do_not_shift_the_pairing():
    # the first two launches never leave the starved chain, so the first edge at stage 16
    # belongs to the third launch; counting from power-up would add 2 x 2T to d
    values = lock_start.figures(lock_waves(from_3t(), release=20 * NS, locked=300 * NS, swallowed=2))
    assert values["d_release_t"] == pytest.approx(3.0, abs=1e-3)
    assert values["d_final_t"] == pytest.approx(1.0, abs=1e-3)


def test_the_half_chain_pairing_picks_equal_halves():
    launches = np.arange(0.0, 40.0, 4.0)
    # 5 ns a half, and the first launch lost ahead of stage 16
    middle = launches[1:] + 5.0
    end = middle + 5.0
    assert lock_start.halves_offset(launches, middle, end) == (1, 0)
    assert lock_start.halves_offset(launches, launches + 5.0, launches + 10.0) == (0, 0)


def test_a_loop_locked_at_3t_is_not_locked_at_t():
    values = lock_start.figures(lock_waves(from_3t(final=3.0), locked=300 * NS))
    assert values["d_final_t"] == pytest.approx(3.0, abs=1e-3)
    assert values["locked_at_end"] == 1
    assert values["locked_at_t"] == 0


def test_no_locked_flag_is_no_lock():
    values = lock_start.figures(lock_waves(from_3t()))
    assert values["locked_at_end"] == 0
    assert values["locked_at_t"] == 0


def test_too_few_decisions_after_release_fail():
    with pytest.raises(lock_start.dir_sweep.SweepError):
        lock_start.figures(lock_waves([3.0] * 14, release=20 * NS, locked=50 * NS))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert lock_start.main([str(tmp_path)]) == 1
    assert "no figures reported" in capsys.readouterr().out
