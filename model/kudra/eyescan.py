"""Eye scan of the logic against the statistical eye on the same loop table."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kudra import stateye, stimulus
from kudra import table as loop_table

CODES = 64
CODES_PER_UI = 32
PERIOD_BITS = loop_table.CYCLES
CODE_TIME = stimulus.UI / CODES_PER_UI
HALVES = ("D0", "D1")
REFERENCE_VERSION = 1

# Step over trim codes 0 to 8 and mean step from -63 to +63 of the data comparator on the
# schematic, from the hand sweep in the Kudra design note (Samplers), in mV a code.
TRIM_STEPS_MV = {
    "tt_1v20_27c": (3.20, (246.3 + 248.3) / 126),
    "ss_1v14_105c": (2.26, (175.5 + 177.6) / 126),
    "ff_1v26_m5c": (4.27, (336.5 + 339.2) / 126),
}


# Trim transfer

def centre_ratio(step_near_zero, mean_step):
    """Step at code 0 as a share of the mean step, for a step that grows linearly with |code|.

    With T(c) = L c (r + (1 - r) |c| / 63) the mean step over codes 0 to 8 is L (r + (1 - r) 8 / 63)
    and T(63) = 63 L, so r follows from the two measured steps.
    """
    if not (step_near_zero > 0.0 and mean_step > 0.0):
        raise ValueError("trim steps must be positive")
    ratio = (step_near_zero / mean_step - 8.0 / 63.0) / (1.0 - 8.0 / 63.0)
    if not 0.0 < ratio <= 1.0:
        raise ValueError(f"a step of {step_near_zero} mV at zero against a mean of {mean_step} mV "
                         f"gives a centre ratio of {ratio:.3f}, outside 0 to 1")
    return ratio


def trim_mv(code, mean_step_mv, ratio):
    """Threshold shift of a signed trim code (it may be fractional) in mV."""
    code = np.asarray(code, dtype=float)
    return mean_step_mv * code * (ratio + (1.0 - ratio) * np.abs(code) / 63.0)


# Pulse response from the table

def folded_pulse(table, sampler):
    """Pulse response folded over the 127-bit period, on a grid of one code, from a sampler's rows.

    A sampler at code c in cycle m sees bit 2m (modulo 127) of the pattern, so its 127 values are the
    pattern circularly convolved with the folded pulse at time c + 32 j codes, j = 0..126. Code c + 32
    lands on the grid point of code c one UI later. The two estimates of every grid point are averaged,
    and half their largest difference (the interpolator's INL seen by the table) is returned in volts
    along with the pulse (volts for a +-1 bit).
    """
    if sampler not in loop_table.SAMPLERS:
        raise ValueError(f"no sampler {sampler!r}")
    bits = 2.0 * np.array(stimulus.prbs7(PERIOD_BITS)) - 1.0
    spectrum = np.fft.fft(bits)
    order = (2 * np.arange(PERIOD_BITS)) % PERIOD_BITS
    points = PERIOD_BITS * CODES_PER_UI
    estimates = np.zeros((2, points))
    for code in range(CODES):
        received = np.zeros(PERIOD_BITS)
        received[order] = table["prbs"][(sampler, code)]
        taps = np.real(np.fft.ifft(np.fft.fft(received) / spectrum))
        where = (code + CODES_PER_UI * np.arange(PERIOD_BITS)) % points
        estimates[code // CODES_PER_UI, where] = taps
    return estimates.mean(axis=0), 0.5 * float(np.max(np.abs(estimates[0] - estimates[1])))


# Statistical eye of one sampler on the table

@dataclass
class SamplerEye:
    """Statistical eye of one data sampler, phases on the code grid around its eye centre."""
    eye: stateye.StatEye
    centre: float
    start: int
    level: float
    rates: dict = field(default_factory=dict)

    def phase_index(self, code):
        """Index into the eye's phases of a (fractional) code, in the UI around the centre."""
        moved = code - self.start
        position = self.centre + ((moved - self.centre + CODES_PER_UI / 2) % CODES_PER_UI) - CODES_PER_UI / 2
        return position - self.eye.phases[0] / CODE_TIME

    def rate(self, code, threshold):
        """Decision error rate at a code, linear between the grid phases."""
        if threshold not in self.rates:
            # a threshold beyond the voltage grid comes back as one number for every phase
            self.rates[threshold] = np.broadcast_to(self.eye.error_rate(threshold - self.level),
                                                    self.eye.phases.shape)
        rates = self.rates[threshold]
        index = self.phase_index(code)
        lower = int(math.floor(index))
        fraction = index - lower
        if lower < 0 or lower + 1 >= rates.size:
            raise ValueError(f"code {code} falls outside the eye's phase window")
        return (1.0 - fraction) * rates[lower] + fraction * rates[lower + 1]


def periodic_equivalent(pulse, near=4):
    """The folded pulse less the mean of its far taps, and that mean.

    Repeated PRBS7 holds one more 1 than 0 in every period, so a constant k added to every tap only adds k
    to the waveform. The coupling tail folds into far taps of nearly one value, which random data would
    turn into wander that the repeated pattern never shows; taking their mean out leaves the same waveform
    less k, which the caller adds back as a threshold shift.
    """
    points = pulse.size
    peak = int(np.argmax(np.abs(pulse)))
    lags = (np.arange(points) - peak) % points
    far = (lags > (near + 0.5) * CODES_PER_UI) & (lags < points - (near + 0.5) * CODES_PER_UI)
    level = float(np.mean(pulse[far]))
    return pulse - level, level


def sampler_eye(table, sampler, threshold):
    """The model's statistical eye of a sampler on the table's own pulse, with the table's noise.

    The logic bench adds no jitter, so neither does this eye. The pulse is the periodic equivalent of the
    folded one, rolled so that its peak sits eight UI into the window, and the phases span three UI
    around the peak.
    """
    folded, _ = folded_pulse(table, sampler)
    pulse, level = periodic_equivalent(folded)
    points = pulse.size
    peak = int(np.argmax(np.abs(pulse)))
    start = peak - 8 * CODES_PER_UI
    rolled = np.roll(pulse, -start) / stateye.LEVEL
    time = np.arange(points) * CODE_TIME
    centre_guess = 8 * CODES_PER_UI
    phases = np.arange(centre_guess - 48, centre_guess + 49) * CODE_TIME
    eye = stateye.StatEye(rolled, time, phases, stateye.Jitter(0.0, 0.0), table["noise_mv"] * 1e-3)

    # eye centre from the noise floor's edges at the sampler's own threshold
    left, right = stateye.eye_edges(eye, threshold - level, 1e-9)
    return SamplerEye(eye, 0.5 * (left + right) / CODE_TIME, start, level)


# Scan log

@dataclass(frozen=True)
class ScanPoint:
    phase: int
    threshold: int
    errors: int
    unreached: bool
    code: int


SCAN_LINE = re.compile(r"^scan_point (\S+) (-?\d+) (-?\d+) (\d+) ([01]) (\d+)$")


def read_scan_log(path, name):
    """Points of scan NAME from a tb_logic log; a log without them, or with a garbled one, is refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read scan log {path}: {error}") from None
    points = []
    for number, line in enumerate(lines, start=1):
        if not line.startswith("scan_point "):
            continue
        match = SCAN_LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: garbled scan point {line.strip()!r}")
        if match.group(1) != name:
            continue
        phase, threshold, errors, code = (int(match.group(index)) for index in (2, 3, 4, 6))
        if code >= CODES:
            raise ValueError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        points.append(ScanPoint(phase, threshold, errors, match.group(5) == "1", code))
    if not points:
        raise ValueError(f"{path}: no points of scan {name!r}")
    return points


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?\d+)$")


def read_run_figures(path, names):
    """Integer figures NAME = VALUE of a tb_logic log; each one named must be there exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{path}: {match.group(1)} given twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def lock_code(points):
    """Median loop code of the scan's points, taken around the first one."""
    codes = unwrap_codes([point.code for point in points], points[0].code)
    return float(np.median(codes)) % CODES


# Opening along one line of a scan

@dataclass(frozen=True)
class Edge:
    """An eye edge between the last error-free offset and the first errored one; unreached if no errored
    offset bounds it inside the scan."""
    position: float
    reached: bool


def line_edges(offsets, errors, unreached=None, centre=0.0):
    """Edges below and above the error-free run nearest to centre along one line of a scan.

    Points at the same offset are merged, errored if any of them is and unreached if any is. An edge lies
    half way between the last error-free offset and the next errored one. A run that meets an unreached
    point or the end of the line has no edge on that side: the edge is reported unreached at the last
    error-free offset, never as an opening.
    """
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors)
    unreached = np.zeros(offsets.size, dtype=bool) if unreached is None else np.asarray(unreached, dtype=bool)
    if offsets.ndim != 1 or offsets.size < 2 or errors.shape != offsets.shape or unreached.shape != offsets.shape:
        raise ValueError("a scan line needs at least two offsets with an error count and a reach flag each")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("scan offsets must be finite")
    if np.any(errors < 0):
        raise ValueError("error counts must not be negative")

    places, where = np.unique(offsets, return_inverse=True)
    if places.size < 2:
        raise ValueError("a scan line needs at least two distinct offsets")
    errored = np.bincount(where, weights=(errors > 0).astype(float), minlength=places.size) > 0
    blind = np.bincount(where, weights=unreached.astype(float), minlength=places.size) > 0
    free = ~errored & ~blind
    if not np.any(free):
        raise ValueError("the eye is closed on this line: no error-free point")
    candidates = np.flatnonzero(free)
    middle = candidates[np.argmin(np.abs(places[candidates] - centre))]

    low = middle
    while low > 0 and free[low - 1]:
        low -= 1
    high = middle
    while high < places.size - 1 and free[high + 1]:
        high += 1

    def edge(inside, outside):
        if outside < 0 or outside >= places.size or blind[outside]:
            return Edge(float(places[inside]), False)
        return Edge(0.5 * float(places[inside] + places[outside]), True)

    return edge(low, low - 1), edge(high, high + 1)


def unwrap_codes(codes, reference):
    """Codes moved by whole cycles of 64 to within half a cycle of reference."""
    codes = np.asarray(codes, dtype=float)
    return reference + ((codes - reference + CODES / 2) % CODES) - CODES / 2


# Model's opening at a code

def model_line_edges(rate_of_offset, target, reach, step=1.0 / 16):
    """Offsets below and above 0 at which a rate rises through target, on a fine grid out to +-reach.

    Returns (low, high) as Edges; a side that stays below target up to reach is unreached. The rate at 0
    must be below target.
    """
    if not 0.0 < target < 1.0:
        raise ValueError(f"error rate target {target} must lie between 0 and 1")
    if rate_of_offset(0.0) >= target:
        raise ValueError("the model's eye is closed at the scan centre")
    result = []
    for direction in (-1.0, 1.0):
        last = 0.0
        found = None
        for index in range(1, int(round(reach / step)) + 1):
            offset = direction * index * step
            if rate_of_offset(offset) >= target:
                below = math.log10(max(rate_of_offset(last), 1e-300))
                above = math.log10(max(rate_of_offset(offset), 1e-300))
                level = math.log10(target)
                fraction = 0.0 if above == below else (level - below) / (above - below)
                found = last + fraction * (offset - last)
                break
            last = offset
        result.append(Edge(found, True) if found is not None else Edge(direction * reach, False))
    return tuple(result)


class ModelScan:
    """The model's view of the scan: both data samplers of a table at their trims."""

    def __init__(self, table, trims, ratio):
        self.table = table
        self.trims = dict(trims)
        self.ratio = ratio
        self.eyes = {name: sampler_eye(table, name, self.threshold(name, 0.0)) for name in HALVES}

    def threshold(self, sampler, offset):
        """Threshold in volts of a data sampler at a trim offset from its own trim."""
        trim = self.trims[sampler] + offset
        return 1e-3 * (self.table["offset_mv"][sampler] +
                       float(trim_mv(trim, self.table["lsb_mv"][sampler], self.ratio)))

    def rate(self, code, offset):
        """Error rate of the twenty-bit word's bits, both halves, at a code and a trim offset."""
        return 0.5 * sum(self.eyes[name].rate(code, self.threshold(name, offset)) for name in HALVES)

    def opening(self, code, target):
        """Horizontal edges (code offsets at trim offset 0) and vertical edges (trim offsets at the code)."""
        horizontal = model_line_edges(lambda offset: self.rate(code + offset, 0.0), target, CODES_PER_UI - 1)
        reach = 63 - max(abs(self.trims[name]) for name in HALVES)
        vertical = model_line_edges(lambda offset: self.rate(code, offset), target, reach, step=0.25)
        return horizontal, vertical

    def height_mv(self, low, high, sampler="D0"):
        """Height between two trim offsets in mV on a sampler's trim transfer."""
        return 1e3 * (self.threshold(sampler, high) - self.threshold(sampler, low))


# Reference file for the logic bench

def write_reference(path, table_path, corner, bits, trims, hold_words):
    table = loop_table.read_table(table_path)
    if table["corner"] != corner:
        raise ValueError(f"{table_path} is the table of {table['corner']}, not {corner}")
    if corner not in TRIM_STEPS_MV:
        raise ValueError(f"no trim steps for corner {corner}")
    ratio = centre_ratio(*TRIM_STEPS_MV[corner])
    target = 1.0 / bits
    model = ModelScan(table, trims, ratio)
    _, misfit = folded_pulse(table, "D0")
    lines = [
        f"# Generated file: do not edit. Written by python -m kudra.eyescan reference {table_path} "
        f"{corner} --bits {bits} --hold-words {hold_words} --trims {' '.join(str(trims[name]) for name in loop_table.SAMPLERS)}",
        "# The model's statistical eye on the table's own pulse response, at the error rate of one error in the",
        "# bits of a scan point. Horizontal edges are code offsets at the calibrated thresholds, vertical edges",
        "# trim offsets at the code, height in mV on the D0 trim transfer; 'unreached' has no edge inside the reach.",
        f"kudra_eyescan_reference {REFERENCE_VERSION}",
        f"corner {corner}",
        f"bits_per_point {bits}",
        f"hold_words {hold_words}",
        f"error_rate {target:.6g}",
        f"trim_centre_ratio {ratio:.4f}",
        "trims " + " ".join(str(trims[name]) for name in loop_table.SAMPLERS),
        f"pulse_misfit_mv {misfit * 1e3:.3f}",
        "# code left right bottom top height_mv",
    ]
    for code in range(CODES):
        try:
            (left, right), (bottom, top) = model.opening(code, target)
        except ValueError:
            lines.append(f"code {code} closed")
            continue

        def text(edge):
            return f"{edge.position:.3f}" if edge.reached else "unreached"
        height = f"{model.height_mv(bottom.position, top.position):.2f}" if bottom.reached and top.reached else "unreached"
        lines.append(f"code {code} {text(left)} {text(right)} {text(bottom)} {text(top)} {height}")
    Path(path).write_text("\n".join(lines) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kudra.eyescan", description="Eye scan against the model")
    commands = parser.add_subparsers(dest="command", required=True)
    reference = commands.add_parser("reference", help="the model's opening at every code, for the logic bench")
    reference.add_argument("table")
    reference.add_argument("corner")
    reference.add_argument("--bits", type=int, required=True, help="bits counted at each scan point")
    reference.add_argument("--hold-words", type=int, required=True)
    reference.add_argument("--trims", type=int, nargs=4, default=[0, 0, 0, 0], metavar=("D0", "E0", "D1", "E1"))
    reference.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.bits < 1:
            raise ValueError("bits per point must be positive")
        write_reference(args.out, args.table, args.corner, args.bits,
                        dict(zip(loop_table.SAMPLERS, args.trims)), args.hold_words)
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
