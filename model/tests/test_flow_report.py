"""Figures that flow/run.tcl reads from the reports of a flow run."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"
REPORTS = ["clocks.txt", "timing_slow.sdc", "setup_slow.txt", "hold_slow.txt", "setup_fast.txt",
           "hold_fast.txt", "route_drc.rpt", "timing_slow.log", "synth_stat.txt"]

KNOWN = {
    "core_period_ns": 10.0,
    "word_period_ns": 5.0,
    "derate_percent": 5.0,
    "setup_slack_slow_ns": -0.27,
    "hold_slack_slow_ns": 0.12,
    "setup_slack_fast_ns": 1.38,
    "hold_slack_fast_ns": 0.06,
    "route_violations": 2,
    "antenna_violations": 1,
    "synth_cells": 396,
    "synth_flip_flops": 54,
}


def run_figures(directory):
    return subprocess.run(["tclsh", str(ROOT / "flow" / "run.tcl"), "figures", str(directory)],
                          capture_output=True, text=True, check=False)


def parse(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def copy_known(tmp_path):
    directory = tmp_path / "reports"
    shutil.copytree(CASES / "known", directory)
    return directory


def test_known_reports():
    result = run_figures(CASES / "known")
    assert result.returncode == 0, result.stderr
    assert list(parse(result.stdout)) == list(KNOWN)
    assert parse(result.stdout) == pytest.approx(KNOWN)


def test_worst_slack_in_either_order(tmp_path):
    # setup_slow.txt has its worst group first and setup_fast.txt last
    directory = copy_known(tmp_path)
    for name in ["setup_slow.txt", "setup_fast.txt"]:
        lines = (directory / name).read_text().splitlines()
        rows = lines[2:-1] if lines[-1] == "" else lines[2:]
        (directory / name).write_text("\n".join(lines[:2] + rows[::-1]) + "\n\n")
    result = run_figures(directory)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.27)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.38)


def test_derates_written_apart(tmp_path):
    directory = copy_known(tmp_path)
    (directory / "timing_slow.sdc").write_text(
        "set_timing_derate -early -cell_delay 0.9500\n"
        "set_timing_derate -early -net_delay 0.9700\n"
        "set_timing_derate -late -cell_delay 1.0500\n"
        "set_timing_derate -late -net_delay 1.0600\n")
    result = run_figures(directory)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["derate_percent"] == pytest.approx(3.0)


def test_derate_the_wrong_way(tmp_path):
    directory = copy_known(tmp_path)
    (directory / "timing_slow.sdc").write_text(
        "set_timing_derate -early 1.0500\n"
        "set_timing_derate -late 1.0500\n")
    result = run_figures(directory)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["derate_percent"] == pytest.approx(-5.0)


def test_garbled_case_fails():
    result = run_figures(CASES / "garbled")
    assert result.returncode == 1
    assert "hold_fast.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails(tmp_path, name):
    directory = copy_known(tmp_path)
    (directory / name).unlink()
    result = run_figures(directory)
    assert result.returncode == 1
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, text", [
    ("setup_slow.txt", "Group                                  Slack\n"
                       "--------------------------------------------\n\n"),
    ("hold_slow.txt", ""),
    ("setup_fast.txt", "Group                                  Slack\n"
                       "--------------------------------------------\n"
                       "clk_core   -0.2 (VIOLATED)\n\n"),
    ("setup_slow.txt", "Group                                  Slack\n"
                       "--------------------------------------------\n"
                       "clk_core                                NaN\n"
                       "CLK200                                 1.71\n\n"),
    ("hold_fast.txt", "Group                                  Slack\n"
                      "--------------------------------------------\n"
                      "clk_core                                0.09\n"
                      "CLK200                                  inf\n\n"),
    ("hold_slow.txt", "Group                                  Slack\n"
                      "--------------------------------------------\n"
                      "clk_core                               -Inf\n"
                      "CLK200                                 0.30\n\n"),

    ("clocks.txt", "clock CLK200 period 5.000000\nclock clk_core period 0.000000\n"),
    ("clocks.txt", "clock CLK200 period 5.000000\n"),
    ("clocks.txt", "clock CLK200 period 5.000000\nclock clk_core period 10.000000\nclock clk_core_port\n"),
    ("timing_slow.sdc", "set_timing_derate -early 0.9500\n"),
    ("timing_slow.log", "[INFO ANT-0002] Found 0 net violations.\n"),
    ("timing_slow.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found some pin violations.\n"),
    ("synth_stat.txt", ""),
    ("synth_stat.txt", "=== kudra_logic ===\n\n      396 5.02E+03 cells\n       31  281.232   sg13g2_a21oi_1\n"
                       "      365  many   sg13g2_nor2_1\n\n"),
    ("synth_stat.txt", "=== kudra_logic ===\n\n      396 5.02E+03 cells\n       31  281.232   sg13g2_a21oi_1\n"
                       "      364 3000.0   sg13g2_nor2_1\n\n"),
    ("synth_stat.txt", "=== kudra_logic ===\n\n      396 5.02E+03 cells\n      396 5020.0   sg13g2_nor2_1\n\n"
                       "=== kudra_gearbox ===\n\n       12  581.0 cells\n       12  581.0   sg13g2_dfrbp_1\n\n"),
])
def test_garbled_report_fails(tmp_path, name, text):
    directory = copy_known(tmp_path)
    (directory / name).write_text(text)
    result = run_figures(directory)
    assert result.returncode == 1
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("rows, worst", [
    (["clk_core                                0.50", "path delay                             -0.40",
      "CLK200                                  1.00"], -0.40),
    (["path delay                              4.63", "clk_core                               -0.27",
      "CLK200                                  1.71"], -0.27),
])
def test_group_name_with_a_space(tmp_path, rows, worst):
    # a set_max_delay puts a group called "path delay" in the table
    directory = copy_known(tmp_path)
    (directory / "setup_slow.txt").write_text(
        "Group                                   Slack\n---------------------------------------------\n"
        + "\n".join(rows) + "\n\n")
    result = run_figures(directory)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["setup_slack_slow_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("name", ["setup_slow.txt", "hold_slow.txt", "setup_fast.txt", "hold_fast.txt"])
@pytest.mark.parametrize("group", ["CLK200", "clk_core"])
def test_missing_group_fails(tmp_path, name, group):
    directory = copy_known(tmp_path)
    lines = (directory / name).read_text().splitlines()
    (directory / name).write_text("\n".join(line for line in lines if not line.startswith(group + " ")) + "\n\n")
    result = run_figures(directory)
    assert result.returncode == 1
    assert f"no group {group} in" in result.stderr
    assert name in result.stderr
    assert result.stdout == ""


def test_every_clock_needs_its_group(tmp_path):
    # a clock on the clk_core port brings a group of its own
    directory = copy_known(tmp_path)
    with open(directory / "clocks.txt", "a") as clocks:
        clocks.write("clock clk_core_port period 10.000000\n")
    result = run_figures(directory)
    assert result.returncode == 1
    assert "no group clk_core_port in" in result.stderr


def test_flip_flops_of_every_kind(tmp_path):
    directory = copy_known(tmp_path)
    text = (directory / "synth_stat.txt").read_text()
    text = text.replace("396 5.02E+03 cells", "401 5.09E+03 cells")
    text = text.replace("       96  696.730   sg13g2_nand2_1\n",
                        "       96  696.730   sg13g2_nand2_1\n        3  43.546   sg13g2_dlygate4sd3_1\n"
                        "        2  81.648   sg13g2_dfrbp_2\n")
    (directory / "synth_stat.txt").write_text(text)
    result = run_figures(directory)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["synth_cells"] == 401
    assert values["synth_flip_flops"] == 56
