import math
import re

import numpy as np
import pytest

from tdc import noise, noise_post
from tdc.measure import LSB
from tdc.noise import NoiseError, Transition

PS = 1e-12
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def decades(low, high, per_decade=10):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.geomspace(low, high, count)


def write_spectrum(path, vector, frequency, amplitude):
    rows = "".join(f" {f:.10e}  {a:.10e} \n" for f, a in zip(frequency, amplitude))
    path.write_text(f" frequency         {vector}  \n" + rows)
    return path


# Charge noise of one transition

def test_white_noise_gives_the_textbook_sigma():
    frequency = decades(1e6, 100e9)
    density = np.full(frequency.size, 4e-24)

    # sqrt(4e-24 * 50e-12 / 2) / 20e-6 = 0.5 ps
    assert noise.transition_jitter(frequency, density, 50 * PS, 20e-6) == pytest.approx(0.5 * PS, rel=0.01)
    assert noise.effective_density(frequency, density, 50 * PS) == pytest.approx(4e-24, rel=0.01)


def test_sigma_grows_as_the_root_of_the_window_and_ignores_the_current_sign():
    frequency = decades(1e6, 100e9)
    density = np.full(frequency.size, 1e-24)
    short = noise.transition_jitter(frequency, density, 40 * PS, 30e-6)

    assert noise.transition_jitter(frequency, density, 160 * PS, 30e-6) == pytest.approx(2 * short, rel=0.01)
    assert noise.transition_jitter(frequency, density, 40 * PS, -30e-6) == pytest.approx(short, rel=1e-9)
    assert noise.transition_jitter(frequency, density, 40 * PS, 60e-6) == pytest.approx(short / 2, rel=1e-9)


def test_noise_far_above_the_window_counts_less_than_white():
    frequency = decades(1e6, 100e9)
    white = np.full(frequency.size, 1e-24)
    # the same level below 1 GHz, a hundred times lower above 10 GHz
    falling = np.where(frequency < 1e9, 1e-24, np.where(frequency > 10e9, 1e-26, 1e-24 * (1e9 / frequency) ** 2))
    window = 50 * PS

    assert noise.charge_variance(frequency, falling, window) < 0.5 * noise.charge_variance(frequency, white, window)


def test_charge_variance_rejects_bad_input():
    frequency = decades(1e6, 1e9)
    density = np.full(frequency.size, 1e-24)
    with pytest.raises(NoiseError):
        noise.charge_variance(frequency, density, 0.0)
    with pytest.raises(NoiseError):
        noise.charge_variance(frequency[::-1], density, 50 * PS)
    with pytest.raises(NoiseError):
        noise.charge_variance(frequency, np.where(frequency > 1e8, 0.0, density), 50 * PS)
    with pytest.raises(NoiseError):
        noise.transition_jitter(frequency, density, 50 * PS, 0.0)


def test_buffer_adds_its_two_transitions_in_power():
    frequency = decades(1e6, 100e9)
    fall = Transition(frequency, np.full(frequency.size, 4e-24), 50 * PS, 20e-6)
    rise = Transition(frequency, np.full(frequency.size, 9e-24), 50 * PS, 40e-6)

    # 0.5 ps and 0.375 ps
    assert noise.buffer_jitter(fall, rise) == pytest.approx(0.625 * PS, rel=0.01)


# Band power

def test_band_power_of_flat_and_falling_densities():
    frequency = decades(1e6, 10e9)

    assert noise.band_power(frequency, np.full(frequency.size, 2e-16), 1e6, 10e9) == pytest.approx(2e-16 * (10e9 - 1e6), rel=1e-9)
    assert noise.band_power(frequency, 1e-10 / frequency, 1e6, 10e9) == pytest.approx(1e-10 * math.log(1e4), rel=1e-9)
    assert noise.band_power(frequency, 1e-10 / frequency, 3e6, 5e8) == pytest.approx(1e-10 * math.log(5e8 / 3e6), rel=1e-9)
    assert noise.band_power(frequency, 1e6 / frequency ** 2, 1e6, 10e9) == pytest.approx(1e6 * (1 / 1e6 - 1 / 10e9), rel=1e-9)


def test_band_power_outside_the_spectrum_fails():
    frequency = decades(1e6, 1e9)
    density = np.full(frequency.size, 1e-16)
    with pytest.raises(NoiseError):
        noise.band_power(frequency, density, 1e6, 10e9)
    with pytest.raises(NoiseError):
        noise.band_power(frequency, density, 1e5, 1e9)
    with pytest.raises(NoiseError):
        noise.band_power(frequency, density, 1e8, 1e7)


# Line

def test_sensitivity_is_negative_and_scaled_by_the_stages():
    slope = noise.line_sensitivity(171.95 * PS, 178.26 * PS, 0.6446, 0.6346)

    assert slope == pytest.approx(-32 * 6.31 * PS / 0.01, rel=1e-6)


def test_sensitivity_rejects_swapped_runs():
    with pytest.raises(NoiseError):
        noise.line_sensitivity(171.95 * PS, 178.26 * PS, 0.6346, 0.6446)
    with pytest.raises(NoiseError):
        noise.line_sensitivity(178.26 * PS, 171.95 * PS, 0.6446, 0.6346)


def test_end_of_line_adds_stages_in_power_and_vbn_once():
    assert noise.end_of_line(0.5 * PS, 0.2 * PS, 1.4 * PS) == pytest.approx(math.sqrt(32 * 0.29 + 1.96) * PS)
    assert noise.end_of_line(0.2 * PS, 0.5 * PS, 0.0) == pytest.approx(noise.end_of_line(0.5 * PS, 0.2 * PS, 0.0))
    with pytest.raises(NoiseError):
        noise.end_of_line(0.5 * PS, math.nan, 1.0 * PS)


# Deck output

def test_scalars_are_read_exactly(tmp_path):
    path = tmp_path / "scalars.txt"
    path.write_text("a = 1.5000000000e-12\nb#branch = -2.0e-05\n\nv(c) = 6.0e-01\n")
    assert noise.read_scalars(path, ("a", "b#branch", "v(c)")) == {"a": 1.5e-12, "b#branch": -2e-5, "v(c)": 0.6}


@pytest.mark.parametrize("text", [
    "a = 1\n",
    "a = 1\nb = 1.2.3\n",
    "a = 1\nb = 2\nb = 3\n",
    "a = 1\nb = nan\n",
    "a = 1\nb = 2\nc = 3\n",
    "a = 1\nb 2\n",
])
def test_garbled_scalars_fail(tmp_path, text):
    path = tmp_path / "scalars.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise.read_scalars(path, ("a", "b"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_scalars(tmp_path / "none.txt", ("a",))
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "none.txt", "onoise_spectrum")


def test_spectrum_with_a_silent_point_fails(tmp_path):
    frequency = decades(1e6, 1e9)
    amplitude = np.full(frequency.size, 1e-12)
    good = write_spectrum(tmp_path / "good.txt", "inoise_spectrum", frequency, amplitude)
    assert noise.read_spectrum(good, "inoise_spectrum")[1] == pytest.approx(amplitude)

    amplitude[3] = 0
    silent = write_spectrum(tmp_path / "silent.txt", "inoise_spectrum", frequency, amplitude)
    with pytest.raises(NoiseError):
        noise.read_spectrum(silent, "inoise_spectrum")


# Post script on a synthetic run

WHITE = {"starved_fall": 2e-24, "starved_rise": 3e-23, "fixed_fall": 5e-24, "fixed_rise": 3e-23}
WINDOW = {"starved_fall": 80 * PS, "starved_rise": 90 * PS, "fixed_fall": 55 * PS, "fixed_rise": 57 * PS}
CURRENT = {"starved_fall": -22e-6, "starved_rise": 270e-6, "fixed_fall": -76e-6, "fixed_rise": 270e-6}
VBN_DENSITY = 4e-19


def scalars(**changes):
    values = {
        "vctrl_now": 0.6327, "t1": 175 * PS, "t2": 175 * PS - LSB, "lock_error": 0.01 * PS, "iterations": 6, "converged": 1,
        "vbn_lock": 0.6396, "vctrl_gain": 0.449, "vbn_plus": 0.6446, "vbn_minus": 0.6346,
        "t1_plus": 171.95 * PS, "t1_minus": 178.26 * PS, "v(half)": 0.6,
        "onoise_total": math.sqrt(VBN_DENSITY * (10e9 - 1e6)), "poly_ohms": 613.7,
    }
    for name in noise_post.TRANSITIONS:
        values[f"dt_{name}"] = WINDOW[name]
        values[f"v({name})"] = 0.6 + CURRENT[name] * 1.0
        values[f"vhold_{name}#branch"] = CURRENT[name]
    values.update(changes)
    return values


def write_run(folder, values=None, poly=1.0):
    values = scalars() if values is None else values
    lines = (f"{name} = {value if isinstance(value, str) else format(value, '.10e')}\n" for name, value in values.items())
    (folder / noise_post.SCALARS).write_text("".join(lines))
    frequency = decades(1e6, 100e9)
    for name, level in WHITE.items():
        write_spectrum(folder / f"noise_{name}.txt", "inoise_spectrum", frequency, np.full(frequency.size, math.sqrt(level)))
    frequency = decades(1e6, 10e9)
    write_spectrum(folder / "noise_vbn.txt", "onoise_spectrum", frequency, np.full(frequency.size, math.sqrt(VBN_DENSITY)))
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 613.7)
    frequency = np.array([1e6, 1e7])
    write_spectrum(folder / "noise_poly.txt", "onoise_spectrum", frequency, np.full(2, thermal * math.sqrt(poly)))
    write_spectrum(folder / "noise_reference.txt", "onoise_spectrum", frequency, np.full(2, thermal))
    return folder


def figures_of(output):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, output.splitlines()) if match}


def expected_figures():
    sigma = {name: math.sqrt(WHITE[name] * WINDOW[name] / 2) / abs(CURRENT[name]) for name in WHITE}
    starved = math.hypot(sigma["starved_fall"], sigma["starved_rise"])
    fixed = math.hypot(sigma["fixed_fall"], sigma["fixed_rise"])
    vbn = 32 * 6.31 * PS / 0.01 * math.sqrt(VBN_DENSITY * (10e9 - 1e6))
    total = math.sqrt(32 * (starved ** 2 + fixed ** 2) + vbn ** 2)
    return {"jitter_ps": total / PS, "jitter_stage_starved_ps": starved / PS, "jitter_stage_fixed_ps": fixed / PS, "jitter_vbn_ps": vbn / PS}


def test_post_prints_the_known_figures(tmp_path, capsys):
    assert noise_post.main([str(write_run(tmp_path))]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)

    assert set(figures) == set(noise_post.FIGURES)
    for name, value in expected_figures().items():
        assert figures[name] == pytest.approx(value, rel=0.01), name
    assert "estimate" in output


@pytest.mark.parametrize("case", [
    "no scalars", "garbled scalar", "no lock", "swapped fixture", "node not held", "silent poly", "other vbn total", "no spectrum",
])
def test_post_withholds_figures_from_a_bad_run(tmp_path, capsys, case):
    values, poly = scalars(), 1.0
    if case == "garbled scalar":
        values["t1_plus"] = "1.7e-10.5"
    elif case == "no lock":
        values.update(converged=0, lock_error=3 * PS)
    elif case == "swapped fixture":
        values["vhold_starved_fall#branch"] = 22e-6
    elif case == "node not held":
        values["v(fixed_rise)"] = 0.62
    elif case == "other vbn total":
        values["onoise_total"] *= 2
    elif case == "silent poly":
        poly = 1e-6
    write_run(tmp_path, values, poly)
    if case == "no scalars":
        (tmp_path / noise_post.SCALARS).unlink()
    elif case == "no spectrum":
        (tmp_path / "noise_starved_rise.txt").unlink()

    assert noise_post.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert not figures_of(output)
    assert "error:" in output


def test_post_needs_a_run_folder(tmp_path, capsys):
    assert noise_post.main([str(tmp_path / "none")]) == 1
    assert not figures_of(capsys.readouterr().out)
