"""Types out an xschem schematic and symbol for each hand-written leaf netlist.

    python3 cells/schgen.py cells/ea.cir ...     writes cells/ea.sch and cells/ea.sym

A leaf is written by hand as cells/NAME.cir: one .subckt, one kit device a line, each line ending
in `; reason for its size`. The schematic places every device on a grid with a net label on each
pin and its reason beside it, and the ports as iopins; xschem netlists it back for simulation.
"""

import re
import sys
from pathlib import Path

# PIN OFFSETS OF THE KIT SYMBOLS
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}

DEVICES = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["d", "g", "s", "b"], MOS_PINS["nmos"], ["w", "l", "ng"]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["d", "g", "s", "b"], MOS_PINS["pmos"], ["w", "l", "ng"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["d", "g", "s", "b"], MOS_PINS["nmos"], ["w", "l", "ng"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["d", "g", "s", "b"], MOS_PINS["pmos"], ["w", "l", "ng"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["p", "m", "body"], TWO_PINS, ["w", "l", "b"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["p", "m"], TWO_PINS, ["w", "l"]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["p", "m"], TWO_PINS, ["C"]),
}

COLUMN, ROW, PER_ROW = 480, 220, 6


class CellError(Exception):
    pass


def parse(path):
    """The name, ports and devices (name, model, nets, parameters, reason) of a leaf netlist."""
    name, ports, devices = None, [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name:
                raise CellError(f"{where}: a leaf holds one subcircuit")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            if not name:
                raise CellError(f"{where}: .ends before .subckt")
        elif keyword.startswith("+"):
            raise CellError(f"{where}: write each device on one line")
        elif keyword.startswith("x"):
            model = next((word for word in words[1:] if word in DEVICES), None)
            if model is None:
                raise CellError(f"{where}: {words[0]} is not one of the kit devices {', '.join(DEVICES)}")
            index = words.index(model)
            symbol, pins, _, wanted = DEVICES[model]
            nets = words[1:index]
            if len(nets) != len(pins):
                raise CellError(f"{where}: {model} takes {len(pins)} nets, not {len(nets)}")
            parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            if len(parameters) != len(words) - index - 1:
                raise CellError(f"{where}: parameters are written name=value")
            if "m" in parameters or any(key in parameters for key in ("as", "ad", "ps", "pd")):
                raise CellError(f"{where}: no m=, as, ad, ps or pd (repeat the instance instead)")
            missing = [key for key in wanted if key not in parameters]
            extra = [key for key in parameters if key not in wanted]
            if missing or extra:
                raise CellError(f"{where}: {model} takes {' '.join(wanted)} (missing {missing}, unknown {extra})")
            if not reason.strip():
                raise CellError(f"{where}: {words[0]} has no reason for its size")
            devices.append((words[0], model, nets, parameters, reason.strip()))
        else:
            raise CellError(f"{where}: only kit devices (X lines) belong in a leaf, not {words[0]}")
    if not name or not devices:
        raise CellError(f"{path}: no subcircuit with devices")
    names = [device[0].lower() for device in devices]
    if len(set(names)) != len(names):
        raise CellError(f"{path}: an instance name is used twice")
    return name, ports, devices


def label(x, y, net, number):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} sig_type=std_logic lab={net}}}"


def schematic(name, ports, devices, source):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Typed out by cells/schgen.py from {source}; edit that file, not this one.}} 0 -260 0 0 0.4 0.4 {{}}"]
    number = 0
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} {index * 160} -160 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (instance, model, nets, parameters, reason) in enumerate(devices):
        x, y = (index % PER_ROW) * COLUMN, (index // PER_ROW) * ROW
        symbol, pins, offsets, _ = DEVICES[model]
        attributes = [f"name={instance[1:] if model.startswith('sg13') else instance[1:]}"]
        attributes += [f"{key}={value}" for key, value in parameters.items()]
        if model.startswith("sg13"):
            attributes += ["m=1", f"model={model}", "spiceprefix=X"]
        elif model == "rppd":
            attributes += ["m=1", "model=rppd", f"body={nets[2]}", "spiceprefix=X"]
        elif model == "cap_cmim":
            attributes += ["m=1", "model=cap_cmim", "spiceprefix=X"]
        else:
            attributes += ["model=cparasitic", "spiceprefix=X"]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        for pin, net in zip(pins, nets):
            if pin in offsets:
                number += 1
                dx, dy = offsets[pin]
                lines.append(label(x + dx, y + dy, net, number))
        lines.append(f"T {{{reason}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(name, ports):
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}', "V {}", "S {}", "E {}",
             f"B 4 -80 -20 80 {height - 20} {{}}", f"T {{@symname}} -60 -40 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        y = 20 * index
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(paths):
    for path in map(Path, paths):
        name, ports, devices = parse(path)
        if name != path.stem:
            raise CellError(f"{path}: the subcircuit is named {name}, not {path.stem}")
        path.with_suffix(".sch").write_text(schematic(name, ports, devices, f"cells/{path.name}"))
        path.with_suffix(".sym").write_text(symbol(name, ports))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CellError as error:
        sys.exit(f"schgen: {error}")
