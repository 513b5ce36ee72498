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
    assert "vpid_pol_0 pid_pol_0 0 {vdd}" in text
    assert "vpid_pol_1 pid_pol_1 0 0" in text
    assert "vpid_wt_1 pid_wt_1 0 {vdd}" in text and "vpid_wt_2 pid_wt_2 0 0" in text
    assert "vtrim_d0_6 trim_d0_6 0 {vdd}" in text and "vtrim_d0_0 trim_d0_0 0 {vdd}" in text
    assert "vtrim_d0_5 trim_d0_5 0 0" in text
    assert "vtrim_d1_6 trim_d1_6 0 0" in text and "vtrim_d1_2 trim_d1_2 0 {vdd}" in text
    assert "vtrim_e0_7" not in text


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
    assert lines[1] == "vpie_pol_0 pie_pol_0 0 pwl(0 0 6.4e-08 0 6.402e-08 {vdd})"
    assert lines[0] == "vpie_pol_1 pie_pol_1 0 pwl(0 0)"
    weights = lane_deck.stepped_sources("pie_wt", [wt for _, wt in states], 60e-9, 4e-9)
    assert weights[0] == "vpie_wt_15 pie_wt_15 0 pwl(0 0 6e-08 0 6.002e-08 {vdd})"
    assert weights[15] == "vpie_wt_0 pie_wt_0 0 pwl(0 {vdd})"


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
