import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P

from ..errors import ParameterError

EPSILON = np.finfo(float).eps

# a root counts as complex when its imaginary part exceeds this share of its magnitude;
# np.roots splits an exact double root by about 1e-8, which must still read as real
COMPLEX = 1e-6


class LoopError(RuntimeError):
    pass


def _real(coefficients, name):
    values = np.atleast_1d(np.asarray(coefficients))
    if values.ndim != 1 or values.size == 0:
        raise ParameterError(name, coefficients, "a non-empty sequence of coefficients")
    if np.iscomplexobj(values):
        if np.max(np.abs(values.imag)) > 1e-9 * np.max(np.abs(values)):
            raise ParameterError(name, coefficients, "real coefficients (complex roots in conjugate pairs)")
        values = values.real
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ParameterError(name, coefficients, "finite coefficients")
    return values


def _trim(coefficients):
    nonzero = np.flatnonzero(coefficients)
    if nonzero.size == 0:
        return np.zeros(1)
    return np.array(coefficients[: nonzero[-1] + 1], dtype=float)


def _roots(coefficients):
    c = _trim(coefficients)
    if not c.any():
        raise LoopError("the zero polynomial has no roots")

    # roots at the origin
    origin = int(np.flatnonzero(c)[0])
    c = c[origin:]
    degree = len(c) - 1
    if degree == 0:
        return np.zeros(origin, dtype=complex)

    # solve in s / scale, scale being the geometric mean of the root magnitudes
    scale = abs(c[0] / c[-1]) ** (1 / degree)
    scaled = c * scale ** np.arange(degree + 1)
    roots = P.polyroots(scaled / np.max(np.abs(scaled))) * scale
    return np.concatenate([np.zeros(origin, dtype=complex), roots.astype(complex)])


class Rational:
    """Ratio of two real polynomials in s, coefficients in ascending powers of s (s in rad/s)."""

    def __init__(self, numerator, denominator):
        self.numerator = _trim(_real(numerator, "numerator"))
        self.denominator = _trim(_real(denominator, "denominator"))
        if not self.denominator.any():
            raise ParameterError("denominator", denominator, "a polynomial that is not zero")

    @classmethod
    def from_zpk(cls, gain, zeros=(), poles=()):
        """Gain times the products of (s - zero) over (s - pole), roots as s-plane locations in rad/s."""
        numerator = gain * _real(P.polyfromroots(zeros), "zeros") if len(zeros) else [gain]
        denominator = _real(P.polyfromroots(poles), "poles") if len(poles) else [1.0]
        return cls(numerator, denominator)

    def __call__(self, s):
        return P.polyval(s, self.numerator) / P.polyval(s, self.denominator)

    def __repr__(self):
        return f"Rational({self.numerator.tolist()}, {self.denominator.tolist()})"

    def response(self, frequency):
        """Complex value at s = j 2 pi f, frequency in Hz."""
        return self(2j * np.pi * np.asarray(frequency, dtype=float))

    @property
    def zeros(self):
        return _roots(self.numerator) if self.numerator.any() else np.zeros(0, dtype=complex)

    @property
    def poles(self):
        return _roots(self.denominator)

    @property
    def dc(self):
        if self.denominator[0] == 0:
            raise LoopError("a pole at the origin leaves no low-frequency value")
        return self.numerator[0] / self.denominator[0]

    @property
    def proper(self):
        return len(self.numerator) <= len(self.denominator)


def closed_loop(loop):
    """T / (1 + T) of the loop gain T."""
    return Rational(loop.numerator, P.polyadd(loop.numerator, loop.denominator))


# frequency search

def _span(transfer, low, high):
    if low is None or high is None:
        roots = np.concatenate([transfer.zeros, transfer.poles])
        magnitudes = np.abs(roots[roots != 0]) / (2 * np.pi)
        if magnitudes.size:
            low = magnitudes.min() / 1e3 if low is None else low
            high = magnitudes.max() * 1e3 if high is None else high
        else:
            low = 1.0 if low is None else low
            high = 1e12 if high is None else high
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ParameterError("frequency range", (low, high), "finite frequencies with 0 < low < high")
    return low, high


def _grid(low, high, per_decade):
    count = max(int(math.ceil(math.log10(high / low) * per_decade)), 2) + 1
    return np.geomspace(low, high, count)


def _bisect(function, low, high, geometric=True, steps=200):
    below = function(low) < 0
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        if not low < middle < high:
            break
        if (function(middle) < 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) if geometric else 0.5 * (low + high)


@dataclass(frozen=True)
class Margin:
    """Unity-gain crossovers of a loop gain, verdict "single", "none" or "multiple".

    frequency (Hz) and degrees are given only for a single crossover.
    """

    verdict: str
    crossings: tuple
    frequency: float | None
    degrees: float | None


def margin(loop, low=None, high=None, per_decade=200):
    """Crossover (Hz) and phase margin (degrees) of the loop gain T, closed loop T / (1 + T)."""
    if loop.denominator[0] != 0 and loop.numerator[0] != 0 and loop.dc < 0:
        raise LoopError(f"loop gain is negative at DC ({loop.dc:.4g}), the feedback is positive")
    low, high = _span(loop, low, high)
    return crossover(loop.response, low, high, per_decade)


def crossover(response, low, high, per_decade=200):
    """Crossover (Hz) and phase margin (degrees) of a loop gain given by its complex value over frequency (Hz)."""
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ParameterError("frequency range", (low, high), "finite frequencies with 0 < low < high")
    frequency = _grid(low, high, per_decade)
    value = np.asarray(response(frequency), dtype=complex)
    if not np.all(np.isfinite(value)):
        raise LoopError("the loop gain is not finite on the frequency grid")

    # sign changes of log|T|
    with np.errstate(divide="ignore"):
        level = np.log(np.abs(value))
    above = level >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])

    def gain(f):
        return math.log(abs(complex(np.asarray(response(np.array([f])))[0])))

    crossings = tuple(_bisect(gain, frequency[k], frequency[k + 1]) for k in edges)
    if len(crossings) != 1:
        return Margin("none" if not crossings else "multiple", crossings, None, None)

    # phase unwrapped from the low end of the grid
    k = edges[0]
    phase = np.unwrap(np.angle(value))
    angle = float(np.angle(np.asarray(response(np.array([crossings[0]])))[0]))
    angle += 2 * math.pi * round((phase[k] - angle) / (2 * math.pi))
    return Margin("single", crossings, crossings[0], 180 + math.degrees(angle))


def bandwidth(transfer, reference=None, low=None, high=None, per_decade=200):
    """First frequency (Hz) where |H| falls 3 dB below |H| at reference (Hz), or below its DC value."""
    level = abs(transfer.dc) if reference is None else abs(transfer.response(reference))
    if level == 0 or not math.isfinite(level):
        raise LoopError("the transfer has no usable reference level")
    low, high = _span(transfer, low, high)
    if reference is not None:
        low = max(low, reference)
    frequency = _grid(low, high, per_decade)
    with np.errstate(divide="ignore"):
        drop = np.log(np.abs(transfer.response(frequency)) * math.sqrt(2) / level)

    below = drop < 0
    if below[0]:
        raise LoopError(f"already 3 dB down at {low:.4g} Hz")
    if not below.any():
        raise LoopError(f"never 3 dB down up to {high:.4g} Hz")
    k = int(np.argmax(below))

    def drop_at(f):
        return math.log(abs(transfer.response(f)) * math.sqrt(2) / level)

    return _bisect(drop_at, frequency[k - 1], frequency[k])


# closed-loop poles and step

@dataclass(frozen=True)
class Pair:
    """Complex pole pair; pole is its upper member in rad/s, frequency is |pole| / 2 pi in Hz."""

    pole: complex
    frequency: float
    q: float


def dominant_pair(transfer):
    """The complex pole pair nearest the imaginary axis (the lower |pole| on a tie), or None."""
    poles = transfer.poles
    upper = poles[poles.imag > COMPLEX * np.abs(poles)]
    if upper.size == 0:
        return None
    pole = complex(upper[np.lexsort((np.abs(upper), np.abs(upper.real)))[0]])
    q = math.inf if pole.real == 0 else abs(pole) / (2 * abs(pole.real))
    return Pair(pole, abs(pole) / (2 * math.pi), q)


@dataclass(frozen=True)
class Step:
    """Unit-step response. overshoot is in percent of final; peak_time is None without overshoot."""

    final: float
    peak: float
    peak_time: float | None
    overshoot: float


def _separate(poles, share=1e-6):
    # partial fractions need distinct poles, so a repeated pole (a critically damped pair,
    # say) is spread along the real axis by this share of its magnitude; the step response
    # moves by about the same share
    poles = poles.copy()
    done = np.zeros(poles.size, dtype=bool)
    for k in range(poles.size):
        if done[k]:
            continue
        group = np.flatnonzero(~done & (np.abs(poles - poles[k]) <= share * np.abs(poles[k])))
        done[group] = True
        if group.size > 1:
            offsets = np.arange(group.size) - (group.size - 1) / 2
            poles[group] = poles[group].mean() + offsets * share * abs(poles[k])
    return poles


def step(transfer, points=20000):
    """Step response from the partial fractions of H(s) / s."""
    if not transfer.proper:
        raise LoopError("an improper transfer has no step response")
    final = float(transfer.dc)
    if final == 0:
        raise LoopError("the step settles at zero, so overshoot is undefined")
    poles = _roots(transfer.denominator)
    if poles.size == 0:
        return Step(final, final, None, 0.0)
    if np.any(poles.real >= 0):
        raise LoopError(f"the transfer is not stable, poles {np.round(poles, 3).tolist()}")

    poles = _separate(poles)
    difference = poles[:, None] - poles[None, :]
    np.fill_diagonal(difference, 1)
    residues = P.polyval(poles, transfer.numerator) / (transfer.denominator[-1] * difference.prod(axis=1))

    def value(t):
        t = np.atleast_1d(t)
        return final + (residues / poles * np.exp(np.outer(t, poles))).sum(axis=1).real

    def slope(t):
        return float((residues * np.exp(poles * t)).sum().real) * math.copysign(1, final)

    # linear grid for the ringing, log grid for the fast start
    end = 30 / np.min(-poles.real)
    start = 1e-3 / np.max(np.abs(poles))
    times = np.union1d(np.linspace(0, end, points + 1), np.geomspace(start, end, points // 4))
    normalized = value(times) / final
    k = int(np.argmax(normalized))
    if normalized[k] <= 1:
        return Step(final, final, None, 0.0)

    if 0 < k < times.size - 1 and slope(times[k - 1]) > 0 > slope(times[k + 1]):
        time = _bisect(slope, times[k - 1], times[k + 1], geometric=False)
        time = time if value(time)[0] / final > normalized[k] else times[k]
    else:
        time = times[k]
    peak = float(value(time)[0])
    return Step(final, peak, float(time), float(100 * (peak / final - 1)))


def overshoot(transfer):
    """Step overshoot in percent of the settled value, 0 for a response that never passes it."""
    return step(transfer).overshoot


# impulse response

@dataclass(frozen=True)
class Response:
    """Impulse response, the sum over the poles (rad/s) of residue exp(pole (t - delay)), valid from t = delay on (s)."""

    poles: np.ndarray
    residues: np.ndarray
    delay: float = 0.0

    @classmethod
    def of(cls, transfer):
        """Impulse response of a strictly proper transfer, from its partial fractions."""
        if len(transfer.numerator) >= len(transfer.denominator):
            raise LoopError("the transfer is not strictly proper, so its impulse response holds an impulse")
        poles = _separate(_roots(transfer.denominator))
        difference = poles[:, None] - poles[None, :]
        np.fill_diagonal(difference, 1)
        residues = P.polyval(poles, transfer.numerator) / (transfer.denominator[-1] * difference.prod(axis=1))
        return cls(poles, residues)

    def __call__(self, t):
        t = np.atleast_1d(np.asarray(t, dtype=float)) - self.delay
        return (self.residues * np.exp(np.outer(t, self.poles))).sum(axis=1).real

    def slope(self, t):
        t = np.atleast_1d(np.asarray(t, dtype=float)) - self.delay
        return (self.residues * self.poles * np.exp(np.outer(t, self.poles))).sum(axis=1).real

    def scaled(self, factor):
        return Response(self.poles, self.residues * factor, self.delay)

    def widened(self, width):
        """Response to the unit charge spread evenly over width (s), from the end of the spread on.

        From t = width on it is the sum of residue (exp(pole width) - 1) / (pole width) exp(pole (t - width)).
        """
        spread = self.poles * width
        share = np.ones_like(spread)
        moving = spread != 0
        share[moving] = np.expm1(spread[moving]) / spread[moving]
        return Response(self.poles, self.residues * share, self.delay + width)

    def at(self, frequency):
        """Laplace transform at s = j 2 pi f, to compare with the transfer it came from."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return np.exp(-s * self.delay) * (self.residues / (s[:, None] - self.poles)).sum(axis=1)

    def peak(self, end, points=20000):
        """Time (s) and value of the largest value from delay to end."""
        if np.any(self.poles.real >= 0):
            raise LoopError(f"the response does not decay, poles {np.round(self.poles, 3).tolist()}")
        times = np.linspace(self.delay, end, points + 1)
        values = self(times)
        k = int(np.argmax(values))
        if k == 0 or k == points:
            raise LoopError(f"the largest value lies at {times[k]:.4g} s, an end of the span, so there is no peak")

        def slope(t):
            return float(self.slope(t)[0])

        time = _bisect(slope, times[k - 1], times[k + 1], geometric=False) if slope(times[k - 1]) > 0 > slope(times[k + 1]) else times[k]
        return float(time), float(self(time)[0])


# nodal analysis

def _determinant(matrix):
    size = len(matrix)
    memo = {}

    # expansion along the rows in order, with the sum of term magnitudes kept beside it
    def expand(row, free):
        if row == size:
            return np.ones(1), np.ones(1)
        if free in memo:
            return memo[free]
        value, bound = np.zeros(1), np.zeros(1)
        for position, column in enumerate(free):
            entry = matrix[row][column]
            if entry is None:
                continue
            minor, minor_bound = expand(row + 1, free[:position] + free[position + 1:])
            sign = -1 if position % 2 else 1
            value = P.polyadd(value, sign * P.polymul(entry, minor))
            bound = P.polyadd(bound, P.polymul(np.abs(entry), minor_bound))
        memo[free] = value, bound
        return value, bound

    value, bound = expand(0, tuple(range(size)))

    # a coefficient lost in rounding of much larger terms is a structural zero; left in,
    # it would place a spurious root far out in the s-plane
    value = np.pad(value, (0, len(bound) - len(value)))
    value[np.abs(value) <= 64 * EPSILON * bound] = 0
    return _trim(value)


class Network:
    """Small-signal node equations Y(s) v = i, each entry a polynomial in s."""

    def __init__(self, nodes):
        self.nodes = tuple(nodes)
        if len(set(self.nodes)) != len(self.nodes) or "0" in self.nodes:
            raise ParameterError("nodes", nodes, "distinct names, ground being '0'")
        self.index = {node: k for k, node in enumerate(self.nodes)}
        self.entries = {}

    def _node(self, node, ground=True):
        if ground and (node is None or node == "0"):
            return None
        if node not in self.index:
            raise ParameterError("node", node, f"one of {', '.join(self.nodes)} or ground")
        return self.index[node]

    def _add(self, row, column, coefficients):
        if row is None or column is None:
            return
        current = self.entries.get((row, column), np.zeros(1))
        self.entries[row, column] = P.polyadd(current, coefficients)

    def _branch(self, a, b, coefficients):
        a, b = self._node(a), self._node(b)
        self._add(a, a, coefficients)
        self._add(b, b, coefficients)
        self._add(a, b, -np.asarray(coefficients))
        self._add(b, a, -np.asarray(coefficients))

    def conductance(self, a, b, siemens):
        _check(siemens, "conductance", minimum=0)
        self._branch(a, b, [siemens])

    def resistor(self, a, b, ohms):
        _check(ohms, "resistance", minimum=0, inclusive=False)
        self._branch(a, b, [1 / ohms])

    def capacitor(self, a, b, farads):
        _check(farads, "capacitance", minimum=0)
        self._branch(a, b, [0, farads])

    def transconductance(self, output, control, gm, reference=None):
        """Current gm (v(control) - v(reference)) into node output."""
        _check(gm, "transconductance")
        row = self._node(output)
        self._add(row, self._node(control), [-gm])
        self._add(row, self._node(reference), [gm])

    def _matrix(self, without=None):
        size = len(self.nodes)
        matrix = [[None] * size for _ in range(size)]
        for (row, column), coefficients in self.entries.items():
            if (row, column) != without and np.any(coefficients):
                matrix[row][column] = coefficients
        return matrix

    def admittance(self, frequency):
        """Y at s = j 2 pi f as a complex matrix, frequency in Hz (0 for DC)."""
        s = 2j * math.pi * frequency
        matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        for (row, column), coefficients in self.entries.items():
            matrix[row, column] = P.polyval(s, coefficients)
        return matrix

    def matrices(self):
        """Conductance and capacitance matrices G and C of Y(s) = G + s C."""
        size = len(self.nodes)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        for (row, column), coefficients in self.entries.items():
            coefficients = _trim(coefficients)
            if len(coefficients) > 2:
                raise LoopError(f"entry {self.nodes[row]}, {self.nodes[column]} is not first order in s")
            conductance[row, column] = coefficients[0]
            if len(coefficients) == 2:
                capacitance[row, column] = coefficients[1]
        return conductance, capacitance

    def _solve(self, frequencies, node, transposed):
        conductance, capacitance = self.matrices()
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        matrix = conductance[None] + s[:, None, None] * capacitance[None]
        unit = np.zeros((s.size, len(self.nodes), 1), dtype=complex)
        unit[:, self._node(node, ground=False)] = 1
        return np.linalg.solve(np.transpose(matrix, (0, 2, 1)) if transposed else matrix, unit)[..., 0]

    def transimpedances(self, frequencies, probe):
        """v(probe) per unit current driven into each node, as an array (frequency, node)."""
        return self._solve(frequencies, probe, transposed=True)

    def voltages(self, frequencies, source):
        """Node voltages per unit current driven into node source, as an array (frequency, node)."""
        return self._solve(frequencies, source, transposed=False)

    def impulse(self, source, probes):
        """Impulse response of v(probe) to a unit charge driven into node source, by probe.

        C is split by its singular values: the combinations of node voltages without
        capacitance are eliminated through G, and the state matrix of the rest is taken
        apart into its eigenvalues. The partial fractions must give back the node equations'
        own solution at the geometric middle of the poles, which also catches a probe that
        follows the charge without delay.
        """
        conductance, capacitance = self.matrices()
        left, values, right = np.linalg.svd(capacitance)
        rank = int(np.count_nonzero(values > values[0] * len(values) * EPSILON)) if values.size and values[0] > 0 else 0
        if rank == 0:
            raise LoopError("the network holds no capacitance")
        mixed = left.T @ conductance @ right.T
        drive = left.T[:, self._node(source, ground=False)]
        kept, rest = slice(0, rank), slice(rank, None)

        # combinations without capacitance follow the others
        follow = np.zeros((len(values) - rank, rank))
        direct = np.zeros(len(values) - rank)
        if rank < len(values):
            follow = -np.linalg.solve(mixed[rest, rest], mixed[rest, kept])
            direct = np.linalg.solve(mixed[rest, rest], drive[rest])
        reduced = mixed[kept, kept] + mixed[kept, rest] @ follow
        state = -reduced / values[kept, None]
        entry = (drive[kept] - mixed[kept, rest] @ direct) / values[kept]
        poles, vectors = np.linalg.eig(state)
        weights = np.linalg.solve(vectors, entry)

        found = {}
        for probe in probes:
            row = right.T[self._node(probe, ground=False)]
            found[probe] = Response(poles, (row[kept] + row[rest] @ follow) @ vectors * weights)

        middle = math.exp(np.mean(np.log(np.abs(poles[poles != 0])))) / (2 * math.pi)
        for probe in probes:
            wanted = self.transimpedances([middle], probe)[0, self._node(source, ground=False)]
            if abs(found[probe].at(middle)[0] - wanted) > 1e-6 * abs(wanted):
                raise LoopError(f"the partial fractions of v({probe}) miss the node equations at {middle:.4g} Hz")
        return found

    def impedances(self, frequency, probe):
        """v(probe) per unit current driven into each node, by node name, at one frequency."""
        row = np.linalg.solve(self.admittance(frequency).T, np.eye(len(self.nodes))[self._node(probe, ground=False)])
        return {node: complex(row[k]) for node, k in self.index.items()}

    def return_ratio_at(self, row, column, frequency):
        """The loop gain of return_ratio at one frequency, without forming the polynomials."""
        key = self._node(row, ground=False), self._node(column, ground=False)
        matrix = self.admittance(frequency)
        entry = matrix[key]
        if entry == 0:
            raise ParameterError("break", (row, column), "an entry of the node matrix that is not zero")
        broken = matrix.copy()
        broken[key] = 0
        return complex(np.linalg.det(matrix) / np.linalg.det(broken) - 1)

    @staticmethod
    def _cofactor(matrix, row, column):
        minor = [line[:column] + line[column + 1:] for k, line in enumerate(matrix) if k != row]
        return (-1) ** (row + column) * _determinant(minor)

    def transfer(self, source, probe):
        """v(probe) over the current driven into node source."""
        matrix = self._matrix()
        numerator = self._cofactor(matrix, self._node(source, ground=False), self._node(probe, ground=False))
        return Rational(numerator, _determinant(matrix))

    def return_ratio(self, row, column):
        """Loop gain with the coupling of v(column) into the equation of node row broken.

        1 + T equals det Y over det Y with that one entry removed, so the zeros of 1 + T are
        exactly the closed-loop poles.
        """
        key = self._node(row, ground=False), self._node(column, ground=False)
        entry = self.entries.get(key)
        if entry is None or not np.any(entry):
            raise ParameterError("break", (row, column), "an entry of the node matrix that is not zero")
        matrix = self._matrix(without=key)
        numerator = P.polymul(entry, self._cofactor(matrix, *key))
        return Rational(numerator, _determinant(matrix))


def _check(value, name, minimum=None, inclusive=True, maximum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParameterError(name, value, "a real number")
    if not math.isfinite(value):
        raise ParameterError(name, value, "a finite number")
    if minimum is not None and (value < minimum or (not inclusive and value == minimum)):
        raise ParameterError(name, value, f"{'>=' if inclusive else '>'} {minimum}")
    if maximum is not None and value > maximum:
        raise ParameterError(name, value, f"<= {maximum}")
    return float(value)


# transimpedance amplifier

@dataclass(frozen=True)
class Estimates:
    """Hand estimates of the loop, frequencies in Hz.

    The compensation zeros are the roots of Cc C2 s^2 + Cc (1/R2 - gm2 gmf Rz) s - gm2 gmf,
    one in each half-plane. nulling_zero is the left one, near 1 / (2 pi Cc (1/gm_eff - Rz))
    with gm_eff = gm2 R2 gmf, and rhp_zero is the right one. Note that the loop gain holds a
    second right-half-plane zero from the feedthrough of cf, usually below rhp_zero.
    """

    dc_gain: float
    dominant_pole: float
    gain_bandwidth: float
    gain_node_pole: float
    follower_pole: float
    rz_pole: float
    nulling_zero: float
    rhp_zero: float
    input_pole: float
    cf_zero: float


@dataclass(frozen=True)
class TiaLoop:
    """Loop gain and transimpedance of the amplifier.

    zt_dc is signed (negative for this inverting amplifier), zt_1mhz is |Zt| at 1 MHz and
    bandwidth is where |Zt| falls 3 dB below its 1 MHz value, all in ohms and Hz.
    """

    loop: Rational
    transimpedance: Rational
    margin: Margin
    zt_dc: float
    zt_1mhz: float
    bandwidth: float
    estimates: Estimates

    def step(self):
        return step(self.transimpedance)

    def pair(self):
        return dominant_pair(self.transimpedance)


def _over(numerator, denominator):
    return math.inf if denominator == 0 else numerator / denominator


def _check_amplifier(values):
    for name in ("gm1", "gm2", "gmf", "r1", "r2", "rf"):
        _check(values[name], name, minimum=0, inclusive=False)
    for name in ("c1", "c2", "c_out", "cc", "cf", "cdet", "cin", "rz"):
        _check(values[name], name, minimum=0)
    _check(values["af"], "af", minimum=0, inclusive=False, maximum=1)


def tia_network(gm1, r1, c1, gm2, r2, c2, gmf, af, c_out, cc, rz, rf, cf, cdet, cin):
    _check_amplifier(locals())

    # node m sits between cc and rz; with either missing the branch needs no node of its own
    split = cc > 0 and rz > 0
    network = Network(("in", "x1", "g2", "out") + (("m",) if split else ()))

    # input and feedback
    network.capacitor("in", None, cdet + cin)
    network.resistor("in", "out", rf)
    network.capacitor("in", "out", cf)

    # first stage, gain stage, follower
    network.transconductance("x1", "in", gm1)
    network.resistor("x1", None, r1)
    network.capacitor("x1", None, c1)
    network.transconductance("g2", "x1", -gm2)
    network.resistor("g2", None, r2)
    network.capacitor("g2", None, c2)
    network.transconductance("out", "g2", gmf)
    network.conductance("out", None, gmf / af)
    network.capacitor("out", None, c_out)

    # compensation
    if split:
        network.capacitor("out", "m", cc)
        network.resistor("m", "x1", rz)
    elif cc > 0:
        network.capacitor("out", "x1", cc)
    return network


def tia_estimates(gm1, r1, c1, gm2, r2, c2, gmf, af, c_out, cc, rz, rf, cf, cdet, cin):
    _check_amplifier(locals())
    tau = 2 * math.pi
    stage = gm2 * r2 * af
    dc_gain = gm1 * r1 * stage
    dominant = 1 / (tau * r1 * (c1 + cc * (1 + stage)))
    if cc > 0:
        gain_node = _over(af * gm2 * cc, tau * c2 * (c1 + cc))
    else:
        gain_node = _over(1, tau * r2 * c2)
    rz_pole = _over(c1 + cc, tau * rz * c1 * cc)

    # compensation zeros, the product of the roots being negative
    nulling, rhp = math.inf, math.inf
    a, b, c = cc * c2, cc * (1 / r2 - gm2 * gmf * rz), -gm2 * gmf
    if cc > 0 and a > 0:
        q = -0.5 * (b + math.copysign(math.sqrt(b * b - 4 * a * c), b))
        roots = (q / a, c / q)
        nulling = -min(roots) / tau
        rhp = max(roots) / tau
    elif cc > 0 and b != 0:
        root = -c / b
        if root < 0:
            nulling = -root / tau
        else:
            rhp = root / tau

    return Estimates(
        dc_gain=dc_gain,
        dominant_pole=dominant,
        gain_bandwidth=dc_gain * dominant,
        gain_node_pole=gain_node,
        follower_pole=_over(gmf, tau * af * c_out),
        rz_pole=rz_pole,
        nulling_zero=nulling,
        rhp_zero=rhp,
        input_pole=1 / (tau * rf * (cdet + cin + cf)),
        cf_zero=_over(1, tau * rf * cf),
    )


def tia_loop(gm1, r1, c1, gm2, r2, c2, gmf, af, c_out, cc, rz, rf, cf, cdet, cin):
    """Loop gain and closed-loop transimpedance of the shunt-feedback amplifier, SI units.

    The first stage drives gm1 v(in) into x1, the gain stage drives -gm2 v(x1) into g2 and the
    follower drives gmf v(g2) into out with an output conductance gmf / af. c_out is the load
    and the follower's own output capacitance together. The loop is broken where out drives
    rf and cf, and out keeps their load.
    """
    values = dict(gm1=gm1, r1=r1, c1=c1, gm2=gm2, r2=r2, c2=c2, gmf=gmf, af=af, c_out=c_out,
                  cc=cc, rz=rz, rf=rf, cf=cf, cdet=cdet, cin=cin)
    return tia_result(tia_network(**values), values)


def tia_result(network, values):
    """Loop gain, broken where out drives the feedback network, and transimpedance of an amplifier network."""
    loop = network.return_ratio("in", "out")
    transimpedance = network.transfer("in", "out")
    return TiaLoop(
        loop=loop,
        transimpedance=transimpedance,
        margin=margin(loop),
        zt_dc=float(transimpedance.dc),
        zt_1mhz=float(abs(transimpedance.response(1e6))),
        bandwidth=bandwidth(transimpedance, reference=1e6),
        estimates=tia_estimates(**values),
    )
