from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from kudra import eyescan, stimulus, table

TABLES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"


# Trim transfer

def test_centre_ratio_known_answer():
    mean = 2.8
    step = mean * (0.8 + 0.2 * 8 / 63)
    assert eyescan.centre_ratio(step, mean) == pytest.approx(0.8)
    assert eyescan.centre_ratio(mean, mean) == pytest.approx(1.0)


@pytest.mark.parametrize("steps", [(0.2, 2.8), (3.5, 2.8), (-1.0, 2.8), (2.0, 0.0)])
def test_centre_ratio_refuses_impossible_steps(steps):
    with pytest.raises(ValueError):
        eyescan.centre_ratio(*steps)


def test_trim_transfer_keeps_the_reach_and_the_sign():
    assert eyescan.trim_mv(63, 2.8, 0.78) == pytest.approx(63 * 2.8)
    assert eyescan.trim_mv(-63, 2.8, 0.78) == pytest.approx(-63 * 2.8)
    assert eyescan.trim_mv(1, 2.8, 0.78) == pytest.approx(2.8 * (0.78 + 0.22 / 63))
    # the step grows towards the ends, by about 1.4 times at this ratio
    end_step = eyescan.trim_mv(63, 2.8, 0.78) - eyescan.trim_mv(62, 2.8, 0.78)
    centre_step = eyescan.trim_mv(1, 2.8, 0.78) - eyescan.trim_mv(0, 2.8, 0.78)
    assert 1.4 < end_step / centre_step < 1.6


# Pulse from a table

def synthetic_table(pulse):
    """Rows of D0 and D1 made by convolving the pattern with a pulse on the code grid (+-1 bits)."""
    bits = 2.0 * np.array(stimulus.prbs7(eyescan.PERIOD_BITS)) - 1.0
    rows = {}
    for sampler in ("D0", "D1"):
        for code in range(eyescan.CODES):
            taps = pulse[(code + eyescan.CODES_PER_UI * np.arange(eyescan.PERIOD_BITS)) % pulse.size]
            values = np.real(np.fft.ifft(np.fft.fft(bits) * np.fft.fft(taps)))
            order = (2 * np.arange(eyescan.PERIOD_BITS)) % eyescan.PERIOD_BITS
            rows[(sampler, code)] = list(values[order])
    return {"prbs": rows, "noise_mv": 0.5, "offset_mv": {"D0": 0.0, "D1": 0.0},
            "lsb_mv": {"D0": 3.0, "D1": 3.0}}


def trapezoid_pulse():
    points = eyescan.PERIOD_BITS * eyescan.CODES_PER_UI
    time = np.arange(points) - 300.0
    rise = np.clip((time + 8) / 16, 0.0, 1.0)
    fall = np.clip((time - 24) / 16, 0.0, 1.0)
    return 0.05 * (rise - fall) - 0.0004


def test_folded_pulse_recovers_a_known_pulse():
    pulse = trapezoid_pulse()
    found, misfit = eyescan.folded_pulse(synthetic_table(pulse), "D0")
    assert np.max(np.abs(found - pulse)) < 1e-12
    assert misfit < 1e-12


def test_folded_pulse_keeps_the_sign():
    pulse = trapezoid_pulse()
    table_data = synthetic_table(pulse)
    table_data["prbs"] = {key: [-value for value in values] for key, values in table_data["prbs"].items()}
    found, _ = eyescan.folded_pulse(table_data, "D0")
    assert np.max(np.abs(found + pulse)) < 1e-12


def test_periodic_equivalent_takes_out_a_constant_tail():
    pulse = trapezoid_pulse()
    equivalent, level = eyescan.periodic_equivalent(pulse)
    assert level == pytest.approx(-0.0004)
    assert np.max(np.abs(equivalent - (pulse + 0.0004))) < 1e-12


def test_unknown_sampler_is_refused():
    with pytest.raises(ValueError):
        eyescan.folded_pulse(synthetic_table(trapezoid_pulse()), "X0")


# Opening along a line

def test_line_edges_known_answer_in_both_orders():
    offsets = [-3, -2, -1, 0, 1, 2, 3]
    errors = [40, 0, 0, 0, 0, 7, 0]
    low, high = eyescan.line_edges(offsets, errors)
    assert (low.position, low.reached, high.position, high.reached) == (-2.5, True, 1.5, True)
    low, high = eyescan.line_edges(offsets[::-1], errors[::-1])
    assert (low.position, high.position) == (-2.5, 1.5)


def test_line_edges_follow_a_shift():
    low, high = eyescan.line_edges([2, 3, 4, 5, 6, 7, 8], [40, 0, 0, 0, 0, 7, 0], centre=5)
    assert (low.position, high.position) == (2.5, 6.5)


def test_unreached_points_and_line_ends_are_never_edges():
    low, high = eyescan.line_edges([-2, -1, 0, 1], [0, 0, 0, 0], unreached=[True, False, False, False])
    assert (low.position, low.reached, high.position, high.reached) == (-1.0, False, 1.0, False)


def test_a_position_errored_once_is_errored():
    low, high = eyescan.line_edges([-1, 0, 1, 1, 2], [5, 0, 0, 3, 9])
    assert (low.position, high.position) == (-0.5, 0.5)


@pytest.mark.parametrize("offsets, errors", [
    ([0.0], [0]),
    ([-1.0, 0.0], [0, -1]),
    ([-1.0, float("nan")], [0, 0]),
    ([-1.0, 0.0, 1.0], [3, 2, 1]),
    ([0.0, 0.0], [0, 0]),
])
def test_line_edges_refuse_broken_lines(offsets, errors):
    with pytest.raises(ValueError):
        eyescan.line_edges(offsets, errors)


def test_model_line_edges_known_answer():
    low, high = eyescan.model_line_edges(lambda x: 10.0 ** (abs(x - 0.5) - 6.0), 1e-3, 10.0)
    assert low.position == pytest.approx(-2.5, abs=1e-9)
    assert high.position == pytest.approx(3.5, abs=1e-9)
    low, high = eyescan.model_line_edges(lambda x: 1e-9, 1e-3, 4.0)
    assert not low.reached and not high.reached
    with pytest.raises(ValueError):
        eyescan.model_line_edges(lambda x: 0.5, 1e-3, 4.0)


# Scan logs

def test_scan_log_is_read_and_checked(tmp_path):
    log = tmp_path / "scan.log"
    log.write_text("unknown_outputs = 0\nscan_point a -2 0 17 0 53\nscan_point b 0 -9 0 1 54\n"
                   "scan_point a -1 0 0 0 52\ntrim_d0 = -3\n")
    points = eyescan.read_scan_log(log, "a")
    assert points == [eyescan.ScanPoint(-2, 0, 17, False, 53), eyescan.ScanPoint(-1, 0, 0, False, 52)]
    assert eyescan.read_scan_log(log, "b")[0].unreached
    assert eyescan.read_run_figures(log, ["trim_d0"]) == {"trim_d0": -3}
    with pytest.raises(ValueError):
        eyescan.read_run_figures(log, ["trim_e0"])
    with pytest.raises(ValueError):
        eyescan.read_scan_log(log, "c")
    log.write_text("scan_point a -2 0 x7 0 53\n")
    with pytest.raises(ValueError):
        eyescan.read_scan_log(log, "a")
    with pytest.raises(ValueError):
        eyescan.read_scan_log(tmp_path / "missing.log", "a")


def test_lock_code_wraps_around_the_cycle():
    points = [eyescan.ScanPoint(0, 0, 0, False, code) for code in (63, 0, 1, 62, 0)]
    assert eyescan.lock_code(points) == pytest.approx(0.0)


# Model against the repeated pattern on a committed table

def test_model_opening_matches_the_repeated_pattern_at_ss():
    data = table.read_table(TABLES / "table_ss_1v14_105c.txt")
    model = eyescan.ModelScan(data, {"D0": 0, "E0": 0, "D1": 0, "E1": 0}, 0.78)
    lock = 53
    bits = 2560
    (left, right), _ = model.opening(lock, 1.0 / bits)

    # error rate of the table's own 127 values with the table's noise, both halves
    sigma = data["noise_mv"] * 1e-3

    def rate(code):
        total = 0.0
        for sampler in ("D0", "D1"):
            reference = np.sign(data["prbs"][(sampler, lock)])
            values = np.array(data["prbs"][(sampler, code % 64)])
            values = np.roll(values, -(code // 64))
            total += np.mean(0.5 * erfc((values - model.threshold(sampler, 0.0)) * reference / sigma / np.sqrt(2)))
        return total / 2

    free = [offset for offset in range(-20, 21) if rate(lock + offset) < 1.0 / bits]
    assert left.position == pytest.approx(free[0] - 0.5, abs=0.6)
    assert right.position == pytest.approx(free[-1] + 0.5, abs=0.6)
