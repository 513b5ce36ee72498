"""Statistical eye of the lane: ISI, jitter and noise at every phase, the lock point and the sampling margin."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.special import erf

from kudra import channel, lane, stimulus
from kudra import table as loop_table
from kudra.lane import SAMPLER_CLOCKS
from kudra.table import SAMPLERS

UI = stimulus.UI
LEVEL = stimulus.OPEN_CIRCUIT_VPPD / 2
CODES = 64
CODE_PS = 1000.0 / CODES
BER_TARGET = 1e-12
MARGIN_LIMIT = 0.15 * UI
# Launch amplitude into a matched 100 ohm load, half the open-circuit swing behind the 50 ohm legs
NOMINAL_LAUNCH_MVPPD = stimulus.OPEN_CIRCUIT_VPPD / 2 * 1e3


class EyeClosed(ValueError):
    """The data eye is closed at the target, or the edge votes never balance."""


# Jitter

@dataclass(frozen=True)
class Jitter:
    """Every falling edge late by a uniform 0 to falling_late, every edge Gaussian with random_rms."""
    falling_late: float = 0.1 * UI
    random_rms: float = 0.01 * UI
    step: float = 0.5e-12
    tail_sigmas: float = 8.0

    def __post_init__(self):
        for name in ("falling_late", "random_rms"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0.0:
                raise ValueError(f"{name} must be finite and not negative, got {value!r}")
        if not self.step > 0.0:
            raise ValueError("jitter step must be positive")

    def cdf(self, delay, rising):
        """Probability that an edge is no later than delay."""
        delay = np.asarray(delay, dtype=float)
        sigma = self.random_rms
        width = 0.0 if rising else self.falling_late
        if sigma == 0.0:
            if width == 0.0:
                return (delay >= 0.0).astype(float)
            return np.clip(delay / width, 0.0, 1.0)
        if width == 0.0:
            return 0.5 * (1.0 + erf(delay / (sigma * math.sqrt(2.0))))

        # Uniform 0..width convolved with the Gaussian
        def ramp(x):
            z = x / sigma
            return x * 0.5 * (1.0 + erf(z / math.sqrt(2.0))) + sigma * np.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)
        return (ramp(delay) - ramp(delay - width)) / width

    def delays(self, rising):
        """Delays on a grid and the probability of each grid cell, for a rising or a falling edge."""
        width = 0.0 if rising else self.falling_late
        reach = self.tail_sigmas * self.random_rms + self.step
        grid = np.arange(-reach, width + reach + self.step / 2, self.step)
        upper = self.cdf(grid + self.step / 2, rising)
        lower = self.cdf(grid - self.step / 2, rising)
        weights = upper - lower
        keep = weights > 0.0
        return grid[keep], weights[keep] / np.sum(weights[keep])


# Step response

def step_response(pulse, step, ui=UI):
    """Response to a unit level step from the response to a unit pulse one UI wide.

    s(t) = p(t) + p(t - UI) + p(t - 2 UI) + ..., summed on the pulse grid.
    """
    shift = int(round(ui / step))
    if abs(shift * step - ui) > 1e-6 * ui:
        raise ValueError("the unit interval is not a whole number of grid steps")
    pulse = np.asarray(pulse, dtype=float)
    rows = -(-pulse.size // shift)
    padded = np.zeros(rows * shift)
    padded[:pulse.size] = pulse
    return np.cumsum(padded.reshape(rows, shift), axis=0).ravel()[:pulse.size]


# Voltage grid

class Grid:
    """Circular voltage grid: bin k holds k * width, and bins past the middle hold negative voltages."""

    def __init__(self, reach, bins=4096):
        if not reach > 0.0 or bins < 64 or bins % 2:
            raise ValueError("the voltage grid needs a positive reach and an even number of bins")
        self.bins = bins
        self.width = reach / (bins // 2 - 4)
        self.omega = 2.0 * np.pi * np.fft.rfftfreq(bins)

    # A term may wrap around the grid, because only the sum of all terms has to fit inside it
    def _split(self, values):
        position = np.asarray(values, dtype=float) / self.width
        if not np.all(np.isfinite(position)):
            raise ValueError("a voltage is not finite")
        lower = np.floor(position)
        return lower, position - lower

    def point(self, values):
        """Spectra of single masses at values (one a row), each split between its two nearest bins."""
        lower, fraction = self._split(values)
        shift = np.exp(-1j * self.omega)
        return ((1.0 - fraction)[:, None] + fraction[:, None] * shift) * np.exp(-1j * np.outer(lower, self.omega))

    def histogram(self, values, weights):
        """Spectra of the distributions values[row, :] with the given weights."""
        rows = values.shape[0]
        lower, fraction = self._split(values)
        index = (lower.astype(np.int64) % self.bins) + self.bins * np.arange(rows)[:, None]
        upper = (lower.astype(np.int64) + 1) % self.bins + self.bins * np.arange(rows)[:, None]
        mass = np.bincount(index.ravel(), ((1.0 - fraction) * weights).ravel(), rows * self.bins)
        mass += np.bincount(upper.ravel(), (fraction * weights).ravel(), rows * self.bins)
        return np.fft.rfft(mass.reshape(rows, self.bins), axis=-1)

    def gaussian(self, sigma):
        """Spectra of zero-mean Gaussians of the given rms (one a row)."""
        sigma = np.atleast_1d(sigma) / self.width
        return np.exp(-0.5 * (sigma[:, None] * self.omega) ** 2)

    def voltages(self):
        return (np.arange(self.bins) - self.bins // 2) * self.width

    def masses(self, spectra):
        """Probability of each bin from the most negative voltage up."""
        mass = np.fft.irfft(spectra, self.bins, axis=-1)
        return np.fft.fftshift(np.clip(mass, 0.0, None), axes=-1)


# Statistical eye

class StatEye:
    """Distribution of the sampler input at each phase, given bits 0 and 1.

    Phases are times after the source boundary that starts bit 0. Bits -near to near are enumerated with
    jitter on every boundary between them. Farther bits add ISI without jitter, the larger terms exactly
    and the small ones of the long coupling tail as one Gaussian of their variance. Noise is Gaussian at
    the sampler input. cdf[phase, a0, a1, bin] is the probability of a voltage at or below the bin's,
    given bit 0 and bit 1 (1 for a one).
    """

    def __init__(self, pulse, pulse_time, phases, jitter, noise_rms, near=4, exact_mv=1.0, bins=4096):
        self.phases = np.asarray(phases, dtype=float)
        if self.phases.ndim != 1 or self.phases.size < 2 or np.any(np.diff(self.phases) <= 0.0):
            raise ValueError("phases must be a rising list of times")
        if not math.isfinite(noise_rms) or noise_rms < 0.0:
            raise ValueError(f"noise must be finite and not negative, got {noise_rms!r}")
        if near < 2:
            raise ValueError("at least two bits either side of bit 0 must be enumerated")
        self.jitter = jitter
        self.noise_rms = noise_rms
        self.near = near
        self.pulse_time = np.asarray(pulse_time, dtype=float)
        self.pulse = np.asarray(pulse, dtype=float)
        self.step = step_response(self.pulse, self.pulse_time[1] - self.pulse_time[0])

        # Far bits: every other bit whose pulse reaches a phase inside the window
        first = int(np.floor((self.phases[0] - self.pulse_time[-1]) / UI)) + 1
        last = int(np.ceil((self.phases[-1] - self.pulse_time[0]) / UI))
        far = np.array([n for n in range(first, last + 1) if abs(n) > near])
        far_values = LEVEL * self._pulse_at(self.phases[:, None] - far[None, :] * UI)
        exact = np.abs(far_values) > exact_mv * 1e-3
        self.tail_rms = np.sqrt(np.sum(np.where(exact, 0.0, far_values ** 2), axis=1))

        # Grid reach: the largest sum at any phase, with room for the jitter and the Gaussian tails
        near_bits = np.arange(-near, near + 1)
        largest = np.sum(np.abs(far_values), axis=1)
        largest += LEVEL * np.sum(np.abs(self._pulse_at(self.phases[:, None] - near_bits[None, :] * UI)), axis=1)
        sigma = math.hypot(float(np.max(self.tail_rms)), noise_rms)
        self.grid = Grid(1.5 * float(np.max(largest)) + 12.0 * sigma + 0.01, bins)
        self.voltages = self.grid.voltages()

        self.cdf = np.empty((self.phases.size, 2, 2, bins))
        for chunk in np.array_split(np.arange(self.phases.size), max(1, self.phases.size // 40)):
            self._fill(chunk, far_values[chunk], exact[chunk])

    def _pulse_at(self, times):
        return np.interp(times, self.pulse_time, self.pulse, left=0.0, right=0.0)

    def _step_at(self, times):
        return np.interp(times, self.pulse_time, self.step, left=0.0, right=self.step[-1])

    def _level(self, bit, values):
        return self.grid.point((2 * bit - 1) * LEVEL * values)

    def _fill(self, chunk, far_values, exact):
        grid = self.grid
        phases = self.phases[chunk]
        near = self.near

        # Far ISI, each bit +-LEVEL with equal odds; the small tail terms and the noise as one Gaussian
        far = grid.gaussian(np.hypot(self.tail_rms[chunk], self.noise_rms)).astype(complex)
        for column in np.flatnonzero(np.any(exact, axis=0)):
            values = np.where(exact[:, column], far_values[:, column], 0.0)
            far *= 0.5 * (grid.point(values) + grid.point(-values))

        # A rising boundary b adds 2 LEVEL s(t - b UI - delay), a falling one subtracts it
        kernels = {}
        for boundary in range(-near + 1, near + 1):
            for rising in (True, False):
                delays, weights = self.jitter.delays(rising)
                values = (2.0 if rising else -2.0) * LEVEL * self._step_at(phases[:, None] - boundary * UI - delays[None, :])
                kernels[(boundary, rising)] = grid.histogram(values, weights)

        # Bits -near..near as a chain. The key ends in the latest bit and keeps bits 0 and 1 once known,
        # and every new bit halves the weight, so the spectra sum to the whole distribution.
        state = {(bit,): 0.5 * self._level(bit, self._step_at(phases + near * UI)) for bit in (0, 1)}
        for boundary in range(-near + 1, near + 1):
            following = {}
            for key, spectrum in state.items():
                for bit in (0, 1):
                    term = spectrum if bit == key[-1] else spectrum * kernels[(boundary, bit == 1)]
                    if boundary <= 0:
                        new_key = (bit,)
                    elif boundary == 1:
                        new_key = (key[0], bit)
                    else:
                        new_key = (key[0], key[1], bit)
                    following[new_key] = following.get(new_key, 0.0) + 0.5 * term
            state = following

        # The last enumerated bit ends with an edge at near + 1 that carries no jitter
        trail = -self._step_at(phases - (near + 1) * UI)
        joint = np.zeros((chunk.size, 2, 2, grid.omega.size), dtype=complex)
        for (bit0, bit1, last), spectrum in state.items():
            joint[:, bit0, bit1] += spectrum * self._level(last, trail)
        joint *= far[:, None, None, :]

        # Each pair of bits 0 and 1 holds a quarter of the patterns
        self.cdf[chunk] = np.cumsum(4.0 * grid.masses(joint), axis=-1)

    # Probabilities at a threshold

    def below(self, threshold, bit0=None, bit1=None):
        """Probability, at every phase, that the input is below threshold, given the bits named."""
        bits0 = (0, 1) if bit0 is None else (bit0,)
        bits1 = (0, 1) if bit1 is None else (bit1,)
        total = 0.0
        for a0 in bits0:
            for a1 in bits1:
                # Masses sit at the bin voltages, so the CDF is a stair read just below the threshold
                index = np.searchsorted(self.voltages, threshold, side="left") - 1
                total = total + (self.cdf[:, a0, a1, index] if index >= 0 else 0.0)
        return np.clip(total / (len(bits0) * len(bits1)), 0.0, 1.0)

    def error_rate(self, threshold):
        """Decision error rate of bit 0 at every phase, for a sampler of the given threshold."""
        return 0.5 * (self.below(threshold, bit0=1) + 1.0 - self.below(threshold, bit0=0))

    def rising_late(self, threshold):
        """Share of late votes at a 0 to 1 boundary between bits 0 and 1, at every phase."""
        return 1.0 - self.below(threshold, bit0=0, bit1=1)

    def falling_late(self, threshold):
        """Share of late votes at a 1 to 0 boundary, as a detector voting on both edges counts them."""
        return self.below(threshold, bit0=1, bit1=0)


# Positions in the eye

def crossing(values, phases, level):
    """Phase at which a rising curve first reaches level, by linear interpolation."""
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the curve does not rise through {level:g} inside the phase window")
    index = above[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return phases[index - 1] + fraction * (phases[index] - phases[index - 1])


def eye_edges(eye, threshold, target=BER_TARGET):
    """Left and right phase at which the error rate of bit 0 rises through target, around its lowest point."""
    rate = np.log10(np.maximum(eye.error_rate(threshold), 1e-300))
    lowest = int(np.argmin(rate))
    if rate[lowest] >= math.log10(target):
        raise EyeClosed(f"the eye is closed at {target:g} for a threshold of {threshold * 1e3:.2f} mV")
    level = math.log10(target)
    left = crossing(rate[lowest::-1], eye.phases[lowest::-1] * -1.0, level) * -1.0
    right = crossing(rate[lowest:], eye.phases[lowest:], level)
    return left, right


def nearest(position, reference, period=UI):
    """position moved by whole periods to within half a period of reference."""
    return reference + ((position - reference + period / 2) % period) - period / 2


def delay_at(delays, code):
    """Clock delay at a code, linear between codes, code 64 being code 0 a clock period later."""
    lower = int(math.floor(code))
    fraction = code - lower
    turns, index = divmod(lower, CODES)
    following = delays[(index + 1) % CODES] + (1e-9 if index + 1 == CODES else 0.0)
    return turns * 1e-9 + delays[index] + fraction * (following - delays[index])


# Lock and margin

HALVES = (("D0", "E0"), ("D1", "E1"))


class Placement:
    """Lock point of the rising-edge detector and the data sampling instants around the eye."""

    def __init__(self, eye, model, thresholds, quiet_eye=None):
        missing = [name for name in ("D0", "E0", "D1", "E1") if name not in thresholds]
        if missing:
            raise ValueError(f"no threshold for {missing}")
        self.eye = eye
        self.model = model
        self.thresholds = dict(thresholds)
        self.quiet_eye = quiet_eye

        # Data eye of each half at its own threshold, and the noise-free centre for the windows
        self.edges = {data: eye_edges(eye, self.thresholds[data]) for data, _ in HALVES}
        left, right = eye_edges(eye, 0.0)
        self.centre = 0.5 * (left + right)
        if self.centre - UI / 2 < eye.phases[0] or self.centre + UI > eye.phases[-1]:
            raise ValueError("the phase window does not hold the data eye and the crossing after it")

    def instant(self, sampler, code):
        """Sampling instant in cycle 0 at a code, from the bench clock's first rise."""
        if sampler not in SAMPLER_CLOCKS:
            raise ValueError(f"no sampler {sampler!r}")
        clock = self.model.pi_delays[SAMPLER_CLOCKS[sampler]]
        return stimulus.CLOCK_FIRST_RISE + delay_at(clock, code) + self.model.aperture_of(sampler)

    def _late(self, eye, threshold, both):
        window = (eye.phases >= self.centre) & (eye.phases <= self.centre + UI)
        late = eye.rising_late(threshold)[window]
        if both:
            late = 0.5 * (late + eye.falling_late(threshold)[window])
        return eye.phases[window], late

    def lock(self, code, both=False, eye=None):
        """Eye phase of E0 at which the votes of both edge samplers balance, at edge code code."""
        eye = self.eye if eye is None else eye
        skew = nearest(self.instant("E1", code) - self.instant("E0", code) - UI, 0.0)
        phases, late0 = self._late(eye, self.thresholds["E0"], both)
        _, late1 = self._late(eye, self.thresholds["E1"], both)
        later1 = np.interp(phases + skew, phases, late1)
        try:
            return crossing(0.5 * (late0 + later1), phases, 0.5)
        except ValueError as error:
            raise EyeClosed(f"the edge votes never balance at edge code {code}: {error}") from None

    def data_positions(self, code, offset, both=False):
        """Eye phase of D0 and D1 at lock, edge code code and data code code - offset."""
        position = self.lock(code, both)
        result = {}
        for data, _ in HALVES:
            moved = position + self.instant(data, code - offset) - self.instant("E0", code)
            result[data] = nearest(moved, self.centre)
        return position, result

    def half_margins(self, offset, spread=(0.0, 0.0), both=False):
        """Worst distance over all codes from each half's data instant to the nearer edge of its eye."""
        low, high = spread
        worst = {data: math.inf for data, _ in HALVES}
        for code in range(CODES):
            _, positions = self.data_positions(code, offset, both)
            for data, _ in HALVES:
                left, right = self.edges[data]
                worst[data] = min(worst[data], positions[data] + low - left, right - positions[data] - high)
        return worst

    def margin(self, offset, spread=(0.0, 0.0), both=False):
        """Worst distance over all codes and both halves from the data instant to the nearer eye edge."""
        return min(self.half_margins(offset, spread, both).values())

    def choose_offset(self, candidates=range(8, 25), preferred=16):
        """Edge offset with the largest worst-case margin, the preferred one unless another is better."""
        margins = {offset: self.margin(offset) for offset in candidates}
        best = max(margins.values())
        if margins.get(preferred, -math.inf) >= best - 1e-15:
            return preferred, margins
        return max(margins, key=margins.get), margins


# Residual offsets and sensitivity

def worst_signs(evaluate, steps):
    """Signs of one trim step on each comparator that leave the least margin, over all 16 combinations.

    evaluate(thresholds) returns the margin of each half and anything to keep with them. Returns the
    margins, what was kept and the signs of the worst combination.
    """
    worst = None
    for signs in itertools.product((1, -1), repeat=len(SAMPLERS)):
        chosen = dict(zip(SAMPLERS, signs))
        margins, kept = evaluate({name: chosen[name] * steps[name] for name in SAMPLERS})
        # Where the other half sets the margin, the combination that leaves this half less is the worse one,
        # so each data sign kept is the worse one for its own half.
        key = sorted(margins.values())
        if worst is None or key < worst[0]:
            worst = (key, margins, kept, chosen)
    return worst[1:]


def worst_residual(eye, model, steps, offset, spread=(0.0, 0.0)):
    """Margin, signs and placement at the worst signs of one trim step of residual."""
    def evaluate(thresholds):
        placement = Placement(eye, model, thresholds)
        return placement.half_margins(offset, spread), placement

    margins, placement, signs = worst_signs(evaluate, steps)
    return min(margins.values()), signs, placement


def lowest_passing(margin_at, high, resolution, limit=MARGIN_LIMIT):
    """Lowest multiple of resolution up to high at which margin_at still reaches limit, by bisection.

    The margin must rise with amplitude. The answer passes and one resolution below it fails, both evaluated.
    """
    if not resolution > 0.0 or not high >= 2 * resolution:
        raise ValueError(f"a search up to {high:g} mVppd in steps of {resolution:g} mVppd is not a search")
    top = int(math.floor(high / resolution + 1e-9))
    bottom = 1
    at_top = margin_at(top * resolution)
    if not at_top >= limit:
        raise ValueError(f"the margin at {top * resolution:g} mVppd is {at_top / UI:.4f} UI, already under "
                         f"{limit / UI:g} UI")
    at_bottom = margin_at(bottom * resolution)
    if not at_bottom < limit:
        raise ValueError(f"no crossing: the margin is still {at_bottom / UI:.4f} UI at {bottom * resolution:g} mVppd")
    while top - bottom > 1:
        middle = (top + bottom) // 2
        if margin_at(middle * resolution) >= limit:
            top = middle
        else:
            bottom = middle
    return top * resolution


def sensitivity(make_eye, model, steps, offset, spread, resolution=1.0):
    """Lowest launch amplitude (mVppd) that keeps MARGIN_LIMIT at the worst residual signs.

    make_eye(scale) gives the eye with the pulse response scaled from the nominal launch. Noise, jitter,
    clock delays, trim steps, edge offset and tracking spread are held, and the lock is placed again at
    every amplitude, so the shift from the edge residuals grows as the crossing slope falls. Returns the
    amplitude and the margin, signs and placement found there.
    """
    found = {}

    def margin_at(amplitude):
        eye = make_eye(amplitude / NOMINAL_LAUNCH_MVPPD)
        try:
            found[amplitude] = worst_residual(eye, model, steps, offset, spread)
        except EyeClosed:
            return -math.inf
        return found[amplitude][0]

    amplitude = lowest_passing(margin_at, NOMINAL_LAUNCH_MVPPD, resolution)
    return amplitude, found[amplitude]


# Command line

PHASE_STEP = 2e-12


def build(model, noise_rms, falling_late=0.1 * UI, random_rms=0.01 * UI, scale=1.0):
    """Statistical eye over two UI around the pulse peak, the pulse scaled from the nominal launch."""
    if not math.isfinite(scale) or scale <= 0.0:
        raise ValueError(f"amplitude scale {scale!r} is not positive")
    peak = model.pulse_time[int(np.argmax(model.pulse))]
    phases = np.arange(peak - 0.75 * UI, peak + 1.25 * UI, PHASE_STEP)
    return StatEye(scale * model.pulse, model.pulse_time, phases, Jitter(falling_late, random_rms), noise_rms)


def mean_lock(placement, reference):
    """Mean lock point over the codes, less that of a reference placement."""
    return float(np.mean([placement.lock(code) - reference.lock(code) for code in range(CODES)]))


def figures(model, table_data, trims, spread_codes, edge_offset=None):
    """Every figure of the model bench at the nominal launch, and what the plots need."""
    low, high = spread_codes
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise ValueError(f"phase error range {low} to {high} codes is not a range")
    calibrated = {name: value * 1e-3 for name, value in loop_table.residual_mv(table_data, trims).items()}
    steps = {name: table_data["lsb_mv"][name] * 1e-3 for name in SAMPLERS}
    noise = table_data["noise_mv"] * 1e-3
    eye = build(model, noise)
    quiet = build(model, noise, falling_late=0.0)
    centred = Placement(eye, model, {name: 0.0 for name in SAMPLERS})

    # The offset is chosen on the calibrated comparators, because a part's residual signs are not known
    # when the offset is loaded.
    nominal = Placement(eye, model, calibrated)
    chosen, margins = nominal.choose_offset()
    offset = chosen if edge_offset is None else edge_offset
    spread = (low * CODE_PS * 1e-12, high * CODE_PS * 1e-12)

    margin, signs, placement = worst_residual(eye, model, steps, offset, spread)
    still_margin, _, _ = worst_residual(eye, model, steps, offset)
    still = Placement(quiet, model, placement.thresholds)

    locks = np.array([placement.lock(code) for code in range(CODES)])
    zero_locks = np.array([centred.lock(code) for code in range(CODES)])
    positions = [placement.data_positions(code, offset)[1] for code in range(CODES)]
    data_error = max((abs(position[data] - 0.5 * sum(placement.edges[data])) for position in positions
                      for data, _ in HALVES))
    rising_shift = np.mean(locks - np.array([still.lock(code) for code in range(CODES)]))
    both = np.array([placement.lock(code, both=True) for code in range(CODES)])
    both_quiet = np.array([still.lock(code, both=True) for code in range(CODES)])

    result = {
        "ber_target": BER_TARGET,
        "falling_jitter_uipp": eye.jitter.falling_late / UI,
        "random_jitter_ui": eye.jitter.random_rms / UI,
        "noise_mv": table_data["noise_mv"],
        "wander_rms_mv": float(np.max(eye.tail_rms)) * 1e3,
    }
    for name in SAMPLERS:
        result[f"trim_{name.lower()}"] = trims[name]
        result[f"calibrated_{name.lower()}_mv"] = calibrated[name] * 1e3
        result[f"residual_{name.lower()}_mv"] = placement.thresholds[name] * 1e3
        result[f"residual_sign_{name.lower()}"] = signs[name]
    left, right = eye_edges(eye, 0.0)
    result["eye_width_ui"] = (right - left) / UI
    result["eye_width_d0_ui"] = (placement.edges["D0"][1] - placement.edges["D0"][0]) / UI
    result["eye_width_d1_ui"] = (placement.edges["D1"][1] - placement.edges["D1"][0]) / UI
    result["edge_offset_chosen"] = chosen
    result["edge_offset"] = offset
    for candidate in sorted({chosen - 1, chosen, chosen + 1, 16}):
        if candidate in margins:
            result[f"margin_offset_{candidate}_ui"] = margins[candidate] / UI
    result["lock_ui"] = float(np.mean(locks) - placement.centre) / UI
    result["lock_shift_ps"] = float(np.mean(locks - zero_locks)) * 1e12
    result["data_from_centre_ui"] = data_error / UI
    result["spread_low_codes"] = low
    result["spread_high_codes"] = high
    result["margin_calibrated_ui"] = nominal.margin(offset, spread) / UI
    result["margin_still_ui"] = still_margin / UI
    result["margin_ui"] = margin / UI
    result["rising_lock_shift_ui"] = float(rising_shift) / UI
    result["both_edge_lock_shift_ui"] = float(np.mean(both - both_quiet)) / UI
    result["both_edge_margin_ui"] = placement.margin(16, spread, both=True) / UI
    return result, eye, placement, offset, spread


def sensitivity_figures(model, table_data, offset, spread, resolution):
    """Sensitivity and what the margin, signs and lock shift were there."""
    steps = {name: table_data["lsb_mv"][name] * 1e-3 for name in SAMPLERS}
    noise = table_data["noise_mv"] * 1e-3

    def make_eye(scale):
        return build(model, noise, scale=scale)

    amplitude, (margin, signs, placement) = sensitivity(make_eye, model, steps, offset, spread, resolution)
    centred = Placement(placement.eye, model, {name: 0.0 for name in SAMPLERS})
    result = {
        "sensitivity_mvppd": amplitude,
        "sensitivity_resolution_mvppd": resolution,
        "sensitivity_margin_ui": margin / UI,
        "sensitivity_lock_shift_ps": mean_lock(placement, centred) * 1e12,
    }
    for name in SAMPLERS:
        result[f"sensitivity_sign_{name.lower()}"] = signs[name]
    return result


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def argument_parser(prog="python -m kudra.stateye", add_help=True):
    parser = argparse.ArgumentParser(prog=prog, description="Statistical eye and sampling margin", add_help=add_help)
    parser.add_argument("--frontend", required=True)
    parser.add_argument("--pi", required=True)
    parser.add_argument("--aperture-ps", required=True, type=float)
    parser.add_argument("--aperture-edge-ps", required=True, type=float)
    parser.add_argument("--table", required=True, help="version 2 loop table of the corner")
    parser.add_argument("--trims", required=True, type=int, nargs=4, metavar=("D0", "E0", "D1", "E1"),
                        help="signed trims (-63 to 63) that calibration left")
    parser.add_argument("--spread-codes", required=True, type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="phase error while tracking, in codes")
    parser.add_argument("--edge-offset", type=int, help="edge offset to judge (default: the chosen one)")
    parser.add_argument("--sensitivity", action="store_true",
                        help="also search the lowest launch amplitude that keeps the margin")
    parser.add_argument("--resolution-mvppd", type=float, default=1.0, help="step of the sensitivity search")
    parser.add_argument("--params", default=str(channel.PARAM_FILE))
    return parser


def run(args, draw=None):
    """Print the figures of the parsed command line; draw(eye, placement, instants) is called before
    they go out, for the plotting command that sits above this module."""
    try:
        if args.edge_offset is not None and not 0 <= args.edge_offset < CODES:
            raise ValueError(f"edge offset {args.edge_offset} outside 0 to {CODES - 1}")
        if args.sensitivity and not 0.0 < args.resolution_mvppd <= NOMINAL_LAUNCH_MVPPD / 2:
            raise ValueError(f"a resolution of {args.resolution_mvppd:g} mVppd does not divide a search up to "
                             f"{NOMINAL_LAUNCH_MVPPD:g} mVppd")
        table_data = loop_table.read_table(args.table)
        trims = dict(zip(loop_table.SAMPLERS, args.trims))
        params = channel.read_params(args.params)
        model = lane.LaneModel(lane.read_frontend(args.frontend), lane.read_pi_delays(args.pi),
                               args.aperture_ps * 1e-12, params, edge_aperture=args.aperture_edge_ps * 1e-12)
        result, eye, placement, offset, spread = figures(model, table_data, trims, args.spread_codes, args.edge_offset)
        result["channel_loss_db"] = float(channel.differential_loss_db([1e9], params)[0])
        if draw is not None:
            positions = [placement.data_positions(code, offset)[1]["D0"] for code in range(CODES)]
            draw(eye, placement, (min(positions) + spread[0], max(positions) + spread[1]))

        # The figures at the nominal launch go out before the search, so that a margin already under the
        # limit still shows as a figure when the search then fails.
        print_figures(result)
        if args.sensitivity and not result["margin_ui"] * UI >= MARGIN_LIMIT:
            # The design already misses the margin at the nominal launch, which its own row judges, so
            # there is no sensitivity to search for and the bench goes on to print its other figures.
            print(f"sensitivity not searched: the margin at {NOMINAL_LAUNCH_MVPPD:g} mVppd is "
                  f"{result['margin_ui']:.4f} UI, under {MARGIN_LIMIT / UI:g} UI")
        elif args.sensitivity:
            print_figures(sensitivity_figures(model, table_data, offset, spread, args.resolution_mvppd))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run(argument_parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
