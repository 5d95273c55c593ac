import math
from dataclasses import dataclass

import numpy as np

from .pulse import MeasureError

# detector pulse
WIDTH_S = 2e-9
EDGE_S = 0.1e-9

# OUT is averaged over BASELINE_S before the charge and may move there by STILL of the peak
BASELINE_S = 50e-9
STILL = 1e-3

SEARCH_S = 1e-6
RESIDUAL_S = (1e-6, 5e-6)
LIMIT = 0.01

# each pulse window starts this long before its charge, room for the baseline window
LEAD_S = 100e-9

# wrdata prints ten digits, so window ends are matched to the picosecond
TIME_TOLERANCE_S = 1e-12


@dataclass(frozen=True)
class PulseFigures:
    gain: float
    tpeak: float
    peak: float
    baseline: float


@dataclass(frozen=True)
class Residual:
    signed: float
    magnitude: float
    time: float


@dataclass(frozen=True)
class LinearRange:
    """Charge (C) at which the gain first departs from the reference by more than the limit.

    When no judged pulse departs, beyond is True and charge is the largest charge of the
    staircase, a lower bound on the range and not a pass.
    """

    charge: float
    beyond: bool
    departure: float
    limit: float

    def __str__(self):
        if self.beyond:
            return f"beyond {self.charge * 1e15:.4g} fC, a lower bound: no pulse departs by more than {self.limit * 100:g} %"
        return f"{self.charge * 1e15:.4g} fC, the first pulse outside departs by {self.departure * 100:+.3f} %"


# checks

def waveform(time, out):
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.ndim != 1 or time.shape != out.shape:
        raise MeasureError(f"time and OUT have shapes {time.shape} and {out.shape}")
    if time.size < 3:
        raise MeasureError(f"{time.size} time points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("the time scale is not finite")
    if not np.all(np.isfinite(out)):
        raise MeasureError(f"OUT is not finite at {np.count_nonzero(~np.isfinite(out))} points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time scale does not rise")
    return time, out


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def covered(time, begin, end, what):
    if time[0] > begin + TIME_TOLERANCE_S or time[-1] < end - TIME_TOLERANCE_S:
        raise MeasureError(
            f"{what} from {begin * 1e9:.6g} to {end * 1e9:.6g} ns is not covered by the run, "
            f"which spans {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns"
        )


def span(time, out, begin, end):
    """Times and values of OUT from begin to end, the ends interpolated."""
    inside = (time > begin) & (time < end)
    times = np.concatenate([[begin], time[inside], [end]])
    return times, np.interp(times, time, out)


def vertex(times, values):
    """Time of the top of the parabola through three points, the middle one the largest."""
    left, right = times[0] - times[1], times[2] - times[1]
    rise, fall = (values[0] - values[1]) / left, (values[2] - values[1]) / right
    curvature = (fall - rise) / (right - left)
    if curvature >= 0:
        return float(times[1])
    slope = rise - curvature * left
    return float(times[1] + np.clip(-slope / (2 * curvature), left, right))


# one pulse

def pulse_figures(time, out, start, charge, search=SEARCH_S):
    """Gain (mV/fC), tpeak (ns), peak and baseline (V) of the pulse from a charge (C) arriving at start (s)."""
    time, out = waveform(time, out)
    start = finite("the start", start)
    charge = finite("the charge", charge)
    if charge <= 0:
        raise MeasureError(f"the charge is {charge:g} C, not positive")
    covered(time, start - BASELINE_S, start + search, "the baseline and peak window")

    # baseline
    count = np.count_nonzero((time >= start - BASELINE_S) & (time <= start))
    if count < 2:
        raise MeasureError(f"{count} points in the {BASELINE_S * 1e9:g} ns before the charge")
    # samples after start are left out, since interpolating to start would let the rise in
    inside = (time > start - BASELINE_S) & (time <= start)
    times = np.concatenate([[start - BASELINE_S], time[inside]])
    values = np.interp(times, time, out)
    baseline = float(np.trapezoid(values, times) / (times[-1] - times[0]))
    spread = float(np.ptp(values))

    # peak
    after = np.flatnonzero((time >= start) & (time <= start + search))
    excursion = out[after] - baseline
    largest = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[largest])
    if peak == 0:
        raise MeasureError("OUT does not move after the charge, so there is no peak")
    if peak < 0:
        raise MeasureError(f"OUT falls by {-peak * 1e3:.4g} mV after the charge, where it should rise")
    if largest in (0, after.size - 1):
        edge = time[after[largest]] - start
        raise MeasureError(f"the largest excursion lies at {edge * 1e9:.6g} ns, the edge of the search window, so no peak was found")
    if spread > STILL * peak:
        raise MeasureError(
            f"OUT moves by {spread * 1e6:.3g} uV in the {BASELINE_S * 1e9:g} ns before the charge, "
            f"more than {STILL * 100:g} % of the {peak * 1e3:.4g} mV peak"
        )

    index = after[largest]
    top = vertex(time[index - 1:index + 2], out[index - 1:index + 2])
    return PulseFigures(peak / charge * 1e-12, (top - start) * 1e9, peak, baseline)


def residual(time, out, start, baseline, peak, window=RESIDUAL_S):
    """Largest distance of OUT from the baseline over the window after start, in % of the peak, signed and as a magnitude."""
    time, out = waveform(time, out)
    start = finite("the start", start)
    baseline = finite("the baseline", baseline)
    peak = finite("the peak", peak)
    if peak <= 0:
        raise MeasureError(f"the peak is {peak:g} V, not positive")
    first, last = (finite("the residual window", value) for value in window)
    if not 0 <= first < last:
        raise MeasureError(f"the residual window {first:g} to {last:g} s is empty or before the charge")
    covered(time, start + first, start + last, "the residual window")

    times, values = span(time, out, start + first, start + last)
    distance = values - baseline
    far = int(np.argmax(np.abs(distance)))
    signed = float(100 * distance[far] / peak)
    return Residual(signed, abs(signed), float(times[far] - start))


# staircase

def linear_range(charges, gains, reference_gain, limit=LIMIT, reference_charge=None):
    """First charge at which the gain departs from reference_gain by more than limit, interpolated in charge.

    Pulses at or below reference_charge, the first charge unless given, are not judged.
    """
    charges = np.asarray(charges, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if charges.ndim != 1 or charges.shape != gains.shape:
        raise MeasureError(f"charges and gains have shapes {charges.shape} and {gains.shape}")
    if not charges.size:
        raise MeasureError("the staircase is empty")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(gains))):
        raise MeasureError("a charge or gain of the staircase is not finite")
    if charges[0] <= 0 or np.any(np.diff(charges) <= 0):
        raise MeasureError("the charges of the staircase are not positive and rising")
    reference_gain = finite("the reference gain", reference_gain)
    if reference_gain <= 0:
        raise MeasureError(f"the reference gain is {reference_gain:g}, not positive")
    limit = finite("the limit", limit)
    if limit <= 0:
        raise MeasureError(f"the limit is {limit:g}, not positive")
    reference = float(charges[0]) if reference_charge is None else finite("the reference charge", reference_charge)

    judged = np.flatnonzero(charges > reference)
    if not judged.size:
        raise MeasureError(f"no charge of the staircase lies above the reference charge of {reference * 1e15:.4g} fC")
    departure = gains / reference_gain - 1
    outside = judged[np.abs(departure[judged]) > limit]
    if not outside.size:
        return LinearRange(float(charges[-1]), True, math.nan, limit)

    # the reference itself departs by nothing
    first = int(outside[0])
    if first == judged[0]:
        inner_charge, inner_departure = reference, 0.0
    else:
        inner_charge, inner_departure = charges[first - 1], departure[first - 1]
    share = (math.copysign(limit, departure[first]) - inner_departure) / (departure[first] - inner_departure)
    return LinearRange(float(inner_charge + share * (charges[first] - inner_charge)), False, float(departure[first]), limit)


def staircase_pwl(starts, charges, width=WIDTH_S, edge=EDGE_S, per_line=6):
    """The pwl value of a current source that delivers each charge (C) as a pulse of width (s) from its start (s)."""
    starts = np.asarray(starts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if starts.ndim != 1 or starts.shape != charges.shape or not starts.size:
        raise MeasureError(f"starts and charges have shapes {starts.shape} and {charges.shape}")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(charges))):
        raise MeasureError("a start or charge is not finite")
    if not 0 < edge < width:
        raise MeasureError(f"edges of {edge:g} s do not fit a pulse of {width:g} s")
    if starts[0] <= 0 or np.any(np.diff(starts) <= width + edge):
        raise MeasureError("the pulses do not start after zero and one after the other")

    # the top lasts the width less one edge, so with its two edges each pulse carries exactly its charge
    points = [(0.0, 0.0)]
    for start, charge in zip(starts, charges):
        current = charge / width
        points += [(start, 0.0), (start + edge, current), (start + width, current), (start + width + edge, 0.0)]
    pairs = [f"{time * 1e9:.10g}n {current:.8g}" for time, current in points]
    lines = ["+ " + " ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "\n".join(["pwl(", *lines]) + ")"


def pulse_windows(time, out, starts, lead=LEAD_S):
    """Pieces (time, OUT) of a transient, each from lead before its charge to lead before the next charge or the end."""
    time, out = waveform(time, out)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or not starts.size:
        raise MeasureError("no pulse starts")
    if not np.all(np.isfinite(starts)):
        raise MeasureError("a pulse start is not finite")
    if np.any(np.diff(starts) <= lead):
        raise MeasureError(f"the pulse starts do not rise by more than the {lead * 1e9:g} ns lead")
    covered(time, starts[0] - lead, starts[-1], "the staircase")

    bounds = [*(starts - lead), time[-1]]
    windows = []
    for begin, end in zip(bounds, bounds[1:]):
        first = max(int(np.searchsorted(time, begin, "right")) - 1, 0)
        last = int(np.searchsorted(time, end, "left"))
        windows.append((time[first:last + 1], out[first:last + 1]))
    return windows


def staircase_figures(time, out, starts, charges, search=SEARCH_S, lead=LEAD_S):
    """Pulse figures of each charge of a staircase, each on its own window and baseline."""
    charges = np.asarray(charges, dtype=float)
    windows = pulse_windows(time, out, starts, lead)
    if charges.shape != (len(windows),):
        raise MeasureError(f"{charges.size} charges for {len(windows)} pulses")
    return [pulse_figures(times, values, start, charge, search) for (times, values), start, charge in zip(windows, starts, charges)]
