"""Interpolator report on synthetic clock waveforms with known delays."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kudra import pi_report

VDD = 1.2
PERIOD = 1000.0
STEP = PERIOD / 64
RAMP = 40.0
STEP_PERIODS = 3
START = 5000.0


def schedule_rows(flip_codes=(16, 32, 48)):
    """Data codes 0..63 and back to 0, edge 16 ahead, a repeated step where a polarity flips."""
    labels = [(0, 16, 0)]
    for code in range(1, 65):
        labels.append((code % 64, (code + 16) % 64, 0))
        if code % 64 in flip_codes or code == 64:
            labels.append((code % 64, (code + 16) % 64, 1))
    rows = []
    for index, (data, edge, flip) in enumerate(labels):
        stop = START + (index + 1) * STEP_PERIODS * PERIOD
        rows.append({"step": index, "start_ps": stop - 2 * PERIOD, "stop_ps": stop,
                     "data_code": data, "edge_code": edge, "data_flip": flip, "edge_flip": flip})
    return rows


def edges_to_wave(time, rises, high):
    points_t, points_v = [0.0], [0.0]
    for rise in np.sort(rises):
        for edge, low_to_high in ((rise, True), (rise + high, False)):
            before, after = (0.0, VDD) if low_to_high else (VDD, 0.0)
            points_t += [edge - RAMP / 2, edge + RAMP / 2]
            points_v += [before, after]
    return np.interp(time, points_t, points_v)


def synthetic(delay, high=500.0, pre_flip_error=0.0, short_pulse=None, lag=None, short_low=None,
              pulse_at=START + 21 * PERIOD):
    """Waveforms whose sampler clocks rise delay[clock](code) after each CKI rise.

    delay maps each of dsck, dsckb, esck, esckb to a function of the code in ps.
    short_pulse names a logic clock that gets one 120 ps high pulse.
    lag, a function of the data code, puts each DLCK rise that long after its DSCK rise.
    short_low maps sampler clocks to a low time that one of their low phases is cut to.
    """
    rows = schedule_rows()
    end = rows[-1]["stop_ps"] + PERIOD
    time = np.arange(0.0, end, 5.0)
    waves = {"time": time * 1e-12, "v(cki)": edges_to_wave(time, np.arange(0.0, end, PERIOD), 500.0)}
    rises_of = {}
    for clock in pi_report.CLOCKS:
        key = "data_code" if clock.startswith("d") else "edge_code"
        rises = []
        for index, row in enumerate(rows):
            span_start = row["stop_ps"] - STEP_PERIODS * PERIOD
            value = delay[clock](row[key])
            following = rows[index + 1][key] if index + 1 < len(rows) else None
            if following == row[key]:
                value += pre_flip_error
            offset = value % PERIOD
            rises += [(t, row["data_code"]) for t in np.arange(span_start - PERIOD, row["stop_ps"], PERIOD) + offset
                      if span_start <= t < row["stop_ps"]]
        rises_of[clock] = rises
        wave = edges_to_wave(time, np.array([t for t, _ in rises]), high)
        if short_low and clock in short_low:
            # one high phase stretched so that the low phase after it lasts short_low ps
            cut, _ = rises[len(rises) // 2]
            following_rise = rises[len(rises) // 2 + 1][0]
            stretch = following_rise - short_low[clock] - cut
            wave = np.maximum(wave, edges_to_wave(time, np.array([cut]), stretch))
        waves[f"v({clock})"] = wave
    for clock in pi_report.LOGIC_CLOCKS:
        rises = np.arange(300.0, end, PERIOD)
        if clock == "dlck" and lag is not None:
            rises = np.array([t + lag(code) for t, code in rises_of["dsck"]])
        wave = edges_to_wave(time, rises, 500.0)
        if clock == short_pulse:
            extra = edges_to_wave(time, np.array([pulse_at]), 120.0)
            wave = np.maximum(wave, extra)
        waves[f"v({clock})"] = wave
    return waves, rows


def ideal(base, extra=0.0, inl_ps=0.0):
    return lambda code: base + extra + code * STEP + inl_ps * np.sin(2 * np.pi * code / 16)


def delays(data_inl=0.0, edge_inl=0.0, data_half=0.0, edge_half=0.0, edge_extra=0.0):
    return {
        "dsck": ideal(400.0, inl_ps=data_inl),
        "dsckb": ideal(900.0, data_half, inl_ps=data_inl),
        "esck": ideal(400.0, edge_extra, inl_ps=edge_inl),
        "esckb": ideal(900.0, edge_extra + edge_half, inl_ps=edge_inl),
    }


def run(**kwargs):
    waves, rows = synthetic(delays(**{k: v for k, v in kwargs.items() if k not in ("high", "short_pulse")}),
                            high=kwargs.get("high", 500.0), short_pulse=kwargs.get("short_pulse"))
    return pi_report.measure(waves, rows, VDD)


def test_ideal_interpolator():
    figures, by_code = run()
    assert figures["codes"] == 64
    assert figures["inl_deg"] < 0.05
    assert figures["dnl_deg"] < 0.05
    assert abs(figures["skew_data_edge_ps"]) < 0.2
    assert abs(figures["skew_half_ps"]) < 0.2
    assert figures["min_pulse_ps"] == pytest.approx(500.0, abs=1.0)
    assert figures["delay_code0_ps"] == pytest.approx(400.0, abs=0.2)
    assert by_code["dsck"][63] == pytest.approx(400.0 + 63 * STEP, abs=0.2)


def test_known_inl_either_instance():
    # 10 ps of sine INL is 3.6 degrees at its peak
    for data_inl, edge_inl in ((10.0, 4.0), (4.0, 10.0)):
        figures, _ = run(data_inl=data_inl, edge_inl=edge_inl)
        assert figures["inl_deg"] == pytest.approx(3.6, abs=0.05)


def test_rising_edges_only():
    # a 300 ps high time would move every delay if falling edges were taken
    figures, _ = run(high=300.0)
    assert figures["delay_code0_ps"] == pytest.approx(400.0, abs=0.2)
    assert figures["min_pulse_ps"] == pytest.approx(500.0, abs=1.0)


def test_skew_signs():
    figures, _ = run(edge_extra=7.0)
    assert figures["skew_data_edge_ps"] == pytest.approx(7.0, abs=0.2)
    figures, _ = run(edge_extra=-7.0)
    assert figures["skew_data_edge_ps"] == pytest.approx(-7.0, abs=0.2)


def test_half_skew_worst_instance_either_order():
    for data_half, edge_half, expected in ((3.0, -6.0, -6.0), (-6.0, 3.0, -6.0), (8.0, 2.0, 8.0)):
        figures, _ = run(data_half=data_half, edge_half=edge_half)
        assert figures["skew_half_ps"] == pytest.approx(expected, abs=0.2)
        assert figures["skew_half_max_ps"] == pytest.approx(abs(expected), abs=0.3)


def test_short_pulse_on_either_logic_clock():
    for clock in ("dlck", "elck"):
        figures, _ = run(short_pulse=clock)
        assert figures["min_pulse_ps"] == pytest.approx(120.0, abs=1.0)


def test_non_monotonic_code_is_not_counted():
    table = delays()
    table["dsck"] = lambda code: 400.0 + code * STEP - (20.0 if code == 10 else 0.0)
    waves, rows = synthetic(table)
    figures, _ = pi_report.measure(waves, rows, VDD)
    assert figures["codes"] == 63
    assert figures["dnl_deg"] == pytest.approx(20.0 * 0.36, abs=0.05)


def test_pre_flip_step_is_not_taken():
    waves, rows = synthetic(delays(), pre_flip_error=30.0)
    figures, _ = pi_report.measure(waves, rows, VDD)
    assert figures["inl_deg"] < 0.05


def test_missing_clock_fails():
    waves, rows = synthetic(delays())
    del waves["v(esck)"]
    with pytest.raises(ValueError):
        pi_report.measure(waves, rows, VDD)


def test_stuck_clock_fails():
    waves, rows = synthetic(delays())
    waves["v(dsckb)"] = np.full_like(waves["v(dsckb)"], VDD)
    with pytest.raises(ValueError):
        pi_report.measure(waves, rows, VDD)


def test_sweep_cut_short_leaves_codes_unmeasured():
    waves, rows = synthetic(delays())
    keep = waves["time"] * 1e12 < rows[60]["stop_ps"]
    cut = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(ValueError, match="step 60 .* is unmeasured"):
        pi_report.measure(cut, rows, VDD)


def test_zero_supply_fails():
    waves, rows = synthetic(delays())
    with pytest.raises(ValueError):
        pi_report.measure(waves, rows, 0.0)


def test_schedule_missing_code_fails():
    waves, rows = synthetic(delays())
    rows = [row for row in rows if row["data_code"] != 5]
    with pytest.raises(ValueError):
        pi_report.measure(waves, rows, VDD)


def test_command_line(tmp_path):
    waves, rows = synthetic(delays(data_inl=10.0))
    names = ["time"] + [name for name in waves if name != "time"]
    table = np.column_stack([waves[name] for name in names])
    wave_file = tmp_path / "waves.txt"
    np.savetxt(wave_file, table, header=" ".join(names), comments="")
    schedule_file = tmp_path / "schedule.txt"
    with open(schedule_file, "w") as handle:
        handle.write(" ".join(pi_report.SCHEDULE_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(str(row[name]) for name in pi_report.SCHEDULE_COLUMNS) + "\n")
    delay_file = tmp_path / "delays.txt"
    arguments = ["--waves", str(wave_file), "--schedule", str(schedule_file), "--vdd", str(VDD),
                 "--delays", str(delay_file)]
    assert pi_report.main(arguments) == 0
    lines = delay_file.read_text().splitlines()
    assert lines[0].split() == ["code", "t_dsck", "t_dsckb", "t_esck", "t_esckb"]
    assert len(lines) == 65
    assert float(lines[1].split()[1]) == pytest.approx(400.0, abs=0.2)

    # garbled waveform and schedule files
    text = wave_file.read_text().splitlines()
    text[50] = text[50].replace(" ", " x", 1)
    wave_file.write_text("\n".join(text) + "\n")
    assert pi_report.main(arguments) == 1
    schedule_file.write_text("step start_ps\n0 1\n")
    assert pi_report.main(arguments) == 1


def test_complement_follows_its_true_clock():
    # a 700 ps path puts every SCKB rise past the next CKI rise; it must still follow its SCK rise
    waves, rows = synthetic({
        "dsck": ideal(700.0), "dsckb": ideal(1200.0), "esck": ideal(700.0), "esckb": ideal(1200.0),
    })
    _, by_code = pi_report.measure(waves, rows, VDD)
    for prefix in ("d", "e"):
        spacing = by_code[prefix + "sckb"] - by_code[prefix + "sck"]
        assert np.all(np.abs(spacing - 500.0) < 0.5)
    assert by_code["dsckb"][0] == pytest.approx(1200.0, abs=0.5)


# pi bench deck, written by bench/pi.tcl over the first steps of the sweep

ROOT = Path(__file__).resolve().parents[2]


def tcl(script, folder):
    if shutil.which("tclsh") is None:
        raise RuntimeError("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"source {ROOT / 'bench/pi.tcl'}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def bench_deck(folder, steps=19):
    deck = folder / "pi_bench.sp"
    done = tcl(f"write_pi_deck {deck} header.sp cells.spice [lrange [schedule 16] 0 {steps - 1}] 1.2 $settle_ns\n"
               "puts \"$settle_ns $periods_per_step\"", folder)
    assert done.returncode == 0, done.stderr
    settle_ns, step_periods = (float(value) for value in done.stdout.split())
    elements = {}
    lines = []
    for line in deck.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        if line.startswith(".control"):
            break
        words = line.split()
        if words and words[0][0] in "virx":
            assert words[0] not in elements, f"{words[0]} twice"
            elements[words[0]] = words[1:]
    return elements, settle_ns, step_periods


def pwl_level(words, time_ns):
    text = " ".join(words[2:]).replace("{vdd}", "1.2")
    if "(" not in text:
        return float(text)
    points = [float(value.rstrip("n")) for value in text[text.index("(") + 1:text.rindex(")")].split()]
    times, levels = points[0::2], points[1::2]
    return float(np.interp(time_ns, times, levels))


def test_moving_bits_are_driven_and_still_bits_held(tmp_path):
    elements, _, _ = bench_deck(tmp_path)
    interpolator = elements["xclocks"][5:41]
    still = elements["xhalf0"][4:18] + elements["xhalf1"][4:18] + [elements["xterm"][5]]
    assert len(set(interpolator + still)) == 65
    held = []
    for pin in interpolator + still:
        users = [name for name, words in elements.items() if pin in words]
        routes = [name for name in users if elements[name][-1] in ("control_bit", "control_held")
                  and elements[name][1] == pin]
        assert len(routes) == 1, pin
        assert not any(name[0] in "vir" for name in users), pin
        register = elements[routes[0]][0]
        sources = [words for name, words in elements.items() if name[0] == "v" and words[0] == register]
        assert len(sources) == 1, pin
        levels = {pwl_level(sources[0], time) for time in np.arange(0.0, 200.0, 0.5)}
        if elements[routes[0]][-1] == "control_held":
            held.append(pin)
            assert len(levels) == 1, pin
            assert elements[routes[0]][2] == "0"
        else:
            assert len(levels) > 1, pin
            assert elements[routes[0]][2:4] == ["vdd_load", "0"]
    # in the first 19 steps only POL[1] of the data code and POL[0] of the edge code stay still
    assert [pin for pin in held if pin in interpolator] == ["PID_POL[1]", "PIE_POL[0]"]
    assert set(still) <= set(held)


def test_deck_registers_follow_the_slew_limiter(tmp_path):
    elements, settle_ns, step_periods = bench_deck(tmp_path)

    def level(pin, step, offset_ns):
        route = elements.get(f"xdrive_{pin}") or elements[f"xhold_{pin}"]
        source = next(words for name, words in elements.items() if name[0] == "v" and words[0] == route[0])
        return pwl_level(source, settle_ns + step * step_periods + offset_ns)

    # data code 15 to 16: the I weight leaves in step 16, POL[0] flips in step 17
    assert level("pid_wt15", 16, -1) == 0.0 and level("pid_wt15", 16, 1) == 1.2
    assert level("pid_pol0", 17, -1) == 0.0 and level("pid_pol0", 17, 1) == 1.2
    assert level("pid_wt0", 1, -1) == 0.0 and level("pid_wt0", 1, 1) == 1.2
    assert level("pid_wt1", 2, -1) == 0.0 and level("pid_wt1", 2, 1) == 1.2

    # edge code 31 to 32: the weight falls to zero first, then POL[1] flips
    assert level("pie_wt0", 16, -1) == 1.2 and level("pie_wt0", 16, 1) == 0.0
    assert level("pie_pol1", 17, -1) == 0.0 and level("pie_pol1", 17, 1) == 1.2
    assert level("pie_pol0", 0, -settle_ns) == 1.2


def test_deck_biases_from_the_bias_cell_and_feeds_the_samplers_from_the_ctle(tmp_path):
    elements, _, _ = bench_deck(tmp_path)
    iref, vbn, vcm = elements["xbias"][:3]
    assert elements["iref"][1:] == [iref, "50u"]
    assert elements["xclocks"][4] == vbn
    assert elements["xctle"][4] == vbn
    assert elements["xterm"][4] == vcm
    assert not any(name[0] == "v" and vbn in words for name, words in elements.items())
    assert [name for name, words in elements.items() if name[0] in "xm" and words[-1].startswith("sg13_") and vbn in words] == []

    outputs = elements["xctle"][2:4]
    for half in ("xhalf0", "xhalf1"):
        assert elements[half][:2] == outputs
    assert not any(name[0] in "vr" and set(outputs) & set(words[:2]) for name, words in elements.items())
    assert elements["xhold_cal"][0] == "register_cal"

    # both differential bench clocks are valid at the operating point
    starts = {name: elements[name][2].split("(")[1] for name in ("vcki", "vckib", "vckq", "vckqb")}
    assert starts == {"vcki": "0", "vckib": "{vdd}", "vckq": "0", "vckqb": "{vdd}"}
    assert elements["vregister_cal"][1:] == ["0", "{vdd}"]


def test_polarity_flip_under_weight_fails(tmp_path):
    done = tcl("moves {0 0 5} {0 1 5}", tmp_path)
    assert done.returncode != 0
    assert "polarity flip at weight 5" in done.stderr
    done = tcl("pin_level PID_XX\\[1\\] {0 0 3}", tmp_path)
    assert done.returncode != 0


# sampler clock low time, DSCK to DLCK lag and the crossing runs

def test_low_time_of_known_duty():
    for high, low in ((500.0, 500.0), (300.0, 700.0), (700.0, 300.0)):
        waves, rows = synthetic(delays(), high=high)
        figures = pi_report.clock_timing(waves, rows, VDD)
        assert figures["sampler_clock_low_ps"] == pytest.approx(low, abs=1.0)


def test_shortest_low_time_either_clock_either_order():
    for cuts in ({"dsck": 200.0, "esckb": 260.0}, {"dsck": 260.0, "esckb": 200.0}):
        waves, rows = synthetic(delays(), short_low=cuts)
        figures = pi_report.clock_timing(waves, rows, VDD)
        assert figures["sampler_clock_low_ps"] == pytest.approx(200.0, abs=1.0)


def test_longest_lag_either_order():
    for early, late in ((130.0, 110.0), (110.0, 130.0)):
        waves, rows = synthetic(delays(), lag=lambda code: early if code == 10 else late if code == 50 else 80.0)
        figures = pi_report.clock_timing(waves, rows, VDD)
        assert figures["clock_lag_ps"] == pytest.approx(130.0, abs=1.0)


def test_lag_runs_from_dsck_rise_to_the_following_dlck_rise():
    # A DLCK rise 30 ps before its DSCK rise at code 20 leaves the last DSCK rise there to the
    # first DLCK rise of code 21, a period and a step later plus its 80 ps, never -30 ps.
    waves, rows = synthetic(delays(), lag=lambda code: -30.0 if code == 20 else 80.0)
    figures = pi_report.clock_timing(waves, rows, VDD)
    assert figures["clock_lag_ps"] == pytest.approx(PERIOD + STEP + 80.0, abs=1.0)


def test_sweep_prints_the_clock_figures():
    waves, rows = synthetic(delays(), high=400.0, lag=lambda code: 90.0)
    figures, _ = pi_report.measure(waves, rows, VDD)
    assert figures["sampler_clock_low_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["clock_lag_ps"] == pytest.approx(90.0, abs=1.0)


def test_sampler_clock_without_low_phase_fails():
    waves, rows = synthetic(delays())
    time_ps = waves["time"] * 1e12
    stuck = (time_ps > rows[30]["start_ps"] - 100.0) & (time_ps < rows[31]["stop_ps"])
    waves["v(esck)"] = np.where(stuck, VDD, waves["v(esck)"])
    with pytest.raises(ValueError, match="esck has no low phase"):
        pi_report.clock_timing(waves, rows, VDD)


def test_stopped_dlck_fails():
    waves, rows = synthetic(delays(), lag=lambda code: 80.0)
    time_ps = waves["time"] * 1e12
    waves["v(dlck)"] = np.where(time_ps > rows[40]["start_ps"], 0.0, waves["v(dlck)"])
    with pytest.raises(ValueError):
        pi_report.clock_timing(waves, rows, VDD)


def test_crossing_command_line(tmp_path):
    waves, rows = synthetic(delays(), high=450.0, short_pulse="elck", lag=lambda code: 100.0)
    names = ["time"] + [name for name in waves if name != "time"]
    keep = waves["time"] * 1e12 < rows[8]["stop_ps"] + 1.0
    wave_file = tmp_path / "waves.txt"
    np.savetxt(wave_file, np.column_stack([waves[name][keep] for name in names]), header=" ".join(names), comments="")
    schedule_file = tmp_path / "schedule.txt"
    with open(schedule_file, "w") as handle:
        handle.write(" ".join(pi_report.SCHEDULE_COLUMNS) + "\n")
        for row in rows[:9]:
            handle.write(" ".join(str(row[name]) for name in pi_report.SCHEDULE_COLUMNS) + "\n")
    arguments = ["--waves", str(wave_file), "--schedule", str(schedule_file), "--vdd", str(VDD), "--crossing"]
    assert pi_report.main(arguments) == 0

    # a run cut short of its last step fails, as does one without its logic clocks
    short = tmp_path / "short.txt"
    lines = wave_file.read_text().splitlines()
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert pi_report.main(["--waves", str(short), "--schedule", str(schedule_file), "--vdd", str(VDD), "--crossing"]) == 1
    header = lines[0].split()
    column = header.index("v(dlck)")
    dropped = tmp_path / "dropped.txt"
    dropped.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != column)
                                 for line in lines) + "\n")
    assert pi_report.main(["--waves", str(dropped), "--schedule", str(schedule_file), "--vdd", str(VDD), "--crossing"]) == 1


def test_crossing_figures_known_answers():
    waves, rows = synthetic(delays(), high=450.0, short_pulse="elck", lag=lambda code: 100.0)
    # the 120 ps pulse at 26 ns lies after the fifth step and inside the ninth
    figures = pi_report.clock_timing(waves, rows[:5], VDD)
    assert figures["min_pulse_ps"] == pytest.approx(500.0, abs=1.0)
    figures = pi_report.clock_timing(waves, rows[:9], VDD)
    assert figures["min_pulse_ps"] == pytest.approx(120.0, abs=1.0)
    assert figures["sampler_clock_low_ps"] == pytest.approx(550.0, abs=1.0)
    assert figures["clock_lag_ps"] == pytest.approx(100.0, abs=1.0)


def test_crossings_and_vbn_probes_of_the_sweep(tmp_path):
    done = tcl("set steps [schedule 16]\nputs [crossing_ranges $steps]\nputs [crossing_probes $steps]", tmp_path)
    assert done.returncode == 0, done.stderr
    ranges, probes = done.stdout.splitlines()
    # flips in steps 17, 34, 51 and 68, each run from two steps before
    assert ranges == "{15 17} {32 34} {49 51} {66 68}"
    assert probes == "{vbn_crossing0 164.0} {vbn_crossing1 232.0} {vbn_crossing2 300.0} {vbn_crossing3 368.0}"


def test_crossing_deck_holds_vbn_at_the_sweep_level(tmp_path):
    deck = tmp_path / "crossing.sp"
    done = tcl(f"write_pi_deck {deck} header.sp cells.spice [lrange [schedule 16] 15 17] 1.2 4 {{}} 0.4321", tmp_path)
    assert done.returncode == 0, done.stderr
    text = deck.read_text()
    assert ".ic v(vbn)=0.4321" in text
    assert "tran 2p 16.0n 0 20p" in text
    done = tcl(f"write_pi_deck {deck} header.sp cells.spice [lrange [schedule 16] 15 17] 1.2 4 {{{{late 30}}}}", tmp_path)
    assert done.returncode != 0 and "outside the run" in done.stderr


def test_crossing_run_is_read_from_the_last_period_of_its_first_step(tmp_path, capsys):
    # A 120 ps pulse 100 ps after a DLCK fall, early in the first step, is the operating point's
    # start-up and not the crossing. Read from the first step's start, the 100 ps low is the shortest.
    waves, rows = synthetic(delays(), short_pulse="dlck", pulse_at=START + 18.9 * PERIOD)
    part = rows[6:10]
    assert pi_report.clock_timing(waves, part, VDD)["min_pulse_ps"] == pytest.approx(100.0, abs=1.0)
    names = ["time"] + [name for name in waves if name != "time"]
    wave_file = tmp_path / "waves.txt"
    np.savetxt(wave_file, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    schedule_file = tmp_path / "schedule.txt"
    with open(schedule_file, "w") as handle:
        handle.write(" ".join(pi_report.SCHEDULE_COLUMNS) + "\n")
        for row in part:
            handle.write(" ".join(str(row[name]) for name in pi_report.SCHEDULE_COLUMNS) + "\n")
    assert pi_report.main(["--waves", str(wave_file), "--schedule", str(schedule_file), "--vdd", str(VDD),
                           "--crossing"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_pulse_ps"]) == pytest.approx(500.0, abs=1.0)
    with pytest.raises(ValueError, match="must start in the first step"):
        pi_report.clock_timing(waves, part, VDD, start=part[1]["stop_ps"])
