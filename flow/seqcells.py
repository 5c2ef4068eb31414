#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seqcells.py  kit cells of the mapped sequencer, extracted by Magic
# ----------------------------------------------------------------------------

import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "seqcells.tcl"

PREFIX = "sky130_fd_sc_hd__"
KIT = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd")
SCHEMATIC = KIT / "spice" / "sky130_fd_sc_hd.spice"
VIEWS = KIT / "mag"
MAGICRC = pathlib.Path("sky130A/libs.tech/magic/sky130A.magicrc")

# Models that take junction areas and perimeters
TRANSISTOR = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")


class CellError(Exception):
    """A missing or garbled input, a failed extraction or a cell that does not match the kit."""


Cell = collections.namedtuple("Cell", "name ports devices capacitors")
Device = collections.namedtuple("Device", "name nodes model parameters")


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE text with comments dropped and continuations joined.

    ext2spice ends some capacitor lines with "$ **FLOATING", an inline
    comment that ngspice ignores, so it is dropped here as well.
    """
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CellError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text, source):
    """Every .subckt of TEXT as a Cell; SOURCE names the text in errors."""
    cells = {}
    current = None
    try:
        lines = logical_lines(text)
    except CellError as error:
        raise CellError(f"{source}: {error}") from None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CellError(f"{source}: .subckt {current.name} has no .ends")
            if len(fields) < 2:
                raise CellError(f"{source}: a .subckt line without a name")
            current = Cell(fields[1], fields[2:], [], [])
        elif keyword == ".ends":
            if current is None:
                raise CellError(f"{source}: .ends outside a .subckt")
            if current.name in cells:
                raise CellError(f"{source}: {current.name} is defined twice")
            cells[current.name] = current
            current = None
        elif current is None:
            continue
        elif keyword[0] in "xmdr":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise CellError(f"{source}: unreadable device line {line!r} in {current.name}")
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            current.devices.append(Device(fields[0], nodes[:-1], nodes[-1], parameters))
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise CellError(f"{source}: unreadable capacitor line {line!r} in {current.name}")
            current.capacitors.append((fields[0], fields[1], fields[2], fields[3]))
        else:
            raise CellError(f"{source}: unexpected line {line!r} in {current.name}")
    if current is not None:
        raise CellError(f"{source}: .subckt {current.name} has no .ends")
    if not cells:
        raise CellError(f"{source} holds no .subckt")
    return cells


def kit_path(relative):
    """A file of the kit under PDK_ROOT; a missing one raises with its path."""
    if "PDK_ROOT" not in os.environ:
        raise CellError("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / relative
    if not path.exists():
        raise CellError(f"{path} is missing")
    return path


def read_schematic(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{path} is missing")
    return read_subckts(path.read_text(errors="replace"), path)


def leaf_models(cells, name):
    """Devices of one kit cell by model, with its own kit subcells flattened."""
    counts = collections.Counter()
    for device in cells[name].devices:
        if device.model in cells:
            counts += leaf_models(cells, device.model)
        else:
            counts[device.model] += 1
    return counts


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

def mapped_cells(path):
    """Kit cells that the mapped netlist instantiates; a missing or garbled netlist raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{path} is missing; build it with make seqmap")
    text = path.read_text(errors="replace")
    if not re.search(r"(?mi)^\.subckt\s+\S+", text) or not re.search(r"(?mi)^\.ends\b", text):
        raise CellError(f"{path} holds no .subckt ... .ends; build it again with make seqmap")
    cells = set()
    for line in logical_lines(text):
        if line[0] not in "Xx":
            continue
        fields = line.split()
        if len(fields) < 3 or not fields[-1].startswith(PREFIX):
            raise CellError(f"{path}: unreadable instance line {line!r}")
        cells.add(fields[-1])
    if not cells:
        raise CellError(f"{path} instantiates no kit cell")
    return cells


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def extract(cells, work):
    """Run Magic on CELLS in WORK and return the seconds it took; any failure raises with the log's path."""
    rcfile = kit_path(MAGICRC)
    for cell in cells:
        kit_path(VIEWS / f"{cell}.mag")
    if not SCRIPT.is_file():
        raise CellError(f"{SCRIPT} is missing")
    work.mkdir(parents=True, exist_ok=True)
    for old in list(work.glob("*.ext")) + list(work.glob("*.spice")):
        old.unlink()

    log = work / "magic.log"
    environment = dict(os.environ, SEQCELLS_CELLS=" ".join(sorted(cells)))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=600)
    except FileNotFoundError:
        raise CellError("magic is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CellError(f"Magic ran for more than 600 s; see {log}") from None
    seconds = time.monotonic() - start

    verdicts = [line for line in log.read_text(errors="replace").split("\n") if line.startswith("seqcells: ")]
    if done.returncode or not verdicts or verdicts[-1] != "seqcells: done":
        reason = verdicts[-1][len("seqcells: "):] if verdicts else f"exit {done.returncode}"
        raise CellError(f"Magic failed ({reason}); see {log}")
    return seconds


def warnings(log):
    """Cells for which Magic's extractor reported warnings, with their counts."""
    found = re.findall(r"(?m)^(" + PREFIX + r"\S+): (\d+) warnings?$", log.read_text(errors="replace"))
    return {name: int(count) for name, count in found}


# ----------------------------------------------------------------------------
# Checks and port order
# ----------------------------------------------------------------------------

def ordered_cell(extracted, schematic, models):
    """The text of an extracted cell with the schematic's ports, checked against it.

    The header takes the schematic's port order, and the body keeps Magic's
    node names. Capacitors that Magic printed as 0 are left out.
    """
    name = schematic.name
    if extracted.name != name:
        raise CellError(f"Magic named the cell {extracted.name}, not {name}")
    if len(set(schematic.ports)) != len(schematic.ports):
        raise CellError(f"{name}: the schematic lists a port twice")
    missing = [port for port in schematic.ports if port not in extracted.ports]
    extra = [port for port in extracted.ports if port not in schematic.ports]
    if missing or extra:
        raise CellError(f"{name}: the extracted ports differ from the schematic's "
                        f"(missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'})")

    found = collections.Counter(device.model for device in extracted.devices)
    if found != models:
        wanted = ", ".join(f"{count} {model}" for model, count in sorted(models.items()))
        got = ", ".join(f"{count} {model}" for model, count in sorted(found.items()))
        raise CellError(f"{name}: the layout holds {got}, the schematic {wanted}")

    ports = set(schematic.ports)
    terminals = set()
    for device in extracted.devices:
        terminals.update(device.nodes)
        if TRANSISTOR.match(device.model):
            absent = [key for key in JUNCTION if key not in device.parameters]
            if absent:
                raise CellError(f"{name}: {device.name} has no {' '.join(absent)}")

    capacitors = []
    for label, first, second, value in extracted.capacitors:
        if value in ("0", "0f", "0.0"):
            continue
        capacitors.append(f"{label} {first} {second} {value}")

    # Substrate and well nodes
    # Magic names an unlabelled substrate VSUBS and an unlabelled well after
    # its corner (w_X_Y#), so such a node means that a well did not come out
    # as the schematic's VPB or VNB. The kit's pwell and nwell labels make
    # the substrate VNB and the nwell VPB.
    nodes = set(terminals)
    for line in capacitors:
        nodes.update(line.split()[1:3])
    for node in sorted(nodes - ports):
        if node == "0" or node == "VSUBS" or node.startswith("w_"):
            raise CellError(f"{name}: node {node} is not one of the ports {' '.join(schematic.ports)}")
        if node not in terminals:
            raise CellError(f"{name}: node {node} reaches no device, only capacitors")

    lines = [f".subckt {name} {' '.join(schematic.ports)}"]
    for device in extracted.devices:
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {parameters}".rstrip())
    lines += capacitors
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def build(mapping, extra, output, work):
    """Extract every cell of MAPPING and EXTRA into OUTPUT; return the transistor counts and Magic's seconds."""
    cells = mapped_cells(mapping)
    for name in extra:
        if not name.startswith(PREFIX):
            raise CellError(f"{name} is not a {PREFIX} cell")
    cells |= set(extra)

    schematic_path = kit_path(SCHEMATIC)
    schematic = read_schematic(schematic_path)
    unknown = sorted(cells - set(schematic))
    if unknown:
        raise CellError(f"{schematic_path} has no .subckt for {' '.join(unknown)}")

    seconds = extract(cells, work)
    log = work / "magic.log"
    warned = warnings(log)

    counts = {}
    texts = []
    for name in sorted(cells):
        path = work / f"{name}.spice"
        if not path.is_file():
            raise CellError(f"Magic wrote no {path}; see {log}")
        extracted = read_subckts(path.read_text(errors="replace"), path)
        if name not in extracted:
            raise CellError(f"{path} holds no .subckt {name}")
        models = leaf_models(schematic, name)
        try:
            texts.append(ordered_cell(extracted[name], schematic[name], models))
        except CellError as error:
            raise CellError(f"{error} ({path}, Magic log {log})") from None
        counts[name] = sum(models.values())

    output.parent.mkdir(parents=True, exist_ok=True)
    head = [f"* Generated by flow/seqcells.py from the Magic views of sky130_fd_sc_hd, not to be edited",
            "* Capacitance only, with junction areas and perimeters, and ports in the order of",
            f"* {schematic_path}"]
    output.write_text("\n".join(head) + "\n" + "\n".join(texts))
    return counts, seconds, warned


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Extract the kit cells of a mapped netlist with Magic.")
    parser.add_argument("mapping", type=pathlib.Path, help="mapped netlist, from make seqmap")
    parser.add_argument("--extra", nargs="*", default=[], help="further kit cells to extract")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--work", type=pathlib.Path, help="folder for Magic's files (OUTPUT's folder/seqcells)")
    options = parser.parse_args(arguments)
    work = (options.work or options.output.parent / "seqcells").resolve()

    try:
        counts, seconds, warned = build(options.mapping, options.extra, options.output, work)
    except CellError as error:
        print(f"seqcells: {error}", file=sys.stderr)
        return 1

    for name, count in sorted(warned.items()):
        if name in counts:
            print(f"seqcells: Magic gave {count} warnings on {name}; see {work / 'magic.log'}", file=sys.stderr)
    print(f"seqcells: {len(counts)} cells, {sum(counts.values())} devices, Magic {seconds:.1f} s, "
          f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
