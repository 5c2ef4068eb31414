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
