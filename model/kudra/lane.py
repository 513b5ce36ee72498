"""First-cut lane model from the bench source to the sampler input, in absolute time."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from kudra import channel, stimulus
from kudra.measure import read_wrdata

FRONTEND_NAMES = ("frequency", "zin_re", "zin_im", "h_re", "h_im")
PI_NAMES = ("code", "t_dsck", "t_dsckb", "t_esck", "t_esckb")
SAMPLER_CLOCKS = {"D0": "t_dsck", "E0": "t_esck", "D1": "t_dsckb", "E1": "t_esckb"}
CODES = 64
PERIOD_BITS = 127
STEP = 1e-12
WINDOW = 2 ** 19 * STEP        # 524 ns, about 1000 UI for the coupling tail
PRE_TIME = 1e-9                # room for the band limit's ringing ahead of the pulse
MIN_TOP_FREQUENCY = 10e9
MAX_CLOCK_DELAY = 5e-9


# Front end

@dataclass
class FrontEnd:
    frequency: np.ndarray
    zin: np.ndarray
    h: np.ndarray

    def at(self, freq):
        """Input impedance and CTLE transfer at freq, held flat below the sweep."""
        freq = np.clip(freq, self.frequency[0], self.frequency[-1])
        zin = np.interp(freq, self.frequency, self.zin.real) + 1j * np.interp(freq, self.frequency, self.zin.imag)

        # Magnitude and unwrapped phase interpolate cleanly across the CTLE delay
        magnitude = np.interp(freq, self.frequency, np.abs(self.h))
        phase = np.interp(freq, self.frequency, np.unwrap(np.angle(self.h)))
        return zin, magnitude * np.exp(1j * phase)


def read_frontend(path, window=WINDOW):
    """Read frontend_ac.txt (wrdata: frequency zin_re zin_im h_re h_im)."""
    data = read_wrdata(path)
    if sorted(data) != sorted(FRONTEND_NAMES):
        raise ValueError(f"{path}: expected vectors {list(FRONTEND_NAMES)}, found {list(data)}")
    frequency = data["frequency"]
    if frequency.size < 10:
        raise ValueError(f"{path}: {frequency.size} frequency points are too few")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    if frequency[0] > 1.0 / window:
        raise ValueError(f"{path}: sweep starts at {frequency[0]:g} Hz, above the {1.0 / window:g} Hz "
                         f"step of the pulse window, so the coupling tail is not resolved")
    if frequency[-1] < MIN_TOP_FREQUENCY:
        raise ValueError(f"{path}: sweep ends at {frequency[-1]:g} Hz, below {MIN_TOP_FREQUENCY:g} Hz")
    zin = data["zin_re"] + 1j * data["zin_im"]
    if np.any(zin.real <= 0.0):
        raise ValueError(f"{path}: input impedance has no positive real part at every point")
    h = data["h_re"] + 1j * data["h_im"]
    if not np.any(np.abs(h) > 0.0):
        raise ValueError(f"{path}: front-end transfer is zero everywhere")
    return FrontEnd(frequency, zin, h)


# Interpolator delays

def read_pi_delays(path):
    """Read pi_delays.txt into {column: array over code}, delays in seconds."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if tuple(fields) == PI_NAMES:
            continue
        if len(fields) != len(PI_NAMES):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(PI_NAMES)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number in {line.strip()!r}") from None
        code = values[0]
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {fields[0]} outside 0 to {CODES - 1}")
        if int(code) in rows:
            raise ValueError(f"{path}:{number}: code {int(code)} given twice")
        delays = np.array(values[1:]) * 1e-12
        if not np.all(np.isfinite(delays)) or np.any(delays < 0.0) or np.any(delays >= MAX_CLOCK_DELAY):
            raise ValueError(f"{path}:{number}: delays must lie from 0 to {MAX_CLOCK_DELAY * 1e12:.0f} ps")
        rows[int(code)] = delays

    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise ValueError(f"{path}: no row for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    table = np.array([rows[code] for code in range(CODES)])
    return {name: table[:, column] for column, name in enumerate(PI_NAMES[1:])}


# Lane model

class LaneModel:
    """Noise-free waveform at the sampler input and the sampling instants."""

    def __init__(self, frontend, pi_delays=None, aperture=0.0, params=None, step=STEP, window=WINDOW,
                 edge_aperture=None):
        self.frontend = frontend
        self.pi_delays = pi_delays
        self.aperture = float(aperture)
        self.edge_aperture = self.aperture if edge_aperture is None else float(edge_aperture)
        self.params = channel.read_params() if params is None else params
        self.step = step
        self.fmax = float(frontend.frequency[-1])

        # Unit pulse (1 V open-circuit differential), rolled so index 0 is -PRE_TIME
        time, pulse = channel.pulse_response(self.transfer, 1.0, step=step, window=window, fmax=self.fmax)
        self.pre = int(round(PRE_TIME / step))
        self.pulse = np.roll(pulse, self.pre)
        self.pulse_time = time - PRE_TIME
        self._periodic = {}

    def aperture_of(self, sampler):
        """Aperture delay of a data or an edge sampler."""
        return self.edge_aperture if sampler.startswith("E") else self.aperture

    def transfer(self, freq):
        """Sampler-input differential voltage over the open-circuit source differential."""
        zin, h = self.frontend.at(freq)
        # Half circuit: one 50 ohm leg into half the differential input impedance
        launch = channel.voltage_transfer(freq, stimulus.SOURCE_LEG_OHMS, zin / 2, self.params)
        return launch * h

    def _grid_index(self, time, what):
        index = time / self.step
        if abs(index - round(index)) > 1e-6:
            raise ValueError(f"{what} {time:g} s is not on the {self.step:g} s grid")
        return int(round(index))

    def waveform(self, bits, times, start=stimulus.START):
        """Response to bits sent from start (superposition of pulse responses)."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        levels = stimulus.differential_levels(bits)
        boundaries = stimulus.bit_boundaries(len(levels), start)[:-1]
        if np.any(times < 0.0):
            raise ValueError("times must not be negative")
        count = int(np.ceil(times.max() / self.step)) + 2
        impulses = np.zeros(count)
        for level, boundary in zip(levels, boundaries):
            index = self._grid_index(boundary, "bit boundary")
            if index < count:
                impulses[index] += level
        response = fftconvolve(impulses, self.pulse)[self.pre:self.pre + count]
        return np.interp(times / self.step, np.arange(count), response)

    def lane_waveform(self, times):
        """Noise-free sampler-input waveform for the lane's exact stimulus."""
        return self.waveform(stimulus.lane_bits()[0], times)

    def periodic_waveform(self, times):
        """Noise-free waveform of PRBS7 repeated forever, aligned with the lane's PRBS."""
        pattern = stimulus.prbs7(PERIOD_BITS)
        return self._repeating(times, tuple(pattern), stimulus.prbs_start_time())

    def alternating_waveform(self, times):
        """Noise-free waveform of the balanced 1010 preamble in steady state, aligned with the lane's."""
        return self._repeating(times, (1, 0), stimulus.START)

    def _repeating(self, times, pattern, first_boundary):
        """Response to the pattern repeated forever, one bit starting at first_boundary, summed over harmonics."""
        if pattern not in self._periodic:
            period = len(pattern) * stimulus.UI
            count = self._grid_index(period, "pattern period")
            freq = np.arange(count // 2 + 1) / period
            coefficients = np.zeros(freq.size, dtype=complex)
            inside = freq <= self.fmax
            f = freq[inside]

            levels = np.array(stimulus.differential_levels(pattern))
            spectrum = np.fft.fft(levels)[np.arange(freq.size)[inside] % len(pattern)]
            width, ramp = stimulus.UI, stimulus.RAMP
            shape = width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * width)
            shift = np.exp(-2j * np.pi * f * first_boundary)
            coefficients[inside] = spectrum * shape * shift * self.transfer(f) / period
            self._periodic[pattern] = (period, np.fft.irfft(coefficients, count) * count)

        period, grid = self._periodic[pattern]
        times = np.atleast_1d(np.asarray(times, dtype=float))
        position = np.mod(times, period) / self.step
        lower = np.floor(position).astype(int)
        fraction = position - lower
        return grid[lower % grid.size] * (1.0 - fraction) + grid[(lower + 1) % grid.size] * fraction

    def sampling_instants(self, sampler, code, cycles):
        """Sampling instants of a sampler at an interpolator code in the given 1 GHz cycles."""
        if self.pi_delays is None:
            raise ValueError("no interpolator delays loaded")
        if sampler not in SAMPLER_CLOCKS:
            raise ValueError(f"no sampler {sampler!r}, expected one of {list(SAMPLER_CLOCKS)}")
        if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
        cycles = np.atleast_1d(np.asarray(cycles))
        if cycles.dtype.kind not in "iu" or np.any(cycles < 0):
            raise ValueError("cycles must be non-negative integers")
        cki = stimulus.CLOCK_FIRST_RISE + stimulus.CLOCK_PERIOD * cycles
        return cki + self.pi_delays[SAMPLER_CLOCKS[sampler]][code] + self.aperture_of(sampler)

    def loop_table(self):
        """{(sampler, code): 127 decisions}, one a 1 GHz cycle over two PRBS7 periods."""
        cycles = np.arange(PERIOD_BITS)
        table = {}
        for sampler in SAMPLER_CLOCKS:
            for code in range(CODES):
                values = self.periodic_waveform(self.sampling_instants(sampler, code, cycles))
                table[(sampler, code)] = "".join("1" if value > 0.0 else "0" for value in values)
        return table


def write_table(path, model, sources=()):
    """Write cdr_table.txt."""
    lines = [
        "# Kudra loop table from the lane model, noise-free, zero threshold",
        "# <sampler> <code> <bits>: bit m is the decision in 1 GHz cycle m, counted from the",
        f"# CKI rise at {stimulus.CLOCK_FIRST_RISE * 1e9:g} ns, and the pattern repeats every {PERIOD_BITS} cycles",
        f"# PRBS7 x^7 + x^6 + 1, seed 0x{stimulus.PRBS_SEED:02X}, first bit at {stimulus.prbs_start_time() * 1e9:g} ns",
        f"# aperture {model.aperture * 1e12:g} ps",
    ]
    lines += [f"# {source}" for source in sources]
    for (sampler, code), bits in model.loop_table().items():
        lines.append(f"{sampler} {code} {bits}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a loop table back, checking its format."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    table = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in SAMPLER_CLOCKS or not fields[1].isdigit():
            raise ValueError(f"{path}:{number}: expected '<sampler> <code> <bits>', got {line!r}")
        code, bits = int(fields[1]), fields[2]
        if code >= CODES or len(bits) != PERIOD_BITS or set(bits) - {"0", "1"}:
            raise ValueError(f"{path}:{number}: bad code or bits")
        if (fields[0], code) in table:
            raise ValueError(f"{path}:{number}: {fields[0]} {code} given twice")
        table[(fields[0], code)] = bits
    if len(table) != len(SAMPLER_CLOCKS) * CODES:
        raise ValueError(f"{path}: {len(table)} rows, expected {len(SAMPLER_CLOCKS) * CODES}")
    return table


def write_wave(path, model, step):
    """Predicted sampler-input waveform of the lane stimulus, wrdata form."""
    times = np.arange(0.0, stimulus.lane_end_time() + 5e-9, step)
    values = model.lane_waveform(times)
    rows = [" time v_sampler"] + [f" {time:.6e} {value:.6e}" for time, value in zip(times, values)]
    Path(path).write_text("\n".join(rows) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kudra.lane", description="Lane model and its loop table")
    parser.add_argument("--frontend", required=True, help="frontend_ac.txt from the front-end AC run")
    parser.add_argument("--pi", required=True, help="pi_delays.txt from the interpolator bench")
    parser.add_argument("--aperture-ps", required=True, type=float, help="data sampler aperture delay")
    parser.add_argument("--aperture-edge-ps", type=float, help="edge sampler aperture delay (default: the data one)")
    parser.add_argument("--table", help="version 2 loop table to write")
    parser.add_argument("--corner", help="corner name for the table")
    parser.add_argument("--lsb-mv", type=float, nargs=4, metavar=("D0", "E0", "D1", "E1"), help="trim steps")
    parser.add_argument("--offset-mv", type=float, nargs=4, metavar=("D0", "E0", "D1", "E1"), help="untrimmed thresholds")
    parser.add_argument("--cal-rejection-db", type=float, help="far-end rejection with CAL asserted")
    parser.add_argument("--noise-mv", type=float, help="rms noise at the sampler input")
    parser.add_argument("--decisions", help="version 1 table of noise-free decisions to write")
    parser.add_argument("--params", default=str(channel.PARAM_FILE), help="channel parameter file")
    parser.add_argument("--wave", help="also write the predicted lane waveform here")
    parser.add_argument("--wave-step-ps", type=float, default=5.0)
    args = parser.parse_args(argv)

    try:
        apertures = [args.aperture_ps] + ([] if args.aperture_edge_ps is None else [args.aperture_edge_ps])
        if not all(np.isfinite(value) and abs(value) <= 1000.0 for value in apertures):
            raise ValueError(f"aperture {apertures} ps is not a plausible delay")
        if not args.wave_step_ps > 0.0:
            raise ValueError("wave step must be positive")
        if args.table is None and args.decisions is None:
            raise ValueError("name a table to write (--table or --decisions)")
        if args.table is not None:
            needed = {"--corner": args.corner, "--lsb-mv": args.lsb_mv, "--offset-mv": args.offset_mv,
                      "--cal-rejection-db": args.cal_rejection_db, "--noise-mv": args.noise_mv}
            absent = [name for name, value in needed.items() if value is None]
            if absent:
                raise ValueError(f"a version 2 table needs {', '.join(absent)}")
            if not np.isfinite(args.cal_rejection_db) or args.cal_rejection_db < 0.0:
                raise ValueError(f"CAL rejection {args.cal_rejection_db} dB is not a rejection")
        edge = None if args.aperture_edge_ps is None else args.aperture_edge_ps * 1e-12
        model = LaneModel(read_frontend(args.frontend), read_pi_delays(args.pi),
                          args.aperture_ps * 1e-12, channel.read_params(args.params), edge_aperture=edge)
        sources = [f"front end {Path(args.frontend).name}", f"clock delays {Path(args.pi).name}"]
        if args.table is not None:
            from kudra import table
            samplers = table.SAMPLERS
            table.write_table(args.table, model, args.corner, dict(zip(samplers, args.lsb_mv)),
                              dict(zip(samplers, args.offset_mv)), 10.0 ** (-args.cal_rejection_db / 20.0),
                              args.noise_mv, sources)
        if args.decisions is not None:
            write_table(args.decisions, model, sources)
        if args.wave:
            write_wave(args.wave, model, args.wave_step_ps * 1e-12)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    peak = int(np.argmax(model.pulse))
    print(f"pulse_peak_mv = {1e3 * model.pulse[peak] * stimulus.OPEN_CIRCUIT_VPPD / 2:.3f}")
    print(f"pulse_peak_time_ps = {1e12 * model.pulse_time[peak]:.1f}")
    if args.table is not None:
        print(f"cal_leak = {10.0 ** (-args.cal_rejection_db / 20.0):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
