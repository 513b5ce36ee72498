"""Aperture, threshold and clock-to-output searches of bench/sampler_aperture.sp on a stand-in pair."""

import pytest

from deck_runs import CASES, figures, include, run_control

TRIMS = " ".join(["trim"] * 14)


def run_aperture(folder, params, rout=250, rest_mv=0.0, clock="pulse(0 1.2 0.54n 30p 30p 470p 1n)"):
    """The deck's searches on the stand-in pair, fed from rest levels through rout on each side.

    The clocks cross 60 ps later than the deck's sources, as its drivers delay them. The deck reads D
    at 2.6 ns, and an earlier third clock edge would show the stand-in's third decision there.
    """
    circuit = f"""{include(folder, CASES / 'sampler/standin.spice')}
vdd vdd 0 1.2
vrestp restp 0 {0.85 + rest_mv / 2e3:.6g}
vrestn restn 0 {0.85 - rest_mv / 2e3:.6g}
rp restp inp {rout}
rn restn inn {rout}
iinj inn inp pulse(0 0 1.2n 30p 30p 5n 10n)
vprecharge precharge 0 250p
vckd dck 0 {clock}
vcke eck 0 pulse(0 1.2 0.79n 30p 30p 470p 1n)
vtrim trim 0 dc 0
xdut inp inn dck eck {TRIMS} d db e eb vdd 0 sampler_pair {params}
"""
    return run_control(folder, "sampler_aperture.sp", circuit)


@pytest.mark.parametrize("data_ps, edge_ps", [(40, 80), (80, 40)])
def test_finds_each_sampler_delay(tmp_path, data_ps, edge_ps):
    code, text = run_aperture(tmp_path, f"data_delay={data_ps}p edge_delay={edge_ps}p")
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["aperture_ps"] == pytest.approx(data_ps, abs=3)
    assert found["aperture_edge_ps"] == pytest.approx(edge_ps, abs=3)
    # the stand-in's outputs follow 60 ps after its sampling instant
    assert found["clk_to_q_ps"] == pytest.approx(data_ps + 60, abs=6)
    assert found["transimpedance_ohm"] == pytest.approx(500, rel=0.01)
    assert found["input_cm_v"] == pytest.approx(0.85, abs=1e-4)


# A falling D 40 ps later or 30 ps sooner than a rising one, so either edge is the slower.
@pytest.mark.parametrize("fall_extra_ps", [40, -30])
def test_clock_to_output_takes_the_slower_edge(tmp_path, fall_extra_ps):
    code, text = run_aperture(tmp_path, f"data_fall_extra={fall_extra_ps}p")
    assert code == 0, text[-2000:]
    found = figures(text)
    rise, fall = 40 + 60, 40 + 60 + fall_extra_ps
    assert found["clk_to_q_rise_ps"] == pytest.approx(rise, abs=6)
    assert found["clk_to_q_fall_ps"] == pytest.approx(fall, abs=6)
    assert found["clk_to_q_ps"] == pytest.approx(max(rise, fall), abs=6)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(max(rise, fall), abs=6)


def test_fails_on_a_dead_sampler(tmp_path):
    code, text = run_aperture(tmp_path, "stuck=1")
    assert code != 0
    assert "aperture_ps" not in figures(text)


@pytest.mark.parametrize("data_mv, edge_mv, rout, rest_mv", [(9, -6, 250, 0), (-6, 9, 600, 3)])
def test_steps_about_each_threshold(tmp_path, data_mv, edge_mv, rout, rest_mv):
    # Untrimmed thresholds far beyond the 1 mV step, as a drawn pair can have. They are read at the
    # pins against the input at rest, whatever the source resistance.
    code, text = run_aperture(tmp_path, f"data_offset={data_mv}m edge_offset={edge_mv}m", rout, rest_mv)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["transimpedance_ohm"] == pytest.approx(2 * rout, rel=0.01)
    assert found["ctle_offset_mv"] == pytest.approx(rest_mv, abs=0.01)
    assert found["threshold_data_mv"] == pytest.approx(data_mv - rest_mv, abs=0.3)
    assert found["threshold_edge_mv"] == pytest.approx(edge_mv - rest_mv, abs=0.3)
    assert found["aperture_ps"] == pytest.approx(40, abs=3)
    assert found["aperture_edge_ps"] == pytest.approx(80, abs=3)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(100, abs=6)


@pytest.mark.parametrize("hysteresis_mv", [2.0, 0.8])
def test_steps_beyond_the_threshold_of_a_change(tmp_path, hysteresis_mv):
    # A comparator that keeps half its hysteresis of its last decision either way changes it that
    # far above and below its threshold, and the 1 mV case steps 1 mV beyond those. The untrimmed
    # threshold is searched after a forced 0, so it is the rising one.
    code, text = run_aperture(tmp_path, f"data_offset=3m data_hysteresis={hysteresis_mv}m")
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["threshold_data_mv"] == pytest.approx(3.0 + hysteresis_mv / 2, abs=0.3)
    assert found["threshold_rise_mv"] == pytest.approx(3.0 + hysteresis_mv / 2, abs=0.1)
    assert found["threshold_fall_mv"] == pytest.approx(3.0 - hysteresis_mv / 2, abs=0.1)
    assert found["hysteresis_mv"] == pytest.approx(hysteresis_mv, abs=0.15)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(100, abs=6)


def test_fails_on_a_threshold_beyond_its_search(tmp_path):
    code, text = run_aperture(tmp_path, "edge_offset=40m")
    assert code != 0
    assert "aperture_ps" not in figures(text)


def test_fails_when_the_test_current_moves_nothing(tmp_path):
    code, text = run_aperture(tmp_path, "", rout=1)
    assert code != 0
    assert "moves the pins by" in text
    assert "aperture_ps" not in figures(text)


def test_fails_without_a_data_clock(tmp_path):
    code, text = run_aperture(tmp_path, "", clock="pulse(0 0 0.54n 30p 30p 470p 1n)")
    assert code != 0
    assert "a sampler clock has no low phase" in text
    assert "aperture_ps" not in figures(text)
