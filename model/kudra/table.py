"""Loop table, version 2: sampler input voltages, trim steps, offsets, CAL leak and noise at one corner."""

import math
from pathlib import Path

import numpy as np

from kudra import stimulus

SAMPLERS = ("D0", "E0", "D1", "E1")
CODES = 64
CYCLES = 127
UNIT_MV = 0.1
MAX_MV = 2000.0


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def _tenths(value_volts):
    return int(round(value_volts * 1e3 / UNIT_MV))


def write_table(path, model, corner, lsb_mv, offset_mv, cal_leak, noise_mv, sources=()):
    """Write a version 2 table from a lane model with delays and apertures, and the corner's figures."""
    if not corner or any(character.isspace() for character in corner):
        raise ValueError(f"corner name {corner!r} is empty or holds spaces")
    for name, values in (("lsb_mv", lsb_mv), ("offset_mv", offset_mv)):
        if set(values) != set(SAMPLERS) or not all(math.isfinite(values[sampler]) for sampler in SAMPLERS):
            raise ValueError(f"{name} needs a finite value for each of {SAMPLERS}")
    if any(lsb_mv[sampler] <= 0.0 for sampler in SAMPLERS):
        raise ValueError("trim steps must be positive")
    if not 0.0 <= cal_leak <= 1.0:
        raise ValueError(f"CAL leak {cal_leak} lies outside 0 to 1")
    if not math.isfinite(noise_mv) or noise_mv < 0.0:
        raise ValueError(f"noise {noise_mv} mV is not a finite rms")

    lines = [
        "# Kudra loop table from the lane model: sampler input voltages in units of 0.1 mV",
        f"# cycle 0 is the CKI rise at {stimulus.CLOCK_FIRST_RISE * 1e9:g} ns, PRBS7 x^7 + x^6 + 1 seed "
        f"0x{stimulus.PRBS_SEED:02X} from {stimulus.prbs_start_time() * 1e9:g} ns, repeating every {CYCLES} cycles",
        f"# aperture {model.aperture * 1e12:.2f} ps data, {model.edge_aperture * 1e12:.2f} ps edge",
    ]
    lines += [f"# {source}" for source in sources]
    lines += [
        "kudra_table 2",
        f"corner {corner}",
        "lsb_mv " + " ".join(f"{lsb_mv[sampler]:.4f}" for sampler in SAMPLERS),
        "offset_mv " + " ".join(f"{offset_mv[sampler]:.4f}" for sampler in SAMPLERS),
        f"cal_leak {cal_leak:.6f}",
        f"noise_mv {noise_mv:.4f}",
    ]
    cycles = np.arange(CYCLES)
    for sampler in SAMPLERS:
        for code in range(CODES):
            values = model.periodic_waveform(model.sampling_instants(sampler, code, cycles))
            lines.append(f"prbs {sampler} {code} " + " ".join(str(_tenths(value)) for value in values))
    for sampler in SAMPLERS:
        for code in range(CODES):
            value = model.alternating_waveform(model.sampling_instants(sampler, code, np.arange(1)))[0]
            lines.append(f"alt {sampler} {code} {_tenths(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def _integers(fields, where):
    values = []
    for field in fields:
        if not field.lstrip("-").isdigit():
            raise ValueError(f"{where}: {field!r} is not a signed integer")
        value = int(field)
        if abs(value) * UNIT_MV > MAX_MV:
            raise ValueError(f"{where}: {value} is beyond {MAX_MV:g} mV")
        values.append(value)
    return values


def read_table(path):
    """Read a version 2 table into a dict; every record must be there exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    table = {"prbs": {}, "alt": {}}
    version_seen = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        record = fields[0]
        if not version_seen:
            if fields != ["kudra_table", "2"]:
                raise ValueError(f"{where}: the first record must be 'kudra_table 2', got {line.strip()!r}")
            version_seen = True
            continue
        if record in ("prbs", "alt"):
            width = CYCLES if record == "prbs" else 1
            if len(fields) != 3 + width:
                raise ValueError(f"{where}: {record} needs a sampler, a code and {width} values, got {len(fields) - 1} fields")
            sampler, code = fields[1], fields[2]
            if sampler not in SAMPLERS:
                raise ValueError(f"{where}: unknown sampler {sampler!r}")
            if not code.isdigit() or int(code) >= CODES:
                raise ValueError(f"{where}: code {code!r} outside 0 to {CODES - 1}")
            key = (sampler, int(code))
            if key in table[record]:
                raise ValueError(f"{where}: {record} {sampler} {code} given twice")
            values = _integers(fields[3:], where)
            table[record][key] = [value * UNIT_MV * 1e-3 for value in values] if record == "prbs" else values[0] * UNIT_MV * 1e-3
        elif record in ("lsb_mv", "offset_mv"):
            if record in table:
                raise ValueError(f"{where}: {record} given twice")
            if len(fields) != 1 + len(SAMPLERS):
                raise ValueError(f"{where}: {record} needs {len(SAMPLERS)} values")
            values = [_number(field, where) for field in fields[1:]]
            if record == "lsb_mv" and min(values) <= 0.0:
                raise ValueError(f"{where}: trim steps must be positive")
            table[record] = dict(zip(SAMPLERS, values))
        elif record in ("cal_leak", "noise_mv", "corner"):
            if record in table:
                raise ValueError(f"{where}: {record} given twice")
            if len(fields) != 2:
                raise ValueError(f"{where}: {record} needs one value")
            if record == "corner":
                table[record] = fields[1]
                continue
            value = _number(fields[1], where)
            if record == "cal_leak" and not 0.0 <= value <= 1.0:
                raise ValueError(f"{where}: CAL leak {value} lies outside 0 to 1")
            if record == "noise_mv" and value < 0.0:
                raise ValueError(f"{where}: negative noise")
            table[record] = value
        else:
            raise ValueError(f"{where}: unknown record {record!r}")

    if not version_seen:
        raise ValueError(f"{path}: no 'kudra_table 2' record")
    missing = [name for name in ("corner", "lsb_mv", "offset_mv", "cal_leak", "noise_mv") if name not in table]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} record")
    for record in ("prbs", "alt"):
        absent = [f"{sampler} {code}" for sampler in SAMPLERS for code in range(CODES) if (sampler, code) not in table[record]]
        if absent:
            raise ValueError(f"{path}: no {record} record for {', '.join(absent[:4])}{' ...' if len(absent) > 4 else ''}")
    return table


def trim_value(code):
    """Signed value of a 7-bit sign-magnitude trim code (bit 6 the sign, 1 negative)."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < 128:
        raise ValueError(f"trim code must be an integer from 0 to 127, got {code!r}")
    magnitude = code & 0x3F
    return -magnitude if code & 0x40 else magnitude


def trim_code(value):
    """7-bit sign-magnitude code of a signed trim from -63 to 63."""
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or not -63 <= value <= 63:
        raise ValueError(f"trim must be an integer from -63 to 63, got {value!r}")
    return (0x40 if value < 0 else 0) | abs(int(value))


def residual_mv(table, trims):
    """Threshold of each sampler after its signed trim: offset plus trim times step (positive trim raises it)."""
    for value in trims.values():
        trim_code(value)
    return {sampler: table["offset_mv"][sampler] + trims[sampler] * table["lsb_mv"][sampler] for sampler in SAMPLERS}
