"""Sources, codes and control block of the transistor lane deck."""

import argparse
import sys

from kudra import stimulus

SETTLE_AFTER = 18e-9           # pipeline latency after the last bit
STATE_STEP = 3e-9              # time per slew limiter state of the edge code step
BRACKET_BIT = 60               # PRBS bit at which the edge code starts to step
SAVED = ["v(clk200)"] + [f"v(data_{bit})" for bit in range(10)] + [f"v(edge_{bit})" for bit in range(10)]
CLOCK_NODES = {"CKI": "cki", "CKQ": "ckq", "CKIB": "ckib", "CKQB": "ckqb"}


def bit_string(text, width, what):
    if len(text) != width or set(text) - {"0", "1"}:
        raise ValueError(f"{what} must be {width} characters of 0 and 1, got {text!r}")
    return text


def bit_level(bit):
    return "{vdd}" if bit == "1" else "0"


def level_sources(prefix, bits):
    """DC sources for a bus given MSB first, named prefix_N on the deck's bracket-free nets."""
    width = len(bits)
    lines = []
    for position, bit in enumerate(bits):
        index = width - 1 - position
        lines.append(f"v{prefix}_{index} {prefix}_{index} 0 {bit_level(bit)}")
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
    """PWL sources for a bus that takes each value in turn, the first from time 0, the next at start."""
    width = len(values[0])
    lines = []
    for position in range(width):
        index = width - 1 - position
        points = [f"0 {bit_level(values[0][position])}"]
        for number in range(1, len(values)):
            if values[number][position] != values[number - 1][position]:
                time = start + (number - 1) * step
                points.append(f"{time:.6g} {bit_level(values[number - 1][position])}")
                points.append(f"{time + 20e-12:.6g} {bit_level(values[number][position])}")
        lines.append(f"v{prefix}_{index} {prefix}_{index} 0 pwl({' '.join(points)})")
    return lines


def deck_lines(pid_pol, pid_wt, edge_states, trims=(0, 0, 0, 0)):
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
    for name, code in zip(("trim_d0", "trim_e0", "trim_d1", "trim_e1"), trims):
        lines += level_sources(name, trim_bits(code))
    lines.append("vcal cal 0 0")

    saved = SAVED + ["v(xafe.outp)", "v(xafe.outn)", "v(xafe.dsck)", "v(xafe.dsckb)", "v(launch)", "i(vafe)"]
    names = ["w_clk200"] + [f"w_data_{bit}" for bit in range(10)] + [f"w_edge_{bit}" for bit in range(10)]
    lets = [f"let {name} = {vector}" for name, vector in zip(names, SAVED)]
    lets += ["let w_outdiff = v(xafe.outp) - v(xafe.outn)", "let w_dsck = v(xafe.dsck)",
             "let w_dsckb = v(xafe.dsckb)", "let w_launch = v(launch)", "let w_iafe = i(vafe)"]
    written = names + ["w_outdiff", "w_dsck", "w_dsckb", "w_launch", "w_iafe"]
    # A 25 ps step limit ran 1.5 times faster than 10 ps on this deck; 60 ps was slower again
    # because of rejected steps.
    lines += [".control", "set num_threads=1", "save " + " ".join(saved),
              f"tran 2p {stop_time():.6g} 0 25p",
              *lets,
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata lane_waves.txt " + " ".join(written),
              ".endc"]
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
    parser.add_argument("--trims", type=int, nargs=4, default=(0, 0, 0, 0))
    args = parser.parse_args(argv)
    try:
        text = deck_lines(args.pid_pol, args.pid_wt, parse_states(args.edge_states), args.trims)
    except ValueError as error:
        print(f"lane_deck: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    write_bits(args.bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
