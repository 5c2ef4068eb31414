#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# devices.py  flat device list of a deck for the stress figures
# ----------------------------------------------------------------------------
"""Every 1.8 V transistor of a deck with the vectors of its four terminals.

measure.py takes the terminal voltages of these devices from a run, and
`devices.py saves` writes the .save lines that a bench needs for them.
"""

import argparse
import pathlib
import re
import sys


class NetlistError(Exception):
    """A netlist that is missing, cannot be read, or names an unknown subcircuit."""


# Thin-oxide transistors of the kit, including the low- and high-threshold ones
THIN_OXIDE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")

# Nodes that move with the power stage at the top of a whole-converter deck
MOVING_NODES = ("lx", "top", "bot")

GROUND = "0"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(path, title=False):
    """The lines of a SPICE file with continuations joined and comments removed, in lower case.

    The first line of a deck is its title and is passed over.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines()[1 if title else 0:]:
        text = raw.split("$", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def kit_file(path):
    """True for a file of the process kit, whose models are not read."""
    return "libs.tech" in path.parts or "libs.ref" in path.parts


def read_netlists(paths, skip=()):
    """Subcircuits and top-level instance lines of a deck and further files, with their includes.

    The first path is the deck. Returns ({name: (ports, body lines)}, [top-level lines]). Includes of the
    process kit and of the files in skip are passed over; every other include
    must exist.
    """
    subckts, top = {}, []
    pending = [pathlib.Path(path) for path in paths]
    deck = pending[0].resolve()
    seen = {pathlib.Path(path).resolve() for path in skip}
    while pending:
        path = pending.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in logical_lines(path, title=path == deck):
            words = line.split()
            keyword = words[0]
            if keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise NetlistError(f"{path}: an include without a file")
                included = (path.parent / words[1].strip("'\"")).resolve()
                if not kit_file(included):
                    pending.append(included)
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: subcircuit {words[1]} opens inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subckts[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without a subcircuit")
                current = None
            elif keyword.startswith("x"):
                (subckts[current][1] if current is not None else top).append(line)
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current} is not closed")
    return subckts, top


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"unreadable instance line: {line}")
    return words[0], words[1:-1], words[-1]


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def flatten(subckts, top):
    """Every thin-oxide transistor under the top-level lines, as (path, model, [d, g, s, b]).

    Kit standard cells are walked where the files define them (a run's
    cells.spice) and passed over where they do not (the bench sources), so
    a kit cell must never sit on a moving node.
    """
    devices = []

    def walk(lines, prefix, nets):
        for line in lines:
            name, nodes, cell = instance(line)
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if THIN_OXIDE.match(cell):
                if len(mapped) != 4:
                    raise NetlistError(f"{prefix}{name}: a transistor needs four terminals, it has {len(mapped)}")
                devices.append((prefix + name, cell, mapped))
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{prefix}{name}: {cell} has {len(ports)} ports, the instance {len(mapped)}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, mapped)))
            elif not cell.startswith(("sky130_fd_pr__", "sky130_fd_sc_")):
                raise NetlistError(f"{prefix}{name}: no subcircuit {cell}")

    walk(top, "", {GROUND: GROUND})
    return devices


def stressed(devices, stage):
    """The devices of the power stage at path stage, and every other one with a terminal on LX, TOP or BOT."""
    prefix = stage.lower() + "."
    chosen = [device for device in devices
              if device[0].startswith(prefix) or any(node in MOVING_NODES for node in device[2])]
    if not any(device[0].startswith(prefix) for device in chosen):
        raise NetlistError(f"no transistor under the power stage {stage}")
    return chosen


def vector_names(devices):
    """The voltage vectors that the terminals of the devices need, ground left out, sorted."""
    return sorted({f"v({node})" for _, _, nodes in devices for node in nodes if node != GROUND})


def stage_devices(paths, stage, skip=()):
    """The stressed devices of the deck and library files in paths."""
    subckts, top = read_netlists(paths, skip)
    if not top:
        raise NetlistError(f"{', '.join(map(str, paths))}: no top-level instance")
    return stressed(flatten(subckts, top), stage)


# ----------------------------------------------------------------------------
# Save lists
# ----------------------------------------------------------------------------

def save_lines(name, vectors):
    rule = "* " + "-" * 76
    lines = [rule, f"* {name}  saves for the device stress figures", rule,
             "* Generated by `make saves` (benches/devices.py) from the bench and the",
             "* cells, do not edit. Terminals of every 1.8 V transistor of the power stage",
             "* and of every other one on LX, TOP or BOT."]
    for start in range(0, len(vectors), 6):
        lines.append(".save " + " ".join(vectors[start:start + 6]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the .save lines for the stress figures of a deck.")
    parser.add_argument("command", choices=["saves"])
    parser.add_argument("deck", help="bench deck")
    parser.add_argument("--library", nargs="+", required=True, help="netlists of the cells")
    parser.add_argument("--stage", required=True, help="instance path of the power stage, such as xdut.xpwr")
    parser.add_argument("--output", required=True, help="include file to write")
    options = parser.parse_args(argv)
    try:
        # The deck includes the file being written, which holds .save lines only.
        devices = stage_devices([options.deck, *options.library], options.stage, skip=[options.output])
    except NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(options.output)
    output.write_text(save_lines(output.name, vector_names(devices)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
