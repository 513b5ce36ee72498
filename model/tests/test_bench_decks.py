"""Bench searches run on a stand-in sampler whose apertures are known."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def run_deck(tmp_path, bench, instance_params=""):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    body = (ROOT / "bench" / bench).read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^(xdut .* sampler_pair)$", rf"\1 {instance_params}", body)
    deck = tmp_path / "run.sp"
    deck.write_text("* stand-in run\n" + HEADER + f'.include "{ROOT}/tests/cases/sampler/standin.spice"\n' + body)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("data_ps, edge_ps", [(40, 80), (80, 40)])
def test_aperture_finds_each_sampler_delay(tmp_path, data_ps, edge_ps):
    code, text = run_deck(tmp_path, "sampler_aperture.sp", f"data_delay={data_ps}p edge_delay={edge_ps}p")
    assert code == 0, text[-2000:]
    found = figures(text)
    assert found["aperture_ps"] == pytest.approx(data_ps, abs=3)
    assert found["aperture_edge_ps"] == pytest.approx(edge_ps, abs=3)
    assert found["clk_to_q_ps"] == pytest.approx(data_ps, abs=6)


def test_aperture_fails_on_a_dead_sampler(tmp_path):
    code, text = run_deck(tmp_path, "sampler_aperture.sp", "stuck=1")
    assert code != 0 or "aperture_ps" not in figures(text)
