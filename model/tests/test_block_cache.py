"""Block results shared between benches, and the pi sweep split into chunks, run in tclsh."""

import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/block_cache"
VDD = 1.2

# An entry whose one job writes a known figure and counts its runs in the given file
ENTRY = r"""
proc test_entry {folder netlist counter {command {}}} {
    file mkdir $folder
    set deck [file join $folder block.sp]
    set handle [open $deck w]
    puts -nonewline $handle [string map [list HEADER $::header NETLIST $netlist] [read_text $::case_deck]]
    close $handle
    if {$command eq ""} {
        set command [list sh -c "echo 'value = 3' > out.txt; echo ran >> $counter"]
    }
    return [dict create name block folder $folder decks [list $deck] sources {} \
        jobs [list [list $folder block.log $command]] finish [list need_file [file join $folder out.txt]]]
}
"""


def tcl_script(script, folder, header):
    path = folder / f"script{time.monotonic_ns()}.tcl"
    path.write_text(f"set root {ROOT}\nsource {ROOT / 'bench/spice_run.tcl'}\nsource {ROOT / 'bench/blocks.tcl'}\n"
                    f"set header {header}\nset case_deck {CASES / 'deck.sp'}\n{ENTRY}\n{script}\n")
    return path


def environment(cache, **variables):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["KUDRA_BLOCK_CACHE"] = str(cache)
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in variables.items()})
    return env


def tcl(script, folder, cache, **variables):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    header = folder / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    path = tcl_script(script, folder, header)
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60,
                          env=environment(cache, **variables))
    return done.returncode, done.stdout.strip(), done.stderr


def key(tmp_path, netlist, **variables):
    script = (f"set entry [test_entry {tmp_path / 'keyed'} {netlist} {tmp_path / 'unused'}]\n"
              f"puts [block_key block [dict get $entry decks] {netlist} {{}}]")
    code, out, err = tcl(script, tmp_path, tmp_path / "cache", **variables)
    assert code == 0, err
    assert len(out) == 64
    return out


def obtain(folder, counter, netlist=CASES / "cells.spice"):
    return f"obtain_blocks [list [test_entry {folder} {netlist} {counter}]] {netlist} 2\nputs done"


def test_miss_then_hit(tmp_path):
    counter = tmp_path / "count"
    code, out, err = tcl(obtain(tmp_path / "first", counter), tmp_path, tmp_path / "cache")
    assert code == 0, err
    code, out, err = tcl(obtain(tmp_path / "second", counter), tmp_path, tmp_path / "cache")
    assert code == 0, err
    assert counter.read_text().split() == ["ran"]
    for bench in ("first", "second"):
        assert (tmp_path / bench / "out.txt").read_text().strip() == "value = 3"
    assert (tmp_path / "second" / "block.log").exists()
    assert not (tmp_path / "second" / "complete").exists()


def test_no_cache_outside_a_run(tmp_path):
    counter = tmp_path / "count"
    for bench in ("first", "second"):
        script = f"set ::env(KUDRA_BLOCK_CACHE) {{}}\n{obtain(tmp_path / bench, counter)}"
        code, _, err = tcl(script, tmp_path, tmp_path / "cache", dir=tmp_path / "nowhere")
        assert code == 0, err
    assert counter.read_text().split() == ["ran", "ran"]


def test_run_folder_is_above_spec(tmp_path):
    folder = tmp_path / "build/signoff/kudra/spec/model/tt_1v20_27c"
    code, out, err = tcl("set ::env(KUDRA_BLOCK_CACHE) {}\nputs [cache_folder]", tmp_path, tmp_path, dir=folder)
    assert code == 0, err
    assert out == str(tmp_path / "build/signoff/kudra/block_cache")


def test_key_follows_what_is_simulated(tmp_path):
    base = key(tmp_path, CASES / "cells.spice")
    assert key(tmp_path, CASES / "cells.spice") == base
    assert key(tmp_path, CASES / "cells_other_bench.spice") == base
    assert key(tmp_path, CASES / "cells_fault.spice") != base
    assert key(tmp_path, CASES / "cells_continued.spice") != base
    assert key(tmp_path, CASES / "cells.spice", temp=27) != key(tmp_path, CASES / "cells.spice", temp=-5)
    assert key(tmp_path, CASES / "cells.spice", seed=1) != key(tmp_path, CASES / "cells.spice", seed=2)
    assert key(tmp_path, CASES / "cells.spice", dir=tmp_path / "a") == key(tmp_path, CASES / "cells.spice",
                                                                            dir=tmp_path / "b")


def test_netlist_change_gets_its_own_entry(tmp_path):
    counter = tmp_path / "count"
    for bench, netlist in (("first", "cells.spice"), ("second", "cells_fault.spice")):
        code, _, err = tcl(obtain(tmp_path / bench, counter, CASES / netlist), tmp_path, tmp_path / "cache")
        assert code == 0, err
    assert counter.read_text().split() == ["ran", "ran"]


def test_failed_producer_fails_its_waiter(tmp_path):
    cache = tmp_path / "cache"
    counter = tmp_path / "count"
    slow_failure = "{sh -c \"sleep 2; echo 'error: no convergence'; exit 1\"}"
    producer = tcl_script(f"obtain_blocks [list [test_entry {tmp_path / 'first'} {CASES / 'cells.spice'} {counter} "
                          f"{slow_failure}]] {CASES / 'cells.spice'} 2", tmp_path, tmp_path / "header.spice")
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    started = subprocess.Popen(["tclsh", str(producer)], env=environment(cache), stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    try:
        for _ in range(100):
            if list(cache.glob("block-*.lock/owner")):
                break
            time.sleep(0.05)
        else:
            pytest.fail("the producer took no lock")
        code, _, err = tcl(obtain(tmp_path / "second", counter), tmp_path, cache)
    finally:
        _, producer_err = started.communicate(timeout=60)
    assert started.returncode != 0
    assert "block block failed" in producer_err
    assert code != 0, err + str(list(cache.iterdir()))
    assert "failed in another bench" in err
    assert not counter.exists()

    # a later bench of the same run is refused as well, without running the block
    code, _, err = tcl(obtain(tmp_path / "third", counter), tmp_path, cache)
    assert code != 0 and "failed in another bench" in err
    assert not counter.exists()


def test_producer_that_died_fails_its_waiter(tmp_path):
    cache = tmp_path / "cache"
    entry_key = key(tmp_path, CASES / "cells.spice")
    dead = subprocess.Popen(["true"])
    dead.wait()
    lock = cache / f"block-{entry_key}.lock"
    lock.mkdir(parents=True)
    (lock / "owner").write_text(f"{dead.pid} /somewhere/model/tt\n")
    code, _, err = tcl(obtain(tmp_path / "second", tmp_path / "count"), tmp_path, cache)
    assert code != 0
    assert "ended without a result" in err
    assert not (tmp_path / "count").exists()


def test_half_written_entry_is_not_read(tmp_path):
    cache = tmp_path / "cache"
    entry_key = key(tmp_path, CASES / "cells.spice")
    for name in (f"block-{entry_key}", f"block-{entry_key}.part"):
        (cache / name).mkdir(parents=True)
        (cache / name / "out.txt").write_text("value = 999\n")
    code, _, err = tcl(obtain(tmp_path / "bench", tmp_path / "count"), tmp_path, cache)
    assert code == 0, err
    assert (tmp_path / "count").read_text().split() == ["ran"]
    assert (tmp_path / "bench" / "out.txt").read_text().strip() == "value = 3"
    assert (cache / f"block-{entry_key}" / "complete").read_text().strip() == entry_key
    assert not (cache / f"block-{entry_key}.part").exists()


def test_complete_marker_with_another_key_is_not_read(tmp_path):
    cache = tmp_path / "cache"
    entry_key = key(tmp_path, CASES / "cells.spice")
    planted = cache / f"block-{entry_key}"
    planted.mkdir(parents=True)
    (planted / "out.txt").write_text("value = 999\n")
    (planted / "complete").write_text("0" * 64 + "\n")
    code, _, err = tcl(obtain(tmp_path / "bench", tmp_path / "count"), tmp_path, cache)
    assert code == 0, err
    assert (tmp_path / "bench" / "out.txt").read_text().strip() == "value = 3"


# Chunks of the pi sweep: a clock rising every ns at 0.3 ns, each chunk on its own time with
# its own small error, and a logic clock with 500 ps pulses

def clock(time_ns, phase_ns):
    fraction = (time_ns - phase_ns) % 1.0
    ramp = 0.05
    return np.where(fraction < ramp, VDD * fraction / ramp,
                    np.where(fraction < 0.5, VDD, np.where(fraction < 0.5 + ramp, VDD * (1 - (fraction - 0.5) / ramp), 0.0)))


# chunk, first, last, shift_ns, own_ns, stop_ns; steps of 4 ns after 15 ns of settling
PLAN = [(0, 0, 3, 0.0, 15, 31.0), (1, 4, 6, 12.0, 19.0, 35.0), (2, 7, 10, 24.0, 19.0, 39.0)]
CURRENTS = (-1e-3, -2e-3, -3e-3)


def write_chunks(folder, plan=PLAN, errors_ps=(0.0, 1.0, -1.0)):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "pi_chunks.txt", "w") as handle:
        handle.write("chunk first last shift_ns own_ns stop_ns\n")
        for row in plan:
            handle.write(" ".join(str(value) for value in row) + "\n")
    for (chunk, _, _, shift, _, stop), current, error in zip(plan, CURRENTS, errors_ps):
        path = folder / f"chunk{chunk}"
        path.mkdir(exist_ok=True)
        (path / "pi_bench.log").write_text(f"i_clocks = {current:.8e}\nngspice-45 done\n")
        local = np.linspace(0.0, stop, int(stop / 0.007) + 1)
        original = local + shift + error / 1000.0
        with open(path / "pi_waves.txt", "w") as handle:
            handle.write(" time             v(dsck)          v(dlck)\n")
            for t, data, logic in zip(local, clock(original, 0.3), clock(original, 0.8)):
                handle.write(f" {t * 1e-9:.9e}  {data:.9e}  {logic:.9e}\n")


def merge(tmp_path, folder):
    return tcl(f"puts [merge_chunks {folder} {VDD} {folder / 'pi_waves.txt'}]", tmp_path, tmp_path / "cache")


def read_merged(path):
    rows = np.array([[float(field) for field in line.split()] for line in path.read_text().splitlines()[1:]])
    return rows[:, 0] * 1e9, rows[:, 1:]


def rising(time_ns, values):
    below = values < VDD / 2
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (VDD / 2 - values[index]) / (values[index + 1] - values[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def test_chunks_merge_onto_the_long_sweep(tmp_path):
    folder = tmp_path / "pi"
    write_chunks(folder)
    code, out, err = merge(tmp_path, folder)
    assert code == 0, err
    assert float(out) == pytest.approx((-1e-3 * 16 - 2e-3 * 16 - 3e-3 * 20) / 52)

    time_ns, values = read_merged(folder / "pi_waves.txt")
    assert np.all(np.diff(time_ns) > 0)
    assert time_ns[0] == 0.0 and time_ns[-1] == pytest.approx(63.0, abs=0.01)
    for column, phase in ((0, 0.3), (1, 0.8)):
        rises = rising(time_ns, values[:, column])
        assert len(rises) == 63
        assert np.allclose(rises, np.arange(63) + phase + 0.025, atol=0.0015)


def test_one_chunk_is_copied_unchanged(tmp_path):
    folder = tmp_path / "pi"
    write_chunks(folder, plan=[(0, 0, 10, 0.0, 15, 59.0)])
    code, out, err = merge(tmp_path, folder)
    assert code == 0, err
    assert float(out) == pytest.approx(-1e-3)
    merged = [line.split() for line in (folder / "pi_waves.txt").read_text().splitlines()]
    original = [line.split() for line in (folder / "chunk0" / "pi_waves.txt").read_text().splitlines()]
    assert merged == original


@pytest.mark.parametrize("fault, message", [
    (lambda folder: (folder / "chunk1" / "pi_waves.txt").unlink(), "missing"),
    (lambda folder: shutil.copy(CASES / "chunk_garbled.txt", folder / "chunk2" / "pi_waves.txt"), "bad number"),
    (lambda folder: (folder / "chunk1" / "pi_bench.log").write_text("Error: no such vector\n"), "failed"),
    (lambda folder: (folder / "chunk0" / "pi_bench.log").write_text("ngspice-45 done\n"), "no supply current"),
    (lambda folder: (folder / "pi_chunks.txt").write_text(
        "chunk first last shift_ns own_ns stop_ns\n0 0 3 0.0 15 31.0\n1 5 6 12.0 19.0 35.0\n"), "follow on"),
])
def test_missing_or_garbled_chunk_fails(tmp_path, fault, message):
    folder = tmp_path / "pi"
    write_chunks(folder)
    fault(folder)
    code, _, err = merge(tmp_path, folder)
    assert code != 0
    assert message in err


def test_short_chunk_fails(tmp_path):
    folder = tmp_path / "pi"
    write_chunks(folder)
    path = folder / "chunk1" / "pi_waves.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, _, err = merge(tmp_path, folder)
    assert code != 0
    assert "before its" in err


def test_chunk_plan_covers_every_step_once(tmp_path):
    code, out, err = tcl("puts [chunk_plan 4 69]\nputs [llength [schedule 16]]", tmp_path, tmp_path / "cache")
    assert code == 0, err
    plan, steps = out.splitlines()
    ranges = [tuple(int(value) for value in item.strip("{}").split()) for item in plan.split("} {")]
    assert ranges == [(0, 16), (17, 33), (34, 50), (51, 68)]
    assert int(steps) == 69


def test_benches_started_together_run_each_block_once(tmp_path):
    cache = tmp_path / "cache"
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    script = """
set entries {}
foreach name {one two three four five} {
    set entry [test_entry [file join $bench $name] NETLIST COUNTER \\
        [list sh -c "sleep 0.5; echo 'value = $name' > out.txt; echo $name >> COUNTER"]]
    dict set entry name $name
    lappend entries $entry
}
obtain_blocks $entries NETLIST 2
foreach name {one two three four five} {
    puts [string trim [read_text [file join $bench $name out.txt]]]
}
""".replace("NETLIST", str(CASES / "cells.spice")).replace("COUNTER", str(tmp_path / "count"))
    benches = []
    for bench in ("lane", "model"):
        path = tcl_script(f"set bench {tmp_path / bench}\n{script}", tmp_path, tmp_path / "header.spice")
        benches.append(subprocess.Popen(["tclsh", str(path)], env=environment(cache), stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True))
    for bench in benches:
        out, err = bench.communicate(timeout=60)
        assert bench.returncode == 0, err
        assert out.strip().split("\n") == [f"value = {name}" for name in ("one", "two", "three", "four", "five")]
    assert sorted((tmp_path / "count").read_text().split()) == sorted(["one", "two", "three", "four", "five"])


def test_job_that_can_not_start_fails_its_entry(tmp_path):
    script = (f"set entry [test_entry {tmp_path / 'bench'} {CASES / 'cells.spice'} {tmp_path / 'count'} "
              f"{{no_such_program_here}}]\nobtain_blocks [list $entry] {CASES / 'cells.spice'} 2")
    code, _, err = tcl(script, tmp_path, tmp_path / "cache")
    assert code != 0
    assert "block block failed" in err
    assert list((tmp_path / "cache").glob("block-*.failed"))
    assert not list((tmp_path / "cache").glob("block-*.lock"))


def test_splice_falls_in_the_widest_quiet_gap_on_the_sweep_time(tmp_path):
    # A square wave crossing 0.6 at 10.2 and 10.6 in one chunk and 10 ps later in the other. The
    # first field holds each chunk's own time, 88 less than the sweep's, as in a shifted chunk.
    script = """
proc square {delay} {
    set rows {}
    for {set index 0} {$index <= 200} {incr index} {
        set time [expr {10.0 + $index * 0.005}]
        set value [expr {($time > 10.2 + $delay && $time < 10.6 + $delay) ? 1.2 : 0.0}]
        lappend rows [list $time [list [expr {$time - 88.0}] $value]]
    }
    return $rows
}
puts [crossing_times [square 0.0] 0.6 10.0 10.9]
puts [crossing_times [square 0.0123] 0.6 10.0 10.9]
puts [format %.4f [splice_time [square 0.0] [square 0.0123] 0.6 10.0 10.9]]
"""
    code, out, err = tcl(script, tmp_path, tmp_path / "cache")
    assert code == 0, err
    early, late, splice = out.splitlines()
    assert [float(value) for value in early.split()] == pytest.approx([10.2025, 10.5975], abs=1e-6)
    late = [float(value) for value in late.split()]
    assert late == pytest.approx([10.2148, 10.6098], abs=3e-3)
    assert float(splice) == pytest.approx((late[0] + 10.5975) / 2, abs=1e-4)
