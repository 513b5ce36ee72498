"""Waveform and bit measurements shared by the transistor and model benches."""

import math
from pathlib import Path

import numpy as np


# Input checks

def _vector(values, name, min_length=1):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numeric, got {array.dtype} data")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name} needs at least {min_length} values, got {array.size}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and number <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _count(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _waveform(t, v):
    time = _vector(t, "time", 2)
    values = _vector(v, "waveform", 2)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points but the waveform has {values.size}")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time must not decrease")
    if time[-1] <= time[0]:
        raise ValueError("time record has zero length")
    return time, values


def _bits(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be bits, got {array.dtype} data")
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional bit sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


# ngspice wrdata files

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not a text file") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: first line holds no vector names")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: no header line (found the number {name!r} among the names)")
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise ValueError(f"{path}: duplicate vector names {repeated}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        # A blank line means a second plot or sweep was appended, which one scale can't hold
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = 2 + int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise ValueError(f"{path}:{bad}: non-finite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_columns(path, names):
    """Read a wrdata file and return the named vectors in the order asked."""
    if isinstance(names, str):
        raise ValueError("names must be a sequence of vector names, not one string")
    names = list(names)
    if not names:
        raise ValueError("no vector names asked for")
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no vector {missing}, file holds {list(data)}")
    return [data[name] for name in names]


# Time-domain measurements

def crossings(t, v, level, direction="rise"):
    """Linearly interpolated times where v crosses level, in time order."""
    time, values = _waveform(t, v)
    level = _scalar(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, got {direction!r}")

    # Samples exactly at the level are skipped, so a touch that turns back is no crossing
    offset = values - level
    signed = np.flatnonzero(offset != 0.0)
    before, after = signed[:-1], signed[1:]
    change = np.sign(offset[before]) != np.sign(offset[after])
    if direction == "rise":
        change &= offset[before] < 0.0
    elif direction == "fall":
        change &= offset[before] > 0.0
    before, after = before[change], after[change]

    adjacent = after == before + 1
    result = np.empty(before.size)
    first, second = before[adjacent], after[adjacent]
    fraction = offset[first] / (offset[first] - offset[second])
    result[adjacent] = time[first] + fraction * (time[second] - time[first])

    # A run of samples sitting on the level crosses at its middle
    result[~adjacent] = 0.5 * (time[before[~adjacent] + 1] + time[after[~adjacent] - 1])
    return result


def sample_at(t, v, instants):
    """Linear interpolation of v at the given instants, all inside the record."""
    time, values = _waveform(t, v)
    scalar = np.ndim(instants) == 0
    points = _vector(np.atleast_1d(instants), "instants")
    outside = (points < time[0]) | (points > time[-1])
    if np.any(outside):
        first = points[outside][0]
        raise ValueError(f"instant {first:g} lies outside the record {time[0]:g} to {time[-1]:g}")

    lower = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    upper = lower + 1
    span = time[upper] - time[lower]
    safe = np.where(span > 0.0, span, 1.0)
    fraction = np.where(span > 0.0, (points - time[lower]) / safe, 1.0)
    result = values[lower] + fraction * (values[upper] - values[lower])
    return float(result[0]) if scalar else result


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits, ngspice_sign=False):
    """Supply energy over [t_start, t_stop] divided by bits, in joules.

    Current drawn from the supply is positive. Set ngspice_sign when i_supply is
    the branch current of an ngspice voltage source, which is negative while the
    source delivers power.
    """
    time, current = _waveform(t, i_supply)
    vdd = _scalar(vdd, "vdd", positive=True)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    bits = _count(bits, "bits", 1)
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop:g} must lie after t_start {t_start:g}")
    if ngspice_sign:
        current = -current

    ends = sample_at(time, current, [t_start, t_stop])
    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_current = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    charge = float(np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time)))

    # A supply that gives no energy means the sign flag or the probe is wrong
    if charge <= 0.0:
        raise ValueError(f"supply delivers no charge over the window ({charge:g} C); check the sign convention")
    return vdd * charge / bits


# Interpolator phase

def _phase_deviation(phases_deg, step_deg):
    phases = _vector(phases_deg, "phases_deg", 2)
    step = _scalar(step_deg, "step_deg", positive=True)
    deviation = phases - step * np.arange(phases.size)
    return np.unwrap(deviation, period=360.0), step


def phase_inl(phases_deg, step_deg):
    """INL in degrees of consecutive codes against code x step plus the mean offset."""
    deviation, _ = _phase_deviation(phases_deg, step_deg)
    inl = deviation - deviation.mean()
    return inl, float(np.max(np.abs(inl)))


def phase_dnl(phases_deg, step_deg, closed=False):
    """DNL in degrees of each code step; closed adds the step from the last code back to the first."""
    deviation, step = _phase_deviation(phases_deg, step_deg)
    dnl = np.diff(deviation)
    if closed:
        turn = deviation.size * step
        if not math.isclose(turn, 360.0, rel_tol=1e-9):
            raise ValueError(f"closed needs codes x step = 360 degrees, got {turn:g}")
        closing = (deviation[0] - deviation[-1] + 180.0) % 360.0 - 180.0
        dnl = np.append(dnl, closing)
    return dnl, float(np.max(np.abs(dnl)))


# Eyes

def eye_height(values, bits):
    """Lowest one minus highest zero; negative when the eye is closed."""
    values = _vector(values, "values")
    bits = _bits(bits, "bits")
    if values.size != bits.size:
        raise ValueError(f"{values.size} values but {bits.size} bits")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("eye height needs both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def _eye_grid(t, v, bit_starts, bits, ui, steps, start):
    time, values = _waveform(t, v)
    starts = _vector(bit_starts, "bit_starts")
    bits = _bits(bits, "bits")
    ui = _scalar(ui, "ui", positive=True)
    steps = _count(steps, "steps", 4)
    start = _scalar(start, "start")
    if starts.size != bits.size:
        raise ValueError(f"{starts.size} bit starts but {bits.size} bits")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both ones and zeros")

    phases = start + ui * np.arange(steps) / steps
    first, last = starts.min() + phases[0], starts.max() + phases[-1]
    if first < time[0] or last > time[-1]:
        raise ValueError(f"eye scan runs from {first:g} to {last:g}, outside the record {time[0]:g} to {time[-1]:g}")

    samples = sample_at(time, values, (starts[:, None] + phases[None, :]).ravel()).reshape(starts.size, steps)
    lowest_one = samples[bits == 1].min(axis=0)
    highest_zero = samples[bits == 0].max(axis=0)
    return phases, lowest_one, highest_zero


def eye_scan(t, v, bit_starts, bits, ui, steps=64, start=0.0):
    """Eye height against phase offset from each bit start, over one UI."""
    phases, lowest_one, highest_zero = _eye_grid(t, v, bit_starts, bits, ui, steps, start)
    return phases, lowest_one - highest_zero


def eye_width(t, v, bit_starts, bits, ui, threshold=0.0, steps=64, start=0.0):
    """Width and centre, in seconds from the bit starts, of the opening at threshold.

    The phase grid runs from start over one UI. We take the open region that holds
    the best height and place its ends where the margin to the threshold, linearly
    interpolated between grid points, reaches zero. A closed eye gives width 0 with
    the centre at the best height.
    """
    threshold = _scalar(threshold, "threshold")
    phases, lowest_one, highest_zero = _eye_grid(t, v, bit_starts, bits, ui, steps, start)
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    best = int(np.argmax(lowest_one - highest_zero))
    if margin[best] <= 0.0:
        return 0.0, float(phases[best])

    left = best
    while left > 0 and margin[left - 1] > 0.0:
        left -= 1
    right = best
    while right < steps - 1 and margin[right + 1] > 0.0:
        right += 1

    # The labels pair each bit with its own start, so an opening cut by the grid can't wrap round
    if left == 0 or right == steps - 1:
        raise ValueError("eye opening reaches the end of the scan window; shift start or bit_starts")

    step = ui / steps
    left_edge = phases[left] - step * margin[left] / (margin[left] - margin[left - 1])
    right_edge = phases[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return float(right_edge - left_edge), float(0.5 * (left_edge + right_edge))


# Bit streams

def words_to_bits(words, width):
    """Unpack words, bit 0 earliest, into one flat bit array."""
    width = _count(width, "width", 1)
    array = np.asarray(words)
    if array.dtype.kind not in "iu" or array.ndim != 1 or array.size == 0:
        raise ValueError("words must be a non-empty one-dimensional sequence of integers")
    if np.any(array < 0) or np.any(array >= 1 << width):
        raise ValueError(f"a word lies outside 0 to {(1 << width) - 1}")
    shifts = np.arange(width)
    return ((array.astype(np.int64)[:, None] >> shifts[None, :]) & 1).astype(np.uint8).ravel()


def align_bits(sent, received, min_bits=127, max_latency=None, min_latency=0):
    """Latency of received against sent with the lowest error rate.

    received[k + latency] is compared with sent[k]. Returns (latency, errors, compared).
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    min_bits = _count(min_bits, "min_bits", 1)
    min_latency = _count(min_latency, "min_latency", -sent.size)
    if max_latency is None:
        max_latency = max(min_latency, received.size - min_bits)
    max_latency = _count(max_latency, "max_latency", min_latency)

    best = None
    for latency in range(min_latency, max_latency + 1):
        first = max(0, -latency)
        last = min(sent.size, received.size - latency)
        compared = last - first
        if compared < min_bits:
            continue
        errors = int(np.count_nonzero(sent[first:last] != received[first + latency:last + latency]))
        key = (errors / compared, -compared, latency)
        if best is None or key < best[0]:
            best = (key, latency, errors, compared)

    if best is None:
        raise ValueError(f"fewer than {min_bits} bits overlap at every latency from {min_latency} to {max_latency}")
    _, latency, errors, compared = best
    if errors >= 0.25 * compared:
        raise ValueError(f"no alignment: best latency {latency} has {errors} errors in {compared} bits")
    return latency, errors, compared


def _data_and_edge(data, edge):
    data = _bits(data, "data")
    edge = _bits(edge, "edge")
    if data.size < 2:
        raise ValueError("data needs at least two bits")
    if edge.size not in (data.size - 1, data.size):
        raise ValueError(f"{edge.size} edge bits do not fit {data.size} data bits")
    return data[:-1], data[1:], edge[:data.size - 1]


def edge_errors(data, edge):
    """Edge bits that differ from two equal data bits around them; returns (mismatches, checked)."""
    before, after, between = _data_and_edge(data, edge)
    steady = before == after
    checked = int(np.count_nonzero(steady))
    if checked == 0:
        raise ValueError("no two equal neighbouring data bits to check the edges against")
    return int(np.count_nonzero(between[steady] != before[steady])), checked


def vote_balance(data, edge):
    """Early and late votes over rising data transitions; returns (early, late)."""
    before, after, between = _data_and_edge(data, edge)
    rising = (before == 0) & (after == 1)
    if not np.any(rising):
        raise ValueError("no rising data transition to vote on")
    late = int(np.count_nonzero(between[rising]))
    return int(np.count_nonzero(rising)) - late, late
