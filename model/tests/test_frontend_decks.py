"""The front end's AC file and noise figure (bench/frontend_ac.sp, bench/frontend_noise.sp) on known circuits."""

import numpy as np
import pytest

from deck_runs import CASES, figures, include, run_control
from kudra import lane

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def run_frontend_ac(folder, gain):
    circuit = f"""{include(folder, CASES / 'frontend_ac/standin.spice')}
vdd vdd 0 1.2
vcm vcm 0 0.6
xterm rxp rxn inp inn vcm 0 vdd 0 rx_term
xctle inp inn outp outn 0 vdd 0 ctle gain={gain}
cpad_p rxp 0 200f
cpad_n rxn 0 200f
vsrc_p src_p 0 dc 0.8 ac 0.5
vsrc_n src_n 0 dc 0.8 ac -0.5
rsrc_p src_p rxp 50
rsrc_n src_n rxn 50
"""
    return run_control(folder, "frontend_ac.sp", circuit)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_ac_file_holds_the_known_front_end(tmp_path, gain):
    code, text = run_frontend_ac(tmp_path, gain)
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["fe_dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=1e-3)
    assert found["fe_gain_1ghz_db"] == pytest.approx(20 * np.log10(gain), abs=1e-3)

    frontend = lane.read_frontend(tmp_path / "frontend_ac.txt")
    freq = frontend.frequency
    assert freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(20e9)
    # 100 ohm across the pads in parallel with the two 200 fF pad capacitors in series
    np.testing.assert_allclose(frontend.zin, 1 / (0.01 + 2j * np.pi * freq * 100e-15), rtol=1e-5)
    np.testing.assert_allclose(frontend.h, gain, atol=1e-6)


def test_ac_file_with_a_dead_ctle_is_refused(tmp_path):
    code, text = run_frontend_ac(tmp_path, 0)
    assert code == 0, text[-2000:]
    with pytest.raises(ValueError, match="zero everywhere"):
        lane.read_frontend(tmp_path / "frontend_ac.txt")


def run_frontend_noise(folder, capacitance, negative=True, source="vsrc_p"):
    # The source drives an RC whose capacitor sets the whole noise, kT/C over all frequencies.
    circuit = f"""{source} src_p 0 dc 0 ac 1
rsrc src_p outp 1k
cout outp 0 {capacitance:g}
{"vout_n outn 0 0" if negative else ""}
.options sparse
"""
    return run_control(folder, "frontend_noise.sp", circuit)


@pytest.mark.parametrize("capacitance", [1e-12, 0.25e-12])
def test_noise_is_the_rms_over_the_sweep(tmp_path, capacitance):
    code, text = run_frontend_noise(tmp_path, capacitance)
    assert code == 0, text[-2000:]

    # a one-pole spectrum integrated from 10 kHz to 20 GHz, the deck's sweep
    corner = 1 / (2 * np.pi * 1e3 * capacitance)
    share = 2 / np.pi * (np.arctan(20e9 / corner) - np.arctan(1e4 / corner))
    expected = np.sqrt(BOLTZMANN * KELVIN / capacitance * share)
    assert figures(text)["noise_rms_mv"] == pytest.approx(expected * 1e3, rel=0.01)


def test_noise_fails_without_its_input_source(tmp_path):
    code, text = run_frontend_noise(tmp_path, 1e-12, source="vother")
    assert "error" in text.lower()
    assert code != 0 or "noise_rms_mv" not in figures(text)


# ngspice takes a node of the noise output that is not in the circuit as ground, so the deck reads
# both nodes first
def test_noise_fails_without_the_negative_output(tmp_path):
    code, text = run_frontend_noise(tmp_path, 1e-12, negative=False)
    assert "error" in text.lower()
    assert code != 0 or "noise_rms_mv" not in figures(text)
