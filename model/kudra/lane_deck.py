"""Sources, codes and control block of the transistor lane deck."""

import argparse
import sys

from kudra import stimulus

SETTLE_AFTER = 18e-9           # pipeline latency after the last bit
STATE_STEP = 3e-9              # time per slew limiter state of the edge code step
BRACKET_BIT = 60               # PRBS bit at which the edge code starts to step
SAVED = ["v(clk200)"] + [f"v(data_{bit})" for bit in range(10)] + [f"v(edge_{bit})" for bit in range(10)]
CLOCK_NODES = {"CKI": "cki", "CKQ": "ckq", "CKIB": "ckib", "CKQB": "ckqb"}
TRIMS = ("trim_d0", "trim_e0", "trim_d1", "trim_e1")
LANE_SAVED = SAVED + ["v(xafe.outp)", "v(xafe.outn)", "v(xafe.dsck)", "v(xafe.dsckb)", "v(launch)", "i(vafe)"]

# Calibration transients: each comparator with its sampling clock, read while the far end is still quiet
COMPARATORS = (("d0", "dsck"), ("e0", "esck"), ("d1", "dsckb"), ("e1", "esckb"))
COMPARATOR_NAMES = [comparator for comparator, _ in COMPARATORS]
CALIBRATION_SAVED = [f"v(xafe.{comparator}{side})" for comparator, _ in COMPARATORS for side in ("", "b")] + \
    ["v(xafe.esck)", "v(xafe.esckb)"]
CALIBRATION_STEPS = 7
CALIBRATION_DECISIONS = 3
CALIBRATION_STOP = 6.2e-9
QUIET_UNTIL = stimulus.START - stimulus.RAMP / 2

# The control bits come from the logic, so their drivers draw from the logic's supply and not from vafe.
DRIVER_SUPPLY = "vdd_load"


def bit_string(text, width, what):
    if len(text) != width or set(text) - {"0", "1"}:
        raise ValueError(f"{what} must be {width} characters of 0 and 1, got {text!r}")
    return text


def bit_level(bit):
    return "{vdd}" if bit == "1" else "0"


def driven(name, source):
    """A register's source on name_register and the control_bit driver from it onto the slice's net."""
    return [f"v{name} {name}_register 0 {source}",
            f"x{name} {name}_register {name} {DRIVER_SUPPLY} 0 control_bit"]


def held(name, level):
    """A bit that stays still through the run: its route from the register's static level."""
    return [f"v{name} {name}_register 0 dc {level}",
            f"x{name} {name}_register {name} 0 control_held"]


def level_sources(prefix, bits, still=True):
    """DC levels for a bus given MSB first, onto the deck's bracket-free nets prefix_N. A deck that
    alters them later gives still=False, so that they come from the logic's driver."""
    width = len(bits)
    lines = []
    for position, bit in enumerate(bits):
        index = width - 1 - position
        if still:
            lines += held(f"{prefix}_{index}", bit_level(bit))
        else:
            lines += driven(f"{prefix}_{index}", f"dc {bit_level(bit)}")
    return lines


def trim_bits(code):
    """Sign-magnitude trim code, bit 6 the sign, MSB first."""
    if not -63 <= code <= 63:
        raise ValueError(f"trim code {code} is outside -63 to 63")
    return ("1" if code < 0 else "0") + format(abs(code), "06b")


def stop_time():
    return stimulus.lane_end_time() + SETTLE_AFTER


def bracket_switch_time():
    """First change of the edge code, early enough to leave votes at both codes."""
    return stimulus.prbs_start_time() + BRACKET_BIT * stimulus.UI


def bracket_end_time(states):
    """Time at which the last state of the edge code step is applied."""
    return bracket_switch_time() + (states - 2) * STATE_STEP


def parse_states(text):
    """Interpolator states as POL:WT pairs, comma separated, MSB first."""
    states = []
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 2:
            raise ValueError(f"state {item!r} is not POL:WT")
        states.append((bit_string(parts[0], 2, "pol"), bit_string(parts[1], 16, "wt")))
    if len(states) < 2:
        raise ValueError("the edge code step needs at least two states")
    return states


def stepped_sources(prefix, values, start, step):
    """PWL levels for a bus that takes each value in turn, the first from time 0, the next at start.
    A bit that changes is driven, and one that never does is held."""
    width = len(values[0])
    lines = []
    for position in range(width):
        index = width - 1 - position
        if len({value[position] for value in values}) == 1:
            lines += held(f"{prefix}_{index}", bit_level(values[0][position]))
            continue
        points = [f"0 {bit_level(values[0][position])}"]
        for number in range(1, len(values)):
            if values[number][position] != values[number - 1][position]:
                time = start + (number - 1) * step
                points.append(f"{time:.6g} {bit_level(values[number - 1][position])}")
                points.append(f"{time + 20e-12:.6g} {bit_level(values[number][position])}")
        lines += driven(f"{prefix}_{index}", f"pwl({' '.join(points)})")
    return lines


def source_lines(pid_pol, pid_wt, edge_states, trims=(0, 0, 0, 0), cal="0", calibrate=False):
    lines = ["* bench source and clocks"]
    lines.append(stimulus.source_lines(data_nodes=("chp", "chn"), clock_nodes=CLOCK_NODES, stop=stop_time()).rstrip())

    # launch into a matched load, for the launch amplitude
    lines += ["blaunch launch_open 0 v=v(bench_data_p)-v(bench_data_n)",
              "rlaunch_leg launch_open launch 100",
              "rlaunch_load launch 0 100"]

    lines.append("* codes from the logic")
    lines += level_sources("pid_pol", bit_string(pid_pol, 2, "pid_pol"))
    lines += level_sources("pid_wt", bit_string(pid_wt, 16, "pid_wt"))

    # the edge code steps from two codes below the lock to two above, inside the PRBS
    start = bracket_switch_time()
    lines += stepped_sources("pie_pol", [pol for pol, _ in edge_states], start, STATE_STEP)
    lines += stepped_sources("pie_wt", [wt for _, wt in edge_states], start, STATE_STEP)
    # A calibrating deck alters the trims and releases CAL, so those come from the logic's driver.
    for name, code in zip(TRIMS, trims):
        lines += level_sources(name, trim_bits(code), still=not calibrate)
    lines += driven("cal", f"dc {cal}") if calibrate else held("cal", cal)
    return lines


def lane_run_lines():
    """The PRBS transient and the waves that lane_report reads, for inside a control block."""
    names = ["w_clk200"] + [f"w_data_{bit}" for bit in range(10)] + [f"w_edge_{bit}" for bit in range(10)]
    lets = [f"let {name} = {vector}" for name, vector in zip(names, SAVED)]
    lets += ["let w_outdiff = v(xafe.outp) - v(xafe.outn)", "let w_dsck = v(xafe.dsck)",
             "let w_dsckb = v(xafe.dsckb)", "let w_launch = v(launch)", "let w_iafe = i(vafe)"]
    written = names + ["w_outdiff", "w_dsck", "w_dsckb", "w_launch", "w_iafe"]
    # A 25 ps step limit ran 1.5 times faster than 10 ps on this deck; 60 ps was slower again
    # because of rejected steps.
    return [f"tran 2p {stop_time():.6g} 0 25p",
            *lets,
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            "wrdata lane_waves.txt " + " ".join(written)]


def deck_lines(pid_pol, pid_wt, edge_states, trims=(0, 0, 0, 0)):
    lines = source_lines(pid_pol, pid_wt, edge_states, trims)
    lines += [".control", "set num_threads=1", "save " + " ".join(LANE_SAVED), *lane_run_lines(),
              "rusage totalcputime", ".endc"]
    return "\n".join(lines) + "\n"


def trim_alters(slot, name):
    """Control lines that set the trim sources of one comparator from element slot of the vector codes."""
    lines = [f"let code = codes[{slot}]", "let magnitude = abs(code)",
             "let bit = (code lt 0) * vsup", f"alter v{name}_6 dc = $&bit"]
    for index in range(5, -1, -1):
        lines.append(f"let bit = (floor(magnitude / {2 ** index}) - 2 * floor(magnitude / {2 ** (index + 1)})) * vsup")
        lines.append(f"alter v{name}_{index} dc = $&bit")
    return lines


def decision_lines(slot, comparator, clock):
    """Reads of one comparator after a calibration transient, counted into the constant plot.

    Decision k is read at the clock's rise k + 1, just before the next decision can change the latch,
    and counts only when rise k came before the far end's first bit.
    """
    lines = []
    for decision in range(1, CALIBRATION_DECISIONS + 1):
        tag = f"{comparator}_{decision}"
        when = f"when v(xafe.{clock})=$&half rise="
        lines += [f"meas tran rise_{tag} {when}{decision}",
                  f"meas tran high_{tag} find v(xafe.{comparator}) {when}{decision + 1}",
                  f"meas tran low_{tag} find v(xafe.{comparator}b) {when}{decision + 1}",
                  f"if rise_{tag} lt {QUIET_UNTIL:.6g}",
                  f"  let counted[{slot}] = counted[{slot}] + 1",
                  f"  let ones[{slot}] = ones[{slot}] + (high_{tag} gt low_{tag})",
                  f"  let unresolved[{slot}] = unresolved[{slot}] + (abs(high_{tag} - low_{tag}) lt half)",
                  "end"]
    return lines


def calibration_lines():
    """Bisection of the four trims with CAL asserted, as the logic's rule has it: the lowest code at which
    each comparator reads zero. All four move at once, one short transient of the whole deck per step."""
    lines = ["let vsup = @vafe[dc]", "let half = vsup / 2",
             "let code_lo = vector(4) * 0 - 64", "let code_hi = vector(4) * 0 + 64",
             "let codes = vector(4) * 0", "let reads = vector(4) * 0",
             "let ones = vector(4) * 0", "let counted = vector(4) * 0", "let unresolved = vector(4) * 0",
             "let code = 0", "let magnitude = 0", "let bit = 0", "let value = 0", "let total = 0",
             "let failed = 0", "let step = 0"]

    # Codes -64 and 64 are never applied, so code_hi at 64 or -63 means the read never changed.
    lines += [f"while step lt {CALIBRATION_STEPS}",
              "let codes = floor((code_lo + code_hi) / 2)",
              "let ones = vector(4) * 0", "let counted = vector(4) * 0", "let unresolved = vector(4) * 0"]
    for slot, name in enumerate(TRIMS):
        lines += trim_alters(slot, name)
    lines.append(f"tran 2p {CALIBRATION_STOP:.6g} 0 25p")
    for slot, (comparator, clock) in enumerate(COMPARATORS):
        lines += decision_lines(slot, comparator, clock)
    lines += ["destroy all", "let step = step + 1"]

    # Reads one unless most of its decisions are zero
    lines.append("let reads = (2 * ones) ge counted")
    for slot, (comparator, _) in enumerate(COMPARATORS):
        lines += [f"let code = codes[{slot}]", f"let value = ones[{slot}]", f"let total = counted[{slot}]",
                  f'echo "calibration step $&step {comparator} code $&code ones $&value of $&total"',
                  f"if counted[{slot}] lt 2",
                  f'  echo "error: lane calibration: the {comparator} comparator made fewer than two decisions'
                  f' before the far end starts, at code $&code"',
                  "  let failed = 1",
                  "end",
                  f"if unresolved[{slot}] gt 0",
                  f'  echo "error: lane calibration: the {comparator} comparator did not resolve at code $&code"',
                  "  let failed = 1",
                  "end"]
    lines += ["if failed = 1", "  quit 1", "end",
              "let code_lo = reads * codes + (1 - reads) * code_lo",
              "let code_hi = (1 - reads) * codes + reads * code_hi",
              "end"]

    # ends of the range
    for slot, (comparator, _) in enumerate(COMPARATORS):
        lines += [f"if code_hi[{slot}] gt 63",
                  f'  echo "error: lane calibration: the {comparator} comparator reads 1 at every code of the bisection,'
                  f' up to 63"',
                  "  let failed = 1",
                  "end",
                  f"if code_hi[{slot}] lt -62",
                  f'  echo "error: lane calibration: the {comparator} comparator reads 0 at every code of the bisection,'
                  f' down to -63"',
                  "  let failed = 1",
                  "end"]
    lines += ["if failed = 1", "  quit 1", "end", "let codes = code_hi"]
    for slot, name in enumerate(TRIMS):
        lines += [f"let value = codes[{slot}]", f'echo "{name} = $&value"']
    return lines


def mismatch_deck_lines(pid_pol, pid_wt, edge_states):
    """The lane deck that first finds its own trims with CAL asserted, then runs the PRBS with CAL released."""
    lines = source_lines(pid_pol, pid_wt, edge_states, cal="{vdd}", calibrate=True)
    # With mismatch seed 2 and its trims the operating point with CAL released found no solution by gmin,
    # source or transient stepping, though a DC sweep of CAL reaches it. A 1 Tohm shunt on every node
    # lets it converge, and the whole run carries it so the trims and the PRBS see one circuit.
    lines += [".control", "set num_threads=1", "option rshunt=1e12", "save " + " ".join(LANE_SAVED + CALIBRATION_SAVED)]
    lines += calibration_lines()
    for slot, name in enumerate(TRIMS):
        lines += trim_alters(slot, name)
    lines += ["alter vcal dc = 0", *lane_run_lines(), "rusage totalcputime", ".endc"]
    return "\n".join(lines) + "\n"


def write_bits(path):
    bits, prbs_start = stimulus.lane_bits()
    with open(path, "w") as handle:
        handle.write(f"# lane bits, first PRBS bit at index {prbs_start}, first bit boundary {stimulus.START:.6g} s\n")
        handle.write("".join(str(bit) for bit in bits) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--pid-pol", required=True)
    parser.add_argument("--pid-wt", required=True)
    parser.add_argument("--edge-states", required=True, help="POL:WT,POL:WT,... of the edge code step")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--trims", type=int, nargs=4, default=(0, 0, 0, 0))
    group.add_argument("--calibrate", action="store_true", help="find the trims in the deck with CAL asserted first")
    args = parser.parse_args(argv)
    try:
        states = parse_states(args.edge_states)
        if args.calibrate:
            text = mismatch_deck_lines(args.pid_pol, args.pid_wt, states)
        else:
            text = deck_lines(args.pid_pol, args.pid_wt, states, args.trims)
    except ValueError as error:
        print(f"lane_deck: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    write_bits(args.bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
