"""Word, division, restart, delay, hold, current and pin figures of bench/demux.sp on logic waveforms.

Every node that the measurement reads is a source with a known waveform: DLCK, the four DIN
streams, the words, LOAD and CLK200 of the divider, the three restarted dividers, the demux5 cells'
clock pins and word flip-flop inputs, and the spare flip-flop of the hold sweep.
"""

from dataclasses import dataclass, field

import pytest

from deck_runs import HoldSweep, clock, figures, levels, logic, run_control

FIRST = 0.56e-9
CYCLE = 1e-9
CYCLES = 30
CELLS = ("xdm0", "xdm1", "xdm2", "xdm3")


def stream(seed, count=CYCLES + 1):
    """Bits of a PRBS7 from a seed, one per DLCK edge."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


@dataclass
class Demux:
    """Known waveforms of the bench's nodes. Delays are in seconds after the DLCK edge."""
    loads: tuple = (2, 7, 12, 17, 22, 27)               # DLCK edges (from 1) with LOAD high before them
    load_cycles: int = 1
    clock_loads: tuple = None                           # loads that CLK200 follows, when not loads
    delay: float = 300e-12                              # word bit i changes delay + i spread after DLCK
    spread: float = 100e-12
    swapped: str = ""                                   # cell whose Q[1] and Q[2] are exchanged
    clock_delay: float = 70e-12                         # CLK200 after DLCK
    restarts: tuple = ("cycle", "cycle", "cycle")       # dividers from 010, 101, 111: cycle, wide, caught
    probe_delays: dict = field(default_factory=lambda: dict.fromkeys(CELLS, 20e-12))
    steer_delays: dict = field(default_factory=lambda: dict.fromkeys(CELLS, 150e-12))
    din_delays: tuple = (200e-12, 200e-12, 200e-12, 200e-12)
    hold: HoldSweep = field(default_factory=lambda: HoldSweep(-50e-12, -100e-12, cycles=CYCLES - 1))
    dead_hold_clock: bool = False
    currents: tuple = (35e-6, 60e-6)                    # demux5 and div5 supply
    pins: tuple = (9e-15, 15e-15)                       # demux5 and div5 clock pins

    def __post_init__(self):
        self.bits = [stream(seed) for seed in (0x5A, 0x33, 0x71, 0x0F)]

    def edge_time(self, edge):
        return FIRST + (edge - 1) * CYCLE

    def din(self, index, edge):
        """DIN of one demux5 just before DLCK edge edge; it changes din_delays after each edge."""
        return self.bits[index][edge]

    def word(self, index, load):
        """Q[0] to Q[4] of the word that loads at DLCK edge load: DIN before edges load - 4 to load."""
        word = [self.din(index, load - 4 + bit) for bit in range(5)]
        if CELLS[index] == self.swapped:
            word[1], word[2] = word[2], word[1]
        return word

    def divider_lines(self, load_node, clock_node, loads, load_cycles, clock_loads):
        """LOAD high over the cycles before each of loads, CLK200 high from the edge three before each
        of clock_loads to that edge itself, each clock_delay after DLCK."""
        crossings, clock = [], []
        for load in loads:
            crossings += [self.edge_time(load) - 0.9e-9, self.edge_time(load + load_cycles - 1) + 0.1e-9]
        for load in clock_loads:
            if load > 3:
                clock += [self.edge_time(load - 3) + self.clock_delay, self.edge_time(load) + self.clock_delay]
        return [f"v{load_node} {load_node} 0 {logic(crossings)}", f"v{clock_node} {clock_node} 0 {logic(clock)}"]

    def circuit(self):
        lines = ["vsup vdd 0 1.2", f"vclk dlck 0 {clock(FIRST, CYCLES)}"]

        # DIN streams and words
        for index in range(4):
            changes = [(0.0, self.din(index, 1))] + [(self.edge_time(edge) + self.din_delays[index],
                                                      self.din(index, edge + 1))
                                                     for edge in range(1, CYCLES)]
            lines.append(f"vdin{index} din{index} 0 {levels(changes)}")
            for bit in range(5):
                changes = [(0.0, 0)] + [(self.edge_time(load) + self.delay + bit * self.spread,
                                         self.word(index, load)[bit]) for load in self.loads if load >= 5]
                lines.append(f"vw{index}{bit} w{index}{bit} 0 {levels(changes)}")

        # divider, and the restarted ones: in the cycle a DLCK edge later, the same with LOAD two
        # cycles wide, or caught in 010 and 101, where CLK200 toggles every cycle and LOAD stays low
        clock_loads = self.loads if self.clock_loads is None else self.clock_loads
        lines += self.divider_lines("load", "clk200", self.loads, self.load_cycles, clock_loads)
        for state, restart in zip((2, 5, 7), self.restarts):
            later = [load + 1 for load in clock_loads]
            if restart in ("cycle", "wide"):
                lines += self.divider_lines(f"load{state}", f"clk{state}", later, 1 + (restart == "wide"), later)
            else:
                toggles = [self.edge_time(edge) + self.clock_delay for edge in range(1, CYCLES)]
                lines += [f"vload{state} load{state} 0 0", f"vclk{state} clk{state} 0 {logic(toggles)}"]

        # clock pins and word flip-flop inputs of the demux5 cells, and the hold sweep
        for cell in CELLS:
            lines.append(f"v{cell}_ck_p {cell}.ck_p 0 {clock(FIRST + self.probe_delays[cell], CYCLES)}")
            for node in range(4):
                toggles = [FIRST + cycle * CYCLE + self.steer_delays[cell] for cycle in range(1, CYCLES - 1)]
                lines.append(f"v{cell}_mx{node} {cell}.mx{node} 0 {logic(toggles, node % 2)}")
        hold = self.hold.sources()
        if self.dead_hold_clock:
            hold[0] = "vhold_ck_p xhold.ck_p 0 0"
        lines += hold

        # supplies and clock pins of one demux5 and the divider
        for name, current, pin in zip(("dm", "dv"), self.currents, self.pins):
            lines += [f"vid{name[1]} vdd vdd_{name} 0", f"isupply_{name} vdd_{name} 0 dc {current:g}",
                      f"vick{name[1]} dlck ck_{name} 0", f"rpin_{name} ck_{name} pin_{name} 500",
                      f"cpin_{name} pin_{name} 0 {pin:g}"]
        return "\n".join(lines) + "\n"


def run_demux(folder, demux):
    return run_control(folder, "demux.sp", demux.circuit())


def test_passes_a_correct_demultiplexer(tmp_path):
    code, text = run_demux(tmp_path, Demux())
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["demux_bits_checked"] == 80
    assert found["measure_failures"] == 0
    assert found["load_ok"] == 1
    assert found["recover_ok"] == 1
    assert found["recover_states"] == 3
    assert found["clk200_period_ns"] == pytest.approx(5, abs=1e-3)
    assert found["clk200_high_ns"] == pytest.approx(3, abs=1e-3)
    assert found["load_period_ns"] == pytest.approx(5, abs=1e-3)
    assert found["load_width_ns"] == pytest.approx(1, abs=1e-3)
    assert found["din_after_clock_ps"] == pytest.approx(200 - 20, abs=1)

    # The sampled current of a 20 ps clock edge into a pin integrates about 1 % short.
    assert found["demux_current_ua"] == pytest.approx(35, rel=1e-4)
    assert found["div5_current_ua"] == pytest.approx(60, rel=1e-4)
    assert found["demux_clock_pin_ff"] == pytest.approx(9, rel=0.02)
    assert found["div5_clock_pin_ff"] == pytest.approx(15, rel=0.02)


@pytest.mark.parametrize("delay, spread", [(300e-12, 100e-12), (700e-12, -100e-12)])
def test_word_delay_against_clk200(tmp_path, delay, spread):
    # Q[0] to Q[4] change 300 to 700 ps after DLCK, from either end. CLK200 rises 70 ps after the
    # DLCK edge three before the load and falls 70 ps after the load's edge.
    demux = Demux(delay=delay, spread=spread)
    changed = {bit for index in range(4) for load in demux.loads[2:-1]
               for bit in range(5) if demux.word(index, load)[bit] != demux.word(index, load - 5)[bit]}
    assert changed == set(range(5))
    code, text = run_demux(tmp_path, demux)
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["word_delay_min_ns"] == pytest.approx(3 + 0.3 - 0.07, abs=1e-3)
    assert found["word_delay_max_ns"] == pytest.approx(3 + 0.7 - 0.07, abs=1e-3)
    assert found["word_after_fall_min_ns"] == pytest.approx(0.3 - 0.07, abs=1e-3)
    assert found["word_after_fall_max_ns"] == pytest.approx(0.7 - 0.07, abs=1e-3)


@pytest.mark.parametrize("cell", ["xdm0", "xdm2"])
def test_counts_two_swapped_outputs(tmp_path, cell):
    demux = Demux(swapped=cell)
    index = CELLS.index(cell)
    expected = 2 * sum(demux.word(index, load)[1] != demux.word(index, load)[2] for load in (7, 12, 17, 22))
    assert expected > 0
    code, text = run_demux(tmp_path, demux)
    assert code == 0, text[-3000:]
    assert figures(text)["demux_word_errors"] == expected


@pytest.mark.parametrize("restarts, recovered", [
    (("caught", "caught", "cycle"), 1),
    (("cycle", "caught", "cycle"), 2),
    (("cycle", "cycle", "wide"), 2),
])
def test_flags_a_divider_caught_in_unused_states(tmp_path, restarts, recovered):
    code, text = run_demux(tmp_path, Demux(restarts=restarts))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["recover_ok"] == 0
    assert found["recover_states"] == recovered
    assert found["load_ok"] == 1


def test_flags_a_load_two_cycles_wide(tmp_path):
    code, text = run_demux(tmp_path, Demux(load_cycles=2))
    found = figures(text)
    assert found["load_ok"] == 0
    assert found["load_width_ns"] == pytest.approx(2, abs=1e-3)


def test_fails_when_no_word_is_loaded(tmp_path):
    code, text = run_demux(tmp_path, Demux(loads=()))
    assert code != 0
    assert figures(text)["measure_failures"] >= 1


def test_fails_when_fewer_than_three_words_are_checked(tmp_path):
    # LOAD rises before DLCK edges 2, 7, 27 and 29, so edges 6 to 26 check one word, while CLK200
    # runs on and every crossing that the figures take is there.
    code, text = run_demux(tmp_path, Demux(loads=(2, 7, 27, 29), clock_loads=(2, 7, 12, 17, 22, 27)))
    assert code != 0
    found = figures(text)
    assert found["demux_bits_checked"] == 20
    assert found["measure_failures"] == 1
    assert found["load_period_ns"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("early", ["xdm0", "xdm3"])
def test_hold_picks_the_worst_demux(tmp_path, early):
    # One cell's word flip-flops see D change 80 ps after DLCK and the others' 150 ps, against a
    # 20 ps clock pin; rising D edges are kept out from -50 ps and falling ones from -100 ps.
    steers = dict.fromkeys(CELLS, 150e-12)
    steers[early] = 80e-12
    code, text = run_demux(tmp_path, Demux(steer_delays=steers))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["hold_load_interval_ps"] == pytest.approx(80 - 20, abs=1)
    assert found["flop_hold_ps"] == pytest.approx(-35, abs=0.5)
    assert found["hold_load_margin_ps"] == pytest.approx(60 + 35, abs=1)


@pytest.mark.parametrize("late", ["xdm1", "xdm2"])
def test_hold_takes_the_latest_clock_pin(tmp_path, late):
    probes = dict.fromkeys(CELLS, 20e-12)
    probes[late] = 70e-12
    code, text = run_demux(tmp_path, Demux(probe_delays=probes))
    assert code == 0, text[-3000:]
    assert figures(text)["hold_load_interval_ps"] == pytest.approx(150 - 70, abs=1)


@pytest.mark.parametrize("rise, fall, expected", [(-50e-12, -100e-12, -35e-12), (-100e-12, -50e-12, -45e-12)])
def test_flop_hold_takes_the_later_sign(tmp_path, rise, fall, expected):
    hold = HoldSweep(rise, fall, cycles=CYCLES - 1)
    assert hold.need() == pytest.approx(expected, abs=1e-15)
    code, text = run_demux(tmp_path, Demux(hold=hold))
    assert code == 0, text[-3000:]
    assert figures(text)["flop_hold_ps"] == pytest.approx(expected * 1e12, abs=0.5)


def test_flop_hold_ignores_a_kept_edge_before_a_taken_one(tmp_path):
    # The rising edge at -115 ps is kept, but those at -95 to -55 ps are taken again.
    hold = HoldSweep(-50e-12, -100e-12, cycles=CYCLES - 1, stray=(10,))
    assert hold.need() == pytest.approx(-35e-12, abs=1e-15)
    code, text = run_demux(tmp_path, Demux(hold=hold))
    assert code == 0, text[-3000:]
    assert figures(text)["flop_hold_ps"] == pytest.approx(-35, abs=0.5)


def test_fails_without_the_spare_clock_pin(tmp_path):
    code, text = run_demux(tmp_path, Demux(dead_hold_clock=True))
    assert code != 0
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["measure_failures"] >= 1


@pytest.mark.parametrize("early", [0, 3])
def test_din_after_clock_takes_the_earliest_stream(tmp_path, early):
    # One stream changes 90 ps after DLCK, 70 ps after its cell's clock pin, the others 200 ps after.
    delays = [200e-12] * 4
    delays[early] = 90e-12
    code, text = run_demux(tmp_path, Demux(din_delays=tuple(delays)))
    assert code == 0, text[-3000:]
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["din_after_clock_ps"] == pytest.approx(90 - 20, abs=1)


def test_fails_when_no_din_changes(tmp_path):
    # The word flip-flops' inputs still toggle, so only the DIN figure has nothing to read.
    demux = Demux()
    demux.bits = [[0] * len(bits) for bits in demux.bits]
    code, text = run_demux(tmp_path, demux)
    assert code != 0
    found = figures(text)
    assert found["demux_word_errors"] == 0
    assert found["measure_failures"] >= 1
