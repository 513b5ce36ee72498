import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfcinv

from kudra import lane, stateye, stimulus, table

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model"
UI = stimulus.UI
PS = 1e-12

# Trapezoid pulse: amplitude 0.25 (50 mV at the 0.2 V level), 40 ps linear ramps centred 300 ps after each
# source boundary, so a transition crosses zero exactly 300 ps after its boundary.
DELAY = 300 * PS
RAMP = 40 * PS
HEIGHT = 0.25
SLOPE = 2 * stateye.LEVEL * HEIGHT / RAMP


def trapezoid(ramp=RAMP, points=20000):
    time = np.arange(-1000, points) * PS
    rise = np.clip((time - DELAY) / ramp + 0.5, 0.0, 1.0)
    fall = np.clip((time - DELAY - UI) / ramp + 0.5, 0.0, 1.0)
    return time, HEIGHT * (rise - fall)


def eye_of(jitter, noise=0.0):
    time, pulse = trapezoid()
    phases = np.arange(DELAY - 300 * PS, DELAY + 2 * UI, 2 * PS)
    return stateye.StatEye(pulse, time, phases, jitter, noise)


def q_inverse(rate):
    return math.sqrt(2.0) * erfcinv(2.0 * rate)


# Jitter distribution

def test_jitter_moments():
    jitter = stateye.Jitter()
    rising, rising_weights = jitter.delays(True)
    falling, falling_weights = jitter.delays(False)
    assert np.sum(rising_weights) == pytest.approx(1.0)
    assert np.sum(rising * rising_weights) == pytest.approx(0.0, abs=0.01 * PS)
    assert math.sqrt(np.sum(rising ** 2 * rising_weights)) == pytest.approx(5 * PS, rel=0.01)
    # falling edges: uniform 0 to 50 ps late, plus the 5 ps Gaussian
    assert np.sum(falling * falling_weights) == pytest.approx(25 * PS, rel=0.01)
    variance = np.sum(falling ** 2 * falling_weights) - (25 * PS) ** 2
    assert variance == pytest.approx((50 * PS) ** 2 / 12 + (5 * PS) ** 2, rel=0.02)
    assert np.min(falling[falling_weights > 1e-6]) > -5 * 5 * PS


def test_falling_edges_are_never_early_without_random_jitter():
    jitter = stateye.Jitter(random_rms=0.0)
    assert jitter.cdf(-1 * PS, rising=False) == 0.0
    assert jitter.cdf(25 * PS, rising=False) == pytest.approx(0.5)
    assert jitter.cdf(60 * PS, rising=False) == 1.0


@pytest.mark.parametrize("field", ["falling_late", "random_rms"])
def test_bad_jitter_is_refused(field):
    with pytest.raises(ValueError):
        stateye.Jitter(**{field: -1 * PS})
    with pytest.raises(ValueError):
        stateye.Jitter(**{field: float("nan")})


# Step response

def test_step_response_of_a_trapezoid_is_its_edge():
    time, pulse = trapezoid()
    step = stateye.step_response(pulse, PS)
    edge = HEIGHT * np.clip((time - DELAY) / RAMP + 0.5, 0.0, 1.0)
    assert np.max(np.abs(step - edge)) < 1e-12


def test_step_response_needs_whole_steps():
    with pytest.raises(ValueError):
        stateye.step_response(np.ones(100), 0.3 * PS)


# Eye with known answers

def test_noise_alone_gives_the_gaussian_error_rate():
    # 50 mV at the eye centre against 10 mV rms: Q(5)
    eye = eye_of(stateye.Jitter(falling_late=0.0, random_rms=0.0), noise=10e-3)
    centre = np.argmin(np.abs(eye.phases - (DELAY + UI / 2)))
    assert eye.error_rate(0.0)[centre] == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=0.05)
    # a 20 mV threshold leaves 30 mV to the ones and 70 mV to the zeros
    expected = 0.5 * (0.5 * math.erfc(3 / math.sqrt(2)) + 0.5 * math.erfc(7 / math.sqrt(2)))
    assert eye.error_rate(20e-3)[centre] == pytest.approx(expected, rel=0.05)


def test_random_jitter_sets_both_eye_edges():
    # an edge into or out of bit 0 happens on half the bits, so each side fails at Q(x) = 2e-12
    eye = eye_of(stateye.Jitter(falling_late=0.0))
    left, right = stateye.eye_edges(eye, 0.0)
    reach = q_inverse(2 * stateye.BER_TARGET) * 5 * PS
    assert left == pytest.approx(DELAY + reach, abs=1 * PS)
    assert right == pytest.approx(DELAY + UI - reach, abs=1 * PS)


def test_late_falling_edges_close_the_left_side_only():
    still = eye_of(stateye.Jitter(falling_late=0.0))
    late = eye_of(stateye.Jitter())
    left, right = stateye.eye_edges(still, 0.0)
    late_left, late_right = stateye.eye_edges(late, 0.0)

    # a quarter of the bits follow a late falling edge and a quarter a rising one
    def rate(after):
        late_share = np.mean(0.5 * np.vectorize(math.erfc)((after - np.linspace(0, 50, 2001)) / (5 * math.sqrt(2))))
        return 0.25 * late_share + 0.25 * 0.5 * math.erfc(after / (5 * math.sqrt(2)))
    low, high = 0.0, 150.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if rate(middle) > stateye.BER_TARGET else (low, middle)
    assert late_left == pytest.approx(DELAY + low * PS, abs=1 * PS)
    assert late_left - left > 40 * PS
    assert late_right == pytest.approx(right, abs=1 * PS)


def test_closed_eye_is_an_error():
    eye = eye_of(stateye.Jitter(), noise=20e-3)
    with pytest.raises(ValueError, match="closed"):
        stateye.eye_edges(eye, 0.0)


def test_bad_phases_are_refused():
    time, pulse = trapezoid()
    with pytest.raises(ValueError):
        stateye.StatEye(pulse, time, np.array([1e-9, 0.5e-9]), stateye.Jitter(), 0.0)
    with pytest.raises(ValueError):
        stateye.StatEye(pulse, time, np.arange(10) * PS, stateye.Jitter(), -1e-3)


# Lock and margin on ideal clocks

class IdealClocks:
    """Both interpolators at 15.625 ps a code with equal delays, halves 500 ps apart, no aperture."""

    def __init__(self, shift_ps=0.0):
        codes = np.arange(64) * 1000.0 / 64 * PS + 100 * PS
        self.pi_delays = {"t_dsck": codes + shift_ps * PS, "t_dsckb": codes + 500 * PS + shift_ps * PS,
                          "t_esck": codes.copy(), "t_esckb": codes + 500 * PS}

    def aperture_of(self, sampler):
        return 0.0


ZERO = {"D0": 0.0, "E0": 0.0, "D1": 0.0, "E1": 0.0}


@pytest.fixture(scope="module")
def late_eye():
    return eye_of(stateye.Jitter())


@pytest.fixture(scope="module")
def still_eye():
    return eye_of(stateye.Jitter(falling_late=0.0))


def test_rising_lock_sits_on_the_rising_crossing(late_eye, still_eye):
    for eye in (late_eye, still_eye):
        placement = stateye.Placement(eye, IdealClocks(), ZERO)
        assert placement.lock(0) == pytest.approx(DELAY + UI, abs=0.5 * PS)


def test_edge_threshold_moves_the_lock_by_offset_over_slope(still_eye):
    for sign in (1, -1):
        thresholds = dict(ZERO, E0=sign * 10e-3, E1=sign * 10e-3)
        placement = stateye.Placement(still_eye, IdealClocks(), thresholds)
        assert placement.lock(0) - (DELAY + UI) == pytest.approx(sign * 10e-3 / SLOPE, abs=0.5 * PS)


def test_both_edge_detector_is_pulled_late_and_the_rising_one_is_not(late_eye, still_eye):
    late = stateye.Placement(late_eye, IdealClocks(), ZERO)
    still = stateye.Placement(still_eye, IdealClocks(), ZERO)
    assert late.lock(5) - still.lock(5) == pytest.approx(0.0, abs=0.2 * PS)
    assert late.lock(5, both=True) - still.lock(5, both=True) > 4 * PS


def test_chosen_offset_centres_the_data_instant(late_eye, still_eye):
    # Late falling edges move the eye centre 25 ps after a rising lock 250 ps away, so 225 ps = 14.4 codes
    chosen, margins = stateye.Placement(late_eye, IdealClocks(), ZERO).choose_offset()
    assert chosen == 14
    assert margins[14] > margins[16]
    # without them the eye is symmetric and 16 stays
    chosen, _ = stateye.Placement(still_eye, IdealClocks(), ZERO).choose_offset()
    assert chosen == 16


def test_margin_of_a_centred_instant(still_eye):
    placement = stateye.Placement(still_eye, IdealClocks(), ZERO)
    left, right = placement.edges["D0"]
    assert placement.margin(16) == pytest.approx((right - left) / 2, abs=1 * PS)
    spread = (-10 * PS, 6 * PS)
    assert placement.margin(16, spread) == pytest.approx((right - left) / 2 - 10 * PS, abs=1 * PS)


@pytest.mark.parametrize("worse", ["D0", "D1"])
def test_margin_takes_the_worse_half(still_eye, worse):
    even = stateye.Placement(still_eye, IdealClocks(), ZERO).margin(16)
    uneven = stateye.Placement(still_eye, IdealClocks(), dict(ZERO, **{worse: 30e-3})).margin(16)
    # a 30 mV threshold leaves 20 mV of the 50 mV level, so 0.6 of the ramp is lost on that side
    assert uneven == pytest.approx(even - 0.6 * RAMP / 2, abs=1.5 * PS)


def test_data_clock_late_by_skew_loses_margin(still_eye):
    even = stateye.Placement(still_eye, IdealClocks(), ZERO).margin(16)
    skewed = stateye.Placement(still_eye, IdealClocks(shift_ps=20), ZERO).margin(16)
    assert skewed == pytest.approx(even - 20 * PS, abs=1 * PS)


def test_missing_threshold_is_refused(still_eye):
    with pytest.raises(ValueError):
        stateye.Placement(still_eye, IdealClocks(), {"D0": 0.0, "E0": 0.0, "D1": 0.0})


# Whole model on the synthetic inputs

@pytest.fixture(scope="module")
def synthetic_table(tmp_path_factory):
    model = lane.LaneModel(lane.read_frontend(CASES / "frontend_synthetic.txt"),
                           lane.read_pi_delays(CASES / "pi_synthetic.txt"), 20e-12, edge_aperture=22e-12)
    path = tmp_path_factory.mktemp("table") / "table.txt"
    table.write_table(path, model, "synthetic", dict(zip(table.SAMPLERS, (3.0, 3.1, 3.2, 3.3))),
                      dict(zip(table.SAMPLERS, (5.0, -4.0, 2.0, 0.5))), 0.05, 0.6)
    return path


def test_command_line(synthetic_table, capsys, monkeypatch):
    # The search itself is tested on the trapezoid below, so here it stops at the first amplitude it tries
    def first_try(margin_at, high, resolution):
        margin_at(100.0)
        return 100.0
    monkeypatch.setattr(stateye, "lowest_passing", first_try)
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(synthetic_table),
                 "--trims", "-2", "1", "1", "0", "--spread-codes", "-1.5", "1.5",
                 "--sensitivity", "--resolution-mvppd", "20"]
    assert stateye.main(arguments) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    # 5 - 2 x 3.0, -4 + 3.1, 2 + 3.2 and 0.5 mV
    assert float(figures["calibrated_d0_mv"]) == pytest.approx(-1.0)
    assert float(figures["calibrated_e0_mv"]) == pytest.approx(-0.9)
    assert float(figures["calibrated_d1_mv"]) == pytest.approx(5.2)
    assert float(figures["calibrated_e1_mv"]) == pytest.approx(0.5)
    # one trim step each, at the sign printed
    for name, step in zip(("d0", "e0", "d1", "e1"), (3.0, 3.1, 3.2, 3.3)):
        sign = int(figures[f"residual_sign_{name}"])
        assert sign in (1, -1)
        assert float(figures[f"residual_{name}_mv"]) == pytest.approx(sign * step)
        assert int(figures[f"sensitivity_sign_{name}"]) in (1, -1)
    assert float(figures["margin_ui"]) <= float(figures["margin_still_ui"])
    assert float(figures["sensitivity_mvppd"]) == 100.0
    assert float(figures["sensitivity_resolution_mvppd"]) == 20.0
    # half the amplitude, so the residuals cost more margin and move the lock further
    assert 0.15 < float(figures["sensitivity_margin_ui"]) < float(figures["margin_ui"])
    assert abs(float(figures["sensitivity_lock_shift_ps"])) > abs(float(figures["lock_shift_ps"]))
    assert float(figures["falling_jitter_uipp"]) == pytest.approx(0.1)
    assert float(figures["random_jitter_ui"]) == pytest.approx(0.01)
    assert float(figures["ber_target"]) == pytest.approx(1e-12)
    assert float(figures["margin_ui"]) < float(figures["margin_still_ui"])
    assert float(figures["channel_loss_db"]) == pytest.approx(5.05, abs=0.05)


@pytest.mark.parametrize("change", [("--trims", "64"), ("--spread-codes", "2"), ("--table", "missing")])
def test_command_line_fails_on_bad_input(synthetic_table, capsys, change):
    values = {"--table": str(synthetic_table), "--trims": "0", "--spread-codes": "0"}
    option, value = change
    values[option] = value if option != "--table" else str(CASES / "no_such_table.txt")
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", values["--table"],
                 "--trims", values["--trims"], "0", "0", "0", "--spread-codes", values["--spread-codes"], "0"]
    assert stateye.main(arguments) == 1
    assert "error" in capsys.readouterr().err


def test_command_line_skips_the_search_when_the_margin_is_already_missed(synthetic_table, capsys, monkeypatch):
    # A limit of 0.5 UI puts the synthetic case's margin under it already at 200 mVppd
    monkeypatch.setattr(stateye, "MARGIN_LIMIT", 0.5 * UI)
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(synthetic_table),
                 "--trims", "0", "0", "0", "0", "--spread-codes", "0", "0", "--sensitivity"]
    assert stateye.main(arguments) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert 0.15 < float(figures["margin_ui"]) < 0.5
    assert "sensitivity_mvppd" not in figures
    assert "sensitivity not searched" in captured.out


def test_command_line_fails_on_a_garbled_trim_step(synthetic_table, tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(synthetic_table.read_text().replace("lsb_mv 3.0000", "lsb_mv 3.0x00"))
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(garbled),
                 "--trims", "0", "0", "0", "0", "--spread-codes", "0", "0"]
    assert stateye.main(arguments) == 1
    assert "'3.0x00' is not a number" in capsys.readouterr().err


def test_command_line_fails_on_a_zero_resolution(synthetic_table, capsys):
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(synthetic_table),
                 "--trims", "0", "0", "0", "0", "--spread-codes", "0", "0", "--sensitivity", "--resolution-mvppd", "0"]
    assert stateye.main(arguments) == 1
    assert "resolution of 0 mVppd" in capsys.readouterr().err


# One trim step of residual

STEPS = {"D0": 10e-3, "E0": 10e-3, "D1": 10e-3, "E1": 10e-3}


def test_data_residual_moves_each_edge_in_by_threshold_over_slope(still_eye):
    # 10 mV on a 2.5 mV/ps ramp is 4 ps, and only one of the two patterns at each side now errs, so the
    # Gaussian reach is taken at 4e-12 instead of 2e-12
    left, right = stateye.eye_edges(still_eye, 0.0)
    reach = 5 * PS * (q_inverse(4 * stateye.BER_TARGET) - q_inverse(2 * stateye.BER_TARGET))
    for threshold in (10e-3, -10e-3):
        moved_left, moved_right = stateye.eye_edges(still_eye, threshold)
        assert moved_left - left == pytest.approx(4 * PS + reach, abs=0.3 * PS)
        assert right - moved_right == pytest.approx(4 * PS + reach, abs=0.3 * PS)


@pytest.mark.parametrize("shift", [20, -20])
def test_edge_residual_takes_the_sign_that_moves_the_data_instant_further(still_eye, shift):
    margin, signs, placement = stateye.worst_residual(still_eye, IdealClocks(shift_ps=shift), STEPS, 16)
    expected = 1 if shift > 0 else -1
    assert signs["E0"] == signs["E1"] == expected
    # half the UI less the reach at 4e-12, 4 ps of data threshold, the clock shift and 4 ps of lock shift
    reach = 5 * PS * q_inverse(4 * stateye.BER_TARGET)
    assert margin == pytest.approx(UI / 2 - reach - 4 * PS - 20 * PS - 4 * PS, abs=0.5 * PS)
    assert placement.lock(0) - (DELAY + UI) == pytest.approx(expected * 4 * PS, abs=0.5 * PS)


def test_late_falling_edges_make_a_negative_data_residual_worse(late_eye):
    # A negative threshold makes the left side a matter of zeros after a late falling edge alone, which
    # fail at a quarter of the late share. The worse edge sign then moves the data instant left.
    margin, signs, placement = stateye.worst_residual(late_eye, IdealClocks(), STEPS, 16)
    assert signs == {"D0": -1, "E0": -1, "D1": -1, "E1": -1}

    def rate(after):
        return 0.25 * np.mean(0.5 * np.vectorize(math.erfc)((after - np.linspace(0, 50, 2001)) / (5 * math.sqrt(2))))
    low, high = 0.0, 150.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if rate(middle) > stateye.BER_TARGET else (low, middle)
    assert placement.edges["D0"][0] == pytest.approx(DELAY + 4 * PS + low * PS, abs=1 * PS)
    assert margin == pytest.approx(UI / 2 - 4 * PS - low * PS - 4 * PS, abs=1 * PS)


@pytest.mark.parametrize("orientation", [1, -1])
def test_worst_signs_take_every_combination_in_both_orders(orientation):
    # Each comparator pulls both halves by its own weight, so the worst sign of each is against its weight
    weights = {"D0": 3.0 * orientation, "E0": -2.0 * orientation, "D1": 1.0 * orientation, "E1": 0.5 * orientation}
    seen = []

    def evaluate(thresholds):
        seen.append(tuple(thresholds.values()))
        total = sum(weights[name] * thresholds[name] for name in thresholds)
        return {"D0": 10.0 + total, "D1": 12.0 + total}, total

    margins, kept, signs = stateye.worst_signs(evaluate, {"D0": 1.0, "E0": 1.0, "D1": 1.0, "E1": 1.0})
    assert len(set(seen)) == 16
    assert signs == {name: -orientation if weight * orientation > 0 else orientation
                     for name, weight in weights.items()}
    assert kept == -6.5
    assert margins == {"D0": 3.5, "D1": 5.5}


@pytest.mark.parametrize("worse", [1, -1])
def test_worst_signs_keep_the_worse_sign_of_the_half_that_does_not_set_the_margin(worse):
    # D0 sets the margin at either sign of D1, and D1's own margin is smaller at the worse sign
    def evaluate(thresholds):
        return {"D0": 5.0 - abs(thresholds["D0"]), "D1": 20.0 - worse * thresholds["D1"]}, None

    margins, _, signs = stateye.worst_signs(evaluate, {"D0": 1.0, "E0": 1.0, "D1": 2.0, "E1": 1.0})
    assert signs["D1"] == worse
    assert margins == {"D0": 4.0, "D1": 18.0}


# Sensitivity

def test_bisection_finds_the_lowest_passing_step():
    calls = []

    def margin_at(amplitude):
        calls.append(amplitude)
        return 0.5 * UI * (1.0 - 20.0 / amplitude)      # 0.15 UI at 200 / 7 = 28.57 mVppd

    assert stateye.lowest_passing(margin_at, 200.0, 1.0) == 29.0
    assert 28.0 in calls and 29.0 in calls
    assert len(calls) <= 10
    assert stateye.lowest_passing(margin_at, 200.0, 2.0) == 30.0


def test_bisection_fails_without_a_crossing():
    with pytest.raises(ValueError, match="already under"):
        stateye.lowest_passing(lambda amplitude: 0.149 * UI, 200.0, 1.0)
    with pytest.raises(ValueError, match="no crossing"):
        stateye.lowest_passing(lambda amplitude: 0.2 * UI, 200.0, 1.0)
    with pytest.raises(ValueError, match="already under"):
        stateye.lowest_passing(lambda amplitude: float("nan"), 200.0, 1.0)
    with pytest.raises(ValueError, match="not a search"):
        stateye.lowest_passing(lambda amplitude: 0.2 * UI, 200.0, -1.0)


def test_sensitivity_of_a_slow_trapezoid():
    # 300 ps ramps and 5 mV on every comparator. At amplitude A the ramp is A / 600 mV/ps, so the data
    # thresholds take 3000 / A ps off each side of the eye and the edge thresholds move the lock as much.
    # The margin 250 ps - reach - 6000 / A ps reaches 75 ps at A = 42.6 mVppd.
    time, pulse = trapezoid(300 * PS, 6000)
    phases = np.arange(DELAY - 20 * PS, DELAY + 1.5 * UI + 21 * PS, 2 * PS)
    jitter = stateye.Jitter(falling_late=0.0, step=1 * PS)

    def make_eye(scale):
        return stateye.StatEye(scale * pulse, time, phases, jitter, 0.0, near=2, bins=1024)

    steps = {name: 5e-3 for name in stateye.SAMPLERS}
    reach = 5 * q_inverse(4 * stateye.BER_TARGET)
    crossing = 6000 / (250 - reach - 75)
    assert 42.5 < crossing < 42.7
    amplitude, (margin, signs, placement) = stateye.sensitivity(make_eye, IdealClocks(), steps, 16, (0.0, 0.0))
    assert amplitude == 43.0
    assert margin == pytest.approx((250 - reach - 6000 / 43) * PS, abs=1 * PS)
    shift = placement.lock(0) - (DELAY + UI)
    assert abs(shift) == pytest.approx(3000 / 43 * PS, abs=0.5 * PS)
    assert np.sign(shift) == signs["E0"] == signs["E1"]
