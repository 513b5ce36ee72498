"""Coupling, CAL rejection and input match figures of bench/rx_term.sp on a passive stand-in."""

import numpy as np
import pytest

from deck_runs import CASES, figures, include, run_control

MATCHED_AT_1GHZ = {"rterm": 40, "lseries": 20 / (2 * np.pi * 1e9),
                   "cpads": (0.01 / (2 * np.pi * 1e9) - 200e-15) / 2}


def run_rx_term(folder, params):
    """The deck's sweep on two stand-in terminations, in service (a) and calibrating (b)."""
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    halves = []
    for half, cal in (("a", 0), ("b", 1.2)):
        halves.append(f"""xdut_{half} rxp_{half} rxn_{half} inp_{half} inn_{half} vcm cal_{half} vdd 0 rx_term {values}
vcal_{half} cal_{half} 0 {cal}
vsrc_p{half} src_p{half} 0 dc 0.6 ac 0.5
vsrc_n{half} src_n{half} 0 dc 0.6 ac -0.5
rsrc_p{half} src_p{half} rxp_{half} 50
rsrc_n{half} src_n{half} rxn_{half} 50
cpad_p{half} rxp_{half} 0 200f
cpad_n{half} rxn_{half} 0 200f""")
    circuit = f"""{include(folder, CASES / 'rx_term/standin.spice')}
vdd vdd 0 1.2
vcm vcm 0 0.6
""" + "\n".join(halves)
    return run_control(folder, "rx_term.sp", circuit)


def rx_term_half(freq, cal, rterm=50, lseries=0.0, cpads=0.0, ccouple=2e-12, rbias=70e3, ron=5, cswitch=1.0):
    """Pad and gate voltage and differential input impedance of one half of the circuit."""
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
            "coupling_loss_db": -20 * np.log10(np.interp(8.0, np.log10(freq), np.abs(gate / pad))),
            "cal_rejection_db": rejection[band].min(),
            "rejection_freq": freq[band][rejection[band].argmin()],
            "zin_1ghz_ohm": abs(rx_term_half(np.array([1e9]), False, **params)[2][0]),
            "return_loss_min_db": loss[loss_band].min(),
            "return_loss_freq": freq[loss_band][loss[loss_band].argmin()]}


# The second stand-in is matched at 1 GHz by a series inductor and a capacitor across the pads,
# and its CAL switch works through 20 pF, so its worst return loss and its worst rejection both
# lie low in the band, where the first one has them at 1 GHz.
@pytest.mark.parametrize("params, worst_at", [
    ({}, 1e9),
    (dict(MATCHED_AT_1GHZ, rbias=35e3, ron=2, cswitch=20e-12), 1e6),
])
def test_figures(tmp_path, params, worst_at):
    code, text = run_rx_term(tmp_path, params)
    assert code == 0, text[-2000:]
    found = figures(text)
    expected = rx_term_expected(**params)
    assert expected["rejection_freq"] == pytest.approx(worst_at, rel=0.01)
    assert (expected["return_loss_freq"] < 1e8) == (worst_at < 1e8)
    assert found["tau_ns"] == pytest.approx(expected["tau_ns"], rel=0.01)
    assert found["tau_ns"] == pytest.approx(params.get("rbias", 70e3) * 2e-12 * 1e9, rel=0.01)
    assert found["coupling_loss_db"] == pytest.approx(expected["coupling_loss_db"], abs=0.01)
    assert found["cal_rejection_db"] == pytest.approx(expected["cal_rejection_db"], abs=0.05)
    assert found["zin_1ghz_ohm"] == pytest.approx(expected["zin_1ghz_ohm"], rel=0.002)
    assert found["return_loss_min_db"] == pytest.approx(expected["return_loss_min_db"], abs=0.05)


def test_fails_when_the_corner_is_below_the_sweep(tmp_path):
    code, text = run_rx_term(tmp_path, {"ccouple": 2e-9})
    assert "corner_hz" in text and "failed" in text
    assert code != 0 or "tau_ns" not in figures(text)
