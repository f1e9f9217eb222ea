import numpy as np
import pytest

from tdc import clock_stop
from tdc.clock_stop import ClockStopError
from tdc.waves import Waves

from synthetic import VDD, square, step

NS = 1e-9
PS = 1e-12
PERIOD = 2 * NS
STOP_DELAY = 5 * NS
STROBE = 300 * PS
PULSE_DELAY = 350 * PS
PULSE_WIDTH = 1.2 * NS
FIRST = 1 * NS
LOCKED = 30 * NS


def pulses(time, rises, widths):
    wave = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        wave = np.maximum(wave, square(time, [rise], width))
    return wave


def stop_time(before=20):
    return FIRST + 2 * PERIOD * (before - 1) + PERIOD


def stop_waves(before=20, after=12, stopped=20, ratios_after=None, held_pump=False, drift=0.0,
               unlock=None, valid=(), lock_at=LOCKED, clock_high=True, extra_pulse=None):
    """Replica, clock and loop waves around a clock held high for stopped periods.

    The stop comes at the clock edge that launches the stop chain of the last decision before
    it, so the stop chain and its strobe stay high until restart. The stop chain is longer than
    2T, so two decisions are in flight when the clock stops. ratios_after gives d / T of the
    decisions after restart (default T). held_pump keeps the pump pulse of the decision in flight
    open to the end of the stop and ramps vctrl at 2 mV/ns, the old failure. drift is the vctrl
    slope in V/s while stopped. unlock is (fall, rise) of locked after restart, with preset high
    between them. valid holds the moments of valid pulses, and extra_pulse the moment of a pump
    pulse that no strobe opened.
    """
    ratios_after = [1.0] * after if ratios_after is None else list(ratios_after)
    launches_before = FIRST + 2 * PERIOD * np.arange(before)
    stop = stop_time(before)
    restart = stop + stopped * PERIOD
    launches_after = restart + 2 * PERIOD * np.arange(len(ratios_after))
    launches = np.concatenate([launches_before, launches_after])
    difference = np.concatenate([np.full(before, 1.0), ratios_after]) * PERIOD
    end = launches[-1] + STOP_DELAY + 4 * PERIOD
    time = np.arange(0, end, 5 * PS)

    clock_rises = [moment for moment in FIRST + PERIOD * np.arange(int(end / PERIOD))
                   if moment <= stop + PS or moment >= restart - PS]
    clock = square(time, clock_rises, PERIOD / 2)
    if clock_high:
        clock = np.maximum(clock, square(time, [stop], restart - stop - PERIOD / 2))

    # Every stop pulse lasts T, except the one launched at the stop, which lasts to restart
    stops = launches + PERIOD
    widths = np.where(np.isclose(stops, stop, rtol=0, atol=PS), restart - stop, PERIOD)
    strobe = stops + STOP_DELAY + STROBE
    pulse_widths = np.where(np.isclose(stops, stop, rtol=0, atol=PS) & held_pump, restart - strobe - PULSE_DELAY + PERIOD,
                            PULSE_WIDTH)
    pulse = pulses(time, strobe + PULSE_DELAY, pulse_widths)
    if extra_pulse is not None:
        pulse = np.maximum(pulse, square(time, [extra_pulse], PULSE_WIDTH))

    in_flight = stop + STOP_DELAY + STROBE + PULSE_DELAY
    control = np.full_like(time, 0.5)
    stopped_part = np.clip(time - in_flight - PULSE_WIDTH, 0, restart - in_flight - PULSE_WIDTH)
    control = control + (2e6 if held_pump else drift) * stopped_part
    locked = step(time, lock_at, True)
    preset = step(time, 10 * NS, False)
    if unlock:
        locked = np.minimum(locked, np.maximum(step(time, unlock[0], False), step(time, unlock[1], True)))
        preset = np.maximum(preset, np.minimum(step(time, unlock[0], True), step(time, unlock[1] - 40 * NS, False)))

    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock,
        "v(vctrl)": control,
        "v(vbn)": control + 0.1,
        "v(preset)": preset,
        "v(locked)": locked,
        "v(valid)": square(time, list(valid), PERIOD / 2),
        "v(dir)": np.zeros_like(time),
        "v(tick)": np.zeros_like(time),
        "v(pulse)": pulse,
        "v(strobe_stop_rep)": pulses(time, strobe, widths),
        "v(a0)": square(time, launches, PERIOD),
        "v(a16)": square(time, launches + (STOP_DELAY + difference) / 2, PERIOD),
        "v(a32)": square(time, launches + STOP_DELAY + difference, PERIOD),
        "v(b0)": pulses(time, stops, widths),
        "v(b16)": pulses(time, stops + STOP_DELAY / 2, widths),
        "v(b32)": pulses(time, stops + STOP_DELAY, widths),
    }
    return Waves("synthetic", time, columns), stop, restart


def test_a_clean_stop_keeps_the_lock():
    waves, stop, restart = stop_waves(drift=1e3)
    values = clock_stop.figures(waves)
    assert values["stop_ns"] == pytest.approx(stop / NS, abs=0.01)
    assert values["stopped_ns"] == pytest.approx(40, abs=0.01)
    assert values["stop_strobes"] == 2
    assert values["strobe_held_high"] == 1
    assert values["stop_pulses"] == 2
    assert values["stray_pulses"] == 0
    assert values["pump_open_ns"] == pytest.approx(2 * PULSE_WIDTH / NS, abs=0.02)
    assert values["pump_open_at_restart"] == 0
    closed = (STOP_DELAY + STROBE + PULSE_DELAY + PULSE_WIDTH) / NS
    assert values["last_pulse_closed_ns"] == pytest.approx(closed, abs=0.01)
    # 1 mV/us from the last pulse on
    assert values["vctrl_pumped_mv"] == pytest.approx(10 * 1e-3, rel=1e-3)
    assert values["vctrl_tail_mv"] == pytest.approx(10 * 1e-3, rel=1e-3)
    assert values["drift_ns"] == pytest.approx(40 - closed - 10, abs=0.01)
    assert values["vctrl_drift_mv"] == pytest.approx(values["drift_ns"] * 1e-3, rel=1e-3)
    assert values["vbn_drift_mv"] == pytest.approx(values["drift_ns"] * 1e-3, rel=1e-3)
    assert values["valid_in_stop"] == 0
    assert values["locked_fell_after_restart"] == 0
    assert values["preset_after_restart"] == 0
    assert values["d_first_after_t"] == pytest.approx(1.0, abs=1e-3)
    assert values["recovery_decisions"] == 0
    assert values["recovery_cycles"] == 0
    assert clock_stop.healthy(values)


def test_a_held_pump_ramps_vctrl_and_fails():
    waves, _, _ = stop_waves(held_pump=True)
    values = clock_stop.figures(waves)
    assert values["pump_open_at_restart"] == 1
    assert values["vctrl_drift_mv"] > 50
    assert not clock_stop.healthy(values)


def test_a_pump_pulse_that_no_strobe_opened_fails():
    waves, _, _ = stop_waves(extra_pulse=stop_time() + 20 * NS)
    values = clock_stop.figures(waves)
    assert values["stop_pulses"] == 3
    assert values["stray_pulses"] == 1
    assert not clock_stop.healthy(values)


def test_each_strobe_opens_one_pulse():
    assert clock_stop.stray_pulses([1.5, 3.5], [1.0, 3.0], period=2.0) == 0
    assert clock_stop.stray_pulses([1.5, 1.9], [1.0], period=2.0) == 1
    assert clock_stop.stray_pulses([5.5], [1.0], period=2.0) == 1


def test_recovery_counts_to_the_decision_back_within_two_percent():
    waves, _, restart = stop_waves(ratios_after=[1.3, 1.2, 1.1, 1.05, 1.01] + [1.0] * 8)
    values = clock_stop.figures(waves)
    assert values["d_first_after_t"] == pytest.approx(1.3, abs=1e-3)
    assert values["error_after_restart_pct"] == pytest.approx(30, abs=0.1)
    assert values["recovery_decisions"] == 4
    assert values["recovery_cycles"] == pytest.approx(8, abs=1e-6)
    assert clock_stop.healthy(values)


def test_a_loss_of_lock_counts_until_locked_rises_again():
    restart = stop_time() + 20 * PERIOD
    waves, _, _ = stop_waves(ratios_after=[1.1, 1.05] + [1.0] * 30, unlock=(restart + 9 * NS, restart + 101 * NS))
    values = clock_stop.figures(waves)
    assert values["locked_fell_after_restart"] == 1
    assert values["preset_after_restart"] == 1
    assert values["recovery_cycles"] == pytest.approx(50.5, abs=0.01)
    assert values["recovery_decisions"] == 26


def test_a_loop_still_off_at_the_end_has_no_recovery():
    waves, _, _ = stop_waves(ratios_after=[1.0] * 10 + [1.1])
    values = clock_stop.figures(waves)
    assert np.isnan(values["recovery_cycles"])
    assert not clock_stop.healthy(values)


def test_a_code_delivered_while_stopped_fails():
    waves, _, _ = stop_waves(valid=[stop_time() + 20 * NS])
    values = clock_stop.figures(waves)
    assert values["valid_in_stop"] == 1
    assert not clock_stop.healthy(values)


def test_a_clock_that_never_stops_is_an_error():
    waves, _, _ = stop_waves(stopped=1)
    with pytest.raises(ClockStopError, match="never stopped"):
        clock_stop.figures(waves)


def test_a_clock_stopped_low_is_an_error():
    waves, _, _ = stop_waves(clock_high=False)
    with pytest.raises(ClockStopError, match="stay high"):
        clock_stop.figures(waves)


def test_a_stop_before_lock_is_an_error():
    waves, _, _ = stop_waves(lock_at=200 * NS)
    with pytest.raises(ClockStopError, match="locked was low"):
        clock_stop.figures(waves)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert clock_stop.main([str(tmp_path)]) == 1
    assert "no figures reported" in capsys.readouterr().out


def test_main_fails_on_a_void_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Error: time reversal (12 ps) in Icarus Shim VPI!\n")
    assert clock_stop.main([str(tmp_path)]) == 1
    assert "void" in capsys.readouterr().out
