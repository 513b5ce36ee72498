"""The pi bench's clock rows hold exactly the timing that bench/clock_limits.sp states."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def stated(text):
    """The .param values of a deck, by name; a .param line that does not parse fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
            continue
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*", line, re.IGNORECASE)
        if not match:
            raise ValueError(f"line {number}: unparsed .param line {line.strip()!r}")
        values[match.group(1).lower()] = float(match.group(2))
    return values


def rows():
    config = tomllib.loads((ROOT / "signoff/kudra.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def test_rows_equal_the_stated_values():
    values = stated((ROOT / "bench/clock_limits.sp").read_text())
    table = rows()
    low, lag = table["pi_sampler_clock_low"], table["pi_clock_lag"]
    assert low["figure"] == "pi.sampler_clock_low_ps" and "max" not in low
    assert lag["figure"] == "pi.clock_lag_ps" and "min" not in lag
    assert low["min"] == values["precharge_ps"]
    assert lag["max"] == values["lag_ps"]
    assert "precharge_ps" in low["about"] and "lag_ps" in lag["about"]


def test_stated_values_parse_and_garbled_lines_fail():
    assert stated(".param precharge_ps = 250\n* lag\n.PARAM lag_ps=160\n") == {"precharge_ps": 250.0, "lag_ps": 160.0}
    with pytest.raises(ValueError):
        stated(".param precharge_ps = 2x50\n")
    with pytest.raises(KeyError):
        stated("* nothing stated\n")["lag_ps"]
