import math

import numpy as np

from .. import spice
from .pulse import MeasureError

ELECTRON_C = 1.602176634e-19

DATA = "noise.txt"
COLUMNS = ("frequency", "onoise_spectrum")

START_HZ = 100.0
STOP_HZ = 1e9
PER_DECADE = 20

# the trapezoid rule on a log grid comes within 1 % of the CR-RC integrals from 10 points a
# decade, and is 3.5 % off at 5
FEWEST_PER_DECADE = 10

# share of the integral that either end of the band may carry
TAIL = 0.01


def enc_electrons(frequency, onoise, gain_v_per_c):
    """ENC (electrons rms) of an output noise spectrum (V/rtHz) over frequency (Hz), for a gain in V/C."""
    frequency = np.asarray(frequency, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != onoise.shape:
        raise MeasureError(f"frequency and onoise have shapes {frequency.shape} and {onoise.shape}")
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(onoise))):
        raise MeasureError("the noise spectrum is not finite")
    if np.any(onoise < 0):
        raise MeasureError("the noise spectrum is negative")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency scale does not rise from above zero")
    step = float(np.max(frequency[1:] / frequency[:-1]))
    if step > 10 ** (1 / FEWEST_PER_DECADE) * (1 + 1e-6):
        raise MeasureError(f"the frequency grid has steps of up to {1 / math.log10(step):.3g} points a decade, fewer than {FEWEST_PER_DECADE}")
    gain = float(gain_v_per_c)
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"the gain is {gain:g} V/C, not positive")

    power = onoise**2
    total = float(np.trapezoid(power, frequency))
    if not total > 0:
        raise MeasureError("the noise spectrum is zero")

    # band ends
    if frequency[-1] < 10 * frequency[0]:
        raise MeasureError(f"the band from {frequency[0]:g} to {frequency[-1]:g} Hz is shorter than a decade")
    top = float(power[-1] * frequency[-1])
    if top > TAIL * total:
        raise MeasureError(
            f"the spectrum has not fallen at {frequency[-1]:g} Hz, where onoise^2 f is {top / total * 100:.3g} % "
            f"of the integral, more than {TAIL * 100:g} %, so the band ends too low"
        )
    decade = frequency <= 10 * frequency[0] * (1 + 1e-9)
    low = float(np.trapezoid(power[decade], frequency[decade]))
    if low > TAIL * total:
        raise MeasureError(
            f"the first decade from {frequency[0]:g} Hz carries {low / total * 100:.3g} % of the integral, "
            f"more than {TAIL * 100:g} %, so the band starts too high"
        )

    return math.sqrt(total) / (gain * ELECTRON_C)


def cr_rc_enc(en, in_density, capacitance, tau):
    """ENC (electrons rms) of CR-RC shaping with equal time constants tau (s), for series noise en (V/rtHz),
    parallel noise in_density (A/rtHz) and the total capacitance (F) at the input node."""
    values = [float(value) for value in (en, in_density, capacitance, tau)]
    if not all(math.isfinite(value) and value >= 0 for value in values) or values[3] == 0:
        raise MeasureError(f"en, in, C and tau of {values} are not all finite and non-negative with tau above zero")
    en, in_density, capacitance, tau = values
    square = math.e**2 / 8 * (en**2 * capacitance**2 / tau + in_density**2 * tau) / ELECTRON_C**2
    return math.sqrt(square)


def read_noise(path):
    """Frequency (Hz) and onoise_spectrum (V/rtHz) of a file written by noise_lines."""
    return spice.read_wrdata(path, COLUMNS, MeasureError)


def noise_lines(source, output="v(out)", per_decade=PER_DECADE, start=START_HZ, stop=STOP_HZ, data=DATA):
    """Control lines of a noise run at output, driven from source, that write its onoise spectrum to data.

    noise1 is the spectrum of the first noise analysis of a run, so these must be the run's only noise lines.
    """
    return [
        f"noise {output} {source} dec {per_decade:d} {start:g} {stop:g}",
        "setplot noise1",
        *spice.wrdata_lines(data, ["onoise_spectrum"]),
    ]
