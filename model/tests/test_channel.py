import math
from pathlib import Path

import numpy as np
import pytest

from kudra import channel

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model"


# Parameter file

@pytest.mark.parametrize("text, value", [("85m", 0.085), ("1meg", 1e6), ("3.5k", 3500.0), ("15f", 15e-15),
                                         ("1e-3", 1e-3), ("-2.5", -2.5), ("190P", 190e-12)])
def test_spice_numbers(text, value):
    assert channel.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1x", "85mohm", "", "k", "1..2"])
def test_spice_numbers_rejected(text):
    with pytest.raises(ValueError):
        channel.spice_number(text)


def test_lane_parameters():
    params = channel.read_params()
    assert params["ch_sections"] == 80
    assert params["ch_r"] == pytest.approx(0.085)
    assert params["pad_c"] == pytest.approx(200e-15)
    assert channel.section_delay(params) < 6e-12
    assert channel.ladder_sections() == params["ch_sections"]


@pytest.mark.parametrize("name", ["channel_unparsed.param", "channel_no_cdiel.param", "no_such.param"])
def test_bad_parameter_files(name):
    with pytest.raises(ValueError):
        channel.read_params(CASES / name)


def test_missing_ladder_subcircuit(tmp_path):
    ladder = tmp_path / "channel.sp"
    ladder.write_text(".subckt kudra_channel_leg A B VSS\nx1 A B VSS kudra_channel_ten\n.ends\n")
    with pytest.raises(ValueError):
        channel.ladder_sections(ladder)


# Network

def test_one_section_against_hand_computation():
    params = channel.read_params(CASES / "channel_one_section.param")
    w = 2 * math.pi * 1e9
    skin = 1.2 * 1j * w * 190e-12 / (1.2 + 1j * w * 190e-12)
    series = 0.085 + 1j * w * 155e-12 + skin
    shunt = 1j * w * 86e-15 + 1j * w * 15e-15 / (1 + 1j * w * 3.5e3 * 15e-15)
    s21 = 2 / ((1 + series * shunt) + series / 50 + shunt * 50 + 1)
    expected = -20 * math.log10(abs(s21))
    assert channel.differential_loss_db([1e9], params)[0] == pytest.approx(expected, abs=1e-9)
    assert 0.05 < expected < 0.2


def test_ladder_is_the_cascade_of_sections():
    params = channel.read_params()
    freq = np.array([0.0, 1e8, 1e9, 7e9, 20e9])
    section = channel.section_network(freq, params).a
    expected = np.array([np.linalg.matrix_power(matrix, params["ch_sections"]) for matrix in section])
    assert np.allclose(channel.leg_network(freq, params).a, expected, rtol=1e-9, atol=1e-12)


def test_dc_loss_is_the_series_resistance():
    params = channel.read_params()
    total = params["ch_sections"] * params["ch_r"]
    expected = 20 * math.log10((100 + total) / 100)
    assert channel.differential_loss_db([1.0], params)[0] == pytest.approx(expected, abs=1e-6)


def test_loss_at_1ghz_and_rising():
    loss = channel.differential_loss_db([0.25e9, 0.5e9, 1e9, 2e9, 20e9])
    assert 5.0 <= loss[2] < 5.2
    assert np.all(np.diff(loss) > 0)


def test_matched_voltage_transfer_is_half_s21():
    params = channel.read_params()
    freq = np.array([1e6, 1e9, 5e9])
    s21 = channel.leg_network(freq, params).s[:, 1, 0]
    assert np.allclose(channel.voltage_transfer(freq, 50.0, 50.0, params), s21 / 2)


def test_pulse_of_flat_transfer_is_the_trapezoid():
    time, pulse = channel.pulse_response(lambda f: np.ones(f.shape), amplitude=0.3)
    at = lambda t: np.interp(t, time, pulse)
    assert at(250e-12) == pytest.approx(0.3, abs=3e-3)
    assert at(0.0) == pytest.approx(0.15, abs=3e-3)
    assert at(500e-12) == pytest.approx(0.15, abs=3e-3)
    assert at(1.0e-9) == pytest.approx(0.0, abs=3e-3)
    assert np.sum(pulse) * 1e-12 == pytest.approx(0.3 * 500e-12, rel=1e-6)


def test_pulse_window_must_be_even():
    with pytest.raises(ValueError):
        channel.pulse_response(lambda f: np.ones(f.shape), window=1001e-12)


# Comparison measurement of the channel check

def write_check_files(folder, scale=1.0, shift=0.0, loss=5.0517):
    time = np.arange(0.0, 12e-9, 1e-12)
    source = np.interp(time, [0, 0.95e-9, 1.05e-9, 1.45e-9, 1.55e-9, 12e-9], [0, 0, 0.2, 0.2, 0, 0])
    grid, pulse = channel.matched_pulse(0.2, window=2.0 ** 15 * 1e-12)
    out = scale * np.interp(time - 1e-9 - shift, grid, pulse, left=0.0)
    rows = [" time vsource vout"] + [f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(time, source, out)]
    (folder / "tran.txt").write_text("\n".join(rows) + "\n")
    (folder / "ac.txt").write_text(f" frequency spice_loss_db\n 5e8 2.1\n 1e9 {loss}\n 1.5e9 7.5\n")
    return folder / "tran.txt", folder / "ac.txt"


def test_compare_pulse_agrees_with_itself(tmp_path):
    figures = channel.compare_pulse(*write_check_files(tmp_path))
    assert figures["pulse_peak_error_pct"] < 0.05
    assert figures["pulse_rms_error_pct"] < 0.05
    assert figures["spice_loss_db"] == pytest.approx(5.0517)
    assert figures["channel_loss_db"] == pytest.approx(5.05, abs=0.01)


def test_compare_pulse_catches_gain_and_delay(tmp_path):
    double = channel.compare_pulse(*write_check_files(tmp_path, scale=2.0))
    assert double["pulse_peak_error_pct"] == pytest.approx(100.0, rel=1e-3)
    late = channel.compare_pulse(*write_check_files(tmp_path, shift=50e-12))
    assert late["pulse_rms_error_pct"] > 5.0


def test_compare_pulse_rejects_bad_records(tmp_path):
    tran, ac = write_check_files(tmp_path)
    (tmp_path / "short.txt").write_text(" time vsource\n 0 0\n 1e-9 0.1\n")
    with pytest.raises(ValueError):
        channel.compare_pulse(tmp_path / "short.txt", ac)
    (tmp_path / "ac_bad.txt").write_text(" frequency spice_loss_db\n 5e8 2.1\n")
    with pytest.raises(ValueError):
        channel.compare_pulse(tran, tmp_path / "ac_bad.txt")
    with pytest.raises(ValueError):
        channel.compare_pulse(tmp_path / "none.txt", ac)


def test_command_line_fails_on_missing_file(capsys):
    assert channel.main(["--params", str(CASES / "no_such.param"), "loss"]) == 1
    assert "error" in capsys.readouterr().err
    assert channel.main(["loss"]) == 0
    assert "channel_loss_db = 5.05" in capsys.readouterr().out
