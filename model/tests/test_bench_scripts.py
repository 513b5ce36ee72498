"""Figure readers of the Tcl bench scripts, run in tclsh on texts with known answers."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def tcl(script, folder):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"set root {ROOT}\nsource {ROOT / 'bench/spice_run.tcl'}\nsource {ROOT / 'bench/blocks.tcl'}\n{script}\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


SAMPLER = """offset_mv = 0.3
offset_data_mv = -0.59
offset_edge_mv = 1.92
lsb_data_mv = 3.78
lsb_edge_mv = 3.70
"""


def test_sampler_figures_keep_data_and_edge_apart(tmp_path):
    code, out, err = tcl(f"puts [sampler_figures {{{SAMPLER}}}]", tmp_path)
    assert code == 0, err
    assert out == "offset {-0.59 1.92 -0.59 1.92} lsb {3.78 3.70 3.78 3.70}"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("lsb_edge_mv = 3.70\n", ""),
    lambda text: text.replace("offset_data_mv = -0.59", "offset_data_mv = nan"),
    lambda text: text.replace("lsb_data_mv = 3.78", "lsb_data_mv = -3.78"),
])
def test_sampler_figures_refuse_a_missing_or_bad_figure(tmp_path, edit):
    code, _, err = tcl(f"puts [sampler_figures {{{edit(SAMPLER)}}}]", tmp_path)
    assert code != 0
    assert "sampler" in err or "no figure" in err


def test_figure_takes_the_named_line_only(tmp_path):
    code, out, err = tcl('puts [figure "noise_rms_mv = 4.3e-01\\nnoise_mv = 9" noise_mv]', tmp_path)
    assert code == 0, err
    assert out == "9"


def test_parallel_runs_report_every_failure(tmp_path):
    script = f"""
set jobs [list [list {tmp_path}/a a.log {{sh -c "echo one; exit 0"}}] \\
    [list {tmp_path}/b b.log {{sh -c "echo two; exit 3"}}] \\
    [list {tmp_path}/c c.log {{sh -c "echo three; exit 4"}}]]
if {{[catch {{run_parallel $jobs 2}} message]}} {{ puts $message }} else {{ puts passed }}
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    assert "b.log" in out and "c.log" in out and "a.log" not in out
    assert (tmp_path / "a" / "a.log").read_text().strip() == "one"
    assert (tmp_path / "c" / "c.log").read_text().strip() == "three"


def test_parallel_runs_pass_when_all_pass(tmp_path):
    jobs = " ".join(f'[list {tmp_path}/{name} run.log {{sh -c "sleep 0.2; echo {name}"}}]' for name in "abcd")
    code, out, err = tcl(f"run_parallel [list {jobs}] 3\nputs done", tmp_path)
    assert code == 0, err
    assert out == "done"
    assert all((tmp_path / name / "run.log").read_text().strip() == name for name in "abcd")
