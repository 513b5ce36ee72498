import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_CASES = ROOT / "tests" / "cases" / "model"


def test_synthetic_model_inputs_match_their_generator(tmp_path):
    done = subprocess.run([sys.executable, str(MODEL_CASES / "synthetic.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    for name in ("frontend_synthetic.txt", "frontend_high_start.txt", "frontend_no_h_im.txt", "frontend_flat.txt",
                 "pi_synthetic.txt"):
        assert (tmp_path / name).read_bytes() == (MODEL_CASES / name).read_bytes(), name
