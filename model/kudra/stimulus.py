"""Bench source and bench clocks of the lane, shared by the lane deck and the model."""

import numpy as np

# Data source
UI = 500e-12
RAMP = 100e-12                 # linear 0-100 % ramp, 60 ps from 20 to 80 %
COMMON_MODE = 0.8
OPEN_CIRCUIT_VPPD = 0.4        # behind 50 ohm legs, so 200 mVppd into a matched 100 ohm load
SOURCE_LEG_OHMS = 50.0
START = 4e-9                   # both legs sit at the common mode until here
PREAMBLE_BITS = 40
PRBS_BITS = 170                # one period of 127, room for the latency and two edge codes' votes
PRBS_SEED = 0x7F               # all ones, so the pattern opens with seven ones

# Bench clocks
CLOCK_PERIOD = 1e-9
CLOCK_FIRST_RISE = 1e-9        # 50 % crossing of the first CKI rise
CLOCK_NAMES = ("CKI", "CKQ", "CKIB", "CKQB")
CLOCK_SOURCE_OHMS = 50.0


def prbs7(count, seed=PRBS_SEED):
    """PRBS7 of x^7 + x^6 + 1, Fibonacci form, first bit the seed's bit 6."""
    if not isinstance(count, (int, np.integer)) or isinstance(count, bool) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit state, got {seed!r}")
    state = int(seed)
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def lane_bits():
    """Bits the lane sends and the index of the first PRBS bit."""
    preamble = [1 - (index % 2) for index in range(PREAMBLE_BITS)]
    return preamble + prbs7(PRBS_BITS), PREAMBLE_BITS


def bit_boundaries(count=None, start=START):
    """Source 50 % crossing times: bit n starts at element n, the last element ends the pattern."""
    if count is None:
        count = len(lane_bits()[0])
    return start + UI * np.arange(count + 1)


def prbs_start_time():
    return START + PREAMBLE_BITS * UI


def lane_end_time():
    return bit_boundaries()[-1] + RAMP / 2


def differential_levels(bits):
    """Open-circuit differential level of each bit, in volts."""
    levels = []
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, got {bit!r}")
        levels.append(OPEN_CIRCUIT_VPPD / 2 if bit else -OPEN_CIRCUIT_VPPD / 2)
    return levels


def _number(value):
    return f"{value:.12g}"


def data_points(bits=None, start=START):
    """Corner points (time, open-circuit differential voltage) of the data source.

    The differential is zero before the first bit and after the last one, and
    every change is a linear ramp centred on its bit boundary.
    """
    if bits is None:
        bits = lane_bits()[0]
    levels = [0.0] + differential_levels(bits) + [0.0]
    boundaries = bit_boundaries(len(bits), start)
    if boundaries[0] - RAMP / 2 <= 0.0:
        raise ValueError(f"start {start:g} s leaves no room for the first ramp")
    points = [(0.0, 0.0)]
    for index, boundary in enumerate(boundaries):
        before, after = levels[index], levels[index + 1]
        if before != after:
            points.append((boundary - RAMP / 2, before))
            points.append((boundary + RAMP / 2, after))
    return points


def data_pwl(bits=None, start=START, common_mode=COMMON_MODE):
    """ngspice PWL text of the positive and negative open-circuit source legs."""
    points = data_points(bits, start)
    legs = []
    for sign in (1, -1):
        pairs = " ".join(f"{_number(time)} {_number(common_mode + sign * value / 2)}" for time, value in points)
        legs.append(f"pwl({pairs})")
    return legs[0], legs[1]


def clock_rising_times(name="CKI", cycles=None):
    """50 % rising crossings of a bench clock, in absolute time."""
    if name not in CLOCK_NAMES:
        raise ValueError(f"no bench clock {name!r}, expected one of {CLOCK_NAMES}")
    if cycles is None:
        cycles = clock_cycles()
    offset = CLOCK_NAMES.index(name) * CLOCK_PERIOD / 4
    return CLOCK_FIRST_RISE + offset + CLOCK_PERIOD * np.arange(cycles)


def clock_cycles(stop=None):
    """Clock cycles that cover the lane stimulus (or the given stop time)."""
    stop = lane_end_time() if stop is None else stop
    return int(np.ceil((stop - CLOCK_FIRST_RISE) / CLOCK_PERIOD)) + 1


def clock_pwl(name, level="{vdd}", cycles=None):
    """ngspice PWL text of one bench clock, 0 to level, 50 % duty.

    level is written as given, so "{vdd}" keeps the deck's supply parameter.
    Every clock sits at its idle level from time 0 until its first edge.
    """
    level = str(level)
    if not level.strip():
        raise ValueError("clock level is empty")
    rises = clock_rising_times(name, cycles)

    # Complements idle high and fall half a period before each of their rises
    if name.endswith("B"):
        points = [(0.0, level)]
        for rise in rises:
            points += [(rise - CLOCK_PERIOD / 2 - RAMP / 2, level), (rise - CLOCK_PERIOD / 2 + RAMP / 2, "0"),
                       (rise - RAMP / 2, "0"), (rise + RAMP / 2, level)]
    else:
        points = [(0.0, "0")]
        for rise in rises:
            points += [(rise - RAMP / 2, "0"), (rise + RAMP / 2, level),
                       (rise + CLOCK_PERIOD / 2 - RAMP / 2, level), (rise + CLOCK_PERIOD / 2 + RAMP / 2, "0")]
    return "pwl(" + " ".join(f"{_number(time)} {value}" for time, value in points) + ")"


def source_lines(data_nodes=("src_p", "src_n"), clock_nodes=None, level="{vdd}", ground="0", stop=None):
    """SPICE lines of the bench data source and clocks, each behind its 50 ohm leg.

    data_nodes are the channel input nodes, clock_nodes maps CKI, CKQ, CKIB and
    CKQB to the nodes they drive (all four when None, named in lower case).
    The clocks run up to stop, by default the end of the data.
    """
    if clock_nodes is None:
        clock_nodes = {name: name.lower() for name in CLOCK_NAMES}
    unknown = sorted(set(clock_nodes) - set(CLOCK_NAMES))
    if unknown:
        raise ValueError(f"no bench clocks {unknown}")
    positive, negative = data_pwl()
    lines = [
        f"vbench_datap bench_data_p {ground} {positive}",
        f"rbench_datap bench_data_p {data_nodes[0]} {_number(SOURCE_LEG_OHMS)}",
        f"vbench_datan bench_data_n {ground} {negative}",
        f"rbench_datan bench_data_n {data_nodes[1]} {_number(SOURCE_LEG_OHMS)}",
    ]
    cycles = clock_cycles(stop)
    for name, node in clock_nodes.items():
        tag = name.lower()
        lines.append(f"vbench_{tag} bench_{tag} {ground} {clock_pwl(name, level, cycles)}")
        lines.append(f"rbench_{tag} bench_{tag} {node} {_number(CLOCK_SOURCE_OHMS)}")
    return "\n".join(lines) + "\n"
