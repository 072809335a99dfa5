import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WRDATA FILES

# layout: set wr_singlescale and wr_vecnames, real vectors only
# A header row names the scale and each vector, then each row holds the scale
# followed by one column per vector. A complex vector takes two columns under one
# name, so decks write mag() or a real let vector instead.
def read_wrdata(path, names):
    """Return the scale and one array per name, in the order of names."""
    path = Path(path)
    names = [str(name) for name in names]
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header check
    # Names are compared with their blanks removed, because ngspice pads them and
    # keeps the blanks of an expression such as "v(a) - v(b)".
    _, header = rows[0]
    header_tokens = header.split()
    if _is_number(header_tokens[0]):
        raise MeasureError(f"{path}: no header row of vector names (set wr_vecnames)")
    found = "".join(header_tokens[1:]).lower()
    expected = "".join("".join(name.split()) for name in names).lower()
    if found != expected:
        raise MeasureError(
            f"{path}: header names {' '.join(header_tokens[1:])!r}, expected {' '.join(names)!r}"
        )

    # data rows
    columns = len(names) + 1
    data = []
    for number, line in rows[1:]:
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns} "
                "(scale and one per vector, set wr_singlescale)"
            )
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
        data.append(values)
    if not data:
        raise MeasureError(f"{path}: header only, no data rows")

    table = np.array(data)
    return tuple(table[:, column] for column in range(columns))


# PRINTED FIGURES

def printed(text, name):
    """The number printed as "name = number" in a log, which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"'{name}' is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"'{name}' reads {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' reads {found[0]!r}, not a finite number")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# INPUT CHECKS

def _series(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{what}: x and y must be 1-D of equal length, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: NaN or infinite value in the input")
    return x, y


def _window(t, v, start, stop, what):
    t, v = _series(t, v, what)
    if not stop > start:
        raise MeasureError(f"{what}: window stop {stop:g} is not after start {start:g}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: time is not strictly increasing")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"{what}: window {start:g} to {stop:g} holds under 4 samples")
    return t[inside], v[inside]


def _mean(t, v):
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2 * (t[-1] - t[0])))


# ZERO CROSSINGS AND PEAKS

def _crossings(t, v, rising=True, falling=False):
    """Interpolated times and left sample indices of the zero crossings of v."""
    below = v[:-1] < 0
    above = v[1:] >= 0
    mask = np.zeros(len(v) - 1, dtype=bool)
    if rising:
        mask |= below & above
    if falling:
        mask |= ~below & ~above
    index = np.nonzero(mask)[0]
    fraction = v[index] / (v[index] - v[index + 1])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, index


def _peak(t, v, first, last, sign):
    """Largest of sign * v over samples first..last, refined by a parabola."""
    # A parabola through the top three samples recovers most of what a coarse
    # transient step cuts off a peak.
    segment = sign * v[first:last + 1]
    top = first + int(np.argmax(segment))
    value = sign * v[top]
    time = t[top]
    if first < top < last:
        coefficients = np.polyfit(t[top - 1:top + 2] - t[top], sign * v[top - 1:top + 2], 2)
        if coefficients[0] < 0:
            offset = -coefficients[1] / (2 * coefficients[0])
            if abs(offset) <= max(t[top + 1] - t[top], t[top] - t[top - 1]):
                value = np.polyval(coefficients, offset)
                time = t[top] + offset
    return time, value


# WAVEFORM FIGURES

def frequency(t, v, start, stop):
    """Frequency from the rising zero crossings of v less its mean over the window."""
    t, v = _window(t, v, start, stop, "frequency")
    times, _ = _crossings(t, v - _mean(t, v))
    if len(times) < 3:
        raise MeasureError(
            f"frequency: {len(times)} rising crossings between {start:g} and {stop:g}, need 3"
        )
    return (len(times) - 1) / (times[-1] - times[0])


def amplitude(t, v, start, stop):
    """Differential peak amplitude, half the mean peak-to-peak of whole cycles."""
    t, v = _window(t, v, start, stop, "amplitude")
    _, index = _crossings(t, v - _mean(t, v))
    if len(index) < 3:
        raise MeasureError(
            f"amplitude: under 2 whole cycles between {start:g} and {stop:g} "
            f"({len(index)} rising crossings)"
        )
    swings = []
    for first, last in zip(index[:-1], index[1:] + 1):
        _, high = _peak(t, v, first, last, 1)
        _, low = _peak(t, v, first, last, -1)
        swings.append((high + low) / 2)
    return float(np.mean(swings))


def t90(t, v, t_enable, final_start, final_stop):
    """Time from enable until the per-cycle envelope reaches and stays above 90% of final."""
    if not final_start > t_enable:
        raise MeasureError(f"t90: final window starts at {final_start:g}, not after enable {t_enable:g}")
    final = amplitude(t, v, final_start, final_stop)
    t, v = _window(t, v, t_enable, final_stop, "t90")
    t_final, v_final = _window(t, v, final_start, final_stop, "t90")
    centred = v - _mean(t_final, v_final)

    # envelope, one point per half cycle
    _, index = _crossings(t, centred, rising=True, falling=True)
    if len(index) < 2:
        raise MeasureError(f"t90: no whole half cycle between {t_enable:g} and {final_stop:g}")
    times = []
    peaks = []
    for first, last in zip(index[:-1], index[1:] + 1):
        sign = 1 if centred[first + 1] >= 0 else -1
        time, value = _peak(t, centred, first, last, sign)
        times.append(time)
        peaks.append(value)
    times = np.array(times)
    peaks = np.array(peaks)

    # last rise through the threshold
    threshold = 0.9 * final
    if peaks[-1] < threshold:
        raise MeasureError(
            f"t90: envelope ends at {peaks[-1]:.4g}, below 90% of the final amplitude {final:.4g}"
        )
    under = np.nonzero(peaks < threshold)[0]
    if len(under) == 0:
        return float(times[0] - t_enable)
    i = under[-1]
    fraction = (threshold - peaks[i]) / (peaks[i + 1] - peaks[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]) - t_enable)


# SWEEP FIGURES

def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _series(x, y, "slope")
    if len(np.unique(x)) < 2:
        raise MeasureError(f"slope: need two or more distinct x values, got {list(np.unique(x))}")
    dx = x - x.mean()
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))


def crossing_level(x, y, nearest=3):
    """x at which y is zero, from a least-squares line through the points nearest zero.

    The points may come in any order and need not straddle zero, as when every trial
    of a search lands on one side of a threshold. The zero must lie within the span
    of x widened by half that span on each side.
    """
    x, y = _series(x, y, "crossing_level")
    if len(x) < 2:
        raise MeasureError(f"crossing_level: need two or more points, got {len(x)}")
    order = np.argsort(np.abs(y), kind="stable")[:max(2, nearest)]
    near_x, near_y = x[order], y[order]
    if len(np.unique(near_x)) < 2:
        raise MeasureError(f"crossing_level: the points nearest zero share one x ({near_x[0]:g})")
    gradient = slope(near_x, near_y)
    if abs(gradient) * np.ptp(near_x) <= 1e-12 * max(1.0, float(np.max(np.abs(near_y)))):
        raise MeasureError("crossing_level: y does not change with x near zero")
    level = float(near_x.mean() - near_y.mean() / gradient)
    span = x.max() - x.min()
    if not x.min() - span / 2 <= level <= x.max() + span / 2:
        raise MeasureError(
            f"crossing_level: zero at {level:g} lies far outside x from {x.min():g} to {x.max():g}"
        )
    return level


def tank_q(freq, zmag):
    """Resonance frequency and Q (f0 over the -3 dB bandwidth) of an impedance sweep."""
    freq, zmag = _series(freq, zmag, "tank_q")
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("tank_q: frequency must rise through three or more points")
    top = int(np.argmax(zmag))
    if top == 0 or top == len(zmag) - 1:
        raise MeasureError(f"tank_q: impedance peak at the sweep edge ({freq[top]:g} Hz)")
    threshold = zmag[top] / math.sqrt(2)

    # lower -3 dB point
    below = np.nonzero(zmag[:top] < threshold)[0]
    if len(below) == 0:
        raise MeasureError(f"tank_q: no lower -3 dB point above {freq[0]:g} Hz")
    i = below[-1]
    low = freq[i] + (threshold - zmag[i]) * (freq[i + 1] - freq[i]) / (zmag[i + 1] - zmag[i])

    # upper -3 dB point
    below = np.nonzero(zmag[top:] < threshold)[0]
    if len(below) == 0:
        raise MeasureError(f"tank_q: no upper -3 dB point below {freq[-1]:g} Hz")
    i = top + below[0]
    high = freq[i - 1] + (zmag[i - 1] - threshold) * (freq[i] - freq[i - 1]) / (zmag[i - 1] - zmag[i])

    return float(freq[top]), float(freq[top] / (high - low))


# LOGIC EDGES AND LEVELS

def edges(t, v, level, rising=True):
    """Interpolated times at which v crosses level, rising or falling."""
    t, v = _series(t, v, "edges")
    times, _ = _crossings(t, v - level if rising else level - v)
    return times


def edge_after(t, v, level, after, rising=True):
    """First crossing of level after the given time."""
    times = edges(t, v, level, rising)
    later = times[times > after]
    if len(later) == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"edge_after: no {sense} crossing of {level:g} after {after:g}")
    return float(later[0])


def value_at(t, v, at):
    """v interpolated at one time inside the record."""
    t, v = _series(t, v, "value_at")
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"value_at: {at:g} is outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(at, t, v))


def average(t, v, start, stop):
    """Time average of v over the window."""
    t, v = _window(t, v, start, stop, "average")
    return _mean(t, v)


def half_span(t, v, start, stop):
    """Half of the maximum less the minimum of v over the window."""
    t, v = _window(t, v, start, stop, "half_span")
    return float((v.max() - v.min()) / 2)


def highest(t, v, start, stop):
    """Largest sample of v over the window."""
    t, v = _window(t, v, start, stop, "highest")
    return float(v.max())


# WORST CASE

def worst(values, sense):
    """Worst of values, the largest for sense "max" and the smallest for "min"."""
    if sense not in ("max", "min"):
        raise MeasureError(f"worst: sense must be 'max' or 'min', got {sense!r}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("worst: no values given")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"worst: NaN or infinite value in {values.tolist()}")
    return float(values.max() if sense == "max" else values.min())
