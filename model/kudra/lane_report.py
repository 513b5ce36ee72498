"""Figures of a transistor lane run: bit compare, eye, energy and the model's placement."""

import argparse
import re
import sys

import numpy as np

from kudra import lane_deck, measure, plots, stimulus
from kudra.lane import LaneModel, read_frontend, read_pi_delays


def read_sent(path):
    """Sent bits and the index of the first PRBS bit, from the lane deck's bit file."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    header = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if len(header) != 1 or len(body) != 1 or "index" not in header[0]:
        raise ValueError(f"{path} is not a lane bit file")
    try:
        start = int(header[0].split("index")[1].split(",")[0])
    except ValueError:
        raise ValueError(f"{path}: no PRBS start in {header[0]!r}") from None
    if set(body[0]) - {"0", "1"}:
        raise ValueError(f"{path}: bits other than 0 and 1")
    return np.array([int(bit) for bit in body[0]], dtype=np.uint8), start


def linear_complexity(bits):
    """Length of the shortest linear feedback register that makes bits (Berlekamp-Massey over GF(2))."""
    bits = [int(bit) for bit in measure._bits(bits, "bits")]
    size = len(bits)
    current, previous = [1] + [0] * size, [1] + [0] * size
    length, shift = 0, 1
    for position in range(size):
        discrepancy = bits[position]
        for index in range(1, length + 1):
            discrepancy ^= current[index] & bits[position - index]
        if discrepancy == 0:
            shift += 1
            continue
        saved = current[:]
        for index in range(shift, size + 1):
            current[index] ^= previous[index - shift]
        if 2 * length <= position:
            length, previous, shift = position + 1 - length, saved, 1
        else:
            shift += 1
    return length


def sample_words(waves, vdd):
    """DATA and EDGE bit streams, read at each rising edge of CLK200."""
    time = waves["time"]
    edges = measure.crossings(time, waves["w_clk200"], vdd / 2, "rise")
    edges = edges[(edges > time[0]) & (edges < time[-1])]
    if edges.size < 2:
        raise ValueError("CLK200 has fewer than two rising edges")
    streams = {}
    for name in ("data", "edge"):
        bits = [measure.sample_at(time, waves[f"w_{name}_{bit}"], edges) > vdd / 2 for bit in range(10)]
        streams[name] = np.array(bits, dtype=np.uint8).T.ravel()
    return streams["data"], streams["edge"], edges


def compare(sent, prbs_start, data, edge, min_bits=127, split=None):
    """Errors over the PRBS bits, counting data errors and edge bits that disagree with steady data.

    split = (last, first) gives the PRBS bit index ranges [0, last) and [first, end) whose rising-edge
    votes are counted apart, for the two edge codes of the lane run.
    """
    prbs = sent[prbs_start:]
    latency, data_errors, compared = measure.align_bits(prbs, data, min_bits=min_bits)
    first = latency
    last = latency + compared
    edge_mismatches, edge_checked = measure.edge_errors(data[first:last], edge[first:last - 1])
    early, late = measure.vote_balance(data[first:last], edge[first:last - 1])
    result = {
        "latency": latency, "data_errors": data_errors, "bits": compared,
        "edge_errors": edge_mismatches, "edge_checked": edge_checked,
        "early": early, "late": late,
        "order": linear_complexity(data[first:last]),
    }
    if split is not None:
        before, after = split
        if not 0 < before <= after < compared - 1:
            raise ValueError(f"vote windows 0 to {before} and {after} to {compared} do not fit the compared bits")
        result["early_below"], result["late_below"] = measure.vote_balance(
            data[first:first + before], edge[first:first + before - 1])
        result["early_above"], result["late_above"] = measure.vote_balance(
            data[first + after:last], edge[first + after:last - 1])
    return result


def bracket_split(states):
    """PRBS bit ranges sampled wholly at the lower and at the upper edge code.

    A bit is counted at the lower code when it leaves the source 2 ns before the first code change,
    and at the upper code when it leaves 4 ns after the last state was applied, to cover the channel,
    the CTLE and the interpolator's settling.
    """
    start = stimulus.prbs_start_time()
    before = round((lane_deck.bracket_switch_time() - 2e-9 - start) / stimulus.UI)
    after = round((lane_deck.bracket_end_time(states) + 4e-9 - start) / stimulus.UI)
    return before, after


def sampling_instants(waves, vdd, aperture, start, stop):
    """Data sampling instants of both halves in time order: clock rising crossings plus the aperture."""
    time = waves["time"]
    instants = []
    for name in ("w_dsck", "w_dsckb"):
        rises = measure.crossings(time, waves[name], vdd / 2, "rise") + aperture
        instants.append(rises[(rises > start) & (rises < stop)])
    return np.sort(np.concatenate(instants))


def eye_figures(time, values, instants, prbs, ui):
    """Eye height at the instants, eye width around them and the samples used, with the bits aligned to the instants."""
    samples = measure.sample_at(time, values, instants)
    latency, _, compared = measure.align_bits(prbs, (samples > 0).astype(np.uint8), min_bits=100)
    first = max(latency, 0)
    bits = prbs[max(-latency, 0):max(-latency, 0) + compared]
    chosen = instants[first:first + compared]
    height = measure.eye_height(samples[first:first + compared], bits)

    # the width scan runs from one crossing centre to the next, so the opening lies inside it
    crossings = measure.crossings(time, values, 0.0, "both")
    crossings = crossings[(crossings > chosen[0]) & (crossings < chosen[-1])]
    if crossings.size == 0:
        raise ValueError("the waveform never crosses zero between the sampling instants")
    angle = 2 * np.pi * ((crossings - chosen[0]) % ui) / ui
    centre = (np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) % (2 * np.pi)) * ui / (2 * np.pi)
    width, _ = measure.eye_width(time, values, chosen, bits, ui, steps=500, start=centre - ui)
    return height, width, compared


def crossing_offset(time, transistor, model, start, stop):
    """Mean delay of the transistor's rising zero crossings after the model's, paired in order."""
    found = []
    for values in (transistor, model):
        rises = measure.crossings(time, values, 0.0, "rise")
        found.append(rises[(rises > start) & (rises < stop)])
    if found[0].size == 0 or found[0].size != found[1].size:
        raise ValueError(f"{found[0].size} transistor and {found[1].size} model rising crossings can't be paired")
    return float(np.mean(found[0] - found[1]))


def agreement(transistor, model):
    """Model figure against the transistor's, in percent of the transistor's."""
    if transistor <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor:g}), so there is nothing to agree with")
    return abs(model - transistor) / transistor * 100


def model_instant_error(waves, vdd, pi_path, data_code):
    """Mean of the transistor DSCK rising crossings less the nearest crossing that the pi bench predicts."""
    delay = read_pi_delays(pi_path)["t_dsck"][data_code]
    rises = measure.crossings(waves["time"], waves["w_dsck"], vdd / 2, "rise")
    rises = rises[rises > stimulus.prbs_start_time()]
    if rises.size == 0:
        raise ValueError("DSCK has no rising edge in the PRBS window")
    predicted = stimulus.clock_rising_times("CKI", stimulus.clock_cycles(rises[-1] + 2e-9)) + delay
    nearest = predicted[np.argmin(np.abs(rises[:, None] - predicted[None, :]), axis=1)]
    return float(np.mean(rises - nearest)) * 1e12


CALIBRATION_STEP = re.compile(r"^calibration step (\S+) (d0|e0|d1|e1) code (\S+) ones (\S+) of (\S+)\s*$")
CALIBRATION_TRIM = re.compile(r"^trim_(d0|e0|d1|e1) = (\S+)\s*$")


def whole_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is {text!r}, not a number") from None
    if value != round(value):
        raise ValueError(f"{what} is {text}, not a whole number")
    return int(round(value))


def read_calibration(text):
    """Bisection reads and trims that the mismatch lane deck printed, checked against the logic's rule.

    Returns {comparator: (trim, [(code, ones, decisions), ...])}. The bisection is replayed from its reads,
    so a trim that is not the lowest code read as zero, a step out of order or a missing line fails.
    """
    steps = {name: [] for name in lane_deck.COMPARATOR_NAMES}
    trims = {}
    for line in text.splitlines():
        line = line.strip()
        match = CALIBRATION_STEP.match(line)
        if match:
            number = whole_number(match[1], "a step number")
            name = match[2]
            if number != len(steps[name]) + 1:
                raise ValueError(f"calibration step {number} of {name} is out of order")
            reading = tuple(whole_number(match[index], f"step {number} of {name}") for index in (3, 4, 5))
            steps[name].append(reading)
            continue
        match = CALIBRATION_TRIM.match(line)
        if match:
            trims[match[1]] = whole_number(match[2], f"trim_{match[1]}")

    result = {}
    for name in lane_deck.COMPARATOR_NAMES:
        if len(steps[name]) != lane_deck.CALIBRATION_STEPS:
            raise ValueError(f"{len(steps[name])} calibration steps of {name}, expected {lane_deck.CALIBRATION_STEPS}")
        if name not in trims:
            raise ValueError(f"no trim of {name} in the log")
        low, high = -64, 64
        for code, ones, decisions in steps[name]:
            if code != (low + high) // 2:
                raise ValueError(f"{name} was tried at code {code} where the bisection stood at {(low + high) // 2}")
            if decisions < 2 or not 0 <= ones <= decisions:
                raise ValueError(f"{name} at code {code}: {ones} ones of {decisions} decisions")
            if 2 * ones >= decisions:
                low = code
            else:
                high = code
        if high == 64 or high == -63:
            level = 1 if high == 64 else 0
            raise ValueError(f"the {name} comparator read {level} at every code of the bisection")
        if trims[name] != high:
            raise ValueError(f"trim_{name} = {trims[name]}, but the lowest code read as zero is {high}")
        result[name] = (high, steps[name])
    return result


def calibration_lines(calibration):
    """Report lines of the trims found, with a plain word when every trim is zero."""
    lines = []
    for name, (trim, steps) in calibration.items():
        lines.append(f"trim_{name} = {trim}")
        reads = " ".join(f"{code}:{ones}/{decisions}" for code, ones, decisions in steps)
        lines.append(f"calibration_reads_{name} = {reads}")
    zero = all(trim == 0 for trim, _ in calibration.values())
    lines.append(f"trims_all_zero = {int(zero)}")
    if zero:
        lines.append("every trim came out 0: each comparator read one at code -1 and zero at code 0, so every "
                     "untrimmed offset lies within one trim step")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--aperture-ps", type=float, required=True)
    parser.add_argument("--pi", required=True)
    parser.add_argument("--data-code", type=int, required=True)
    parser.add_argument("--frontend", required=True)
    parser.add_argument("--bracket-states", type=int, required=True, help="states of the edge code step")
    parser.add_argument("--plot")
    parser.add_argument("--title")
    parser.add_argument("--calibration-log", help="log of a mismatch lane deck, whose trims are read and checked")
    args = parser.parse_args(argv)
    try:
        report(args)
    except ValueError as error:
        print(f"lane_report: {error}", file=sys.stderr)
        return 1
    return 0


def report(args):
    if args.calibration_log:
        try:
            with open(args.calibration_log) as handle:
                text = handle.read()
        except OSError as error:
            raise ValueError(f"can't read {args.calibration_log}: {error}") from None
        for line in calibration_lines(read_calibration(text)):
            print(line)
    waves = measure.read_wrdata(args.waves)
    sent, prbs_start = read_sent(args.bits)
    data, edge, _ = sample_words(waves, args.vdd)
    result = compare(sent, prbs_start, data, edge, split=bracket_split(args.bracket_states))

    prbs = sent[prbs_start:]
    start = stimulus.prbs_start_time()
    stop = stimulus.lane_end_time() + 2e-9
    instants = sampling_instants(waves, args.vdd, args.aperture_ps * 1e-12, start, stop)
    transistor_eye = eye_figures(waves["time"], waves["w_outdiff"], instants, prbs, stimulus.UI)
    model = LaneModel(read_frontend(args.frontend))
    model_wave = model.lane_waveform(waves["time"])
    model_eye = eye_figures(waves["time"], model_wave, instants, prbs, stimulus.UI)
    offset = crossing_offset(waves["time"], waves["w_outdiff"], model_wave, start + 2e-9, stimulus.lane_end_time())

    window = (waves["time"] >= start) & (waves["time"] <= stimulus.lane_end_time())
    launch = waves["w_launch"][window]
    bits_in_window = round((stimulus.lane_end_time() - start) / stimulus.UI)
    energy = measure.energy_per_bit(waves["time"], waves["w_iafe"], args.vdd, start,
                                    stimulus.lane_end_time(), bits_in_window, ngspice_sign=True)

    print(f"errors = {result['data_errors'] + result['edge_errors']}")
    print(f"data_errors = {result['data_errors']}")
    print(f"edge_errors = {result['edge_errors']}")
    print(f"edge_checked = {result['edge_checked']}")
    print(f"bits = {result['bits']}")
    print(f"latency_bits = {result['latency']}")
    print(f"prbs_order = {result['order']}")
    print(f"launch_mvppd = {(launch.max() - launch.min()) * 1e3:.2f}")
    print(f"eye_height_mv = {transistor_eye[0] * 1e3:.2f}")
    print(f"eye_samples = {transistor_eye[2]}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"transistor_width_ps = {transistor_eye[1] * 1e12:.1f}")
    print(f"model_height_mv = {model_eye[0] * 1e3:.2f}")
    print(f"model_width_ps = {model_eye[1] * 1e12:.1f}")
    print(f"crossing_error_ps = {offset * 1e12:.1f}")
    print(f"height_error_pct = {agreement(transistor_eye[0], model_eye[0]):.2f}")
    print(f"width_error_pct = {agreement(transistor_eye[1], model_eye[1]):.2f}")
    print(f"early_votes = {result['early']}")
    print(f"late_votes = {result['late']}")
    print(f"early_fraction = {result['early'] / (result['early'] + result['late']):.3f}")
    print(f"early_votes_below = {result['early_below']}")
    print(f"late_votes_below = {result['late_below']}")
    print(f"early_votes_above = {result['early_above']}")
    print(f"late_votes_above = {result['late_above']}")
    bracket = result["early_below"] > result["late_below"] and result["late_above"] > result["early_above"]
    print(f"vote_bracket = {int(bracket)}")
    instant_error = model_instant_error(waves, args.vdd, args.pi, args.data_code)
    print(f"instant_error_ps = {instant_error:.1f}")
    print(f"instant_error_abs_ps = {abs(instant_error):.1f}")

    if args.plot:
        plots.lane_eye_plot(args.plot, waves["time"], waves["w_outdiff"], instants, start,
                            stimulus.lane_end_time(), stimulus.UI, args.title or "Transistor lane, PRBS7")


if __name__ == "__main__":
    sys.exit(main())
