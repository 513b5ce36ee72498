"""Readers and picks of the pair comparison, run in tclsh on run folders with known answers."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "pair_compare"
CORNER = "tt_1v20_27c"


def tcl(script, folder):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"source {ROOT / 'bench/pair_compare.tcl'}\n{script}\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


def copy_case(name, folder):
    target = folder / name
    shutil.copytree(CASES / name, target)
    return target


# values.csv has CRLF line ends, which read_text would turn into LF
def read_raw(path):
    return path.read_bytes().decode()


def write_raw(path, text):
    path.write_bytes(text.encode())


def sampler_log(folder, sample):
    return folder / "spec" / "sampler" / f"{CORNER}_sample_{sample}" / "run.log"


# known answers

def test_mismatch_figures_pick_the_right_sample_and_figure(tmp_path):
    code, out, err = tcl(f"puts [mismatch_figures {CASES / 'sampler'} {CORNER} schematic 3]", tmp_path)
    assert code == 0, err
    assert out == "offset 3.26354 trim_up 237.737 trim_down 228.775"


def test_aperture_figures_take_the_named_lines(tmp_path):
    code, out, err = tcl(f"puts [aperture_figures {CASES / 'aperture'} {CORNER}]", tmp_path)
    assert code == 0, err
    assert out == "aperture 41.995 aperture_edge 42.14 clk_to_q_1mv 307.541"


def test_layout_figures_of_a_passing_pair(tmp_path):
    code, out, err = tcl(f"puts [layout_figures [read_text {CASES / 'layout_passed.log'}] sampler_pair x.log]", tmp_path)
    assert code == 0, err
    assert out == "area_um2 1843.2 wiring_fF 96.415"


@pytest.mark.parametrize("schematic, extracted, shown", [
    (40, 44.4, "**+11.0**"),
    (40, 35, "**-12.5**"),
    (40, 36, "-10.0"),
    (-40, -44.4, "**-11.0**"),
    (307.5, 310.6, "+1.0"),
])
def test_change_is_extracted_less_schematic(tmp_path, schematic, extracted, shown):
    code, out, err = tcl(f"puts [change_text [change_percent {schematic} {extracted}]]", tmp_path)
    assert code == 0, err
    assert out == shown


# picks over samples, in both orders

@pytest.mark.parametrize("values, worst, least", [
    ("1.5 3.26", "3.26", "1.5"),
    ("3.26 1.5", "3.26", "1.5"),
    ("-5.0 4.2", "5.0", "-5.0"),
    ("4.2 -5.0", "5.0", "-5.0"),
    ("2.0 2.0 7.5 0.25", "7.5", "0.25"),
])
def test_worst_and_least_in_either_order(tmp_path, values, worst, least):
    code, out, err = tcl(f"puts \"[worst_magnitude {{{values}}}] [least {{{values}}}]\"", tmp_path)
    assert code == 0, err
    assert out == f"{worst} {least}"


@pytest.mark.parametrize("first, second", [(1, 2), (2, 3), (1, 3)])
def test_sample_order_does_not_change_the_picks(tmp_path, first, second):
    folder = copy_case("sampler", tmp_path)
    one, two = sampler_log(folder, first), sampler_log(folder, second)
    one_text, two_text = one.read_text(), two.read_text()
    one.write_text(two_text)
    two.write_text(one_text)
    csv = folder / "spec" / "values.csv"
    lines = read_raw(csv).split("\r\n")
    values = {number: lines[number].split(",")[2] for number in (first, second)}
    lines[first] = lines[first].replace(values[first], values[second])
    lines[second] = lines[second].replace(values[second], values[first])
    write_raw(csv, "\r\n".join(lines))
    code, out, err = tcl(f"puts [mismatch_figures {folder} {CORNER} schematic 3]", tmp_path)
    assert code == 0, err
    assert out == "offset 3.26354 trim_up 237.737 trim_down 228.775"


# damaged inputs must stop

def damage_sampler(folder, damage):
    csv = folder / "spec" / "values.csv"
    log = sampler_log(folder, 3)
    text = log.read_text()
    if damage == "figure missing":
        log.write_text(text.replace("trim_down_mv = 244.294\n", ""))
    elif damage == "figure garbled":
        log.write_text(text.replace("trim_up_mv = 237.737", "trim_up_mv = 237.7.37"))
    elif damage == "figure nan":
        log.write_text(text.replace("trim_up_mv = 237.737", "trim_up_mv = nan"))
    elif damage == "figure twice":
        log.write_text(text + "trim_down_mv = 300\n")
    elif damage == "log missing":
        log.unlink()
    elif damage == "values missing":
        csv.unlink()
    elif damage == "values header":
        write_raw(csv, read_raw(csv).split("\n", 1)[1])
    elif damage == "values ragged":
        write_raw(csv, read_raw(csv).replace("1.54571,mV,", "1.54571,mV"))
    elif damage == "values sample left out":
        write_raw(csv, read_raw(csv).replace("drawn_sampler_offset,tt_1v20_27c sample 3,1.54571,mV,schematic\r\n", ""))
    elif damage == "values sample twice":
        write_raw(csv, read_raw(csv).replace("sample 3,", "sample 2,"))
    elif damage == "values rows swapped":
        write_raw(csv, read_raw(csv).replace("sample 2,3.26354", "sample 2,1.54571").replace("sample 3,1.54571", "sample 3,3.26354"))
    elif damage == "values garbled":
        write_raw(csv, read_raw(csv).replace("3.26354", "3.26e"))
    elif damage == "values other corner":
        write_raw(csv, read_raw(csv).replace("tt_1v20_27c sample 3", "ss_1v14_105c sample 3"))
    elif damage == "values on the layout":
        write_raw(csv, read_raw(csv).replace("mV,schematic\r\ndrawn_sampler_offset,tt_1v20_27c sample 3", "mV,layout\r\ndrawn_sampler_offset,tt_1v20_27c sample 3"))


@pytest.mark.parametrize("damage", [
    "figure missing", "figure garbled", "figure nan", "figure twice", "log missing", "values missing",
    "values header", "values ragged", "values sample left out", "values sample twice", "values rows swapped",
    "values garbled", "values other corner", "values on the layout",
])
def test_a_damaged_sampler_run_stops(tmp_path, damage):
    folder = copy_case("sampler", tmp_path)
    damage_sampler(folder, damage)
    code, out, err = tcl(f"puts [mismatch_figures {folder} {CORNER} schematic 3]", tmp_path)
    assert code != 0, out
    assert str(folder) in err


def test_more_samples_asked_than_run_stops(tmp_path):
    code, _, err = tcl(f"puts [mismatch_figures {CASES / 'sampler'} {CORNER} schematic 10]", tmp_path)
    assert code != 0
    assert "not 1 to 10" in err


def test_schematic_values_refused_as_extracted(tmp_path):
    code, _, err = tcl(f"puts [mismatch_figures {CASES / 'sampler'} {CORNER} layout 3]", tmp_path)
    assert code != 0
    assert "schematic netlist, not the layout" in err


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("clk_to_q_1mv_ps = 307.541\n", ""),
    lambda text: text.replace("aperture_edge_ps = 42.14", "aperture_edge_ps = -nan"),
    lambda text: text.replace("aperture_ps = 41.995", "aperture_ps ="),
    lambda text: "",
])
def test_a_damaged_aperture_log_stops(tmp_path, edit):
    folder = copy_case("aperture", tmp_path)
    log = folder / "spec" / "aperture" / CORNER / "run.log"
    log.write_text(edit(log.read_text()))
    code, out, err = tcl(f"puts [aperture_figures {folder} {CORNER}]", tmp_path)
    assert code != 0, out
    assert "run.log" in err


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" sampler_pair.wiring_fF=96.415", ""),
    lambda text: text.replace("area_um2=1843.2", "area_um2=nan"),
    lambda text: text + "figures: sampler_pair.area_um2=1.0\n",
])
def test_layout_figures_refuse_a_damaged_output(tmp_path, edit):
    path = tmp_path / "layout.log"
    path.write_text(edit((CASES / "layout_passed.log").read_text()))
    code, out, _ = tcl(f"puts [layout_figures [read_text {path}] sampler_pair x.log]", tmp_path)
    assert code != 0, out


# the view that signoff sim says it ran

SIM_SCHEMATIC = "aperture tt_1v20_27c: aperture_ps=41.995\nNot a sign-off. Schematic of sampler_pair; runs in x/spec\n"
SIM_EXTRACTED = "aperture tt_1v20_27c: aperture_ps=41.995\nNot a sign-off. Extracted netlists; runs in x/spec\n"


@pytest.mark.parametrize("text, view, passes", [
    (SIM_SCHEMATIC, "schematic", True),
    (SIM_EXTRACTED, "extracted", True),
    (SIM_SCHEMATIC, "extracted", False),
    (SIM_EXTRACTED, "schematic", False),
])
def test_check_sim_reads_the_view(tmp_path, text, view, passes):
    path = tmp_path / "sim.log"
    path.write_text(text)
    code, _, err = tcl(f"check_sim [read_text {path}] 0 {view} {path}", tmp_path)
    assert (code == 0) == passes, err


def test_table_keeps_views_and_corners_in_their_columns(tmp_path):
    script = """
set schematic [dict create aperture 40.0 aperture_edge 42.0 clk_to_q_1mv 300.0 offset 3.0 trim_up 240.0 trim_down 230.0]
set extracted [dict create aperture 44.4 aperture_edge 42.0 clk_to_q_1mv 303.0 offset 2.4 trim_up 250.0 trim_down 230.0]
set figures [dict create "schematic ss_1v14_105c" $schematic "extracted ss_1v14_105c" $extracted]
set layout [dict create area_um2 1843.2 wiring_fF 96.415]
puts [table {ss_1v14_105c} {schematic extracted} $figures $layout {{"signoff sim aperture" 71.8} {"signoff sim sampler" 340.4}} {} "make pair-compare"]
"""
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    lines = out.splitlines()
    assert lines[0] == "Generated by make pair-compare; do not edit."
    assert "| Figure | Unit | ss_1v14_105c schematic | ss_1v14_105c extracted | ss_1v14_105c change (%) |" in lines
    assert "| Aperture after the data clock | ps | 40 | 44.4 | **+11.0** |" in lines
    assert "| Offset after trim, worst of 10 samples | mV | 3 | 2.4 | **-20.0** |" in lines
    assert "| Trim reach up, least of 10 samples | mV | 240 | 250 | +4.2 |" in lines
    assert "| Trim reach down, least of 10 samples | mV | 230 | 230 | +0.0 |" in lines
    assert "| Wiring capacitance (sampler_pair.wiring_fF) | 96.42 | fF |" in lines
    assert "| signoff sim aperture | 72 |" in lines
    assert lines[-1] == "| all runs | 412 |"


def test_table_stops_on_a_missing_figure(tmp_path):
    script = """
set figures [dict create "schematic tt_1v20_27c" [dict create aperture 40.0]]
puts [table {tt_1v20_27c} {schematic} $figures {} {} {} x]
"""
    code, out, _ = tcl(script, tmp_path)
    assert code != 0, out
