import subprocess
import sys
from pathlib import Path

import pytest

from kudra import lane, plots, stateye, table

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"


def test_model_modules_load_without_the_plots():
    code = ("import sys\n"
            "from kudra import channel, stateye, lane, eyescan\n"
            "print(sorted(name for name in sys.modules if name.startswith('kudra')))\n")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60,
                          env={"PYTHONPATH": str(ROOT / "model")})
    assert done.returncode == 0, done.stderr
    assert "kudra.plots" not in done.stdout
    assert "kudra.eyescan" in done.stdout


@pytest.fixture(scope="module")
def synthetic_table(tmp_path_factory):
    model = lane.LaneModel(lane.read_frontend(CASES / "frontend_synthetic.txt"),
                           lane.read_pi_delays(CASES / "pi_synthetic.txt"), 20e-12, edge_aperture=22e-12)
    path = tmp_path_factory.mktemp("table") / "table.txt"
    table.write_table(path, model, "synthetic", dict(zip(table.SAMPLERS, (3.0, 3.1, 3.2, 3.3))),
                      dict(zip(table.SAMPLERS, (5.0, -4.0, 2.0, 0.5))), 0.05, 0.6)
    return path


def model_arguments(table_path):
    return ["--frontend", str(CASES / "frontend_synthetic.txt"), "--pi", str(CASES / "pi_synthetic.txt"),
            "--aperture-ps", "20", "--aperture-edge-ps", "22", "--table", str(table_path),
            "--trims", "-2", "1", "1", "0", "--spread-codes", "-1.5", "1.5"]


def test_stat_eye_prints_the_model_figures_and_draws_both_plots(synthetic_table, tmp_path, capsys):
    assert stateye.main(model_arguments(synthetic_table)) == 0
    alone = capsys.readouterr().out
    eye, bathtub = tmp_path / "eye.png", tmp_path / "bathtub.png"
    arguments = ["stat-eye", *model_arguments(synthetic_table), "--plot-eye", str(eye), "--plot-bathtub",
                 str(bathtub), "--title", "synthetic"]
    assert plots.main(arguments) == 0
    assert capsys.readouterr().out == alone
    assert eye.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert bathtub.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_stat_eye_needs_both_plots(synthetic_table, tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["stat-eye", *model_arguments(synthetic_table), "--plot-eye", str(tmp_path / "eye.png")])


def test_stat_eye_fails_on_a_missing_table(tmp_path, capsys):
    arguments = ["stat-eye", *model_arguments(tmp_path / "no_table.txt"), "--plot-eye", str(tmp_path / "eye.png"),
                 "--plot-bathtub", str(tmp_path / "bathtub.png")]
    assert plots.main(arguments) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()


def test_eye_scan_fails_on_a_missing_log(tmp_path, capsys):
    arguments = ["eye-scan", str(tmp_path / "missing.log"), str(ROOT / "tests/cases/logic/table_tt_1v20_27c.txt"),
                 "--out", str(tmp_path / "scan.png")]
    assert plots.main(arguments) == 1
    assert "error" in capsys.readouterr().err


def test_channel_loss_draws_the_plot(tmp_path):
    out = tmp_path / "loss.png"
    assert plots.main(["channel-loss", "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
