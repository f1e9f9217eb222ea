"""Synthetic logic waveforms with linear edges, for the tests of the measurement code."""

import numpy as np

VDD = 1.2
RAMP = 20e-12


def square(time, rises, width, vdd=VDD, ramp=RAMP):
    """A 0 to vdd wave with ramp edges, high from each rise for width."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - rise - width) / ramp + 0.5, 0, 1)
        wave = np.maximum(wave, vdd * (up - down))
    return wave


def step(time, moment, rising, vdd=VDD, ramp=RAMP):
    """One ramp edge at moment, rising from 0 to vdd or falling from vdd to 0."""
    share = np.clip((time - moment) / ramp + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)
