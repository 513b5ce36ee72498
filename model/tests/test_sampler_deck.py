"""Calibration search and trim figures of bench/sampler.sp on a stand-in pair with known thresholds."""

import re

import pytest

from deck_runs import CASES, figures, include, run_control

BITS = [f"td{bit}" for bit in range(6, -1, -1)] + [f"te{bit}" for bit in range(6, -1, -1)]

# (offset, up LSB, down LSB) in mV. The first has the larger untrimmed offset and the weaker
# downward reach and leaves 0.5 mV at code +7. The second has the weaker upward reach and the
# coarser LSB and leaves 2.0 mV at code -4.
LOW_RESIDUAL = (-20.5, 3.0, 2.5)
HIGH_RESIDUAL = (14.0, 2.6, 3.0)
CODES = {LOW_RESIDUAL: 7, HIGH_RESIDUAL: -4}


# Clocks straight onto the pins with 250 ps low: the deck's trim has nothing to correct.
CLOCKS = """vckd dck 0 pulse(0 1.2 0.5n 30p 30p 720p 1n)
vcke eck 0 pulse(0 1.2 0.75n 30p 30p 720p 1n)"""


def run_sampler(folder, params, rout=250, rest_mv=0.0, clocks=CLOCKS):
    """The deck's search on the stand-in pair, fed from rest levels through rout on each side.

    rest_mv is the differential at rest, as the CTLE's output offset would give it.
    """
    sources = "\n".join(f"v{bit} {bit} 0 pulse(0 0 0 30p 30p 10u 20u)" for bit in BITS)
    circuit = f"""{include(folder, CASES / 'sampler/standin.spice')}
vdd vdd 0 1.2
vrestp restp 0 {0.85 + rest_mv / 2e3:.6g}
vrestn restn 0 {0.85 - rest_mv / 2e3:.6g}
rp restp inp {rout}
rn restn inn {rout}
iinj inn inp pulse(0 0 0 30p 30p 10u 20u)
vprecharge precharge 0 250p
{clocks}
{sources}
xdut inp inn dck eck {' '.join(BITS)} d db e eb vdd 0 sampler_pair {params}
"""
    return run_control(folder, "sampler.sp", circuit)


def sampler_params(data, edge, data_gap=(0, 0), edge_gap=(0, 0)):
    """Stand-in parameters; a gap (mV, code) widens the step just below that code."""
    return (f"data_offset={data[0]}m data_up={data[1]}m data_down={data[2]}m "
            f"data_gap={data_gap[0]}m data_gap_code={data_gap[1]} "
            f"edge_offset={edge[0]}m edge_up={edge[1]}m edge_down={edge[2]}m "
            f"edge_gap={edge_gap[0]}m edge_gap_code={edge_gap[1]}")


def threshold(sampler, code, gap=(0, 0)):
    offset, up, down = sampler
    widened = gap[0] if gap[1] != 0 and code >= gap[1] else 0
    return offset + code * (up if code > 0 else down) + widened


def lsb(sampler, gap=(0, 0)):
    return (threshold(sampler, 31, gap) - threshold(sampler, -31, gap)) / 62


@pytest.mark.parametrize("data, edge", [(LOW_RESIDUAL, HIGH_RESIDUAL), (HIGH_RESIDUAL, LOW_RESIDUAL)])
def test_figures_pick_the_worse_sampler(tmp_path, data, edge):
    code, text = run_sampler(tmp_path, sampler_params(data, edge))
    assert code == 0, text[-2000:]
    found = figures(text)
    assert re.search(rf"(?m)^sampler calibration codes {CODES[data]} {CODES[edge]}$", text)
    assert found["trim_data_code"] == CODES[data]
    assert found["trim_edge_code"] == CODES[edge]

    # the chosen code resolves 18 mV / 128, its neighbours 12 mV / 64, the reach codes 0.35 V / 256
    pair = (data, edge)
    assert found["offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert found["residual_data_mv"] == pytest.approx(threshold(data, CODES[data]), abs=0.1)
    assert found["residual_edge_mv"] == pytest.approx(threshold(edge, CODES[edge]), abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(data[0], abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(edge[0], abs=0.1)
    assert found["trim_up_mv"] == pytest.approx(min(threshold(s, 31) - threshold(s, 0) for s in pair), abs=5.2)
    assert found["trim_down_mv"] == pytest.approx(min(threshold(s, 0) - threshold(s, -31) for s in pair), abs=5.2)
    assert found["lsb_data_mv"] == pytest.approx(lsb(data), abs=0.09)
    assert found["lsb_edge_mv"] == pytest.approx(lsb(edge), abs=0.09)
    assert found["trim_step_max_mv"] == pytest.approx(3.0, abs=0.2)
    assert found["transimpedance_ohm"] == pytest.approx(500, rel=0.01)
    assert found["input_cm_v"] == pytest.approx(0.85, abs=1e-4)


@pytest.mark.parametrize("gapped", ["data", "edge"])
def test_step_figure_finds_a_wide_step_near_the_chosen_code(tmp_path, gapped):
    # LOW_RESIDUAL chooses code 7; a 5 mV gap below code 9 makes the step from 8 to 9 8 mV wide.
    gap = (5.0, 9)
    if gapped == "data":
        params = sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL, data_gap=gap)
    else:
        params = sampler_params(HIGH_RESIDUAL, LOW_RESIDUAL, edge_gap=gap)
    code, text = run_sampler(tmp_path, params)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["trim_step_max_mv"] == pytest.approx(8.0, abs=0.2)
    assert found[f"lsb_{gapped}_mv"] == pytest.approx(lsb(LOW_RESIDUAL, gap), abs=0.09)


def test_step_figure_ignores_a_wide_step_further_away(tmp_path):
    # the same gap below code 10 lies three codes above the chosen code 7
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL, data_gap=(5.0, 10)))
    assert code == 0, text[-2000:]
    assert figures(text)["trim_step_max_mv"] == pytest.approx(3.0, abs=0.2)


def test_calibration_near_the_last_code(tmp_path):
    # The data threshold crosses zero between codes 61 and 62, so the search keeps 62 and the
    # codes 63 and 64 above it are partly past the range.
    code, text = run_sampler(tmp_path, sampler_params((-185.0, 3.0, 3.0), (1.2, 3.0, 3.0)))
    assert code == 0, text[-2000:]
    assert re.search(r"(?m)^sampler calibration codes 62 0$", text)
    found = figures(text)
    assert found["offset_mv"] == pytest.approx(1.2, abs=0.1)
    assert found["residual_data_mv"] == pytest.approx(1.0, abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(-185.0, abs=0.1)
    assert found["trim_up_mv"] == pytest.approx(93.0, abs=5.2)


@pytest.mark.parametrize("data, edge, message", [
    ((-200.0, 3.0, 3.0), (1.2, 3.0, 3.0), "data comparator still reads 1 at code 63"),
    ((1.2, 3.0, 3.0), (200.0, 3.0, 3.0), "edge comparator reads 0 already at code -63"),
])
def test_fails_when_the_crossing_is_past_an_end(tmp_path, data, edge, message):
    code, text = run_sampler(tmp_path, sampler_params(data, edge))
    assert code != 0
    assert message in text
    assert "offset_mv" not in figures(text)


def test_fails_on_a_stuck_sampler(tmp_path):
    code, text = run_sampler(tmp_path, "stuck=1")
    assert code != 0
    assert "offset_mv" not in figures(text)


@pytest.mark.parametrize("rout", [150, 600])
def test_thresholds_are_read_at_the_pins(tmp_path, rout):
    # The source resistance sets the test current, and the thresholds stay where they are.
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL), rout)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["transimpedance_ohm"] == pytest.approx(2 * rout, rel=0.01)
    assert found["residual_data_mv"] == pytest.approx(threshold(LOW_RESIDUAL, 7), abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(HIGH_RESIDUAL[0], abs=0.1)
    pair = (LOW_RESIDUAL, HIGH_RESIDUAL)
    assert found["trim_up_mv"] == pytest.approx(min(threshold(s, 31) - threshold(s, 0) for s in pair), abs=5.2)


@pytest.mark.parametrize("rest_mv, codes, residuals", [
    (4.0, (9, -3), (2.5, 1.0)),
    (-4.0, (6, -5), (1.5, 3.0)),
    (-3.8, (6, -5), (1.3, 2.8)),
])
def test_thresholds_are_referred_to_the_input_at_rest(tmp_path, rest_mv, codes, residuals):
    # With 4 mV at rest, calibration keeps the first codes above 4 mV: data code 9 (6.5 mV at the
    # pins) and edge code -3 (5.0 mV). With -4 mV, data code 6 (-2.5 mV) and edge code -5 (-1.0 mV),
    # where code -6 (-4.0 mV) ties with the input at rest, so -3.8 mV checks the same codes off the tie.
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL), rest_mv=rest_mv)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert re.search(rf"(?m)^sampler calibration codes {codes[0]} {codes[1]}$", text)
    assert found["ctle_offset_mv"] == pytest.approx(rest_mv, abs=0.01)
    assert found["residual_data_mv"] == pytest.approx(residuals[0], abs=0.1)
    assert found["residual_edge_mv"] == pytest.approx(residuals[1], abs=0.1)
    assert found["offset_mv"] == pytest.approx(max(residuals), abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(LOW_RESIDUAL[0] - rest_mv, abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(HIGH_RESIDUAL[0] - rest_mv, abs=0.1)


def test_fails_when_the_test_current_moves_nothing(tmp_path):
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL), rout=1)
    assert code != 0
    assert "moves the pins by" in text
    assert "offset_mv" not in figures(text)


def test_fails_when_a_threshold_lies_outside_its_span(tmp_path):
    # A 30 mV gap below code 8 puts code 8's threshold beyond the 10 mV above code 7 that its
    # searches span, so neither reads 1, not even the forcing input for the search after a 1.
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL, data_gap=(30.0, 8)))
    assert code != 0
    assert "data comparator at code 8 after a 0 still reads 0 at the top of its search span" in text
    assert "data comparator at code 8 never decides 1" in text
    assert "offset_mv" not in figures(text)


@pytest.mark.parametrize("hysteresis", [0.8, -0.8])
def test_threshold_is_the_worse_of_both_prior_signs(tmp_path, hysteresis):
    # The stand-in's data threshold moves by half the hysteresis towards its last decision: at the
    # chosen code 7 (0.5 mV) it is 0.5 + 0.4 after a 0 and 0.5 - 0.4 after a 1 for +0.8 mV, and
    # the other way round for -0.8 mV, so the worse is 0.9 mV either way.
    params = sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL) + f" data_hysteresis={hysteresis}m"
    code, text = run_sampler(tmp_path, params)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["trim_data_code"] == 7
    assert found["hysteresis_data_mv"] == pytest.approx(hysteresis, abs=0.15)
    assert found["hysteresis_edge_mv"] == pytest.approx(0.0, abs=0.15)
    assert found["hysteresis_mv"] == pytest.approx(hysteresis, abs=0.15)
    assert found["residual_data_mv"] == pytest.approx(0.9, abs=0.1)
    after = {0: 0.5 + hysteresis / 2, 1: 0.5 - hysteresis / 2}
    for prior, level in after.items():
        line = re.search(rf"(?m)^sampler comparator 0 code 7 prior {prior} threshold_mv (\S+)$", text)
        assert float(line.group(1)) == pytest.approx(level, abs=0.1)


def test_fails_without_a_clock(tmp_path):
    clocks = CLOCKS.replace("vcke eck 0 pulse(0 1.2 0.75n 30p 30p 720p 1n)", "vcke eck 0 dc 1.2")
    code, text = run_sampler(tmp_path, sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL), clocks=clocks)
    assert code != 0
    assert "a sampler clock has no low phase" in text
    assert "offset_mv" not in figures(text)

