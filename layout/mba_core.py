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
# units of half the area each, so they can sit in a cross-quad.
SIZES = {
    "xstage1.xcinp": ("cmim", 13.0, 13.0),
    "xstage1.xcinn": ("cmim", 13.0, 13.0),
    "xstage1.xrbp": ("rppd", 1.0, 3.6),
    "xstage1.xrbn": ("rppd", 1.0, 3.6),
    "xstage1.xqinp": ("npn", 4),
    "xstage1.xqinn": ("npn", 4),
    "xstage1.xrep": ("rppd", 10.0, 0.66),
    "xstage1.xren": ("rppd", 10.0, 0.66),
    "xstage1.xqcp": ("npn", 2),
    "xstage1.xqcn": ("npn", 2),
    "xstage1.xccas": ("cmim", 12.0, 12.0),
    "xstage1.xqt1": ("npn", 4),
    "xstage1.xrt1": ("rppd", 10.0, 1.08),
    "xstage1.xqt2": ("npn", 4),
    "xstage1.xrt2": ("rppd", 10.0, 1.08),
    "xstage1.xrtb": ("rppd", 2.0, 0.5),
    "xstage1.xctb": ("cmim", 12.0, 12.0),
    "xstage2.xqinp": ("npn", 4),
    "xstage2.xqinn": ("npn", 4),
    "xstage2.xrdeg": ("rppd", 4.0, 1.92),
    "xstage2.xrdlp": ("rppd", 6.0, 0.54),
    "xstage2.xrdln": ("rppd", 6.0, 0.54),
    "xstage2.xcdlp": ("cmim", 16.3, 16.3),
    "xstage2.xcdln": ("cmim", 16.3, 16.3),
    "xstage2.xsdl": ("nmos", 30.0, 0.13, 9),
    "xstage2.xrbias_a": ("rppd", 0.5, 5.566),
    "xstage2.xrbias_b": ("rppd", 0.5, 5.566),
    "xstage2.xqcp": ("npn", 4),
    "xstage2.xqcn": ("npn", 4),
    "xstage2.xccas": ("cmim", 12.0, 12.0),
    "xstage2.xqt1": ("npn", 10),
    "xstage2.xrt1": ("rppd", 10.0, 0.58),
    "xstage2.xqt2": ("npn", 10),
    "xstage2.xrt2": ("rppd", 10.0, 0.58),
    "xstage2.xrtb": ("rppd", 2.0, 0.5),
    "xstage2.xctb": ("cmim", 12.0, 12.0),
    "xbank.xdriver_in_n": ("nmos", 4.0, 0.13, 1),
    "xbank.xdriver_in_p": ("pmos", 10.0, 0.13, 3),
    "xbank.xdriver_mid_n": ("nmos", 16.0, 0.13, 5),
    "xbank.xdriver_mid_p": ("pmos", 40.0, 0.13, 11),
    "xbank.xdriver_h_n": ("nmos", 60.0, 0.13, 15),
    "xbank.xdriver_h_p": ("pmos", 150.0, 0.13, 37),
    "xbank.xdriver_l_n": ("nmos", 40.0, 0.13, 11),
    "xbank.xdriver_l_p": ("pmos", 100.0, 0.13, 25),
    "xbank.xcap_p1_fixed_1": ("cmim", 1.99, 1.99),
    "xbank.xcap_p1_fixed_2": ("cmim", 1.99, 1.99),
    "xbank.xcap_p1_switch_p": ("cmim", 5.43, 5.43, "split"),
    "xbank.xcap_p1_switch_n": ("cmim", 5.43, 5.43, "split"),
    "xbank.xswitch_p1": ("nmos", 46.8, 0.13, 13),
    "xbank.xbias_p1_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_p1_b": ("rppd", 0.5, 2.647),
    "xbank.xcap_s1_trim_p": ("cmim", 1.7, 1.7),
    "xbank.xcap_s1_trim_n": ("cmim", 1.7, 1.7),
    "xbank.xcap_s1_switch_p": ("cmim", 5.55, 5.55, "split"),
    "xbank.xcap_s1_switch_n": ("cmim", 5.55, 5.55, "split"),
    "xbank.xswitch_s1": ("nmos", 58.6, 0.13, 17),
    "xbank.xbias_s1_a": ("rppd", 0.5, 2.063),
    "xbank.xbias_s1_b": ("rppd", 0.5, 2.063),
    "xbank.xlevel_p": ("rppd", 2.0, 5.0),
    "xbank.xlevel_n": ("rppd", 2.0, 5.0),
    "xbank.xcap_level_p": ("cmim", 5.11, 5.11, "split"),
    "xbank.xcap_level_n": ("cmim", 5.11, 5.11, "split"),
    "xbank.xswitch_level": ("nmos", 3.0, 0.13, 1),
    "xbank.xbias_level_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_level_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_p2_fixed_1": ("cmim", 1.57, 1.575),
    "xbank.xcap_p2_fixed_2": ("cmim", 1.57, 1.575),
    "xbank.xcap_p2_switch_p": ("cmim", 5.27, 5.27, "split"),
    "xbank.xcap_p2_switch_n": ("cmim", 5.27, 5.27, "split"),
    "xbank.xswitch_p2": ("nmos", 44.2, 0.13, 13),
    "xbank.xbias_p2_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_p2_b": ("rppd", 0.5, 2.647),
    "xbank.xdamp_p2": ("rppd", 2.0, 4.359),
    "xbank.xcap_s2_fixed_1": ("cmim", 1.415, 1.41),
    "xbank.xcap_s2_fixed_2": ("cmim", 1.415, 1.41),
    "xbank.xcap_s2_switch_p": ("cmim", 5.265, 5.27, "split"),
    "xbank.xcap_s2_switch_n": ("cmim", 5.265, 5.27, "split"),
    "xbank.xswitch_s2": ("nmos", 44.2, 0.13, 13),
    "xbank.xbias_s2_a": ("rppd", 0.5, 2.647),
    "xbank.xbias_s2_b": ("rppd", 0.5, 2.647),
    "xbank.xdamp_s2": ("rppd", 2.0, 5.594),
    "xbank.xcap_t1_cross_p_fixed": ("cmim", 2.73, 2.73, "split"),
    "xbank.xcap_t1_cross_p_switch_1": ("cmim", 4.16, 4.16, "split"),
    "xbank.xcap_t1_cross_p_switch_2": ("cmim", 4.16, 4.16, "split"),
    "xbank.xswitch_t1_cross_p": ("nmos", 27.4, 0.13, 7),
    "xbank.xgate_t1_cross_p": ("rppd", 0.5, 3.62),
    "xbank.xbias_t1_cross_p_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t1_cross_p_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t1_cross_n_fixed": ("cmim", 2.73, 2.73, "split"),
    "xbank.xcap_t1_cross_n_switch_1": ("cmim", 4.16, 4.16, "split"),
    "xbank.xcap_t1_cross_n_switch_2": ("cmim", 4.16, 4.16, "split"),
    "xbank.xswitch_t1_cross_n": ("nmos", 27.4, 0.13, 7),
    "xbank.xgate_t1_cross_n": ("rppd", 0.5, 3.62),
    "xbank.xbias_t1_cross_n_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t1_cross_n_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t2_cross_p_fixed": ("cmim", 3.0, 3.0, "split"),
    "xbank.xcap_t2_cross_p_switch_1": ("cmim", 4.45, 4.45, "split"),
    "xbank.xcap_t2_cross_p_switch_2": ("cmim", 4.45, 4.45, "split"),
    "xbank.xswitch_t2_cross_p": ("nmos", 31.0, 0.13, 9),
    "xbank.xgate_t2_cross_p": ("rppd", 0.5, 3.62),
    "xbank.xbias_t2_cross_p_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t2_cross_p_b": ("rppd", 0.5, 5.566),
    "xbank.xcap_t2_cross_n_fixed": ("cmim", 3.0, 3.0, "split"),
    "xbank.xcap_t2_cross_n_switch_1": ("cmim", 4.45, 4.45, "split"),
    "xbank.xcap_t2_cross_n_switch_2": ("cmim", 4.45, 4.45, "split"),
    "xbank.xswitch_t2_cross_n": ("nmos", 31.0, 0.13, 9),
    "xbank.xgate_t2_cross_n": ("rppd", 0.5, 3.62),
    "xbank.xbias_t2_cross_n_a": ("rppd", 0.5, 5.566),
    "xbank.xbias_t2_cross_n_b": ("rppd", 0.5, 5.566),
}

# PITCHES
GAP = 2.0          # between device keep boxes
TRACK_SPACE = 0.6
RF_SPACE = 2.0
EDGE = 1.5
ZONE_PITCH = 1.6
WIDTH = {"gnd": 1.2, "vddl": 0.8, "xstage1.tail": 0.6, "xstage1.et1": 0.6, "xstage1.et2": 0.6,
         "xstage2.et1": 0.6, "xstage2.et2": 0.6}
WIRE = 0.3
TRACK = 0.4        # as wide as a via pad, so pads leave no notches along a track

LAYER = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0)}
LABEL = {"m3": (30, 25), "m4": (50, 25)}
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


def device_shapes(path, top_side="up"):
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
            width = length = snap(math.sqrt(width * length / 2))
        cell = pcell("cmim", w="%gu" % snap(width), l="%gu" % snap(length))
        width, length = snap(width), snap(length)
        if width < 2.4 or length < 2.4:
            extra.append(("tm1", snap(width / 2 - 0.825), snap(length / 2 - 0.825),
                          snap(width / 2 + 0.825), snap(length / 2 + 0.825)))
        centre = snap(width / 2)
        if top_side == "up":
            extra.append(("tm1", centre - 0.82, length / 2, centre + 0.82, length + 2.37))
            extra.append(("m5", centre - 0.3, -1.5, centre + 0.3, 0.0))
            pins = {"top": ("tm1", centre, length + 1.55), "bottom": ("m5", centre, -1.3)}
        else:
            extra.append(("tm1", centre - 0.82, -2.37, centre + 0.82, length / 2))
            extra.append(("m5", centre - 0.3, length, centre + 0.3, length + 1.5))
            pins = {"top": ("tm1", centre, -1.55), "bottom": ("m5", centre, length + 1.3)}
    elif kind == "rppd":
        width, length = size[1], snap(size[2])
        cell = pcell("rppd", w="%gu" % width, l="%gu" % length, b="0")
        pins = {"lo": ("m1", width / 2, -0.28), "hi": ("m1", width / 2, length + 0.28)}
    elif kind in ("nmos", "pmos"):
        width, gate, fingers = size[1], size[2], size[3]
        cell = pcell(kind, w="%gu" % width, l="%gu" % gate, ng="%d" % fingers)
        active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
        finger = active.top
        middle = snap(finger / 2)
        strips = [0.15 + 0.51 * index for index in range(fingers + 1)]
        last_gate = 0.34 + 0.51 * (fingers - 1) + 0.13
        extra += [("poly", -0.6, -0.56, last_gate, -0.18), ("cont", -0.46, -0.45, -0.3, -0.29),
                  ("m1", -0.58, -1.15, -0.18, -0.27)]
        for strip in strips[0::2]:
            extra.append(("m1", strip - 0.08, finger - 0.05, strip + 0.08, finger + 0.75))
        extra.append(("m1", strips[0] - 0.2, finger + 0.35, strips[-1 if fingers % 2 == 0 else -2] + 0.2, finger + 0.75))
        for strip in strips[1::2]:
            extra += [("m1", strip - 0.145, middle - 0.2, strip + 0.145, middle + 0.2),
                      ((19, 0), strip - 0.095, middle - 0.095, strip + 0.095, middle + 0.095)]
        extra.append(("m2", strips[1] - 0.2, middle - 0.2, active.right + 0.7, middle + 0.2))
        pins = {"g": ("m1", -0.38, -0.95), "s": ("m1", strips[0], finger + 0.55),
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
# Rows above the axis and the axis row itself. Rows below the axis are drawn
# as mirror images with every p and n name exchanged.
def stage1_row():
    return [
        ("xstage1.xcinp", {"top": ("inp", "down"), "bottom": ("xstage1.bp", "up")}),
        ("xstage1.xrbp", {"lo": ("vb1", "down"), "hi": ("xstage1.bp", "up")}),
        ("xstage1.xqinp", {"b": ("xstage1.bp", "up"), "c": ("xstage1.cp", "up"), "e": ("xstage1.ep", "up")}),
        ("xstage1.xrep", {"lo": ("xstage1.tail", "down"), "hi": ("xstage1.ep", "up")}),
        ("xstage1.xqt1", {"c": ("xstage1.tail", "down"), "b": ("xstage1.vtb", "down"), "e": ("xstage1.et1", "up")}),
        ("xstage1.xrt1", {"lo": ("gnd", "down"), "hi": ("xstage1.et1", "up")}),
        ("xstage1.xqcp", {"e": ("xstage1.cp", "up"), "b": ("vcasc", "down"), "c": ("p1p", "up")}),
    ]


def bank_caps(transformer, facing="up"):
    primary, secondary = {"t1": ("p1", "s1"), "t2": ("p2", "s2")}[transformer]
    row = []
    for tank in (primary, secondary):
        row.append(("xbank.xcap_%s_switch_p#1" % tank,
                    {"top": (tank + "_switch_a", "down"), "bottom": (tank + "p", "up")}))
        row.append(("xbank.xcap_%s_switch_n#1" % tank,
                    {"top": (tank + "_switch_b", "down"), "bottom": (tank + "n", "up")}))
        if tank == "s1":
            row.append(("xbank.xcap_s1_trim_p", {"top": ("s1p", "up"), "bottom": ("gnd", "down")}))
            row.append(("xbank.xcap_level_p#1", {"top": ("level_a", "down"), "bottom": ("level_p", "up")}))
            row.append(("xbank.xcap_level_n#1", {"top": ("level_b", "down"), "bottom": ("level_n", "up")}))
            row.append(("xbank.xlevel_p", {"lo": ("s1p", "down"), "hi": ("level_p", "up")}))
        else:
            row.append(("xbank.xcap_%s_fixed_1" % tank, {"top": (tank + "p", "up"), "bottom": (tank + "n", "down")}))
    for side, other in (("p", "n"), ("n", "p")):
        cross = "xbank.xcap_%s_cross_%s" % (transformer, side)
        net = "%s_cross_%s" % (transformer, side)
        row.append((cross + "_fixed#1", {"top": (primary + side, "up"), "bottom": (secondary + other, "down")}))
        row.append((cross + "_switch_1#1", {"top": (net + "_a", "down"), "bottom": (primary + side, "up")}))
        row.append((cross + "_switch_2#1", {"top": (net + "_b", "down"), "bottom": (secondary + other, "up")}))
    if facing == "down":
        row = [(path, {terminal: (net, "down" if side == "up" else "up") for terminal, (net, side) in pins.items()})
               for path, pins in row]
    return row


def stage2_row():
    return [
        ("xstage2.xqcp", {"e": ("xstage2.cp", "up"), "b": ("vcasc", "up"), "c": ("p2p", "down")}),
        ("xstage2.xrt1", {"lo": ("xstage2.et1", "down"), "hi": ("gnd", "up")}),
        ("xstage2.xqt1", {"c": ("xstage2.ep", "down"), "b": ("xstage2.vtb", "up"), "e": ("xstage2.et1", "down")}),
        ("xstage2.xcdlp", {"top": ("xstage2.deg_rp", "up"), "bottom": ("xstage2.deg_a", "down")}),
        ("xstage2.xrdlp", {"lo": ("xstage2.ep", "down"), "hi": ("xstage2.deg_rp", "up")}),
        ("xstage2.xqinp", {"b": ("s1p", "down"), "c": ("xstage2.cp", "up"), "e": ("xstage2.ep", "down")}),
    ]


def switch_group(switch, gate, node_a, node_b, bias):
    return [
        (switch, {"s": (node_a, "up"), "d": (node_b, "down"), "g": (gate, "down")}),
        (bias[0], {"hi": (node_a, "up"), "lo": (bias[2], "down")}),
        (bias[1], {"hi": (bias[2], "up"), "lo": (node_b, "down")}),
    ]


def axis_stage():
    row = [("xstage2.xrdeg", {"hi": ("xstage2.ep", "up"), "lo": ("xstage2.en", "down")})]
    return row + switch_group("xstage2.xsdl", "enable_l", "xstage2.deg_a", "xstage2.deg_b",
                              ("xstage2.xrbias_a", "xstage2.xrbias_b", "enable_h"))


def axis_bank(transformer):
    row = []
    tanks = ("p1", "s1", "level") if transformer == "t1" else ("p2", "s2")
    for tank in tanks:
        bank = "xbank.x%%s_%s" % tank
        gate, bias = ("enable_h", "enable_l") if tank == "level" else ("enable_l", "enable_h")
        node = tank if tank == "level" else tank + "_switch"
        row += switch_group(bank % "switch", gate, node + "_a", node + "_b", (bank % "bias" + "_a", bank % "bias" + "_b", bias))
        if tank in ("p2", "s2"):
            row.append((bank % "damp", {"hi": (tank + "p", "up"), "lo": (tank + "n", "down")}))
    for side in ("p", "n"):
        bank = "xbank.x%%s_%s_cross_%s" % (transformer, side)
        net = "%s_cross_%s" % (transformer, side)
        row += switch_group(bank % "switch", net + "_gate", net + "_a", net + "_b",
                            (bank % "bias" + "_a", bank % "bias" + "_b", "enable_h"))
        row.append((bank % "gate", {"lo": (net + "_gate", "down"), "hi": ("enable_l", "up")}))
    return row


def top_row():
    row = []
    for stage in ("xstage1", "xstage2"):
        row += [
            (stage + ".xccas", {"top": ("vcasc", "down"), "bottom": ("gnd", "up")}),
            (stage + ".xctb", {"top": (stage + ".vtb", "down"), "bottom": ("gnd", "up")}),
            (stage + ".xrtb", {"lo": (stage + ".vtb", "down"), "hi": ("vtail", "up")}),
        ]
    return row


def driver_row():
    row = []
    for name, gate, out in (("in", "bsel", "bsel_n"), ("mid", "bsel_n", "bsel_p"),
                            ("h", "bsel_p", "enable_h"), ("l", "enable_h", "enable_l")):
        row.append(("xbank.xdriver_%s_n" % name, {"g": (gate, "down"), "s": ("gnd", "up"), "d": (out, "up")}))
        row.append(("xbank.xdriver_%s_p" % name, {"g": (gate, "down"), "s": ("vddl", "up"), "d": (out, "up"),
                                                    "bulk": ("vddl", "down")}))
    return row


PAIRS = [("p1p", "p1n"), ("s1p", "s1n"), ("p2p", "p2n"), ("s2p", "s2n"), ("inp", "inn"),
         ("level_p", "level_n"), ("level_a", "level_b"), ("_switch_a", "_switch_b"),
         ("_cross_p", "_cross_n"), (".bp", ".bn"), (".cp", ".cn"), (".ep", ".en"), (".et1", ".et2"),
         ("deg_rp", "deg_rn"), ("deg_a", "deg_b"), ("xrbp", "xrbn"), ("xrep", "xren"),
         ("xqcp", "xqcn"), ("xqt1", "xqt2"), ("xrt1", "xrt2"), ("xrdlp", "xrdln"),
         ("xcdlp", "xcdln"), ("_switch_p#1", "_switch_n#2"), ("_switch_n#1", "_switch_p#2"), ("_fixed_1", "_fixed_2"), ("trim_p", "trim_n"),
         ("#1", "#2")]


def mirror(name):
    partner = dict(PAIRS + [(second, first) for first, second in PAIRS])
    pattern = "|".join(re.escape(token) for token in sorted(partner, key=len, reverse=True))
    return re.sub(pattern, lambda match: partner[match.group(0)], name)


def mirrored(row):
    return [(mirror(path), {terminal: (mirror(net), "down" if side == "up" else "up")
                            for terminal, (net, side) in pins.items()}) for path, pins in row]


TAP = ("ptap", {"sub": ("gnd", "down")})
TAP_EVERY = 5


def tapped(row, tap, every=TAP_EVERY):
    entries = [tap]
    for index, entry in enumerate(row):
        entries.append(entry)
        if index % every == every - 1:
            entries.append(tap)
    return entries + [tap]



UP_TAP = ("ptap", {"sub": ("gnd", "up")})
COLUMN = {"t1": (("column", "t1"), {}), "t2": (("column", "t2"), {})}


def rows_above(flip, tap):
    turn = mirrored if flip else list
    t1_caps = turn(bank_caps("t1"))
    return {
        2: tapped(turn(stage2_row()), tap, 2) + [COLUMN["t2"]] + tapped(turn(bank_caps("t2", "down")), tap),
        1: tapped(turn(stage1_row()), tap) + [COLUMN["t1"]] + tapped(t1_caps[:9], tap)
           + [COLUMN["t2"]] + tapped(t1_caps[9:], tap),
    }


ROWS = {
    3: tapped(top_row(), TAP),
    0: tapped(axis_stage(), TAP) + [COLUMN["t1"]] + tapped(axis_bank("t1"), TAP)
       + [COLUMN["t2"]] + tapped(axis_bank("t2"), TAP),
    -3: tapped(driver_row(), UP_TAP, 2),
}
ROWS.update(rows_above(False, TAP))
ROWS.update({-row: entries for row, entries in rows_above(True, UP_TAP).items()})
FLIPPED = {-1, -2}

PORTS = {"inp": "left", "inn": "left", "p1p": "right", "p1n": "right", "s1p": "right", "s1n": "right",
         "p2p": "right", "p2n": "right", "s2p": "right", "s2n": "right", "vb1": "top", "vcasc": "top",
         "vtail": "top", "bsel": "bottom", "vddl": "bottom", "gnd": "bottom"}
ORDER = ["p2p", "s2p", "p1p", "s1p", "p2n", "s2n", "p1n", "s1n"]
GROUPS = {"t1": ("p1", "s1", "level", "t1_"), "t2": ("p2", "s2", "t2_")}


def group_of(net):
    for group, keys in GROUPS.items():
        if "stage" not in net and any(net.startswith(key) for key in keys):
            return group
    return "left"

# PLACEMENT
def keep_box(cell, extra, pins):
    keep = cell.dbbox()
    for item in extra:
        keep += db.DBox(*item[1:])
    for layer, x, y in pins.values():
        keep += db.DBox(x - 0.82, y - 0.82, x + 0.82, y + 0.82) if layer == "tm1" else db.DPoint(x, y)
    return keep


def channel_of(row, side):
    return row + 0.5 if side == "up" else row - 0.5


channels_of = {}
for row, entries in ROWS.items():
    for path, nets in entries:
        for net, side in nets.values():
            channels_of.setdefault(net, set()).add(channel_of(row, side))
trunk_nets = sorted(net for net in channels_of
                    if len(channels_of[net]) > 1 or PORTS.get(net) in ("top", "bottom"))
zone_nets = {}
for net in trunk_nets:
    zone_nets.setdefault(group_of(net), []).append(net)


def zone_width(zone):
    return sum(ZONE_PITCH + WIDTH.get(net, WIRE) for net in zone_nets.get(zone, [])) + ZONE_PITCH


# Columns for the bank trunks are left empty in every row that has them, at
# the furthest position any of those rows reaches.
column_x = {}
for attempt in range(5):
    reached = {}
    placements = {}
    heights = {}
    for row, entries in ROWS.items():
        cursor = 0.0
        heights[row] = 0.0
        placed = []
        for path, nets in entries:
            if isinstance(path, tuple):
                reached[path[1]] = max(reached.get(path[1], 0.0), cursor)
                if path[1] in column_x:
                    cursor = max(cursor, column_x[path[1]]) + zone_width(path[1])
                continue
            top_side = nets.get("top", (None, "up"))[1]
            if row in FLIPPED:
                top_side = "down" if top_side == "up" else "up"
            cell, extra, pins = device_shapes(path, top_side)
            keep = keep_box(cell, extra, pins)
            placed.append((path, nets, cell, extra, pins, keep, snap(cursor - keep.left)))
            cursor += keep.width() + GAP
            heights[row] = max(heights[row], keep.height())
        placements[row] = placed
    settled = {name: snap(x) for name, x in reached.items()}
    if settled == column_x:
        break
    column_x = settled

leftmost = -zone_width("left")
rightmost = max(shift + keep.right for placed in placements.values() for *_, keep, shift in placed)
trunk_x = {}
for zone, nets in zone_nets.items():
    x = leftmost + ZONE_PITCH if zone == "left" else column_x[zone] + ZONE_PITCH
    for net in nets:
        trunk_x[net] = snap(x + WIDTH.get(net, WIRE) / 2)
        x += ZONE_PITCH + WIDTH.get(net, WIRE)

# TRACKS
# Nets whose spans do not overlap share a track position in a channel.
spans = {}
for row, placed in placements.items():
    for path, nets, cell, extra, pins, keep, shift in placed:
        for terminal, (net, side) in nets.items():
            key = (channel_of(row, side), net)
            x = shift + pins[terminal][1]
            spans[key] = (min(spans.get(key, (x, x))[0], x), max(spans.get(key, (x, x))[1], x))
for key in spans:
    if key[1] in trunk_x:
        x = trunk_x[key[1]]
        spans[key] = (min(spans[key][0], x), max(spans[key][1], x))
port_channel = {}
for net, edge in PORTS.items():
    if edge in ("left", "right"):
        half = [channel for channel in channels_of[net] if (channel > 0) == net.endswith("p")]
        port_channel[net] = max(half, key=abs)
        low, high = spans[port_channel[net], net]
        spans[port_channel[net], net] = (leftmost - 10, high) if edge == "left" else (low, rightmost + 10)


def rank(net):
    base = net if net in ORDER else mirror(net)
    return (ORDER.index(base) if base in ORDER else len(ORDER), base)


def pitch(net):
    return WIDTH.get(net, TRACK) + (RF_SPACE if rank(net)[0] < len(ORDER) else TRACK_SPACE)


slots = {}       # channel -> list of [pitch, [(low, high)]]
slot_of = {}
for (channel, net) in sorted(spans, key=lambda key: (key[0], rank(key[1]))):
    low, high = spans[channel, net]
    low, high = low - 1.0, high + 1.0
    lanes = slots.setdefault(channel, [])
    for index, lane in enumerate(lanes):
        if all(high < start or low > end for start, end in lane[1]):
            lane[1].append((low, high))
            lane[0] = max(lane[0], pitch(net))
            break
    else:
        index = len(lanes)
        lanes.append([pitch(net), [(low, high)]])
    slot_of[channel, net] = index

span = {channel: sum(lane[0] for lane in lanes) + 2 * EDGE for channel, lanes in slots.items()}
for channel in list(span):
    if -channel in span:
        span[channel] = max(span[channel], span[-channel])

# Rows and channels are stacked outwards from the axis, so both halves mirror.
row_span = {0: (-heights[0] / 2, heights[0] / 2)}
for row in (1, 2, 3):
    for sign in (1, -1):
        inner = row_span[sign * (row - 1)]
        edge = inner[1] if sign > 0 else -inner[0]
        start = edge + span[sign * (row - 0.5)]
        height = max(heights[row], heights[-row]) if row < 3 else heights[sign * row]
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

# DRAWING
for row, placed in placements.items():
    for path, nets, cell, extra, pins, keep, shift in placed:
        flip = row in FLIPPED
        if row == 0:
            lift = -(keep.top + keep.bottom) / 2
        elif flip:
            lift = -(row_span[row][1] + keep.bottom)
        else:
            lift = row_span[row][0] - keep.bottom
        lift = snap(lift)
        if flip:
            move = db.DCplxTrans(db.DTrans(db.DTrans.M0, shift, -lift))
        else:
            move = db.DCplxTrans(1, 0, False, shift, lift)
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        for item in extra:
            shape = move * db.DBox(*item[1:])
            box(item[0], shape.left, shape.bottom, shape.right, shape.top)
        for terminal, (net, side) in nets.items():
            layer, x, y = pins[terminal]
            point = move * db.DPoint(x, y)
            stub = "m4" if row == 0 or (row > 0) == (side == "up") else "m2"
            if layer != stub:
                via_stack(net, point.x, point.y, layer, stub)
            level = track_y[channel_of(row, side), net]
            wire(stub, net, [(point.x, point.y), (point.x, level)])
            via_stack(net, point.x, level, stub, "m3")

for net, x in trunk_x.items():
    levels = [track_y[channel, net] for channel in channels_of[net]]
    wire("m4", net, [(x, min(levels)), (x, max(levels))], WIDTH.get(net, WIRE))
    for channel in channels_of[net]:
        via_stack(net, x, track_y[channel, net], "m4", "m3")

for (channel, net), (low, high) in spans.items():
    if PORTS.get(net) in ("left", "right") and port_channel[net] == channel:
        continue
    wire("m3", net, [(low, track_y[channel, net]), (high, track_y[channel, net])], WIDTH.get(net, TRACK))

# PORTS
frame = top.dbbox().enlarged(1.0, 1.0)
for net, edge in PORTS.items():
    if edge in ("left", "right"):
        level = track_y[port_channel[net], net]
        low, high = spans[port_channel[net], net]
        end = frame.right if edge == "right" else frame.left
        start = low if edge == "right" else high
        wire("m3", net, [(start, level), (end - math.copysign(TRACK / 2, end - start), level)], TRACK)
        top.shapes(layout.layer(*LABEL["m3"])).insert(db.DText(net, end - math.copysign(0.3, end - start), level))
    else:
        x = trunk_x[net]
        levels = [track_y[channel, net] for channel in channels_of[net]]
        end = frame.top if edge == "top" else frame.bottom
        width = WIDTH.get(net, WIRE)
        start = max(levels) if edge == "top" else min(levels)
        wire("m4", net, [(x, start), (x, end - math.copysign(width / 2, end - start))], width)
        top.shapes(layout.layer(*LABEL["m4"])).insert(db.DText(net, x, end - math.copysign(0.3, end - start)))

# SHORT CHECK
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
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
