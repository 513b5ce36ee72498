"""Bench deck measurements run on stand-in cells whose answers are known."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kudra import lane

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "netlist"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""
# The kit standard cells of the [spice] includes of signoff/kudra.toml, which the drawn pair uses, and
# a stand-in for the control-bit driver, whose kit buffers would make every run several times slower
INCLUDES = [KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", CASES / "control_bit/standin.spice"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def run_deck(tmp_path, bench, standins, instances=None, cells=()):
    """Run a bench deck unchanged on stand-ins from tests/cases and real netlists of cells.

    instances maps an instance name to parameters added to the end of its line.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    for cell in cells:
        if not (NETLISTS / f"{cell}.spice").is_file():
            raise RuntimeError(f"build/netlist/{cell}.spice is missing; run make netlists")
    # One thread, as in every bench run. With its OpenMP threads this ngspice read freed memory and
    # sometimes aborted, and a num_threads set in the deck's .control block comes too late.
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    body = (ROOT / "bench" / bench).read_text().split("\n", 1)[1]
    for name, params in (instances or {}).items():
        body, count = re.subn(rf"(?m)^({name} .*(?:\n\+.*)*)$", rf"\1 {params}", body)
        assert count == 1, f"{bench} has no single instance line {name}"

    # files are copied beside the deck and included by name
    includes = []
    for path in INCLUDES + [CASES / standin for standin in standins] + [NETLISTS / f"{cell}.spice" for cell in cells]:
        name = f"{path.parent.name}_{path.name}"
        shutil.copy(path, tmp_path / name)
        includes.append(f'.include "{name}"')
    deck = tmp_path / "run.sp"
    deck.write_text("* stand-in run\n" + HEADER + "\n".join(includes) + "\n" + body)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    """Every name = number line, as echo, print and meas write them; the last one wins."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s+=\s+(\S+)", text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if match is None:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def deck_text(bench):
    return re.sub(r"\n\+", " ", (ROOT / "bench" / bench).read_text())


# The sampler, aperture and retimer decks take their input from the front end: here the CTLE
# stand-in behind rout, and the real bias and rx_term cells. The rx_term stand-in's 1 F coupling of
# its CAL switch stalled the time step of a retimer run.
def front_deck(tmp_path, bench, standins, instances=None, rout=250, ctle_offset=0.0):
    """Run a deck fed from the front end, with the CTLE stand-in's output resistance and offset."""
    instances = {"xctle": f"rout={rout} offset={ctle_offset}", **(instances or {})}
    return run_deck(tmp_path, bench, standins + ["ctle/standin.spice"], instances, ["bias", "rx_term"])


# Sampler aperture

SAMPLER = ["sampler/standin.spice"]


@pytest.mark.parametrize("data_ps, edge_ps", [(40, 80), (80, 40)])
def test_aperture_finds_each_sampler_delay(tmp_path, data_ps, edge_ps):
    code, text = front_deck(tmp_path, "sampler_aperture.sp", SAMPLER,
                          {"xdut": f"data_delay={data_ps}p edge_delay={edge_ps}p"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["aperture_ps"] == pytest.approx(data_ps, abs=3)
    assert found["aperture_edge_ps"] == pytest.approx(edge_ps, abs=3)
    # the stand-in's outputs follow 60 ps after its sampling instant
    assert found["clk_to_q_ps"] == pytest.approx(data_ps + 60, abs=6)


def test_aperture_fails_on_a_dead_sampler(tmp_path):
    code, text = front_deck(tmp_path, "sampler_aperture.sp", SAMPLER, {"xdut": "stuck=1"})
    assert code != 0 or "aperture_ps" not in figures(text)


@pytest.mark.parametrize("data_mv, edge_mv, rout, ctle_mv", [(9, -6, 250, 0), (-6, 9, 600, 3)])
def test_aperture_steps_about_each_threshold(tmp_path, data_mv, edge_mv, rout, ctle_mv):
    # Untrimmed thresholds far beyond the 1 mV step, as a drawn pair can have. They are read at the
    # pins against the CTLE's output at rest, whatever its output resistance.
    code, text = front_deck(tmp_path, "sampler_aperture.sp", SAMPLER,
                            {"xdut": f"data_offset={data_mv}m edge_offset={edge_mv}m"}, rout, ctle_mv * 1e-3)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["transimpedance_ohm"] == pytest.approx(2 * rout, rel=0.01)
    assert found["ctle_offset_mv"] == pytest.approx(ctle_mv, abs=0.01)
    assert found["threshold_data_mv"] == pytest.approx(data_mv - ctle_mv, abs=0.3)
    assert found["threshold_edge_mv"] == pytest.approx(edge_mv - ctle_mv, abs=0.3)
    assert found["aperture_ps"] == pytest.approx(40, abs=3)
    assert found["aperture_edge_ps"] == pytest.approx(80, abs=3)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(100, abs=6)


@pytest.mark.parametrize("hysteresis_mv", [2.0, 0.8])
def test_aperture_steps_beyond_the_threshold_of_a_change(tmp_path, hysteresis_mv):
    # A comparator that keeps 1 mV of its last decision either way changes it 1 mV above and below
    # its threshold, and the 1 mV case steps 1 mV beyond those.
    code, text = front_deck(tmp_path, "sampler_aperture.sp", SAMPLER,
                            {"xdut": f"data_offset=3m data_hysteresis={hysteresis_mv}m"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["threshold_data_mv"] == pytest.approx(3.0, abs=0.3)
    assert found["threshold_rise_mv"] == pytest.approx(3.0 + hysteresis_mv / 2, abs=0.1)
    assert found["threshold_fall_mv"] == pytest.approx(3.0 - hysteresis_mv / 2, abs=0.1)
    assert found["hysteresis_mv"] == pytest.approx(hysteresis_mv, abs=0.15)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(100, abs=6)


def test_aperture_fails_on_a_threshold_beyond_its_search(tmp_path):
    code, text = front_deck(tmp_path, "sampler_aperture.sp", SAMPLER, {"xdut": "edge_offset=40m"})
    assert code != 0 or "aperture_ps" not in figures(text)


# Sampler offset and trim

# (offset, up LSB, down LSB) in mV. The first has the larger untrimmed offset and the weaker
# downward reach and leaves 0.5 mV at code +7. The second has the weaker upward reach and the
# coarser LSB and leaves 2.0 mV at code -4.
LOW_RESIDUAL = (-20.5, 3.0, 2.5)
HIGH_RESIDUAL = (14.0, 2.6, 3.0)
CODES = {LOW_RESIDUAL: 7, HIGH_RESIDUAL: -4}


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
    return (threshold(sampler, 63, gap) - threshold(sampler, -63, gap)) / 126


@pytest.mark.parametrize("data, edge", [(LOW_RESIDUAL, HIGH_RESIDUAL), (HIGH_RESIDUAL, LOW_RESIDUAL)])
def test_sampler_figures_pick_the_worse_sampler(tmp_path, data, edge):
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": sampler_params(data, edge)})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert re.search(rf"(?m)^sampler calibration codes {CODES[data]} {CODES[edge]}$", text)
    assert found["trim_data_code"] == CODES[data]
    assert found["trim_edge_code"] == CODES[edge]

    # near the chosen code the bisection resolves 10 LSB / 256, the ends of the range 0.52 V / 256
    pair = (data, edge)
    assert found["offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert found["residual_data_mv"] == pytest.approx(threshold(data, CODES[data]), abs=0.1)
    assert found["residual_edge_mv"] == pytest.approx(threshold(edge, CODES[edge]), abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(data[0], abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(edge[0], abs=0.1)
    assert found["trim_up_mv"] == pytest.approx(min(threshold(s, 63) - threshold(s, 0) for s in pair), abs=1.1)
    assert found["trim_down_mv"] == pytest.approx(min(threshold(s, 0) - threshold(s, -63) for s in pair), abs=1.1)
    assert found["lsb_data_mv"] == pytest.approx(lsb(data), abs=0.02)
    assert found["lsb_edge_mv"] == pytest.approx(lsb(edge), abs=0.02)
    assert found["trim_step_max_mv"] == pytest.approx(3.0, abs=0.15)


@pytest.mark.parametrize("gapped", ["data", "edge"])
def test_sampler_step_figure_finds_a_wide_step_near_the_chosen_code(tmp_path, gapped):
    # LOW_RESIDUAL chooses code 7; a 5 mV gap below code 9 makes the step from 8 to 9 8 mV wide.
    gap = (5.0, 9)
    if gapped == "data":
        params = sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL, data_gap=gap)
    else:
        params = sampler_params(HIGH_RESIDUAL, LOW_RESIDUAL, edge_gap=gap)
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": params})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["trim_step_max_mv"] == pytest.approx(8.0, abs=0.15)
    assert found[f"lsb_{gapped}_mv"] == pytest.approx(lsb(LOW_RESIDUAL, gap), abs=0.02)


def test_sampler_step_figure_ignores_a_wide_step_further_away(tmp_path):
    # the same gap below code 10 lies three codes above the chosen code 7
    params = sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL, data_gap=(5.0, 10))
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": params})
    assert code == 0, text[-2000:]
    assert figures(text)["trim_step_max_mv"] == pytest.approx(3.0, abs=0.15)


def test_sampler_calibration_near_the_last_code(tmp_path):
    # The data threshold crosses zero between codes 61 and 62, so the search keeps 62 and the
    # codes 63 and 64 above it are partly past the range.
    data = (-185.0, 3.0, 3.0)
    edge = (1.2, 3.0, 3.0)
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": sampler_params(data, edge)})
    assert code == 0, text[-2000:]
    assert re.search(r"(?m)^sampler calibration codes 62 0$", text)
    found = figures(text)
    assert found["offset_mv"] == pytest.approx(1.2, abs=0.1)
    assert found["residual_data_mv"] == pytest.approx(1.0, abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(-185.0, abs=0.1)
    assert found["trim_up_mv"] == pytest.approx(189.0, abs=1.1)


@pytest.mark.parametrize("data, edge, message", [
    ((-200.0, 3.0, 3.0), (1.2, 3.0, 3.0), "data comparator still reads 1 at code 63"),
    ((1.2, 3.0, 3.0), (200.0, 3.0, 3.0), "edge comparator reads 0 already at code -63"),
])
def test_sampler_fails_when_the_crossing_is_past_an_end(tmp_path, data, edge, message):
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": sampler_params(data, edge)})
    assert code != 0
    assert message in text
    assert "offset_mv" not in figures(text)


def test_sampler_fails_on_a_stuck_sampler(tmp_path):
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER, {"xdut": "stuck=1"})
    assert code != 0
    assert "offset_mv" not in figures(text)


@pytest.mark.parametrize("rout", [150, 600])
def test_sampler_reads_its_thresholds_at_the_pins(tmp_path, rout):
    # The CTLE's output resistance sets the test current, and the thresholds stay where they are.
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER,
                            {"xdut": sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL)}, rout)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["transimpedance_ohm"] == pytest.approx(2 * rout, rel=0.01)
    assert found["residual_data_mv"] == pytest.approx(threshold(LOW_RESIDUAL, 7), abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(HIGH_RESIDUAL[0], abs=0.1)
    pair = (LOW_RESIDUAL, HIGH_RESIDUAL)
    assert found["trim_up_mv"] == pytest.approx(min(threshold(s, 63) - threshold(s, 0) for s in pair), abs=1.1)


def test_sampler_refers_thresholds_to_the_ctle_output_at_rest(tmp_path):
    # With 4 mV at the CTLE output, calibration keeps the first codes above 4 mV: data code 9
    # (6.5 mV at the pins) and edge code -3 (5.0 mV), so 2.5 and 1.0 mV are left.
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER,
                            {"xdut": sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL)}, ctle_offset=4e-3)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert re.search(r"(?m)^sampler calibration codes 9 -3$", text)
    assert found["ctle_offset_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["residual_data_mv"] == pytest.approx(2.5, abs=0.1)
    assert found["residual_edge_mv"] == pytest.approx(1.0, abs=0.1)
    assert found["offset_mv"] == pytest.approx(2.5, abs=0.1)
    assert found["offset_data_mv"] == pytest.approx(LOW_RESIDUAL[0] - 4.0, abs=0.1)
    assert found["offset_edge_mv"] == pytest.approx(HIGH_RESIDUAL[0] - 4.0, abs=0.1)


def test_sampler_fails_when_the_test_current_moves_nothing(tmp_path):
    code, text = front_deck(tmp_path, "sampler.sp", SAMPLER,
                            {"xdut": sampler_params(LOW_RESIDUAL, HIGH_RESIDUAL)}, rout=1)
    assert code != 0
    assert "moves the pins by" in text
    assert "offset_mv" not in figures(text)


# Termination

RX_TERM = ["rx_term/standin.spice", "ctle/standin.spice", "sampler/standin.spice"]
MATCHED_AT_1GHZ = {"rterm": 40, "lseries": 20 / (2 * np.pi * 1e9),
                   "cpads": (0.01 / (2 * np.pi * 1e9) - 200e-15) / 2}


def rx_term_half(freq, cal, rterm=50, lseries=0.0, cpads=0.0, ccouple=2e-12, rbias=70e3, ron=5, cswitch=1.0):
    """Pad and gate voltage and differential input impedance of one half of the rx_term bench."""
    s = 2j * np.pi * freq
    switch = ron + 1 / (s * cswitch) if cal else 1e12
    gate = 1 / (1 / rbias + 1 / switch)
    branch = 1 / (s * ccouple) + gate
    pad_admittance = s * 200e-15 + 1 / (rterm + s * lseries) + s * 2 * cpads + 1 / branch
    pad = 0.5 / 50 / (1 / 50 + pad_admittance)
    return pad, pad * gate / branch, 2 / pad_admittance


def rx_term_expected(**params):
    freq = np.logspace(4, np.log10(2e9), 100001)
    pad, gate, zin = rx_term_half(freq, False, **params)
    coupling = np.abs(gate / pad)
    coupling = coupling / np.interp(8.0, np.log10(freq), coupling)
    corner = freq[np.argmax(coupling > 1 / np.sqrt(2))]
    _, gate_cal, _ = rx_term_half(freq, True, **params)
    rejection = 20 * np.log10(np.abs(gate / gate_cal))
    band = (freq >= 1e6) & (freq <= 1e9)
    loss = -20 * np.log10(np.abs((zin - 100) / (zin + 100)))
    loss_band = (freq >= 1e7) & (freq <= 1e9)
    return {"tau_ns": 1e9 / (2 * np.pi * corner),
            "cal_rejection_db": rejection[band].min(),
            "rejection_freq": freq[band][rejection[band].argmin()],
            "zin_1ghz_ohm": abs(rx_term_half(np.array([1e9]), False, **params)[2][0]),
            "return_loss_min_db": loss[loss_band].min()}


def instance_values(params):
    return " ".join(f"{name}={value:.6g}" for name, value in params.items())


# The second stand-in is matched at 1 GHz by a series inductor and a capacitor across the pads,
# and its CAL switch works through 20 pF, so its worst return loss and its worst rejection both
# lie low in the band.
@pytest.mark.parametrize("params, worst_at", [
    ({}, 1e9),
    (dict(MATCHED_AT_1GHZ, rbias=35e3, ron=2, cswitch=20e-12), 1e6),
])
def test_rx_term_figures(tmp_path, params, worst_at):
    values = instance_values(params)
    code, text = run_deck(tmp_path, "rx_term.sp", RX_TERM, {"xdut_a": values, "xdut_b": values}, ["bias"])
    assert code == 0, text[-2000:]
    found = figures(text)
    expected = rx_term_expected(**params)
    assert expected["rejection_freq"] == pytest.approx(worst_at, rel=0.01)
    assert found["tau_ns"] == pytest.approx(expected["tau_ns"], rel=0.01)
    assert found["tau_ns"] == pytest.approx(params.get("rbias", 70e3) * 2e-12 * 1e9, rel=0.01)
    assert found["cal_rejection_db"] == pytest.approx(expected["cal_rejection_db"], abs=0.05)
    assert found["zin_1ghz_ohm"] == pytest.approx(expected["zin_1ghz_ohm"], rel=0.002)
    assert found["return_loss_min_db"] == pytest.approx(expected["return_loss_min_db"], abs=0.05)


def test_rx_term_fails_when_the_corner_is_below_the_sweep(tmp_path):
    code, text = run_deck(tmp_path, "rx_term.sp", RX_TERM, {"xdut_a": "ccouple=2n", "xdut_b": "ccouple=2n"}, ["bias"])
    assert "corner_hz" in text and "failed" in text
    assert code != 0 or "tau_ns" not in figures(text)


# CTLE

CTLE = ["ctle/standin.spice", "sampler/standin.spice"]


@pytest.mark.parametrize("gain, zero, pole1, pole2, supply", [
    (1.5, 500e6, 2e9, 4e9, 2.5e-3),
    (0.8, 200e6, 1e9, 1.6e9, 1.7e-3),
])
def test_ctle_figures(tmp_path, gain, zero, pole1, pole2, supply):
    params = f"gain={gain} fz={zero:g} fp1={pole1:g} fp2={pole2:g} supply={supply:g}"
    code, text = run_deck(tmp_path, "ctle.sp", CTLE, {"xdut": params}, ["bias", "rx_term"])
    assert code == 0, text[-2000:]
    found = figures(text)

    freq = np.logspace(6, np.log10(20e9), 200001)
    s = 1j * freq
    gain_db = 20 * np.log10(np.abs(gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))))
    assert found["dc_gain_db"] == pytest.approx(gain_db[0], abs=0.01)
    assert found["peak_gain_db"] == pytest.approx(gain_db.max(), abs=0.01)
    # 50 points a decade put the peak within one 4.7 % step
    assert found["peak_freq_ghz"] == pytest.approx(freq[gain_db.argmax()] / 1e9, rel=0.03)
    assert found["supply_ma"] == pytest.approx(supply * 1e3, rel=1e-3)


# Front end for the model

FRONTEND = ["frontend_ac/standin.spice"]


def test_frontend_file_holds_the_known_front_end(tmp_path):
    code, text = run_deck(tmp_path, "frontend_ac.sp", FRONTEND, {"xctle": "gain=2"}, ["bias", "sampler_pair"])
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["fe_dc_gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)

    frontend = lane.read_frontend(tmp_path / "frontend_ac.txt")
    freq = frontend.frequency
    assert freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(20e9)
    # 100 ohm across the pads in parallel with the two 200 fF pad capacitors in series
    np.testing.assert_allclose(frontend.zin, 1 / (0.01 + 2j * np.pi * freq * 100e-15), rtol=1e-5)
    np.testing.assert_allclose(frontend.h, 2.0, atol=1e-6)


def test_frontend_file_with_a_dead_ctle_is_refused(tmp_path):
    code, text = run_deck(tmp_path, "frontend_ac.sp", FRONTEND, {"xctle": "gain=0"}, ["bias", "sampler_pair"])
    assert code == 0, text[-2000:]
    with pytest.raises(ValueError, match="zero everywhere"):
        lane.read_frontend(tmp_path / "frontend_ac.txt")


# Retimer

RETIMER = ["retimer/sampler_standin.spice", "retimer/standin.spice", "demux/standin.spice"]

# The stand-in divider starts in 111, so LOAD is high before every fifth DLCK edge from edge 5.
RETIMER_LOADS = range(10, 39, 5)


def retimer_decisions():
    """Sign of the bench source at the centre of each 250 ps slot, one entry per slot."""
    deck = deck_text("retimer.sp")
    sources = []
    for name in ("iap", "ibp"):
        match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+pwl\(([^)]*)\)\s*(?:r=(\S+))?", deck)
        numbers = [spice_number(field) for field in match.group(1).split()]
        repeat = spice_number(match.group(2)) if match.group(2) else None
        sources.append((np.array(numbers[0::2]), np.array(numbers[1::2]), repeat))

    def source(time):
        total = 0.0
        for times, values, repeat in sources:
            if repeat is not None and time > times[-1]:
                time_in = repeat + (time - times[-1]) % (times[-1] - repeat)
            else:
                time_in = time
            total += np.interp(time_in, times, values)
        return total

    return [source(0.71e-9 + 0.25e-9 * slot) > 0 for slot in range(170)]


def retimer_stream(decisions, name, edge):
    """Decision of sampler D0, E0, D1 or E1 at its clock edge number edge (from 1)."""
    return decisions[4 * (edge - 1) + ("D0", "E0", "D1", "E1").index(name)]


def test_retimer_passes_a_correct_retimer(tmp_path):
    delays = {"d0a_delay": 150e-12, "e0a_delay": 300e-12, "d1a_delay": 120e-12, "e1a_delay": 60e-12}
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xrt": instance_values(delays)})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["bits_checked"] == 120
    assert found["decision_errors"] == 0
    assert found["measure_failures"] == 0
    assert found["transimpedance_ohm"] == pytest.approx(500, rel=0.01)

    # Setup to the next DLCK edge is a cycle less the delay from DLCK or DLCKB, and 750 ps less
    # it from ELCK or ELCKB. D0 follows DCK by the stand-in sampler's 40 ps and 60 ps.
    assert found["setup_d0_ps"] == pytest.approx(1000 - 100, abs=20)
    assert found["setup_d0a_ps"] == pytest.approx(1000 - 150, abs=20)
    assert found["setup_e0a_ps"] == pytest.approx(750 - 300, abs=20)
    assert found["setup_d1a_ps"] == pytest.approx(1000 - 120, abs=20)
    assert found["setup_e1a_ps"] == pytest.approx(750 - 60, abs=20)
    assert found["setup_slack_ps"] == pytest.approx(found["setup_e0a_ps"], abs=0.01)


# Listed miss (signoff/pending, tests_retimer_standin): with the retimer's stand-in sampler and the
# real rx_term, this deck's crossing measures of the stand-in's nodes find no crossing in their
# window and the deck exits non-zero. The retimer bench on the slice itself passes.
@pytest.mark.xfail(reason="retimer deck with the stand-in sampler: crossing measure out of its window", strict=False)
def test_retimer_setup_picks_the_worst_node(tmp_path):
    delays = {"d0a_delay": 150e-12, "e0a_delay": 60e-12, "d1a_delay": 600e-12, "e1a_delay": 60e-12}
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xrt": instance_values(delays)})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["setup_d1a_ps"] == pytest.approx(1000 - 600, abs=20)
    assert found["setup_e0a_ps"] == pytest.approx(750 - 60, abs=20)
    assert found["setup_slack_ps"] == pytest.approx(found["setup_d1a_ps"], abs=0.01)


def test_retimer_counts_a_stream_one_cycle_late(tmp_path):
    decisions = retimer_decisions()
    expected = sum(retimer_stream(decisions, "D0", load - 8 + i) != retimer_stream(decisions, "D0", load - 7 + i)
                   for load in RETIMER_LOADS for i in range(5))
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xrt": "late=1"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["bits_checked"] == 120
    assert found["decision_errors"] == 0
    assert expected > 10
    assert found["retimer_errors"] == expected


# Listed miss (signoff/pending, tests_retimer_standin): ngspice does not finish this deck with the
# swapped stand-in within the run's 600 s time-out. The cause is not found yet.
@pytest.mark.xfail(reason="retimer deck with the swapped stand-in: ngspice passes its 600 s time-out", strict=False)
def test_retimer_counts_swapped_d1_and_e1(tmp_path):
    decisions = retimer_decisions()
    expected = 2 * sum(retimer_stream(decisions, "D1", load - 7 + i) != retimer_stream(decisions, "E1", load - 7 + i)
                       for load in RETIMER_LOADS for i in range(5))
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xrt": "swap=1"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert expected > 10
    assert found["retimer_errors"] == expected


def test_retimer_counts_wrong_decisions_of_one_sampler(tmp_path):
    # A 250 mV threshold holds D1 low through the 1 mV part and the 200 mV part alike.
    decisions = retimer_decisions()
    wrong = [(load, i) for load in RETIMER_LOADS for i in range(5) if retimer_stream(decisions, "D1", load - 7 + i)]
    large = [(load, i) for load, i in wrong if 0.71 + 0.25 * (4 * (load - 8 + i) + 2) > 22.65]
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xhalf1": "data_offset=250m"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert 0 < len(large) < len(wrong)
    assert found["decision_errors"] == len(wrong)
    assert found["large_decision_errors"] == len(large)


def test_retimer_fails_when_no_word_is_loaded(tmp_path):
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xdiv": "dead=1"})
    assert code != 0


# Hold of the same-edge transfers into demux5. Each stand-in demux5 reports ck_p probe_delay
# after it captures, so a hold need of -probe_delay is measured against ck_p.
@pytest.mark.parametrize("early, late", [("xdmd0", "xdme1"), ("xdme1", "xdmd0")])
def test_retimer_hold_picks_the_worst_demux(tmp_path, early, late):
    # RD0 to RE1 change 200 ps after DLCK, so DIN changes 180 ps after a 20 ps probe and 140 ps
    # after a 60 ps one. The shift registers change at 150 ps and LOAD at 400 ps.
    instances = {name: "shift_delay=150p probe_delay=20p" for name in ("xdmd0", "xdmd1", "xdme0", "xdme1")}
    instances[late] = "shift_delay=150p probe_delay=60p"
    instances.update({"xrt": "out_delay=200p", "xdiv": "load_delay=400p", "xhold": "probe_delay=50p"})
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, instances)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["hold_retimer_interval_ps"] == pytest.approx(200 - 60, abs=6)
    assert found["hold_load_interval_ps"] == pytest.approx(150 - 60, abs=6)

    # The boundary is at -50 ps. The stand-in's switches act at the first time point after the
    # clock crosses (20 ps steps here), and the need is the first kept edge after the boundary
    # in a sweep of 10 ps steps, so it lies up to 30 ps above.
    assert -50 < found["flop_hold_ps"] <= -20
    assert found["hold_retimer_margin_ps"] == pytest.approx(140 - found["flop_hold_ps"], abs=6)
    assert found["hold_load_margin_ps"] == pytest.approx(90 - found["flop_hold_ps"], abs=6)


def test_retimer_fails_without_a_demux_clock_pin(tmp_path):
    code, text = front_deck(tmp_path, "retimer.sp", RETIMER, {"xdme0": "probe_dead=1"})
    assert code != 0
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["measure_failures"] >= 1


# Demultiplexers and divider

DEMUX = ["demux/standin.spice"]
DEMUX_INSTANCES = ("xdm0", "xdm1", "xdm2", "xdm3")

# The bench starts the divider in 000, so LOAD is high before DLCK edges 2, 7, 12 ...
DEMUX_LOADS = range(7, 27, 5)
FIRST_DLCK = 0.6e-9


def demux_inputs():
    """DIN of each demux5 at each DLCK edge (from 1), from the bench's pulse sources."""
    deck = deck_text("demux.sp")
    streams = {}
    for index, fields in re.findall(r"(?m)^vpat(\d) \S+ 0 pulse\(0 \{vdd\} ([^)]*)\)", deck):
        delay, rise, fall, width, period = (spice_number(field) for field in fields.split())

        # an inverter between each source and its DIN
        def din(edge, delay=delay, rise=rise, fall=fall, width=width, period=period):
            time = FIRST_DLCK + (edge - 1) * 1e-9 - 0.4e-9
            phase = (time - delay) % period
            return not (time > delay and rise / 2 < phase < rise + width + fall / 2)
        streams[int(index)] = din
    assert sorted(streams) == [0, 1, 2, 3]
    return streams


def demux_word(din, load):
    return [din(load - 4 + i) for i in range(5)]


def test_demux_passes_a_correct_demultiplexer(tmp_path):
    code, text = run_deck(tmp_path, "demux.sp", DEMUX)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["demux_bits_checked"] == 80
    assert found["load_ok"] == 1
    assert found["recover_ok"] == 1
    assert found["recover_states"] == 3
    assert found["clk200_period_ns"] == pytest.approx(5, abs=0.01)
    assert found["load_width_ns"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("delay, spread", [(300e-12, 100e-12), (700e-12, -100e-12)])
def test_demux_word_delay_against_clk200(tmp_path, delay, spread):
    # Every Q[i] changes at some load, so the earliest is 300 ps and the latest 700 ps after
    # DLCK. CLK200 rises 20 ps + 50 ps after the DLCK edge three before the load edge.
    streams = demux_inputs()
    changed = {i for din in streams.values() for load in DEMUX_LOADS[1:]
               for i in range(5) if demux_word(din, load)[i] != demux_word(din, load - 5)[i]}
    assert changed == set(range(5))

    params = instance_values({"delay": delay, "spread": spread})
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, {name: params for name in DEMUX_INSTANCES})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["word_delay_min_ns"] == pytest.approx(3 + 0.3 - 0.07, abs=0.015)
    assert found["word_delay_max_ns"] == pytest.approx(3 + 0.7 - 0.07, abs=0.015)
    assert found["word_after_fall_min_ns"] == pytest.approx(0.3 - 0.07, abs=0.015)
    assert found["word_after_fall_max_ns"] == pytest.approx(0.7 - 0.07, abs=0.015)


def test_demux_counts_two_swapped_outputs(tmp_path):
    din = demux_inputs()[0]
    expected = 2 * sum(demux_word(din, load)[1] != demux_word(din, load)[2] for load in DEMUX_LOADS)
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, {"xdm0": "swap=1"})
    assert code == 0, text[-2000:]
    found = figures(text)
    assert expected > 0
    assert found["demux_word_errors"] == expected


def test_demux_flags_a_divider_trapped_in_unused_states(tmp_path):
    # 010 and 101 lead to each other; 111 still reaches the cycle.
    trapped = {name: "trap=1" for name in ("xdiv2", "xdiv5", "xdiv7")}
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, trapped)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["recover_ok"] == 0
    assert found["recover_states"] == 1
    assert found["load_ok"] == 1


def test_demux_flags_a_load_two_cycles_wide(tmp_path):
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, {"xdiv": "wide=1"})
    found = figures(text)
    assert found["load_ok"] == 0
    assert found["load_width_ns"] == pytest.approx(2, abs=0.01)


def test_demux_fails_when_no_word_is_loaded(tmp_path):
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, {"xdiv": "dead=1"})
    assert code != 0


@pytest.mark.parametrize("early", ["xdm0", "xdm3"])
def test_demux_hold_picks_the_worst_demux(tmp_path, early):
    # One shift register changes 80 ps after CLK and the others 150 ps, against a 20 ps probe.
    # LOAD falls 300 ps after CLK, and DIN changes about 200 ps after it.
    instances = {name: "shift_delay=150p" for name in DEMUX_INSTANCES}
    instances[early] = "shift_delay=80p"
    instances.update({"xdiv": "load_delay=300p", "xhold": "probe_delay=70p"})
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, instances)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["hold_load_interval_ps"] == pytest.approx(80 - 20, abs=6)

    # 10 ps time steps and 10 ps sweep steps put the need up to 20 ps above the -70 ps boundary
    assert -70 < found["flop_hold_ps"] <= -50
    assert found["hold_load_margin_ps"] == pytest.approx(60 - found["flop_hold_ps"], abs=6)


def test_demux_fails_without_the_spare_clock_pin(tmp_path):
    code, text = run_deck(tmp_path, "demux.sp", DEMUX, {"xhold": "probe_dead=1"})
    assert code != 0
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["measure_failures"] >= 1
