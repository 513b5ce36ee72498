"""Parallel fingers of an extracted netlist merged into one device with m."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "merge_parallel.tcl"
CASES = ROOT / "tests" / "cases" / "merge"


def merge(source, target):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    return subprocess.run(["tclsh", str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: float(value) for key, value in values.items()})
    return found


def test_fingers_become_one_device_with_their_mean_areas(tmp_path):
    target = tmp_path / "merged.spice"
    done = merge(CASES / "fingers.spice", target)
    assert done.returncode == 0, done.stderr
    merged = devices(target)
    assert sorted(merged) == ["X0", "X3", "X4"]

    # X1 is drawn from n1 to A, so its drain values count on the A side
    nets, values = merged["X0"]
    assert nets == ["A", "G", "n1", "VSS"]
    assert values["m"] == 3
    assert values["ad"] == pytest.approx((10 + 20 + 30) / 3 * 1e-15)
    assert values["as"] == pytest.approx((40 + 60 + 80) / 3 * 1e-15)
    assert values["pd"] == pytest.approx((1 + 2 + 3) / 3 * 1e-6)
    assert values["ps"] == pytest.approx((4 + 6 + 8) / 3 * 1e-6)
    assert values["w"] == pytest.approx(0.15e-6)


def test_series_and_wider_devices_stay_apart(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge(CASES / "fingers.spice", target).returncode == 0
    merged = devices(target)
    assert merged["X3"][1]["m"] == 1
    assert merged["X4"][1]["m"] == 1
    assert merged["X4"][1]["w"] == pytest.approx(0.3e-6)
    assert re.search(r"^Cw0 A n1 1\.5e-15$", target.read_text(), re.M)


def test_either_orientation_gives_the_same_device(tmp_path):
    # the same two fingers, listed in both orders
    forward = "X0 A G n1 VSS sg13_lv_nmos ad=10f pd=1u as=70f ps=7u w=1u l=1u\n"
    backward = "X1 n1 G A VSS sg13_lv_nmos ad=50f pd=5u as=30f ps=3u w=1u l=1u\n"
    results = []
    for order, lines in enumerate([forward + backward, backward + forward]):
        source = tmp_path / f"order{order}.spice"
        source.write_text(f".subckt cell A G VSS\n{lines}.ends\n")
        target = tmp_path / f"merged{order}.spice"
        assert merge(source, target).returncode == 0
        (nets, values), = devices(target).values()
        results.append((nets, values["ad"], values["as"], values["m"]))
    assert results[0] == results[1]
    assert results[0][0] == ["A", "G", "n1", "VSS"]
    assert results[0][1] == pytest.approx(20e-15)
    assert results[0][2] == pytest.approx(60e-15)


@pytest.mark.parametrize("case", ["garbled_parameter.spice", "resistor.spice", "no_ends.spice",
                                  "missing.spice"])
def test_a_netlist_it_cannot_read_fails(tmp_path, case):
    done = merge(CASES / case, tmp_path / "merged.spice")
    assert done.returncode != 0
    assert "merge_parallel" in done.stderr
