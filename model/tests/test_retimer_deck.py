"""Clock lag, word, decision, setup, hold, current and pin figures of bench/retimer.sp on logic waveforms.

The circuit holds the deck's own test sources and, for every node that the measurement reads, a
source with a known waveform: the samplers' decisions, the retimer's inner nodes, clock pins and
outputs, the words, LOAD, the clocks and the spare elements of the hold sweeps. Each logic clock
reaches its pin over a 100 ps line from a source that the deck moves.
"""

from dataclasses import dataclass, field

import numpy as np
import pytest

from deck_runs import (ROOT, HoldSweep, clock, deck_lines, figures, include, levels, logic, run_control,
                       spice_number)

FIRST = 0.56e-9                 # first DSCK rise at its pin
LAG = 160e-12                   # lag_ps of bench/clock_limits.sp
LOGIC = FIRST + LAG             # first DLCK rise at its pin, once the deck has moved its source
LINE = 100e-12
CYCLE = 1e-9
CYCLES = 42
SLOT = 0.25e-9
SAMPLERS = ("D0", "E0", "D1", "E1")
DEMUXES = ("xdmd0", "xdmd1", "xdme0", "xdme1")
CLOCKS = (("dsck", "dlck"), ("esck", "elck"), ("dsckb", "dlckb"), ("esckb", "elckb"))
CAPTURE_PINS = ("xrt.dlck_p", "xrt.elck_p", "xrt.dlckb_p", "xrt.elckb_p")


def spare_sweeps(flop=(-150e-12, -200e-12), latch=(-120e-12, -170e-12)):
    """Hold sweeps of the spare retimer: its D0 flip-flop and its D1 latch on one D line, 36 edges
    from -365 ps on."""
    return (HoldSweep(*flop, cycles=CYCLES - 1, pin="xspare.dlck_p", data="rdin", output="xspare.d0a",
                      trials=36, start=-365e-12),
            HoldSweep(*latch, cycles=CYCLES - 1, pin="xspare.dlckb_p", data=None, output="xspare.d1a",
                      trials=36, start=-365e-12))


def slot_signs():
    """Sign of the deck's test current at the centre of each 250 ps slot, True for positive."""
    sources = []
    for name in ("iap", "ibp"):
        line = deck_lines("retimer.sp", name).replace("\n+", " ")
        numbers = [spice_number(field) for field in line.split("pwl(", 1)[1].split(")", 1)[0].split()]
        sources.append((np.array(numbers[0::2]), np.array(numbers[1::2])))
    centres = 0.71e-9 + SLOT * np.arange(4 * CYCLES)
    total = sum(np.interp(centres, times, values) for times, values in sources)
    return [bool(value > 0) for value in total], centres


@dataclass
class Retimer:
    """Known waveforms of the bench's nodes. Delays are in seconds after the clock that launches:
    DSCK and its phases for the samplers, DLCK and its phases for the rest."""
    sampler_delays: dict = field(default_factory=lambda: dict.fromkeys(SAMPLERS, 260e-12))
    forced: dict = field(default_factory=dict)          # sampler name: decision it always gives
    inner_delays: dict = field(default_factory=lambda: {"d0a": 150e-12, "e0a": 300e-12,
                                                        "d1a": 120e-12, "e1a": 60e-12})
    capture_delays: dict = field(default_factory=lambda: dict.fromkeys(CAPTURE_PINS, 40e-12))
    stage_delay: float = 100e-12                        # sampler output to the first capture's D
    glitched: tuple = ()                                # inner nodes that glitch before each change
    loads: tuple = (10, 15, 20, 25, 30, 35)             # DLCK edges (from 1) with LOAD high before them
    word_fault: str = ""                                # "swap" RD1 with RE1, or "late" D0 by a cycle
    probe_delays: dict = field(default_factory=lambda: dict.fromkeys(DEMUXES, 20e-12))
    output_delays: dict = field(default_factory=lambda: dict.fromkeys(DEMUXES, 200e-12))
    steer_delays: dict = field(default_factory=lambda: dict.fromkeys(DEMUXES, 150e-12))
    dead_probe: str = ""
    hold: HoldSweep = field(default_factory=lambda: HoldSweep(-50e-12, -100e-12, cycles=CYCLES - 1))
    spare: tuple = field(default_factory=spare_sweeps)
    current: float = 180e-6
    source_resistance: float = 250
    pins: dict = field(default_factory=lambda: {"dl": 12e-15, "dlb": 7e-15, "el": 20e-15, "elb": 4e-15})
    starts: tuple = (130e-12, 190e-12, 145e-12, 175e-12)   # first lag of each logic clock, before the move
    fixed_lag: dict = field(default_factory=dict)       # logic clock: lag of a pin that no source moves
    dead_clock: str = ""                                # clock pin held low

    def __post_init__(self):
        self.signs, self.centres = slot_signs()

    def decision(self, slot):
        """What the sampler of a slot decides there; slot 4 m + q belongs to sampler q."""
        name = SAMPLERS[slot % 4]
        return self.forced.get(name, self.signs[slot])

    def sampler_wave(self, sampler, later=0.0):
        changes = [(0.0, 0)]
        for cycle in range(CYCLES - 1):
            slot = 4 * cycle + sampler
            delay = self.sampler_delays[SAMPLERS[sampler]]
            changes.append((FIRST + cycle * CYCLE + sampler * SLOT + delay + later, int(self.decision(slot))))
        return levels(changes)

    def inner_wave(self, name):
        # d0a and d1a follow DLCK, e0a and e1a ELCK, each with the value its sampler holds then. A
        # node in glitched changes 300 ps early and back 50 ps later before each change.
        sampler = {"d0a": 0, "e0a": 1, "d1a": 2, "e1a": 3}[name]
        launch = 0 if name[0] == "d" else SLOT
        level, crossings = 0, []
        for cycle in range(1, CYCLES - 1):
            value = int(self.decision(4 * (cycle - 1) + sampler))
            if value != level:
                time = LOGIC + cycle * CYCLE + launch + self.inner_delays[name]
                if name in self.glitched:
                    crossings += [time - 0.3e-9, time - 0.25e-9]
                crossings.append(time)
                level = value
        return logic(crossings)

    def word(self, load):
        """DATA and EDGE of the word that loads at DLCK edge load: slots 4 (load - 8) on, even slots
        to DATA and odd ones to EDGE, as the retimer's latency places them."""
        base = 4 * (load - 8)
        data = [self.decision(base + 2 * bit) for bit in range(10)]
        edge = [self.decision(base + 2 * bit + 1) for bit in range(10)]
        if self.word_fault == "swap":
            for bit in range(1, 10, 2):
                data[bit], edge[bit] = edge[bit], data[bit]
        if self.word_fault == "late":
            data[0::2] = [self.decision(base + 2 * bit - 4) for bit in range(0, 10, 2)]
        return data, edge

    def edge_time(self, edge):
        return LOGIC + (edge - 1) * CYCLE

    def word_sources(self):
        lines = []
        words = {load: self.word(load) for load in self.loads}
        for kind, index in (("data", 0), ("edge", 1)):
            for bit in range(10):
                changes = [(0.0, 0)] + [(self.edge_time(load) + 0.4e-9, int(words[load][index][bit]))
                                        for load in self.loads]
                lines.append(f"v{kind}{bit} {kind}{bit} 0 {levels(changes)}")
        crossings = []
        for load in self.loads:
            crossings += [self.edge_time(load) - 0.9e-9, self.edge_time(load) + 0.1e-9]
        lines.append(f"vload load 0 {logic(crossings)}")
        return lines

    def clock_sources(self):
        """Pulse sources as the deck's, whose 60 ps edges cross 30 ps after they start. Each logic
        clock's source feeds its pin over a matched 100 ps line, so the deck's move of the source
        moves the pin. A clock in fixed_lag gets a pin source of its own, which no move reaches."""
        lines = []
        for index, (sampler, logic_clock) in enumerate(CLOCKS):
            start = FIRST + index * SLOT - 30e-12
            lines.append(f"v{sampler} {sampler} 0 {self.pulse(start, sampler)}")
            source = start + self.starts[index] - LINE
            lines.append(f"v{logic_clock} {logic_clock}_src 0 {self.pulse(source, logic_clock)}")
            if logic_clock in self.fixed_lag:
                lines += [f"rline_{logic_clock} {logic_clock}_src 0 50",
                          f"vfixed_{logic_clock} {logic_clock} 0 "
                          f"{self.pulse(start + self.fixed_lag[logic_clock], logic_clock)}"]
            else:
                lines += [f"tline_{logic_clock} {logic_clock}_src 0 {logic_clock} 0 z0=50 td={LINE:g}",
                          f"rline_{logic_clock} {logic_clock} 0 50"]
        for pin in CAPTURE_PINS:
            phase = CAPTURE_PINS.index(pin) * SLOT
            lines.append(f"v{pin.replace('.', '_')} {pin} 0 "
                         f"{clock(LOGIC + phase + self.capture_delays[pin], CYCLES - 1)}")
        return lines

    def pulse(self, start, name):
        if name == self.dead_clock:
            return "0"
        return f"pulse(0 1.2 {start:.6g} 60p 60p 0.44n 1n)"

    def demux_sources(self):
        lines = []
        for index, (cell, din) in enumerate(zip(DEMUXES, ("rd0", "rd1", "re0", "re1"))):
            probe = "0" if cell == self.dead_probe else clock(LOGIC + self.probe_delays[cell], CYCLES - 1)
            lines.append(f"v{cell}_ck_p {cell}.ck_p 0 {probe}")
            toggles = [LOGIC + cycle * CYCLE + self.output_delays[cell] for cycle in range(1, CYCLES - 1)]
            lines.append(f"v{din} {din} 0 {logic(toggles, index % 2)}")
            for node in range(5):
                toggles = [LOGIC + cycle * CYCLE + self.steer_delays[cell] for cycle in range(1, CYCLES - 1)]
                lines.append(f"v{cell}_mx{node} {cell}.mx{node} 0 {logic(toggles, node % 2)}")
        return lines

    def circuit(self):
        lines = ["vsup vdd 0 1.2", deck_lines("retimer.sp", r"\.csparam"),
                 "vrestp restp 0 0.851", "vrestn restn 0 0.849",
                 f"rp restp inp {self.source_resistance}", f"rn restn inn {self.source_resistance}",
                 deck_lines("retimer.sp", "iap"), deck_lines("retimer.sp", "ibp")]
        lines += self.clock_sources()
        for index, name in enumerate(("d0", "e0", "d1", "e1")):
            lines += [f"v{name} {name} 0 {self.sampler_wave(index)}",
                      f"v{name}d xrt.{name}d 0 {self.sampler_wave(index, self.stage_delay)}"]
        for name in ("d0a", "e0a", "d1a", "e1a"):
            lines.append(f"v{name} xrt.{name} 0 {self.inner_wave(name)}")
        lines += self.word_sources() + self.demux_sources() + self.hold.sources()
        for sweep in self.spare:
            lines += sweep.sources()
        lines += ["virt vdd vdd_rt 0", f"irt vdd_rt 0 dc {self.current:g}"]
        for pin, node in (("dl", "dlck"), ("dlb", "dlckb"), ("el", "elck"), ("elb", "elckb")):
            lines += [f"vp{pin} {node} {node}_rt 0", f"rpin_{pin} {node}_rt {node}_pin 500",
                      f"cpin_{pin} {node}_pin 0 {self.pins[pin]:g}"]
        return "\n".join(lines) + "\n"

    def checked_slots(self):
        """(slot, word bit differs from its decision) of every bit the words hold."""
        found = []
        for load in self.loads:
            data, edge = self.word(load)
            for bit in range(10):
                for slot, value in ((4 * (load - 8) + 2 * bit, data[bit]), (4 * (load - 8) + 2 * bit + 1, edge[bit])):
                    found.append((slot, value != self.decision(slot)))
        return found


def run_retimer(folder, retimer):
    limits = include(folder, ROOT / "bench" / "clock_limits.sp")
    return run_control(folder, "retimer.sp", f"{limits}\n{retimer.circuit()}")


def test_passes_a_correct_retimer(tmp_path):
    retimer = Retimer()
    code, text = run_retimer(tmp_path, retimer)
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["bits_checked"] == 120
    assert found["decision_errors"] == 0
    assert found["large_decision_errors"] == 0
    assert found["measure_failures"] == 0
    assert found["transimpedance_ohm"] == pytest.approx(500, rel=1e-3)
    assert found["ctle_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["input_cm_v"] == pytest.approx(0.85, abs=1e-6)

    # Setup to the next DLCK edge is a cycle less the delay from DLCK, and 750 ps less it from ELCK.
    assert "setup_d0_ps" not in found
    assert found["setup_d0a_ps"] == pytest.approx(1000 - 150, abs=1)
    assert found["setup_e0a_ps"] == pytest.approx(750 - 300, abs=1)
    assert found["setup_d1a_ps"] == pytest.approx(1000 - 120, abs=1)
    assert found["setup_e1a_ps"] == pytest.approx(750 - 60, abs=1)
    assert found["setup_slack_ps"] == pytest.approx(750 - 300, abs=1)

    # Every logic clock was moved onto the stated lag.
    for name in ("dlck", "elck", "dlckb", "elckb"):
        assert found[f"lag_{name}_ps"] == pytest.approx(160, abs=0.5)
    assert abs(found["lag_error_ps"]) < 0.5

    # Each sampler output changes 260 ps after its sampler clock, 60 ps after its capture pin,
    # which rises 40 ps after its logic clock, and reaches the element's D 100 ps later. With
    # the delay stage the flip-flop needs -145 ps and the latch -105 ps.
    assert found["retimer_flop_hold_ps"] == pytest.approx(-145, abs=0.5)
    assert found["retimer_latch_hold_ps"] == pytest.approx(-105, abs=0.5)
    for name in ("d0", "e0", "d1", "e1"):
        assert found[f"hold_sampler_{name}_interval_ps"] == pytest.approx(60, abs=1)
        assert found[f"setup_sampler_{name}_ps"] == pytest.approx(840, abs=1)
    assert found["hold_sampler_d0_ps"] == pytest.approx(205, abs=1)
    assert found["hold_sampler_e1_ps"] == pytest.approx(165, abs=1)
    assert found["hold_sampler_margin_ps"] == pytest.approx(165, abs=1)
    assert found["setup_sampler_ps"] == pytest.approx(840, abs=1)

    assert found["retimer_current_ua"] == pytest.approx(180, rel=1e-4)
    assert found["retimer_dlck_pin_ff"] == pytest.approx(12, rel=0.02)
    assert found["retimer_dlckb_pin_ff"] == pytest.approx(7, rel=0.02)
    assert found["retimer_elck_pin_ff"] == pytest.approx(20, rel=0.02)
    assert found["retimer_elckb_pin_ff"] == pytest.approx(4, rel=0.02)


# The worst setup is on D1A in the first case and on E0A in the second.
@pytest.mark.parametrize("delays, worst", [
    ({"d0a": 150e-12, "e0a": 60e-12, "d1a": 600e-12, "e1a": 60e-12}, "d1a"),
    ({"d0a": 150e-12, "e0a": 500e-12, "d1a": 600e-12, "e1a": 60e-12}, "e0a"),
])
def test_setup_picks_the_worst_node(tmp_path, delays, worst):
    code, text = run_retimer(tmp_path, Retimer(inner_delays=delays))
    assert code == 0, text[-3000:]
    found = figures(text)
    expected = {name: (1000 if name[0] == "d" else 750) - delay * 1e12 for name, delay in delays.items()}
    for name, value in expected.items():
        assert found[f"setup_{name}_ps"] == pytest.approx(value, abs=1)
    assert found["setup_slack_ps"] == pytest.approx(expected[worst], abs=1)
    assert min(expected, key=expected.get) == worst


def test_setup_takes_the_last_change_before_the_edge(tmp_path):
    # D1A changes 600 ps after DLCK and, before that, glitches at 300 ps
    delays = {"d0a": 150e-12, "e0a": 60e-12, "d1a": 600e-12, "e1a": 60e-12}
    code, text = run_retimer(tmp_path, Retimer(inner_delays=delays, glitched=("d1a",)))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["setup_d1a_ps"] == pytest.approx(400, abs=1)
    assert found["setup_slack_ps"] == pytest.approx(400, abs=1)


def test_counts_a_stream_one_cycle_late(tmp_path):
    retimer = Retimer(word_fault="late")
    expected = sum(wrong for _, wrong in retimer.checked_slots())
    assert expected > 10
    code, text = run_retimer(tmp_path, retimer)
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["bits_checked"] == 120
    assert found["decision_errors"] == 0
    assert found["retimer_errors"] == expected


def test_counts_swapped_d1_and_e1(tmp_path):
    retimer = Retimer(word_fault="swap")
    expected = sum(wrong for _, wrong in retimer.checked_slots())
    assert expected > 10 and expected % 2 == 0
    code, text = run_retimer(tmp_path, retimer)
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["decision_errors"] == 0
    assert found["retimer_errors"] == expected


@pytest.mark.parametrize("sampler, decision", [("D1", False), ("E0", True)])
def test_counts_wrong_decisions_of_one_sampler(tmp_path, sampler, decision):
    # A sampler that always decides one way is wrong wherever the current has the other sign, in
    # the 1 mV part and in the 200 mV part after 22.65 ns alike. The retimer passes it on unchanged.
    # Its output never changes, so its first capture has no hold figure and the run is void.
    retimer = Retimer(forced={sampler: decision})
    index = SAMPLERS.index(sampler)
    wrong = [slot for slot, _ in retimer.checked_slots() if slot % 4 == index and retimer.signs[slot] != decision]
    large = [slot for slot in wrong if retimer.centres[slot] > 22.65e-9]
    assert 0 < len(large) < len(wrong)
    code, text = run_retimer(tmp_path, retimer)
    assert code != 0
    found = figures(text)
    assert found["measure_failures"] == 1
    assert found[f"hold_sampler_{sampler.lower()}_interval_ps"] == pytest.approx(1e12)
    assert found["retimer_errors"] == 0
    assert found["decision_errors"] == len(wrong)
    assert found["large_decision_errors"] == len(large)


def test_fails_when_no_word_is_loaded(tmp_path):
    code, text = run_retimer(tmp_path, Retimer(loads=()))
    assert code != 0
    found = figures(text)
    assert found["bits_checked"] == 0
    assert found["measure_failures"] >= 1


# Hold of the same-edge transfers into demux5: the latest clock pin against the earliest change.
@pytest.mark.parametrize("late", ["xdme1", "xdmd0"])
def test_hold_picks_the_worst_demux(tmp_path, late):
    # RD0 to RE1 change 200 ps after DLCK and the word flip-flops' D 150 ps after it, so against a
    # 60 ps clock pin the intervals are 140 ps and 90 ps, and 180 ps and 130 ps against a 20 ps one.
    probes = dict.fromkeys(DEMUXES, 20e-12)
    probes[late] = 60e-12
    code, text = run_retimer(tmp_path, Retimer(probe_delays=probes))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["hold_retimer_interval_ps"] == pytest.approx(140, abs=1)
    assert found["hold_load_interval_ps"] == pytest.approx(90, abs=1)


@pytest.mark.parametrize("early", ["xdmd1", "xdme0"])
def test_hold_picks_the_earliest_change(tmp_path, early):
    outputs = dict.fromkeys(DEMUXES, 200e-12)
    outputs[early] = 90e-12
    steers = dict.fromkeys(DEMUXES, 150e-12)
    steers[DEMUXES[3 - DEMUXES.index(early)]] = 40e-12
    code, text = run_retimer(tmp_path, Retimer(output_delays=outputs, steer_delays=steers))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["hold_retimer_interval_ps"] == pytest.approx(90 - 20, abs=1)
    assert found["hold_load_interval_ps"] == pytest.approx(40 - 20, abs=1)


# Rising edges are kept from 50 ps before the clock and falling ones from 100 ps before it, then
# the other way round. Rising edges lie at -215, -195 ... -35 ps, falling ones at -205 ... -25 ps.
@pytest.mark.parametrize("rise, fall, expected", [(-50e-12, -100e-12, -35e-12), (-100e-12, -50e-12, -45e-12)])
def test_flop_hold_takes_the_later_sign(tmp_path, rise, fall, expected):
    hold = HoldSweep(rise, fall, cycles=CYCLES - 1)
    need = hold.need()
    assert need == pytest.approx(expected, abs=1e-15)
    code, text = run_retimer(tmp_path, Retimer(hold=hold))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["flop_hold_ps"] == pytest.approx(need * 1e12, abs=0.5)
    assert found["hold_retimer_margin_ps"] == pytest.approx(180 - need * 1e12, abs=1)
    assert found["hold_load_margin_ps"] == pytest.approx(130 - need * 1e12, abs=1)


def test_flop_hold_below_the_sweep_takes_the_first_kept_edge(tmp_path):
    # No edge is taken, so each sign's need is its earliest edge, and falling edges start later.
    hold = HoldSweep(-400e-12, -300e-12, cycles=CYCLES - 1)
    assert hold.need() == pytest.approx(-205e-12, abs=1e-15)
    code, text = run_retimer(tmp_path, Retimer(hold=hold))
    assert code == 0, text[-3000:]
    assert figures(text)["flop_hold_ps"] == pytest.approx(-205, abs=0.5)


def test_flop_hold_ignores_a_kept_edge_before_a_taken_one(tmp_path):
    # The rising edge at -115 ps is kept, but those at -95 to -55 ps are taken again.
    hold = HoldSweep(-50e-12, -100e-12, cycles=CYCLES - 1, stray=(10,))
    assert hold.edges()[10] == (pytest.approx(-115e-12), True, True)
    assert hold.need() == pytest.approx(-35e-12, abs=1e-15)
    code, text = run_retimer(tmp_path, Retimer(hold=hold))
    assert code == 0, text[-3000:]
    assert figures(text)["flop_hold_ps"] == pytest.approx(-35, abs=0.5)


def test_fails_when_the_flop_takes_every_edge(tmp_path):
    code, text = run_retimer(tmp_path, Retimer(hold=HoldSweep(-50e-12, 100e-12, cycles=CYCLES - 1)))
    assert code != 0
    assert figures(text)["measure_failures"] >= 1


def test_fails_when_the_test_current_moves_nothing(tmp_path):
    code, text = run_retimer(tmp_path, Retimer(source_resistance=1))
    assert code != 0
    assert "moves the pins by too little" in text
    assert "retimer_errors" not in figures(text)


def test_fails_without_a_demux_clock_pin(tmp_path):
    code, text = run_retimer(tmp_path, Retimer(dead_probe="xdme0"))
    assert code != 0
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["measure_failures"] >= 1


# First capture: the earliest sampler output against its element's need, in both orders of the
# flip-flop and latch streams. E0 changes 10 ps after its flip-flop's pin (margin 155 ps), or E1
# 40 ps after its latch's pin (margin 145 ps), and every other stream 60 ps after (165 ps at least).
@pytest.mark.parametrize("early, delay, margin", [("E0", 210e-12, 155), ("E1", 240e-12, 145)])
def test_sampler_hold_picks_the_worst_stream(tmp_path, early, delay, margin):
    delays = dict.fromkeys(SAMPLERS, 260e-12)
    delays[early] = delay
    code, text = run_retimer(tmp_path, Retimer(sampler_delays=delays))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found[f"hold_sampler_{early.lower()}_interval_ps"] == pytest.approx(delay * 1e12 - 200, abs=1)
    assert found["hold_sampler_margin_ps"] == pytest.approx(margin, abs=1)
    assert found[f"setup_sampler_{early.lower()}_ps"] == pytest.approx(1000 - (delay * 1e12 - 100), abs=1)
    assert found["setup_sampler_ps"] == pytest.approx(840, abs=1)


# A stream that reaches D1's latch 500 ps after its pin, or E0's flip-flop 450 ps after, has the least setup.
@pytest.mark.parametrize("late, delay", [("D1", 600e-12), ("E0", 550e-12)])
def test_sampler_setup_picks_the_latest_stream(tmp_path, late, delay):
    delays = dict.fromkeys(SAMPLERS, 260e-12)
    delays[late] = delay
    code, text = run_retimer(tmp_path, Retimer(sampler_delays=delays))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["retimer_errors"] == 0
    assert found["setup_sampler_ps"] == pytest.approx(1000 - (delay * 1e12 - 100), abs=1)
    assert found["hold_sampler_margin_ps"] == pytest.approx(165, abs=1)


@pytest.mark.parametrize("late", ["xrt.dlck_p", "xrt.elckb_p"])
def test_sampler_hold_takes_the_latest_capture_pin(tmp_path, late):
    # A capture pin 90 ps after its logic clock leaves its stream 10 ps of hold interval.
    pins = dict.fromkeys(CAPTURE_PINS, 40e-12)
    pins[late] = 90e-12
    code, text = run_retimer(tmp_path, Retimer(capture_delays=pins))
    assert code == 0, text[-3000:]
    found = figures(text)
    need = -145 if late == "xrt.dlck_p" else -105
    assert found["hold_sampler_margin_ps"] == pytest.approx(10 - need, abs=1)


def test_sampler_hold_goes_negative_when_the_output_leads_the_pin(tmp_path):
    # D1 changes 60 ps after DSCKB, 140 ps before its latch closes: a hold failure, not a setup.
    delays = dict.fromkeys(SAMPLERS, 260e-12)
    delays["D1"] = 60e-12
    code, text = run_retimer(tmp_path, Retimer(sampler_delays=delays))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["hold_sampler_d1_interval_ps"] == pytest.approx(-140, abs=1)
    assert found["hold_sampler_margin_ps"] == pytest.approx(-140 + 105, abs=1)


def test_retimer_element_needs_follow_their_sweeps(tmp_path):
    # Flip-flop and latch needs swapped against the default: -105 and -145 ps.
    code, text = run_retimer(tmp_path, Retimer(spare=spare_sweeps((-120e-12, -170e-12), (-150e-12, -200e-12))))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["retimer_flop_hold_ps"] == pytest.approx(-105, abs=0.5)
    assert found["retimer_latch_hold_ps"] == pytest.approx(-145, abs=0.5)
    assert found["hold_sampler_margin_ps"] == pytest.approx(165, abs=1)


def test_fails_when_the_spare_latch_takes_every_edge(tmp_path):
    code, text = run_retimer(tmp_path, Retimer(spare=spare_sweeps(latch=(-50e-12, 100e-12))))
    assert code != 0
    assert figures(text)["measure_failures"] >= 1


# Lag: a pin that the moved source does not reach keeps its own lag.
@pytest.mark.parametrize("clock_pin, lag", [("elck", 161.5e-12), ("dlckb", 158.6e-12)])
def test_accepts_a_lag_within_two_ps(tmp_path, clock_pin, lag):
    code, text = run_retimer(tmp_path, Retimer(fixed_lag={clock_pin: lag}))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found[f"lag_{clock_pin}_ps"] == pytest.approx(lag * 1e12, abs=0.5)
    assert found["lag_error_ps"] == pytest.approx(lag * 1e12 - 160, abs=0.5)


@pytest.mark.parametrize("clock_pin, lag", [("elck", 163e-12), ("dlck", 157e-12), ("elckb", 320e-12)])
def test_stops_on_a_wrong_lag(tmp_path, clock_pin, lag):
    code, text = run_retimer(tmp_path, Retimer(fixed_lag={clock_pin: lag}))
    assert code != 0
    assert "more than lag_ps at its pins" in text
    assert "retimer_errors" not in figures(text)


@pytest.mark.parametrize("dead", ["elckb", "dsck"])
def test_stops_without_a_clock_edge(tmp_path, dead):
    code, text = run_retimer(tmp_path, Retimer(dead_clock=dead))
    assert code != 0
    assert "no rising edge" in text
    assert "retimer_errors" not in figures(text)


def test_sampler_setup_when_the_element_input_changes_at_the_edge(tmp_path):
    # D0 changes 99 ps before its flip-flop's pin and, 100 ps later, 1 ps after it at the
    # flip-flop's D, which the next edge takes with 999 ps of setup.
    delays = dict.fromkeys(SAMPLERS, 260e-12)
    delays["D0"] = 101e-12
    code, text = run_retimer(tmp_path, Retimer(sampler_delays=delays))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["hold_sampler_d0_interval_ps"] == pytest.approx(-99, abs=1)
    assert found["setup_sampler_d0_ps"] == pytest.approx(999, abs=1)
    assert found["measure_failures"] == 0
