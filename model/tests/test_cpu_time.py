"""CPU seconds that bench/cpu_time.tcl reads from /proc, and the line a deck prints with it."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

# pid (comm) state ppid ... utime stime cutime cstime ..., with a name that holds ") "
STAT = "4321 (ng) spice) R 4300 4321 8249 0 -1 4194304 108 0 0 0 1250 310 4020 75 20 0 1 0 258304 3366912 425"


def tcl(script, folder):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"source {ROOT / 'bench/spice_run.tcl'}\n{script}\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


def test_stat_fields_after_a_name_with_brackets(tmp_path):
    code, out, err = tcl(f"puts [lrange [stat_fields {{{STAT}}}] 0 1]\nputs [lrange [stat_fields {{{STAT}}}] 11 14]",
                         tmp_path)
    assert code == 0, err
    assert out.splitlines() == ["R 4300", "1250 310 4020 75"]


@pytest.mark.parametrize("text", [
    "",
    "4321 ng R 4300",
    STAT.replace(" 1250 ", " 12x0 "),
    STAT.rsplit(" 20 0 1", 1)[0].rsplit(" ", 2)[0],
])
def test_garbled_stat_fails(tmp_path, text):
    code, _, err = tcl(f"puts [stat_fields {{{text}}}]", tmp_path)
    assert code != 0
    assert "process status" in err


def test_own_and_children_seconds(tmp_path):
    # a child that burns CPU for a moment, waited for by exec
    script = """
set before [bench_cpu_seconds]
exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}
puts [expr {[bench_cpu_seconds] - $before > 0.05}]
puts [cpu_seconds_line]
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    first, line = out.splitlines()
    assert first == "1"
    assert line.startswith("cpu_seconds = ")


def test_composed_deck_prints_its_ngspice_seconds(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = tmp_path / "bench.sp"
    deck.write_text("* rc\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 sin(0 1 1g)\n.control\nset num_threads=1\n"
                    "tran 1p 100n\nshell tclsh $ROOT/bench/cpu_time.tcl\n.endc\n.end\n")
    (tmp_path / "empty.spice").write_text("")
    script = f"""
cd {tmp_path}
compose_deck run.sp "rc" empty.spice empty.spice [list bench.sp] {{}}
set text [run_ngspice run.sp run.log]
puts [regexp -line {{^cpu_seconds}} $text]
puts [regexp {{^cpu_seconds = [0-9.]+\n$}} [read_text cpu_seconds.txt]]
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    # the line stays out of ngspice's own output and lands in its own file
    assert out.splitlines() == ["0", "1"]


def test_bench_that_stops_still_prints_its_cpu_line(tmp_path):
    script = """
with_cpu_line {
    puts "figure = 1"
    error "a block failed"
}
puts "never here"
"""
    code, out, err = tcl(script, tmp_path)
    assert code != 0
    assert "a block failed" in err
    lines = out.splitlines()
    assert lines[0] == "figure = 1"
    assert lines[1].startswith("cpu_seconds = ")
    assert "never here" not in out


def test_bench_that_ends_well_prints_no_extra_line(tmp_path):
    code, out, err = tcl("with_cpu_line {\n    set value 3\n    puts \"value = $value\"\n}\nputs $value", tmp_path)
    assert code == 0, err
    assert out.splitlines() == ["value = 3", "3"]
