"""RLGC channel ladder as a scikit-rf network, built from the SPICE parameter file."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from kudra import stimulus
from kudra.measure import crossings, read_columns

REPOSITORY = Path(__file__).resolve().parents[2]
PARAM_FILE = REPOSITORY / "spice" / "channel.param"
LADDER_FILE = REPOSITORY / "spice" / "channel.sp"

LEG_OHMS = 50.0
CHANNEL_NAMES = ("ch_sections", "ch_r", "ch_l", "ch_rskin", "ch_lskin", "ch_c", "ch_rdiel", "ch_cdiel")
PACKAGE_NAMES = ("pad_c",)

# SPICE numbers

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (no trailing unit letters)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIXES[match.group(2).lower()]
    return value


# Parameter file

_PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*(?:\$.*)?$", re.IGNORECASE)


def read_params(path=PARAM_FILE):
    """Read channel.param into a dict, failing on any line it does not understand."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    params = {}
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = _PARAM_LINE.match(stripped)
        if not match:
            raise ValueError(f"{path}:{number}: unparsed line {stripped!r}")
        name, text = match.group(1).lower(), match.group(2)
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        if name not in CHANNEL_NAMES + PACKAGE_NAMES:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        try:
            params[name] = spice_number(text)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None

    missing = [name for name in CHANNEL_NAMES + PACKAGE_NAMES if name not in params]
    if missing:
        raise ValueError(f"{path}: missing parameters {missing}")
    sections = params["ch_sections"]
    if sections != int(sections) or sections < 1:
        raise ValueError(f"{path}: ch_sections must be a positive integer, got {sections}")
    params["ch_sections"] = int(sections)
    for name in CHANNEL_NAMES[1:] + PACKAGE_NAMES:
        if not params[name] > 0.0:
            raise ValueError(f"{path}: {name} must be positive, got {params[name]}")
    return params


def section_delay(params):
    """Delay of one section at low frequency, where both branches add to L and C."""
    inductance = params["ch_l"] + params["ch_lskin"]
    capacitance = params["ch_c"] + params["ch_cdiel"]
    return math.sqrt(inductance * capacitance)


# SPICE ladder depth

def ladder_sections(path=LADDER_FILE, top="kudra_channel_leg"):
    """Count kudra_channel_section instances under one subcircuit of channel.sp."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    children = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            children[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            children[current].append(fields[-1].lower())

    def count(name, depth=0):
        if name == "kudra_channel_section":
            return 1
        if name not in children or depth > 10:
            raise ValueError(f"{path}: no subcircuit {name}")
        return sum(count(child, depth + 1) for child in children[name])

    return count(top.lower())


# Network

def _frequency(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.ndim != 1 or freq.size == 0 or np.any(freq < 0.0) or not np.all(np.isfinite(freq)):
        raise ValueError("frequencies must be a non-empty list of finite values at or above 0")
    return skrf.Frequency.from_f(freq, unit="hz")


def section_impedances(freq, params):
    """Series impedance and shunt admittance of one section."""
    omega = 2.0 * np.pi * np.asarray(freq, dtype=float)
    jw = 1j * omega
    skin = params["ch_rskin"] * jw * params["ch_lskin"] / (params["ch_rskin"] + jw * params["ch_lskin"])
    series = params["ch_r"] + jw * params["ch_l"] + skin
    dielectric = jw * params["ch_cdiel"] / (1.0 + jw * params["ch_rdiel"] * params["ch_cdiel"])
    shunt = jw * params["ch_c"] + dielectric
    return series, shunt


def section_network(freq, params):
    """One section (series branch, then shunt branch) referenced to 50 ohm."""
    frequency = _frequency(freq)
    series, shunt = section_impedances(frequency.f, params)
    abcd = np.empty((frequency.f.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1.0 + series * shunt
    abcd[:, 0, 1] = series
    abcd[:, 1, 0] = shunt
    abcd[:, 1, 1] = 1.0
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, LEG_OHMS), z0=LEG_OHMS, name="section")


def leg_network(freq, params=None):
    """One leg: ch_sections equal sections in cascade."""
    params = read_params() if params is None else params
    section = section_network(freq, params)

    # Cascade by squaring so 80 sections take 7 products
    result = None
    power = section
    remaining = params["ch_sections"]
    while remaining:
        if remaining & 1:
            result = power if result is None else result ** power
        remaining >>= 1
        if remaining:
            power = power ** power
    result.name = "leg"
    return result


def differential_loss_db(freq, params=None):
    """Differential insertion loss, 100 ohm reference, pads excluded.

    The legs are uncoupled, so the differential S21 at 100 ohm equals one
    leg's S21 at 50 ohm.
    """
    leg = leg_network(freq, params)
    return -20.0 * np.log10(np.abs(leg.s[:, 1, 0]))


def voltage_transfer(freq, source_ohms, load_ohms, params=None):
    """Load voltage over the open-circuit source voltage of one leg (half circuit)."""
    leg = leg_network(freq, params)
    a = leg.a
    load = np.broadcast_to(np.asarray(load_ohms, dtype=complex), leg.f.shape)
    denominator = a[:, 0, 0] * load + a[:, 0, 1] + source_ohms * (a[:, 1, 0] * load + a[:, 1, 1])
    return load / denominator


# Pulse responses

def pulse_response(transfer, amplitude=1.0, width=stimulus.UI, ramp=stimulus.RAMP,
                   step=1e-12, window=2.0 ** 14 * 1e-12, fmax=None):
    """Response of transfer(f) to a trapezoid pulse whose 50 % crossings are at 0 and width.

    Returns time and response on a grid of the given step over the window. The
    transfer is taken as zero above fmax (the Nyquist frequency when None), and
    the window must hold the whole response, because the result wraps around.
    """
    count = int(round(window / step))
    if count < 16 or count % 2:
        raise ValueError(f"window {window:g} s over step {step:g} s must give an even count of at least 16")
    freq = np.fft.rfftfreq(count, step)
    spectrum = np.zeros(freq.size, dtype=complex)
    inside = freq <= (freq[-1] if fmax is None else fmax)
    f = freq[inside]
    shape = amplitude * width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * width)
    spectrum[inside] = shape * transfer(f)
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum, count) / step


def matched_pulse(amplitude, params=None, **options):
    """Differential pulse at 50 ohm loads behind 50 ohm source legs (channel check drive)."""
    params = read_params() if params is None else params
    return pulse_response(lambda f: voltage_transfer(f, LEG_OHMS, LEG_OHMS, params), amplitude, **options)


# Comparison with the ngspice ladder

def compare_pulse(tran_path, ac_path, params=None):
    """Figures of the ngspice pulse and AC runs against the network.

    tran_path holds time, vsource (open-circuit differential source) and vout
    (differential at the loads), ac_path holds frequency and spice_loss_db.
    """
    params = read_params() if params is None else params
    time, source, out = read_columns(tran_path, ["time", "vsource", "vout"])
    frequency, spice_loss = read_columns(ac_path, ["frequency", "spice_loss_db"])

    # Drive as simulated
    amplitude = float(np.max(source))
    if not amplitude > 0.0:
        raise ValueError(f"{tran_path}: source pulse never rises")
    rises = crossings(time, source, 0.5 * amplitude, "rise")
    falls = crossings(time, source, 0.5 * amplitude, "fall")
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"{tran_path}: expected one source pulse, found {rises.size} rising and {falls.size} falling")
    width = falls[0] - rises[0]
    ramp = (crossings(time, source, 0.8 * amplitude, "rise")[0]
            - crossings(time, source, 0.2 * amplitude, "rise")[0]) / 0.6
    if abs(width - stimulus.UI) > 2e-12 or abs(ramp - stimulus.RAMP) > 2e-12:
        raise ValueError(f"{tran_path}: source pulse is {width * 1e12:.1f} ps wide with "
                         f"{ramp * 1e12:.1f} ps ramps, expected {stimulus.UI * 1e12:.0f} and {stimulus.RAMP * 1e12:.0f}")

    # Network response on the simulated time points
    grid, reference = matched_pulse(amplitude, params, width=width, ramp=ramp, window=2.0 ** 15 * 1e-12)
    if time[-1] - rises[0] > grid[-1] / 2:
        raise ValueError(f"{tran_path}: record longer than the reference window")
    expected = np.interp(time - rises[0], grid, reference, left=0.0)

    peak = float(np.max(expected))
    significant = np.flatnonzero(np.abs(expected) > 0.01 * peak)
    span = slice(significant[0], significant[-1] + 1)
    peak_error = 100.0 * abs(float(np.max(out)) - peak) / peak
    rms_error = 100.0 * float(np.sqrt(np.mean((out[span] - expected[span]) ** 2))) / peak

    at_1ghz = np.flatnonzero(np.isclose(frequency, 1e9, rtol=1e-6))
    if at_1ghz.size != 1:
        raise ValueError(f"{ac_path}: no single point at 1 GHz")
    return {
        "pulse_peak_error_pct": peak_error,
        "pulse_rms_error_pct": rms_error,
        "channel_loss_db": float(differential_loss_db([1e9], params)[0]),
        "spice_loss_db": float(spice_loss[at_1ghz[0]]),
        "pulse_peak_mv": 1e3 * peak,
    }


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kudra.channel", description="Channel ladder figures")
    parser.add_argument("--params", default=str(PARAM_FILE), help="channel parameter file")
    commands = parser.add_subparsers(dest="command", required=True)
    loss = commands.add_parser("loss", help="print the differential loss at 1 GHz")
    loss.add_argument("--frequency", type=float, default=1e9)
    check = commands.add_parser("check", help="compare ngspice runs with the network")
    check.add_argument("--tran", required=True)
    check.add_argument("--ac", required=True)
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        depth = ladder_sections()
        if depth != params["ch_sections"]:
            raise ValueError(f"{LADDER_FILE.name} holds {depth} sections a leg, the parameters say {params['ch_sections']}")
        if args.command == "loss":
            print(f"channel_loss_db = {differential_loss_db([args.frequency], params)[0]:.4f}")
            print(f"section_delay_ps = {section_delay(params) * 1e12:.3f}")
        else:
            for name, value in compare_pulse(args.tran, args.ac, params).items():
                print(f"{name} = {value:.4f}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
