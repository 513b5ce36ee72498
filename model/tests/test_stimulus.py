import re

import numpy as np
import pytest

from kudra import stimulus
from kudra.measure import crossings


def parse_pwl(text):
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match, text
    values = [float(field) for field in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def sample(points, times):
    return np.interp(times, points[0], points[1])


# PRBS7

def test_prbs7_first_bits_from_seed():
    # a(n) = a(n-6) xor a(n-7) worked out from seven ones
    expected = "1111111000000100000110"
    assert "".join(map(str, stimulus.prbs7(len(expected)))) == expected


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for shorter in (1, 7, 63, 126):
        assert bits[:127] != bits[shorter:shorter + 127]


def test_prbs7_other_seed_is_a_shift():
    pattern = stimulus.prbs7(254)
    shifted = stimulus.prbs7(127, seed=0x01)
    assert shifted != pattern[:127]
    assert any(shifted == pattern[offset:offset + 127] for offset in range(127))


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (10, 0), (10, 128), (2.5, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(count, seed)


# Data source

def test_lane_bits_layout():
    bits, first = stimulus.lane_bits()
    assert first == stimulus.PREAMBLE_BITS == 40
    assert bits[:4] == [1, 0, 1, 0]
    assert sum(bits[:first]) == first // 2
    assert bits[first:] == stimulus.prbs7(stimulus.PRBS_BITS)
    assert stimulus.PRBS_BITS > 127


def test_amplitude_into_matched_load():
    positive, negative = (parse_pwl(text) for text in stimulus.data_pwl())
    assert np.array_equal(positive[0], negative[0])
    difference = positive[1] - negative[1]
    assert np.allclose(0.5 * (positive[1] + negative[1]), 0.8)
    assert difference.max() - difference.min() == pytest.approx(0.4)

    # 50 ohm legs into 100 ohm differential halve the open-circuit swing
    matched = 100.0 / (100.0 + 2 * stimulus.SOURCE_LEG_OHMS)
    assert 1e3 * matched * (difference.max() - difference.min()) == pytest.approx(200.0)


def test_source_holds_common_mode_until_start():
    positive = parse_pwl(stimulus.data_pwl()[0])
    early = np.linspace(0.0, stimulus.START - stimulus.RAMP / 2, 50)
    assert np.allclose(sample(positive, early), 0.8)


def test_bits_in_order_with_sign():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    points = np.array(stimulus.data_points(bits)).T
    middles = stimulus.bit_boundaries(len(bits))[:-1] + stimulus.UI / 2
    levels = sample(points, middles)
    assert np.allclose(levels, [0.2 if bit else -0.2 for bit in bits])


def test_edges_cross_at_boundaries_with_60ps_rise():
    bits = [0, 1, 1, 0, 1]
    points = np.array(stimulus.data_points(bits)).T
    time = np.arange(0.0, 8e-9, 1e-12)
    wave = sample(points, time)
    rises = crossings(time, wave, 0.0, "rise")
    boundaries = stimulus.bit_boundaries(len(bits))
    assert np.allclose(rises, boundaries[[1, 4]], atol=0.5e-12)
    low = crossings(time, wave, -0.2 + 0.2 * 0.4, "rise")[0]
    high = crossings(time, wave, -0.2 + 0.8 * 0.4, "rise")[0]
    assert high - low == pytest.approx(60e-12, abs=1e-12)


def test_data_rejects_bad_bits():
    with pytest.raises(ValueError):
        stimulus.data_pwl([1, 0, 2])
    with pytest.raises(ValueError):
        stimulus.data_points([1, 0], start=0.0)


# Bench clocks

def test_clock_crossings_and_quadrature():
    time = np.arange(0.0, 12e-9, 1e-12)
    rises = {}
    for name in stimulus.CLOCK_NAMES:
        points = parse_pwl(stimulus.clock_pwl(name, level=1.2, cycles=10))
        rises[name] = crossings(time, sample(points, time), 0.6, "rise")
        assert np.allclose(rises[name], stimulus.clock_rising_times(name, 10), atol=0.5e-12)
    assert rises["CKI"][0] == pytest.approx(1e-9, abs=0.5e-12)
    assert rises["CKQ"][0] - rises["CKI"][0] == pytest.approx(250e-12, abs=0.5e-12)
    assert rises["CKIB"][0] - rises["CKI"][0] == pytest.approx(500e-12, abs=0.5e-12)
    assert rises["CKQB"][0] - rises["CKI"][0] == pytest.approx(750e-12, abs=0.5e-12)


def test_clock_complement_edges_and_levels():
    time = np.arange(0.0, 6e-9, 1e-12)
    cki = sample(parse_pwl(stimulus.clock_pwl("CKI", 1.2, 5)), time)
    ckib = sample(parse_pwl(stimulus.clock_pwl("CKIB", 1.2, 5)), time)
    assert np.allclose(cki + ckib, 1.2)
    assert cki[0] == 0.0 and ckib[0] == 1.2
    low = crossings(time, cki, 0.24, "rise")[0]
    high = crossings(time, cki, 0.96, "rise")[0]
    assert high - low == pytest.approx(60e-12, abs=1e-12)


def test_clock_level_parameter_text():
    text = stimulus.clock_pwl("CKQ", cycles=2)
    assert "{vdd}" in text
    with pytest.raises(ValueError):
        stimulus.clock_pwl("CKX")
    with pytest.raises(ValueError):
        stimulus.clock_pwl("CKI", level=" ")


def test_source_lines_have_50_ohm_legs():
    lines = stimulus.source_lines(("chp", "chn")).splitlines()
    resistors = [line.split() for line in lines if line.startswith("r")]
    assert len(resistors) == 6
    assert all(fields[3] == "50" for fields in resistors)
    assert ["rbench_datap", "bench_data_p", "chp", "50"] in resistors
    with pytest.raises(ValueError):
        stimulus.source_lines(clock_nodes={"CK": "x"})
