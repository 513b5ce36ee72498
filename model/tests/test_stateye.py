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


def trapezoid():
    time = np.arange(-1000, 20000) * PS
    rise = np.clip((time - DELAY) / RAMP + 0.5, 0.0, 1.0)
    fall = np.clip((time - DELAY - UI) / RAMP + 0.5, 0.0, 1.0)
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


def test_command_line(synthetic_table, capsys):
    arguments = ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
                 "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(synthetic_table),
                 "--trims", "-2", "1", "1", "0", "--spread-codes", "-1.5", "1.5"]
    assert stateye.main(arguments) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    # 5 - 2 x 3.0, -4 + 3.1, 2 + 3.2 and 0.5 mV
    assert float(figures["residual_d0_mv"]) == pytest.approx(-1.0)
    assert float(figures["residual_e0_mv"]) == pytest.approx(-0.9)
    assert float(figures["residual_d1_mv"]) == pytest.approx(5.2)
    assert float(figures["residual_e1_mv"]) == pytest.approx(0.5)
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
