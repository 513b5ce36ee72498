import numpy as np
import pytest

from kudra import lane_deck, lane_report, stimulus


def test_linear_complexity_of_prbs7_is_seven():
    assert lane_report.linear_complexity(stimulus.prbs7(127)) == 7


def test_linear_complexity_catches_a_shorter_register():
    # x^5 + x^3 + 1 gives a PRBS5, which must not read as a PRBS7
    state, bits = 0x1F, []
    for _ in range(62):
        bits.append((state >> 4) & 1)
        feedback = ((state >> 4) ^ (state >> 2)) & 1
        state = ((state << 1) | feedback) & 0x1F
    assert lane_report.linear_complexity(bits) == 5


def test_linear_complexity_of_one_flipped_bit_grows():
    bits = stimulus.prbs7(127)
    bits[60] ^= 1
    assert lane_report.linear_complexity(bits) > 7


def test_linear_complexity_rejects_non_bits():
    with pytest.raises(ValueError):
        lane_report.linear_complexity([0, 1, 2])


def lane_streams(latency, data_flips=(), edge_shift=0):
    """A received stream as the lane would give it: idle bits, then the PRBS with edges between."""
    sent, start = stimulus.lane_bits()
    prbs = np.array(sent[start:], dtype=np.uint8)
    data = np.concatenate([np.zeros(latency, np.uint8), prbs, np.zeros(20, np.uint8)])
    edge = np.roll(np.roll(data, -1), edge_shift)
    for index in data_flips:
        data[latency + index] ^= 1
    return np.array(sent, np.uint8), start, data, edge


def test_compare_known_latency_and_clean_stream():
    sent, start, data, edge = lane_streams(33)
    result = lane_report.compare(sent, start, data, edge)
    assert result["latency"] == 33
    assert result["data_errors"] == 0
    assert result["edge_errors"] == 0
    assert result["bits"] == len(sent) - start
    assert result["order"] == 7


def test_compare_counts_data_errors():
    sent, start, data, edge = lane_streams(12, data_flips=(5, 90))
    result = lane_report.compare(sent, start, data, edge)
    assert result["data_errors"] == 2


def test_compare_catches_edges_two_bits_late():
    sent, start, data, edge = lane_streams(20, edge_shift=2)
    result = lane_report.compare(sent, start, data, edge)
    assert result["data_errors"] == 0
    assert result["edge_errors"] > 10


def test_compare_votes_late_when_edges_take_the_new_bit():
    sent, start, data, edge = lane_streams(20)
    rising = (data[:-1] == 0) & (data[1:] == 1)
    edge = edge.copy()
    edge[:-1][rising] = 1
    result = lane_report.compare(sent, start, data, edge)
    assert result["late"] > 0 and result["early"] == 0
    edge[:-1][rising] = 0
    result = lane_report.compare(sent, start, data, edge)
    assert result["early"] > 0 and result["late"] == 0


def test_compare_without_alignment_fails():
    sent, start, _, _ = lane_streams(0)
    noise = np.random.default_rng(7).integers(0, 2, 400).astype(np.uint8)
    with pytest.raises(ValueError):
        lane_report.compare(sent, start, noise, noise)


def test_sample_words_reads_bit_zero_first(tmp_path):
    vdd = 1.2
    time = np.linspace(0, 12e-9, 1201)
    clock = np.where((time % 5e-9) < 2.5e-9, 0.0, vdd)
    waves = {"time": time, "w_clk200": clock}
    pattern = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    for bit in range(10):
        waves[f"w_data_{bit}"] = np.full(time.size, vdd * pattern[bit])
        waves[f"w_edge_{bit}"] = np.full(time.size, vdd * (1 - pattern[bit]))
    data, edge, edges = lane_report.sample_words(waves, vdd)
    assert list(data[:10]) == pattern
    assert list(edge[:10]) == [1 - bit for bit in pattern]
    assert edges[0] == pytest.approx(2.5e-9, abs=2e-11)


def test_read_sent_round_trip_and_garbled(tmp_path):
    good = tmp_path / "bits.txt"
    lane_deck.write_bits(good)
    bits, start = lane_report.read_sent(good)
    assert start == stimulus.PREAMBLE_BITS
    assert list(bits) == stimulus.lane_bits()[0]
    bad = tmp_path / "bad.txt"
    bad.write_text("# lane bits, first PRBS bit at index 40\n10102\n")
    with pytest.raises(ValueError):
        lane_report.read_sent(bad)
    with pytest.raises(ValueError):
        lane_report.read_sent(tmp_path / "missing.txt")


def test_deck_codes_are_written_msb_first():
    text = lane_deck.deck_lines("01", "0000000000000011", [("10", "1" * 16), ("10", "1" * 16)], trims=(-3, 0, 5, 0))
    assert "vpid_pol_0 pid_pol_0_register 0 dc {vdd}" in text
    assert "vpid_pol_1 pid_pol_1_register 0 dc 0" in text
    assert "vpid_wt_1 pid_wt_1_register 0 dc {vdd}" in text and "vpid_wt_2 pid_wt_2_register 0 dc 0" in text
    assert "vtrim_d0_6 trim_d0_6_register 0 dc {vdd}" in text and "vtrim_d0_0 trim_d0_0_register 0 dc {vdd}" in text
    assert "vtrim_d0_5 trim_d0_5_register 0 dc 0" in text
    assert "vtrim_d1_6 trim_d1_6_register 0 dc 0" in text and "vtrim_d1_2 trim_d1_2_register 0 dc {vdd}" in text
    assert "vtrim_e0_7" not in text


CONTROL_NETS = (["cal", "pid_pol_1", "pid_pol_0", "pie_pol_1", "pie_pol_0"]
                + [f"{bus}_{index}" for bus in ("pid_wt", "pie_wt") for index in range(16)]
                + [f"{trim}_{index}" for trim in ("trim_d0", "trim_e0", "trim_d1", "trim_e1") for index in range(7)])


@pytest.mark.parametrize("calibrate", [False, True])
def test_moving_bits_are_driven_and_still_bits_held(calibrate):
    states = [("00", "0" * 16), ("01", "0" * 8 + "1" * 8)]
    if calibrate:
        text = lane_deck.mismatch_deck_lines("10", "0" * 15 + "1", states)
        moving = {"cal", "pie_pol_0"} | {f"pie_wt_{index}" for index in range(8)} | \
            {f"{trim}_{index}" for trim in lane_deck.TRIMS for index in range(7)}
    else:
        text = lane_deck.deck_lines("10", "0" * 15 + "1", states, trims=(1, -2, 3, -4))
        moving = {"pie_pol_0"} | {f"pie_wt_{index}" for index in range(8)}
    elements = [line.split() for line in text.splitlines() if line[:1] in ("v", "x")]
    assert len(CONTROL_NETS) == 65
    for net in CONTROL_NETS:
        routes = [words for words in elements if net in words[1:3]]
        if net in moving:
            assert routes == [[f"x{net}", f"{net}_register", net, "vdd_load", "0", "control_bit"]], net
        else:
            assert routes == [[f"x{net}", f"{net}_register", net, "0", "control_held"]], net
        sources = [words for words in elements if f"{net}_register" in words[1:3] and words[0][0] == "v"]
        assert len(sources) == 1 and sources[0][0] == f"v{net}", net
        assert (sources[0][3].startswith("pwl(") and not calibrate) == (net in moving and not calibrate), net


@pytest.mark.parametrize("code, bits", [(0, "0000000"), (1, "0000001"), (-1, "1000001"), (40, "0101000"),
                                        (-33, "1100001"), (63, "0111111"), (-63, "1111111")])
def test_trim_bits_are_sign_and_six_magnitude_bits(code, bits):
    assert lane_deck.trim_bits(code) == bits


def test_deck_rejects_bad_codes():
    states = [("00", "0" * 16), ("00", "0" * 15 + "1")]
    with pytest.raises(ValueError):
        lane_deck.deck_lines("012", "0" * 16, states)
    with pytest.raises(ValueError):
        lane_deck.deck_lines("00", "0" * 15, states)
    with pytest.raises(ValueError):
        lane_deck.trim_bits(64)
    with pytest.raises(ValueError):
        lane_deck.trim_bits(-64)
    with pytest.raises(ValueError):
        lane_deck.parse_states("00:" + "0" * 16)
    with pytest.raises(ValueError):
        lane_deck.parse_states("00:" + "0" * 16 + ",0:" + "0" * 16)


def test_edge_states_step_in_order():
    states = lane_deck.parse_states("00:0111111111111111,00:1111111111111111,01:1111111111111111")
    lines = lane_deck.stepped_sources("pie_pol", [pol for pol, _ in states], 60e-9, 4e-9)
    # POL[0] rises at the second change only, POL[1] never moves
    assert lines[2] == "vpie_pol_0 pie_pol_0_register 0 pwl(0 0 6.4e-08 0 6.402e-08 {vdd})"
    assert lines[3] == "xpie_pol_0 pie_pol_0_register pie_pol_0 vdd_load 0 control_bit"
    assert lines[0] == "vpie_pol_1 pie_pol_1_register 0 dc 0"
    assert lines[1] == "xpie_pol_1 pie_pol_1_register pie_pol_1 0 control_held"
    weights = lane_deck.stepped_sources("pie_wt", [wt for _, wt in states], 60e-9, 4e-9)
    assert weights[0] == "vpie_wt_15 pie_wt_15_register 0 pwl(0 0 6e-08 0 6.002e-08 {vdd})"
    assert weights[30] == "vpie_wt_0 pie_wt_0_register 0 dc {vdd}"


def test_votes_split_at_the_edge_code_step():
    sent, start, data, edge = lane_streams(20)
    rising = (data[:-1] == 0) & (data[1:] == 1)
    edge = edge.copy()
    positions = np.flatnonzero(rising)
    for position in positions:
        edge[position] = 0 if position < 20 + 70 else 1
    result = lane_report.compare(sent, start, data, edge, split=(60, 80))
    assert result["late_below"] == 0 and result["early_below"] > 5
    assert result["early_above"] == 0 and result["late_above"] > 5
    flipped = edge.copy()
    for position in positions:
        flipped[position] = 1 - edge[position]
    result = lane_report.compare(sent, start, data, flipped, split=(60, 80))
    assert result["early_below"] == 0 and result["late_above"] == 0
    with pytest.raises(ValueError):
        lane_report.compare(sent, start, data, edge, split=(80, 60))


def test_bracket_split_leaves_out_the_step():
    # 60 bits to the first change, 2 ns (4 bits) ahead of it, then 3 ns a further state and 4 ns after
    # the last: a state at the switch and four more take 12 ns (24 bits)
    assert lane_report.bracket_split(5) == (56, 60 + 18 + 8)
    assert lane_report.bracket_split(2) == (56, 60 + 0 + 8)


def distorted_eye(bits, shift, ui=500e-12, rise=100e-12, amplitude=0.1):
    """NRZ with linear ramps, rising crossings shift late and falling ones shift early, on a 1 ps grid."""
    bits = np.asarray(bits)
    time = np.arange(0, len(bits) * ui, 1e-12)
    points_time, points_value = [0.0], [amplitude if bits[0] else -amplitude]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * ui + (shift if bits[index] else -shift)
        before, after = (-amplitude, amplitude) if bits[index] else (amplitude, -amplitude)
        points_time += [centre - rise / 2, centre + rise / 2]
        points_value += [before, after]
    points_time.append(time[-1])
    points_value.append(points_value[-1])
    return time, np.interp(time, points_time, points_value)


@pytest.mark.parametrize("shift", [10e-12, 40e-12])
def test_eye_figures_of_a_distorted_eye(shift):
    bits = np.array(stimulus.prbs7(140), dtype=np.uint8)
    time, values = distorted_eye(bits, shift)
    instants = np.arange(2, 138) * 500e-12 + 250e-12
    height, width, samples = lane_report.eye_figures(time, values, instants, bits[2:138], 500e-12)
    assert samples == 136
    assert height == pytest.approx(0.2, abs=1e-3)
    assert width == pytest.approx(500e-12 - 2 * shift, abs=3e-12)


def test_eye_figures_height_from_the_worst_bit():
    bits = np.array(stimulus.prbs7(140), dtype=np.uint8)
    time, values = distorted_eye(bits, 20e-12)
    instants = np.arange(2, 138) * 500e-12 + 250e-12
    for index in (5, 120):
        dented = values.copy()
        near = np.abs(time - instants[index - 2]) < 30e-12
        dented[near] *= 0.3
        height, _, _ = lane_report.eye_figures(time, dented, instants, bits[2:138], 500e-12)
        assert height == pytest.approx(0.1 + 0.03, abs=1e-3)


def test_agreement_in_both_orders_and_closed_eye():
    assert lane_report.agreement(0.1, 0.12) == pytest.approx(20.0)
    assert lane_report.agreement(0.12, 0.1) == pytest.approx(16.667, abs=1e-3)
    with pytest.raises(ValueError):
        lane_report.agreement(-0.01, 0.1)


@pytest.mark.parametrize("delay", [5e-12, -12e-12])
def test_crossing_offset_sign_and_size(delay):
    bits = np.array(stimulus.prbs7(60), dtype=np.uint8)
    time, model = distorted_eye(bits, 0.0)
    late = np.interp(time - delay, time, model)
    assert lane_report.crossing_offset(time, late, model, 1e-9, 29e-9) == pytest.approx(delay, abs=0.2e-12)


def test_crossing_offset_needs_matching_crossings():
    bits = np.array(stimulus.prbs7(60), dtype=np.uint8)
    time, model = distorted_eye(bits, 0.0)
    with pytest.raises(ValueError):
        lane_report.crossing_offset(time, np.full(time.size, 0.1), model, 1e-9, 29e-9)


# Mismatch lane: trims found in the deck

def run_trim_alters(lines, code, vsup=1.2):
    """Evaluates the control lines of trim_alters as ngspice would, returning {source: level}."""
    values = {"vsup": vsup, "codes": [code], "floor": np.floor, "abs": abs}
    levels = {}
    for line in lines:
        if line.startswith("let "):
            name, expression = line[4:].split(" = ")
            values[name] = eval(expression.replace(" lt ", " < "), {}, values)
        else:
            words = line.split()
            assert words[0] == "alter" and words[-1] == "$&bit"
            levels[words[1]] = values["bit"]
    return levels


@pytest.mark.parametrize("code", [0, 1, -1, 40, -33, 63, -63])
def test_trim_alters_set_the_sign_magnitude_bits(code):
    levels = run_trim_alters(lane_deck.trim_alters(0, "trim_e1"), code)
    bits = "".join("1" if levels[f"vtrim_e1_{index}"] == pytest.approx(1.2) else "0" for index in range(6, -1, -1))
    assert bits == lane_deck.trim_bits(code)
    assert all(level in (0, pytest.approx(1.2)) for level in levels.values())


def test_mismatch_deck_calibrates_with_cal_asserted_then_releases_it():
    states = [("00", "0" * 16), ("01", "1" * 16)]
    text = lane_deck.mismatch_deck_lines("10", "0" * 15 + "1", states)
    lines = text.splitlines()
    assert "vcal cal_register 0 dc {vdd}" in lines
    assert "while step lt 7" in lines
    assert lines.index("option rshunt=1e12") < lines.index("while step lt 7")
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[index] for index in transients] == ["tran 2p 6.2e-09 0 25p", f"tran 2p {lane_deck.stop_time():.6g} 0 25p"]
    release = lines.index("alter vcal dc = 0")
    assert transients[0] < release < transients[1]
    assert lines.index("let codes = code_hi") < release
    assert text.count("alter vtrim_") == 2 * 28
    assert lines[-1] == ".endc" and "wrdata lane_waves.txt" in text


def test_mismatch_deck_reads_each_comparator_on_its_own_clock():
    text = "\n".join(lane_deck.calibration_lines())
    assert "meas tran rise_d1_2 when v(xafe.dsckb)=$&half rise=2" in text
    assert "meas tran high_d1_2 find v(xafe.d1) when v(xafe.dsckb)=$&half rise=3" in text
    assert "meas tran low_e0_3 find v(xafe.e0b) when v(xafe.esck)=$&half rise=4" in text
    assert "if rise_e1_1 lt 3.95e-09" in text
    for comparator, clock in lane_deck.COMPARATORS:
        assert text.count(f"v(xafe.{clock})=") == 3 * lane_deck.CALIBRATION_DECISIONS


def calibration_log(thresholds, decisions=3, trims=None, skip=None):
    """Log lines of a bisection in which each comparator reads zero from its threshold code up."""
    lines = []
    found = {}
    for name, threshold in thresholds.items():
        low, high = -64, 64
        for step in range(1, 8):
            code = (low + high) // 2
            ones = decisions if code < threshold else 0
            if (name, step) != skip:
                lines.append(f"calibration step {step} {name} code {code} ones {ones} of {decisions}")
            if code < threshold:
                low = code
            else:
                high = code
        found[name] = high
    for name, trim in (trims or found).items():
        lines.append(f"trim_{name} = {trim}")
    return "\n".join(lines) + "\n"


def test_calibration_finds_the_threshold_codes():
    thresholds = {"d0": 5, "e0": -17, "d1": 0, "e1": 63}
    result = lane_report.read_calibration(calibration_log(thresholds))
    assert {name: trim for name, (trim, _) in result.items()} == thresholds
    assert [code for code, _, _ in result["e0"][1]] == [0, -32, -16, -24, -20, -18, -17]
    lines = lane_report.calibration_lines(result)
    assert "trims_all_zero = 0" in lines and "trim_e0 = -17" in lines


def test_calibration_reads_the_majority_of_decisions():
    text = calibration_log({"d0": 1, "e0": 1, "d1": 1, "e1": 1}).replace("code 0 ones 3 of 3", "code 0 ones 2 of 3")
    assert lane_report.read_calibration(text)["d0"][0] == 1
    text = text.replace("code 0 ones 2 of 3", "code 0 ones 1 of 3")
    with pytest.raises(ValueError):
        lane_report.read_calibration(text)


def test_calibration_says_when_every_trim_is_zero():
    result = lane_report.read_calibration(calibration_log({"d0": 0, "e0": 0, "d1": 0, "e1": 0}, decisions=2))
    lines = lane_report.calibration_lines(result)
    assert "trims_all_zero = 1" in lines
    assert any(line.startswith("every trim came out 0") for line in lines)


@pytest.mark.parametrize("threshold", [64, -63])
def test_calibration_whose_read_never_changes_fails(threshold):
    with pytest.raises(ValueError, match="every code"):
        lane_report.read_calibration(calibration_log({"d0": 3, "e0": threshold, "d1": 0, "e1": 0}))


@pytest.mark.parametrize("damage", ["trim", "step", "missing trim", "garbled", "one decision"])
def test_calibration_log_damage_fails(damage):
    thresholds = {"d0": 3, "e0": -2, "d1": 0, "e1": 9}
    if damage == "trim":
        text = calibration_log(thresholds, trims={"d0": 3, "e0": -1, "d1": 0, "e1": 9})
    elif damage == "step":
        text = calibration_log(thresholds, skip=("d1", 4))
    elif damage == "missing trim":
        text = calibration_log(thresholds, trims={"d0": 3, "e0": -2, "d1": 0})
    elif damage == "garbled":
        text = calibration_log(thresholds).replace("trim_e1 = 9", "trim_e1 = 9.5")
    else:
        text = calibration_log(thresholds, decisions=1)
    with pytest.raises(ValueError):
        lane_report.read_calibration(text)
