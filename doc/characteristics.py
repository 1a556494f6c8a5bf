"""Generates doc/characteristics.md, the datasheet's electrical characteristics table, from a sign-off
run and the configurations that it ran:

    ROOT/spec/values.csv     every run of every row (row, where, value, unit, netlist), as signoff
                             leaves it after `signoff run signoff/ldo.toml`
    ROOT/spec/table.md       each row's limit, worst value, its corner and conditions, and status
    signoff/ldo.toml         the rows, with signoff/ldo.limits.toml that it includes: each row's
                             about, unit, min and max, at, corners, samples, stretch and figure
    signoff/pending          rows that are open (NAME:spec:ROW), marked pending where not met
    benches/*.sp             whether a deck instantiates ldo_core, and so the drawn core, or a drawn
                             leaf alone

and, with --ea-root, the same of the drawn amplifier's run (signoff/ea.toml, build/signoff/ea).

Each row of the configurations is one line of the table: the parameter (its about), the conditions
that its `at`, corners and samples set, the limit, the typical value (the tt value, or the range of
tt values over the row's conditions), the worst value with its corner and conditions as table.md
gives them, the status (met, missed, not run; pending where signoff/pending lists it), and the
source of the figure. A row with no value in the run is listed as not run, never left out.

    python3 doc/characteristics.py [--root DIR] [--ea-root DIR] [--run-name TEXT] [--out FILE]
                                                                (make characteristics, after make check)

ROOT defaults to build/signoff/ldo. signoff's run folder records no commit, so --run-name names the
run in the generated file (for instance "clean-clone CI of 2f1dbaf"). A missing file, a line of
values.csv or table.md that does not parse, a row or condition that the configurations do not hold,
or a unit that differs from the row's stops the script with a message and exit status 1, before
anything is written.
"""

import argparse
import csv
import fnmatch
import re
import shlex
import sys
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent

# The headings, in order, and where each bench's rows go; FIGURES places a figure of a bench whose
# rows fall under several headings (the top bench).
GROUPS = ["Regulation and accuracy", "Stability", "Transient and start-up",
          "Quiescent current and supply rejection", "Stability test mode", "Model", "Logic",
          "Layout of the drawn amplifier"]
BENCHES = {
    "offset": "Regulation and accuracy", "accuracy": "Regulation and accuracy",
    "dropout": "Regulation and accuracy", "ea_offset": "Regulation and accuracy",
    "loopgain": "Stability",
    "loadstep": "Transient and start-up", "startup": "Transient and start-up",
    "lv_stress": "Transient and start-up",
    "iq": "Quiescent current and supply rejection", "psrr": "Quiescent current and supply rejection",
    "window": "Stability test mode", "step_sink": "Stability test mode", "top": "Stability test mode",
    "continuity": "Stability test mode", "vout_mon": "Stability test mode",
    "model": "Model",
    "sequencer": "Logic", "flow": "Logic",
    "rules": "Layout of the drawn amplifier",
}
FIGURES = {
    "top.vout_v": "Regulation and accuracy",
    "top.startup_us": "Transient and start-up",
    "top.startup_peak_v": "Transient and start-up",
}
# The source of a command bench's figures; a deck's follows from its netlist.
COMMANDS = {"model": "model", "sequencer": "Icarus", "flow": "OpenROAD flow", "rules": "drawn layout"}
DRAWN_CORE = "drawn core"
DRAWN_LEAVES = "extracted leaves"

# The `at` parameters: the words before a value, and the unit after its SPICE suffix.
PARAMETERS = {
    "iload": ("load", "A"), "cout": ("Cout", "F"), "esr": ("ESR", "ohm"), "vdd": ("VIN", "V"),
    "temp": ("", "C"), "dsink": ("step sink", "A"), "ttm": ("TM at", "s"), "tester_limit": ("LIMIT", ""),
}
SIGNED = {"dsink"}  # a change from the nominal, printed with its sign
SWITCHES = {
    "badcap": {"0": "in-window capacitor", "1": "out-of-window capacitor (40 nF, 0.15 ohm)"},
    "compare": {"0": "block fit alone, no whole-core step", "1": "block fit and whole-core step"},
}
SUFFIXES = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m", "k": "k", "meg": "M", "g": "G", "": ""}
STATISTICS = {"sigma": "σ", "3sigma": "mean ± 3σ", "mean": "mean", "sigma/mean": "σ/mean"}

NAME = r"[a-z_][a-z0-9_]*"
WHERE = re.compile(rf"(?P<corner>{NAME})(?P<settings>(?: {NAME}=\S+)*)"
                   rf"(?:, (?P<statistic>sigma|3sigma|mean|sigma/mean) of (?P<samples>\d+) samples| sample (?P<sample>\d+))?")
SPICE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed)(?: on the (?:schematic|layout))?( \(stretch\))?|not measured")


class CharacteristicsError(Exception):
    """A missing or garbled input, or a run that does not match the configurations."""


# PARSING

def parse_where(text):
    """signoff's `where`: 'CORNER[ NAME=VALUE ...][, STATISTIC of N samples| sample N]' as a dict of
    the corner, the settings (name to value, as printed), the statistic and samples (or None), and
    the one mismatch sample of a row that judges each sample alone (or None)."""
    match = WHERE.fullmatch(text)
    if not match:
        raise CharacteristicsError(f"{text!r} is not 'CORNER NAME=VALUE ..., STATISTIC of N samples'")
    settings = {}
    for word in match.group("settings").split():
        name, value = word.split("=", 1)
        if name in settings:
            raise CharacteristicsError(f"{text!r} sets {name} twice")
        settings[name] = value
    samples, sample = match.group("samples"), match.group("sample")
    return dict(corner=match.group("corner"), settings=settings, statistic=match.group("statistic"),
                samples=int(samples) if samples else None, sample=int(sample) if sample else None)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteristicsError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CharacteristicsError(f"{where}: {text!r} is not finite")
    return value


def load_config(path):
    """The rows, benches and corners of a configuration and the files that it includes."""
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None
    rows, benches, corners = [], {}, []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more = load_config(PROJECT / include)
        rows += more["rows"]
        benches.update(more["benches"])
        corners += more["corners"]
    rows += config.get("spec", [])
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    corners += config.get("corner", [])
    return dict(rows=rows, benches=benches, corners=corners)


def instances(deck):
    """The subcircuits that the deck places (X lines); a deck that only includes the core file for
    its leaves does not place ldo_core."""
    path = PROJECT / deck
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    placed = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            placed.add([word for word in words if "=" not in word][-1])
    return placed


def drawn_cells():
    """The leaves that signoff/ldo.toml simulates from their layouts."""
    with open(PROJECT / "signoff/ldo.toml", "rb") as handle:
        return {cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")}


def instantiates_core(deck):
    """True when the deck places ldo_core, and so the drawn leaves' extracted netlists."""
    return "ldo_core" in instances(deck)


def bench(row, benches):
    """The bench of a row's figure."""
    name = row["figure"].split(".", 1)[0]
    if name not in benches:
        raise CharacteristicsError(f"row {row['name']}: its figure {row['figure']} names no bench of the configuration")
    return benches[name]


def group(row, benches):
    """The heading of a row, from its figure's bench."""
    name = bench(row, benches)["name"]
    if row["figure"] in FIGURES:
        return FIGURES[row["figure"]]
    if name not in BENCHES:
        raise CharacteristicsError(f"row {row['name']}: the {name} bench has no heading in doc/characteristics.py")
    return BENCHES[name]


def source(row, benches, layout):
    """Where a row's figures come from: the netlist that its bench simulates, or its command's tool."""
    found = bench(row, benches)
    if "command" in found:
        if found["name"] not in COMMANDS:
            raise CharacteristicsError(f"row {row['name']}: the command bench {found['name']} has no source "
                                       "in doc/characteristics.py")
        return COMMANDS[found["name"]]
    if layout:
        return "extracted layout"
    placed = instances(found["deck"])
    if "ldo_core" in placed:
        return DRAWN_CORE
    return DRAWN_LEAVES if placed & drawn_cells() else "schematic"


def pending_keys(path):
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


def is_pending(keys, config, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]):
            if len(parts) == 2 or fnmatch.fnmatchcase(row, ":".join(parts[2:])):
                return True
    return False


def check_where(where, row, corners, context):
    """A where must be a corner of the row and a combination of its `at`."""
    allowed = row.get("corners", corners)
    if where["corner"] not in allowed:
        raise CharacteristicsError(f"{context}: corner {where['corner']} is not one of the row's {', '.join(allowed)}")
    at = row.get("at", {})
    for name, value in where["settings"].items():
        choices = at.get(name)
        if choices is None:
            raise CharacteristicsError(f"{context}: {name} is not set by the row's at")
        if value not in [str(choice) for choice in (choices if isinstance(choices, list) else [choices])]:
            raise CharacteristicsError(f"{context}: {name}={value} is not one of the row's values {choices}")
    if set(where["settings"]) != set(at):
        raise CharacteristicsError(f"{context}: sets {', '.join(sorted(where['settings'])) or 'nothing'}, "
                                   f"the row's at sets {', '.join(sorted(at)) or 'nothing'}")
    if where["sample"] is not None:
        if row.get("statistic") or not row.get("samples") or where["sample"] > row["samples"]:
            raise CharacteristicsError(f"{context}: sample {where['sample']}, the row judges "
                                       f"{row.get('statistic') or 'each of'} {row.get('samples') or 'no'} samples")
    elif (where["statistic"], where["samples"]) != (row.get("statistic"), row.get("samples")):
        raise CharacteristicsError(f"{context}: {where['statistic'] or 'no statistic'} of "
                                   f"{where['samples'] or 'no'} samples, the row's is {row.get('statistic') or 'none'} "
                                   f"of {row.get('samples') or 'no'} samples")


def read_values(path, rows, corners, netlist):
    """Every line of values.csv, checked against the rows: row name to [(where, value)]."""
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise CharacteristicsError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for number, line in enumerate(reader, start=2):
            context = f"{path}:{number}"
            if len(line) != len(VALUES_HEADER):
                raise CharacteristicsError(f"{context}: {len(line)} comma-separated fields, not {len(VALUES_HEADER)}")
            name, where_text, value, unit, kind = line
            if name not in rows:
                raise CharacteristicsError(f"{context}: row {name!r} is in no configuration")
            row = rows[name]
            if unit != row.get("unit", ""):
                raise CharacteristicsError(f"{context}: unit {unit!r}, the row's is {row.get('unit', '')!r}")
            if kind not in netlist:
                raise CharacteristicsError(f"{context}: netlist {kind!r}, expected {' or '.join(netlist)}")
            try:
                where = parse_where(where_text)
            except CharacteristicsError as error:
                raise CharacteristicsError(f"{context}: {error}") from None
            check_where(where, row, corners, context)
            values.setdefault(name, []).append((where, parse_number(value, context)))
    return values


def read_table(path, rows):
    """Every line of table.md, by row name: the worst value as printed, its where and the status."""
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    by_about = {}
    for name, row in rows.items():
        about = row.get("about", name)
        if about in by_about:
            raise CharacteristicsError(f"rows {by_about[about]} and {name} have the same about, so table.md "
                                       "cannot tell them apart")
        by_about[about] = name
    lines = path.read_text().splitlines()
    cells = [[cell.strip() for cell in line.strip()[1:-1].split("|")] for line in lines[:2]]
    if len(lines) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"}:
        raise CharacteristicsError(f"{path}: the first two lines are not the header {' | '.join(TABLE_HEADER)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        context = f"{path}:{number}"
        line = line.strip()
        words = [cell.strip() for cell in line[1:-1].split("|")]
        if not (line.startswith("|") and line.endswith("|")) or len(words) != len(TABLE_HEADER):
            raise CharacteristicsError(f"{context}: not a line of {len(TABLE_HEADER)} cells")
        about, _, worst, unit, where, _, _, status = words
        if about not in by_about:
            raise CharacteristicsError(f"{context}: {about!r} is the about of no row of the configuration")
        name = by_about[about]
        if name in table:
            raise CharacteristicsError(f"{context}: row {name} a second time")
        match = STATUS.fullmatch(status)
        if not match:
            raise CharacteristicsError(f"{context}: status {status!r} is not met, missed or not measured")
        if unit != rows[name].get("unit", ""):
            raise CharacteristicsError(f"{context}: unit {unit!r}, the row's is {rows[name].get('unit', '')!r}")
        measured = match.group(1) is not None
        if measured != bool(worst) or measured != bool(where):
            raise CharacteristicsError(f"{context}: status {status!r} with worst {worst!r} at {where!r}")
        if measured:
            parse_number(worst, context)
        try:
            where = parse_where(where) if where else None
        except CharacteristicsError as error:
            raise CharacteristicsError(f"{context}: {error}") from None
        table[name] = dict(worst=worst, where=where,
                           status=match.group(1) or "not run", stretch=bool(match.group(2)))
    return table


# WORDS

def setting(name, value):
    """One `at` setting in words: 'Cout 0.8 uF', '-20 C', 'out-of-window capacitor'."""
    if name in SWITCHES:
        if value not in SWITCHES[name]:
            raise CharacteristicsError(f"{name}={value} is not one of {', '.join(SWITCHES[name])}")
        return SWITCHES[name][value]
    if name not in PARAMETERS:
        raise CharacteristicsError(f"the parameter {name} has no words in doc/characteristics.py")
    label, unit = PARAMETERS[name]
    match = SPICE.fullmatch(value.lower())
    if not match:
        raise CharacteristicsError(f"{name}={value} is not a number")
    figure = match.group(1)
    if name in SIGNED and not figure.startswith(("-", "+")):
        figure = "+" + figure
    text = f"{figure.replace('-', '−')} {SUFFIXES[match.group(2) or '']}{unit}"
    return f"{label} {text}".strip()


def conditions(row, corners, bench):
    words = []
    for name, choices in row.get("at", {}).items():
        choices = [str(choice) for choice in (choices if isinstance(choices, list) else [choices])]
        texts = [setting(name, choice) for choice in choices]
        if name in PARAMETERS and len(texts) > 1:
            label = PARAMETERS[name][0]
            texts = [texts[0]] + [text[len(label):].strip() for text in texts[1:]]
        words.append(" or ".join(texts) if len(texts) == 2 else ", ".join(texts))
    if bench.get("no_corners"):
        words.append("no analog corner")
    elif row.get("corners") and row["corners"] != corners:
        words.append(" and ".join(row["corners"]) + " only")
    if row.get("samples"):
        # Without corners of its own, a row's mismatch runs at the typical corner alone.
        words.append(f"{row['samples']} mismatch samples" + ("" if row.get("corners") else " at tt"))
    return "; ".join(words) or "each corner"


def number(value):
    """Five significant digits, as signoff prints them in table.md."""
    return f"{value:.5g}".replace("-", "−")


def plain(value):
    """A limit or a corner's setting as the configuration writes it."""
    return f"{value:g}".replace("-", "−")


def unit_text(row):
    return f" {row['unit']}" if row.get("unit") else ""


def statistic_words(row):
    """The statistic that a row's limit bounds: a lone min bounds mean - 3 sigma, a lone max mean + 3 sigma."""
    if row.get("statistic") == "3sigma" and ("min" in row) != ("max" in row):
        return "mean − 3σ" if "min" in row else "mean + 3σ"
    return STATISTICS[row["statistic"]] if row.get("statistic") else ""


def limit(row):
    statistic = statistic_words(row) + " " if row.get("statistic") else ""
    unit = unit_text(row)
    if "min" in row and "max" in row:
        text = f"{statistic}{plain(row['min'])} to {plain(row['max'])}{unit}"
    elif "min" in row:
        text = f"{statistic}≥ {plain(row['min'])}{unit}"
    elif "max" in row:
        text = f"{statistic}≤ {plain(row['max'])}{unit}"
    else:
        raise CharacteristicsError(f"row {row['name']} has neither min nor max")
    return text + (" (stretch)" if row.get("stretch") else "")


def where_words(where, row):
    words = [where["corner"]] + [setting(name, value) for name, value in where["settings"].items()]
    if where["statistic"]:
        words.append(f"{statistic_words(row)} of {where['samples']} samples")
    if where["sample"] is not None:
        words.append(f"mismatch sample {where['sample']}")
    return ", ".join(words)


def typical(row, runs):
    if not runs:
        return "—"
    values = [value for where, value in runs if where["corner"] == "tt"]
    if not values:
        return "— (not run at tt)"
    low, high = min(values), max(values)
    text = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    text += unit_text(row)
    if runs[0][0]["statistic"]:
        text += f" ({STATISTICS[runs[0][0]['statistic']]})"
    return text


def cell(text):
    return text.replace("|", "\\|")


# THE TABLE

def characteristics(parts, pending):
    """The lines of each heading: parts is a list of (config name, config, values, table, layout)."""
    lines = {heading: [] for heading in GROUPS}
    for config_name, config, values, table, layout in parts:
        corners = [corner["name"] for corner in config["corners"]]
        for row in config["rows"]:
            name = row["name"]
            runs = values.get(name, [])
            printed = table.get(name)
            if runs and (printed is None or printed["status"] == "not run"):
                raise CharacteristicsError(f"row {name} has values in values.csv but none in table.md")
            if printed and printed["status"] != "not run" and not runs:
                raise CharacteristicsError(f"row {name} has a worst value in table.md but none in values.csv")
            if printed and printed["status"] != "not run":
                if printed["stretch"] != bool(row.get("stretch")):
                    raise CharacteristicsError(f"row {name}: table.md and the configuration differ on stretch")
                check_where(printed["where"], row, corners, f"table.md, row {name}")
                worst = f"{printed['worst'].replace('-', '−')}{unit_text(row)} at {where_words(printed['where'], row)}"
                status = printed["status"]
            else:
                worst = "—"
                status = "not run"
            if row.get("stretch") and status != "not run":
                status += " (stretch)"
            if not status.startswith("met") and is_pending(pending, config_name, name):
                status += ", pending"
            about = row.get("about", name).removeprefix("stretch: ")
            words = [f"{about} (`{name}`)", conditions(row, corners, bench(row, config["benches"])), limit(row),
                     typical(row, runs), worst, status, source(row, config["benches"], layout)]
            lines[group(row, config["benches"])].append("| " + " | ".join(cell(word) for word in words) + " |")
    return lines


def corner_words(config):
    words = []
    for corner in config["corners"]:
        passives = sorted({corner[key] for key in ("res", "cap", "hbt") if key in corner})
        words.append(f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {plain(corner['temp'])} C"
                     + "".join(f", {word} passives" for word in passives) + ")")
    return ", ".join(words)


def document(command, roots, run_name, config, lines):
    run = run_name or "not named: signoff's run folder records no commit, and no --run-name was given"
    text = [
        "# rosehip-ldo electrical characteristics",
        "",
        f"Generated by `{command}` from the sign-off run in {' and '.join(roots)} (run: {run}).",
        "Do not edit: run `make characteristics` after `make check`, or the command above.",
        "",
        "Each row of the specification (signoff/ldo.limits.toml and the project's own rows in "
        "signoff/ldo.toml" + (", and signoff/ea.toml's for the drawn amplifier alone" if len(roots) > 1 else "")
        + ") is one line. A row runs at each corner, " + corner_words(config) + ", unless its conditions "
        "name fewer. "
        "Typical is the value at tt, or the range of values at tt over the row's conditions; worst is the "
        "value that signoff judged, with its corner and conditions. A row that the run holds no value for "
        "is listed as not run; pending marks a row that signoff/pending lists as open.",
        "",
        "Sources: \"drawn core\" is ngspice on the core with its four drawn leaves extracted "
        "(capacitance only: the error amplifier, the pass stage with its straps' resistance as measured "
        "on its layout and the window comparator, each with its parallel fingers merged, and the gate "
        "filter) and "
        "the schematics of the bias, divider, step sink and VOUT monitor, for every bench that "
        "instantiates the core; \"extracted leaves\" is a bench of leaves alone, among them a drawn one "
        "(the window bench: the comparator and the filter); \"schematic\" is a bench of schematic "
        "leaves alone; \"model\" is the Verilog-A "
        "loop model fitted at the corner (model bench); \"Icarus\" is the sequencer's self-checking "
        "bench; \"OpenROAD flow\" is the sequencer through the kit's stock flow, at its own Liberty "
        "corners; \"extracted layout\" and \"drawn layout\" are the drawn amplifier alone (signoff/ea.toml).",
    ]
    for heading in GROUPS:
        if not lines[heading]:
            continue
        text += ["", f"## {heading}", "",
                 "| parameter | conditions | limit | typical | worst | status | source |",
                 "|---|---|---|---|---|---|---|"] + lines[heading]
    return "\n".join(text) + "\n"


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(PROJECT))
    except ValueError:
        return str(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--root", default="build/signoff/ldo", help="the run folder of signoff/ldo.toml")
    parser.add_argument("--ea-root", help="the run folder of signoff/ea.toml (optional)")
    parser.add_argument("--run-name", help="what the run was, e.g. 'clean-clone CI of 2f1dbaf'")
    parser.add_argument("--out", default="doc/characteristics.md")
    arguments = parser.parse_args(argv)
    try:
        parts, roots = [], []
        pending = pending_keys(PROJECT / "signoff/pending")
        for config_name, root, layout in [("ldo", arguments.root, False), ("ea", arguments.ea_root, True)]:
            if root is None:
                continue
            root = Path(root) if Path(root).is_absolute() else PROJECT / root
            if not root.is_dir():
                raise CharacteristicsError(f"{root} is missing: run make check, or give the run folder with --root")
            config = load_config(PROJECT / f"signoff/{config_name}.toml")
            rows = {row["name"]: row for row in config["rows"]}
            corners = [corner["name"] for corner in config["corners"]]
            netlist = ["layout"] if layout else ["schematic", "configured"]
            values = read_values(root / "spec/values.csv", rows, corners, netlist)
            table = read_table(root / "spec/table.md", rows)
            parts.append((config_name, config, values, table, layout))
            roots.append(relative(root))
            if config_name == "ldo":
                main_config = config
        lines = characteristics(parts, pending)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    command = shlex.join(["python3", "doc/characteristics.py", *argv])
    out = Path(arguments.out) if Path(arguments.out).is_absolute() else PROJECT / arguments.out
    out.write_text(document(command, roots, arguments.run_name, main_config, lines))
    if not arguments.run_name:
        print("characteristics: no --run-name, so the file does not say which run it is from", file=sys.stderr)
    print(f"wrote {relative(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
