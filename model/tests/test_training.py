import numpy as np
import pytest

from kudra import training

TRACE = """unknown_outputs = 0
trace_state 40 1 0 16 0 0 0 0
trace_state 80 2 0 16 0 0 0 0
trace_count 100 0 -2 80 80 70 80
trace_count 200 0 -1 60 20 50 80
trace_count 300 0 0 20 0 30 0
trace_count 400 1 -2 80 80 80 80
trace_count 500 1 -1 80 40 80 80
trace_count 600 1 0 0 0 40 0
trace_state 120 4 1 17 -1 0 2 0
trace_state 160 8 2 18 -1 0 2 0
"""


def write(tmp_path, text):
    path = tmp_path / "training.log"
    path.write_text(text)
    return path


def test_trace_is_read(tmp_path):
    trace = training.read_trace(write(tmp_path, TRACE))
    assert list(trace.time) == [0.04, 0.08, 0.12, 0.16]
    assert list(trace.data_code) == [0, 0, 1, 2]
    assert list(trace.trims[:, 2]) == [0, 0, 2, 2]
    assert [span[0] for span in trace.state_spans()] == [1, 2, 4, 8]


def test_half_way_codes_known_answer(tmp_path):
    trace = training.read_trace(write(tmp_path, TRACE))
    codes = trace.half_way_codes(8)
    # D0 of sweep 1: 0.75 at -1 and 0.25 at 0 cross one half at -0.5; E0 crosses between -2 and -1
    assert codes[0][0] == pytest.approx(-0.5)
    assert codes[0][1] == pytest.approx(-2.0 + 0.5 / 0.75)
    assert codes[0][3] == pytest.approx(-0.5)
    # D1 of sweep 2 stops at exactly one half, so it never falls through it
    assert codes[1][2] is None
    with pytest.raises(ValueError):
        trace.half_way_codes(4)


@pytest.mark.parametrize("text", [
    "trace_state 40 1 0 16 0 0 0\ntrace_state 80 2 0 16 0 0 0 0\ntrace_count 1 0 0 0 0 0 0\n",
    "trace_state 40 9 0 16 0 0 0 0\ntrace_state 80 2 0 16 0 0 0 0\ntrace_count 1 0 0 0 0 0 0\n",
    "trace_state 40 1 0 16 0 0 0 0\ntrace_state 80 2 0 16 0 0 0 0\n",
    "trace_state 80 1 0 16 0 0 0 0\ntrace_state 40 2 0 16 0 0 0 0\ntrace_count 1 0 0 0 0 0 0\n",
    "nothing here\n",
])
def test_garbled_or_short_traces_fail(tmp_path, text):
    with pytest.raises(ValueError):
        training.read_trace(write(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        training.read_trace(tmp_path / "none.log")
