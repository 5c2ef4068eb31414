#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lod_estimate.py  diffusion-end stress of the drawn matched groups
# ----------------------------------------------------------------------------
"""Offset of each matched group from the kit's length-of-diffusion stress.

Every drawn finger becomes one schematic device with sa and sb taken from its
island (strips of sd, gates of l), both sides at the same gate voltage with
0.5 uA a side at tt. Magic's extraction carries no sa or sb, so no sign-off
run shows this error.
"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

SD_MIN       = 0.40       # um, as in the fccomp layout
FINGER_PITCH = 0.84
TARGET       = 0.5e-6     # A a side
VDS          = 0.6

# name, device, finger w and l, islands before the redraw, islands after
GROUPS = [
    ("fccomp pair, pfet_01v8_lvt, 4 fingers of 5 um / 2 um a side", "pfet_01v8_lvt", 5, 2,
     ["ABBAABBA"], ["AB", "BA", "BA", "AB"]),
    ("fa/fb mirror, nfet_01v8, 2 fingers of 2 um / 4 um a side", "nfet_01v8", 2, 4, ["ABBA"], ["AB", "BA"]),
    ("VBAT-good pair, nfet_01v8, 2 fingers of 1 um / 1 um a side", "nfet_01v8", 1, 1, ["ABBA"], ["AB", "BA"]),
]


def fingers(islands, length):
    """(side, sa, sb) of each finger."""
    sd = max(SD_MIN, FINGER_PITCH - length)
    result = []
    for island in islands:
        extent = (len(island) + 1) * sd + len(island) * length
        for index, side in enumerate(island):
            sa = sd + index * (sd + length)
            result.append((side, sa, extent - sa - length))
    return result


def currents(folder, library, device, width, length, layout, vgs):
    """Drain currents of sides A and B at vgs, and again 1 mV further on."""
    pmos = device.startswith("p")
    source = 1.8 if pmos else 0.0
    sign = -1.0 if pmos else 1.0
    lines = ["lod", f'.lib "{library}" tt', f"Vg g 0 {source + sign * vgs}", f"Vs s 0 {source}",
             f"VdA dA 0 {source + sign * VDS}", f"VdB dB 0 {source + sign * VDS}"]
    for index, (side, sa, sb) in enumerate(layout):
        lines.append(f"XM{index} d{side} g s s sky130_fd_pr__{device} w={width} l={length} sa={sa:.3f} sb={sb:.3f} sd=0")
    lines += [".control", "op", "print i(vdA) i(vdB)", f"alter vg = {source + sign * (vgs + 1e-3)}", "op",
              "print i(vdA) i(vdB)", ".endc", ".end"]
    deck = folder / "lod.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    values = [abs(float(x)) for x in re.findall(r"i\(vd[ab]\) = (\S+)", output)]
    if len(values) != 4:
        raise SystemExit(f"ngspice gave no currents for {device}:\n{output[-2000:]}")
    return values


def offset_mv(folder, library, device, width, length, islands):
    """Gate-referred offset of side A against B at TARGET a side."""
    layout = fingers(islands, length)
    low, high = 0.0, 1.5
    for _ in range(30):
        middle = (low + high) / 2
        if currents(folder, library, device, width, length, layout, middle)[0] < TARGET:
            low = middle
        else:
            high = middle
    a, b, a_next, _ = currents(folder, library, device, width, length, layout, (low + high) / 2)
    return (a - b) / ((a_next - a) / 1e-3) * 1e3


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("lod_estimate.py: PDK_ROOT is not set")
    library = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"lod_estimate.py: no kit library at {library}")
    with tempfile.TemporaryDirectory() as folder:
        for name, device, width, length, before, after in GROUPS:
            first = offset_mv(pathlib.Path(folder), library, device, width, length, before)
            second = offset_mv(pathlib.Path(folder), library, device, width, length, after)
            print(f"{name}: {first:+.2f} mV before, {second:+.2f} mV after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
