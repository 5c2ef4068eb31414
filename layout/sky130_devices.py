# ----------------------------------------------------------------------------
# sky130_devices.py  SKY130 device generators drawn with klayout.db
# ----------------------------------------------------------------------------
"""Transistors, taps, contacts, MIM units and poly resistors for SKY130.

Every shape is drawn on its GDS layer directly, because the PDK's KLayout
PCell library lacks its Python modules. Dimensions are in microns and are
snapped to the 5 nm manufacturing grid. Wells, deep n-well and the
thick-oxide marker around groups of devices are left to the cell.
"""

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (sky130A.map, Magic's sky130A tech)
# ----------------------------------------------------------------------------
LAYERS = {
    "dnwell":     (64, 18),
    "nwell":      (64, 20),
    "nwell.pin":  (64, 16),
    "nwell.label": (64, 5),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "poly.res":   (66, 13),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li.pin":     (67, 16),
    "li.label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.pin":   (68, 16),
    "met1.label": (68, 5),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.pin":   (69, 16),
    "met2.label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.pin":   (70, 16),
    "met3.label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.pin":   (71, 16),
    "met4.label": (71, 5),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "capm":       (89, 44),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "hvi":        (75, 20),
    "hvntm":      (125, 20),
    "lvtn":       (125, 44),
    "hvtp":       (78, 44),
    "rpm":        (86, 20),
    "urpm":       (79, 20),
    "subcut":     (81, 53),
    "boundary":   (235, 4),
}

GRID = 0.005

# ----------------------------------------------------------------------------
# Rule values used by the generators (um)
# ----------------------------------------------------------------------------
LICON          = 0.17
LICON_SPACE    = 0.17
LICON_GATE     = 0.06     # diffusion contact to gate
LICON_DIFF_END = 0.06     # diffusion overlap of contact, contacted direction
LICON_TAP      = 0.12     # tap overlap of contact, one direction
POLY_LICON     = 0.05
POLY_LICON_END = 0.08
POLY_PC_DIFF   = 0.24     # poly contact to P or N diffusion
POLY_ENDCAP    = 0.13
NPC_LICON      = 0.10
LI_LICON_END   = 0.08
MCON           = 0.17
MCON_SPACE     = 0.19
MET1_MCON      = 0.03
MET1_MCON_END  = 0.06
VIA            = 0.15
VIA_SPACE      = 0.17
MET_VIA        = 0.055
MET_VIA_END    = 0.085
VIA2           = 0.20
VIA2_SPACE     = 0.20
MET2_VIA2      = 0.04
MET2_VIA2_END  = 0.085
MET3_VIA2      = 0.065
VIA3           = 0.20
VIA3_SPACE     = 0.20
MET3_VIA3      = 0.06
MET3_VIA3_END  = 0.09
MET4_VIA3      = 0.065
IMPLANT_DIFF   = 0.125
HVI_DIFF       = 0.18
HVNTM_DIFF     = 0.185
LVTN_GATE      = 0.18
SD_LENGTH      = LICON_GATE + LICON + LICON_DIFF_END

# Minimum well enclosures of diffusion, thin and thick oxide
NWELL_PDIFF    = {False: 0.18, True: 0.33}
NWELL_NTAP     = {False: 0.18, True: 0.33}
NWELL_NDIFF    = {False: 0.34, True: 0.43}

MOS_KINDS = {
    "nfet_01v8":      {"type": "n", "hv": False, "lvt": False, "lmin": 0.15},
    "pfet_01v8":      {"type": "p", "hv": False, "lvt": False, "lmin": 0.15},
    "pfet_01v8_lvt":  {"type": "p", "hv": False, "lvt": True,  "lmin": 0.35},
    "nfet_g5v0d10v5": {"type": "n", "hv": True,  "lvt": False, "lmin": 0.50},
    "pfet_g5v0d10v5": {"type": "p", "hv": True,  "lvt": False, "lmin": 0.50},
}


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 6)


def layer_index(layout, name):
    if name not in LAYERS:
        raise KeyError(f"unknown SKY130 layer '{name}'")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    """Draw a rectangle in um and return it as a DBox."""
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {name} rectangle {box}")
    cell.shapes(layer_index(cell.layout(), name)).insert(box)
    return box


def draw_box(cell, name, box):
    return rect(cell, name, box.left, box.bottom, box.right, box.top)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def pin(cell, metal, text, box):
    """Label a port: the pin shape and the text on the label purpose of a metal."""
    draw_box(cell, f"{metal}.pin", box)
    text_layer = layer_index(cell.layout(), f"{metal}.label")
    cell.shapes(text_layer).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def cut_positions(start, stop, cut, space, margin):
    """Centres of as many cuts as fit between start + margin and stop - margin."""
    span = stop - start - 2 * margin
    count = int((span + space + 1e-9) // (cut + space))
    if count < 1:
        return []
    used = count * cut + (count - 1) * space
    first = start + margin + (span - used) / 2 + cut / 2
    return [snap(first + i * (cut + space)) for i in range(count)]


def cut_array(cell, name, box, cut, space, margin_x, margin_y):
    """Fill a box with square cuts and return their bounding DBox."""
    xs = cut_positions(box.left, box.right, cut, space, margin_x)
    ys = cut_positions(box.bottom, box.top, cut, space, margin_y)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {box}")
    half = cut / 2
    for x in xs:
        for y in ys:
            rect(cell, name, x - half, y - half, x + half, y + half)
    return db.DBox(xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half)


# ----------------------------------------------------------------------------
# Contacts and via stacks
# ----------------------------------------------------------------------------
STACK = ["li", "met1", "met2", "met3", "met4"]


def via_stack(cell, x, y, bottom="li", top="met1", nx=1, ny=1):
    """Cuts from bottom to top metal centred on (x, y); returns {metal: DBox}."""
    if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise ValueError(f"bad via stack {bottom} to {top}")
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    cuts = {
        ("li", "met1"):   ("mcon", MCON, MCON_SPACE, (MET1_MCON, LI_LICON_END), (MET1_MCON, MET1_MCON_END)),
        ("met1", "met2"): ("via", VIA, VIA_SPACE, (MET_VIA, MET_VIA_END), (MET_VIA, MET_VIA_END)),
        ("met2", "met3"): ("via2", VIA2, VIA2_SPACE, (MET2_VIA2, MET2_VIA2_END), (MET3_VIA2, MET3_VIA2)),
        ("met3", "met4"): ("via3", VIA3, VIA3_SPACE, (MET3_VIA3, MET3_VIA3_END), (MET4_VIA3, MET4_VIA3)),
    }
    min_side = {"li": 0.0, "met1": 0.29, "met2": 0.29, "met3": 0.49, "met4": 0.49}
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = cuts[(lower, upper)]
        width = nx * size + (nx - 1) * space
        height = ny * size + (ny - 1) * space
        array = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for i in range(nx):
            for j in range(ny):
                cx = array.left + size / 2 + i * (size + space)
                cy = array.bottom + size / 2 + j * (size + space)
                rect(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, (side, end) in ((lower, below), (upper, above)):
            pad = grow(array, side, end)
            side_min = min_side[metal]
            if pad.width() < side_min or pad.height() < side_min:
                pad = grow(pad, max(0, (side_min - pad.width()) / 2), max(0, (side_min - pad.height()) / 2))
            pads[metal] = pads[metal] + pad if metal in pads else pad
    for metal, pad in pads.items():
        pads[metal] = draw_box(cell, metal, pad)
    return pads


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    """Terminal geometry of a drawn transistor."""

    def __init__(self, device, w, l, nf):
        self.device = device
        self.w = w
        self.l = l
        self.nf = nf
        self.diff = None
        self.gates = []              # poly gate rectangles
        self.source_drain = []       # metal strips, left to right
        self.gate_pads = {}          # "top" or "bottom": metal DBox over the gate bar
        self.extent = None           # every drawn shape, implants included

    def terminal(self, index):
        return self.source_drain[index]


def mos(cell, device, w, l, nf=1, x=0.0, y=0.0, gate="top", metal="met1", pad="wide"):
    """Draw a transistor with its diffusion's lower left corner at (x, y).

    Gates run vertically, so w is the height of the diffusion and the nf
    fingers are placed left to right. Source and drain strips alternate
    starting with index 0 at the left. The gate fingers are joined by a poly
    bar above ("top"), below ("bottom") or on both sides ("both"), which
    carries the gate contacts. metal is "li" or "met1" for the terminals.
    A "wide" gate pad is 0.40 um long, a "tall" one is only as long as its
    contacts, which leaves room for a 0.20 um wire beside it.
    """
    if device not in MOS_KINDS:
        raise ValueError(f"unknown device {device}")
    kind = MOS_KINDS[device]
    if l < kind["lmin"] - 1e-9:
        raise ValueError(f"{device}: l = {l} below {kind['lmin']}")
    if w < (0.29 if kind["hv"] else 0.42) - 1e-9:
        raise ValueError(f"{device}: w = {w} too narrow")
    if nf < 1 or gate not in ("top", "bottom", "both") or metal not in ("li", "met1") or pad not in ("wide", "tall"):
        raise ValueError(f"{device}: bad nf, gate or metal argument")
    w, l, x, y = snap(w), snap(l), snap(x), snap(y)
    result = Mos(device, w, l, nf)
    pitch = l + SD_LENGTH

    # diffusion and gates
    length = nf * l + (nf + 1) * SD_LENGTH
    result.diff = rect(cell, "diff", x, y, x + length, y + w)
    sides = ("top", "bottom") if gate == "both" else (gate,)
    gate_low = y - POLY_ENDCAP
    gate_high = y + w + POLY_ENDCAP
    bar_height = POLY_LICON_END + LICON + POLY_LICON_END + 0.01
    bar_gap = POLY_PC_DIFF - POLY_LICON_END - 0.01
    bars = {}
    if "top" in sides:
        bars["top"] = (y + w + bar_gap, y + w + bar_gap + bar_height)
        gate_high = bars["top"][0]
    if "bottom" in sides:
        bars["bottom"] = (y - bar_gap - bar_height, y - bar_gap)
        gate_low = bars["bottom"][1]
    for i in range(nf):
        left = x + SD_LENGTH + i * pitch
        result.gates.append(rect(cell, "poly", left, gate_low, left + l, gate_high))

    # gate bars with contacts
    centres = [snap(x + SD_LENGTH + i * pitch + l / 2) for i in range(nf)]
    bar_half = max(l, LICON + 2 * POLY_LICON) / 2
    for side, (low, high) in bars.items():
        rect(cell, "poly", centres[0] - bar_half, low, centres[-1] + bar_half, high)
        licon_low = low + POLY_LICON_END + 0.01 if side == "top" else high - POLY_LICON_END - 0.01 - LICON
        for centre in centres:
            rect(cell, "licon", centre - LICON / 2, licon_low, centre + LICON / 2, licon_low + LICON)
        rect(cell, "npc", centres[0] - LICON / 2 - NPC_LICON, licon_low - NPC_LICON,
             centres[-1] + LICON / 2 + NPC_LICON, licon_low + LICON + NPC_LICON)
        li = rect(cell, "li", centres[0] - LICON / 2 - LI_LICON_END, licon_low,
                  centres[-1] + LICON / 2 + LI_LICON_END, licon_low + LICON)
        if li.width() < 0.34:
            li = draw_box(cell, "li", grow(li, (0.34 - li.width()) / 2, 0))
        if metal == "li":
            result.gate_pads[side] = li
            continue
        middle = li.center()
        count = max(1, int((li.width() + MCON_SPACE + 1e-9) // (MCON + MCON_SPACE)))
        count = min(count, max(1, nf))
        span = count * MCON + (count - 1) * MCON_SPACE
        for k in range(count):
            cx = middle.x - span / 2 + MCON / 2 + k * (MCON + MCON_SPACE)
            rect(cell, "mcon", cx - MCON / 2, licon_low, cx + MCON / 2, licon_low + LICON)
        if pad == "wide":
            pad_width, pad_end = max(span + 2 * MET1_MCON_END, 0.40), MET1_MCON
        else:
            pad_width, pad_end = span + 2 * MET1_MCON_END, MET1_MCON_END
        result.gate_pads[side] = rect(cell, "met1", middle.x - pad_width / 2, licon_low - pad_end,
                                      middle.x + pad_width / 2, licon_low + LICON + pad_end)

    # source and drain columns
    for i in range(nf + 1):
        left = x + i * pitch + LICON_DIFF_END if i == 0 else x + i * pitch + LICON_GATE
        ys = cut_positions(y, y + w, LICON, LICON_SPACE, 0.04)
        if not ys:
            raise ValueError(f"{device}: no diffusion contact fits in w = {w}")
        for cy in ys:
            rect(cell, "licon", left, cy - LICON / 2, left + LICON, cy + LICON / 2)
        li = rect(cell, "li", left, ys[0] - LICON / 2 - LI_LICON_END,
                  left + LICON, ys[-1] + LICON / 2 + LI_LICON_END)
        if metal == "li":
            result.source_drain.append(li)
            continue
        ms = cut_positions(y, y + w, MCON, MCON_SPACE, 0.10)
        if not ms:
            ms = [snap(y + w / 2)]
        for cy in ms:
            rect(cell, "mcon", left, cy - MCON / 2, left + LICON, cy + MCON / 2)
        strip = rect(cell, "met1", left - MET1_MCON, min(y, ms[0] - MCON / 2 - MET1_MCON_END),
                     left + LICON + MET1_MCON, max(y + w, ms[-1] + MCON / 2 + MET1_MCON_END))
        result.source_drain.append(strip)

    # implants and markers
    implant = grow(result.diff, IMPLANT_DIFF)
    draw_box(cell, "nsdm" if kind["type"] == "n" else "psdm", implant)
    extent = implant
    for g in result.gates:
        extent = extent + g
    if kind["lvt"]:
        lvtn = db.DBox(result.gates[0].left - LVTN_GATE, y - LVTN_GATE,
                       result.gates[-1].right + LVTN_GATE, y + w + LVTN_GATE)
        extent = extent + draw_box(cell, "lvtn", lvtn)
    if kind["hv"]:
        hvi = grow(result.diff, HVI_DIFF) + grow(db.DBox(result.gates[0].left, result.gates[0].bottom,
                                                         result.gates[-1].right, result.gates[0].top), HVI_DIFF)
        extent = extent + draw_box(cell, "hvi", hvi)
        if kind["type"] == "n":
            draw_box(cell, "hvntm", grow(result.diff, HVNTM_DIFF))
    result.extent = extent
    return result


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap(cell, kind, x0, y0, x1, y1, hv=False, metal="met1"):
    """A contacted p-tap ("ptap") or n-tap ("ntap") rectangle; returns its metal DBox.

    The short side must be at least 0.41 um so the contacts sit 0.12 um
    inside the tap.
    """
    if kind not in ("ptap", "ntap") or metal not in ("li", "met1"):
        raise ValueError(f"bad tap kind {kind} or metal {metal}")
    box = rect(cell, "tap", x0, y0, x1, y1)
    horizontal = box.width() >= box.height()
    draw_box(cell, "psdm" if kind == "ptap" else "nsdm", grow(box, IMPLANT_DIFF))
    if hv:
        draw_box(cell, "hvi", grow(box, HVI_DIFF))
    cuts = cut_array(cell, "licon", box, LICON, LICON_SPACE,
                     LICON_TAP if horizontal else 0.04, 0.04 if horizontal else LICON_TAP)
    if cuts.width() < 0.3 and cuts.height() < 0.3:
        raise ValueError(f"tap {box} too small for a contact")
    li_box = grow(cuts, LI_LICON_END, 0) if horizontal else grow(cuts, 0, LI_LICON_END)
    li_box = draw_box(cell, "li", li_box)
    if metal == "li":
        return li_box
    mcons = cut_array(cell, "mcon", li_box, MCON, MCON_SPACE,
                      0.0 if not horizontal else 0.02, 0.02 if not horizontal else 0.0)
    m1 = grow(mcons, MET1_MCON_END, MET1_MCON) if horizontal else grow(mcons, MET1_MCON, MET1_MCON_END)
    if m1.width() * m1.height() < 0.085:
        m1 = grow(m1, 0.03, 0.03)
    return draw_box(cell, "met1", m1)


def tap_ring(cell, kind, outer, width=0.41, hv=False, metal="met1"):
    """A tap ring inside the DBox outer; returns the four metal strips."""
    inner = grow(outer, -width)
    keep = width + 0.30
    strips = []
    for x0, y0, x1, y1 in (
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ):
        rect(cell, "tap", x0, y0, x1, y1)
    # Contacts stop short of the corners so the two directions never crowd.
    for x0, y0, x1, y1 in (
        (outer.left + keep, outer.bottom, outer.right - keep, inner.bottom),
        (outer.left + keep, inner.top, outer.right - keep, outer.top),
        (outer.left, outer.bottom + keep, inner.left, outer.top - keep),
        (inner.right, outer.bottom + keep, outer.right, outer.top - keep),
    ):
        strips.append(tap(cell, kind, x0, y0, x1, y1, hv=hv, metal=metal))
    draw_box(cell, "psdm" if kind == "ptap" else "nsdm", grow(outer, IMPLANT_DIFF))
    return strips


# ----------------------------------------------------------------------------
# MIM capacitor unit (cap_mim_m3_1)
# ----------------------------------------------------------------------------

def cap_mim_m3_1(cell, x, y, w, l):
    """A MIM unit with its capm's lower left corner at (x, y).

    Returns {"top": met4 DBox, "bottom": met3 DBox}. The bottom plate
    extends 0.2 um around the capm, and the cell reaches it from outside
    that ring or through its own via2 away from the capm.
    """
    if w < 1.0 or l < 1.0:
        raise ValueError("cap_mim_m3_1 needs w and l of at least 1 um")
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = draw_box(cell, "met3", grow(capm, 0.2))
    cuts = cut_array(cell, "via3", capm, VIA3, VIA3_SPACE, 0.3, 0.3)
    top = draw_box(cell, "met4", grow(cuts, 0.105))
    return {"top": top, "bottom": bottom, "capm": capm}


# ----------------------------------------------------------------------------
# High-sheet poly resistor (res_high_po)
# ----------------------------------------------------------------------------
RES_HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def res_high_po(cell, x, y, w, l):
    """A straight vertical res_high_po of body w by l, body's lower left at (x, y).

    Returns {"minus": met1 DBox below, "plus": met1 DBox above}.
    """
    if w not in RES_HIGH_PO_WIDTHS:
        raise ValueError(f"res_high_po width {w} is not one of {RES_HIGH_PO_WIDTHS}")
    if l < 0.5:
        raise ValueError("res_high_po needs l of at least 0.5 um")
    head = 2.0 + POLY_LICON_END
    poly = rect(cell, "poly", x, y - head, x + w, y + l + head)
    rect(cell, "poly.res", x, y, x + w, y + l)
    draw_box(cell, "psdm", grow(poly, 0.11))
    draw_box(cell, "npc", grow(poly, 0.095))
    draw_box(cell, "rpm", grow(poly, 0.46, 0.2))
    slot = 0.19
    count = max(1, int((w - 2 * POLY_LICON_END + 0.17 + 1e-9) // (slot + 0.17)))
    span = count * slot + (count - 1) * 0.17
    terminals = {}
    for name, low in (("minus", y - 2.0), ("plus", y + l)):
        for k in range(count):
            left = x + w / 2 - span / 2 + k * (slot + 0.17)
            rect(cell, "licon", left, low, left + slot, low + 2.0)
        rect(cell, "li", x, low - LI_LICON_END, x + w, low + 2.0 + LI_LICON_END)
        mcons = cut_array(cell, "mcon", db.DBox(x, low, x + w, low + 2.0), MCON, MCON_SPACE, 0.0, 0.0)
        terminals[name] = draw_box(cell, "met1", grow(mcons, MET1_MCON, MET1_MCON_END))
    return terminals


# ----------------------------------------------------------------------------
# Guard ring with one strapped side
# ----------------------------------------------------------------------------

def guard_ring(cell, kind, outer, width=0.50, strapped="top"):
    """A tap ring inside outer with first metal on one side and local
    interconnect on the other three, so that first-metal wires can cross it.

    Returns {side: DBox} of the contacted strips.
    """
    if strapped not in ("bottom", "top", "left", "right"):
        raise ValueError(f"bad ring side {strapped}")
    inner = grow(outer, -width)
    keep = width + 0.30
    sides = {
        "bottom": ((outer.left, outer.bottom, outer.right, inner.bottom),
                   (outer.left + keep, outer.bottom, outer.right - keep, inner.bottom)),
        "top":    ((outer.left, inner.top, outer.right, outer.top),
                   (outer.left + keep, inner.top, outer.right - keep, outer.top)),
        "left":   ((outer.left, inner.bottom, inner.left, inner.top),
                   (outer.left, outer.bottom + keep, inner.left, outer.top - keep)),
        "right":  ((inner.right, inner.bottom, outer.right, inner.top),
                   (inner.right, outer.bottom + keep, outer.right, outer.top - keep)),
    }
    strips = {}
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side, (body, contacts) in sides.items():
        draw_box(cell, implant, grow(rect(cell, "tap", *body), IMPLANT_DIFF))
        metal = "met1" if side == strapped else "li"
        strips[side] = tap(cell, kind, *contacts, metal=metal)
    return strips


# ----------------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------------
# Every source, drain and gate finger has its own first-metal stub into the
# routing channel beside the row, so interdigitated devices of two gates or
# two drains need no local wiring. Islands of one row may differ in width and
# length; their diffusions all start at the channel side of the row.

FINGER_PITCH = 0.84      # gate to gate, leaves 0.14 um between the stubs
SD_MIN       = 0.40
STUB         = 0.26
TAP_GAP      = 0.40
TAP_HEIGHT   = 0.50
ISLAND_GAP   = 0.50


class FingerRow:
    """Islands of fingers facing a channel above (facing = 1) or below (-1).

    polarity is "n" or "p", rail the net of the row's tap. Strips on the rail
    are tied to the tap by first metal.
    """

    def __init__(self, cell, polarity, y_edge, facing, x, rail, hv=False):
        self.cell, self.polarity, self.y_edge, self.facing = cell, polarity, y_edge, facing
        self.x_start = self.x = x
        self.rail, self.hv = rail, hv
        self.pins = []           # (x, net, y) of every stub end
        self.ties = []
        self.depth = 0.0
        self.islands = []

    def y(self, v):
        return self.y_edge + self.facing * v

    def box(self, layer, x0, v0, x1, v1):
        return rect(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def island(self, strips, gates, w, l, gap=ISLAND_GAP):
        """One diffusion; strips and gates are net names from left to right."""
        if len(strips) != len(gates) + 1:
            raise ValueError(f"island {strips} {gates}: one strip more than gates needed")
        sd = max(SD_MIN, FINGER_PITCH - l)
        x = self.x + (gap if self.islands else 0.0)
        length = len(strips) * sd + len(gates) * l
        self.box("diff", x, -w, x + length, 0.0)
        self.depth = max(self.depth, w)

        # source and drain strips
        cuts = cut_positions(-w, 0.0, LICON, LICON_SPACE, 0.06)
        if not cuts:
            raise ValueError(f"no diffusion contact fits in w = {w}")
        top, bottom = cuts[-1] + 0.085, cuts[0] - 0.085
        mcons = cut_positions(bottom, top, MCON, MCON_SPACE, 0.0)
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
            self.box("poly", left, -w - POLY_ENDCAP, left + l, 0.22)
            self.box("poly", gc - half, 0.22, gc + half, 0.55)
            self.box("licon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("li", gc - 0.095, 0.22, gc + 0.095, 0.55)
            self.box("mcon", gc - 0.085, 0.30, gc + 0.085, 0.47)
            self.box("met1", gc - STUB / 2, 0.24, gc + STUB / 2, 0.53)
            self.pins.append((gc, net, self.y(0.385)))

        self.islands.append((x, x + length, w))
        self.x = x + length
        return x, x + length

    def tap_span(self):
        """Near and far edge of the tap behind the row, in row coordinates."""
        top = -self.depth - TAP_GAP - (0.2 if self.hv else 0.0)
        return top, top - TAP_HEIGHT

    def finish(self, with_tap=True):
        """Implants, well, and the tap behind the row (or only the ties to
        where it would be); returns the tap's metal."""
        x0, x1, depth = self.x_start, self.x, self.depth
        implant = "psdm" if self.polarity == "p" else "nsdm"
        self.box(implant, x0 - 0.125, -depth - 0.125, x1 + 0.125, 0.125)
        self.box("npc", x0 - 0.1, 0.20, x1 + 0.1, 0.57)
        tap_top, tap_low = self.tap_span()
        kind = "ntap" if self.polarity == "p" else "ptap"
        rail = tap(self.cell, kind, x0, self.y(tap_low), x1, self.y(tap_top), hv=self.hv) if with_tap else None
        for xc, start in self.ties:
            self.box("met1", xc - STUB / 2, tap_low + 0.1, xc + STUB / 2, start)
        if self.polarity == "p":
            margin = NWELL_PDIFF[self.hv] + 0.05
            self.box("nwell", x0 - margin, tap_low - margin, x1 + margin, 0.62)
        if self.hv and self.polarity == "n":
            self.box("hvntm", x0 - HVNTM_DIFF, -depth - HVNTM_DIFF, x1 + HVNTM_DIFF, HVNTM_DIFF)
        return rail


# ----------------------------------------------------------------------------
# Routing channels
# ----------------------------------------------------------------------------
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30


class Channel:
    """Second-metal tracks, one per net, packed by the left-edge rule.

    Pins arrive on first metal from a finger row, or on third or fourth
    metal from a resistor or a MIM plate. Track 0 lies at the bottom, or at
    the top for a channel under its row (from_top), so that the nets packed
    first get the shortest stubs. y_low is set before drawing.
    """

    def __init__(self, name, from_top=False):
        self.name = name
        self.from_top = from_top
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

    def assign(self, first=()):
        """Pack the nets onto tracks, those in first before the rest."""
        spans = self.spans()
        ends = []
        self.track = {}
        for net in sorted(spans, key=lambda n: (n not in first, spans[n][0], n)):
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
        if self.from_top:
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
                rect(cell, "met3", x - 0.3, y_from, x + 0.3, ty + 0.2 if y_from < ty else ty - 0.2)
                rect(cell, "via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            elif metal == "met4":
                rect(cell, "met4", x - 0.7, y_from, x + 0.7, ty + 0.3 if y_from < ty else ty - 0.3)
                via_stack(cell, x, ty, "met2", "met4")
            else:
                raise ValueError(f"pin metal {metal}")
        return boxes


RISER_PITCH = 1.0


def join_channels(cell, channels, keep_clear=(), first=(), final=True):
    """Third-metal risers between channels that share a net.

    Each riser takes the free place nearest the median of its net's pins,
    at least 1.2 um from every x in keep_clear; the nets in first are placed
    first and get the tracks nearest their rows. Tracks are assigned, and
    drawn with the risers if final; returns {net: riser x}.
    """
    shared = [net for net in sorted({n for c in channels for n in c.nets()})
              if sum(net in c.nets() for c in channels) > 1]
    wanted = {}
    for net in shared:
        xs = sorted(x for c in channels for x, n, _, _ in c.pins if n == net)
        wanted[net] = xs[len(xs) // 2]
    risers = {}
    for net in sorted(shared, key=lambda n: (n not in first, wanted[n], n)):
        for step in range(1000):
            x = snap(wanted[net] + (step + 1) // 2 * (0.5 if step % 2 else -0.5))
            if all(abs(x - u) >= 1.2 for u in keep_clear) and \
                    all(abs(x - r) >= RISER_PITCH for r in risers.values()):
                break
        risers[net] = x
    for net, rx in risers.items():
        for c in channels:
            if net in c.nets():
                c.extra[net] = rx
    for c in channels:
        c.assign(first)
    if final:
        for net, rx in risers.items():
            ys = [c.track_y(net) for c in channels if net in c.nets()]
            rect(cell, "met3", rx - 0.2, min(ys) - 0.2, rx + 0.2, max(ys) + 0.2)
            for ty in ys:
                rect(cell, "via2", rx - 0.1, ty - 0.1, rx + 0.1, ty + 0.1)
    return risers
