#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# alt3lvl_sensor.py  layout of the current-direction sensor
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130_devices as dev                                     # noqa: E402
from sky130_devices import rect, via_stack, pin                  # noqa: E402

TOP   = "alt3lvl_sensor"
PORTS = ["VDD", "VSS", "LX", "EN", "ISNS", "SIGN", "ZERO"]

# ----------------------------------------------------------------------------
# Device rows: (strips, gates, w, l, gap before the island)
# ----------------------------------------------------------------------------
# The pair and its loads are ABBA with a dummy at each end, and XMA keeps
# its 2 % narrower fingers. The pair has four fingers a side because two
# would put XMA (4.9 um) and XMB (5.0 um) in different model bins. Each
# matched half of stages two and three has its own island, source on the
# left.
P_INPUT = [
    (["VDD", "VDD"], ["VDD"], 3.0, 1.5, 0.5),
    (["outa", "VDD", "gate", "VDD", "outa"], ["ISNS"] * 4, 3.0, 1.5, 0.5),
    (["VDD", "VDD"], ["VDD"], 3.0, 1.5, 0.5),
    (["VDD", "ISNS"], ["ISNS"], 3.0, 1.5, 1.0),
]

P_CHAIN = [
    (["VDD", "mir2"], ["mir2"], 2.0, 1.0, 1.0),
    (["VDD", "out2"], ["mir2"], 2.0, 1.0, 0.5),
    (["VDD", "mir3"], ["mir2"], 2.0, 1.0, 1.0),
    (["VDD", "out3"], ["out2"], 2.0, 1.0, 0.5),
    (["SIGN", "xg", "VDD"], ["out3", "waitb"], 2.0, 0.15, 1.0),
    (["enb", "VDD", "waitb"], ["EN", "EN"], 0.42, 0.15, 0.5),
    (["VDD", "signb"], ["SIGN"], 1.0, 0.15, 0.5),
    (["signd", "VDD", "arm"], ["signb", "armb"], 0.42, 0.15, 0.5),
    (["armb", "VDD", "zerob"], ["EN", "EN"], 0.42, 0.15, 0.5),
    (["VDD", "xa1", "armb"], ["arm", "signd"], 1.0, 0.15, 0.5),
    (["zerob", "xz1", "VDD", "xz1"], ["ZERO", "arm", "signb"], 1.0, 0.15, 0.5),
    (["VDD", "ZERO"], ["zerob"], 2.0, 0.15, 0.5),
]

N_INPUT = [
    (["VSS", "VSS"], ["VSS"], 2.5, 3.0, 0.5),
    (["outa", "srca", "outa"], ["gate"] * 2, 2.45, 3.0, 0.5),
    (["srcb", "gate", "srcb", "gate", "srcb"], ["gate"] * 4, 2.5, 3.0, 0.5),
    (["outa", "srca", "outa"], ["gate"] * 2, 2.45, 3.0, 0.5),
    (["VSS", "VSS"], ["VSS"], 2.5, 3.0, 0.5),
    (["srca", "VSS", "srcb"], ["enb", "enb"], 0.42, 0.15, 1.0),
]

N_CHAIN = [
    (["VSS", "mir2"], ["gate"], 4.0, 2.0, 1.0),
    (["VSS", "out2"], ["outa"], 4.0, 2.0, 0.5),
    (["VSS", "mir3"], ["mir3"], 2.0, 1.0, 1.0),
    (["VSS", "out3"], ["mir3"], 2.0, 1.0, 0.5),
    (["VSS", "SIGN", "VSS", "signb"], ["out3", "waitb", "SIGN"], 0.5, 0.15, 1.0),
    (["arm", "VSS", "enb"], ["armb", "EN"], 0.42, 0.15, 0.5),
    (["VSS", "signd"], ["signb"], 0.42, 0.15, 0.5),
    (["armb", "xa2"], ["EN"], 1.0, 0.15, 0.5),
    (["xz2", "VSS", "xa2", "VSS"], ["ZERO", "signd", "arm"], 0.5, 0.15, 0.5),
    (["zerob", "xz2", "xz3", "VSS"], ["EN", "arm", "signb"], 1.0, 0.15, 0.5),
    (["VSS", "ZERO"], ["zerob"], 1.0, 0.15, 0.5),
    (["VSS", "waitb"], ["EN"], 0.42, 10.0, 0.5),
    (["VSS", "VSS"], ["waitb"], 4.0, 4.0, 0.5),
]

# XMSB and XMSA side by side, drain on the left
SWITCHES = [
    (["srcb", "VSS"], ["EN"], 4.0, 0.15, 0.5),
    (["srca", "LX"], ["EN"], 4.0, 0.15, 1.0),
]

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Nets whose wiring delays the turn-off most; they get the nearest tracks
FAST = ["out3", "out2", "outa", "gate", "mir2", "mir3"]

SWITCH_GAP  = 6.0          # N row to the switch ring
RING        = 0.50
RING_FRONT  = 0.90         # gate contacts to the front of the ring
TAPS_GAP    = 1.00         # p-tap to n-tap, rows back to back
SEGMENT     = 10.0         # resistor segment length
SEGMENT_PITCH = 1.2
CAP         = 4.0


def depth(islands):
    return max(w for _, _, w, _, _ in islands)


def span(islands):
    """Length of a run of islands in a row."""
    total = 0.0
    for i, (strips, gates, w, l, gap) in enumerate(islands):
        sd = max(dev.SD_MIN, dev.FINGER_PITCH - l)
        total += (gap if i else 0.0) + len(strips) * sd + len(gates) * l
    return total


def fill(row, islands, at=None):
    """Draw islands in order; at places the first one's left edge."""
    if at is not None:
        row.x = at - islands[0][4]
    for strips, gates, w, l, gap in islands:
        row.island(strips, gates, w, l, gap=gap)
    return row


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

def resistor(cell, channel, centre, y0, segments, ends):
    """res_high_po segments in series, folded so that both ends meet on top
    at centre. Each half runs outwards and the far ends are linked on
    second metal."""
    half = segments // 2
    x0 = centre - half * SEGMENT_PITCH + SEGMENT_PITCH / 2 - 0.175
    order = list(range(half - 1, -1, -1)) + list(range(segments - 1, half - 1, -1))
    pads = [dev.res_high_po(cell, x0 + p * SEGMENT_PITCH, y0, 0.35, SEGMENT) for p in order]
    for i in range(segments - 1):
        side = "minus" if i % 2 == 0 else "plus"
        a, b = pads[i][side], pads[i + 1][side]
        if abs(order[i] - order[i + 1]) == 1:
            rect(cell, "met1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            continue
        y = a.center().y
        for pad in (a, b):
            via_stack(cell, pad.center().x, y, "met1", "met2")
        rect(cell, "met2", a.center().x - 0.15, y - 0.15, b.center().x + 0.15, y + 0.15)
    for net, pad in zip(ends, (pads[0]["plus"], pads[-1]["plus"])):
        xc = pad.center().x
        rect(cell, "met1", pad.left, pad.top - 0.1, pad.right, pad.top + 1.0)
        via_stack(cell, xc, pad.top + 0.7, "met1", "met3")
        channel.add(xc, net, pad.top + 0.5, "met3")
    return x0 + segments * SEGMENT_PITCH, pads[0]["plus"].top + 1.5


def capacitor(cell, channel, x0, y0, net):
    """One MIM unit, top plate on net and bottom plate on VSS."""
    cap = dev.cap_mim_m3_1(cell, x0, y0, CAP, CAP)
    rect(cell, "met3", x0 + CAP, y0 - 0.2, x0 + CAP + 1.6, y0 + CAP + 0.2)
    channel.add(x0 + CAP + 1.0, "VSS", y0 + 1.5, "met3")
    channel.add(x0 + CAP / 2, net, cap["top"].top - 0.5, "met4")
    return x0 + CAP + 1.6, y0 + CAP + 0.2


# ----------------------------------------------------------------------------
# Switch pair in its guard ring
# ----------------------------------------------------------------------------

def switch_pair(cell, channel, x0, n_edge):
    row = fill(dev.FingerRow(cell, "n", n_edge, -1, x0, "VSS"), SWITCHES)
    row.finish(with_tap=False)
    for x, net, y_from in row.pins:
        if net != "LX":
            channel.add(x, net, y_from)

    # LX can fall below VSS and inject into the substrate, so the ring
    # collects it. Only the back of the ring is on first metal, so the stubs
    # into the channel and the LX wire cross the ring on local interconnect.
    _, tap_low = row.tap_span()
    outer = db.DBox(x0 - dev.TAP_GAP - RING, n_edge - RING_FRONT - RING,
                    row.x + dev.TAP_GAP + RING, n_edge - tap_low)
    dev.guard_ring(cell, "ptap", outer, RING, strapped="top")

    lx = next(x for x, net, _ in row.pins if net == "LX")
    y_lx = n_edge + depth(SWITCHES) / 2
    rect(cell, "met1", lx - dev.STUB / 2, y_lx - 0.2, outer.right + 1.5, y_lx + 0.2)
    return db.DBox(outer.right + 0.7, y_lx - 0.5, outer.right + 1.5, y_lx + 0.5)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def build(heights, final):
    """Place everything for the given channel heights; draw the routing if final."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    below, above = dev.Channel("below", from_top=True), dev.Channel("above")

    # The devices of stages two and three stand one above the other in the
    # two rows, because wiring on their nodes delays the turn-off most.
    chain = span(N_INPUT) + N_CHAIN[0][4]

    # resistors under the pair and stage two, capacitors under the latches
    _, res_top = resistor(cell, below, span(N_INPUT[:5]) / 2, 2.3, 10, ("outa", "gate"))
    x, _ = resistor(cell, below, chain + 2.8, 2.3, 20, ("out2", "mir2"))
    x, _ = capacitor(cell, below, x + 2.0, res_top - CAP - 1.5, "armb")
    _, cap_top = capacitor(cell, below, x + 2.0, res_top - CAP - 1.5, "zerob")

    # rows back to back around their taps
    below.y_low = max(res_top, cap_top) + 1.0
    n_edge = below.y_low + heights["below"] + RING_FRONT + RING + 0.3
    n_depth, p_depth = depth(N_INPUT + N_CHAIN), depth(P_INPUT + P_CHAIN)
    tap_span = dev.TAP_GAP + dev.TAP_HEIGHT
    p_edge = n_edge + n_depth + tap_span + TAPS_GAP + tap_span + p_depth
    n_row = fill(dev.FingerRow(cell, "n", n_edge, -1, 0.0, "VSS"), N_INPUT)
    fill(n_row, N_CHAIN, at=chain)
    p_row = fill(dev.FingerRow(cell, "p", p_edge, 1, 0.0, "VDD"), P_INPUT)
    fill(p_row, P_CHAIN, at=chain)
    above.y_low = p_edge + 0.8
    for row, channel in ((n_row, below), (p_row, above)):
        row.finish()
        for x, net, y_from in row.pins:
            channel.add(x, net, y_from)
    lx_pad = switch_pair(cell, below, n_row.x + SWITCH_GAP, n_edge)

    keep_clear = [x for x, _, _, metal in below.pins if metal != "met1"]
    dev.join_channels(cell, [below, above], keep_clear, FAST, final)
    if final:
        tracks = {c.name: c.draw(cell) for c in (above, below)}

        # port labels, in the order of the subcircuit
        for port in PORTS:
            if port == "LX":
                pin(cell, "met1", port, lx_pad)
                continue
            name = next(n for n in ("above", "below") if port in tracks[n])
            box = tracks[name][port]
            pin(cell, "met2", port, db.DBox(box.left, box.bottom, box.left + 0.6, box.top))
    return layout, {"below": below, "above": above}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: alt3lvl_sensor.py OUTPUT.gds")
    output = sys.argv[1]
    _, channels = build({"below": 20.0, "above": 20.0}, False)
    layout, channels = build({name: c.height() for name, c in channels.items()}, True)
    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(output)
    box = layout.top_cell().dbbox()
    tracks = {name: c.assign(FAST) for name, c in channels.items()}
    print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, tracks {tracks}")


if __name__ == "__main__":
    main()
