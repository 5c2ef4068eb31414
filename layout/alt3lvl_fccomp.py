# ----------------------------------------------------------------------------
# alt3lvl_fccomp.py  layout of the flying-capacitor comparator
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130_devices as dev                                     # noqa: E402
from sky130_devices import rect, via_stack, pin                  # noqa: E402

# Fifth metal and its via are not in the shared layer table
UPPER = {"via4": (71, 44), "met5": (72, 20)}


def upper(cell, name, x0, y0, x1, y1):
    box = db.DBox(dev.snap(x0), dev.snap(y0), dev.snap(x1), dev.snap(y1))
    cell.shapes(cell.layout().layer(*UPPER[name])).insert(box)
    return box


# ----------------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------------
# Every source, drain and gate finger has its own first-metal stub into the
# routing channel beside the row, so interdigitated pairs need no local
# wiring. The gate bar of dev.mos() would join the fingers of both halves.

FINGER_PITCH = 0.84      # gate to gate, leaves 0.14 um between the stubs
SD_MIN       = 0.40
STUB         = 0.26
TAP_GAP      = 0.40
TAP_HEIGHT   = 0.50
ISLAND_GAP   = 0.50


class Row:
    """Islands of fingers facing a channel above (facing = 1) or below (-1)."""

    def __init__(self, cell, polarity, y_edge, facing, x, rail, hv=False):
        self.cell, self.polarity, self.y_edge, self.facing = cell, polarity, y_edge, facing
        self.x_start = self.x = x
        self.rail, self.hv = rail, hv
        self.pins = []
        self.ties = []
        self.depth = 0.0
        self.islands = []

    def y(self, v):
        return self.y_edge + self.facing * v

    def box(self, layer, x0, v0, x1, v1):
        return rect(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def island(self, strips, gates, w, l, gap=ISLAND_GAP):
        if len(strips) != len(gates) + 1:
            raise ValueError(f"island {strips} {gates}: one strip more than gates needed")
        sd = max(SD_MIN, FINGER_PITCH - l)
        x = self.x + (gap if self.islands else 0.0)
        length = len(strips) * sd + len(gates) * l
        self.box("diff", x, -w, x + length, 0.0)
        self.depth = max(self.depth, w)

        # source and drain strips
        cuts = dev.cut_positions(-w, 0.0, dev.LICON, dev.LICON_SPACE, 0.06)
        if not cuts:
            raise ValueError(f"no diffusion contact fits in w = {w}")
        top, bottom = cuts[-1] + 0.085, cuts[0] - 0.085
        mcons = dev.cut_positions(bottom, top, dev.MCON, dev.MCON_SPACE, 0.0)
        for i, net in enumerate(strips):
            xc = x + i * (sd + l) + sd / 2
            for c in cuts:
                self.box("licon", xc - 0.085, c - 0.085, xc + 0.085, c + 0.085)
            for c in mcons:
                self.box("mcon", xc - 0.085, c - 0.085, xc + 0.085, c + 0.085)
            self.box("li", xc - 0.085, cuts[0] - 0.165, xc + 0.085, cuts[-1] + 0.165)
            start = cuts[0] - 0.145
            self.box("met1", xc - STUB / 2, start, xc + STUB / 2, cuts[-1] + 0.145)
            self.pins.append((xc, net, self.y(cuts[-1])))
            if net == self.rail:
                self.ties.append((xc, start))

        # gate fingers, each with its own contact
        for i, net in enumerate(gates):
            left = x + sd + i * (sd + l)
            gc = left + l / 2
            half = max(l / 2, 0.135)
            self.box("poly", left, -w - dev.POLY_ENDCAP, left + l, 0.22)
            self.box("poly", gc - half, 0.22, gc + half, 0.55)
            self.box("licon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("li", gc - 0.095, 0.22, gc + 0.095, 0.55)
            self.box("mcon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("met1", gc - STUB / 2, 0.24, gc + STUB / 2, 0.53)
            self.pins.append((gc, net, self.y(0.385)))

        self.islands.append((x, x + length, w))
        self.x = x + length
        return x, x + length

    def finish(self):
        x0, x1, depth = self.x_start, self.x, self.depth
        implant = "psdm" if self.polarity == "p" else "nsdm"
        self.box(implant, x0 - 0.125, -depth - 0.125, x1 + 0.125, 0.125)
        self.box("npc", x0 - 0.1, 0.20, x1 + 0.1, 0.57)
        tap_top = -depth - TAP_GAP - (0.2 if self.hv else 0.0)
        tap_low = tap_top - TAP_HEIGHT
        kind = "ntap" if self.polarity == "p" else "ptap"
        rail = dev.tap(self.cell, kind, x0, self.y(tap_low), x1, self.y(tap_top), hv=self.hv)
        for xc, start in self.ties:
            self.box("met1", xc - STUB / 2, tap_low + 0.1, xc + STUB / 2, start)
        if self.polarity == "p":
            margin = dev.NWELL_PDIFF[self.hv] + 0.05
            self.box("nwell", x0 - margin, tap_low - margin, x1 + margin, 0.62)
        if self.hv and self.polarity == "n":
            self.box("hvntm", x0 - dev.HVNTM_DIFF, -depth - dev.HVNTM_DIFF, x1 + dev.HVNTM_DIFF, dev.HVNTM_DIFF)
        return rail


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30


class Channel:
    """Second-metal tracks, one per net, packed by the left-edge rule."""

    def __init__(self, name):
        self.name = name
        self.pins = []          # (x, net, y_from, metal)
        self.extra = {}         # net: x that a riser adds
        self.y_low = None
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
        ends = []
        self.track = {}
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            for k, end in enumerate(ends):
                if end + 0.8 < low:
                    ends[k] = high
                    self.track[net] = k
                    break
            else:
                ends.append(high)
                self.track[net] = len(ends) - 1
        return len(ends)

    def height(self):
        return 0.5 + TRACK_PITCH * (max(self.track.values()) if self.track else 0) + 0.5

    def track_y(self, net):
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
                rect(cell, "met3", x - 0.3, y_from, x + 0.3, ty + 0.2)
                rect(cell, "via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            elif metal == "met4":
                rect(cell, "met4", x - 0.7, y_from, x + 0.7, ty + 0.3)
                via_stack(cell, x, ty, "met2", "met4")
            else:
                raise ValueError(f"pin metal {metal}")
        return boxes


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

def lv_p_row(cell, y_edge):
    row = Row(cell, "p", y_edge, 1, 0.0, "VDD")

    # Lvt pair in four islands AB BA BA AB, dummies at both ends. Each island
    # holds one finger of each side, so both see the same diffusion ends.
    left, _ = row.island(["VDD", "VDD"], ["VDD"], 5.0, 2.0)
    for strips, gates in ((["fa", "ftail", "fb"], ["half_top", "quarter_bat"]),
                          (["fb", "ftail", "fa"], ["quarter_bat", "half_top"]),
                          (["fb", "ftail", "fa"], ["quarter_bat", "half_top"]),
                          (["fa", "ftail", "fb"], ["half_top", "quarter_bat"])):
        row.island(strips, gates, 5.0, 2.0)
    _, right = row.island(["VDD", "VDD"], ["VDD"], 5.0, 2.0)
    row.box("lvtn", left - 0.2, -5.0 - dev.LVTN_GATE, right + 0.2, dev.LVTN_GATE)
    row.island(["VDD", "ftail"], ["pbias"], 2.0, 2.0, gap=1.0)

    # battery-good mirror, ABBA with dummies
    row.island(["VDD", "VDD"], ["VDD"], 1.0, 2.0)
    row.island(["va", "VDD", "vc"], ["va", "va"], 1.0, 2.0)
    row.island(["vc", "VDD", "va"], ["va", "va"], 1.0, 2.0)
    row.island(["VDD", "VDD"], ["VDD"], 1.0, 2.0)

    row.island(["VDD", "fo"], ["pbias"], 1.0, 2.0)
    row.island(["VDD", "vo"], ["pbias"], 1.0, 2.0)
    row.island(["VDD", "pbias"], ["pbias"], 1.0, 2.0)
    row.island(["VDD", "nbias"], ["pbias"], 1.0, 2.0)
    row.island(["fo", "fn", "fq"], ["hold", "pass"], 0.42, 0.15)
    row.island(["VDD", "FCHIGH"], ["fn"], 0.84, 0.15)
    row.island(["VDD", "fq"], ["FCHIGH"], 0.42, 0.15)
    row.island(["vo", "vn", "vq"], ["hold", "pass"], 0.42, 0.15)
    row.island(["VDD", "VBGOOD"], ["vn"], 0.84, 0.15)
    row.island(["VDD", "vq"], ["VBGOOD"], 0.42, 0.15)

    row.island(["VDD", "hold", "VDD"], ["eval", "STROBE"], 0.42, 0.15)
    row.island(["VDD", "pass"], ["hold"], 0.84, 0.15)
    row.island(["VDD", "strobe_b"], ["STROBE"], 1.0, 0.15)
    row.island(["VDD", "ramp_top"], ["strobe_b"], 0.42, 0.15)
    row.island(["VDD", "ramp_b"], ["ramp"], 0.42, 1.0)
    row.island(["VDD", "eval"], ["ramp_b"], 1.0, 0.15)
    row.island(["VDD", "eval_b"], ["eval"], 2.0, 0.15)
    return row


def lv_n_row(cell, y_edge):
    row = Row(cell, "n", y_edge, -1, 0.0, "VSS")
    row.island(["half_top", "VSS", "quarter_bat"], ["strobe_b", "strobe_b"], 0.42, 0.15)

    # fa/fb mirror in two islands AB BA, dummies at both ends
    row.island(["VSS", "VSS"], ["VSS"], 2.0, 4.0)
    row.island(["fa", "VSS", "fb"], ["fa", "fa"], 2.0, 4.0)
    row.island(["fb", "VSS", "fa"], ["fa", "fa"], 2.0, 4.0)
    row.island(["VSS", "VSS"], ["VSS"], 2.0, 4.0)

    row.island(["VSS", "vb_div"], ["strobe_b"], 0.42, 0.15)

    # battery-good pair in two islands AB BA, dummies at both ends
    row.island(["VSS", "VSS"], ["VSS"], 1.0, 1.0)
    row.island(["va", "vtail", "vc"], ["vb_div", "VREF"], 1.0, 1.0)
    row.island(["vc", "vtail", "va"], ["VREF", "vb_div"], 1.0, 1.0)
    row.island(["VSS", "VSS"], ["VSS"], 1.0, 1.0)
    row.island(["VSS", "vtail"], ["nbias"], 2.0, 2.0)

    row.island(["VSS", "fo"], ["fb"], 1.0, 1.0)
    row.island(["VSS", "vo"], ["vc"], 0.42, 1.0)
    row.island(["VSS", "nbias"], ["nbias"], 1.0, 2.0)
    row.island(["VSS", "pbias", "VSS"], ["STROBE", "eval"], 0.42, 8.0)
    row.island(["fo", "fn", "fq"], ["pass", "hold"], 0.42, 0.15)
    row.island(["FCHIGH", "VSS", "fq"], ["fn", "FCHIGH"], 0.42, 0.15)
    row.island(["vo", "vn", "vq"], ["pass", "hold"], 0.42, 0.15)
    row.island(["VBGOOD", "VSS", "vq"], ["vn", "VBGOOD"], 0.42, 0.15)

    row.island(["hold", "xe", "VSS"], ["eval", "STROBE"], 0.84, 0.15)
    row.island(["VSS", "pass"], ["hold"], 0.42, 0.15)
    row.island(["VSS", "strobe_b"], ["STROBE"], 0.5, 0.15)
    row.island(["VSS", "ramp"], ["strobe_b"], 0.42, 0.15)
    row.island(["VSS", "ramp_b"], ["ramp"], 0.42, 1.0)
    row.island(["VSS", "eval"], ["ramp_b"], 0.5, 0.15)
    row.island(["VSS", "eval_b"], ["eval"], 1.0, 0.15)
    return row


def hv_rows(cell, y_p, y_n):
    top_well = Row(cell, "p", y_p, 1, 0.0, "TOP", hv=True)
    top_well.island(["TOP", "top_plate"] * 4 + ["TOP"], ["SAMPHB"] * 8, 5.0, 0.5)
    bat_well = Row(cell, "p", y_p, 1, top_well.x + 4.0, "VBAT", hv=True)
    bat_well.island(["VBAT", "bat_plate", "VBAT"], ["SAMPHB"] * 2, 5.0, 0.5)
    bat_well.island(["VBAT", "vb_plate"], ["SAMPHB"], 1.0, 0.5, gap=0.8)
    resets = Row(cell, "n", y_n, -1, 0.0, "VSS", hv=True)
    resets.island(["top_plate", "VSS", "bat_plate"], ["SAMPHB"] * 2, 1.0, 0.5)
    resets.island(["VSS", "vb_plate"], ["SAMPHB"], 1.0, 0.5, gap=0.8)
    return top_well, bat_well, resets


# ----------------------------------------------------------------------------
# Capacitors and ramp resistor
# ----------------------------------------------------------------------------
UNIT        = 25.0
COL_PITCH   = 27.0
ROW_PITCH   = 29.5
ARRAY_X     = 6.0
ARRAY_Y     = 3.0
BOTTOM_NETS = ["top_plate", "bat_plate", "VSS"]
TAP_RISER   = {"half_top": 1.5, "quarter_bat": 4.0}

# Half_top units (H) and quarter_bat units (Q) alternate, and each group has
# its centroid in the middle of the 2 x 4 core. A dummy ring surrounds it.
CORE = [["Ht", "Qb", "Hs", "Qs"],
        ["Qs", "Hs", "Qs", "Ht"]]
UNIT_NETS = {"Ht": ("half_top", "top_plate"), "Hs": ("half_top", "VSS"),
             "Qb": ("quarter_bat", "bat_plate"), "Qs": ("quarter_bat", "VSS")}
STRIP_Y = {"half_top": 8.0, "quarter_bat": 17.0}


def unit_with_lines(cell, x, y, w, l, bottom_net, line_y, vias):
    cap = dev.cap_mim_m3_1(cell, x, y, w, l)
    rect(cell, "met3", x - 0.2, y - 0.4 - 0.8 * len(line_y), x + w + 0.2, y - 0.1)
    for vx in vias:
        ly = line_y[bottom_net]
        rect(cell, "via2", x + vx - 0.1, ly - 0.1, x + vx + 0.1, ly + 0.1)
    return cap


def dummy_short(cell, x, y, w):
    rect(cell, "met4", x + 0.5, y - 1.35, x + w - 0.5, y + 1.0)
    for k in range(int(w - 1.5)):
        vx = x + 1.0 + k
        rect(cell, "via3", vx - 0.1, y - 1.1, vx + 0.1, y - 0.9)


def divider_array(cell, channel):
    """TOP/2 and VBAT/4 units; the tap risers leave on the left, near the pair."""
    columns, rows = 6, 4
    right_plate = ARRAY_X + (columns - 1) * COL_PITCH + UNIT + 0.2
    bottom_riser = {net: right_plate + 1.5 + 1.5 * k for k, net in enumerate(BOTTOM_NETS)}
    for r in range(rows):
        y = ARRAY_Y + r * ROW_PITCH
        line_y = {net: y - 0.7 - 0.8 * k for k, net in enumerate(BOTTOM_NETS)}
        for net, ly in line_y.items():
            rx = bottom_riser[net]
            rect(cell, "met2", ARRAY_X - 0.4, ly - 0.2, rx + 0.3, ly + 0.2)
            rect(cell, "via2", rx - 0.1, ly - 0.1, rx + 0.1, ly + 0.1)
        for c in range(columns):
            x = ARRAY_X + c * COL_PITCH
            core = 1 <= r <= 2 and 1 <= c <= 4
            top_net, bottom_net = UNIT_NETS[CORE[r - 1][c - 1]] if core else (None, "VSS")
            unit_with_lines(cell, x, y, UNIT, UNIT, bottom_net, line_y, (2.0, 7.0, 12.5, 18.0, 23.0))
            if not core:
                dummy_short(cell, x, y, UNIT)
                continue
            sy = y + STRIP_Y[top_net]
            for vx in (4.0, 12.5, 21.0):
                upper(cell, "via4", x + vx - 0.4, sy - 0.4, x + vx + 0.4, sy + 0.4)

        # top plate strips over every unit of the row
        for net, offset in STRIP_Y.items():
            sy = y + offset
            rx = TAP_RISER[net]
            upper(cell, "met5", rx - 0.75, sy - 1.0, right_plate, sy + 1.0)
            upper(cell, "via4", rx - 0.4, sy - 0.4, rx + 0.4, sy + 0.4)

    low = ARRAY_Y + STRIP_Y["half_top"] - 1.0
    for net, rx in TAP_RISER.items():
        channel.add(rx, net, low, "met4")
    for net, rx in bottom_riser.items():
        channel.add(rx, net, ARRAY_Y - 2.9, "met3")
    return bottom_riser["VSS"] + 0.3, ARRAY_Y + (rows - 1) * ROW_PITCH + UNIT + 0.2


def small_divider(cell, channel, x0, y0):
    """XCv1 to XCv3 in two rows of 6 um units, the shorter XCv3 last."""
    pitch_x, pitch_y = 8.0, 9.7
    layout = [["vb_plate", "VSS", "vb_plate", "VSS", "vb_plate", "VSS"],
              ["VSS", "vb_plate", "VSS", "vb_plate", "VSS", "short"]]
    right_plate = x0 + 5 * pitch_x + 6.2
    riser = {"VSS": right_plate + 1.8, "vb_plate": right_plate + 3.3}
    strap_x = x0 - 3.0
    for r, units in enumerate(layout):
        y = y0 + r * pitch_y
        line_y = {"vb_plate": y - 0.7, "VSS": y - 1.5}
        for net, ly in line_y.items():
            rect(cell, "met2", x0 - 0.4, ly - 0.2, riser[net] + 0.3, ly + 0.2)
            rect(cell, "via2", riser[net] - 0.1, ly - 0.1, riser[net] + 0.1, ly + 0.1)
        for c, net in enumerate(units):
            x = x0 + c * pitch_x
            length = 5.2 if net == "short" else 6.0
            unit_with_lines(cell, x, y, 6.0, length, "VSS" if net == "short" else net, line_y, (1.0, 3.0, 5.0))
        rect(cell, "met4", strap_x - 0.7, y + 2.2, right_plate - 0.5, y + 3.2)
    for net, rx in riser.items():
        channel.add(rx, net, y0 - 1.8, "met3")
    channel.add(strap_x, "vb_div", y0 + 2.2, "met4")
    return riser["vb_plate"] + 0.3, y0 + pitch_y + 6.2


def ramp_capacitor(cell, channel, x0, y0):
    cap = dev.cap_mim_m3_1(cell, x0, y0, 22.0, 22.0)
    rect(cell, "met3", x0 + 22.0, y0 - 0.2, x0 + 23.6, y0 + 22.2)
    channel.add(x0 + 23.0, "VSS", y0 + 1.5, "met3")
    channel.add(x0 + 11.0, "ramp", cap["top"].top - 0.5, "met4")
    return x0 + 23.6, y0 + 22.2


def ramp_resistor(cell, channel, x0, y0):
    """390 kohm as twenty 20 um segments in series, both ends at the top."""
    segments, pitch, length = 20, 1.2, 20.0
    pads = [dev.res_high_po(cell, x0 + i * pitch, y0, 0.35, length) for i in range(segments)]
    for i in range(segments - 1):
        side = "minus" if i % 2 == 0 else "plus"
        a, b = pads[i][side], pads[i + 1][side]
        rect(cell, "met1", a.left, a.bottom, b.right, a.top)
    for net, pad in (("ramp_top", pads[0]["plus"]), ("ramp", pads[-1]["plus"])):
        xc = pad.center().x
        rect(cell, "met1", pad.left, pad.top - 0.1, pad.right, pad.top + 1.0)
        via_stack(cell, xc, pad.top + 0.7, "met1", "met3")
        channel.add(xc, net, pad.top + 0.5, "met3")
    return pads[0]["plus"].top + 1.5


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
PORTS = ["VBAT", "VSS", "VDD", "TOP", "VREF", "STROBE", "SAMPH", "SAMPHB", "FCHIGH", "VBGOOD"]


def build(heights, final):
    """Place everything for the given channel heights; draw the routing if final."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("alt3lvl_fccomp")
    channels = {name: Channel(name) for name in ("c1", "c2", "c3", "c4")}

    # capacitors and resistor, the small divider nearest the pair
    c4 = channels["c4"]
    _, array_top = divider_array(cell, c4)
    band = array_top + 2.0
    small_right, small_top = small_divider(cell, c4, 12.0, band + 2.0)
    res_top = ramp_resistor(cell, c4, small_right + 6.0, band + 2.3)
    _, ramp_top = ramp_capacitor(cell, c4, small_right + 6.0 + 20 * 1.2 + 6.0, band + 0.5)
    caps_top = max(small_top, res_top, ramp_top)

    # low-voltage rows around c3 and c4, taps back to back
    c4_low = caps_top + 1.0
    channels["c4"].y_low = c4_low
    n_edge = c4_low + heights["c4"] + 0.8
    p_edge = n_edge + 2.0 + TAP_GAP + TAP_HEIGHT + 0.15 + 1.0 + 5.0 + TAP_GAP + TAP_HEIGHT + 0.3
    n_row = lv_n_row(cell, n_edge)
    p_row = lv_p_row(cell, p_edge)
    channels["c3"].y_low = p_edge + 0.8
    channels["c2"].y_low = channels["c3"].y_low + heights["c3"] + 0.4

    # thick-oxide rows around c1 and c2
    hv_n_edge = channels["c2"].y_low + heights["c2"] + 0.8
    hv_p_edge = hv_n_edge + 1.0 + 0.6 + TAP_GAP + TAP_HEIGHT + 1.5 + 5.0 + 0.6 + TAP_HEIGHT + 0.4
    top_well, bat_well, resets = hv_rows(cell, hv_p_edge, hv_n_edge)
    channels["c1"].y_low = hv_p_edge + 0.8

    for row, name in ((p_row, "c3"), (n_row, "c4"), (top_well, "c1"), (bat_well, "c1"), (resets, "c2")):
        row.finish()
        for x, net, y_from in row.pins:
            channels[name].add(x, net, y_from)
    rect(cell, "hvi", -1.0, hv_n_edge - 0.8, max(bat_well.x, resets.x) + 1.5, hv_p_edge + 0.9)

    # risers join the channels that share a net, each near the middle of its pins
    used = [x for x, _, _, metal in channels["c4"].pins if metal != "met1"]
    shared = [net for net in sorted({n for c in channels.values() for n in c.nets()})
              if sum(net in c.nets() for c in channels.values()) > 1]
    wanted = {}
    for net in shared:
        xs = sorted(x for c in channels.values() for x, n, _, _ in c.pins if n == net)
        wanted[net] = xs[len(xs) // 2]
    risers = {}
    for net in sorted(shared, key=lambda n: (wanted[n], n)):
        x = max(wanted[net], max(risers.values(), default=-1e9) + 1.0)
        while any(abs(x - u) < 1.2 for u in used):
            x += 0.5
        risers[net] = x
    for net, rx in risers.items():
        for c in channels.values():
            if net in c.nets():
                c.extra[net] = rx
    counts = {name: c.assign() for name, c in channels.items()}
    if final:
        tracks = {name: c.draw(cell) for name, c in channels.items()}
        for net, rx in risers.items():
            ys = [c.track_y(net) for c in channels.values() if net in c.nets()]
            rect(cell, "met3", rx - 0.2, min(ys) - 0.2, rx + 0.2, max(ys) + 0.2)
            for ty in ys:
                rect(cell, "via2", rx - 0.1, ty - 0.1, rx + 0.1, ty + 0.1)

        # port labels on the tracks
        for port in PORTS:
            if port == "SAMPH":
                continue
            name = next(n for n in ("c3", "c4", "c1", "c2") if port in tracks[n])
            box = tracks[name][port]
            pin(cell, "met2", port, db.DBox(box.left, box.bottom, box.left + 0.6, box.top))
        # SAMPH has no load in the cell; it is a landing pad only
        y = channels["c1"].y_low + 1.0
        pads = via_stack(cell, -3.0, y, "met1", "met3")
        pin(cell, "met3", "SAMPH", pads["met3"])
    return layout, channels, counts


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: alt3lvl_fccomp.py OUTPUT.gds")
    output = sys.argv[1]
    heights = {name: 30.0 for name in ("c1", "c2", "c3", "c4")}
    _, channels, _ = build(heights, False)
    heights = {name: c.height() for name, c in channels.items()}
    layout, _, counts = build(heights, True)
    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(output)
    box = layout.top_cell().dbbox()
    print(f"alt3lvl_fccomp: {box.width():.2f} x {box.height():.2f} um, tracks {counts}")


if __name__ == "__main__":
    main()
