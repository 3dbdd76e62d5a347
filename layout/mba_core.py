import math
import os
import re
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mba_core.gds"

# DEVICE SIZES
# Keyed by schematic instance path. Caps marked split are drawn as two square
# units of half the area each, so they can sit in a cross-quad, and caps marked
# quad as four units, which keeps the outer rows low.
SIZES = {
    "xstage1.xcinp": ("cmim", 13.0, 13.0, "split"),
    "xstage1.xcinn": ("cmim", 13.0, 13.0, "split"),
    "xstage1.xrbp": ("rppd", 0.5, 3.63),
    "xstage1.xrbn": ("rppd", 0.5, 3.63),
    "xstage1.xqinp_1": ("npn", 1),
    "xstage1.xqinp_2": ("npn", 1),
    "xstage1.xqinp_3": ("npn", 1),
    "xstage1.xqinp_4": ("npn", 1),
    "xstage1.xqinn_1": ("npn", 1),
    "xstage1.xqinn_2": ("npn", 1),
    "xstage1.xqinn_3": ("npn", 1),
    "xstage1.xqinn_4": ("npn", 1),
    "xstage1.xrep": ("rppd", 10.0, 0.655),
    "xstage1.xren": ("rppd", 10.0, 0.655),
    "xstage1.xqcp_1": ("npn", 1),
    "xstage1.xqcp_2": ("npn", 1),
    "xstage1.xqcn_1": ("npn", 1),
    "xstage1.xqcn_2": ("npn", 1),
    "xstage1.xccas": ("cmim", 12.0, 12.0, "quad"),
    "xstage1.xqt1": ("npn", 4),
    "xstage1.xrt1": ("rppd", 10.0, 1.08),
    "xstage1.xqt2": ("npn", 4),
    "xstage1.xrt2": ("rppd", 10.0, 1.08),
    "xstage1.xrtb": ("rppd", 2.0, 0.5),
    "xstage1.xctb": ("cmim", 12.0, 12.0, "quad"),
    "xstage1.xrsnubber_p": ("rppd", 10.0, 0.5),
    "xstage1.xrsnubber_n": ("rppd", 10.0, 0.5),
    "xstage1.xcsnubber_p": ("cmim", 29.1, 9.19),
    "xstage1.xcsnubber_n": ("cmim", 29.1, 9.19),
    "xstage2.xqinp_1": ("npn", 1),
    "xstage2.xqinp_2": ("npn", 1),
    "xstage2.xqinp_3": ("npn", 1),
    "xstage2.xqinp_4": ("npn", 1),
    "xstage2.xqinn_1": ("npn", 1),
    "xstage2.xqinn_2": ("npn", 1),
    "xstage2.xqinn_3": ("npn", 1),
    "xstage2.xqinn_4": ("npn", 1),
    "xstage2.xrdeg": ("rppd", 4.0, 0.89),
    "xstage2.xrdlp": ("rppd", 3.0, 0.565),
    "xstage2.xrdln": ("rppd", 3.0, 0.565),
    "xstage2.xcdlp": ("cmim", 16.3, 16.3, "quad"),
    "xstage2.xcdln": ("cmim", 16.3, 16.3, "quad"),
    "xstage2.xsdl": ("nmos", 30.0, 0.13, 9),
    "xstage2.xrbias_a": ("rppd", 0.5, 1.79),
    "xstage2.xrbias_b": ("rppd", 0.5, 1.79),
    "xstage2.xqcp_1": ("npn", 1),
    "xstage2.xqcp_2": ("npn", 1),
    "xstage2.xqcp_3": ("npn", 1),
    "xstage2.xqcp_4": ("npn", 1),
    "xstage2.xqcn_1": ("npn", 1),
    "xstage2.xqcn_2": ("npn", 1),
    "xstage2.xqcn_3": ("npn", 1),
    "xstage2.xqcn_4": ("npn", 1),
    "xstage2.xccas": ("cmim", 12.0, 12.0, "quad"),
    "xstage2.xqt1": ("npn", 10),
    "xstage2.xrt1": ("rppd", 10.0, 0.58),
    "xstage2.xqt2": ("npn", 10),
    "xstage2.xrt2": ("rppd", 10.0, 0.58),
    "xstage2.xrtb": ("rppd", 2.0, 0.5),
    "xstage2.xctb": ("cmim", 12.0, 12.0, "quad"),
    "xbank.xdriver_in_n": ("nmos", 4.0, 0.13, 1),
    "xbank.xdriver_in_p": ("pmos", 10.0, 0.13, 3),
    "xbank.xdriver_mid_n": ("nmos", 16.0, 0.13, 5),
    "xbank.xdriver_mid_p": ("pmos", 40.0, 0.13, 11),
    "xbank.xdriver_h_n": ("nmos", 60.0, 0.13, 15),
    "xbank.xdriver_h_p": ("pmos", 150.0, 0.13, 37),
    "xbank.xdriver_l_n": ("nmos", 40.0, 0.13, 11),
    "xbank.xdriver_l_p": ("pmos", 100.0, 0.13, 25),
    "xbank.xcap_p1_fixed_1": ("cmim", 1.3, 1.3),
    "xbank.xcap_p1_fixed_2": ("cmim", 1.3, 1.3),
    "xbank.xcap_p1_switch_p": ("cmim", 5.12, 5.12, "split"),
    "xbank.xcap_p1_switch_n": ("cmim", 5.12, 5.12, "split"),
    "xbank.xswitch_p1": ("nmos", 41.65, 0.13, 13),
    "xbank.xbias_p1_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_p1_b": ("rppd", 0.5, 2.647),
    "xbank.xcap_s1_trim_p": ("cmim", 1.145, 1.145),
    "xbank.xcap_s1_trim_n": ("cmim", 1.145, 1.145),
    "xbank.xcap_s1_switch_p": ("cmim", 5.235, 5.235, "split"),
    "xbank.xcap_s1_switch_n": ("cmim", 5.235, 5.235, "split"),
    "xbank.xswitch_s1": ("nmos", 52.15, 0.13, 17),
    "xbank.xbias_s1_a": ("rppd", 0.5, 2.063),
    "xbank.xbias_s1_b": ("rppd", 0.5, 2.063),
    "xbank.xlevel_p": ("rppd", 2.0, 3.65),
    "xbank.xlevel_n": ("rppd", 2.0, 3.65),
    "xbank.xcap_level_p": ("cmim", 5.11, 5.11, "split"),
    "xbank.xcap_level_n": ("cmim", 5.11, 5.11, "split"),
    "xbank.xswitch_level": ("nmos", 3.0, 0.13, 1),
    "xbank.xbias_level_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_level_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_p2_fixed_1": ("cmim", 1.145, 1.145),
    "xbank.xcap_p2_fixed_2": ("cmim", 1.145, 1.145),
    "xbank.xcap_p2_switch_p": ("cmim", 5.19, 5.19, "split"),
    "xbank.xcap_p2_switch_n": ("cmim", 5.19, 5.19, "split"),
    "xbank.xswitch_p2": ("nmos", 42.87, 0.13, 13),
    "xbank.xbias_p2_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_p2_b": ("rppd", 0.5, 2.647),
    "xbank.xdamp_p2": ("rppd", 2.0, 3.595),
    "xbank.xcap_s2_fixed_1": ("cmim", 1.145, 1.145),
    "xbank.xcap_s2_fixed_2": ("cmim", 1.145, 1.145),
    "xbank.xcap_s2_switch_p": ("cmim", 5.185, 5.185, "split"),
    "xbank.xcap_s2_switch_n": ("cmim", 5.185, 5.185, "split"),
    "xbank.xswitch_s2": ("nmos", 42.87, 0.13, 13),
    "xbank.xbias_s2_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_s2_b": ("rppd", 0.5, 2.647),
    "xbank.xdamp_s2": ("rppd", 2.0, 6.685),
    "xbank.xcap_t1_cross_p_fixed": ("cmim", 3.3, 3.3, "split"),
    "xbank.xcap_t1_cross_p_switch_1": ("cmim", 5.025, 5.025, "split"),
    "xbank.xcap_t1_cross_p_switch_2": ("cmim", 5.025, 5.025, "split"),
    "xbank.xswitch_t1_cross_p": ("nmos", 39.87, 0.13, 7),
    "xbank.xgate_t1_cross_p": ("rppd", 0.5, 3.62),
    "xbank.xbias_t1_cross_p_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t1_cross_p_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t1_cross_n_fixed": ("cmim", 3.3, 3.3, "split"),
    "xbank.xcap_t1_cross_n_switch_1": ("cmim", 5.025, 5.025, "split"),
    "xbank.xcap_t1_cross_n_switch_2": ("cmim", 5.025, 5.025, "split"),
    "xbank.xswitch_t1_cross_n": ("nmos", 39.87, 0.13, 7),
    "xbank.xgate_t1_cross_n": ("rppd", 0.5, 3.62),
    "xbank.xbias_t1_cross_n_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t1_cross_n_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t2_cross_p_fixed": ("cmim", 2.855, 2.855, "split"),
    "xbank.xcap_t2_cross_p_switch_1": ("cmim", 4.23, 4.23, "split"),
    "xbank.xcap_t2_cross_p_switch_2": ("cmim", 4.23, 4.23, "split"),
    "xbank.xswitch_t2_cross_p": ("nmos", 27.72, 0.13, 7),
    "xbank.xgate_t2_cross_p": ("rppd", 0.5, 3.62),
    "xbank.xbias_t2_cross_p_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t2_cross_p_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t2_cross_n_fixed": ("cmim", 2.855, 2.855, "split"),
    "xbank.xcap_t2_cross_n_switch_1": ("cmim", 4.23, 4.23, "split"),
    "xbank.xcap_t2_cross_n_switch_2": ("cmim", 4.23, 4.23, "split"),
    "xbank.xswitch_t2_cross_n": ("nmos", 27.72, 0.13, 7),
    "xbank.xgate_t2_cross_n": ("rppd", 0.5, 3.62),
    "xbank.xbias_t2_cross_n_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t2_cross_n_b": ("rppd", 0.5, 5.566),
}

# PITCHES
GAP = 1.2          # between device keep boxes
CAP_GAP = 0.6      # between two MIM keep boxes, which already hold the Metal5 margin
PN_GAP = 2.0       # between MIMs on opposite tank nodes, whose plates would couple the two sides
TRACK_SPACE = 0.25
EDGE = 0.5
ZONE_PITCH = 1.6
WIDTH = {"gnd": 0.8, "vddl": 0.8, "xstage1.tail": 0.6, "xstage1.et1": 0.6, "xstage1.et2": 0.6,
         "xstage2.et1": 0.6, "xstage2.et2": 0.6}
WIRE = 0.3
TRACK = 0.4        # as wide as a via pad, so pads leave no notches along a track
TANK_WIDTH = 0.4   # tank spines and ports on Metal5, as wide as a via pad
TANK_SPACE = 0.6
PIN_SPLIT = 1.2    # between the pins of a MIM whose plates both face one channel

LAYER = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0)}
LABEL = {"m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": (19, 0), "m2": (29, 0), "m3": (49, 0), "m4": (66, 0), "m5": (125, 0)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mba_core")
shapes = {}      # net -> layer -> Region, for the short check at the end


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, net=None):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    rect = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYER[layer] if layer in LAYER else layer)).insert(rect)
    if net is not None:
        shapes.setdefault(net, {}).setdefault(layer, db.Region())
        shapes[net][layer].insert(rect.to_itype(layout.dbu))


def wire(layer, net, points, width=WIRE):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def via_stack(net, x, y, lower, upper):
    x, y = snap(x), snap(y)
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    for index in range(first, last + 1):
        metal = METALS[index]
        half = {"m5": 0.31 if last == 5 else 0.2, "tm1": 0.82}.get(metal, 0.2)
        box(metal, x - half, y - half, x + half, y + half, net)
        if index < last:
            size = 0.21 if metal == "m5" else 0.095
            box(VIAS[metal], x - size, y - size, x + size, y + size)


# DEVICES
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def device_shapes(path, top_side="up", same_side=False, swap=False):
    size = SIZES[path.split("#")[0]]
    kind = size[0]
    extra = []
    pins = {}
    if kind == "npn":
        cell = pcell("npn13G2", Nx=size[1])
        span = 1.85 * (size[1] - 1)
        extra += [("m1", span + 0.9, 1.02, span + 1.75, 1.46), ("m1", -1.8, -1.26, -0.95, -1.02)]
        pins = {"c": ("m1", span + 1.5, 1.24), "b": ("m1", -1.55, -1.14), "e": ("m2", span / 2, 0.0)}
    elif kind == "cmim":
        width, length = size[1], size[2]
        if len(size) > 3:
            width = length = snap(math.sqrt(width * length / {"split": 2, "quad": 4}[size[3]]))
        cell = pcell("cmim", w="%gu" % snap(width), l="%gu" % snap(length))
        width, length = snap(width), snap(length)
        if width < 2.4 or length < 2.4:
            extra.append(("tm1", snap(width / 2 - 0.825), snap(length / 2 - 0.825),
                          snap(width / 2 + 0.825), snap(length / 2 + 0.825)))
        # With both plates facing one channel, the stub of the far pin runs under
        # the capacitor, so the two pins are moved apart to keep that stub clear of
        # the via stack on the near pin.
        # A small MIM keeps its top plate exit centred on the square drawn for TM1.a.
        shifts = (0.0, 0.0)
        if same_side:
            shifts = (0.0, PIN_SPLIT) if width < 3.0 else (-PIN_SPLIT / 2, PIN_SPLIT / 2)
        if swap:
            shifts = (-shifts[0], -shifts[1])
        upper, lower = snap(width / 2 + shifts[0]), snap(width / 2 + shifts[1])
        if top_side == "up":
            extra.append(("tm1", upper - 0.82, length / 2, upper + 0.82, length + 2.37))
            extra.append(("m5", lower - 0.3, -1.5, lower + 0.3, 0.0))
            pins = {"top": ("tm1", upper, length + 1.55), "bottom": ("m5", lower, -1.3)}
        else:
            extra.append(("tm1", upper - 0.82, -2.37, upper + 0.82, length / 2))
            extra.append(("m5", lower - 0.3, length, lower + 0.3, length + 1.5))
            pins = {"top": ("tm1", upper, -1.55), "bottom": ("m5", lower, length + 1.3)}
    elif kind == "rppd":
        width, length = size[1], snap(size[2])
        cell = pcell("rppd", w="%gu" % width, l="%gu" % length, b="0")
        offset = min(2.0, width / 4) if same_side and width >= 1.5 else 0.0
        pins = {"lo": ("m1", snap(width / 2 + offset), -0.28), "hi": ("m1", snap(width / 2 - offset), length + 0.28)}
    elif kind in ("nmos", "pmos"):
        width, gate, fingers = size[1], size[2], size[3]
        cell = pcell(kind, w="%gu" % width, l="%gu" % gate, ng="%d" % fingers)
        active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
        finger = active.top
        middle = snap(finger / 2)
        strips = [0.15 + 0.51 * index for index in range(fingers + 1)]
        last_gate = 0.34 + 0.51 * (fingers - 1) + 0.13
        # The gate pin sits left of the contact, so a gate stub that crosses the device
        # keeps its distance from the via stack on the first source strip.
        extra += [("poly", -0.6, -0.56, last_gate, -0.18), ("cont", -0.46, -0.45, -0.3, -0.29),
                  ("m1", -0.58, -1.15, -0.18, -0.27), ("m1", -1.0, -1.15, -0.18, -0.75)]
        for strip in strips[0::2]:
            extra.append(("m1", strip - 0.08, finger - 0.05, strip + 0.08, finger + 0.75))
        extra.append(("m1", strips[0] - 0.2, finger + 0.35, strips[-1 if fingers % 2 == 0 else -2] + 0.2, finger + 0.75))
        for strip in strips[1::2]:
            extra += [("m1", strip - 0.145, middle - 0.2, strip + 0.145, middle + 0.2),
                      ((19, 0), strip - 0.095, middle - 0.095, strip + 0.095, middle + 0.095)]
        extra.append(("m2", strips[1] - 0.2, middle - 0.2, active.right + 0.7, middle + 0.2))
        pins = {"g": ("m1", -0.8, -0.95), "s": ("m1", strips[0], finger + 0.55),
                "d": ("m2", active.right + 0.5, middle)}
        if kind == "pmos":
            # The well tie is drawn, not the ntap1 PCell: its drawn nBuLay leaves a notch
            # against the nBuLay that the DRC deck derives from a wide NWell (NBL.b).
            tie = active.right + 0.8
            extra += [("nwell", 0.0, -0.31, tie + 0.5, finger + 0.31), ((1, 0), tie - 0.2, 0.25, tie + 0.2, 0.95),
                      ("cont", tie - 0.08, 0.32, tie + 0.08, 0.48), ("cont", tie - 0.08, 0.72, tie + 0.08, 0.88),
                      ("m1", tie - 0.2, 0.25, tie + 0.2, 0.95)]
            pins["bulk"] = ("m1", tie, 0.6)
    elif kind == "ptap":
        cell = pcell("ptap1")
        pins = {"sub": ("m1", 0.39, 0.39)}
    return cell, extra, pins


SIZES["ptap"] = ("ptap",)


# NETLIST
# Rows 1 and 2 lie above the axis and are drawn again below it as mirror images
# with every p and n name exchanged. The axis row holds whatever joins the two
# halves. Column markers line up the regions of all rows, and the trunk and port
# columns among them are kept free of devices.
TANK = {"p1p", "p1n", "s1p", "s1n", "p2p", "p2n", "s2p", "s2n"}
EMITTERS = {"xstage2.ep", "xstage2.en"}
RF = TANK | EMITTERS    # routed on Metal5 spines of their own
UP, DOWN = "up", "down"


def units(stage, name, count, pins):
    return [("%s.%s_%d" % (stage, name, index), dict(pins)) for index in range(1, count + 1)]


def column(name):
    return ("column", name)


def bank_group(tank, fixed=True):
    """Switch capacitors of one tank in an ABBA line around their switch."""
    bank = "xbank.x%%s_%s" % tank
    a, b = tank + "_switch_a", tank + "_switch_b"
    p = (bank % "cap" + "_switch_p", {"bottom": (tank + "p", UP), "top": (a, UP)})
    n = (bank % "cap" + "_switch_n", {"bottom": (tank + "n", DOWN), "top": (b, DOWN)})
    row = [(p[0] + "#1", p[1]), (n[0] + "#1", n[1]),
           (bank % "switch", {"s": (a, UP), "d": (b, DOWN), "g": ("enable_l", DOWN)}),
           (n[0] + "#2", n[1]), (p[0] + "#2", p[1])]
    if fixed:
        row.insert(0, (bank % "cap" + "_fixed_1", {"top": (tank + "p", UP), "bottom": (tank + "n", DOWN)}))
        row.append((bank % "cap" + "_fixed_2", {"top": (tank + "n", DOWN), "bottom": (tank + "p", UP)}))
    return row


def cross_fixed(transformer):
    primary, secondary = {"t1": ("p1", "s1"), "t2": ("p2", "s2")}[transformer]
    cap = "xbank.xcap_%s_cross_%%s_fixed" % transformer
    p = {"top": (primary + "p", UP), "bottom": (secondary + "n", DOWN)}
    n = {"top": (primary + "n", DOWN), "bottom": (secondary + "p", UP)}
    net = "%s_cross_%%s" % transformer
    switch = "xbank.xswitch_%s_cross_%%s" % transformer
    return [(cap % "p" + "#1", p), (cap % "n" + "#1", n), (cap % "n" + "#2", n), (cap % "p" + "#2", p),
            (switch % "p", {"s": (net % "p" + "_a", UP), "d": (net % "p" + "_b", DOWN),
                            "g": (net % "p" + "_gate", UP)}), TAP_AXIS,
            (switch % "n", {"s": (net % "n" + "_a", DOWN), "d": (net % "n" + "_b", UP),
                            "g": (net % "n" + "_gate", DOWN)})]


def cross_switched(transformer, side):
    """The switched cross capacitor halves on the primary (p) or secondary (n) side of the axis cluster."""
    primary, secondary = {"t1": ("p1", "s1"), "t2": ("p2", "s2")}[transformer]
    bank = "xbank.x%%s_%s_cross_%%s" % transformer
    net = "%s_cross_%%s" % transformer
    if side == "p":
        pins = {"bottom": (primary + "p", DOWN), "top": (net % "p" + "_a", DOWN)}
        return [(bank % ("cap", "p") + "_switch_1#1", pins), (bank % ("cap", "p") + "_switch_1#2", pins),
                (bank % ("bias", "p") + "_a", {"lo": (net % "p" + "_a", DOWN), "hi": ("gnd", UP)})]
    pins = {"bottom": (secondary + "p", DOWN), "top": (net % "n" + "_b", DOWN)}
    return [(bank % ("cap", "n") + "_switch_2#1", pins), (bank % ("cap", "n") + "_switch_2#2", pins),
            (bank % ("bias", "n") + "_b", {"lo": (net % "n" + "_b", DOWN), "hi": ("gnd", UP)})]


def cross_gate(transformer):
    net = "%s_cross_p_gate" % transformer
    return ("xbank.xgate_%s_cross_p" % transformer, {"lo": (net, DOWN), "hi": ("enable_l", UP)})


def bias(tank):
    # Secondary switch nodes sit at 0 V in both bands, so a band change moves no charge onto a centre tap.
    rail = "enable_h" if tank.startswith("p") else "gnd"
    return ("xbank.xbias_%s_a" % tank, {"lo": (tank + "_switch_a", DOWN), "hi": (rail, UP)})


UP_TAP = ("ptap", {"sub": ("gnd", UP)})
DOWN_TAP = ("ptap", {"sub": ("gnd", DOWN)})
TAP_AXIS = ("ptap", {})   # tied through the substrate only, so no ground wire enters the tank channels

AXIS = (
    [column("c0"), TAP_AXIS,
     ("xstage1.xqt1", {"c": ("xstage1.tail", UP), "b": ("xstage1.vtb", UP), "e": ("xstage1.et1", UP)}),
     ("xstage1.xrt1", {"hi": ("xstage1.et1", UP), "lo": ("gnd", UP)}), TAP_AXIS,
     ("xstage1.xqt2", {"c": ("xstage1.tail", DOWN), "b": ("xstage1.vtb", DOWN), "e": ("xstage1.et2", DOWN)}),
     ("xstage1.xrt2", {"hi": ("xstage1.et2", DOWN), "lo": ("gnd", DOWN)}), TAP_AXIS,
     column("k1"), column("p1")] + bank_group("p1")
    + [column("t1x")] + cross_fixed("t1") + [column("s1g")] + bank_group("s1", fixed=False)
    + [("xstage2.xrdeg", {"hi": ("xstage2.ep", UP), "lo": ("xstage2.en", DOWN)}),
       ("xstage2.xsdl", {"s": ("xstage2.deg_a", UP), "d": ("xstage2.deg_b", DOWN), "g": ("enable_l", DOWN)}),
       TAP_AXIS,
       ("xbank.xswitch_level", {"s": ("level_a", UP), "d": ("level_b", DOWN), "g": ("enable_h", UP)}), TAP_AXIS,
       column("k2"), column("p2")]
    + bank_group("p2") + [("xbank.xdamp_p2", {"hi": ("p2p", UP), "lo": ("p2n", DOWN)}), column("t2x")]
    + cross_fixed("t2") + [column("t2s")]
    + bank_group("s2") + [("xbank.xdamp_s2", {"hi": ("s2p", UP), "lo": ("s2n", DOWN)})]
)

ROW_ONE = (
    [column("c0")]
    + units("xstage1", "xqinp", 4, {"b": ("xstage1.bp", UP), "c": ("xstage1.cp", UP), "e": ("xstage1.ep", UP)})
    + [("xstage1.xrep", {"hi": ("xstage1.ep", UP), "lo": ("xstage1.tail", UP)}),
       ("xstage1.xrsnubber_p", {"lo": ("xstage1.tail", UP), "hi": ("xstage1.snubber_p", UP)}),
       column("k1"), column("p1")]
    + units("xstage1", "xqcp", 2, {"e": ("xstage1.cp", UP), "b": ("vcasc", UP), "c": ("p1p", DOWN)})
    + [UP_TAP, bias("p1"), column("t1x")] + cross_switched("t1", "p") + [cross_gate("t1"), UP_TAP]
    + cross_switched("t1", "n")
    + [("xbank.xcap_s1_trim_p", {"top": ("s1p", DOWN), "bottom": ("gnd", UP)}), column("s1g"), bias("s1"),
       ("xbank.xlevel_p", {"lo": ("s1p", DOWN), "hi": ("level_p", DOWN)}), column("s1")]
    + units("xstage2", "xqinp", 4, {"b": ("s1p", DOWN), "c": ("xstage2.cp", UP), "e": ("xstage2.ep", DOWN)})
    + [("xstage2.xrdlp", {"lo": ("xstage2.ep", DOWN), "hi": ("xstage2.deg_rp", UP)}),
       ("xstage2.xqt1", {"c": ("xstage2.ep", DOWN), "b": ("xstage2.vtb", UP), "e": ("xstage2.et1", UP)}),
       ("xstage2.xrt1", {"hi": ("xstage2.et1", UP), "lo": ("gnd", UP)}),
       ("xstage2.xrbias_a", {"lo": ("xstage2.deg_a", DOWN), "hi": ("gnd", UP)}),
       ("xbank.xcap_level_p#1", {"bottom": ("level_p", DOWN), "top": ("level_a", DOWN)}),
       ("xbank.xcap_level_p#2", {"bottom": ("level_p", DOWN), "top": ("level_a", DOWN)}),
       ("xbank.xbias_level_a", {"lo": ("level_a", DOWN), "hi": ("gnd", UP)}),
       column("k2"), column("p2")]
    + units("xstage2", "xqcp", 4, {"e": ("xstage2.cp", UP), "b": ("vcasc", UP), "c": ("p2p", DOWN)})
    + [UP_TAP, bias("p2"), column("t2x")] + cross_switched("t2", "p") + [cross_gate("t2"), UP_TAP]
    + cross_switched("t2", "n") + [column("t2s"), bias("s2"), UP_TAP]
)

ROW_TWO = (
    [column("c0")]
    + [("xstage1.xcinp#%d" % index, {"top": ("inp", UP), "bottom": ("xstage1.bp", DOWN)}) for index in range(1, 3)]
    + [("xstage1.xrbp", {"lo": ("xstage1.bp", DOWN), "hi": ("vb1", UP)}),
       ("xstage1.xcsnubber_p", {"top": ("xstage1.snubber_p", DOWN), "bottom": ("gnd", UP)}),
       column("k1"), column("p1"), ("slot", "t1"), column("s1")]
    + [("xstage2.xcdlp#%d" % index, {"top": ("xstage2.deg_rp", DOWN), "bottom": ("xstage2.deg_a", DOWN)})
       for index in range(1, 5)]
    + [column("k2"), column("p2"), ("slot", "t2")]
)


def bias_row(stage):
    return ([(stage + ".xccas#%d" % index, {"top": ("vcasc", DOWN), "bottom": ("gnd", UP)}) for index in range(1, 5)]
            + [(stage + ".xctb#%d" % index, {"top": (stage + ".vtb", DOWN), "bottom": ("gnd", UP)})
               for index in range(1, 5)]
            + [(stage + ".xrtb", {"lo": (stage + ".vtb", DOWN), "hi": ("vtail", UP)})])


def driver_row():
    row = []
    for name, gate, out in (("in", "bsel", "bsel_n"), ("mid", "bsel_n", "bsel_p"),
                            ("h", "bsel_p", "enable_h"), ("l", "enable_h", "enable_l")):
        row.append(("xbank.xdriver_%s_n" % name, {"g": (gate, UP), "s": ("gnd", DOWN), "d": (out, DOWN)}))
        row.append(("xbank.xdriver_%s_p" % name, {"g": (gate, UP), "s": ("vddl", DOWN), "d": (out, DOWN),
                                                    "bulk": ("vddl", UP)}))
    return row


PAIRS = [("p1p", "p1n"), ("s1p", "s1n"), ("p2p", "p2n"), ("s2p", "s2n"), ("inp", "inn"),
         ("level_p", "level_n"), ("level_a", "level_b"), ("_switch_a", "_switch_b"),
         ("_cross_p", "_cross_n"), (".bp", ".bn"), (".cp", ".cn"), (".ep", ".en"), (".et1", ".et2"),
         ("deg_rp", "deg_rn"), ("snubber_p", "snubber_n"), ("deg_a", "deg_b"), ("xrbp", "xrbn"), ("xrep", "xren"),
         ("xqinp", "xqinn"), ("xqcp", "xqcn"), ("xqt1", "xqt2"), ("xrt1", "xrt2"), ("xrdlp", "xrdln"),
         ("xcdlp", "xcdln"), ("trim_p", "trim_n"), ("xrbias_a", "xrbias_b"),
         ("xbias_p1_a", "xbias_p1_b"), ("xbias_s1_a", "xbias_s1_b"), ("xbias_p2_a", "xbias_p2_b"),
         ("xbias_s2_a", "xbias_s2_b"), ("xbias_level_a", "xbias_level_b"), ("#1", "#2")]


def mirror(name):
    partner = dict(PAIRS + [(second, first) for first, second in PAIRS])
    pattern = "|".join(re.escape(token) for token in sorted(partner, key=len, reverse=True))
    return re.sub(pattern, lambda match: partner[match.group(0)], name)


def mirrored(row):
    return [entry if entry[0] in ("column", "slot") else
            (mirror(entry[0]), {terminal: (mirror(net), DOWN if side == UP else UP)
                                for terminal, (net, side) in entry[1].items()})
            for entry in row]


def is_transistor(entry):
    return entry[0] not in ("column", "slot", "ptap") and SIZES[entry[0].split("#")[0]][0] in ("npn", "nmos", "pmos")


def with_taps(row, tap, every=4):
    """A tap on either side of every run of transistors and inside long runs."""
    entries = []
    run = 0
    for entry in row:
        if is_transistor(entry):
            if run == 0 or run % every == 0:
                entries.append(tap)
            run += 1
        else:
            if run:
                entries.append(tap)
            run = 0
        entries.append(entry)
    return entries + ([tap] if run else [])


def fill(row, slots):
    entries = []
    for entry in row:
        entries += slots.get(entry[1], []) if entry[0] == "slot" else [entry]
    return entries


ROWS = {
    0: AXIS,
    1: with_taps(ROW_ONE, UP_TAP),
    2: fill(with_taps(ROW_TWO, UP_TAP), {"t1": bias_row("xstage1"), "t2": bias_row("xstage2")}),
    -1: with_taps(mirrored(ROW_ONE), DOWN_TAP),
    -2: fill(with_taps(mirrored(ROW_TWO), DOWN_TAP), {"t2": with_taps(driver_row(), DOWN_TAP, 2)}),
}
FLIPPED = {-1, -2}

ZONES = ["c0", "k1", "k2"]
PORT_COLUMNS = {"p1": ("p1p", "p1n"), "s1": ("s1p", "s1n"), "p2": ("p2p", "p2n")}
PORTS = {"inp": "left", "inn": "left", "s2p": "right", "s2n": "right",
         "p1p": "top", "s1p": "top", "p2p": "top", "p1n": "bottom", "s1n": "bottom", "p2n": "bottom",
         "vb1": "top", "vcasc": "top", "vtail": "top", "bsel": "bottom", "vddl": "bottom", "gnd": "bottom"}
ORDER = ["p2p", "s2p", "p1p", "s1p", "p2n", "s2n", "p1n", "s1n"]


# PLACEMENT
def keep_box(cell, extra, pins):
    # TopMetal1 keeps half its spacing inside the box, so neighbours never come closer than TM1.b.
    keep = cell.dbbox()
    for item in extra:
        keep += db.DBox(*item[1:]).enlarged(0.82, 0.0) if item[0] == "tm1" else db.DBox(*item[1:])
    for layer, x, y in pins.values():
        keep += db.DBox(x - 0.82, y - 0.82, x + 0.82, y + 0.82) if layer == "tm1" else db.DPoint(x, y)
    return keep


def channel_of(row, side):
    return row + 0.5 if side == UP else row - 0.5


def kind_of(path):
    return SIZES[path.split("#")[0]][0]


def spacing(previous, path, nets):
    if previous is None:
        return 0.0
    kinds = {previous[0], kind_of(path)}
    if kinds == {"npn"}:
        return 0.0      # pSD of neighbours abuts at the 6.7 um pitch
    tanks = {net for net, side in nets.values() if net in TANK}
    if kinds == {"cmim"} and tanks and previous[1] and not tanks & previous[1]:
        return PN_GAP
    return CAP_GAP if kinds == {"cmim"} else GAP


def flipped(row, path):
    # The cascodes are drawn upside down, which brings their collectors next to the tank spine.
    return (row in FLIPPED) != (path.split("_")[0] in ("xstage1.xqcp", "xstage1.xqcn", "xstage2.xqcp", "xstage2.xqcn"))


def turned_x(path):
    # The stage-2 tail transistors face their collectors towards the input pair, which keeps ep short.
    return path in ("xstage2.xqt1", "xstage2.xqt2")


def orientation(row, nets):
    top_side = nets.get("top", (None, UP))[1]
    same = len({side for net, side in nets.values()}) == 1 and len(nets) > 1
    if same and nets.get("bottom", (None,))[0] in TANK:
        top_side = DOWN if top_side == UP else UP
    if row in FLIPPED:
        top_side = DOWN if top_side == UP else UP
    return top_side, same


def place(widths):
    column_x = {}
    for attempt in range(20):
        reached, placements, heights = {}, {}, {}
        for row, entries in ROWS.items():
            cursor, previous = 0.0, None
            heights[row] = 0.0
            placed = []
            for path, nets in entries:
                if path == "column":
                    reached[nets] = max(reached.get(nets, 0.0), cursor + (GAP if previous else 0.0))
                    if nets in column_x:
                        cursor = max(cursor + (GAP if previous else 0.0), column_x[nets]) + widths.get(nets, 0.0)
                    previous = None
                    continue
                top_side, same = orientation(row, nets)
                cell, extra, pins = device_shapes(path, top_side, same)
                keep = keep_box(cell, extra, pins)
                if turned_x(path):
                    keep = db.DBox(-keep.right, keep.bottom, -keep.left, keep.top)
                cursor += spacing(previous, path, nets)
                placed.append((path, nets, cell, extra, pins, keep, snap(cursor - keep.left)))
                cursor += keep.width()
                heights[row] = max(heights[row], keep.height())
                previous = (kind_of(path), {net for net, side in nets.values() if net in TANK})
            placements[row] = placed
        settled = {name: snap(x) for name, x in reached.items()}
        if settled == column_x:
            break
        column_x = settled
    return placements, column_x, heights


def pin_list(placements):
    found = []
    for row, placed in placements.items():
        for path, nets, cell, extra, pins, keep, shift in placed:
            for terminal, (net, side) in nets.items():
                x = pins[terminal][1]
                found.append((row, net, channel_of(row, side), shift + (-x if turned_x(path) else x)))
    return found


def routing_plan(placements, column_x, widths):
    """Zones, bus channels and trunks of every net that is not a tank net."""
    centre = {zone: column_x[zone] + widths.get(zone, 0.0) / 2 for zone in ZONES}
    channels, zones = {}, {}
    for row, net, channel, x in pin_list(placements):
        if net in RF:
            continue
        zone = min(ZONES, key=lambda name: abs(centre[name] - x))
        channels.setdefault(net, set()).add(channel)
        zones.setdefault(net, {}).setdefault(zone, set()).add(channel)
    bus = {net: max(found, key=lambda channel: (abs(channel), -channel)) for net, found in channels.items()}
    trunks = {}
    for net, per_zone in zones.items():
        port_zone = min(per_zone, key=lambda zone: centre[zone]) if PORTS.get(net) in ("top", "bottom") else None
        for zone, found in per_zone.items():
            need = set(found)
            if len(per_zone) > 1:
                need.add(bus[net])
            if len(need) > 1 or zone == port_zone:
                trunks[net, zone] = need
    return zones, bus, trunks


widths = {name: 2 * ZONE_PITCH + TANK_WIDTH for name in PORT_COLUMNS}
for attempt in range(10):
    placements, column_x, heights = place(widths)
    zones, bus, trunks = routing_plan(placements, column_x, widths)
    updated = dict(widths)
    for zone in ZONES:
        updated[zone] = ZONE_PITCH + sum(ZONE_PITCH + WIDTH.get(net, WIRE) for net, where in trunks if where == zone)
    if updated == widths:
        break
    widths = updated
else:
    print("warning: trunk columns did not settle")

# Every instance is drawn once, a split capacitor as two units and a quad one as four.
drawn = [path.split("#")[0] for placed in placements.values() for path, *_ in placed if path != "ptap"]
for path, size in SIZES.items():
    expected = {"ptap": 0, "split": 2, "quad": 4}.get(size[-1], 1)
    if drawn.count(path) != expected:
        sys.exit("%s drawn %d times" % (path, drawn.count(path)))
for net in RF:
    found = {channel for row, name, channel, x in pin_list(placements) if name == net}
    if len(found) != 1:
        sys.exit("%s reaches channels %s" % (net, sorted(found)))

# A tank stub from an outer row that lands on the spine next to the axis shares no
# x with a stub from the axis that crosses that spine, so the MIM pins swap sides
# where the two would meet.
outer_axis_x = {}
for row, net, channel, x in pin_list(placements):
    if row == 0 and net in RF:
        outer_axis_x.setdefault(channel, []).append((net, x))
for row in (1, -1):
    for index, (path, nets, cell, extra, pins, keep, shift) in enumerate(placements[row]):
        bottom = nets.get("bottom", (None, None))
        top_side, same = orientation(row, nets)
        if not same or bottom[0] not in TANK:
            continue
        x = shift + pins["bottom"][1]
        channel = channel_of(row, bottom[1])
        if any(net != bottom[0] and abs(other - x) < 0.9 for net, other in outer_axis_x.get(channel, [])):
            cell, extra, pins = device_shapes(path, top_side, same, swap=True)
            placements[row][index] = (path, nets, cell, extra, pins, keep, shift)

trunk_x = {}
for zone in ZONES:
    x = column_x[zone] + ZONE_PITCH
    for net, where in sorted(trunks):
        if where == zone:
            trunk_x[net, zone] = snap(x + WIDTH.get(net, WIRE) / 2)
            x += ZONE_PITCH + WIDTH.get(net, WIRE)
port_x = {net: snap(column_x[name] + widths[name] / 2) for name, nets in PORT_COLUMNS.items() for net in nets}
centre = {zone: column_x[zone] + widths.get(zone, 0.0) / 2 for zone in ZONES}


def zone_of(x):
    return min(ZONES, key=lambda name: abs(centre[name] - x))


def key_of(channel, net, x):
    if net in RF:
        return channel, net, "tank"
    if len(zones[net]) > 1 and channel == bus[net]:
        return channel, net, "bus"
    return channel, net, zone_of(x)


# TRACKS
spans = {}


def extend(key, x):
    low, high = spans.get(key, (x, x))
    spans[key] = (min(low, x), max(high, x))


for row, net, channel, x in pin_list(placements):
    extend(key_of(channel, net, x), x)
for (net, zone), found in trunks.items():
    for channel in found:
        extend(key_of(channel, net, trunk_x[net, zone]), trunk_x[net, zone])
for net, x in port_x.items():
    channel = next(key[0] for key in spans if key[1] == net)
    extend((channel, net, "tank"), x)
leftmost = min(shift + keep.left for placed in placements.values() for *_, keep, shift in placed)
rightmost = max(shift + keep.right for placed in placements.values() for *_, keep, shift in placed)
port_key = {}
for net, edge in PORTS.items():
    if edge in ("left", "right"):
        port_key[net] = max((key for key in spans if key[1] == net), key=lambda key: abs(key[0]))
        low, high = spans[port_key[net]]
        spans[port_key[net]] = (leftmost - 10, high) if edge == "left" else (low, rightmost + 10)


def rank(net):
    base = net if net in ORDER else mirror(net)
    return (ORDER.index(base) if base in ORDER else len(ORDER), base)


def pitch(net):
    if net in RF:
        return TANK_WIDTH + TANK_SPACE
    return WIDTH.get(net, TRACK) + TRACK_SPACE


# A tank spine runs next to the row that holds most of its pins, so most stubs
# are short, and the other nets of the channel run between the two rows.
axis_pins = {}
for row, net, channel, x in pin_list(placements):
    if net in RF:
        axis_pins[net] = axis_pins.get(net, 0) + (1 if row == 0 else -1)


def group(net):
    if net not in RF:
        return 1
    if net in EMITTERS:
        return 0    # shares the lane next to the axis with p1 and p2, away from the s1 spine
    if net in ("s2p", "s2n"):
        return 2    # a near tie, and on the row side it leaves the axis side to p2 alone
    return 0 if axis_pins[net] >= 0 else 2


slots = {}       # channel -> list of [pitch, [(low, high)], group]
slot_of = {}
def lane_order(key):
    # Outer spines go in reverse, so a tank spine is the outermost and its port crosses no other spine.
    order = rank(key[1])
    return (key[0], group(key[1]), -order[0] if group(key[1]) == 2 else order[0], order[1], key[2])


for key in sorted(spans, key=lane_order):
    channel, net, zone = key
    low, high = spans[key]
    low, high = low - 1.0, high + 1.0
    lanes = slots.setdefault(channel, [])
    for index, lane in enumerate(lanes):
        if lane[2] == group(net) and all(high < start or low > end for start, end in lane[1]):
            lane[1].append((low, high))
            lane[0] = max(lane[0], pitch(net))
            break
    else:
        index = len(lanes)
        lanes.append([pitch(net), [(low, high)], group(net)])
    slot_of[key] = index



def overlap(first, second):
    return sum(max(0.0, min(high, end) - max(low, start)) for low, high in first for start, end in second)


# LANE ORDER
# The lanes between the tank spines are ordered so that the least track length runs
# beside a spine. A track there couples more to the spine than it does two lanes away.
for channel, lanes in slots.items():
    middle = [index for index, lane in enumerate(lanes) if lane[2] == 1]
    if len(middle) < 2:
        continue
    spines = {}
    for key, index in slot_of.items():
        if key[0] == channel and key[1] in RF:
            spines.setdefault(index, []).append(spans[key])
    inner, outer = spines.get(middle[0] - 1, []), spines.get(middle[-1] + 1, [])
    # Only the two end lanes matter, so the pairs are tried in the order a search over
    # every permutation would meet them, and the first best pair keeps the rest in order.
    best, least = None, None
    for first in middle:
        for last in reversed([index for index in middle if index != first]):
            cost = overlap(inner, lanes[first][1]) + overlap(outer, lanes[last][1])
            if least is None or cost < least:
                best, least = (first,) + tuple(i for i in middle if i not in (first, last)) + (last,), cost
    moved = dict(zip(best, middle))
    slots[channel] = [lanes[index] for index in sorted(range(len(lanes)), key=lambda index: moved.get(index, index))]
    for key, index in slot_of.items():
        if key[0] == channel:
            slot_of[key] = moved.get(index, index)

span = {channel: sum(lane[0] for lane in lanes) + 2 * EDGE for channel, lanes in slots.items()}
for channel in list(span):
    if -channel in span:
        span[channel] = max(span[channel], span[-channel])

# Rows and channels are stacked outwards from the axis, so both halves mirror.
row_span = {0: (-heights[0] / 2, heights[0] / 2)}
for row in (1, 2):
    for sign in (1, -1):
        inner = row_span[sign * (row - 1)]
        edge = inner[1] if sign > 0 else -inner[0]
        start = edge + span.get(sign * (row - 0.5), 2 * EDGE)
        height = max(heights[row], heights[-row])
        row_span[sign * row] = (start, start + height) if sign > 0 else (-start - height, -start)

lane_y = {}
for channel, lanes in slots.items():
    if channel > 0:
        level, step = row_span[math.floor(channel)][1] + EDGE, 1
    else:
        level, step = row_span[math.ceil(channel)][0] - EDGE, -1
    for index, lane in enumerate(lanes):
        lane_y[channel, index] = snap(level + step * lane[0] / 2)
        level += step * lane[0]
track_y = {key: lane_y[key[0], index] for key, index in slot_of.items()}


def crosses_tank_lane(key, x, y_from, y_to):
    """True when a Metal5 stub from y_from to y_to would cut another tank spine."""
    low, high = sorted((y_from, y_to))
    for other, (start, end) in spans.items():
        if other[0] == key[0] and other[1] in RF and other != key and start - 1.0 <= x <= end + 1.0:
            if low - TANK_WIDTH < track_y[other] < high + TANK_WIDTH:
                return True
    return False


def stack_boxes(x, y, lower, upper):
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    return [(METALS[index], db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)) for index in range(first, last + 1)
            if METALS[index] in ("m2", "m3", "m4")]


def clear(net, planned):
    for layer, rect in planned:
        probe = db.Region(rect.enlarged(SPACE[layer] - 0.005, SPACE[layer] - 0.005).to_itype(layout.dbu))
        for other, per_layer in shapes.items():
            if other != net and layer in per_layer and not (per_layer[layer] & probe).is_empty():
                return False
    return True


SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
rf_stubs = []

# DRAWING
for row, placed in placements.items():
    for path, nets, cell, extra, pins, keep, shift in placed:
        # Every device sits against the edge of its row that faces the axis.
        flip = flipped(row, path)
        inner = row_span[row][0] if row > 0 else row_span[row][1]
        if row == 0:
            lift = -(keep.top + keep.bottom) / 2
        elif flip:
            lift = inner + (keep.top if row > 0 else keep.bottom)
        else:
            lift = inner - (keep.bottom if row > 0 else keep.top)
        lift = snap(lift)
        if flip:
            move = db.DCplxTrans(db.DTrans(db.DTrans.M0, shift, lift))
        else:
            move = db.DCplxTrans(1, 0, False, shift, lift)
        if turned_x(path):
            move = move * db.DCplxTrans(db.DTrans.M90)
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        for item in extra:
            shape = move * db.DBox(*item[1:])
            box(item[0], shape.left, shape.bottom, shape.right, shape.top)
        for terminal, (net, side) in nets.items():
            layer, x, y = pins[terminal]
            point = move * db.DPoint(x, y)
            key = key_of(channel_of(row, side), net, point.x)
            level = track_y[key]
            if net in RF:
                rf_stubs.append((net, layer, point, key, level))
                continue
            stub = "m4" if row == 0 or (row > 0) == (side == UP) else "m2"
            if row == 0 and kind_of(path) == "cmim":
                # A switch-node stub of an axis MIM runs under the tank plate, and Metal2 there couples far less than Metal4.
                stub = "m2"
            if layer != stub:
                via_stack(net, point.x, point.y, layer, stub)
            wire(stub, net, [(point.x, point.y), (point.x, level)])
            via_stack(net, point.x, level, stub, "m3")

for (net, zone), found in trunks.items():
    x = trunk_x[net, zone]
    levels = [track_y[key_of(channel, net, x)] for channel in found]
    wire("m4", net, [(x, min(levels)), (x, max(levels))], WIDTH.get(net, WIRE))
    for level in levels:
        via_stack(net, x, level, "m4", "m3")

# A stub that must cross another spine drops below Metal5, to Metal2 for a spine next
# to the axis and to Metal4 otherwise, and takes the other of the two where the first
# would come too close to a stub that is already drawn.
for net, layer, point, key, level in rf_stubs:
    if not crosses_tank_lane(key, point.x, point.y, level):
        if layer != "m5":
            via_stack(net, point.x, point.y, layer, "m5")
        wire("m5", net, [(point.x, point.y), (point.x, level)])
        continue
    # Two crossing stubs at nearly one x each pass the via stack of the other, so the later one jogs.
    # The emitter stubs from the row are long and take Metal4 first, which is farther from the substrate.
    first = ["m2", "m4"] if group(net) == 0 and net not in EMITTERS else ["m4", "m2"]
    choices = [(stub, 0.0) for stub in first]
    choices += [("m4", jog) for jog in (0.8, -0.8, 1.6, -1.6)]
    low, high = sorted((point.y, level))
    for stub, jog in choices:
        x = snap(point.x + jog)
        planned = (stack_boxes(point.x, point.y, layer, stub) + stack_boxes(x, level, stub, "m5")
                   + [(stub, db.DBox(x - WIRE / 2, low, x + WIRE / 2, high))])
        if jog:
            planned.append((stub, db.DBox(min(x, point.x) - WIRE / 2, point.y - WIRE / 2,
                                          max(x, point.x) + WIRE / 2, point.y + WIRE / 2)))
        if clear(net, planned):
            break
    if layer != stub:
        via_stack(net, point.x, point.y, layer, stub)
    wire(stub, net, [(point.x, point.y), (x, point.y), (x, level)])
    via_stack(net, x, level, stub, "m5")
    extend(key, x)

for key, (low, high) in spans.items():
    channel, net, zone = key
    if port_key.get(net) == key:
        continue
    if net in RF:
        wire("m5", net, [(low, track_y[key]), (high, track_y[key])], TANK_WIDTH)
    else:
        wire("m3", net, [(low, track_y[key]), (high, track_y[key])], WIDTH.get(net, TRACK))

# PORTS
frame = top.dbbox().enlarged(1.0, 1.0)
for net, edge in PORTS.items():
    if edge in ("left", "right"):
        key = port_key[net]
        layer, width = ("m5", TANK_WIDTH) if net in TANK else ("m3", TRACK)
        level = track_y[key]
        low, high = spans[key]
        end = frame.right if edge == "right" else frame.left
        start = low if edge == "right" else high
        wire(layer, net, [(start, level), (end - math.copysign(width / 2, end - start), level)], width)
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, end - math.copysign(0.3, end - start), level))
        continue
    end = frame.top if edge == "top" else frame.bottom
    if net in TANK:
        x, layer, width = port_x[net], "m5", TANK_WIDTH
        start = track_y[next(key for key in spans if key[1] == net)]
    else:
        zone = min(zones[net], key=lambda name: centre[name])
        x, layer, width = trunk_x[net, zone], "m4", WIDTH.get(net, WIRE)
        levels = [track_y[key_of(channel, net, x)] for channel in trunks[net, zone]]
        start = max(levels) if edge == "top" else min(levels)
    wire(layer, net, [(x, start), (x, end - math.copysign(width / 2, end - start))], width)
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, x, end - math.copysign(0.3, end - start)))

# SHORT CHECK
problems = 0
for layer, space in SPACE.items():
    grown = {net: per_layer[layer].merged().sized(int(space / 2 / layout.dbu) - 1)
             for net, per_layer in shapes.items() if layer in per_layer}
    names = sorted(grown)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            clash = grown[net] & grown[other]
            if not clash.is_empty():
                problems += 1
                print("close: %s %s %s at %s" % (layer, net, other, [str(p.bbox().to_dtype(layout.dbu)) for p in clash.each()][:3]))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f x %.1f um, %d devices, %d clashes" % (
    OUT, top.dbbox().width(), top.dbbox().height(), sum(len(placed) for placed in placements.values()), problems))
sys.exit(1 if problems else 0)
