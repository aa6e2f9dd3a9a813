"""ts_core layout: the conveyor, both switched Wien networks and the clamp, drawn with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

# Sizes that may still change (um)
H_W, H_L = 1.41, 85.63              # res_high_po unit, 20.00 kOhm at tt and 27 C
G_W, G_PIECE_L = 0.575, 53.84       # res_generic_po unit of 215.36 um in four pieces, the poly area of an H unit
CLAMP_R_W, CLAMP_R_L = 0.69, 89.07  # six pieces in series for each 540 um offset resistor
RL_W, RL_L = 0.35, 35.0
CS_SIDE = CP_SIDE = 34.49
CC_SIDE, CL_SIDE = 1.5, 8.7
SWITCH_ZP_N, SWITCH_ZP_P = 64, 32   # nfet and pfet width of a Rz or Rp gate
SWITCH_X_N, SWITCH_X_P = 240, 120   # the same for Rx

# Network order, one block a unit: two G pieces, the H bar, two G pieces
BLOCKS = "ZPZPXZPZPZ"
# Offset resistor order, P for ROP and N for RON
CLAMP_ORDER = "PNNPPNNPPNNP"

NV, PV, NL, PL = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")

# name, model, drain, gate, source, width, length, fingers
SWITCH_N = [("SZHN", NL, "zh_end", "sel_b", "vcm", SWITCH_ZP_N, 0.15, 4),
            ("SPHN", NL, "ph_end", "sel_b", "vcm", SWITCH_ZP_N, 0.15, 4),
            ("SZGN", NL, "zg_end", "sel_t", "vcm", SWITCH_ZP_N, 0.15, 4),
            ("SPGN", NL, "pg_end", "sel_t", "vcm", SWITCH_ZP_N, 0.15, 4)]
SWITCH_P = [("SZHP", PL, "zh_end", "sel_t", "vcm", SWITCH_ZP_P, 0.35, 2),
            ("SPHP", PL, "ph_end", "sel_t", "vcm", SWITCH_ZP_P, 0.35, 2),
            ("SZGP", PL, "zg_end", "sel_b", "vcm", SWITCH_ZP_P, 0.35, 2),
            ("SPGP", PL, "pg_end", "sel_b", "vcm", SWITCH_ZP_P, 0.35, 2)]
SWITCH_XN = [("SXHN", NL, "xh_end", "sel_b", "xref", SWITCH_X_N, 0.15, 16),
             ("SXGN", NL, "xg_end", "sel_t", "xref", SWITCH_X_N, 0.15, 16)]
SWITCH_XP = [("SXHP", PL, "xh_end", "sel_t", "xref", SWITCH_X_P, 0.35, 8),
             ("SXGP", PL, "xg_end", "sel_b", "xref", SWITCH_X_P, 0.35, 8)]
# Each cascode stands beside its mirror device, in a mirrored order. The M2, Mpa and Mz pairs stand in the
# middle, in that order from the centre, so that a's pins stay together and their cascode nodes can be
# joined inside the row.
CONVEYOR_P = [("Minp", PV, "enb", "en", "avdd", 1, 0.15, 1),
              ("Moffb", PV, "bias_ccii", "en", "avdd", 1, 0.15, 1),
              ("Moffc", PV, "pcas", "en", "avdd", 1, 0.15, 1),
              ("Mpc", PL, "pcas", "pcas", "avdd", 0.5, 4, 1),
              ("Mb", PL, "bias_ccii", "bias_ccii", "avdd", 8, 1, 1),
              ("Mbn", PL, "nb", "bias_ccii", "avdd", 1, 1, 1),
              ("Mpz", PL, "pz", "bias_ccii", "avdd", 8, 2, 2),
              ("Mpzc", PL, "zn", "pcas", "pz", 2, 1, 1),
              ("Mz", PL, "sz", "a", "avdd", 4, 1, 1),
              ("Mzc", PL, "zn", "pcas", "sz", 8, 0.5, 2),
              ("Mpa", PL, "pa", "bias_ccii", "avdd", 8, 2, 2),
              ("Mpac", PL, "a", "pcas", "pa", 2, 1, 1),
              ("M2", PL, "s2", "a", "avdd", 4, 1, 1),
              ("M2c", PL, "x", "pcas", "s2", 8, 0.5, 2),
              ("M2cb", PL, "x", "pcas", "s2", 8, 0.5, 2),
              ("M2b", PL, "s2", "a", "avdd", 4, 1, 1),
              ("Mpacb", PL, "a", "pcas", "pa", 2, 1, 1),
              ("Mpab", PL, "pa", "bias_ccii", "avdd", 8, 2, 2),
              ("Mzcb", PL, "zn", "pcas", "sz", 8, 0.5, 2),
              ("Mzb", PL, "sz", "a", "avdd", 4, 1, 1),
              ("Mpzcb", PL, "zn", "pcas", "pz", 2, 1, 1),
              ("Mpzb", PL, "pz", "bias_ccii", "avdd", 8, 2, 2),
              ("Mbnb", PL, "nb", "bias_ccii", "avdd", 1, 1, 1),
              ("Mbb", PL, "bias_ccii", "bias_ccii", "avdd", 8, 1, 1),
              ("Mpcb", PL, "pcas", "pcas", "avdd", 0.5, 4, 1)]
# The clamp stands right of the conveyor in both rows, with its zn devices first, on the conveyor's side
CLAMP_P = [("MCP", PL, "vcm", "gp", "zn", 12, 1, 3),
           ("MRP", PL, "gp", "gp", "sp", 4, 1, 1),
           ("MDP", PV, "avdd", "gp", "avdd", 5, 5, 1),
           ("MPS", PL, "sp", "bias_clamp", "avdd", 3, 4, 3),
           ("MPB", PL, "bias_clamp", "bias_clamp", "avdd", 4, 4, 4),
           ("MPN", PL, "gn", "bias_clamp", "avdd", 1, 4, 1),
           ("MPR", PL, "nref", "bias_clamp", "avdd", 1, 4, 1),
           ("MI1P", PV, "sel_b", "sel", "avdd", 8, 0.15, 2),
           ("MI2P", PV, "sel_t", "sel_b", "avdd", 8, 0.15, 2)]
CLAMP_N = [("MCN", NL, "vcm", "gn", "zn", 3, 1, 3),
           ("MRN", NL, "gn", "gn", "snc", 1, 1, 1),
           ("MDN", NV, "avss", "gn", "avss", 5, 5, 1),
           ("MNS", NL, "snc", "nref", "avss", 3, 4, 3),
           ("MNG", NL, "gp", "nref", "avss", 1, 4, 1),
           ("MNR", NL, "nref", "nref", "avss", 1, 4, 1),
           ("MI2N", NV, "sel_t", "sel_b", "avss", 4, 0.15, 2),
           ("MI1N", NV, "sel_b", "sel", "avss", 4, 0.15, 2)]
# The x sinks stand next to the follower, the sn sinks inside them
SUBSTRATE_N = [("Minn", NV, "enb", "en", "avss", 0.5, 0.15, 1),
               ("Moffn", NV, "nb", "enb", "avss", 1, 0.15, 1),
               ("Mnd", NV, "nb", "nb", "avss", 2, 2, 1),
               ("Mnc", NV, "pcas", "nb", "avss", 2, 2, 1),
               ("Mncb", NV, "pcas", "nb", "avss", 2, 2, 1),
               ("Mndb", NV, "nb", "nb", "avss", 2, 2, 1),
               ("Msb", NV, "x", "nb", "avss", 16, 2, 1),
               ("Ms2b", NV, "sn", "nb", "avss", 16, 2, 1),
               ("Ms2", NV, "sn", "nb", "avss", 16, 2, 1),
               ("Ms", NV, "x", "nb", "avss", 16, 2, 1)]
# M1 and M1b as one device of two fingers on a shared drain, so that a and the x p-well stay small
FOLLOWER_N = [("M1", NL, "a", "y", "x", 16, 0.5, 2)]
Z_CASCODE_N = [("Mszc", NL, "zn", "y", "sn", 64, 0.5, 8)]

# Layers
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
M3_LABEL = (70, 5)
PORTS = ["avdd", "avss", "en", "sel", "zn", "y", "x", "vcm", "xref", "bias_ccii", "bias_clamp"]
SPACE = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3, POLY: 0.21}
TRACK = 0.8   # channel track pitch, met3 0.4 wide
ARRAY_CHANNEL = 24.0   # room for the tracks under the resistor array
QUIET = {"x", "a", "zn", "y"}    # free tracks and spine places on each side
QUIET_SLOTS = 1
# Cascode nodes of the conveyor's middle pairs, joined inside the row: layer and side of their bus
LOCAL = {"s2": (M2, "bottom"), "pa": (M3, "bottom"), "sz": (M3, "top")}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ts_core")
drawn = []    # (layer, box, net) of every conductor, for the short check


def snap(value):
    return round(value * 200) / 200


def rect(layer, x0, y0, x1, y1, net=None):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*layer)).insert(box)
    if net is not None:
        drawn.append((layer, box, net))
    return box


def square(layer, xc, yc, side, net=None):
    # Snap the centre, not the edges, so that a cut keeps its exact side.
    xc, yc = snap(xc), snap(yc)
    return rect(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2, net)


def cuts(layer, x0, y0, x1, y1, side, pitch):
    """A centred grid of square cuts inside a box."""
    columns = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            square(layer, left + i * pitch, bottom + j * pitch, side)


class Pin:
    """A via1 landing on a device's met1, or a met4 landing of a capacitor, from which a stub reaches a track."""

    def __init__(self, net, x, y, layer=M2):
        self.net, self.x, self.y, self.layer = net, snap(x), snap(y), layer


def via1_landing(net, x, y):
    square(M1, x, y, 0.32, net)
    square(VIA1, x, y, 0.15)
    square(M2, x, y, 0.32, net)
    return Pin(net, x, y)


# Devices

def mos(x, y, model, drain, gate, source, width, length, fingers, ring_net=None, ring_gap=0.0):
    """One MOS with its gate pad on the left, source strap below and drain strap above.
    (x, y) is the lower left corner. Returns (right edge, top edge, pins, diffusion box)."""
    finger = width / fingers
    sd = 0.29
    pitch = length + sd
    diff_left = x + 0.77
    diff_right = diff_left + fingers * length + (fingers + 1) * sd
    diff_bottom = y + 0.62
    diff_top = diff_bottom + finger
    strap_bottom, strap_top = diff_top + 0.2, diff_top + 0.53
    strap_mid = (strap_bottom + strap_top) / 2
    right = diff_right + 1.5
    top_edge = diff_top + 1.02
    diffusion = rect(DIFF, diff_left, diff_bottom, diff_right, diff_top)
    implant = NSDM if "nfet" in model else PSDM
    rect(implant, diff_left - 0.125, diff_bottom - 0.125, diff_right + 0.125, diff_top + 0.125)
    if model.endswith("lvt"):
        rect(LVTN, diff_left - 0.18, diff_bottom - 0.18, diff_right + 0.18, diff_top + 0.18)

    # gates, strap and pad
    for i in range(fingers):
        gate_left = diff_left + sd + i * pitch
        rect(POLY, gate_left, diff_bottom - 0.13, gate_left + length, strap_top, gate)
    rect(POLY, x, strap_bottom, diff_right - sd, strap_top, gate)
    rect(POLY, x, strap_mid - 0.235, x + 0.47, strap_mid + 0.235, gate)
    pad_x = x + 0.235
    square(LICON, pad_x, strap_mid, 0.17)
    square(NPC, pad_x, strap_mid, 0.37)
    square(LI, pad_x, strap_mid, 0.33, gate)
    square(MCON, pad_x, strap_mid, 0.17)
    pins = [via1_landing(gate, pad_x, strap_mid)]

    # source and drain stripes
    count = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first = diff_bottom + (finger - (count - 1) * 0.34 - 0.17) / 2
    li_bottom, li_top = first - 0.08, first + (count - 1) * 0.34 + 0.17 + 0.08
    li_bottom, li_top = max(li_bottom, diff_bottom - 0.03), min(li_top, diff_top + 0.03)
    mcount = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    for i in range(fingers + 1):
        net = source if i % 2 == 0 else drain
        xc = diff_left + i * pitch + sd / 2
        for k in range(count):
            rect(LICON, xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
        rect(LI, xc - 0.085, li_bottom, xc + 0.085, li_top, net)
        cuts(MCON, xc - 0.085, li_bottom, xc + 0.085, li_top, 0.17, 0.36)
        mcon_bottom = (li_bottom + li_top - (mcount - 1) * 0.36 - 0.17) / 2
        mcon_top = mcon_bottom + (mcount - 1) * 0.36 + 0.17
        if net == source:
            rect(M1, xc - 0.115, y + 0.1, xc + 0.115, mcon_top + 0.06, net)
        else:
            rect(M1, xc - 0.115, mcon_bottom - 0.06, xc + 0.115, top_edge - 0.1, net)
    rect(M1, diff_left + sd / 2 - 0.115, y, right, y + 0.32, source)
    rect(M1, diff_left + pitch + sd / 2 - 0.115, top_edge - 0.32, right, top_edge, drain)
    # A source on the ring's net is strapped to the ring, so that no supply stub rises beside the signal stubs.
    if source == ring_net:
        rect(M1, diff_left + sd / 2 - 0.115, y - ring_gap, right, y + 0.32, source)
    else:
        pins.append(via1_landing(source, diff_right + 0.4, y + 0.16))
    pins.append(via1_landing(drain, diff_right + 1.1, top_edge - 0.16))
    return right, top_edge, pins, diffusion


def ring(box, kind, net, width=0.4):
    """A tap ring just outside box: 'p' on the substrate or a p-well, 'n' in an n-well."""
    x0, y0, x1, y1 = box.left - width, box.bottom - width, box.right + width, box.top + width
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0, y0, x1, box.bottom), (x0, box.top, x1, y1), (x0, box.bottom, box.left, box.top), (box.right, box.bottom, x1, box.top)]
    for number, (a, b, c, d) in enumerate(sides):
        rect(TAP, a, b, c, d)
        rect(LI, a, b, c, d, net)
        rect(M1, a, b, c, d, net)
        inset = 0.3 if number < 2 else 0.5
        if number < 2:
            cuts(LICON, a + inset, b, c - inset, d, 0.17, 0.5)
            cuts(MCON, a + inset, b, c - inset, d, 0.17, 0.5)
        else:
            cuts(LICON, a, b + inset, c, d - inset, 0.17, 0.5)
            cuts(MCON, a, b + inset, c, d - inset, 0.17, 0.5)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, box.bottom + 0.125)
    rect(implant, x0 - 0.125, box.top - 0.125, x1 + 0.125, y1 + 0.125)
    rect(implant, x0 - 0.125, y0, box.left + 0.125, y1)
    rect(implant, box.right - 0.125, y0, x1 + 0.125, y1)
    pin = via1_landing(net, x0 + width / 2, y1 - width / 2)
    return db.DBox(x0, y0, x1, y1), pin


def group(x, y, devices, kind, body):
    """Devices in a row inside their guard ring. kind: 'sub' (nfets on the substrate), 'well' (pfets in an
    n-well tied to body) or 'deep' (nfets in an isolated p-well tied to body, in deep n-well at avdd)."""
    margin = {"sub": 0.7, "well": 0.7, "deep": 2.9}[kind]
    # An isolated p-well is drawn tight, because its junction to the deep n-well loads its body net.
    pad = 0.4 if kind == "deep" else 0.7
    left = x + margin + 0.7
    bottom = y + margin + 0.7
    pins, height, cursor = [], 0, left
    for device in devices:
        right, top_edge, device_pins, _ = mos(cursor, bottom, *device[1:], ring_net=body, ring_gap=pad)
        pins += device_pins
        height = max(height, top_edge - bottom)
        cursor = right + 0.6
    # A net that stays inside the row is joined by a bus along the source straps or above the devices
    # instead of a track.
    for net, (layer, side) in LOCAL.items():
        found = [pin for pin in pins if pin.net == net]
        if not found:
            continue
        low, high = min(pin.x for pin in found), max(pin.x for pin in found)
        bus = bottom + 0.16 if side == "bottom" else bottom + height + 0.3
        if layer == M2:
            rect(M2, low - 0.16, bus - 0.16, high + 0.16, bus + 0.16, net)
        else:
            rect(M3, low - 0.25, bus - 0.2, high + 0.25, bus + 0.2, net)
        for pin in found:
            reach = 0.16 if layer == M2 else 0.185
            rect(M2, pin.x - 0.16, min(pin.y - 0.16, bus - reach), pin.x + 0.16, max(pin.y + 0.16, bus + reach), net)
            if layer != M2:
                square(VIA2, pin.x, bus, 0.2)
        pins = [pin for pin in pins if pin.net != net]
    right_edge = cursor - 0.3 if kind == "deep" else cursor + 0.1
    inner = db.DBox(left - pad, bottom - pad, right_edge, bottom + height + pad)
    outer, pin = ring(inner, "n" if kind == "well" else "p", body)
    pins.append(pin)
    if kind == "well":
        outer = rect(NWELL, outer.left - 0.3, outer.bottom - 0.3, outer.right + 0.3, outer.top + 0.3)
    elif kind == "deep":
        hole = outer.enlarged(0.35, 0.35)
        band = hole.enlarged(1.6, 1.6)
        for a, b, c, d in [(band.left, band.bottom, band.right, hole.bottom), (band.left, hole.top, band.right, band.top),
                           (band.left, hole.bottom, hole.left, hole.top), (hole.right, hole.bottom, band.right, hole.top)]:
            rect(NWELL, a, b, c, d)
        rect(DNWELL, hole.left - 1.1, hole.bottom - 1.1, hole.right + 1.1, hole.top + 1.1)
        _, pin = ring(hole.enlarged(0.6, 0.6), "n", "avdd")
        pins.append(pin)
        outer = band
    return outer, pins


def hbar(xc, y, width, length, bottom_net, top_net, rpm=True, bottom_reach=0.0):
    """A res_high_po bar standing on y, its body between two 2.08 um heads. A bottom_reach moves the
    bottom landing sideways, so that its stub can pass the bar to a track above."""
    half = width / 2
    body_bottom, body_top = y + 2.08, y + 2.08 + length
    rect(POLY, xc - half, y, xc + half, body_top + 2.08)
    rect(POLYRES, xc - half, body_bottom, xc + half, body_top)
    rect(PSDM, xc - half - 0.11, y - 0.11, xc + half + 0.11, body_top + 2.19)
    rect(NPC, xc - half - 0.095, y - 0.095, xc + half + 0.095, body_top + 2.175)
    if rpm:
        extra = max(0.2, (1.27 - width) / 2)
        rect(RPM, xc - half - extra, y - 0.2, xc + half + extra, body_top + 2.28)
    slots = [-0.355, 0.355] if width > 1 else [0]
    pins = []
    # each head: contact slots 0.19 x 2.0 from the body's edge, as the kit's own cells have them
    for net, edge, outward in [(bottom_net, body_bottom, -1), (top_net, body_top, 1)]:
        far = edge + 2.08 * outward
        for offset in slots:
            rect(LICON, xc + offset - 0.095, edge, xc + offset + 0.095, edge + 2.0 * outward)
        rect(LI, xc - max(half, 0.17), edge - 0.08 * outward, xc + max(half, 0.17), far, net)
        metal = max(half - 0.05, 0.16)
        head = rect(M1, xc - metal, edge - 0.055 * outward, xc + metal, far - 0.03 * outward, net)
        cuts(MCON, head.left + 0.065, head.bottom + 0.065, head.right - 0.065, head.top - 0.065, 0.17, 0.36)
        landing = xc + (bottom_reach if outward < 0 else 0)
        if landing != xc:
            rect(M1, xc, edge + 1.04 * outward - 0.16, landing, edge + 1.04 * outward + 0.16, net)
        pins.append(via1_landing(net, landing, edge + 1.04 * outward))
    return pins


def gpiece(xc, y, bottom_net, top_net, length=G_PIECE_L):
    """A res_generic_po piece standing on y with a contact head at each end; returns the met1 head boxes."""
    # The left edge is snapped, not the centre, so that a width whose half is off the grid is kept exactly.
    left = snap(xc - G_W / 2)
    body_bottom, body_top = y + 0.5, y + 0.5 + length
    rect(POLY, left, y, left + G_W, body_top + 0.5)
    rect(POLYRES, left, body_bottom, left + G_W, body_top)
    heads = []
    for net, yc in [(bottom_net, y + 0.215), (top_net, body_top + 0.285)]:
        # two contacts need 0.61 um of poly, so a narrower piece has one
        for offset in ((-0.2, 0.2) if G_W >= 0.61 else (0,)):
            square(LICON, xc + offset, yc, 0.17)
            square(MCON, xc + offset, yc, 0.17)
        rect(NPC, xc - 0.385, yc - 0.185, xc + 0.385, yc + 0.185)
        # A narrow piece's head is drawn no wider than its one contact needs, so that the piece's own
        # nodes stay small.
        reach = 0.4 if G_W >= 0.61 else 0.165
        rect(LI, xc - reach, yc - 0.165, xc + reach, yc + 0.165, net)
        heads.append(rect(M1, xc - reach - 0.035, yc - 0.2, xc + reach + 0.035, yc + 0.2, net))
    return heads


def mim(x, y, side, top_net, bottom_net):
    """A cap_mim_m3_1 of side x side um, the bottom plate reached on its right. Returns (right edge, top edge, pins)."""
    capm = rect(CAPM, x + 0.5, y + 0.5, x + 0.5 + side, y + 0.5 + side)
    rect(M3, x, y, capm.right + 2.4, capm.top + 0.5, bottom_net)
    if side > 10:
        # A large plate is reached by one met4 bar along its top, because met4 over the bottom plate only
        # adds capacitance across the MIM that does not follow its corner.
        bar = rect(M4, capm.left + 0.2, capm.top - 1.0, capm.right - 0.2, capm.top - 0.2, top_net)
        cuts(VIA3, bar.left + 0.4, bar.bottom, bar.right - 0.4, bar.top, 0.2, 0.8)
    else:
        cuts(VIA3, capm.left + 0.6, capm.bottom + 0.6, capm.right - 0.6, capm.top - 0.6, 0.2, 0.8)
        rect(M4, capm.left + 0.2, capm.bottom + 0.2, capm.right - 0.2, capm.top - 0.2, top_net)
    bottom_x = capm.right + 1.4
    square(VIA3, bottom_x, capm.top - 0.6, 0.2)
    square(M4, bottom_x, capm.top - 0.6, 0.4, bottom_net)
    pins = [Pin(top_net, capm.center().x, capm.top - 0.6, M4), Pin(bottom_net, bottom_x, capm.top - 0.6, M4)]
    return capm.right + 2.4, capm.top + 0.5, pins


# Channels and spines

tracks = {}   # (channel, net) -> [y, x low, x high]
channels = []


def channel(name, pins, y0, groups=()):
    """Give every net of the pins its own track, from y0 up, and draw each pin's stub to it. Returns the top edge.
    The nets of groups come first, group by group, and nets of one group whose pins do not overlap along x
    take turns on one track."""
    span = {net: [pin.x for pin in pins if pin.net == net] for net in {pin.net for pin in pins}}
    nets = sorted(span, key=lambda net: min(span[net]))
    grouped = [net for group in groups for net in nets if net in group]
    nets = [net for net in nets if net not in grouped]
    # A quiet net takes the track nearest its pins, so that its stubs cross no other track.
    below = [net for net in nets if net in QUIET and all(pin.y < y0 for pin in pins if pin.net == net)]
    above = [net for net in nets if net in QUIET and net not in below]
    nets = grouped + below + [net for net in nets if net not in QUIET] + above
    group_of = {net: number for number, group in enumerate(groups) for net in group}
    # The conveyor's fast nodes get free neighbours.
    slot = 0
    rows = []    # slot, right end and group of every track so far
    for net in nets:
        low, high = min(span[net]), max(span[net])
        free = next((row for row in rows if net in group_of and row[2] == group_of[net] and row[1] + 1.6 < low), None)
        if free is not None:
            tracks[(name, net)] = [y0 + 0.8 + free[0] * TRACK, low, high]
            free[1] = high
            continue
        rows.append([slot, high, group_of.get(net)])
        if net in QUIET and slot > 0:
            slot += QUIET_SLOTS
        tracks[(name, net)] = [y0 + 0.8 + slot * TRACK, low, high]
        slot += 1 + QUIET_SLOTS if net in QUIET else 1
    channels.append(name)
    for pin in pins:
        track = tracks[(name, pin.net)]
        track[1], track[2] = min(track[1], pin.x), max(track[2], pin.x)
        reach = 0.185 if pin.layer == M2 else 0.25
        end = track[0] + (reach if pin.y < track[0] else -reach)
        if pin.layer == M2:
            rect(M2, pin.x - 0.16, pin.y, pin.x + 0.16, end, pin.net)
            square(VIA2, pin.x, track[0], 0.2)
        else:
            rect(M4, pin.x - 0.2, pin.y, pin.x + 0.2, end, pin.net)
            square(VIA3, pin.x, track[0], 0.2)
    return y0 + 0.8 + slot * TRACK + 0.4


def spines(x_first, keep_out):
    """One met4 spine for each net that has tracks in several channels, at the free place nearest its tracks."""
    nets = {}
    for (name, net), track in tracks.items():
        nets.setdefault(net, []).append(track)
    taken = [(x, False) for x in keep_out]
    for net, found in sorted(nets.items(), key=lambda item: (item[0] not in QUIET, item[0])):
        if len(found) < 2:
            continue
        middle = sum((track[1] + track[2]) / 2 for track in found) / len(found)
        places = sorted((x_first + 0.8 * k for k in range(400)), key=lambda x: abs(x - middle))
        x = next(place for place in places
                 if all(abs(place - other) >= (0.8 * (1 + QUIET_SLOTS) if quiet or net in QUIET else 0.8)
                        for other, quiet in taken))
        taken.append((x, net in QUIET))
        low, high = min(track[0] for track in found), max(track[0] for track in found)
        rect(M4, x - 0.2, low - 0.25, x + 0.2, high + 0.25, net)
        for track in found:
            square(VIA3, x, track[0], 0.2)
            track[1], track[2] = min(track[1], x), max(track[2], x)


def draw_tracks():
    for (name, net), (y, low, high) in tracks.items():
        rect(M3, low - 0.25, y - 0.2, high + 0.25, y + 0.2, net)


def check_shorts():
    """Refuse the drawing if conductors of two nets come closer than their layer's spacing."""
    problems = []
    for layer, space in SPACE.items():
        by_net = {}
        for shape_layer, box, net in drawn:
            if shape_layer == layer:
                by_net.setdefault(net, db.Region()).insert(box.to_itype(layout.dbu))
        names = sorted(by_net)
        grown = {net: by_net[net].merged().sized(int(space * 500)) for net in names}
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                if grown[first].bbox().overlaps(grown[second].bbox()) and not (grown[first] & grown[second]).is_empty():
                    where = (grown[first] & grown[second]).bbox().to_dtype(layout.dbu)
                    problems.append(f"{layer[0]}/{layer[1]}: {first} and {second} near {where}")
    if problems:
        sys.exit("shorts in the drawing:\n" + "\n".join(problems[:20]))


# Bottom row: the capacitors
pins = []
right, cap_top, found = mim(0, 0, CS_SIDE, "zn", "y")
pins += found
right, _, found = mim(right + 2.0, 0, CP_SIDE, "y", "vcm")
pins += found
# Cc and Cl hang from the row's top, so that their plates reach the tracks without long stubs
right, _, found = mim(right + 2.0, CS_SIDE - CC_SIDE, CC_SIDE, "a", "x")
pins += found
# Rl stands between Cc and Cl, so that x and xl stay short and x needs no track above the array
lead_x = right + 2.0
lead = hbar(lead_x, 0, RL_W, RL_L, "xl", "x", bottom_reach=1.5)
right, _, found = mim(lead_x + 2.5, CS_SIDE - CL_SIDE, CL_SIDE, "xl", "avss")
pins += found
mim_pins = [pin.x for pin in pins]
pins += lead
cap_top = max(cap_top, RL_L + 4.16)
# The tracks keep 1.34 um from the plates (capm.11).
y = channel("caps", pins, cap_top + 0.8)
y = max(y, cap_top + 5.0)

# Conveyor sinks, follower, z cascode and clamp
box, pins = group(0, y, SUBSTRATE_N, "sub", "avss")
row_top = box.top
follower, found = group(box.right + 2.0, y, FOLLOWER_N, "deep", "x")
pins += found
row_top = max(row_top, follower.top)
cascode, found = group(follower.right + 6.5, y, Z_CASCODE_N, "deep", "sn")
pins += found
row_top = max(row_top, cascode.top)
box, found = group(cascode.right + 2.0, y, CLAMP_N, "sub", "avss")
pins += found
row_top = max(row_top, box.top)
y = max(channel("nfets", pins, row_top), row_top + 5.0)

# pfets on avdd
box, pins = group(0, y, CONVEYOR_P, "well", "avdd")
row_top = box.top
clamp, found = group(box.right + 2.0, y, CLAMP_P, "well", "avdd")
pins += found
row_top = max(row_top, clamp.top)
y = max(channel("pfets", pins, row_top), row_top + 5.0)

# Switches
box, pins = group(0, y, SWITCH_N, "deep", "vcm")
row_top = box.top
well, found = group(box.right + 5.0, y, SWITCH_P, "well", "vcm")
pins += found
row_top = max(row_top, well.top)
deep, found = group(well.right + 5.0, y, SWITCH_XN, "deep", "xref")
pins += found
row_top = max(row_top, deep.top)
well, found = group(deep.right + 5.0, y, SWITCH_XP, "well", "xref")
pins += found
row_top = max(row_top, well.top)
y = channel("switches", pins, row_top)

# Resistor array: dummies, then the blocks; each G unit is a chain of four pieces
bottom_pins, top_pins = [], []
array_bottom = y + ARRAY_CHANNEL
# The array is as high as the clamp's bars; the G links along its top pass above the H bars' heads.
array_height = max(H_L + 4.16 + 2.0, CLAMP_R_L + 4.16)
h_offset = (array_height - (H_L + 4.16)) / 2


def g_unit(positions, first_net, last_net, name):
    """The outer two pieces stand on the array's bottom and carry the chain's ends, so that those stay short; the
    inner two hang from its top, so that the unit's centroid is the H bar's. Each side's pair is joined by a met1
    strip between its pieces, and the inner pieces across the H bar along the top."""
    inner = [f"{name}_{k}" for k in range(1, 4)]
    nets = [first_net, *inner, last_net]
    low, high = array_bottom, array_bottom + array_height - (G_PIECE_L + 1.0)
    first = gpiece(positions[0], low, nets[0], nets[1])
    second = gpiece(positions[1], high, nets[1], nets[2])
    third = gpiece(positions[2], high, nets[3], nets[2])
    fourth = gpiece(positions[3], low, nets[4], nets[3])
    # The joints are drawn narrow, because these nodes have no twin in the H bar.
    for lower, upper, net in [(first[1], second[0], nets[1]), (fourth[1], third[0], nets[3])]:
        left, right = min(lower.right, upper.right) - 0.1, max(lower.left, upper.left) + 0.1
        middle = (left + right) / 2
        rect(M1, left, lower.bottom, right, lower.top, net)
        rect(M1, left, upper.bottom, right, upper.top, net)
        via1_landing(net, middle, lower.center().y)
        via1_landing(net, middle, upper.center().y)
        rect(M2, middle - 0.1, upper.center().y, middle + 0.1, lower.center().y, net)
    middle = second[1].center().y
    rect(M1, second[1].left, middle - 0.1, third[1].right, middle + 0.1, nets[2])
    bottom_pins.append(via1_landing(first_net, positions[0], first[0].center().y))
    bottom_pins.append(via1_landing(last_net, positions[3], fourth[0].center().y))


def h_unit(xc, first_net, last_net, flip):
    low, high = (last_net, first_net) if not flip else (first_net, last_net)
    lower, upper = hbar(xc, array_bottom + h_offset, H_W, H_L, low, high)
    bottom_pins.append(lower)
    top_pins.append(upper)


chains = {"Z": (["zn", "zh1", "zh2", "zh3", "zh4", "zh_end"], ["zn", "zg1", "zg2", "zg3", "zg4", "zg_end"]),
          "P": (["y", "ph1", "ph2", "ph3", "ph_end"], ["y", "pg1", "pg2", "pg3", "pg_end"]),
          "X": (["x", "xh_end"], ["x", "xg_end"])}
cursor = 0.5
heads = gpiece(cursor + 0.5, array_bottom, "avss", "avss", array_height - 1.0)
bottom_pins.append(via1_landing("avss", cursor + 0.5, heads[0].center().y))
top_pins.append(via1_landing("avss", cursor + 0.5, heads[1].center().y))
cursor += 1.0 + 1.2
h_unit(cursor + H_W / 2, "avss", "avss", False)
cursor += H_W + 1.2 - 0.6
used = {role: 0 for role in "ZPX"}
for role in BLOCKS:
    k = used[role]
    used[role] += 1
    h_nets, g_nets = chains[role]
    first = cursor + 0.6 + 0.5
    middle = first + 1.6 + 0.5 + 1.2 + H_W / 2
    third = middle + H_W / 2 + 1.2 + 0.5
    g_unit([first, first + 1.6, third, third + 1.6], g_nets[k], g_nets[k + 1], f"{g_nets[k]}_{role}{k}")
    # Each chain turns its zn, y or x end down, so those nets need no track above the array.
    h_unit(middle, h_nets[k], h_nets[k + 1], k % 2 == 0 or role == "X")
    cursor = third + 1.6 + 0.5
cursor += 1.2
h_unit(cursor + H_W / 2, "avss", "avss", False)
cursor += H_W + 1.2
heads = gpiece(cursor + 0.5, array_bottom, "avss", "avss", array_height - 1.0)
bottom_pins.append(via1_landing("avss", cursor + 0.5, heads[0].center().y))
top_pins.append(via1_landing("avss", cursor + 0.5, heads[1].center().y))
x = cursor + 0.5
array_right = x + 0.5

# Offset resistors of the clamp, beside the network
clamp_chains = {"P": ["sp", "rop1", "rop2", "rop3", "rop4", "rop5", "vcm"], "N": ["vcm", "ron1", "ron2", "ron3", "ron4", "ron5", "snc"]}
clamp_used = {"P": 0, "N": 0}
x = array_right + 3.0
clamp_offset = (array_height - (CLAMP_R_L + 4.16)) / 2
clamp_left = x - 1.0
for role in "D" + CLAMP_ORDER + "D":
    if role == "D":
        nets = ("avss", "avss")
    else:
        k = clamp_used[role]
        clamp_used[role] += 1
        chain = clamp_chains[role]
        nets = (chain[k + 1], chain[k]) if k % 2 == 0 else (chain[k], chain[k + 1])
    lower, upper = hbar(x, array_bottom + clamp_offset, CLAMP_R_W, CLAMP_R_L, *nets, rpm=False)
    bottom_pins.append(lower)
    top_pins.append(upper)
    x += 2.0
rect(RPM, clamp_left, array_bottom + min(clamp_offset, 0) - 0.3, x - 1.0, array_bottom + array_height + 0.3)
array_top = array_bottom + array_height

# Substrate ring around both resistor arrays
_, pin = ring(db.DBox(-0.6, array_bottom - 1.0, x, array_top + 1.0), "p", "avss")
top_pins.append(pin)

# The chain nodes of both networks take the tracks right under the array, so that their stubs stay short and
# alike. Each chain's nodes share one track, and the far ends lie between the Rz and Rp tracks to keep them
# apart, with Rz nearer the array above and below it. The stubs of zn, y, x and the supplies pass these
# tracks on the way to their own.
chain_nets = {net for h_nets, g_nets in chains.values() for net in h_nets[1:] + g_nets[1:]}
far_ends = [{net} for net in sorted(chain_nets) if net.endswith("_end")]
p_h, p_g, z_h, z_g = [set(chains[role][network][1:-1]) for role in "PZ" for network in (0, 1)]
chain_pins = [pin for pin in bottom_pins if pin.net in chain_nets]
y = channel("array_bottom", [pin for pin in bottom_pins if pin.net not in chain_nets], y)
if channel("array_chains", chain_pins, y - 0.4, [p_g, p_h, *far_ends, z_h, z_g]) > array_bottom - 1.9:
    sys.exit("the tracks under the resistor array need a larger ARRAY_CHANNEL")
channel("array_top", top_pins, array_top + 1.9, [z_h, *far_ends, p_h])

spines(2.0, mim_pins)
draw_tracks()
check_shorts()

# Port labels on met3
for port in PORTS:
    name, track = next(((name, track) for (name, net), track in tracks.items() if net == port), (None, None))
    if track is None:
        sys.exit(f"port {port} has no track")
    top.shapes(layout.layer(*M3_LABEL)).insert(db.DText(port, (track[1] + track[2]) / 2, track[0]))

output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ts_core.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
bbox = top.dbbox()
print(f"ts_core: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area() / 1e6:.4f} mm2")
