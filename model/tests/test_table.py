from pathlib import Path

import numpy as np
import pytest

from kudra import lane, stimulus, table

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model"
LSB = dict(zip(table.SAMPLERS, (3.0, 3.1, 3.2, 3.3)))
OFFSET = dict(zip(table.SAMPLERS, (5.0, -4.0, 2.0, 0.5)))


@pytest.fixture(scope="module")
def flat():
    return lane.LaneModel(lane.read_frontend(CASES / "frontend_flat.txt"),
                          lane.read_pi_delays(CASES / "pi_synthetic.txt"), 20e-12, edge_aperture=25e-12)


@pytest.fixture(scope="module")
def written(flat, tmp_path_factory):
    path = tmp_path_factory.mktemp("table") / "table.txt"
    table.write_table(path, flat, "tt_1v20_27c", LSB, OFFSET, 0.0489, 0.43, ["front end frontend_flat.txt"])
    return path


def test_round_trip(written, flat):
    data = table.read_table(written)
    assert data["corner"] == "tt_1v20_27c"
    assert data["lsb_mv"] == LSB
    assert data["offset_mv"] == OFFSET
    assert data["cal_leak"] == pytest.approx(0.0489)
    assert data["noise_mv"] == pytest.approx(0.43)
    assert len(data["prbs"]) == 256 and len(data["alt"]) == 256

    # values are the periodic waveform at each sampler's instant, edge samplers with their own aperture
    instants = flat.sampling_instants("E1", 40, np.arange(127))
    expected = flat.periodic_waveform(instants)
    assert np.max(np.abs(np.array(data["prbs"][("E1", 40)]) - expected)) <= 0.05e-3
    assert instants[0] == pytest.approx(1e-9 + flat.pi_delays["t_esckb"][40] + 25e-12)


def test_prbs_rows_at_the_pulse_peak_are_the_sent_bits(flat, tmp_path):
    # An aperture that puts D0 at code 0 on the pulse peak of PRBS bit 0 in cycle 0 (as in test_lane)
    peak = flat.pulse_time[np.argmax(flat.pulse)]
    delays = flat.pi_delays
    aperture = stimulus.prbs_start_time() + peak - 1e-9 - delays["t_dsck"][0] - 30 * stimulus.UI
    model = lane.LaneModel(flat.frontend, delays, aperture)
    path = tmp_path / "table.txt"
    table.write_table(path, model, "tt", LSB, OFFSET, 0.05, 0.4)
    values = np.array(table.read_table(path)["prbs"][("D0", 0)])
    pattern = stimulus.prbs7(127)
    assert np.array_equal(values > 0, np.array([pattern[(2 * m - 30) % 127] for m in range(127)]) == 1)


def test_alternating_rows(flat, tmp_path):
    # Half-rate samplers see one bit of 1010; D0 and D1 half a clock apart see opposite bits.
    data = table.read_table(tmp_path_table(flat, tmp_path))
    for code in range(64):
        assert data["alt"][("D0", code)] * data["alt"][("D1", code)] < 0
    # The preamble's first bit is a one, so the pulse peak after START sits on a one, and one UI later on a zero
    peak = flat.pulse_time[np.argmax(flat.pulse)]
    ones = flat.alternating_waveform(stimulus.START + peak + np.arange(4) * 1e-9)
    zeros = flat.alternating_waveform(stimulus.START + peak + stimulus.UI + np.arange(4) * 1e-9)
    assert np.all(ones > 0.05) and np.all(zeros < -0.05)


def tmp_path_table(model, tmp_path):
    path = tmp_path / "table.txt"
    table.write_table(path, model, "tt", LSB, OFFSET, 0.05, 0.4)
    return path


# Residual thresholds after trim

@pytest.mark.parametrize("trims, expected", [
    ({"D0": -2, "E0": 1, "D1": 0, "E1": -63}, {"D0": -1.0, "E0": -0.9, "D1": 2.0, "E1": 0.5 - 63 * 3.3}),
    ({"D0": 2, "E0": -1, "D1": 0, "E1": 63}, {"D0": 11.0, "E0": -7.1, "D1": 2.0, "E1": 0.5 + 63 * 3.3}),
])
def test_residual_follows_the_trim_sign(trims, expected):
    data = {"offset_mv": OFFSET, "lsb_mv": LSB}
    assert table.residual_mv(data, trims) == pytest.approx(expected)


@pytest.mark.parametrize("value, code", [(0, 0), (5, 5), (-5, 0x45), (63, 63), (-63, 0x7F), (-1, 0x41)])
def test_trim_codes_round_trip(value, code):
    assert table.trim_code(value) == code
    assert table.trim_value(code) == value


@pytest.mark.parametrize("code", [-1, 128, 3.0, True, "5"])
def test_bad_trim_codes(code):
    with pytest.raises(ValueError):
        table.trim_value(code)


@pytest.mark.parametrize("value", [-64, 64, 2.0, False])
def test_bad_trims(value):
    with pytest.raises(ValueError):
        table.trim_code(value)
    with pytest.raises(ValueError):
        table.residual_mv({"offset_mv": OFFSET, "lsb_mv": LSB}, dict(LSB, D1=value))


# Garbled tables

def edited(written, tmp_path, change):
    lines = written.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_record(name, new):
    def change(lines):
        return [new if line.split()[:1] == [name] else line for line in lines]
    return change


def drop_first(prefix):
    def change(lines):
        index = next(number for number, line in enumerate(lines) if line.startswith(prefix))
        return lines[:index] + lines[index + 1:]
    return change


def duplicate(prefix):
    def change(lines):
        line = next(line for line in lines if line.startswith(prefix))
        return lines + [line]
    return change


@pytest.mark.parametrize("change, message", [
    (replace_record("kudra_table", "kudra_table 1"), "kudra_table 2"),
    (drop_first("kudra_table"), "kudra_table 2"),
    (drop_first("noise_mv"), "no noise_mv"),
    (drop_first("corner"), "no corner"),
    (drop_first("prbs E0 17 "), "no prbs record for E0 17"),
    (drop_first("alt D1 63 "), "no alt record for D1 63"),
    (duplicate("prbs D0 3 "), "given twice"),
    (duplicate("lsb_mv"), "given twice"),
    (replace_record("cal_leak", "cal_leak 1.5"), "outside 0 to 1"),
    (replace_record("lsb_mv", "lsb_mv 3 3 3"), "needs 4 values"),
    (replace_record("lsb_mv", "lsb_mv 3 3 -3 3"), "positive"),
    (replace_record("offset_mv", "offset_mv 1 2 x 4"), "not a number"),
    (replace_record("noise_mv", "noise_mv nan"), "not finite"),
    (lambda lines: lines + ["eye 3"], "unknown record"),
    (lambda lines: [line.replace("prbs E1 9 ", "prbs E2 9 ") for line in lines], "unknown sampler"),
    (lambda lines: [line.replace("alt D0 5 ", "alt D0 64 ") for line in lines], "outside 0 to 63"),
    (lambda lines: [line + " 7" if line.startswith("prbs D1 2 ") else line for line in lines], "127 values"),
    (lambda lines: [line[:-1] + "1.5" if line.startswith("alt E0 2 ") else line for line in lines], "integer"),
])
def test_garbled_tables_fail(written, tmp_path, change, message):
    path = edited(written, tmp_path, change)
    with pytest.raises(ValueError, match=message):
        table.read_table(path)


def test_missing_table():
    with pytest.raises(ValueError, match="cannot read"):
        table.read_table(CASES / "no_such_table.txt")


@pytest.mark.parametrize("field, value", [("corner", "t t"), ("lsb", -1.0), ("leak", 2.0), ("noise", float("nan"))])
def test_writer_refuses_bad_figures(flat, tmp_path, field, value):
    arguments = {"corner": "tt", "lsb": dict(LSB), "leak": 0.05, "noise": 0.4}
    if field == "lsb":
        arguments["lsb"]["E1"] = value
    else:
        arguments[field] = value
    with pytest.raises(ValueError):
        table.write_table(tmp_path / "t.txt", flat, arguments["corner"], arguments["lsb"], OFFSET,
                          arguments["leak"], arguments["noise"])


# Command line

def test_command_line_writes_both_tables(tmp_path, capsys):
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "21", "--table", str(tmp_path / "v2.txt"),
                 "--decisions", str(tmp_path / "v1.txt"), "--corner", "ss_1v14_105c",
                 "--lsb-mv", "2.3", "2.3", "2.3", "2.3", "--offset-mv", "0", "0", "0", "0",
                 "--cal-rejection-db", "20", "--noise-mv", "0.5"]
    assert lane.main(arguments) == 0
    data = table.read_table(tmp_path / "v2.txt")
    assert data["cal_leak"] == pytest.approx(0.1)
    assert data["corner"] == "ss_1v14_105c"
    assert len(lane.read_table(tmp_path / "v1.txt")) == 256
    assert "cal_leak = 0.1" in capsys.readouterr().out


@pytest.mark.parametrize("drop", ["--corner", "--noise-mv", "--cal-rejection-db"])
def test_command_line_needs_every_figure(tmp_path, capsys, drop):
    arguments = {"--corner": ["tt"], "--noise-mv": ["0.5"], "--cal-rejection-db": ["20"]}
    del arguments[drop]
    command = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
               "--aperture-ps", "20", "--table", str(tmp_path / "v2.txt"),
               "--lsb-mv", "2", "2", "2", "2", "--offset-mv", "0", "0", "0", "0"]
    for name, values in arguments.items():
        command += [name] + values
    assert lane.main(command) == 1
    assert drop in capsys.readouterr().err
    assert not (tmp_path / "v2.txt").exists()
