"""Jitter estimate of the measurement line from .noise spectra and transient delays."""

import dataclasses
import math
import re

import numpy as np

from tdc.measure import STAGES
from tdc.waves import WaveformError, read_wrdata

VBN_BAND = (1e6, 10e9)
# Finest frequency step, as a share of 1/window, when the window weight is integrated
WINDOW_RESOLUTION = 1 / 40


class NoiseError(ValueError):
    pass


# Deck output

def read_scalars(path, names):
    """The values of 'name = number' lines, which must hold each of names exactly once and nothing else."""
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: unreadable ({error})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NoiseError(f"{path} line {number}: not a 'name = number' line: {line.strip()}")
        name, token = match[1].lower(), match[2]
        if name not in names:
            raise NoiseError(f"{path} line {number}: unexpected value {name}")
        if name in found:
            raise NoiseError(f"{path} line {number}: {name} appears twice")
        try:
            value = float(token)
        except ValueError:
            raise NoiseError(f"{path} line {number}: {name} = '{token}' is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path} line {number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return found


def read_spectrum(path, name):
    """Frequencies and the spectral density of one wrdata vector, as written by ngspice after .noise."""
    try:
        waves = read_wrdata(path, [name])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    frequency, amplitude = waves.time, waves[name]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: {name} has values of zero or below, so some device made no noise")
    return frequency, amplitude


# Spectra

def _check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("densities must be positive and finite")
    return frequency, density


def _power_law(frequency, density, at):
    """Density at the frequencies at, on straight lines between the samples in log-log."""
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def band_power(frequency, density, low, high):
    """Integral of a one-sided density over low to high, each sample span taken as a power law.

    This is how ngspice integrates its own noise totals, so the two agree.
    """
    frequency, density = _check_spectrum(frequency, density)
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    slack = 1e-9
    if low < frequency[0] * (1 - slack) or high > frequency[-1] * (1 + slack):
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")

    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = _power_law(frequency, density, points)
    ratio = points[1:] / points[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    base = values[:-1] * points[:-1]
    flat = np.abs(slope + 1) < 1e-9
    spans = np.where(flat, base * np.log(ratio), base * (ratio ** (slope + 1) - 1) / np.where(flat, 1, slope + 1))
    return float(np.sum(spans))


def charge_variance(frequency, current_density, window):
    """Variance of the charge that a noise current delivers in a window of the given length.

    The window's weight is sin^2(pi f window) / (pi f)^2, which integrates to
    window / 2, so a white density S gives S window / 2. Above the last sample
    the density is held and the weight averaged. Below the first sample the
    noise is left out, as drift that the window does not see.
    """
    frequency, current_density = _check_spectrum(frequency, current_density)
    if not window > 0:
        raise NoiseError(f"window {window:g} s must be positive")

    low, high = frequency[0], frequency[-1]
    step = WINDOW_RESOLUTION / window
    count = max(2000, int(math.ceil(high * math.log(high / low) / step)) + 1)
    grid = np.geomspace(low, high, count)
    weight = np.sin(np.pi * grid * window) ** 2 / (np.pi * grid) ** 2
    integrand = _power_law(frequency, current_density, grid) * weight
    inside = float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(grid)) / 2)
    tail = current_density[-1] / (2 * np.pi ** 2 * high)
    return inside + tail


def effective_density(frequency, current_density, window):
    """The white density that gives the same charge variance in the window."""
    return 2 * charge_variance(frequency, current_density, window) / window


def transition_jitter(frequency, current_density, window, current):
    """Timing sigma of a node charged by current for window seconds: sqrt(S window / 2) / I for white S."""
    if current == 0 or not math.isfinite(current):
        raise NoiseError(f"charging current {current!r} must be finite and not zero")
    return math.sqrt(charge_variance(frequency, current_density, window)) / abs(current)


# Line

def line_sensitivity(t1_plus, t1_minus, vbn_plus, vbn_minus, stages=STAGES):
    """d(stages t1) / dvbn from two runs, plus at the higher vbn. Negative, since more current is a shorter t1."""
    if not vbn_plus > vbn_minus:
        raise NoiseError(f"vbn of the plus run ({vbn_plus:.6g} V) must lie above the minus run's ({vbn_minus:.6g} V)")
    slope = stages * (t1_plus - t1_minus) / (vbn_plus - vbn_minus)
    if not slope < 0:
        raise NoiseError(f"t1 rose with vbn ({t1_minus:.6g} s to {t1_plus:.6g} s), so the starving current does not set it")
    return slope


def end_of_line(starved_stage, fixed_stage, vbn_end, stages=STAGES):
    """Line-end jitter: stage terms add over the stages in power, the common vbn term once."""
    for name, value in (("starved stage", starved_stage), ("fixed stage", fixed_stage), ("vbn", vbn_end)):
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"{name} jitter {value!r} must be finite and not negative")
    return math.sqrt(stages * (starved_stage ** 2 + fixed_stage ** 2) + vbn_end ** 2)


@dataclasses.dataclass(frozen=True)
class Transition:
    """One edge of one buffer inverter at a frozen operating point."""

    frequency: np.ndarray
    current_density: np.ndarray
    window: float
    current: float

    @property
    def jitter(self):
        return transition_jitter(self.frequency, self.current_density, self.window, self.current)

    @property
    def density(self):
        return effective_density(self.frequency, self.current_density, self.window)


def buffer_jitter(fall, rise):
    """A buffer passes an edge through a fall and a rise, whose noise is independent."""
    return math.hypot(fall.jitter, rise.jitter)
