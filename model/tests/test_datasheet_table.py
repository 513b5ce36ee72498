"""Results table of the datasheet from a small configuration and its values."""

from pathlib import Path

import pytest

from kudra import datasheet_table

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "small.toml"
VALUES = (CASES / "values.csv").read_text()
PENDING = datasheet_table.read_pending(CASES / "pending")


def make(tmp_path, text=VALUES, pending=PENDING):
    path = tmp_path / "values.csv"
    path.write_text(text)
    config = datasheet_table.read_config(CONFIG, ROOT)
    values, views = datasheet_table.read_values(path, config)
    return datasheet_table.block([(config, values, views)], "a test run", pending)


def cells(text, label):
    """Cells of the table line whose figure is label."""
    for line in text.splitlines():
        fields = [field.strip() for field in line.strip("|").split("|")]
        if fields[0] == label:
            return fields[1:]
    raise AssertionError(f"no line {label!r}")


def test_known_table(tmp_path):
    text = make(tmp_path)
    assert text == (CASES / "expected.md").read_text().rstrip("\n")

    # worst of the samples in the sense of the limit, and the columns in the corners' order
    assert cells(text, "Offset after trim, worst of 3 samples")[:3] == ["5.348", "2.687", "6.28"]
    assert cells(text, "Trim reach above the untrimmed offset, worst of 3 samples")[:3] == ["261.2", "185.7", "350.4"]
    assert cells(text, "Sampling margin to the 1e-12 eye") == ["0.3052", "0.3084", "0.1455", "at least 0.15", "UI", "model", "model"]
    assert cells(text, "PRBS7 bit errors")[2] == "2"
    assert cells(text, "Eye height at the sampler input")[:3] == ["", "188.7", ""]
    assert cells(text, "Shortest logic clock pulse at ss and -5 C (pending)")[:3] == ["", "344.4 at -5 C", ""]
    assert cells(text, "Setup slack at the slow corner (pending)")[0] == "not run"
    assert cells(text, "Offset after trim, worst of 3 samples (stretch)")[3] == "at most 6"
    assert cells(text, "Interpolator codes")[3] == "exactly 64"
    assert cells(text, "Failed checks of the logic bench")[-1] == "RTL"
    assert cells(text, "Offset after trim, worst of 3 samples")[-1] == "extracted layout"


@pytest.mark.parametrize("row, values, expected", [
    ({"max": 12}, (2.0, 7.0, 3.0), 7.0),
    ({"min": 45}, (7.0, 2.0, 3.0), 2.0),
    ({"min": 60, "max": 64}, (61.0, 63.5, 62.0), 63.5),
])
def test_worst_in_both_orders(row, values, expected):
    entries = [(value, None, ()) for value in values]
    assert datasheet_table.worst(entries, row)[0] == expected
    assert datasheet_table.worst(entries[::-1], row)[0] == expected


def test_band_beyond_either_end():
    row = {"min": 64, "max": 64}
    assert datasheet_table.worst([(64.0, None, ()), (63.0, None, ())], row)[0] == 63.0
    assert datasheet_table.worst([(65.0, None, ()), (64.0, None, ())], row)[0] == 65.0


def test_update_replaces_between_marks(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Sheet\n\nBefore.\n\n{datasheet_table.BEGIN_MARK} old -->\n| old |\n{datasheet_table.END_MARK}\n\nAfter.\n")
    text = make(tmp_path)
    datasheet_table.update(document, text)
    written = document.read_text()
    assert written.startswith("# Sheet\n\nBefore.\n\n" + text.splitlines()[0])
    assert written.endswith(datasheet_table.END_MARK + "\n\nAfter.\n")
    assert "| old |" not in written and written.count(datasheet_table.END_MARK) == 1


def test_update_without_marks_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Sheet\n\nNo table.\n")
    with pytest.raises(ValueError, match="needs one line"):
        datasheet_table.update(document, make(tmp_path))


def drop(line):
    return VALUES.replace(line + "\n", "")


BROKEN = {
    "missing corner": (drop("prbs_errors,ss_1v14_105c,0.0,bits,schematic"), "no value at ss_1v14_105c"),
    "missing sample": (drop("trim_range_up,ss_1v14_105c sample 2,198.951,mV,configured"), "needs samples 1 to 3"),
    "extra sample": (VALUES + "pi_codes,tt_1v20_27c sample 1,64.0,,schematic\n", "samples"),
    "not a number": (VALUES.replace("188.72", "188,72"), "fields"),
    "garbled number": (VALUES.replace("188.72", "188.7.2"), "not a number"),
    "nan": (VALUES.replace("188.72", "nan"), "not finite"),
    "short line": (VALUES.replace("eye_height,ss_1v14_105c,188.72,mV,schematic", "eye_height,ss_1v14_105c,188.72,mV"), "fields"),
    "unknown corner": (VALUES.replace("prbs_errors,ff_1v26_m5c", "prbs_errors,sf_1v20_27c"), "unknown corner"),
    "corner outside the row": (VALUES + "eye_height,tt_1v20_27c,170.0,mV,schematic\n", "not held at tt_1v20_27c"),
    "unknown row": (VALUES + "eye_width,tt_1v20_27c,0.7,UI,schematic\n", "not in"),
    "wrong unit": (VALUES.replace("188.72,mV", "188.72,V"), "unit"),
    "unknown netlist": (VALUES.replace("188.72,mV,schematic", "188.72,mV,drawn"), "unknown netlist"),
    "twice": (VALUES + "eye_height,ss_1v14_105c,188.72,mV,schematic\n", "given twice"),
    "condition without at": (VALUES.replace("prbs_errors,ff_1v26_m5c,", "prbs_errors,ff_1v26_m5c vdd=1.14,"), "has no 'at'"),
    "garbled condition": (VALUES.replace("temp=-5", "temp-5"), "unreadable condition"),
    "no header": (VALUES.split("\n", 1)[1], "header"),
    "header only": (VALUES.split("\n", 1)[0] + "\n", "no values"),
    "empty": ("", "header"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_values_fail(tmp_path, case):
    text, message = BROKEN[case]
    with pytest.raises(ValueError, match=message):
        make(tmp_path, text)


def test_pending_row_needs_its_pending_line(tmp_path):
    with pytest.raises(ValueError, match="flow_setup_slow has no value"):
        make(tmp_path, pending=[key for key in PENDING if "flow" not in key])


def test_missing_row_fails_unless_pending(tmp_path):
    text = drop("logic_failures,tt_1v20_27c,0.0,,configured")
    with pytest.raises(ValueError, match="logic_failures has no value at tt_1v20_27c"):
        make(tmp_path, text)
    assert cells(make(tmp_path, text, PENDING + ["small:spec:logic_*"]), "Failed checks of the logic bench (pending)")[0] == "not run"


def test_configuration_faults(tmp_path):
    limits = (CASES / "small.limits.toml").read_text()
    broken = tmp_path / "broken.toml"
    for text, message in [
        (limits.replace('max = 0\nunit = "bits"', 'unit = "bits"'), "has no limit"),
        (limits.replace('corners = ["ss_1v14_105c"]', 'corners = ["ss_1v08_125c"]'), "unknown corners"),
        (limits.replace("[[corner]]", "[[cornr]]"), "no \\[\\[corner\\]\\]"),
        (limits + "\n[[spec]]\nname = \"prbs_errors\"\nfigure = \"lane.errors\"\nmax = 0\n", "given twice"),
        (limits.replace("kind = ", "kind == "), "cannot read"),
    ]:
        broken.write_text(text)
        with pytest.raises(ValueError, match=message):
            datasheet_table.read_config(broken, ROOT)
    with pytest.raises(ValueError, match="cannot read"):
        datasheet_table.read_config(tmp_path / "absent.toml", ROOT)


def test_command_line(tmp_path, capsys):
    arguments = ["--run", str(CONFIG), str(CASES / "values.csv"), "--name", "a test run",
                 "--pending", str(CASES / "pending"), "--root", str(ROOT)]
    assert datasheet_table.main(arguments) == 0
    assert capsys.readouterr().out.rstrip("\n") == (CASES / "expected.md").read_text().rstrip("\n")

    broken = tmp_path / "values.csv"
    broken.write_text(drop("prbs_errors,ss_1v14_105c,0.0,bits,schematic"))
    assert datasheet_table.main(["--run", str(CONFIG), str(broken), "--name", "a test run", "--root", str(ROOT)]) == 1
    assert "datasheet_table:" in capsys.readouterr().err
    assert datasheet_table.main(["--run", str(CONFIG), str(CASES / "values.csv"), "--name", " ", "--root", str(ROOT),
                                 "--pending", str(CASES / "pending")]) == 1
    assert datasheet_table.main(["--run", str(CONFIG), str(CASES / "values.csv"), "--name", "a test run",
                                 "--root", str(ROOT), "--pending", str(tmp_path / "absent")]) == 1


def test_lane_prints_model_rows_as_model():
    assert datasheet_table.source({"figure": "lane.margin_ui"}, {"schematic"}, True) == "model"
    assert datasheet_table.source({"figure": "lane.channel_loss_db"}, {"schematic"}, True) == "model"
    assert datasheet_table.source({"figure": "lane.errors"}, {"schematic"}, True) == "schematic (drawn cells extracted)"
