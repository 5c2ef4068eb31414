#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# alt3lvl_lvlshift.py  layout of the level shifter alt3lvl_lvlshift
# ----------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sky130_devices as sd  # noqa: E402

TOP = "alt3lvl_lvlshift"
HALF = "alt3lvl_lvlshift_half"

# ----------------------------------------------------------------------------
# Floorplan (um, origin on the axis of symmetry)
# ----------------------------------------------------------------------------
Y_KICK     = -4.65         # kick drivers, thick pfets in an n-well at VDD
Y_PULLDOWN = 3.20          # pull-down pair, substrate at VSS
Y_LATCH    = 6.80          # latch and output pfets, n-well at VHI
Y_OUTPUT   = 10.60         # output nfets, isolated p-well at VLO

X_NMOS     = 1.00          # pull-down diffusion, inner edge
X_KICK_P   = 0.605         # kick pfet diffusion, inner edge
X_KICK_N   = 2.445         # kick nfet diffusion, inner edge
X_CAP      = 2.50          # kick capacitor, inner edge
X_LATCH    = 0.60          # latch pfet diffusion, inner edge
X_OUTPUT   = 2.40          # output pair diffusions, inner edge
X_INNER    = 0.40          # latch node riser beside the latch drain
X_OUTER    = 1.935         # latch node riser over the pull-down drain
X_DRIVE    = 3.335         # output riser over the output drains

PULLDOWN_W = 1.5           # per finger, two fingers
Y_DRAIN    = Y_PULLDOWN + PULLDOWN_W / 2

GATE_ROW   = 0.325         # gate contact centre beyond the diffusion edge
M2_HALF    = 0.145

KICK_P_W   = 2.0
KICK_N_W   = 1.0
KICK_LEN   = 1.08          # diffusion of a one-finger thick device
Y_KICK_N   = Y_KICK + KICK_P_W - KICK_N_W
Y_KICK_IN  = Y_KICK + KICK_P_W + GATE_ROW
Y_JOIN     = Y_KICK + 1.25 # kick drains and the bottom-plate contact
KICK_WELL  = X_KICK_P + KICK_LEN + 0.33
CAP        = 3.60
Y_CAP      = Y_KICK - 1.20
Y_STRAP    = 4.60          # top plate onto the outer riser

DEFAULT_W  = 0.42          # DFLT pull-down and its twin
DEFAULT_L  = 0.50
X_DEFAULT  = 4.05
Y_DEFAULT  = 3.90

TAP        = 0.41
TAP_GAP    = 0.40          # thick-oxide diffusion to tap
VSS_TAP    = Y_PULLDOWN + PULLDOWN_W + TAP_GAP
RAIL_TAP   = Y_KICK - 1.20
VHI_TAP    = Y_LATCH + 2.0 + TAP_GAP
VLO_TAP    = Y_OUTPUT + 1.0 + TAP_GAP

HOLE_X     = 4.00
HOLE_Y0    = Y_OUTPUT - 0.60
HOLE_Y1    = VLO_TAP + TAP + 0.24
RING_IN    = 1.03          # n-well over deep n-well, inside
RING_OUT   = 0.40          # n-well over deep n-well, outside
DNW_X      = HOLE_X + RING_IN
NWELL_X    = DNW_X + RING_OUT
NWELL_Y0   = Y_LATCH - 0.50
DNW_Y0     = HOLE_Y0 - RING_IN
DNW_Y1     = HOLE_Y1 + RING_IN
NWELL_Y1   = DNW_Y1 + RING_OUT


def strip(cell, name, x, y0, y1, width):
    return sd.rect(cell, name, x - width / 2, y0, x + width / 2, y1)


def bar(cell, name, x0, x1, y, height):
    return sd.rect(cell, name, x0, y - height / 2, x1, y + height / 2)


# ----------------------------------------------------------------------------
# One half of the latch, the right (OUTB) side
# ----------------------------------------------------------------------------

def draw_half(layout):
    half = layout.create_cell(HALF)

    # pull-down nfet, source / drain / source
    pulldown = sd.mos(half, "nfet_g5v0d10v5", PULLDOWN_W, 0.5, nf=2, x=X_NMOS, y=Y_PULLDOWN, gate="bottom")
    for index in (0, 2):
        box = pulldown.terminal(index)
        sd.rect(half, "met1", box.left, box.top - 0.1, box.right, VSS_TAP + TAP / 2)
    sd.via_stack(half, X_OUTER, Y_PULLDOWN - GATE_ROW, "met1", "met2")
    sd.via_stack(half, X_OUTER, Y_DRAIN, "met1", "met2")

    # Latch pfet, drain inside. Its gate is contacted on both sides so that
    # the two cross-coupling wires can take mirrored paths.
    latch = sd.mos(half, "pfet_g5v0d10v5", 1.0, 0.5, nf=1, x=X_LATCH, y=Y_LATCH, gate="both", pad="tall")
    source = latch.terminal(1)
    sd.rect(half, "met1", source.left + 0.03, source.top - 0.1, source.right, VHI_TAP + TAP / 2)
    drain = latch.terminal(0)
    landing = sd.via_stack(half, drain.center().x, Y_LATCH + 0.5, "met1", "met2")["met2"]
    sd.rect(half, "met2", X_INNER - M2_HALF, landing.bottom, landing.right, landing.top)

    # output pfet, source inside
    output_p = sd.mos(half, "pfet_g5v0d10v5", 2.0, 0.5, nf=1, x=X_OUTPUT, y=Y_LATCH, gate="bottom")
    box = output_p.terminal(0)
    sd.rect(half, "met1", box.left, box.top - 0.1, box.right, VHI_TAP + TAP / 2)
    sd.via_stack(half, X_DRIVE, Y_LATCH + 1.0, "met1", "met2")

    # output nfet in the isolated p-well
    output_n = sd.mos(half, "nfet_g5v0d10v5", 1.0, 0.5, nf=1, x=X_OUTPUT, y=Y_OUTPUT, gate="bottom")
    box = output_n.terminal(0)
    sd.rect(half, "met1", box.left, box.top - 0.1, box.right, VLO_TAP + TAP / 2)
    sd.via_stack(half, X_DRIVE, Y_OUTPUT + 0.5, "met1", "met2")

    # output gates to the outer riser
    for device, y in ((output_p, Y_LATCH), (output_n, Y_OUTPUT)):
        pad = device.gate_pads["bottom"]
        sd.rect(half, "met1", X_OUTER - M2_HALF, pad.bottom, pad.right, pad.top)
        sd.via_stack(half, X_OUTER, y - GATE_ROW, "met1", "met2")

    # latch node risers and the output riser
    strip(half, "met2", X_OUTER, Y_DRAIN - M2_HALF, Y_OUTPUT - GATE_ROW + 0.16, 2 * M2_HALF)
    strip(half, "met2", X_INNER, Y_DRAIN - M2_HALF, Y_LATCH + 1.0 + GATE_ROW + 0.16, 2 * M2_HALF)
    bar(half, "met2", X_INNER - M2_HALF, X_OUTER, Y_DRAIN, 2 * M2_HALF)
    strip(half, "met2", X_DRIVE, Y_LATCH + 1.0 - 0.16, Y_OUTPUT + 0.5 + 0.16, 2 * M2_HALF)

    draw_kick(half)
    return half, latch


def draw_kick(half):
    """Kick driver and capacitor of the latch node on the outer riser."""
    kick_p = sd.mos(half, "pfet_g5v0d10v5", KICK_P_W, 0.5, nf=1, x=X_KICK_P, y=Y_KICK, gate="top")
    kick_n = sd.mos(half, "nfet_g5v0d10v5", KICK_N_W, 0.5, nf=1, x=X_KICK_N, y=Y_KICK_N, gate="top")

    # gates, reached from the input on the outer riser's line
    p_pad = kick_p.gate_pads["top"]
    n_pad = kick_n.gate_pads["top"]
    sd.rect(half, "met1", p_pad.left, p_pad.bottom, n_pad.right, p_pad.top)
    sd.via_stack(half, X_OUTER, Y_KICK_IN, "met1", "met2")

    # pfet source to the VDD tap on the axis, nfet source to the VSS rail
    source = kick_p.terminal(0)
    sd.rect(half, "met1", 0.0, Y_KICK + 0.8, source.right, Y_KICK + 1.2)
    source = kick_n.terminal(1)
    sd.rect(half, "met1", source.left, RAIL_TAP + 0.1, source.right, source.top)

    # drains joined and lifted to the bottom plate
    drain_p = kick_p.terminal(1)
    drain_n = kick_n.terminal(0)
    sd.rect(half, "met1", drain_p.left, Y_JOIN - 0.15, drain_n.right, Y_JOIN + 0.15)
    x_via = (drain_p.right + drain_n.left) / 2
    sd.via_stack(half, x_via, Y_JOIN, "met1", "met3")

    # Capacitor with its bottom plate on the driver. The top plate leaves
    # on metal4 for the outer riser, which it reaches above the pull-down.
    cap = sd.cap_mim_m3_1(half, X_CAP, Y_CAP, CAP, CAP)
    sd.rect(half, "met3", x_via - 0.245, Y_JOIN - 0.245, cap["bottom"].left + 0.1, Y_JOIN + 0.245)
    top_plate = cap["top"]
    sd.rect(half, "met4", X_OUTER - 0.35, Y_JOIN + 0.5, top_plate.left + 0.5, Y_JOIN + 1.2)
    sd.rect(half, "met4", X_OUTER - 0.35, Y_JOIN + 0.5, X_OUTER + 0.35, Y_STRAP + 0.245)
    sd.via_stack(half, X_OUTER, Y_STRAP, "met2", "met4")


# ----------------------------------------------------------------------------
# Default pull-down
# ----------------------------------------------------------------------------

def draw_default(top, pins):
    """XMD2 from x2 to VSS on DFLT, and its twin XMD1 on x1 with its gate at VSS.

    Both sit outside the pull-down pair, each on its own side, and reach the
    outer riser of their latch node on metal2 at the pull-down drain's height.
    """
    length = DEFAULT_L + 2 * sd.SD_LENGTH
    for side in (1, -1):
        x0 = X_DEFAULT if side > 0 else -X_DEFAULT - length
        device = sd.mos(top, "nfet_g5v0d10v5", DEFAULT_W, DEFAULT_L, nf=1, x=x0, y=Y_DEFAULT, gate="bottom")
        drain = device.terminal(0 if side > 0 else 1)
        source = device.terminal(1 if side > 0 else 0)

        # drain to the latch node riser
        y_bar = drain.center().y
        sd.via_stack(top, drain.center().x, y_bar, "met1", "met2")
        bar(top, "met2", min(side * X_OUTER, drain.center().x), max(side * X_OUTER, drain.center().x), y_bar, 2 * M2_HALF)

        # source up to the VSS tap
        rail = pins["VSS"]
        sd.rect(top, "met1", source.left, source.bottom, source.right, rail.top)
        inner = side * (rail.right - 0.30)
        sd.rect(top, "met1", min(inner, source.left), rail.bottom, max(inner, source.right), rail.top)

        pad = device.gate_pads["bottom"]
        if side > 0:
            pins["DFLT"] = pad
        else:
            sd.rect(top, "met1", source.left, pad.bottom, pad.right, pad.top)
            sd.rect(top, "met1", source.left, pad.bottom, source.right, source.top)


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

def draw_cell(layout):
    top = layout.create_cell(TOP)
    half, latch = draw_half(layout)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))
    gate_x = latch.gates[0].center().x
    pins = {}

    # wells and the thick-oxide marker
    nwell = db.Region(db.DBox(-NWELL_X, NWELL_Y0, NWELL_X, NWELL_Y1).to_itype(layout.dbu))
    nwell -= db.Region(db.DBox(-HOLE_X, HOLE_Y0, HOLE_X, HOLE_Y1).to_itype(layout.dbu))
    top.shapes(sd.layer_index(layout, "nwell")).insert(nwell)
    sd.rect(top, "dnwell", -DNW_X, DNW_Y0, DNW_X, DNW_Y1)
    sd.rect(top, "hvi", -NWELL_X - 0.3, Y_PULLDOWN - 0.8, NWELL_X + 0.3, NWELL_Y1 + 0.3)

    # supply taps across both halves
    pins["VSS"] = sd.tap(top, "ptap", -3.6, VSS_TAP, 3.6, VSS_TAP + TAP, hv=True)
    pins["VHI"] = sd.tap(top, "ntap", -3.9, VHI_TAP, 3.9, VHI_TAP + TAP, hv=True)
    pins["VLO"] = sd.tap(top, "ptap", -3.8, VLO_TAP, 3.8, VLO_TAP + TAP, hv=True)

    draw_default(top, pins)

    # Cross-coupling on metal3. x1 reaches the top gate contact of MP2 and
    # x2 the bottom one of MP1, so both wires have the same length.
    y_top = Y_LATCH + 1.0 + GATE_ROW
    y_bottom = Y_LATCH - GATE_ROW
    for riser, gate, y in ((-X_INNER, gate_x, y_top), (X_INNER, -gate_x, y_bottom)):
        sd.via_stack(top, riser, y, "met2", "met3")
        sd.via_stack(top, gate, y, "met1", "met3")
        bar(top, "met3", min(riser, gate), max(riser, gate), y, 0.30)

    # input inverter, VDD n-well
    inv_p = sd.mos(top, "pfet_01v8", 1.0, 0.15, nf=1, x=-1.20, y=0.0, gate="top")
    inv_n = sd.mos(top, "nfet_01v8", 0.5, 0.15, nf=1, x=0.47, y=0.5, gate="top")
    sd.rect(top, "nwell", -2.30, -0.30, -0.10, 1.30)
    pins["VDD"] = sd.tap(top, "ntap", -2.00, 0.0, -1.59, 1.0)
    sd.tap(top, "ptap", 1.60, 0.3, 2.01, 1.2)

    p_gate = inv_p.gates[0]
    n_gate = inv_n.gates[0]
    sd.rect(top, "poly", p_gate.left, p_gate.top, n_gate.right, p_gate.top + 0.34)
    pad = inv_p.gate_pads["top"]
    pins["IN"] = sd.rect(top, "met1", pad.left, pad.bottom, inv_n.gate_pads["top"].right, pad.top)

    source = inv_p.terminal(0)
    sd.rect(top, "met1", pins["VDD"].left, 0.3, source.right, 0.7)
    source = inv_n.terminal(1)
    sd.rect(top, "met1", source.left, 0.55, 3.45, 0.95)
    sd.rect(top, "met1", 3.15, 0.55, 3.45, VSS_TAP + TAP / 2)

    drain_p = inv_p.terminal(1)
    drain_n = inv_n.terminal(0)
    sd.rect(top, "met1", drain_p.left, -0.50, drain_p.right, drain_p.bottom + 0.1)
    sd.rect(top, "met1", drain_n.left, -0.50, drain_n.right, drain_n.bottom + 0.1)
    sd.rect(top, "met1", drain_p.left, -0.50, drain_n.right, -0.27)

    # IN to MN1, inb to MN2
    y_in = pins["IN"].center().y
    sd.via_stack(top, p_gate.center().x, y_in, "met1", "met2")
    bar(top, "met2", -X_OUTER - M2_HALF, p_gate.center().x, y_in, 2 * M2_HALF)
    strip(top, "met2", -X_OUTER, Y_KICK_IN - M2_HALF, Y_PULLDOWN - GATE_ROW, 2 * M2_HALF)
    sd.via_stack(top, drain_n.center().x, -0.385, "met1", "met2")
    bar(top, "met2", drain_n.center().x, X_OUTER + M2_HALF, -0.385, 2 * M2_HALF)
    strip(top, "met2", X_OUTER, Y_KICK_IN - M2_HALF, Y_PULLDOWN - GATE_ROW, 2 * M2_HALF)

    # Kick drivers. Their thick-oxide n-well keeps 2 um from the input
    # inverter's thin one, with its VDD tap on the axis and the VSS rail below.
    sd.rect(top, "nwell", -KICK_WELL, Y_KICK - 0.33, KICK_WELL, Y_KICK + KICK_P_W + 0.33)
    kick_tap = sd.tap(top, "ntap", -0.205, Y_KICK, 0.205, Y_KICK + KICK_P_W, hv=True)
    rail = sd.tap(top, "ptap", -4.40, RAIL_TAP, 4.40, RAIL_TAP + TAP, hv=True)
    sd.rect(top, "hvi", -4.70, RAIL_TAP - 0.30, 4.70, Y_KICK + KICK_P_W + 0.80)

    # VDD down from the inverter's tap, VSS up the right edge
    vdd = pins["VDD"]
    sd.rect(top, "met1", vdd.left, -1.60, vdd.right, vdd.bottom + 0.1)
    sd.rect(top, "met1", vdd.left, -1.60, 0.115, -1.30)
    sd.rect(top, "met1", -0.115, kick_tap.top - 0.1, 0.115, -1.30)
    sd.rect(top, "met1", 3.93, rail.bottom, 4.33, -1.00)
    sd.rect(top, "met1", 3.15, -1.30, 4.33, -1.00)
    sd.rect(top, "met1", 3.15, -1.30, 3.45, 0.95)

    # port labels
    for name, box in pins.items():
        sd.pin(top, "met1", name, box)
    for name, x in (("OUT", -X_DRIVE), ("OUTB", X_DRIVE)):
        sd.pin(top, "met2", name, db.DBox(x - M2_HALF, Y_LATCH + 2.5, x + M2_HALF, Y_LATCH + 3.5))
    return top


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTPUT.gds")
    target = pathlib.Path(argv[1])
    if target.suffix != ".gds":
        sys.exit(f"{argv[0]}: output '{target}' is not a .gds path")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_cell(layout)
    layout.write(str(target))


if __name__ == "__main__":
    main(sys.argv)
