"""Interpolator figures from the pi bench waveforms."""

import argparse
import sys
from pathlib import Path

import numpy as np

from kudra.measure import crossings, phase_dnl, phase_inl, read_wrdata

PERIOD_PS = 1000.0
CODES = 64
STEP_DEG = 360.0 / CODES
STEP_PS = PERIOD_PS / CODES

# A step smaller than this share of the ideal step does not count as a distinct code
DISTINCT_SHARE = 0.1

CLOCKS = ("dsck", "dsckb", "esck", "esckb")
LOGIC_CLOCKS = ("dlck", "elck")
SCHEDULE_COLUMNS = ("step", "start_ps", "stop_ps", "data_code", "edge_code", "data_flip", "edge_flip")


def read_schedule(path):
    """Rows of the bench's step schedule as a list of dicts."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0]) != SCHEDULE_COLUMNS:
        raise ValueError(f"{path}: header must be {' '.join(SCHEDULE_COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SCHEDULE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(SCHEDULE_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number") from None
        row = dict(zip(SCHEDULE_COLUMNS, values))
        for name in ("step", "data_code", "edge_code", "data_flip", "edge_flip"):
            row[name] = int(row[name])
        if not 0 <= row["data_code"] < CODES or not 0 <= row["edge_code"] < CODES:
            raise ValueError(f"{path}:{number}: code outside 0 to {CODES - 1}")
        if row["stop_ps"] <= row["start_ps"]:
            raise ValueError(f"{path}:{number}: window ends before it starts")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no steps")
    return rows


def wrap(value, period=PERIOD_PS):
    """Value folded into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2) % period - period / 2


def window_delay(reference_rises, clock_rises, start, stop):
    """Delay in [0, period) from the preceding reference rise to the clock rises in a window."""
    inside = clock_rises[(clock_rises >= start) & (clock_rises < stop)]
    if inside.size == 0:
        raise ValueError(f"no clock edge between {start:.0f} and {stop:.0f} ps")
    if inside.size > 1 and np.any(np.abs(np.diff(inside) - PERIOD_PS) > 0.2 * PERIOD_PS):
        raise ValueError(f"clock edges between {start:.0f} and {stop:.0f} ps are not one period apart")
    index = np.searchsorted(reference_rises, inside, side="right") - 1
    if np.any(index < 0):
        raise ValueError(f"no reference edge before {inside[0]:.0f} ps")
    delays = inside - reference_rises[index]
    if np.any(delays >= 1.2 * PERIOD_PS):
        raise ValueError(f"reference clock misses a period before {inside[0]:.0f} ps")

    # circular mean, so that edges on either side of the wrap average correctly
    angle = 2 * np.pi * delays / PERIOD_PS
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean * PERIOD_PS / (2 * np.pi)) % PERIOD_PS)


def first_runs(schedule, key):
    """Index of the last step of the first run of each code, and of the run that returns to a seen code."""
    first = {}
    repeat = {}
    for index, row in enumerate(schedule):
        code = row[key]
        following = schedule[index + 1][key] if index + 1 < len(schedule) else None
        if following == code:
            continue
        if code not in first:
            first[code] = index
        else:
            repeat[code] = index
    missing = sorted(set(range(CODES)) - set(first))
    if missing:
        raise ValueError(f"schedule never settles {key} {missing[:4]}")
    return first, repeat


def unwrap_codes(wrapped):
    """Delays by code, code 0 in [0, period) and each next code nearest the one before."""
    result = np.empty(len(wrapped))
    result[0] = wrapped[0]
    for code in range(1, len(wrapped)):
        result[code] = result[code - 1] + wrap(wrapped[code] - result[code - 1])
    return result


def measure(waves, schedule, vdd):
    """All figures and the delay table from waveforms and the step schedule."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    level = 0.5 * vdd
    names = {name: f"v({name})" for name in ("cki",) + CLOCKS + LOGIC_CLOCKS}
    missing = [vector for vector in names.values() if vector not in waves]
    if missing or "time" not in waves:
        raise ValueError(f"waveforms lack {missing or ['time']}")
    time_ps = waves["time"] * 1e12
    unmeasured = [row for row in schedule if row["stop_ps"] > time_ps[-1] + 1.0]
    if unmeasured:
        row = unmeasured[0]
        raise ValueError(f"the waveforms end at {time_ps[-1]:.0f} ps, so step {row['step']} (data code "
                         f"{row['data_code']}, edge code {row['edge_code']}) is unmeasured")

    rises = {name: crossings(time_ps, waves[vector], level, "rise") for name, vector in names.items()}
    reference = rises["cki"]
    if reference.size < 2:
        raise ValueError("bench clock CKI does not toggle")

    step_delay = {
        clock: np.array([window_delay(reference, rises[clock], row["start_ps"], row["stop_ps"]) for row in schedule])
        for clock in CLOCKS
    }

    # delays by code, each instance in its own code order
    by_code = {}
    wrap_error = 0.0
    for clock in CLOCKS:
        key = "data_code" if clock.startswith("d") else "edge_code"
        first, repeat = first_runs(schedule, key)
        wrapped = np.array([step_delay[clock][first[code]] for code in range(CODES)])
        by_code[clock] = unwrap_codes(wrapped)
        for code, index in repeat.items():
            error = float(wrap(step_delay[clock][index] - step_delay[clock][first[code]]))
            wrap_error = max(wrap_error, abs(error))

    # Each complement rise is the one after its true clock's rise, so the samples of one cycle
    # stay in time order (D0, E0, D1, E1 at edge code = data code + 16), as the retimer pairs them.
    for prefix in ("d", "e"):
        true, complement = by_code[prefix + "sck"], by_code[prefix + "sckb"]
        by_code[prefix + "sckb"] = true + (complement - true) % PERIOD_PS

    # linearity over one turn
    inl_worst = dnl_worst = 0.0
    distinct = CODES
    for clock in CLOCKS:
        phases = by_code[clock] / PERIOD_PS * 360.0
        _, inl = phase_inl(phases, STEP_DEG)
        _, dnl = phase_dnl(phases, STEP_DEG, closed=True)
        inl_worst = max(inl_worst, inl)
        dnl_worst = max(dnl_worst, dnl)
        steps = np.diff(np.append(by_code[clock], by_code[clock][0] + PERIOD_PS))
        distinct = min(distinct, int(np.count_nonzero(steps > DISTINCT_SHARE * STEP_PS)))

    # spacing of the two instances in the same step, and of the two phases of one instance
    first_pass = [first_runs(schedule, "data_code")[0][code] for code in range(CODES)]
    data_edge = np.concatenate([
        wrap(step_delay["esck"][first_pass] - step_delay["dsck"][first_pass] - PERIOD_PS / 4),
        wrap(step_delay["esckb"][first_pass] - step_delay["dsckb"][first_pass] - PERIOD_PS / 4),
    ])
    half = {
        prefix: wrap(step_delay[prefix + "sckb"][first_pass] - step_delay[prefix + "sck"][first_pass] - PERIOD_PS / 2)
        for prefix in ("d", "e")
    }
    half_means = [float(np.mean(values)) for values in half.values()]
    half_mean = max(half_means, key=abs)

    figures = {
        "codes": distinct,
        "inl_deg": inl_worst,
        "dnl_deg": dnl_worst,
        "skew_data_edge_ps": float(np.mean(data_edge)),
        "skew_data_edge_max_ps": float(np.max(np.abs(data_edge))),
        "skew_half_ps": half_mean,
        "skew_half_max_ps": float(max(np.max(np.abs(values)) for values in half.values())),
        "wrap_error_ps": wrap_error,
        "delay_code0_ps": float(by_code["dsck"][0]),
    }
    figures.update(clock_timing(waves, schedule, vdd))
    return figures, by_code


def low_phases(time_ps, wave, level):
    """Start and length of every complete low phase."""
    falls = crossings(time_ps, wave, level, "fall")
    rises = crossings(time_ps, wave, level, "rise")
    following = np.searchsorted(rises, falls, side="right")
    complete = following < rises.size
    return falls[complete], rises[following[complete]] - falls[complete]


def clock_timing(waves, schedule, vdd, start=None):
    """Shortest logic clock pulse, shortest sampler clock low time and longest DSCK to DLCK lag,
    from start (ps; by default the end of the wait before the first step) to the end of the run."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    if len(schedule) < 2:
        raise ValueError("the schedule needs at least two steps")
    level = 0.5 * vdd
    missing = [f"v({name})" for name in CLOCKS + LOGIC_CLOCKS if f"v({name})" not in waves]
    if missing or "time" not in waves:
        raise ValueError(f"waveforms lack {missing or ['time']}")
    time_ps = waves["time"] * 1e12
    first = schedule[0]["stop_ps"] - (schedule[1]["stop_ps"] - schedule[0]["stop_ps"])
    start = first if start is None else start
    end = schedule[-1]["stop_ps"]
    if not first <= start < schedule[0]["stop_ps"]:
        raise ValueError(f"the figures must start in the first step, not at {start:.0f} ps")
    if time_ps[-1] < end - 1.0:
        raise ValueError(f"waveforms end at {time_ps[-1]:.0f} ps, before the last step at {end:.0f} ps")

    pulse = np.inf
    for name in LOGIC_CLOCKS:
        edges = crossings(time_ps, waves[f"v({name})"], level, "both")
        edges = edges[(edges >= start) & (edges <= end)]
        if edges.size < 3:
            raise ValueError(f"{name} does not toggle")
        pulse = min(pulse, float(np.min(np.diff(edges))))

    # every step's window must hold a low phase of every sampler clock
    low = np.inf
    for name in CLOCKS:
        falls, lengths = low_phases(time_ps, waves[f"v({name})"], level)
        for row in schedule:
            if not np.any((falls >= row["start_ps"]) & (falls < row["stop_ps"])):
                raise ValueError(f"{name} has no low phase between {row['start_ps']:.0f} and {row['stop_ps']:.0f} ps")
        kept = (falls >= start) & (falls < end)
        low = min(low, float(np.min(lengths[kept])))

    # a DSCK rise too close to the end for its DLCK rise to be recorded is left out
    dsck = crossings(time_ps, waves["v(dsck)"], level, "rise")
    dlck = crossings(time_ps, waves["v(dlck)"], level, "rise")
    dsck = dsck[(dsck >= start) & (dsck < end)]
    following = np.searchsorted(dlck, dsck, side="right")
    recorded = following < dlck.size
    if np.any(~recorded & (dsck < time_ps[-1] - PERIOD_PS)):
        raise ValueError(f"no DLCK rise follows the DSCK rise at {dsck[~recorded][0]:.0f} ps")
    dsck = dsck[recorded]
    lags = dlck[following[recorded]] - dsck
    for row in schedule:
        if not np.any((dsck >= row["start_ps"]) & (dsck < row["stop_ps"])):
            raise ValueError(f"no DSCK to DLCK lag between {row['start_ps']:.0f} and {row['stop_ps']:.0f} ps")
    return {"min_pulse_ps": pulse, "sampler_clock_low_ps": low, "clock_lag_ps": float(np.max(lags))}


# Code 0 of a true clock lies within one period after a CKI rise, and later codes continue from it,
# so a column passes 1000 ps where the clock path is longer than a period.
def write_delays(path, by_code):
    with open(path, "w") as handle:
        handle.write("code " + " ".join(f"t_{clock}" for clock in CLOCKS) + "\n")
        for code in range(CODES):
            handle.write(f"{code} " + " ".join(f"{by_code[clock][code]:.2f}" for clock in CLOCKS) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True, help="wrdata file of the pi bench")
    parser.add_argument("--schedule", required=True, help="step schedule written by the bench")
    parser.add_argument("--vdd", required=True, type=float, help="supply of the corner, V")
    parser.add_argument("--delays", help="delay table to write, ps")
    parser.add_argument("--crossing", action="store_true",
                        help="a run through a few codes: pulse, low time and lag only")
    args = parser.parse_args(argv)
    if args.crossing == (args.delays is not None):
        parser.error("give --delays for the sweep, or --crossing alone")
    try:
        waves, schedule = read_wrdata(args.waves), read_schedule(args.schedule)
        if args.crossing:
            # A crossing run starts from an operating point, and its clocks take a few periods to
            # settle, so it is read from the last period of the code before the crossing.
            figures = clock_timing(waves, schedule, args.vdd, start=schedule[0]["stop_ps"] - PERIOD_PS)
        else:
            figures, by_code = measure(waves, schedule, args.vdd)
            write_delays(args.delays, by_code)
    except ValueError as error:
        print(f"pi_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
