"""Writes a configuration of the top bench alone, with a few of signoff/ldo.toml's top-bench rows.

`make top` and `make seeds` run the top bench on a short set of conditions: signoff sim runs every
row of a bench, so each gets a configuration of its own, written into build/ from signoff/ldo.toml
(its corners from the limits file it includes, its cells, the top bench) with only the rows named.
A row that signoff/ldo.toml or its limits file does not hold, or a missing key, stops it.

    python3 benches/top_set.py OUT.toml ROW [ROW ...]
"""

import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/ldo.toml")


def quoted(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {quoted(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(kind, entries):
    return f"[[{kind}]]\n" + "".join(f"{key} = {quoted(value)}\n" for key, value in entries.items()) + "\n"


def main(out, rows):
    own = tomllib.loads(CONFIG.read_text())
    locked = tomllib.loads(Path(own["include"]).read_text())
    specs = {spec["name"]: spec for spec in locked.get("spec", []) + own.get("spec", [])}
    missing = [row for row in rows if row not in specs]
    if missing:
        sys.exit(f"top_set: {CONFIG} holds no row {', '.join(missing)}")
    if any(not specs[row]["figure"].startswith("top.") for row in rows):
        sys.exit("top_set: only rows of the top bench")
    benches = [bench for bench in own["bench"] if bench["name"] == "top"]
    if len(benches) != 1:
        sys.exit(f"top_set: {CONFIG} holds no single top bench")
    text = f"# Written by benches/top_set.py from {CONFIG}: the top bench with rows {', '.join(rows)}.\n"
    text += f"kind = {quoted(locked['kind'])}\nkit = {quoted(locked['kit'])}\n\n"
    text += f"[models]\nno_liberty = {quoted(locked['models']['no_liberty'])}\n\n"
    text += f"[spice]\n" + "".join(f"{key} = {quoted(value)}\n" for key, value in own.get("spice", {}).items()) + "\n"
    text += "".join(table("corner", corner) for corner in locked["corner"])
    text += "".join(table("cell", cell) for cell in own["cell"])
    text += table("bench", benches[0])
    text += "".join(table("spec", specs[row]) for row in rows)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
