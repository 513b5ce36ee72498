"""Operating point and AC figures of bench/ctle.sp on a stand-in with a known response."""

import numpy as np
import pytest

from deck_runs import CASES, figures, include, run_control, run_deck

VBN = 0.5


def run_ctle(folder, params):
    circuit = f"""{include(folder, CASES / 'ctle/standin.spice')}
vdd vdd 0 1.2
vctle vdd_ctle 0 1.2
vbn vbn 0 {VBN}
vsrc_p inp 0 dc 0.6 ac 0.5
vsrc_n inn 0 dc 0.6 ac -0.5
xdut inp inn outp outn vbn vdd_ctle 0 ctle {params}
"""
    return run_control(folder, "ctle.sp", circuit, kit=True)


def saturation_voltages(folder, tail, drain):
    """vdss of the stand-in's tail and pair devices, each on its own at the stand-in's bias."""
    code, text = run_deck(folder, f"""* saturation voltages of the stand-in's devices
vtail sp 0 {tail}
vbn vbn 0 {VBN}
vdrain drain 0 {drain}
vgate gate 0 1.2
xm3 sp vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xm1 drain gate sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.control
op
let tail_reference = @n.xm3.nsg13_lv_nmos[vdss]
let pair_reference = @n.xm1.nsg13_lv_nmos[vdss]
print tail_reference pair_reference
.endc
.end
""", kit=True)
    assert code == 0, text[-2000:]
    found = figures(text)
    return found["tail_reference"], found["pair_reference"]


@pytest.mark.parametrize("gain, zero, pole1, pole2, supply, offset, tail", [
    (1.5, 500e6, 2e9, 4e9, 2.5e-3, 0.02, 0.3),
    (0.8, 200e6, 1e9, 1.6e9, 1.7e-3, -0.03, 0.25),
])
def test_figures(tmp_path, gain, zero, pole1, pole2, supply, offset, tail):
    params = f"gain={gain} fz={zero:g} fp1={pole1:g} fp2={pole2:g} supply={supply:g} offset={offset} tail={tail}"
    code, text = run_ctle(tmp_path, params)
    assert code == 0, text[-2000:]
    found = figures(text)

    freq = np.logspace(6, np.log10(20e9), 200001)
    s = 1j * freq
    gain_db = 20 * np.log10(np.abs(gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))))
    assert found["dc_gain_db"] == pytest.approx(gain_db[0], abs=0.01)
    assert found["peak_gain_db"] == pytest.approx(gain_db.max(), abs=0.01)
    # 50 points a decade put the peak within one 4.7 % step
    assert found["peak_freq_ghz"] == pytest.approx(freq[gain_db.argmax()] / 1e9, rel=0.03)
    assert found["boost_1ghz_db"] == pytest.approx(np.interp(9.0, np.log10(freq), gain_db) - gain_db[0], abs=0.01)

    # operating point: the outputs' mean, the CTLE's own supply, and the devices' headroom
    outn = 0.85 - offset / 2
    tail_vdsat, pair_vdsat = saturation_voltages(tmp_path, tail, outn)
    assert abs(tail_vdsat - pair_vdsat) > 0.05
    assert found["out_cm_v"] == pytest.approx(0.85, abs=1e-6)
    assert found["supply_ma"] == pytest.approx(supply * 1e3, rel=1e-3)
    assert found["tail_vds_v"] == pytest.approx(tail, abs=1e-6)
    assert found["tail_vdsat_v"] == pytest.approx(tail_vdsat, rel=1e-4)
    assert found["tail_headroom_v"] == pytest.approx(tail - tail_vdsat, abs=1e-5)
    assert found["pair_vds_v"] == pytest.approx(outn - tail, abs=1e-6)
    assert found["pair_vdsat_v"] == pytest.approx(pair_vdsat, rel=1e-4)
    assert found["pair_headroom_v"] == pytest.approx(outn - tail - pair_vdsat, abs=1e-5)


def test_fails_without_a_peak_in_the_band(tmp_path):
    # A zero above both poles gives a gain that only falls, so no frequency crosses the peak.
    code, text = run_ctle(tmp_path, "fz=50g fp1=2g fp2=4g")
    assert "peak_freq_hz" in text and "failed" in text
    assert code != 0 or "peak_freq_ghz" not in figures(text)
