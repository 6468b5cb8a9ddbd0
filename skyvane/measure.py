# ----------------------------------------------------------------------------
# measure.py  waveform measurements for the bench post scripts
# ----------------------------------------------------------------------------

import math

import numpy


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables
class Table(dict):
    """Vectors keyed as written, looked up without regard to case."""

    def _key(self, name):
        if isinstance(name, str):
            wanted = name.lower()
            for key in dict.keys(self):
                if key.lower() == wanted:
                    return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            known = ", ".join(dict.keys(self))
            raise MeasureError(f"no vector {name!r} in the table (has {known})")
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        return self._key(name) is not None

    def get(self, name, default=None):
        key = self._key(name)
        return default if key is None else dict.__getitem__(self, key)


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: {text!r} is not a finite number")
    return value


def read_table(path):
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    numbered = [(index + 1, line.split()) for index, line in enumerate(lines)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, names = numbered[0]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header of vector names")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}:{header_line}: repeated vector name")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values where the header has {len(names)}")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = numpy.array(rows, dtype=float)
    return Table((name, data[:, column].copy()) for column, name in enumerate(names))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------- checks
def _vectors(t, *values):
    t = numpy.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a vector of at least 2 samples")
    arrays = []
    for value in values:
        array = numpy.asarray(value, dtype=float)
        if array.shape != t.shape:
            raise MeasureError(f"vector of length {array.size} against {t.size} time points")
        arrays.append(array)
    for array in (t, *arrays):
        if not numpy.all(numpy.isfinite(array)):
            raise MeasureError("vector holds a non-finite value")
    if not numpy.all(numpy.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return t, arrays


def _whole(value, name, least):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        whole = None
    if whole is None or whole != value or whole < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return whole


def _real(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def _span(t, freq, periods):
    periods = _whole(periods, "periods", 1)
    freq = _real(freq, "frequency")
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, not {freq!r}")
    stop = t[-1]
    start = stop - periods / freq
    # Accept a start that misses the first sample by rounding alone.
    if start < t[0] - 1e-9 * (stop - t[0]):
        raise MeasureError(
            f"record of {stop - t[0]:.4g} s is shorter than {periods} periods at {freq:.4g} Hz")
    return max(start, t[0]), stop


def _clip(t, v, start, stop):
    """Samples in [start, stop], with interpolated end points."""
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, t, v)], v[inside], [numpy.interp(stop, t, v)]))
    return times, values


# ---------------------------------------------------------------- resampling
def window(t, v, freq, periods, points=64):
    t, (v,) = _vectors(t, v)
    points = _whole(points, "points", 2)
    periods = _whole(periods, "periods", 1)
    start, stop = _span(t, freq, periods)
    count = periods * points
    uniform = start + numpy.arange(count) * (stop - start) / count
    return uniform, numpy.interp(uniform, t, v)


# ---------------------------------------------------------------- spectra
def _fourier(t, v, freq, periods, harmonic):
    """Exact Fourier coefficient of the piecewise-linear record over the window."""
    t, (v,) = _vectors(t, v)
    start, stop = _span(t, freq, periods)
    times, values = _clip(t, v, start, stop)
    step = numpy.diff(times)
    if harmonic == 0:
        return numpy.sum(0.5 * (values[:-1] + values[1:]) * step) / (stop - start)

    omega = 2 * math.pi * harmonic * freq
    x = omega * step
    # weights of the start and end value of each segment, series near x = 0
    small = x < 0.05
    xs = numpy.where(small, 0.0, x)
    safe = numpy.where(small, 1.0, x)
    whole = numpy.where(small,
                        1 - 0.5j * x - x**2 / 6 + 1j * x**3 / 24 + x**4 / 120,
                        (1 - numpy.exp(-1j * xs)) / (1j * safe))
    late = numpy.where(small,
                       0.5 - 1j * x / 3 - x**2 / 8 + 1j * x**3 / 30 + x**4 / 144,
                       (numpy.exp(-1j * xs) * (1 + 1j * xs) - 1) / safe**2)
    early = whole - late
    phase = numpy.exp(-1j * omega * (times[:-1] - start))
    integral = numpy.sum(step * phase * (values[:-1] * early + values[1:] * late))
    # refer the phase to t = 0, not to the window start
    return 2 * integral / (stop - start) * numpy.exp(-1j * omega * start)


def phasor(t, v, freq, periods, harmonic=1):
    harmonic = _whole(harmonic, "harmonic", 1)
    return complex(_fourier(t, v, freq, periods, harmonic))


def harmonic_dbc(t, v, freq, periods, order=3):
    order = _whole(order, "order", 2)
    fundamental = abs(phasor(t, v, freq, periods, 1))
    if fundamental == 0:
        raise MeasureError("no fundamental to refer the harmonic to")
    overtone = abs(phasor(t, v, freq, periods, order))
    if overtone == 0:
        return -math.inf
    return 20 * math.log10(overtone / fundamental)


def fundamental_power(t, v, i, freq, periods):
    t, (v, i) = _vectors(t, v, i)
    voltage = phasor(t, v, freq, periods)
    current = phasor(t, i, freq, periods)
    return 0.5 * (voltage * current.conjugate()).real


def mean(t, x, freq, periods):
    return float(_fourier(t, x, freq, periods, 0))


def phase_difference_deg(a, b):
    try:
        a, b = complex(a), complex(b)
    except (TypeError, ValueError):
        raise MeasureError(f"phasors {a!r} and {b!r} are not complex numbers") from None
    for value in (a, b):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise MeasureError(f"phasor {value} has no phase")
    difference = math.degrees(math.atan2(a.imag, a.real) - math.atan2(b.imag, b.real))
    return 180.0 - (180.0 - difference) % 360.0


# ---------------------------------------------------------------- edges
def crossings(t, v, level, edge):
    t, (v,) = _vectors(t, v)
    level = _real(level, "level")
    above = v >= level
    if edge == "rise":
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    before, after = v[found], v[found + 1]
    fraction = (level - before) / (after - before)
    return t[found] + fraction * (t[found + 1] - t[found])


def edge_delays(t, a, a_level, a_edge, b, b_level, b_edge, freq, periods):
    t, (a, b) = _vectors(t, a, b)
    start, stop = _span(t, freq, periods)
    a_times = crossings(t, a, a_level, a_edge)
    a_times = a_times[(a_times >= start) & (a_times < stop)]

    # A crossing within half a period of the record's end may have its partner
    # beyond the end, so it would pair with an edge a period away.
    a_times = a_times[a_times + 0.5 / freq <= t[-1]]
    if a_times.size == 0:
        raise MeasureError("no crossing of the first signal in the window")
    b_times = crossings(t, b, b_level, b_edge)
    if b_times.size == 0:
        raise MeasureError("no crossing of the second signal")

    delays = []
    for time in a_times:
        offsets = b_times - time
        nearest = offsets[numpy.argmin(numpy.abs(offsets))]
        if abs(nearest) > 0.5 / freq:
            raise MeasureError(f"no crossing of the second signal within half a period of {time:.6g} s")
        delays.append(nearest)
    return numpy.array(delays)


def _zero_states(t, vdiff, freq, periods, level):
    """Width and middle in s of every zero state in the window, checked to be two a period."""
    t, (vdiff,) = _vectors(t, vdiff)
    periods = _whole(periods, "periods", 1)
    level = _real(level, "level")
    if not level > 0:
        raise MeasureError(f"level must be positive, not {level!r}")
    start, stop = _span(t, freq, periods)
    times, values = _clip(t, numpy.abs(vdiff), start, stop)
    inside = values < level

    enters = crossings(times, values, level, "fall")
    exits = crossings(times, values, level, "rise")
    events = sorted([(time, "enter") for time in enters] + [(time, "exit") for time in exits])
    intervals = []
    opened = start if inside[0] else None
    for time, kind in events:
        if kind == "enter":
            opened = time
        elif opened is not None:
            intervals.append((opened, time))
            opened = None
    if opened is not None:
        intervals.append((opened, stop))

    # Join the piece cut at the window end to the one cut at its start, because the
    # window holds whole periods of a periodic record.
    states = [(begin, end - begin) for begin, end in intervals]
    if len(intervals) > 1 and intervals[0][0] == start and intervals[-1][1] == stop:
        begin, width = states.pop()
        states[0] = (begin, width + states[0][1])

    if len(states) != 2 * periods:
        raise MeasureError(f"{len(states)} zero states in {periods} periods, expected {2 * periods}")
    widths = numpy.array([width for _, width in states])
    middles = numpy.array([begin + width / 2 for begin, width in states])
    middles = numpy.where(middles > stop, middles - (stop - start), middles)
    return widths, middles


def zero_state_deg(t, vdiff, freq, periods, level):
    widths, _ = _zero_states(t, vdiff, freq, periods, level)
    return float(numpy.mean(widths) * freq * 360.0)


def zero_state_middles(t, vdiff, freq, periods, level):
    """Times in s of the middle of every zero state in the window, in time order."""
    _, middles = _zero_states(t, vdiff, freq, periods, level)
    return numpy.sort(middles)


# ---------------------------------------------------------------- stress
def stress(d, g, s, b):
    d, (g, s, b) = _vectors_untimed(d, g, s, b)
    oxide = numpy.max(numpy.maximum.reduce([numpy.abs(g - s), numpy.abs(g - d), numpy.abs(g - b)]))
    drain_source = numpy.max(numpy.abs(d - s))
    return float(oxide), float(drain_source)


def _vectors_untimed(first, *rest):
    first = numpy.asarray(first, dtype=float)
    if first.ndim != 1 or first.size == 0:
        raise MeasureError("terminal voltages must be non-empty vectors")
    arrays = [numpy.asarray(value, dtype=float) for value in rest]
    for array in (first, *arrays):
        if array.shape != first.shape:
            raise MeasureError("terminal voltage vectors differ in length")
        if not numpy.all(numpy.isfinite(array)):
            raise MeasureError("terminal voltage holds a non-finite value")
    return first, arrays


# ---------------------------------------------------------------- settling
def settle_ns(t, v, target, tolerance, start):
    t, (v,) = _vectors(t, v)
    target = _real(target, "target")
    tolerance = _real(tolerance, "tolerance")
    start = _real(start, "start")
    if target == 0:
        raise MeasureError("target must be non-zero")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance!r}")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start!r} s lies outside the record")

    times, values = _clip(t, v, start, t[-1])
    low, high = sorted((target * (1 - tolerance), target * (1 + tolerance)))
    outside = (values < low) | (values > high)
    if outside[-1]:
        raise MeasureError("not within tolerance at the end of the record")
    if not outside.any():
        return 0.0

    last = numpy.nonzero(outside)[0][-1]
    edge = high if values[last] > high else low
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return float((settled - start) * 1e9)


# ---------------------------------------------------------------- worst case
def worst(values, sense):
    try:
        array = numpy.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError(f"values {values!r} are not numbers") from None
    if array.size == 0:
        raise MeasureError("no values to take the worst of")
    if numpy.isnan(array).any():
        raise MeasureError("a value is nan")
    if sense == "max":
        return float(array.max())
    if sense == "min":
        return float(array.min())
    raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
