"""The .control block of a bench deck, run as it stands on a small circuit of the test's own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VDD = 1.2
EDGE = 20e-12


def deck_text(bench):
    return (ROOT / "bench" / bench).read_text()


def control_block(bench):
    """The deck's one .control block, from .control to .endc, as the deck holds it."""
    blocks = re.findall(r"(?ms)^\.control[ \t]*\n.*?^\.endc[ \t]*\n", deck_text(bench))
    if len(blocks) != 1:
        raise ValueError(f"bench/{bench} has {len(blocks)} .control blocks, not one")
    return blocks[0]


def deck_lines(bench, name):
    """An element line of the deck with its continuation lines, e.g. a source that the measurement alters."""
    match = re.search(rf"(?m)^{name} .*(?:\n\+.*)*$", deck_text(bench))
    if match is None:
        raise ValueError(f"bench/{bench} has no line {name}")
    return match.group(0)


def run_control(folder, bench, circuit, kit=False, timeout=60):
    """Run bench's .control block on circuit in folder; returns ngspice's exit code and output.

    kit=True loads the kit's OSDI devices and typical MOS models, for circuits that hold kit transistors.
    """
    return run_deck(folder, f"* {bench} measurement on a stand-in\n{circuit}\n{control_block(bench)}.end\n",
                    kit, timeout)


def run_deck(folder, text, kit=False, timeout=60):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")

    # One thread, as in every bench run. A num_threads set in the .control block comes too late.
    init = "set num_threads=1\n"
    if kit:
        init = (KIT / "libs.tech/ngspice/.spiceinit").read_text() + "\n" + init
        title, body = text.split("\n", 1)
        text = f"{title}\n.lib cornerMOSlv.lib mos_tt\n{body}"
    (folder / ".spiceinit").write_text(init)

    deck = folder / "run.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    """Every name = number line, as echo, print and meas write them; the last one wins."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s+=\s+(\S+)", text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if match is None:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def logic(crossings, start=0, edge=EDGE):
    """PWL of a logic signal that starts at level start (0 or 1) and crosses VDD/2 at each time in
    crossings, each change a linear edge of the given width centred on its crossing."""
    level = start
    points = [(0.0, level * VDD)]
    for time in sorted(crossings):
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"crossing at {time:g} s is too close to the one before")
        points.append((time - edge / 2, level * VDD))
        level = 1 - level
        points.append((time + edge / 2, level * VDD))
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def levels(changes, edge=EDGE):
    """PWL of a logic signal given as (time, level) pairs, the first at time 0; a pair with the
    level already held adds no edge."""
    start = changes[0][1]
    crossings = []
    level = start
    for time, new in changes[1:]:
        if new != level:
            crossings.append(time)
            level = new
    return logic(crossings, start, edge)


def clock(first, count, period=1e-9, high=0.5e-9):
    """Rising crossings at first + n period and falling ones high later."""
    crossings = []
    for number in range(count):
        crossings += [first + number * period, first + number * period + high]
    return logic(crossings)


def include(folder, path):
    """Copy a stand-in beside the deck and include it by name, so the deck does not depend on where
    the clone lies (an ngspice read of freed memory followed the path length once)."""
    name = f"{path.parent.name}_{path.name}"
    shutil.copy(path, folder / name)
    return f'.include "{name}"'


class HoldSweep:
    """The spare cell of a hold sweep in the retimer and demux benches, as known waveforms: the
    capturing element's clock pin, its D (hdin by default), whose edges read (26 by default) start at
    start (-215 ps) against the clock pin and step 10 ps later each, and the element's output. By default these are
    the spare demux5's xhold.ck_p, hdin and first flip-flop xhold.s3. A rising D edge is kept out of
    the element from rise seconds after the clock pin on, a falling one from fall on, except for the
    edges numbered in stray, whose outcome is the other one (as near a metastable point).
    data=False leaves out the D source, for a second element on the same D."""

    def __init__(self, rise, fall, first=0.64e-9, cycles=30, stray=(), pin="xhold.ck_p", data="hdin",
                 output="xhold.s3", trials=26, start=-215e-12):
        self.rise, self.fall, self.first, self.cycles, self.stray = rise, fall, first, cycles, stray
        self.pin, self.data, self.output, self.trials, self.start = pin, data, output, trials, start

    def edges(self):
        """(delay of the D edge after the clock pin, rising, kept) of each edge read."""
        found = []
        for trial in range(self.trials):
            delay = self.start + 10e-12 * trial
            rising = trial % 2 == 0
            kept = delay >= (self.rise if rising else self.fall)
            found.append((delay, rising, kept != (trial in self.stray)))
        return found

    def need(self):
        """For each sign the earliest edge from which on every edge is kept, the later of the two signs."""
        needs = []
        for rising in (True, False):
            edges = [(delay, kept) for delay, sign, kept in self.edges() if sign == rising]
            needs.append(min(delay for number, (delay, _) in enumerate(edges)
                             if all(kept for _, kept in edges[number:])))
        return max(needs)

    def sources(self):
        data, captured = [], [(0.0, 0)]
        level = 0
        for trial, (delay, rising, kept) in enumerate(self.edges()):
            edge = self.first + (trial + 2) * 1e-9
            data.append(edge + delay)
            captured.append((edge + 0.1e-9, level if kept else 1 - level))
            level = 1 - level
        name = self.output.replace(".", "_")
        lines = [f"v{self.pin.replace('.', '_')} {self.pin} 0 {clock(self.first, self.cycles)}",
                 f"v{name} {self.output} 0 {levels(captured)}"]
        if self.data:
            lines.append(f"v{self.data} {self.data} 0 {logic(data)}")
        return lines
