"""Results table of the datasheet from the spec/values.csv of a sign-off run."""

import argparse
import csv
import fnmatch
import sys
import tomllib
from pathlib import Path

from kudra.table import _number

CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN_MARK = "<!-- results table:"
END_MARK = "<!-- end of results table -->"

# Benches whose figures are not a simulation of the netlist that values.csv names
SOURCES = {"model": "model", "logic": "RTL", "flow": "RTL"}
# The lane bench prints the model's rows from its own block simulations before its transistor deck
MODEL_FIGURES = {"lane." + name for name in ("margin_ui", "falling_jitter_uipp", "random_jitter_ui", "tracking_ppm",
                                             "ber_target", "channel_loss_db", "sensitivity_mvppd")}
VIEWS = {"schematic": "schematic", "layout": "extracted layout"}


def _load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def _gather(path, root, config, chain):
    if path in chain:
        raise ValueError(f"{path} includes itself")
    data = _load_toml(path)
    includes = data.get("include", [])
    for item in [includes] if isinstance(includes, str) else includes:
        _gather(root / item, root, config, chain + [path])

    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    library = data.get("library", {})
    cells = data.get("cell", [])
    if any(part.get("extracted") or part.get("parasitics") for part in [library, *cells]):
        config["extracted"] = True

    for spec in data.get("spec", []):
        name = spec.get("name")
        if not name or "figure" not in spec:
            raise ValueError(f"{path}: a [[spec]] row without a name or a figure")
        if name in config["rows"]:
            raise ValueError(f"{path}: row {name} is given twice")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{path}: row {name} has no limit")
        config["rows"][name] = spec
    return data


def read_config(path, root="."):
    """Corners, rows and extractions of a configuration, included rows first."""
    path = Path(path)
    shown = path.resolve()
    if shown.is_relative_to(Path(root).resolve()):
        shown = shown.relative_to(Path(root).resolve())
    config = {"name": path.stem, "path": str(shown), "corners": [], "rows": {}, "extracted": False}
    data = _gather(path, Path(root), config, [])
    config["name"] = data.get("name", config["name"])

    if not config["corners"]:
        raise ValueError(f"{path}: no [[corner]]")
    if len(set(config["corners"])) != len(config["corners"]):
        raise ValueError(f"{path}: a corner is given twice")
    for name, spec in config["rows"].items():
        unknown = set(spec.get("corners", [])) - set(config["corners"])
        if unknown:
            raise ValueError(f"row {name} names unknown corners {sorted(unknown)}")
    return config


def read_pending(path):
    """Keys of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def is_pending(config, row, pending):
    return any(fnmatch.fnmatchcase(f"{config['name']}:spec:{row}", key) for key in pending)


def _where(text, config, row, context):
    """Corner, sample number or None, and the conditions of an 'at' run."""
    fields = text.split()
    if not fields:
        raise ValueError(f"{context}: empty 'where'")
    corner = fields[0]
    if corner not in config["corners"]:
        raise ValueError(f"{context}: unknown corner {corner!r}")
    if corner not in row.get("corners", config["corners"]):
        raise ValueError(f"{context}: row {row['name']} is not held at {corner}")
    sample = None
    rest = fields[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise ValueError(f"{context}: unreadable sample in {text!r}")
        sample = int(rest[1])
        rest = rest[2:]
    conditions = []
    for field in rest:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"{context}: unreadable condition {field!r}")
        conditions.append((key, value))
    if conditions and "at" not in row:
        raise ValueError(f"{context}: row {row['name']} has no 'at', but {text!r} gives conditions")
    if (sample is None) != ("samples" not in row):
        raise ValueError(f"{context}: {text!r} does not match the row's samples")
    return corner, sample, tuple(conditions)


def read_values(path, config):
    """Values of each row and corner, as lists of (value, sample, conditions), and each row's views."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != CSV_HEADER:
        raise ValueError(f"{path}: the header must be {','.join(CSV_HEADER)}")
    if len(lines) == 1:
        raise ValueError(f"{path}: no values")

    values = {}
    views = {}
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        context = f"{path}:{number}"
        if len(fields) != len(CSV_HEADER):
            raise ValueError(f"{context}: {len(fields)} fields, expected {len(CSV_HEADER)}")
        name, where, text, unit, view = fields
        row = config["rows"].get(name)
        if row is None:
            raise ValueError(f"{context}: row {name!r} is not in {config['path']}")
        if unit != row.get("unit", ""):
            raise ValueError(f"{context}: unit {unit!r}, the row has {row.get('unit', '')!r}")
        if view not in VIEWS and view != "configured":
            raise ValueError(f"{context}: unknown netlist {view!r}")
        value = _number(text, context)
        if (name, where) in seen:
            raise ValueError(f"{context}: {name} at {where!r} is given twice")
        seen.add((name, where))
        corner, sample, conditions = _where(where, config, row, context)
        values.setdefault(name, {}).setdefault(corner, []).append((value, sample, conditions))
        views.setdefault(name, set()).add(view)

    for name, by_corner in values.items():
        samples = config["rows"][name].get("samples")
        for corner, entries in by_corner.items():
            if samples is not None and sorted(entry[1] for entry in entries) != list(range(1, samples + 1)):
                raise ValueError(f"{path}: row {name} at {corner} needs samples 1 to {samples}, "
                                 f"got {sorted(entry[1] for entry in entries)}")
    return values, views


def headroom(value, row):
    """Distance inside the row's limits, negative beyond them."""
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def worst(entries, row):
    """The entry nearest to, or furthest beyond, the row's limits."""
    return min(entries, key=lambda entry: headroom(entry[0], row))


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e").replace("e+", "e")


def limit_text(row):
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {number(row['min'])}"
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    return f"at most {number(row['max'])}"


def condition_text(conditions):
    units = {"temp": " C", "vdd": " V"}
    return ", ".join(f"{value}{units[key]}" if key in units else f"{key} = {value}" for key, value in conditions)


def label(row, pending):
    about = row.get("about", row["name"])
    text = about[:1].upper() + about[1:]
    if "samples" in row:
        text += f", worst of {row['samples']} samples"
    if row.get("stretch") and "stretch" not in about:
        text += " (stretch)"
    if pending:
        text += " (pending)"
    return text


# Sign-off labels a bench "schematic" when any of its cells comes from its schematic, and
# "configured" when every cell is the netlist that the configuration names. Where the
# configuration names an extraction, that cell is extracted in every bench that holds it.
def source(row, views, extracted):
    bench = row["figure"].split(".")[0]
    if row["figure"] in MODEL_FIGURES:
        return "model"
    if bench in SOURCES:
        return SOURCES[bench]
    words = []
    for view in sorted(views):
        if view == "configured":
            words.append("extracted layout" if extracted else "configured netlist")
        elif view == "schematic" and extracted:
            words.append("schematic (drawn cells extracted)")
        else:
            words.append(VIEWS[view])
    return " and ".join(dict.fromkeys(words))


def table(config, values, views, pending=()):
    """Markdown table of every row of a configuration, a column for each corner."""
    corners = config["corners"]
    lines = [
        "| Figure | " + " | ".join(corners) + " | Limit | Unit | Bench | From |",
        "|---|" + "---|" * len(corners) + "---|---|---|---|",
    ]
    for name, row in config["rows"].items():
        open_row = is_pending(config, name, pending)
        by_corner = values.get(name, {})
        cells = []
        for corner in corners:
            if corner not in row.get("corners", corners):
                cells.append("")
            elif corner in by_corner:
                value, _, conditions = worst(by_corner[corner], row)
                # a stretch row gates nothing, so its miss is on no pending list and is marked here
                missed = row.get("stretch") and headroom(value, row) < 0
                cells.append(number(value) + (f" at {condition_text(conditions)}" if conditions else "")
                             + (" (missed)" if missed else ""))
            elif open_row:
                cells.append("not run")
            else:
                raise ValueError(f"row {name} has no value at {corner}, and {config['name']}:spec:{name} is not pending")
        origin = source(row, views[name], config["extracted"]) if name in views else ""
        lines.append(f"| {label(row, open_row)} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {row.get('unit', '')} | {row['figure'].split('.')[0]} | {origin} |")
    return "\n".join(lines)


def block(runs, run_name, pending=()):
    """The generated part of the datasheet: a table for each configuration and values file."""
    if not run_name.strip():
        raise ValueError("the run must be named")
    parts = [f"{BEGIN_MARK} generated by model/kudra/datasheet_table.py (make datasheet-table), do not edit -->"]
    for config, values, views in runs:
        parts += ["", f"Rows of `{config['path']}`, from {run_name}:", "", table(config, values, views, pending)]
    parts += ["", END_MARK]
    return "\n".join(parts)


def update(path, text):
    """Put the generated block in place of the one between the markers of a document."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    begins = [index for index, line in enumerate(lines) if line.startswith(BEGIN_MARK)]
    ends = [index for index, line in enumerate(lines) if line == END_MARK]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ValueError(f"{path}: needs one line starting {BEGIN_MARK!r} and then one {END_MARK!r}")
    lines[begins[0]:ends[0] + 1] = text.split("\n")
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a configuration and the spec/values.csv of its run")
    parser.add_argument("--name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--pending", help="pending list whose spec rows may lack values")
    parser.add_argument("--root", default=".", help="project root, for the configurations' includes")
    parser.add_argument("--update", help="document whose generated table is replaced; without it, print the table")
    args = parser.parse_args(argv)
    try:
        pending = read_pending(args.pending) if args.pending else []
        runs = []
        for config_path, values_path in args.run:
            config = read_config(config_path, args.root)
            runs.append((config, *read_values(values_path, config)))
        text = block(runs, args.name, pending)
        if args.update:
            update(args.update, text)
        else:
            print(text)
    except ValueError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
