"""Wall and CPU seconds that bench/run_times.tcl reads from sign-off run folders."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "run_times" / "kudra"

# run folder, the file written last and its seconds after the log was made
WALLS = {
    "spec/rx_term/tt_1v20_27c": ("run.log", 3),
    "spec/rx_term/tt_1v20_27c_sample_1": ("run.log", 11),
    "spec/lane/ss_1v14_105c": ("blocks/pi/run.log", 1659),
    "spec/retimer/tt_1v20_27c": ("run.log", 257),
    "faults/coupling_cap_small/run/spec/rx_term/ff_1v26_m5c": ("run.log", 4),
}


def born(path):
    return int(subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True).stdout)


def make_case(tmp_path, walls=WALLS):
    folder = tmp_path / "kudra"
    shutil.copytree(CASE, folder)
    for run, (last, seconds) in walls.items():
        run_folder = folder / run
        log = run_folder / ("command.log" if (run_folder / "command.log").exists() else "run.log")
        start = born(log)
        assert start > 0, "the file system gives no birth times"
        # the deck and command line are written while the run waits in the queue
        for path in run_folder.rglob("*"):
            if path.is_file():
                os.utime(path, (start - 50, start - 50))
        os.utime(log, (start, start))
        os.utime(run_folder / last, (start + seconds, start + seconds))
    return folder


def collect(*folders):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    done = subprocess.run(["tclsh", str(ROOT / "bench" / "run_times.tcl"), *map(str, folders)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def rows(output, header):
    lines = output.splitlines()
    start = lines.index(header) + 2
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(tuple(cell.strip() for cell in line.strip("|").split("|")))
    return table


def figures(output):
    return dict(line.split(" = ", 1) for line in output.splitlines() if " = " in line and not line.startswith("|"))


RUNS = "| Configuration | Part | Bench | Run | Wall (s) | CPU (s) |"
BENCHES = "| Configuration | Part | Bench | Runs | Longest wall (s) | CPU (s) |"


def test_known_runs(tmp_path):
    code, out, err = collect(make_case(tmp_path))
    assert code == 0, err
    assert sorted(rows(out, RUNS)) == sorted([
        ("kudra", "", "rx_term", "tt_1v20_27c", "3", "3.0"),
        ("kudra", "", "rx_term", "tt_1v20_27c_sample_1", "11", "10.5"),
        ("kudra", "", "lane", "ss_1v14_105c", "1659", "2480.0"),
        ("kudra", "", "retimer", "tt_1v20_27c", "257", "151.2"),
        ("kudra", "faults/coupling_cap_small/run", "rx_term", "ff_1v26_m5c", "4", "3.1"),
    ])
    assert sorted(rows(out, BENCHES)) == sorted([
        ("kudra", "", "lane", "1", "1659", "2480.0"),
        ("kudra", "", "retimer", "1", "257", "151.2"),
        ("kudra", "", "rx_term", "2", "11", "13.5"),
        ("kudra", "faults/coupling_cap_small/run", "rx_term", "1", "4", "3.1"),
    ])
    result = figures(out)
    assert result["runs"] == "5"
    assert result["cpu_seconds_total"] == "2647.8"
    assert result["longest_wall_seconds"] == "1659 (kudra/lane/ss_1v14_105c)"


@pytest.mark.parametrize("lane, retimer, longest", [
    (1659, 257, "1659 (kudra/lane/ss_1v14_105c)"),
    (257, 1659, "1659 (kudra/retimer/tt_1v20_27c)"),
])
def test_longest_run_in_either_order(tmp_path, lane, retimer, longest):
    walls = dict(WALLS)
    walls["spec/lane/ss_1v14_105c"] = ("blocks/pi/run.log", lane)
    walls["spec/retimer/tt_1v20_27c"] = ("run.log", retimer)
    code, out, err = collect(make_case(tmp_path, walls))
    assert code == 0, err
    assert figures(out)["longest_wall_seconds"] == longest


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_bench_longest_and_sum_in_either_order(tmp_path, first, second):
    walls = dict(WALLS)
    walls["spec/rx_term/tt_1v20_27c"] = ("run.log", first)
    walls["spec/rx_term/tt_1v20_27c_sample_1"] = ("run.log", second)
    code, out, err = collect(make_case(tmp_path, walls))
    assert code == 0, err
    assert ("kudra", "", "rx_term", "2", "11", "13.5") in rows(out, BENCHES)


def test_two_configurations_add_up(tmp_path):
    first = make_case(tmp_path / "a")
    second = make_case(tmp_path / "b")
    code, out, err = collect(first, second)
    assert code == 0, err
    assert figures(out)["runs"] == "10"
    assert figures(out)["cpu_seconds_total"] == "5295.6"


LOG = "spec/rx_term/tt_1v20_27c/run.log"
CPU_FILE = "spec/rx_term/tt_1v20_27c/cpu_seconds.txt"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cpu_seconds = 2.97\n", ""), "no cpu_seconds line"),
    (lambda text: text.replace("cpu_seconds = 2.97", "Total elapsed time (seconds) = 3.105"), "elapsed"),
    (lambda text: text.replace("cpu_seconds = 2.97", "cpu_seconds = nan"), "CPU seconds 'nan'"),
    (lambda text: text.replace("cpu_seconds = 2.97", "cpu_seconds = -2.97"), "CPU seconds '-2.97'"),
    (lambda text: text.replace("cpu_seconds = 2.97", "cpu_seconds = 2,97"), "CPU seconds '2,97'"),
    (lambda text: text + "cpu_seconds = 2.97\n", "2 CPU lines"),
])
def test_missing_or_garbled_cpu_line_fails(tmp_path, edit, message):
    folder = make_case(tmp_path)
    record = folder / CPU_FILE
    record.write_text(edit(record.read_text()))
    code, out, err = collect(folder)
    assert code != 0
    assert message in err


def test_deck_cpu_line_in_its_log_alone_fails(tmp_path):
    # a deck's own line must be in cpu_seconds.txt, where ngspice's buffered output can't split it
    folder = make_case(tmp_path)
    (folder / CPU_FILE).unlink()
    log = folder / "spec/rx_term/tt_1v20_27c/run.log"
    log.write_text(log.read_text() + "cpu_seconds = 2.97\n")
    code, out, err = collect(folder)
    assert code != 0
    assert "cpu_seconds.txt is missing" in err


def test_missing_log_fails(tmp_path):
    folder = make_case(tmp_path)
    (folder / LOG).unlink()
    code, _, err = collect(folder)
    assert code != 0
    assert "not one" in err


def test_two_logs_fail(tmp_path):
    folder = make_case(tmp_path)
    shutil.copy(folder / LOG, folder / "spec/rx_term/tt_1v20_27c/command.log")
    code, _, err = collect(folder)
    assert code != 0
    assert "not one" in err


def test_bench_without_runs_fails(tmp_path):
    folder = make_case(tmp_path)
    (folder / "spec/demux").mkdir()
    code, _, err = collect(folder)
    assert code != 0
    assert "no run folder" in err


def test_folder_without_spec_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    code, _, err = collect(tmp_path / "empty")
    assert code != 0
    assert "no spec folder" in err
