"""Figures of the tdc_noise bench, read from its run folder."""

import math
import os
import sys

from tdc import noise
from tdc.measure import LSB, STAGES
from tdc.noise import NoiseError, Transition

SCALARS = "noise_scalars.txt"
SCALAR_NAMES = (
    "vctrl_now", "t1", "t2", "lock_error", "iterations", "converged",
    "dt_starved_fall", "dt_starved_rise", "dt_fixed_fall", "dt_fixed_rise",
    "vbn_lock", "vctrl_gain", "vbn_plus", "vbn_minus", "t1_plus", "t1_minus",
    "v(starved_fall)", "v(starved_rise)", "v(fixed_fall)", "v(fixed_rise)", "v(half)",
    "vhold_starved_fall#branch", "vhold_starved_rise#branch", "vhold_fixed_fall#branch", "vhold_fixed_rise#branch",
    "onoise_total", "poly_ohms",
)
TRANSITIONS = ("starved_fall", "starved_rise", "fixed_fall", "fixed_rise")
FIGURES = ("jitter_ps", "jitter_stage_starved_ps", "jitter_stage_fixed_ps", "jitter_vbn_ps")

LOCK_TOLERANCE = 0.1e-12
HOLD_TOLERANCE = 5e-3
TOTAL_TOLERANCE = 0.02
POLY_TOLERANCE = 0.05


def _spectrum(folder, name, vector):
    frequency, amplitude = noise.read_spectrum(os.path.join(folder, f"noise_{name}.txt"), vector)
    return frequency, amplitude ** 2


def check_bias(values):
    """What makes the operating points unfit for the estimate, as a list of messages."""
    problems = []
    if values["converged"] != 1 or abs(values["lock_error"]) > LOCK_TOLERANCE:
        problems.append(f"lock search did not converge: t1 - t2 is {(values['lock_error'] + LSB) * 1e12:.3f} ps "
                        f"after {values['iterations']:.0f} runs, at vctrl {values['vctrl_now']:.4f} V")
    for name in TRANSITIONS:
        held = values[f"v({name})"]
        if abs(held - values["v(half)"]) > HOLD_TOLERANCE:
            problems.append(f"{name} is held at {held:.4f} V, not vdd/2 ({values['v(half)']:.4f} V)")
        if not values[f"dt_{name}"] > 0:
            problems.append(f"{name} transition time {values[f'dt_{name}'] * 1e12:.3f} ps is not positive")
        # The hold source sinks a rising node's current and feeds a falling one's.
        current = values[f"vhold_{name}#branch"]
        if (current > 0) != name.endswith("rise"):
            problems.append(f"{name} current {current * 1e6:.3f} uA flows the wrong way for a {name.split('_')[1]}")
    if not values["vctrl_gain"] > 0:
        problems.append(f"vbn does not rise with vctrl (gain {values['vctrl_gain']:.4g})")
    return problems


def estimate(folder):
    """Figures and notes of one run folder. Raises NoiseError where the folder can't give them."""
    values = noise.read_scalars(os.path.join(folder, SCALARS), SCALAR_NAMES)
    problems = check_bias(values)
    if problems:
        raise NoiseError("; ".join(problems))

    transitions = {}
    for name in TRANSITIONS:
        frequency, density = _spectrum(folder, name, "inoise_spectrum")
        transitions[name] = Transition(frequency, density, values[f"dt_{name}"], values[f"vhold_{name}#branch"])
    starved = noise.buffer_jitter(transitions["starved_fall"], transitions["starved_rise"])
    fixed = noise.buffer_jitter(transitions["fixed_fall"], transitions["fixed_rise"])

    frequency, density = _spectrum(folder, "vbn", "onoise_spectrum")
    vbn_rms = math.sqrt(noise.band_power(frequency, density, *noise.VBN_BAND))
    if abs(vbn_rms / values["onoise_total"] - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"vbn noise integrates to {vbn_rms * 1e6:.2f} uV here and to {values['onoise_total'] * 1e6:.2f} uV in ngspice")
    slope = noise.line_sensitivity(values["t1_plus"], values["t1_minus"], values["vbn_plus"], values["vbn_minus"])
    vbn_end = abs(slope) * vbn_rms

    frequency, poly = _spectrum(folder, "poly", "onoise_spectrum")
    reference_frequency, reference = _spectrum(folder, "reference", "onoise_spectrum")
    if frequency.shape != reference_frequency.shape or (frequency != reference_frequency).any():
        raise NoiseError("the poly and reference resistor spectra have different frequencies")
    poly_ratio = float((poly / reference).mean())
    if abs(poly_ratio - 1) > POLY_TOLERANCE:
        raise NoiseError(f"the kit's rppd makes {poly_ratio:.3f} times the thermal noise of an ideal "
                         f"{values['poly_ohms']:.1f} Ohm resistor, so its noise in bias_mirror is not trusted")

    figures = {
        "jitter_ps": noise.end_of_line(starved, fixed, vbn_end) * 1e12,
        "jitter_stage_starved_ps": starved * 1e12,
        "jitter_stage_fixed_ps": fixed * 1e12,
        "jitter_vbn_ps": vbn_end * 1e12,
    }
    notes = [
        f"lock at vctrl {values['vctrl_now']:.4f} V, vbn {values['vbn_lock']:.4f} V, t1 {values['t1'] * 1e12:.2f} ps, "
        f"t2 {values['t2'] * 1e12:.2f} ps after {values['iterations']:.0f} runs",
    ]
    for name, transition in transitions.items():
        notes.append(f"{name}: {transition.window * 1e12:.1f} ps at {abs(transition.current) * 1e6:.2f} uA, "
                     f"{math.sqrt(transition.density) * 1e12:.3f} pA/rtHz in the window, sigma {transition.jitter * 1e12:.3f} ps")
    notes.append(f"vbn {vbn_rms * 1e6:.2f} uV rms from {noise.VBN_BAND[0]:g} to {noise.VBN_BAND[1]:g} Hz, "
                 f"{STAGES} t1 moves {abs(slope) * 1e-3 * 1e12:.2f} ps per mV")
    notes.append(f"rppd noise is {poly_ratio:.4f} times that of an ideal {values['poly_ohms']:.1f} Ohm resistor")
    return figures, notes


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not folder:
        print("usage: python3 -m tdc.noise_post RUN_DIR (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"error: no run folder {folder}")
        return 1

    try:
        figures, notes = estimate(folder)
    except NoiseError as error:
        print(f"error: {error}")
        print("tdc_noise post: no figures reported")
        return 1
    print("note: an estimate from .noise at frozen operating points, since ngspice has no periodic noise analysis")
    for note in notes:
        print(f"note: {note}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
