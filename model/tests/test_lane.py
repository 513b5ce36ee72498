from pathlib import Path

import numpy as np
import pytest

from kudra import channel, lane, stimulus

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def flat():
    return lane.LaneModel(lane.read_frontend(CASES / "frontend_flat.txt"),
                          lane.read_pi_delays(CASES / "pi_synthetic.txt"), 20e-12)


@pytest.fixture(scope="module")
def synthetic():
    return lane.LaneModel(lane.read_frontend(CASES / "frontend_synthetic.txt"),
                          lane.read_pi_delays(CASES / "pi_synthetic.txt"), 20e-12)


# Inputs

def test_frontend_read():
    frontend = lane.read_frontend(CASES / "frontend_synthetic.txt")
    zin, h = frontend.at(np.array([1e9]))
    s = 2j * np.pi * 1e9
    assert zin[0] == pytest.approx(1 / (0.01 + s * 100e-15), rel=1e-3)
    assert abs(h[0]) == pytest.approx(0.6 * abs((1 + s / (2 * np.pi * 400e6))
                                                / ((1 + s / (2 * np.pi * 1.6e9)) * (1 + s / (2 * np.pi * 6e9)))),
                                      rel=1e-2)


@pytest.mark.parametrize("name", ["frontend_no_h_im.txt", "frontend_garbled.txt", "frontend_high_start.txt",
                                  "no_such.txt", "pi_synthetic.txt"])
def test_bad_frontend_files(name):
    with pytest.raises(ValueError):
        lane.read_frontend(CASES / name)


def test_pi_delays_read():
    delays = lane.read_pi_delays(CASES / "pi_synthetic.txt")
    assert delays["t_dsck"][0] == pytest.approx(550e-12)
    assert delays["t_dsckb"][0] == pytest.approx(1050e-12)
    assert delays["t_esck"][16] == pytest.approx((553 + 250 + 4.0) * 1e-12, abs=1e-15)


@pytest.mark.parametrize("name", ["pi_missing_code.txt", "pi_garbled.txt", "frontend_flat.txt", "no_such.txt"])
def test_bad_pi_files(name):
    with pytest.raises(ValueError):
        lane.read_pi_delays(CASES / name)


# Flat front end gives the channel

def test_flat_front_end_gives_the_channel(flat):
    grid, reference = channel.matched_pulse(1.0, window=2.0 ** 16 * 1e-12)
    pulse = np.interp(grid, flat.pulse_time, flat.pulse)
    assert np.max(np.abs(pulse - reference)) < 1e-3 * np.max(reference)


def test_flat_front_end_low_frequency_gain(flat):
    # 100 ohm load behind 100 ohm of source and 2 x 6.8 ohm of ladder
    assert flat.transfer(np.array([1e3]))[0] == pytest.approx(100 / 213.6, rel=1e-3)


def test_lane_waveform_matches_the_periodic_one(flat, synthetic):
    instants = stimulus.prbs_start_time() + (np.arange(30, 145) + 0.3) * stimulus.UI
    for model, tolerance in ((flat, 1e-5), (synthetic, 3e-3)):
        difference = model.lane_waveform(instants) - model.periodic_waveform(instants)
        assert np.max(np.abs(difference)) < tolerance


def test_decisions_at_the_pulse_peak_are_the_sent_bits(flat, synthetic):
    bits, first = stimulus.lane_bits()
    for model in (flat, synthetic):
        peak = model.pulse_time[np.argmax(model.pulse)]
        values = model.lane_waveform(stimulus.bit_boundaries()[first + 20:-1] + peak)
        assert np.array_equal(values > 0, np.array(bits[first + 20:]) == 1)
        assert np.min(np.abs(values)) > 0.03


def test_waveform_is_zero_before_start(flat):
    assert np.max(np.abs(flat.lane_waveform(np.linspace(0, stimulus.START - 0.1e-9, 40)))) < 1e-6


# Sampling instants and loop table

def test_sampling_instants(flat):
    delays = flat.pi_delays
    assert flat.sampling_instants("D0", 0, 0)[0] == pytest.approx(1e-9 + 550e-12 + 20e-12)
    assert flat.sampling_instants("D1", 0, 3)[0] == pytest.approx(4e-9 + 1050e-12 + 20e-12)
    assert flat.sampling_instants("E0", 5, 2)[0] == pytest.approx(3e-9 + delays["t_esck"][5] + 20e-12)
    assert flat.sampling_instants("E1", 63, 0)[0] == pytest.approx(1e-9 + delays["t_esckb"][63] + 20e-12)
    with pytest.raises(ValueError):
        flat.sampling_instants("D2", 0, 0)
    with pytest.raises(ValueError):
        flat.sampling_instants("D0", 64, 0)


def test_table_rows_are_the_prbs_at_the_eye_centre(tmp_path):
    frontend = lane.read_frontend(CASES / "frontend_flat.txt")
    delays = lane.read_pi_delays(CASES / "pi_synthetic.txt")
    probe = lane.LaneModel(frontend, delays, 0.0)
    peak = probe.pulse_time[np.argmax(probe.pulse)]

    # Aperture that puts D0 at code 0 on the pulse peak of PRBS bit 0 in cycle 0
    aperture = stimulus.prbs_start_time() + peak - 1e-9 - delays["t_dsck"][0]
    aperture -= 30 * stimulus.UI
    model = lane.LaneModel(frontend, delays, aperture)
    path = tmp_path / "cdr_table.txt"
    lane.write_table(path, model)
    table = lane.read_table(path)

    pattern = stimulus.prbs7(127)
    expected_d0 = "".join(str(pattern[(2 * m - 30) % 127]) for m in range(127))
    expected_d1 = "".join(str(pattern[(2 * m - 29) % 127]) for m in range(127))
    assert table[("D0", 0)] == expected_d0
    assert table[("D1", 0)] == expected_d1
    assert len(table) == 256


def test_table_format(tmp_path, synthetic):
    path = tmp_path / "cdr_table.txt"
    lane.write_table(path, synthetic, ["front end frontend_synthetic.txt"])
    lines = path.read_text().splitlines()
    rows = [line for line in lines if not line.startswith("#")]
    assert len(rows) == 256
    for row in rows:
        sampler, code, bits = row.split(" ")
        assert sampler in ("D0", "E0", "D1", "E1")
        assert 0 <= int(code) <= 63
        assert len(bits) == 127 and set(bits) <= {"0", "1"}
    assert rows[0].startswith("D0 0 ") and rows[64].startswith("E0 0 ")


@pytest.mark.parametrize("damage", ["short", "letter", "sampler", "missing"])
def test_garbled_table_fails(tmp_path, synthetic, damage):
    path = tmp_path / "cdr_table.txt"
    lane.write_table(path, synthetic)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines[-1] = lines[-1][:-1]
    elif damage == "letter":
        lines[-1] = lines[-1][:-1] + "x"
    elif damage == "sampler":
        lines[-1] = "D3" + lines[-1][2:]
    else:
        lines.pop()
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        lane.read_table(path)


# Command line

def test_command_line(tmp_path, capsys):
    table = tmp_path / "cdr_table.txt"
    wave = tmp_path / "wave.txt"
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--decisions", str(table), "--wave", str(wave), "--wave-step-ps", "50"]
    assert lane.main(arguments) == 0
    assert len(lane.read_table(table)) == 256
    assert "pulse_peak_mv" in capsys.readouterr().out
    assert wave.read_text().splitlines()[0].split() == ["time", "v_sampler"]


@pytest.mark.parametrize("frontend, pi, aperture", [
    ("frontend_garbled.txt", "pi_synthetic.txt", "20"),
    ("no_such.txt", "pi_synthetic.txt", "20"),
    ("frontend_synthetic.txt", "pi_missing_code.txt", "20"),
    ("frontend_synthetic.txt", "pi_synthetic.txt", "nan"),
])
def test_command_line_fails_on_bad_input(tmp_path, capsys, frontend, pi, aperture):
    table = tmp_path / "cdr_table.txt"
    arguments = ["--frontend", str(CASES / frontend), "--pi", str(CASES / pi),
                 "--aperture-ps", aperture, "--decisions", str(table)]
    assert lane.main(arguments) == 1
    assert "error" in capsys.readouterr().err
    assert not table.exists()
