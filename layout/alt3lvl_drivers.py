#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# alt3lvl_drivers.py  layout of the gate drivers and the VBM hold
# ----------------------------------------------------------------------------

import collections
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sky130_devices as sd                                       # noqa: E402
from sky130_devices import rect, via_stack                        # noqa: E402

CELL = "alt3lvl_drivers"
PORTS = ["VBAT", "VSS", "VDD", "TOP", "BOT", "VBM", "LX", "G0C", "G1C", "G2C", "G3C", "DAMPC", "ZERO",
         "R0", "R1", "R2", "F0", "F1", "F2", "G0", "G1", "G2", "G3", "DN", "DP"]

# ----------------------------------------------------------------------------
# Rows and channels (um)
# ----------------------------------------------------------------------------
FINGER_PITCH = 0.84        # gate to gate, leaves 0.16 um between the stubs
SD_MIN       = 0.40
STUB         = 0.26
TAP_GAP      = 0.60
TAP_HEIGHT   = 0.50
TAPS_APART   = 0.90        # n-row tap to p-row tap, back to back
ISLAND_GAP   = 0.50
THICK_GAP    = 1.20        # keeps hvntm of neighbouring islands 0.7 um apart
LVT_GAP      = 1.00
SEGMENT_GAP  = 4.00        # thin-oxide devices to thick-oxide devices
ROW_CLEAR    = 0.80        # row edge to its channel
FEED_PAD     = 0.50        # tap beyond a feed, so the feed lands on the tap's metal
TRACK_PITCH  = 1.00
TRACK_WIDTH  = 0.30
RISER_PITCH  = 1.00

# ----------------------------------------------------------------------------
# Wells (um)
# ----------------------------------------------------------------------------
HOLE_MARGIN  = 1.00        # isolated p-well around its diffusion
DNW_HOLE     = 1.50        # deep n-well around the p-well hole
DNW_CHANNEL  = 1.00        # deep n-well beyond the outer channels
NWELL_DNW    = 0.40
DNW_NWELL    = 6.00        # deep n-well to an n-well at another potential
DNW_DNW      = 7.00

# ----------------------------------------------------------------------------
# VBM reservoir, 96 units of 30 um
# ----------------------------------------------------------------------------
MIM_UNIT     = 30.0
MIM_PITCH    = 32.0
MIM_COLUMNS  = 12
MIM_ROWS     = 8
MIM_CLEAR    = 3.0


# Nets of the sensed turn-on paths take the tracks nearest their rows.
CRITICAL = ["botlo", "en3b", "xa32", "a3", "b3", "lxl", "n2b", "xa22", "a2", "b2", "h1", "h2"]


def dev(strips, gates, w, l=0.15, lvt=False):
    return {"strips": strips.split(), "gates": gates.split(), "w": w, "l": l, "lvt": lvt}


def feed(net):
    return {"feed": net}


# ----------------------------------------------------------------------------
# Netlist by domain: groups of (nfets, pfets) placed at one x
# ----------------------------------------------------------------------------
VDD_GROUPS = [
    # damper, with its b2 devices in the thick-oxide segment
    ([dev("xdb VSS xdb", "DAMPC ZERO", 1)], [dev("VDD xda dcb", "DAMPC ZERO", 1)]),
    ([dev("VSS DN", "dcb", 1)], [dev("VDD DN", "dcb", 2)]),
    ([dev("VSS DP", "DN", 2)], [dev("VDD DP", "DN", 2)]),

    # M1 request
    ([dev("r1b xr11 VSS", "G1C DP", 1)], [dev("VDD r1b VDD", "G1C DP", 1)]),
    ([dev("VSS R1", "r1b", 1)], [dev("VDD R1", "r1b", 2)]),

    # M2 request
    ([dev("VSS zb", "ZERO", 0.5)], [dev("VDD zb", "ZERO", 1)]),
    ([dev("r2b xr21 VSS", "G2C zb", 1)], [dev("VDD r2b VDD", "G2C zb", 1)]),
    ([dev("VSS R2", "r2b", 1)], [dev("VDD R2", "r2b", 2)]),

    # fallback delay, its current limit gated from a VDD feed
    ([dev("d3 xd3", "G3C", 0.42), dev("xd3 VSS", "VDD", 0.42, 5)], [dev("VDD d3", "G3C", 0.42), feed("VDD")]),
    ([dev("VSS VSS", "d3", 5, 8)], []),
    ([dev("VSS g3d", "d3", 0.42)], [dev("VDD g3d", "d3", 0.42)]),

    # The BOT sense sits beside the enable it drives, because wiring on
    # botlo delays the sensed turn-on of M3 directly.
    ([dev("VSS botlo", "BOT", 0.42)], [dev("VDD botlo", "BOT", 1.5)]),
    ([dev("VSS xa32", "botlo", 1.5), dev("xa32 en3b", "G3C", 2), dev("xa32 VSS", "g3d", 0.5)],
     [dev("VDD xa31", "botlo", 1), dev("xa31 en3b", "g3d", 2), dev("en3b VDD", "G3C", 1)]),

    # M3 taper and off sense
    ([dev("VSS a3", "en3b", 1)], [dev("VDD a3", "en3b", 2)]),
    ([dev("VSS b3", "a3", 4)], [dev("VDD b3", "a3", 8)]),
    ([dev("G3 VSS G3", "b3 b3", 8)], [dev("G3 VDD G3 VDD G3", "b3 b3 b3 b3", 8)]),
    ([dev("VSS m3off", "G3", 2)], [dev("VDD m3off", "G3", 0.42, 0.5)]),

    # M0 request
    ([dev("r0b xr01 xr02 VSS", "G0C m3off m2on", 1.5)], [dev("VDD r0b VDD r0b", "G0C m3off m2on", 1)]),
    ([dev("VSS R0", "r0b", 1)], [dev("VDD R0", "r0b", 2)]),
    ([dev("VSS m2on", "m2onb", 0.5)], [dev("VDD m2on", "m2onb", 1)]),
]

VDD_THICK = ([dev("VSS m2onb", "G2", 2, 0.5), dev("dcb xdb", "b2", 4, 0.5)],
             [dev("VDD m2onb", "G2", 1, 0.5), dev("VDD dcb", "b2", 1, 0.5)])

FLY_GROUPS = [
    ([feed("BOT")], [feed("TOP")]),

    # M1
    ([dev("BOT s2", "G2", 0.5)], [dev("TOP s2", "G2", 1)]),
    ([dev("n1b xf11 BOT", "F1 s2", 1)], [dev("TOP n1b TOP", "F1 s2", 1)]),
    ([dev("BOT a1", "n1b", 2)], [dev("TOP a1", "n1b", 4)]),
    ([dev("G1 BOT G1 BOT G1", "a1 a1 a1 a1", 6)], [dev("TOP G1", "a1", 4), dev("TOP G1", "b2", 8)]),

    # fallback delay, then the LX low sense beside the enable it drives
    ([dev("d2 xd2", "F2", 0.42), dev("xd2 BOT", "TOP", 0.42, 2)], [dev("TOP d2", "F2", 0.42)]),
    ([dev("BOT BOT", "d2", 4, 8)], []),
    ([dev("BOT f2d", "d2", 0.42)], [dev("TOP f2d", "d2", 0.42)]),
    ([dev("lxl xlx", "LX", 0.42, 1), dev("BOT xlx BOT", "F2 F1", 0.42)],
     [dev("lxl TOP lxl", "LX LX", 4, 0.35, lvt=True)]),

    # M2 enable and taper
    ([dev("n2b xa22 BOT", "F2 lxl", 2), dev("xa22 xa23 BOT", "f2d G1", 1)],
     [dev("TOP n2b", "F2", 1), dev("TOP xa21 n2b xa21", "lxl f2d G1", 2)]),
    ([dev("BOT a2", "n2b", 1)], [dev("TOP a2", "n2b", 2)]),
    ([dev("BOT b2", "a2", 4)], [dev("TOP b2", "a2", 8)]),
    ([dev("G2 BOT G2", "b2 b2", 8)], [dev("G2 TOP G2 TOP G2", "b2 b2 b2 b2", 8)]),
]

HI_GROUPS = [
    ([dev("VBM h1", "F0", 1)], [dev("VBAT h1", "F0", 2)]),
    ([dev("VBM h2", "h1", 4)], [dev("VBAT h2", "h1", 8)]),
    ([dev("G0 VBM G0 VBM G0", "h2 h2 h2 h2", 8)], [dev("G0 VBAT G0", "h2 h2", 3)]),
    ([dev("VBM m0on", "G0", 0.42, 4)], [dev("VBAT m0on", "G0", 1, 0.35, lvt=True)]),
    ([dev("rf VBM rf", "F0 m0on", 1)], [dev("VBAT xrf rf", "F0 m0on", 2)]),
    ([dev("VBM TOP VBM", "rf rf", 10)], []),
    ([feed("VBM")], [feed("VBAT")]),
]


# ----------------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------------
# Every source and drain strip, and the gate of every device, has a
# first-metal stub into the channel beside the row. Rail strips are tied to
# the row's tap instead.

class Row:
    """Islands of fingers facing a channel above (facing = 1) or below (-1)."""

    def __init__(self, cell, polarity, y_edge, facing, rail, depth):
        self.cell, self.polarity, self.y_edge, self.facing = cell, polarity, y_edge, facing
        self.rail, self.depth = rail, depth
        self.x = 0.0
        self.segments = []
        self.pins = []
        self.ties = []
        self.taps = []

    def y(self, v):
        return self.y_edge + self.facing * v

    def box(self, layer, x0, v0, x1, v1):
        return rect(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def segment(self, x, hv):
        self.segments.append({"x0": x, "x1": x, "hv": hv, "empty": True})
        self.x = x

    def place(self, spec, gap):
        segment = self.segments[-1]
        x = self.x if segment["empty"] else self.x + gap
        if "feed" in spec:
            xc = x + STUB / 2
            self.ties.append((xc, 0.0))
            self.pins.append((xc, spec["feed"], self.y(0.0)))
            end = x + STUB + FEED_PAD
        else:
            end = self.island(spec, x, segment["hv"])
        segment["x1"] = end
        segment["empty"] = False
        self.x = end

    def island(self, spec, x, hv):
        strips, gates, w, l = spec["strips"], spec["gates"], spec["w"], spec["l"]
        if len(strips) != len(gates) + 1:
            raise ValueError(f"island {strips} {gates}: one strip more than gates needed")
        pitch = max(SD_MIN, FINGER_PITCH - l)
        length = len(strips) * pitch + len(gates) * l
        diff = self.box("diff", x, -w, x + length, 0.0)

        # source and drain strips
        cuts = sd.cut_positions(-w, 0.0, sd.LICON, sd.LICON_SPACE, 0.06)
        if not cuts:
            raise ValueError(f"no diffusion contact fits in w = {w}")
        mcons = sd.cut_positions(cuts[0] - 0.085, cuts[-1] + 0.085, sd.MCON, sd.MCON_SPACE, 0.0)
        for i, net in enumerate(strips):
            xc = x + i * (pitch + l) + pitch / 2
            for c in cuts:
                self.box("licon", xc - 0.085, c - 0.085, xc + 0.085, c + 0.085)
            for c in mcons:
                self.box("mcon", xc - 0.085, c - 0.085, xc + 0.085, c + 0.085)
            self.box("li", xc - 0.085, cuts[0] - 0.165, xc + 0.085, cuts[-1] + 0.165)
            start = cuts[0] - 0.145
            self.box("met1", xc - STUB / 2, start, xc + STUB / 2, cuts[-1] + 0.145)
            if net == self.rail:
                self.ties.append((xc, start))
            else:
                self.pins.append((xc, net, self.y(cuts[-1])))

        # Gate fingers, each contacted. Fingers of one device are joined on
        # local interconnect and leave by one stub, which keeps the input
        # from running beside every output stub.
        joined = len(gates) > 1 and len(set(gates)) == 1
        centres = [x + pitch + i * (pitch + l) + l / 2 for i in range(len(gates))]
        for i, net in enumerate(gates):
            gc = centres[i]
            half = max(l / 2, 0.135)
            self.box("poly", gc - l / 2, -w - sd.POLY_ENDCAP, gc + l / 2, 0.22)
            self.box("poly", gc - half, 0.22, gc + half, 0.55)
            self.box("licon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("li", gc - 0.095, 0.22, gc + 0.095, 0.55)
            if joined and i != len(gates) // 2:
                continue
            self.box("mcon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("met1", gc - STUB / 2, 0.24, gc + STUB / 2, 0.53)
            self.pins.append((gc, net, self.y(0.385)))
        if joined:
            self.box("li", centres[0] - 0.095, 0.22, centres[-1] + 0.095, 0.55)

        # threshold and thick-oxide implants
        if spec["lvt"]:
            sd.draw_box(self.cell, "lvtn", sd.grow(diff, sd.LVTN_GATE))
        if hv and self.polarity == "n":
            sd.draw_box(self.cell, "hvntm", sd.grow(diff, sd.HVNTM_DIFF))
        return x + length

    def finish(self):
        implant = "psdm" if self.polarity == "p" else "nsdm"
        kind = "ntap" if self.polarity == "p" else "ptap"
        tap_top = -self.depth - TAP_GAP
        tap_low = tap_top - TAP_HEIGHT
        for segment in self.segments:
            x0, x1, hv = segment["x0"], segment["x1"], segment["hv"]
            self.box(implant, x0 - 0.125, -self.depth - 0.125, x1 + 0.125, 0.125)
            self.box("npc", x0 - 0.1, 0.20, x1 + 0.1, 0.57)
            self.taps.append(sd.tap(self.cell, kind, x0, self.y(tap_low), x1, self.y(tap_top), hv=hv))
            if self.polarity == "p":
                margin = sd.NWELL_PDIFF[hv] + 0.05
                self.box("nwell", x0 - margin, tap_low - margin, x1 + margin, 0.62)
        for xc, start in self.ties:
            self.box("met1", xc - STUB / 2, tap_low + 0.1, xc + STUB / 2, start)

        # Segments share one rail, joined along the tap line.
        for left, right in zip(self.taps, self.taps[1:]):
            rect(self.cell, "met1", left.right - 0.1, left.bottom, right.left + 0.1, left.top)
        return self.taps[0]

    def far_edge(self):
        return self.y(-self.depth - TAP_GAP - TAP_HEIGHT)


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

class Channel:
    """Second-metal tracks, one per net, packed by the left-edge rule."""

    def __init__(self, name, near):
        self.name = name
        self.near = near        # side of the channel that faces its row
        self.pins = []          # (x, net, y_from, metal)
        self.extra = {}         # net: x that a riser adds
        self.y_low = 0.0
        self.track = {}

    def add(self, x, net, y_from, metal="met1"):
        self.pins.append((x, net, y_from, metal))

    def nets(self):
        return sorted({net for _, net, _, _ in self.pins})

    def spans(self):
        spans = {}
        for x, net, _, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in self.extra.items():
            low, high = spans[net]
            spans[net] = (min(low, x), max(high, x))
        return spans

    def assign(self):
        spans = self.spans()
        rank = {net: k for k, net in enumerate(CRITICAL)}
        tracks = []
        self.track = {}
        for net in sorted(spans, key=lambda n: (rank.get(n, len(rank)), spans[n][0], n)):
            low, high = spans[net]
            for k, used in enumerate(tracks):
                if all(high + 0.8 < a or b + 0.8 < low for a, b in used):
                    used.append((low, high))
                    self.track[net] = k
                    break
            else:
                tracks.append([(low, high)])
                self.track[net] = len(tracks) - 1
        return len(tracks)

    def height(self):
        return 0.5 + TRACK_PITCH * (max(self.track.values()) if self.track else 0) + 0.5

    def top(self, heights):
        return self.y_low + heights[self.name]

    def track_y(self, net):
        if self.near == "top":
            return self.y_low + self.height() - 0.5 - TRACK_PITCH * self.track[net]
        return self.y_low + 0.5 + TRACK_PITCH * self.track[net]

    def draw(self, cell):
        boxes = {}
        for net, (low, high) in self.spans().items():
            ty = self.track_y(net)
            boxes[net] = rect(cell, "met2", low - 0.2, ty - TRACK_WIDTH / 2, high + 0.2, ty + TRACK_WIDTH / 2)
        for x, net, y_from, metal in self.pins:
            ty = self.track_y(net)
            if metal == "met1":
                end = ty + 0.16 if y_from < ty else ty - 0.16
                rect(cell, "met1", x - STUB / 2, y_from, x + STUB / 2, end)
                rect(cell, "via", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
            elif metal == "met3":
                rect(cell, "met3", x - 0.5, min(y_from, ty - 0.2), x + 0.5, max(y_from, ty + 0.2))
                rect(cell, "via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            elif metal == "met4":
                rect(cell, "met4", x - 0.7, min(y_from, ty - 0.3), x + 0.7, max(y_from, ty + 0.3))
                via_stack(cell, x, ty, "met2", "met4")
            else:
                raise ValueError(f"pin metal {metal}")
        return boxes


# ----------------------------------------------------------------------------
# Domains
# ----------------------------------------------------------------------------

def row_depth(specs):
    return max((s["w"] for s in specs if "w" in s), default=0.42)


def domain(cell, name, groups, rails, base, heights, channels, thick=None, isolated=False):
    """An n-row facing down into its channel, a p-row facing up into its own."""
    low, high = channels[name + "_n"], channels[name + "_p"]
    n_specs = [s for n, _ in groups + ([thick] if thick else []) for s in n]
    p_specs = [s for _, p in groups + ([thick] if thick else []) for s in p]

    low.y_low = base
    n_edge = low.top(heights) + ROW_CLEAR
    n_row = Row(cell, "n", n_edge, -1, rails[0], row_depth(n_specs))
    n_far = n_row.far_edge()
    p_depth = row_depth(p_specs)
    p_edge = n_far + TAPS_APART + TAP_HEIGHT + TAP_GAP + p_depth
    p_row = Row(cell, "p", p_edge, 1, rails[1], p_depth)
    high.y_low = p_edge + ROW_CLEAR

    # groups start together in both rows
    n_row.segment(0.0, False)
    p_row.segment(0.0, False)
    for n_list, p_list in groups:
        lvt = any(s.get("lvt") for s in n_list + p_list)
        gap = LVT_GAP if lvt else ISLAND_GAP
        x = max(n_row.x, p_row.x)
        for row, specs in ((n_row, n_list), (p_row, p_list)):
            row.x = x
            for spec in specs:
                row.place(spec, gap)
        if lvt:
            n_row.x, p_row.x = n_row.x + LVT_GAP, p_row.x + LVT_GAP
    if thick:
        x = max(n_row.x, p_row.x) + SEGMENT_GAP
        for row, specs in ((n_row, thick[0]), (p_row, thick[1])):
            row.segment(x, True)
            for spec in specs:
                row.place(spec, THICK_GAP)
        x1 = max(n_row.x, p_row.x)
        sd.draw_box(cell, "hvi", db.DBox(x - 1.0, n_edge - 0.9, x1 + 1.0, p_edge + 0.9))

    taps = {rails[0]: n_row.finish(), rails[1]: p_row.finish()}
    for row, channel in ((n_row, low), (p_row, high)):
        for x, net, y_from in row.pins:
            channel.add(x, net, y_from)

    x0 = min(n_row.segments[0]["x0"], p_row.segments[0]["x0"])
    x1 = max(n_row.x, p_row.x)
    result = {"taps": taps, "top": high.top(heights), "nwell_top": p_edge + 0.62, "x1": x1}

    # Isolated p-well: the n-row sits in a hole of an n-well ring over deep
    # n-well, which also holds the p-row.
    if isolated:
        hole = db.DBox(x0 - HOLE_MARGIN, n_edge - HOLE_MARGIN, n_row.x + HOLE_MARGIN, n_far + 0.3)
        dnwell = db.DBox(min(hole.left, x0) - DNW_HOLE, base - DNW_CHANNEL,
                         max(hole.right, x1) + DNW_HOLE, high.top(heights) + DNW_CHANNEL)
        sd.draw_box(cell, "dnwell", dnwell)
        well = db.Region(sd.grow(dnwell, NWELL_DNW).to_itype(cell.layout().dbu))
        well -= db.Region(hole.to_itype(cell.layout().dbu))
        cell.shapes(sd.layer_index(cell.layout(), "nwell")).insert(well)
        result["dnwell"] = dnwell
    return result


# ----------------------------------------------------------------------------
# VBM reservoir
# ----------------------------------------------------------------------------

def reservoir(cell, channel, x0, y0, pin_x):
    """MIM units on one bottom-plate sheet (VBAT) under one top-plate sheet (VBM)."""
    unit = cell.layout().create_cell(CELL + "_mim")
    sd.cap_mim_m3_1(unit, 0.0, 0.0, MIM_UNIT, MIM_UNIT)
    step_x, step_y = db.DVector(MIM_PITCH, 0.0), db.DVector(0.0, MIM_PITCH)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x0, y0)),
                                  step_x, step_y, MIM_COLUMNS, MIM_ROWS))
    sheet = db.DBox(x0 - 0.2, y0 - 0.2, x0 + (MIM_COLUMNS - 1) * MIM_PITCH + MIM_UNIT + 0.2,
                    y0 + (MIM_ROWS - 1) * MIM_PITCH + MIM_UNIT + 0.2)
    sd.draw_box(cell, "met3", sheet)
    sd.draw_box(cell, "met4", sheet)
    channel.add(pin_x, "VBAT", sheet.bottom, "met3")
    channel.add(pin_x + 3.0, "VBM", sheet.bottom, "met4")
    return [pin_x, pin_x + 3.0]


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def place_risers(shared, wanted, used):
    """Each riser as near its wanted x as the spacing allows, critical nets first.

    A critical riser keeps twice the pitch from its neighbours, because a
    neighbour such as BOT moves against it while it switches.
    """
    rank = {net: k for k, net in enumerate(CRITICAL)}
    risers = {}

    def free(net, x):
        return (all(abs(x - u) >= RISER_PITCH * (2 if net in rank or other in rank else 1)
                    for other, u in risers.items())
                and all(abs(x - u) >= 1.5 for u in used))

    for net in sorted(shared, key=lambda n: (rank.get(n, len(rank)), wanted[n], n)):
        step = 0
        while net not in risers:
            for x in (wanted[net] + 0.5 * step, wanted[net] - 0.5 * step):
                if free(net, x):
                    risers[net] = x
                    break
            step += 1
    return risers


def build(heights, final):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    channels = {name: Channel(name, "top" if name.endswith("_n") else "bottom")
                for name in ("vdd_n", "vdd_p", "fly_n", "fly_p", "hi_n", "hi_p")}

    # domains from the bottom: VDD, flying, battery
    vdd = domain(cell, "vdd", VDD_GROUPS, ("VSS", "VDD"), 0.0, heights, channels, thick=VDD_THICK)
    base = max(vdd["top"] + 1.0, vdd["nwell_top"] + DNW_NWELL + DNW_CHANNEL)
    fly = domain(cell, "fly", FLY_GROUPS, ("BOT", "TOP"), base, heights, channels, isolated=True)
    base = fly["dnwell"].top + DNW_DNW + DNW_CHANNEL
    hi = domain(cell, "hi", HI_GROUPS, ("VBM", "VBAT"), base, heights, channels, isolated=True)
    used = reservoir(cell, channels["hi_p"], 0.0, hi["dnwell"].top + NWELL_DNW + MIM_CLEAR, hi["x1"] + 2.0)

    # Nets with a single pin and no port need no track.
    count = collections.Counter(net for c in channels.values() for _, net, _, _ in c.pins)
    for c in channels.values():
        c.pins = [p for p in c.pins if count[p[1]] > 1 or p[1] in PORTS]

    # risers join the channels that share a net, each near the middle of its pins
    shared = [net for net in sorted({n for c in channels.values() for n in c.nets()})
              if sum(net in c.nets() for c in channels.values()) > 1]
    wanted = {}
    for net in shared:
        xs = sorted(x for c in channels.values() for x, n, _, _ in c.pins if n == net)
        wanted[net] = xs[len(xs) // 2]
    risers = place_risers(shared, wanted, used)
    for net, rx in risers.items():
        for c in channels.values():
            if net in c.nets():
                c.extra[net] = rx
    for c in channels.values():
        c.assign()
    if not final:
        return layout, channels

    tracks = {name: c.draw(cell) for name, c in channels.items()}
    for net, rx in risers.items():
        ys = [c.track_y(net) for c in channels.values() if net in c.nets()]
        rect(cell, "met3", rx - 0.2, min(ys) - 0.2, rx + 0.2, max(ys) + 0.2)
        for ty in ys:
            rect(cell, "via2", rx - 0.1, ty - 0.1, rx + 0.1, ty + 0.1)

    # port labels, rails on their taps and signals on their tracks
    taps = {**vdd["taps"], **fly["taps"], **hi["taps"]}
    for port in PORTS:
        if port in taps:
            sd.pin(cell, "met1", port, taps[port])
            continue
        name = next(n for n in channels if port in tracks[n])
        box = tracks[name][port]
        sd.pin(cell, "met2", port, db.DBox(box.left, box.bottom, box.left + 0.6, box.top))
    return layout, channels


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTPUT.gds")
    target = pathlib.Path(argv[1])
    if target.suffix != ".gds":
        sys.exit(f"{argv[0]}: output '{target}' is not a .gds path")
    target.parent.mkdir(parents=True, exist_ok=True)
    heights = {name: 30.0 for name in ("vdd_n", "vdd_p", "fly_n", "fly_p", "hi_n", "hi_p")}
    _, channels = build(heights, False)
    heights = {name: c.height() for name, c in channels.items()}
    layout, _ = build(heights, True)
    layout.write(str(target))
    box = layout.top_cell().dbbox()
    tracks = {name: len(set(c.track.values())) for name, c in channels.items()}
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, tracks {tracks}")


if __name__ == "__main__":
    main(sys.argv)
