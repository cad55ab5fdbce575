"""Measurements on simulated ramp waveforms: sampling at code edges, INL, DNL, end error, mean current."""

import math

import numpy as np

LSB_V = 0.8 / 1024


class WaveformError(ValueError):
    """A waveform that cannot be measured: missing, garbled, too short or of the wrong sense."""


def load_columns(path, names):
    """Reads an ngspice wrdata file whose columns are (time, value) pairs in the order of names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: columns do not share one time axis")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be one-dimensional, of one length, with two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    return time, value


def sample(time, value, instants):
    """Value at each instant, linearly interpolated; every instant must lie inside the waveform."""
    time, value = check_waveform(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError(f"sampling instants {instants.min():.4g}..{instants.max():.4g} s lie outside "
                            f"the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, value)


def crossings(time, value, level, edge):
    """Instants where value crosses level, rising or falling, linearly interpolated."""
    time, value = check_waveform(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nth_edge(time, value, level, edge, number):
    """The number-th crossing (counted from 1) of the given sense; fails where there are fewer."""
    found = crossings(time, value, level, edge)
    if len(found) < number:
        raise WaveformError(f"{edge} edge {number} through {level} V not found ({len(found)} present)")
    return float(found[number - 1])


def code_samples(time, value, code0_instant, period, codes):
    """Far-end voltage at each code edge: code0_instant + k * period for k = 0 .. codes - 1."""
    if not (period > 0 and codes >= 3):
        raise WaveformError("a period above zero and three codes or more are needed")
    return sample(time, value, code0_instant + period * np.arange(codes))


def linearity(levels, lsb=LSB_V):
    """INL and DNL of a falling ramp sampled once a code, in LSB.

    INL is taken against the end-point line through the first and last samples. DNL is each step's
    departure from the mean step. Both are signed arrays; the figures are their largest magnitudes.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise WaveformError("linearity needs three finite samples or more")
    if not lsb > 0:
        raise ValueError("lsb must be above zero")
    steps = levels[:-1] - levels[1:]
    mean_step = (levels[0] - levels[-1]) / (levels.size - 1)
    if mean_step <= 0:
        raise WaveformError("the ramp does not fall: the first sample is not above the last")
    line = levels[0] - mean_step * np.arange(levels.size)
    inl = (levels - line) / lsb
    dnl = (steps - mean_step) / lsb
    return inl, dnl


def worst(values):
    """The value of largest magnitude, sign kept, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def mean_over(time, value, start, stop):
    """Time average of value over start..stop by the trapezoid rule on the simulator's own points."""
    time, value = check_waveform(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:.4g}..{stop:.4g} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((sample(time, value, [start]), value[inside], sample(time, value, [stop])))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def frequency(time, value, level, start, stop):
    """Mean frequency from the rising crossings inside start..stop; needs three crossings or more."""
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise WaveformError(f"only {len(rises)} rising crossings of {level} V in the window")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def line_through(x, y):
    """Slope and intercept of the straight line through two or more points (least squares)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise WaveformError("a line needs two points or more at distinct x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def invert_monotonic(x, y, target):
    """The x at which the piecewise-linear y(x) equals target; y must be strictly monotonic in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    rising = np.all(np.diff(y) > 0)
    if not rising and not np.all(np.diff(y) < 0):
        raise WaveformError("the curve is not monotonic")
    if rising:
        if not y[0] <= target <= y[-1]:
            raise WaveformError(f"target {target:.6g} lies outside {y[0]:.6g}..{y[-1]:.6g}")
        return float(np.interp(target, y, x))
    if not y[-1] <= target <= y[0]:
        raise WaveformError(f"target {target:.6g} lies outside {y[-1]:.6g}..{y[0]:.6g}")
    return float(np.interp(target, y[::-1], x[::-1]))


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


class MonotoneCurve:
    """Monotone cubic through the points of a strictly monotonic y(x), with its slope and its inverse.

    The end slopes and the inner slopes follow Fritsch and Carlson, so the curve never overshoots between
    points, and a straight line is reproduced exactly.
    """

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 3:
            raise WaveformError("a monotone curve needs three points or more, x and y of one length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise WaveformError("the curve's points are not all finite")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise WaveformError("the curve's x values are not distinct")
        secants = np.diff(y) / np.diff(x)
        if not (np.all(secants > 0) or np.all(secants < 0)):
            raise WaveformError("the curve is not strictly monotonic")
        self.x, self.y = x, y
        self.rising = bool(secants[0] > 0)
        self.slopes = self._slopes(np.diff(x), secants)

    @staticmethod
    def _slopes(h, secants):
        slopes = np.empty(secants.size + 1)
        for k in range(1, secants.size):
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / secants[k - 1] + w2 / secants[k])

        def end(h0, h1, s0, s1):
            slope = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
            if np.sign(slope) != np.sign(s0):
                return 0.0
            if np.sign(s0) != np.sign(s1) and abs(slope) > 3 * abs(s0):
                return 3 * s0
            return slope

        slopes[0] = end(h[0], h[1], secants[0], secants[1])
        slopes[-1] = end(h[-1], h[-2], secants[-1], secants[-2])
        return slopes

    def _segment(self, point):
        if not self.x[0] <= point <= self.x[-1]:
            raise WaveformError(f"{point:.6g} lies outside the curve's {self.x[0]:.6g}..{self.x[-1]:.6g}")
        k = min(int(np.searchsorted(self.x, point, side="right")) - 1, self.x.size - 2)
        h = self.x[k + 1] - self.x[k]
        return k, h, (point - self.x[k]) / h

    def value(self, point):
        k, h, t = self._segment(float(point))
        return float((2 * t**3 - 3 * t**2 + 1) * self.y[k] + (t**3 - 2 * t**2 + t) * h * self.slopes[k]
                     + (-2 * t**3 + 3 * t**2) * self.y[k + 1] + (t**3 - t**2) * h * self.slopes[k + 1])

    def slope(self, point):
        k, h, t = self._segment(float(point))
        return float(((6 * t**2 - 6 * t) * self.y[k] + (-6 * t**2 + 6 * t) * self.y[k + 1]) / h
                     + (3 * t**2 - 4 * t + 1) * self.slopes[k] + (3 * t**2 - 2 * t) * self.slopes[k + 1])

    def inverse(self, target):
        low, high = self.y[0], self.y[-1]
        if not min(low, high) <= target <= max(low, high):
            raise WaveformError(f"target {target:.6g} lies outside {min(low, high):.6g}..{max(low, high):.6g}")
        left, right = self.x[0], self.x[-1]
        for _ in range(200):
            middle = 0.5 * (left + right)
            if (self.value(middle) < target) == self.rising:
                left = middle
            else:
                right = middle
        return 0.5 * (left + right)
