"""How many ngspice runs a bench starts, from /proc/loadavg texts with known answers."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "loadavg"


def tcl(script, folder):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"source {ROOT / 'bench/spice_run.tcl'}\n"
                    f"proc case {{name}} {{return [read_text {CASES}/$name.txt]}}\n{script}\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


@pytest.mark.parametrize("name, cores, spare", [
    ("four_runnable", 8, 4),
    ("two_runnable", 8, 6),
    ("full", 8, 0),
    ("oversubscribed", 8, 0),
    ("four_runnable", 2, 0),
])
def test_spare_cores(tmp_path, name, cores, spare):
    code, out, err = tcl(f"puts [spare_cores [case {name}] {cores}]", tmp_path)
    assert code == 0, err
    assert out == str(spare)


@pytest.mark.parametrize("samples, running, waiting, cap, count", [
    # the first job runs on a full machine
    (["full"], 0, 5, 8, 1),
    # past that, only spare cores
    (["full"], 1, 5, 8, 0),
    (["four_runnable"], 1, 5, 8, 4),
    # the cap and the queue
    (["four_runnable"], 1, 5, 3, 2),
    (["four_runnable"], 1, 2, 8, 2),
    (["four_runnable"], 3, 5, 3, 0),
    (["four_runnable"], 0, 0, 8, 0),
    # a core must be spare in both samples, in either order
    (["two_runnable", "four_runnable"], 1, 9, 8, 4),
    (["four_runnable", "two_runnable"], 1, 9, 8, 4),
    (["two_runnable", "full"], 1, 9, 8, 0),
    (["full", "two_runnable"], 1, 9, 8, 0),
])
def test_jobs_to_start(tmp_path, samples, running, waiting, cap, count):
    texts = " ".join(f"[case {name}]" for name in samples)
    code, out, err = tcl(f"puts [jobs_to_start [list {texts}] 8 {running} {waiting} {cap}]", tmp_path)
    assert code == 0, err
    assert out == str(count)


@pytest.mark.parametrize("samples, running, waiting, cap, least, count", [
    # a bench that keeps three going starts up to three on a full machine
    (["full"], 0, 5, 8, 3, 3),
    (["full"], 1, 5, 8, 3, 2),
    (["full"], 3, 5, 8, 3, 0),
    # never past its cap or its queue
    (["full"], 0, 5, 2, 3, 2),
    (["full"], 0, 2, 8, 3, 2),
    (["full"], 2, 0, 8, 3, 0),
    # spare cores still count past the least
    (["four_runnable"], 1, 9, 8, 3, 4),
    (["two_runnable"], 0, 9, 8, 3, 6),
])
def test_jobs_to_start_least(tmp_path, samples, running, waiting, cap, least, count):
    texts = " ".join(f"[case {name}]" for name in samples)
    code, out, err = tcl(f"puts [jobs_to_start [list {texts}] 8 {running} {waiting} {cap} {least}]",
                         tmp_path)
    assert code == 0, err
    assert out == str(count)


@pytest.mark.parametrize("least", ["0", "-1", "two", "{}"])
def test_jobs_to_start_bad_least_fails(tmp_path, least):
    code, out, err = tcl(f"puts [jobs_to_start [list [case full]] 8 0 5 8 {least}]", tmp_path)
    assert code != 0
    assert "least" in err


@pytest.mark.parametrize("script", [
    "jobs_to_start [list [case garbled]] 8 0 5 8",
    "jobs_to_start [list [case none_runnable]] 8 0 5 8",
    "jobs_to_start [list [case four_runnable] [case garbled]] 8 1 5 8",
    "jobs_to_start [list {}] 8 1 5 8",
    "jobs_to_start {} 8 1 5 8",
    "spare_cores {nan nan nan 5/1234 56789} 8",
])
def test_garbled_or_missing_text_fails(tmp_path, script):
    code, out, err = tcl(f"puts [{script}]", tmp_path)
    assert code != 0
    assert "loadavg" in err


def overlaps(folder):
    spans = []
    for name in "abc":
        start, end = (folder / name / "span").read_text().split()
        spans.append((int(start), int(end)))
    spans.sort()
    return sum(later[0] < earlier[1] for earlier, later in zip(spans, spans[1:]))


JOBS = """
set spice_poll_ms 100
set jobs {}
foreach name {a b c} {
    lappend jobs [list [file join FOLDER $name] run.log {sh -c "a=$(date +%s%N); sleep 0.4; echo $a $(date +%s%N) > span"}]
}
"""


def test_full_machine_runs_one_job_at_a_time(tmp_path):
    script = JOBS.replace("FOLDER", str(tmp_path)) + """
proc loadavg_sample {} {return [case full]}
puts [run_parallel_status $jobs 8]
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    assert out.count(" ok") == 3
    assert overlaps(tmp_path) == 0


def test_spare_cores_run_jobs_side_by_side(tmp_path):
    script = JOBS.replace("FOLDER", str(tmp_path)) + """
proc loadavg_sample {} {return [case two_runnable]}
puts [run_parallel_status $jobs 8]
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    assert out.count(" ok") == 3
    assert overlaps(tmp_path) == 2


def test_bad_job_limit_fails(tmp_path):
    code, _, err = tcl("set env(KUDRA_SPICE_JOBS) two\nputs [parallel_limit]", tmp_path)
    assert code != 0
    assert "KUDRA_SPICE_JOBS" in err


def test_machine_cores_ignore_a_bench_share(tmp_path):
    # signoff runs a bench with OMP_NUM_THREADS set to its own share, which nproc would follow
    path = tmp_path / "script.tcl"
    path.write_text(f"source {ROOT / 'bench/spare_cores.tcl'}\nputs [machine_cores]\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stderr
    assert int(done.stdout) == os.sysconf("SC_NPROCESSORS_ONLN")
