import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kudra import measure

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "measure"
UI = 500e-12


# Helpers

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.uint8)


def nrz(bits, amplitude=0.1, rise_shift=0.0, fall_shift=0.0, transition=100e-12, shifts=None):
    """Piecewise-linear NRZ with each crossing at its bit boundary plus a shift."""
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    times, values = [-UI], [levels[0]]
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        shift = rise_shift if levels[k] > 0 else fall_shift
        if shifts is not None:
            shift = shifts.get(k, 0.0)
        centre = k * UI + shift
        times += [centre - transition / 2, centre + transition / 2]
        values += [levels[k - 1], levels[k]]
    times.append((len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


PATTERN = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0]


# wrdata files

def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "ramp.txt")
    assert list(data) == ["time", "v(ramp)", "v(sine)", "i(vramp)"]
    assert data["time"].size == 45
    assert data["time"][-1] == pytest.approx(1.6e-9, rel=1e-12)
    ramp = data["time"] < 1e-9
    assert np.allclose(data["v(ramp)"][ramp], 1.2e9 * data["time"][ramp], rtol=1e-6, atol=1e-12)
    assert np.allclose(data["i(vramp)"], -data["v(ramp)"] / 1e3, rtol=1e-6, atol=1e-12)


def test_read_columns_order_and_names():
    sine, time = measure.read_columns(CASES / "ramp.txt", ["v(sine)", "time"])
    assert time[0] == 0.0 and sine[0] == pytest.approx(0.6)
    with pytest.raises(ValueError, match="no vector"):
        measure.read_columns(CASES / "ramp.txt", ["time", "v(out)"])
    with pytest.raises(ValueError, match="one string"):
        measure.read_columns(CASES / "ramp.txt", "time")
    with pytest.raises(ValueError, match="no vector names"):
        measure.read_columns(CASES / "ramp.txt", [])


@pytest.mark.parametrize("name, message", [
    ("ragged.txt", "3 fields"),
    ("bad_number.txt", "unparsable"),
    ("duplicate.txt", "duplicate"),
    ("no_header.txt", "no header"),
    ("header_only.txt", "no data rows"),
    ("nan.txt", ":7: non-finite"),
    ("two_plots.txt", "blank line"),
    ("absent.txt", "cannot read"),
])
def test_read_wrdata_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_empty_and_binary(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(empty)
    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(ValueError):
        measure.read_wrdata(binary)


def test_read_wrdata_matches_ngspice_output(tmp_path):
    # Fails rather than skips when ngspice is missing, because the format check can't run
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "ramp.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "ramp.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    fresh = measure.read_wrdata(tmp_path / "ramp.txt")
    stored = measure.read_wrdata(CASES / "ramp.txt")
    assert list(fresh) == list(stored)
    for name in stored:
        assert np.allclose(fresh[name], stored[name], rtol=1e-7, atol=1e-15)


# Crossings and sampling

def test_crossings_of_simulated_sine():
    time, sine = measure.read_columns(CASES / "ramp.txt", ["time", "v(sine)"])
    assert measure.crossings(time, sine, 0.6, "fall") == pytest.approx([0.5e-9, 1.5e-9], abs=0.2e-12)
    assert measure.crossings(time, sine, 0.6, "rise") == pytest.approx([1.0e-9], abs=0.2e-12)
    assert measure.crossings(time, sine, 0.6, "both") == pytest.approx([0.5e-9, 1.0e-9, 1.5e-9], abs=0.2e-12)


def test_crossings_of_fine_sine():
    time = np.arange(0.0, 3e-9, 1e-12)
    sine = np.sin(2 * np.pi * 1e9 * time)
    rise = np.arcsin(0.5) / (2 * np.pi * 1e9)
    fall = 0.5e-9 - rise
    assert measure.crossings(time, sine, 0.5) == pytest.approx(rise + np.arange(3) * 1e-9, abs=0.01e-12)
    assert measure.crossings(time, sine, 0.5, "fall") == pytest.approx(fall + np.arange(3) * 1e-9, abs=0.01e-12)
    assert measure.crossings(time, sine, -0.5, "rise")[0] == pytest.approx(1e-9 - rise, abs=0.01e-12)


def test_crossings_on_samples_at_the_level():
    time = np.arange(5.0)
    assert measure.crossings(time, [0, 1, 0, 1, 0], 1.0, "both").size == 0
    assert measure.crossings(time, [0, 1, 0, 1, 2], 1.0, "both") == pytest.approx([3.0])
    assert measure.crossings(time, [0, 1, 1, 2, 2], 1.0) == pytest.approx([1.5])
    assert measure.crossings(time, [2, 0, 0, 0, -3], 0.0, "both") == pytest.approx([2.0])
    assert measure.crossings(time, [2, 0, 0, 0, -3], 0.0, "rise").size == 0
    assert measure.crossings(time, [2, 0, 0, 0, 3], 1.0, "both") == pytest.approx([0.5, 3 + 1 / 3])


@pytest.mark.parametrize("t, v, direction, message", [
    ([0, 1, 2], [0, 1], "rise", "points"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "non-finite"),
    ([0, 2, 1], [0, 1, 2], "rise", "decrease"),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]], "rise", "one-dimensional"),
    ([0], [0], "rise", "at least 2"),
    ([0, 1, 2], ["0", "1", "2"], "rise", "numeric"),
    ([0, 1, 2], [0, 1, 2], "up", "direction"),
])
def test_crossings_garbled(t, v, direction, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5, direction)


def test_sample_at_ramp():
    time, ramp = measure.read_columns(CASES / "ramp.txt", ["time", "v(ramp)"])
    assert measure.sample_at(time, ramp, 0.25e-9) == pytest.approx(0.3, rel=1e-6)
    values = measure.sample_at(time, ramp, [0.75e-9, 0.1e-9, 1.6e-9])
    assert values == pytest.approx([0.9, 0.12, 1.2], rel=1e-6)
    for outside in (-1e-12, 1.601e-9):
        with pytest.raises(ValueError, match="outside the record"):
            measure.sample_at(time, ramp, [0.5e-9, outside])


# Energy

def test_energy_of_simulated_ramp():
    time, current = measure.read_columns(CASES / "ramp.txt", ["time", "i(vramp)"])
    assert measure.energy_per_bit(time, current, 1.2, 0.0, 1e-9, 2, ngspice_sign=True) == pytest.approx(0.36e-12, rel=1e-5)
    assert measure.energy_per_bit(time, current, 1.2, 0.25e-9, 0.75e-9, 1, ngspice_sign=True) == pytest.approx(0.36e-12, rel=1e-5)
    assert measure.energy_per_bit(time, current, 1.2, 0.0, 1.6e-9, 4, ngspice_sign=True) == pytest.approx(0.396e-12, rel=1e-5)
    with pytest.raises(ValueError, match="sign convention"):
        measure.energy_per_bit(time, current, 1.2, 0.0, 1e-9, 2)


def test_energy_of_steady_current():
    time = np.linspace(0.0, 60e-9, 7)
    current = np.full(time.size, 9e-3)
    assert measure.energy_per_bit(time, current, 1.2, 5e-9, 55e-9, 100) == pytest.approx(5.4e-12, rel=1e-12)


@pytest.mark.parametrize("vdd, start, stop, bits, message", [
    (1.2, 2e-9, 1e-9, 1, "after"),
    (1.2, -1e-9, 1e-9, 1, "outside"),
    (1.2, 0.0, 2e-9, 1, "outside"),
    (1.2, 0.0, 1e-9, 0, "at least 1"),
    (1.2, 0.0, 1e-9, 2.5, "integer"),
    (-1.2, 0.0, 1e-9, 1, "positive"),
    (float("nan"), 0.0, 1e-9, 1, "finite"),
])
def test_energy_garbled(vdd, start, stop, bits, message):
    time = np.linspace(0.0, 1.6e-9, 5)
    with pytest.raises(ValueError, match=message):
        measure.energy_per_bit(time, np.full(5, 1e-3), vdd, start, stop, bits)


# Interpolator phase

STEP = 5.625
CODES = np.arange(64)


def test_phase_inl_of_ideal_codes_wrapped():
    inl, worst = measure.phase_inl((CODES * STEP + 300.0) % 360.0, STEP)
    assert np.allclose(inl, 0.0, atol=1e-9) and worst == pytest.approx(0.0, abs=1e-9)


def test_phase_inl_of_known_bow():
    bow = 10.0 * np.sin(2 * np.pi * CODES / 64)
    inl, worst = measure.phase_inl((CODES * STEP + 40.0 + bow) % 360.0, STEP)
    assert inl == pytest.approx(bow, abs=1e-9)
    assert worst == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("code, error", [(5, 8.0), (60, -8.0), (5, -8.0), (60, 8.0)])
def test_phase_inl_single_code(code, error):
    phases = CODES * STEP
    phases[code] += error
    inl, worst = measure.phase_inl(phases % 360.0, STEP)
    assert inl[code] == pytest.approx(error * 63 / 64)
    assert inl[code - 1] == pytest.approx(-error / 64)
    assert worst == pytest.approx(8.0 * 63 / 64)


def test_phase_dnl_of_one_wide_step():
    phases = CODES * STEP
    phases[10:] += 3.0
    dnl, worst = measure.phase_dnl(phases % 360.0, STEP)
    assert dnl.size == 63 and dnl[9] == pytest.approx(3.0) and worst == pytest.approx(3.0)
    assert np.allclose(np.delete(dnl, 9), 0.0, atol=1e-9)
    dnl, worst = measure.phase_dnl(phases % 360.0, STEP, closed=True)
    assert dnl.size == 64 and dnl[-1] == pytest.approx(-3.0) and worst == pytest.approx(3.0)
    with pytest.raises(ValueError, match="360"):
        measure.phase_dnl(phases[:32], STEP, closed=True)


@pytest.mark.parametrize("phases, step, message", [
    ([10.0], STEP, "at least 2"),
    ([0.0, np.inf], STEP, "non-finite"),
    ([0.0, 5.0], 0.0, "positive"),
    ([0.0, 5.0], "fine", "number"),
    ([[0.0, 5.0]], STEP, "one-dimensional"),
])
def test_phase_garbled(phases, step, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_inl(phases, step)
    with pytest.raises(ValueError, match=message):
        measure.phase_dnl(phases, step)


# Eyes

@pytest.mark.parametrize("weak_one", [0, 3])
@pytest.mark.parametrize("weak_zero", [1, 4])
def test_eye_height_picks_worst_in_any_order(weak_one, weak_zero):
    bits = np.array([1, 0, 1, 1, 0, 0])
    values = np.where(bits == 1, 0.30, -0.30)
    values[weak_one] = 0.05
    values[weak_zero] = 0.02
    other_zero = 5 if weak_zero == 1 else 1
    values[other_zero] = -0.1
    assert measure.eye_height(values, bits) == pytest.approx(0.03)


def test_eye_height_closed_is_negative():
    assert measure.eye_height([0.1, 0.2, 0.4], [1, 0, 1]) == pytest.approx(-0.1)


@pytest.mark.parametrize("values, bits, message", [
    ([0.1, 0.2], [1, 1], "both"),
    ([0.1, 0.2], [0, 0], "both"),
    ([0.1, 0.2, 0.3], [1, 0], "3 values but 2 bits"),
    ([0.1, 0.2], [1, 2], "other than 0 and 1"),
    ([0.1, np.nan], [1, 0], "non-finite"),
    ([], [], "at least 1"),
    ([0.1, 0.2], ["1", "0"], "bits"),
])
def test_eye_height_garbled(values, bits, message):
    with pytest.raises(ValueError, match=message):
        measure.eye_height(values, bits)


def eye_case(**options):
    time, wave = nrz(PATTERN, **options)
    return time, wave, UI * np.arange(len(PATTERN)), PATTERN


def test_eye_width_with_late_rise_and_early_fall():
    time, wave, starts, bits = eye_case(rise_shift=60e-12, fall_shift=-40e-12)
    width, centre = measure.eye_width(time, wave, starts, bits, UI)
    assert width == pytest.approx(400e-12, abs=1e-12)
    assert centre == pytest.approx(260e-12, abs=1e-12)


@pytest.mark.parametrize("threshold, width", [(0.05, 350e-12), (-0.05, 450e-12)])
def test_eye_width_off_centre_threshold(threshold, width):
    time, wave, starts, bits = eye_case(rise_shift=60e-12, fall_shift=-40e-12)
    measured, centre = measure.eye_width(time, wave, starts, bits, UI, threshold=threshold)
    assert measured == pytest.approx(width, abs=1e-12)
    assert centre == pytest.approx(260e-12, abs=1e-12)


@pytest.mark.parametrize("late_rise, early_fall", [(1, 3), (18, 19), (1, 19), (18, 3)])
def test_eye_width_single_outliers_in_any_order(late_rise, early_fall):
    assert PATTERN[late_rise - 1:late_rise + 1] == [0, 1] and PATTERN[early_fall - 1:early_fall + 1] == [1, 0]
    time, wave = nrz(PATTERN, shifts={late_rise: 60e-12, early_fall: -40e-12})
    width, centre = measure.eye_width(time, wave, UI * np.arange(len(PATTERN)), PATTERN, UI, steps=128)
    assert width == pytest.approx(400e-12, abs=1e-12)
    assert centre == pytest.approx(260e-12, abs=1e-12)


def test_eye_scan_heights():
    time, wave, starts, bits = eye_case(rise_shift=60e-12, fall_shift=-40e-12)
    phases, heights = measure.eye_scan(time, wave, starts, bits, UI, steps=50)
    assert phases[1] - phases[0] == pytest.approx(10e-12)
    assert heights[25] == pytest.approx(0.2)
    assert heights[0] == pytest.approx(-0.02)
    assert np.argmax(heights) > 10 and np.argmax(heights) < 41


def test_eye_width_closed_eye_is_zero():
    time, wave, starts, bits = eye_case()
    wrong = list(bits)
    wrong[5] = 1 - wrong[5]
    width, centre = measure.eye_width(time, wave, starts, wrong, UI)
    assert width == 0.0
    assert 0.0 <= centre < UI


def test_eye_width_misaligned_window():
    time, wave, starts, bits = eye_case(rise_shift=60e-12, fall_shift=-40e-12)
    centres = starts + UI / 2
    with pytest.raises(ValueError, match="end of the scan window"):
        measure.eye_width(time, wave, centres, bits, UI)
    width, centre = measure.eye_width(time, wave, centres, bits, UI, start=-UI / 2)
    assert width == pytest.approx(400e-12, abs=1e-12)
    assert centre == pytest.approx(10e-12, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    ({"bits": PATTERN[:-1]}, "bit starts"),
    ({"bits": [1] * len(PATTERN)}, "both ones and zeros"),
    ({"ui": 0.0}, "positive"),
    ({"steps": 2}, "at least 4"),
    ({"starts": UI * np.arange(len(PATTERN)) + 2e-9}, "outside the record"),
    ({"starts": np.full(len(PATTERN), np.nan)}, "non-finite"),
])
def test_eye_garbled(change, message):
    time, wave, starts, bits = eye_case()
    arguments = {"starts": starts, "bits": bits, "ui": UI, "steps": 64}
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        measure.eye_width(time, wave, arguments["starts"], arguments["bits"], arguments["ui"], steps=arguments["steps"])
    with pytest.raises(ValueError, match=message):
        measure.eye_scan(time, wave, arguments["starts"], arguments["bits"], arguments["ui"], steps=arguments["steps"])


# Bit streams

def test_words_to_bits_earliest_first():
    assert list(measure.words_to_bits([0b0000000001, 0b1000000000], 10)) == [1] + [0] * 18 + [1]
    assert list(measure.words_to_bits(np.array([0b10, 0b01]), 2)) == [0, 1, 1, 0]


@pytest.mark.parametrize("words, width, message", [
    ([1024], 10, "outside"),
    ([-1], 10, "outside"),
    ([1.0], 10, "integers"),
    ([], 10, "integers"),
    ([[1, 2]], 10, "integers"),
    ([1], 0, "at least 1"),
])
def test_words_to_bits_garbled(words, width, message):
    with pytest.raises(ValueError, match=message):
        measure.words_to_bits(words, width)


def lane_pattern():
    return np.concatenate([np.tile([1, 0], 20), prbs7(127)]).astype(np.uint8)


@pytest.mark.parametrize("latency", [0, 13, 41])
def test_align_bits_finds_latency(latency):
    sent = lane_pattern()
    received = np.concatenate([np.ones(latency, dtype=np.uint8), sent, [0, 1, 1]])
    received[latency + 60] ^= 1
    received[latency + 150] ^= 1
    assert measure.align_bits(sent, received) == (latency, 2, sent.size)


def test_align_bits_prefers_lower_rate_to_shorter_overlap():
    # Two PRBS7 periods align at 0 and at 127; the longer overlap has more errors but the lower rate
    sent = np.tile(prbs7(127), 2)
    received = sent.copy()
    for index in (10, 50, 140, 170, 200, 230):
        received[index] ^= 1
    assert measure.align_bits(sent, received) == (0, 6, 254)


def test_align_bits_from_words():
    sent = lane_pattern()[:160]
    stream = np.concatenate([np.zeros(7, dtype=np.uint8), sent, np.zeros(3, dtype=np.uint8)])
    words = [int(sum(int(bit) << index for index, bit in enumerate(stream[start:start + 10])))
             for start in range(0, stream.size, 10)]
    assert measure.align_bits(sent, measure.words_to_bits(words, 10)) == (7, 0, 160)


def test_align_bits_negative_latency():
    sent = lane_pattern()
    latency, errors, compared = measure.align_bits(sent, sent[5:], min_latency=-10)
    assert (latency, errors, compared) == (-5, 0, sent.size - 5)


def test_align_bits_failures():
    sent = lane_pattern()
    with pytest.raises(ValueError, match="no alignment"):
        measure.align_bits(sent, 1 - sent)
    with pytest.raises(ValueError, match="fewer than 127"):
        measure.align_bits(sent[:100], sent[:100])
    with pytest.raises(ValueError, match="fewer than 200"):
        measure.align_bits(sent, sent, min_bits=200)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.align_bits(sent, sent * 2)
    with pytest.raises(ValueError, match="non-empty"):
        measure.align_bits([], sent)


def test_edge_errors_hand_case():
    assert measure.edge_errors([0, 0, 1, 1, 1, 0], [0, 1, 1, 1, 0]) == (0, 3)
    assert measure.edge_errors([0, 0, 1, 1, 1, 0], [1, 0, 1, 1, 1, 0]) == (1, 3)


def test_edge_errors_catch_a_late_edge_stream():
    data = lane_pattern()
    edge = data.copy()
    steady = (data[:-1] == data[1:]).sum()
    assert measure.edge_errors(data, edge) == (0, steady)
    late = np.concatenate([[0], edge[:-1]])
    mismatches, checked = measure.edge_errors(data, late)
    assert checked == steady and mismatches > checked // 4


@pytest.mark.parametrize("data, edge, message", [
    ([0, 1, 0, 1], [0, 1, 0], "no two equal"),
    ([0, 0, 1], [0], "do not fit"),
    ([0], [0], "at least two"),
    ([0, 0, 1], [0, 3], "other than"),
])
def test_edge_errors_garbled(data, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.edge_errors(data, edge)


def test_vote_balance_counts_rising_only():
    data = [0, 1, 0, 1, 1, 0, 0, 1]
    assert measure.vote_balance(data, [0, 0, 1, 1, 1, 1, 1]) == (1, 2)
    assert measure.vote_balance(data, [0, 1, 1, 0, 0, 0, 1]) == (1, 2)
    assert measure.vote_balance(data, [1, 0, 0, 0, 0, 0, 0]) == (2, 1)


def test_vote_balance_garbled():
    with pytest.raises(ValueError, match="no rising"):
        measure.vote_balance([1, 1, 0, 0], [1, 1, 0])
    with pytest.raises(ValueError, match="do not fit"):
        measure.vote_balance([0, 1, 0, 1], [0, 1])
