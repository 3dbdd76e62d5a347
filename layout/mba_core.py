import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from mikrobandamp.spice import parse_spice_value, read_subcircuits, statements  # noqa: E402

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mba_core.gds"
CELLS = ["cells/mba_core.sp", "cells/mba_stage1.sp", "cells/mba_stage2.sp", "cells/mba_bank.sp"]
TERMINALS = {"npn13g2": "cbe", "cap_cmim": ["plus", "minus"], "rppd": "12", "sg13_lv_nmos": "dgs",
             "sg13_lv_pmos": "dgsw"}

# NETLIST
# Sizes come from the cell files, so a new value there needs no edit here.
sizes = read_subcircuits(CELLS)
ports, nodes = {}, {}
for path in CELLS:
    name = None
    for statement in statements(path):
        words = [word for word in statement.lower().split() if "=" not in word]
        if words[0] == ".subckt":
            name = words[1]
            ports[name] = words[2:]
        elif words[0].startswith("x"):
            nodes[name, words[0]] = words[1:-1]

devices = {}
for block, cell, _ in sizes["mba_core"]:
    outer = dict(zip(ports[cell], nodes["mba_core", block]))
    for instance, kit_cell, params in sizes[cell]:
        nets = [outer.get(node, block + "." + node) for node in nodes[cell, instance]]
        values = {key: parse_spice_value(value) * (1e6 if key in "wl" else 1) for key, value in params.items()
                  if key in ("w", "l", "ng", "nx")}
        devices[block + "." + instance] = (kit_cell, values, dict(zip(TERMINALS[kit_cell], nets)))
        if kit_cell == "sg13_lv_pmos":
            devices[block + "." + instance][2]["v"] = nets[3]

# LAYERS AND RULES
LAYER = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "poly": (5, 0), "cont": (6, 0), "activ": (1, 0), "nwell": (31, 0), "v1": (19, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
WIDTH = {"m5": 0.4, "tm1": 1.64}
TANK = {"p1p", "p1n", "s1p", "s1n", "p2p", "p2n", "s2p", "s2n"}
GAP = 0.8          # a channel's margin to the rows on either side

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mba_core")
drawn = {}         # net -> layer -> Region, for the short check
cuts = [[] for _ in VIAS]


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, net=None):
    rect = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER.get(layer, layer))).insert(rect)
    if net:
        drawn.setdefault(net, {}).setdefault(layer, db.Region()).insert(rect.to_itype(layout.dbu))


def wire(layer, net, x1, y1, x2, y2, width=None):
    half = (width or WIDTH.get(layer, 0.4)) / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def stack(net, x, y, lower, upper):
    low, high = sorted((METALS.index(lower), METALS.index(upper)))
    for index in range(low, high + 1):
        half = {"tm1": 0.82, "m5": 0.31 if high == 5 else 0.2}.get(METALS[index], 0.2)
        box(METALS[index], x - half, y - half, x + half, y + half, net)
        # Two stacks of one net may meet at a spine. The second cut is left out, because an overlap is off-size.
        if index < high and not any(abs(x - other[0]) < 0.6 and abs(y - other[1]) < 0.6 and other[2] == net
                                    for other in cuts[index]):
            cut = 0.21 if index == 4 else 0.095
            box(VIAS[index], x - cut, y - cut, x + cut, y + cut)
            cuts[index].append((x, y, net))


# DEVICES
# Pins and the extra shapes that make each PCell routable, in the PCell's own frame.
# A pin is (layer, x, y, side), where side is +1 above the device, -1 below and 0 inside.
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def mim_side(width, length):
    return snap((width * length) ** 0.5)


def shapes_of(name):
    kind, size, _ = devices.get(name.split("#")[0], ("ptap1", {}, {}))
    extra = []
    if kind == "npn13g2":
        span = 1.85 * (int(size["nx"]) - 1)
        cell = pcell("npn13G2", Nx=int(size["nx"]))
        extra = [("m1", span + 0.9, 1.02, span + 1.75, 1.46), ("m1", -1.8, -1.26, -0.95, -1.02)]
        pins = {"c": ("m1", span + 1.5, 1.24, 1), "b": ("m1", -1.55, -1.14, -1), "e": ("m2", span / 2, 0.0, 0)}
    elif kind == "cap_cmim":
        width = length = snap(size["w"]) if size["w"] == size["l"] else mim_side(size["w"], size["l"])
        if name.split(".")[-1].startswith("xcap_t") and "fixed" in name:
            width = length = mim_side(size["w"] / 2 ** 0.5, size["l"] / 2 ** 0.5)
        cell = pcell("cmim", w="%gu" % width, l="%gu" % length)
        middle = snap(width / 2)
        extra = [("tm1", middle - 0.82, length / 2, middle + 0.82, length + 2.37),
                 ("m5", middle - 0.3, -1.5, middle + 0.3, 0.0)]
        if width < 2.4:
            # The PCell draws a 1.26 um TopMetal1 square under TM1.a, so a 1.65 um square is drawn over it.
            extra.append(("tm1", middle - 0.825, snap(length / 2) - 0.825, middle + 0.825, snap(length / 2) + 0.825))
        pins = {"plus": ("tm1", middle, length + 1.55, 1), "minus": ("m5", middle, -1.1, -1)}
    elif kind == "rppd":
        # Lengths off the 5 nm grid make the PCell draw 1 nm shapes.
        width, length = size["w"], snap(size["l"])
        cell = pcell("rppd", w="%gu" % width, l="%gu" % length, b="0")
        pins = {"1": ("m1", snap(width / 2), -0.28, -1), "2": ("m1", snap(width / 2), length + 0.28, 1)}
    elif kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(size["ng"])
        cell = pcell(kind[8:], w="%gu" % size["w"], l="%gu" % size["l"], ng="%d" % fingers)
        active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
        finger, middle = active.top, snap(active.top / 2)
        strips = [0.15 + 0.51 * index for index in range(fingers + 1)]
        # The PCell leaves fingers unjoined: a poly bar joins the gates, Metal1 the sources and Metal2 the drains.
        extra = [("poly", -0.6, -0.56, strips[-1] - 0.17, -0.18), ("cont", -0.46, -0.45, -0.3, -0.29),
                 ("m1", -0.58, -1.15, -0.18, -0.27), ("m1", -1.0, -1.15, -0.18, -0.75),
                 ("m1", strips[0] - 0.2, finger + 0.35, strips[-1 if fingers % 2 == 0 else -2] + 0.2, finger + 0.75),
                 ("m2", strips[1] - 0.2, middle - 0.2, active.right + 0.7, middle + 0.2)]
        for strip in strips[0::2]:
            extra.append(("m1", strip - 0.08, finger - 0.05, strip + 0.08, finger + 0.75))
        for strip in strips[1::2]:
            extra += [("m1", strip - 0.145, middle - 0.2, strip + 0.145, middle + 0.2),
                      ("v1", strip - 0.095, middle - 0.095, strip + 0.095, middle + 0.095)]
        pins = {"g": ("m1", -0.8, -0.95, -1), "s": ("m1", strips[0], finger + 0.55, 1),
                "d": ("m2", snap(active.right + 0.5), middle, 0)}
        if kind == "sg13_lv_pmos":
            # A drawn well tie: the ntap1 PCell's own nBuLay leaves a notch against the derived one (NBL.b).
            tie = snap(active.right + 1.3)
            extra += [("nwell", -0.31, -0.31, tie + 0.5, finger + 0.31), ("activ", tie - 0.2, 0.25, tie + 0.2, 0.95),
                      ("cont", tie - 0.08, 0.32, tie + 0.08, 0.48), ("cont", tie - 0.08, 0.72, tie + 0.08, 0.88),
                      ("m1", tie - 0.2, 0.25, tie + 0.2, 1.15)]
            # A second tie at the far end keeps every P+ finger within 20 um of one (LU.a).
            extra += [("nwell", -2.1, -0.31, 0.0, finger + 0.31), ("activ", -1.8, 0.25, -1.4, 0.95),
                      ("cont", -1.68, 0.32, -1.52, 0.48), ("cont", -1.68, 0.72, -1.52, 0.88),
                      ("m1", -1.8, 0.25, -1.4, 1.15)]
            pins["w"], pins["v"] = ("m1", tie, 0.95, 1), ("m1", -1.6, 0.95, 1)
    else:
        cell = pcell("ptap1")
        pins = {"tap": ("m1", 0.39, 0.39, 1)}
    keep = cell.dbbox()
    for layer, *corners in extra:
        keep += db.DBox(*corners)
    return cell, extra, pins, keep

# MIRROR
PAIRS = [("p1p", "p1n"), ("s1p", "s1n"), ("p2p", "p2n"), ("s2p", "s2n"), ("inp", "inn"), ("_cross_p", "_cross_n"),
         ("_switch_a", "_switch_b"), ("_switch_p", "_switch_n"), ("level_a", "level_b"), ("level_p", "level_n"),
         ("deg_a", "deg_b"), ("dlp", "dln"), ("deg_rp", "deg_rn"), ("snubber_p", "snubber_n"), (".bp", ".bn"),
         (".cp", ".cn"), (".ep", ".en"), ("et1", "et2"), ("xqt1", "xqt2"), ("xrt1", "xrt2"), ("xrbp", "xrbn"),
         ("xrep", "xren"), ("xqinp", "xqinn"), ("xqcp", "xqcn"), ("trim_p", "trim_n"), ("xrbias_a", "xrbias_b"),
         ("_p1_a", "_p1_b"), ("_s1_a", "_s1_b"), ("_p2_a", "_p2_b"), ("_s2_a", "_s2_b"), ("fixed_1", "fixed_2"),
         ("dummy_p", "dummy_n"), ("xcneutp", "xcneutn"), ("dummy_in_p", "dummy_in_n"), ("dummy_cas_p", "dummy_cas_n")]
PARTNER = dict(PAIRS + [(second, first) for first, second in PAIRS])
TOKENS = re.compile("|".join(re.escape(token) for token in sorted(PARTNER, key=len, reverse=True)))


def mirror(name):
    return TOKENS.sub(lambda match: PARTNER[match.group(0)], name)


def nets_of(name):
    if name.startswith("tap"):
        return {} if "unwired" in name else {"tap": "gnd"}
    return devices[name.split("#")[0]][2]


# FLOORPLAN
# Channels and rows alternate from the top edge down. A row entry is (instance, x, orientation, options) for the
# left half and the axis. An entry left of the axis is drawn again mirrored, with p and n exchanged. Option "+"
# or "-" puts that copy one row lower or higher and upside down, which keeps each cross switch between its two
# MIMs. Option "u" takes a pin from inside the device (emitter, drain) to the channel above. A channel lists its
# tracks for the left half and the axis as "net", "net:layer", or "net!" for one track across both halves.
# The tank nets run on vertical Metal5 spines next to the axis (TRUNKS), p1 and p2 inside s1 and s2, and the
# spines run on to the ports, so both ends of each winding leave the core 7.2 um (p) or 14.6 um (s) apart.
# The unwired taps tie the substrate beside the bank switches, so no ground track enters the switch rows.
T1_BANK = [
    ["xbank.s1_switch_a", "gnd"],
    [("xbank.xswitch_s1", 0, "M90", "u"), ("xbank.xcap_s1_switch_p", -12.0, "R0"), ("xbank.xbias_s1_a", -16.6, "M0"),
     ("xbank.xcap_s1_trim_p", -19.2, "M0"), ("tap unwired 1", (0, 3.5), "R0")],
    ["s1p", "xbank.t1_cross_n_b", "xbank.t1_cross_p_a", "enable_l", "gnd"],
    [("xbank.xswitch_t1_cross_n", 0, "R0", "u"), ("xbank.xcap_t1_cross_n_switch_2", -12.0, "R0", "+"),
     ("xbank.xbias_t1_cross_n_b", -16.6, "M0", "+"), ("xbank.xgate_t1_cross_n", -18.0, "R0", "+"),
     ("tap unwired 2", (3.9, 0), "R0")],
    ["p1n!", "s1p", "p1p!", "xbank.t1_cross_n_gate", "gnd"],
    [("xbank.xswitch_t1_cross_p", 0, "R180"), ("xbank.xcap_t1_cross_p_switch_1", -12.0, "M0", "-"),
     ("xbank.xbias_t1_cross_p_a", -16.6, "R0", "-"), ("tap unwired 3", (-3.9, 0), "R0")],
    ["xbank.t1_cross_p_a", "xbank.t1_cross_n_b", "enable_l", "enable_h", "p1p"],
    [("xbank.xswitch_p1", 0, "R180"), ("xbank.xcap_p1_switch_p", -12.0, "M0"), ("xbank.xbias_p1_a", -16.6, "R0"),
     ("tap unwired 4", (0, 3.5), "R0")],
    ["xbank.p1_switch_a"],
]


def t2(name):
    return re.sub(r"(^|[._])([pst])1(?=[_pn]|$)", r"\g<1>\g<2>2", name)


T2_BANK = []
for part in reversed(T1_BANK[1:-1]):
    if isinstance(part[0], str):
        T2_BANK.append([t2(track) for track in reversed(part)])
    else:
        # Flipped upside down, so the row shifts and the inner pins turn round as well.
        options = ["".join(rest).translate(str.maketrans("+-u", "-+ ")).strip() + ("" if "u" in "".join(rest) else "u")
                   for name, x, orient, *rest in part]
        T2_BANK.append([(t2(name), x, "V" + orient, option) for (name, x, orient, *rest), option in zip(part, options)
                        if t2(name) in devices or name.startswith("tap")])

STACK = 4.2        # pitch of the T1 fixed capacitors on the axis, which keeps their TopMetal1 plates 1.64 um apart
FLOOR = T1_BANK[:-1] + [
    T1_BANK[-1] + ["xbank.level_a", "s1p"],
    [("xbank.xswitch_level", 0, "M90", "u"), ("xbank.xcap_level_p", -12.0, "R0"), ("xbank.xlevel_p", -17.2, "M0"),
     ("xbank.xbias_level_a", -19.6, "M0"), ("tap unwired 5", (0, 3.5), "R0")],
    ["s1p", "xbank.level_p", "enable_h", "enable_l", "gnd"],
    [("xstage2.xqinp_%d" % unit, -11.1 - 6.7 * (unit - 1), "M0") for unit in range(1, 5)]
    + [("xstage2.xqdummy_in_p", -37.9, "M0")]
    + [(name, (0, 5.9 - STACK * index), orient) for index, (name, orient) in enumerate(
        [("xbank.xcap_t1_cross_n_fixed#1", "R270"), ("xbank.xcap_t1_cross_p_fixed#1", "R90"),
         ("xbank.xcap_t1_cross_p_fixed#2", "R90"), ("xbank.xcap_t1_cross_n_fixed#2", "R270")])],
    ["xstage2.cp", "xstage2.ep", "gnd", "p1p"],
    [("xstage1.xqinp_%d" % unit, -11.1 - 6.7 * (unit - 1), "R0") for unit in range(1, 5)]
    + [("xstage1.xqdummy_p", -37.9, "M90"), ("tap1", -42.0, "R0"), ("xstage1.xcneutp", -3.6, "R0")],
    ["xstage1.bp!"] + ["xstage1.ep_%d" % unit for unit in range(1, 5)] + ["xstage1.bn!", "gnd"],
    [("xstage1.xrep_%d" % unit, -11.1 - 6.7 * (unit - 1), "M0") for unit in range(1, 5)] + [("tap2", -6.0, "M0")],
    ["xstage1.tail!", "xstage1.bp", "xstage1.vtb!", "gnd"],
    [("xstage1.xrbp", -38.5, "M0"), ("xstage1.xqt1", -19.8, "M0"), ("xstage1.xrt1", -32.0, "R0"),
     ("xstage1.xcinp", -47.0, "M0")],
    ["xstage1.tail!", "xstage1.et1", "inp", "vb1!", "gnd"],
    [("xstage1.xrsnubber_p", -6.0, "M0"), ("xstage1.xcsnubber_p", -21.0, "M0")],
    ["xstage1.snubber_p", "xstage2.ep!", "xstage2.en!", "gnd"],
    [("xstage2.xqt1", -20.0, "R0"), ("xstage2.xrt1", -44.0, "R0"), ("xstage2.xrdeg", (0, 1.0), "R270"),
     ("xstage2.xrdlp", -5.5, "M0")],
    ["xstage2.vtb!", "xstage2.et1", "xstage2.deg_rp", "gnd", "enable_l", "enable_h"],
    [("xstage2.xcdlp", -12.5, "R0"), ("xstage2.xsdl", 0, "R180"), ("xstage2.xrbias_a", -22.0, "R0")],
    ["xstage2.deg_a", "vcasc", "xstage1.vtb", "xstage2.vtb"],
    [("xstage1.xccas", -9.0, "R0"), ("xstage1.xctb", 9.0, "R0"), ("xstage1.xrtb", 17.0, "R0"),
     ("xstage2.xccas", -25.0, "R0"), ("xstage2.xctb", 25.0, "R0"), ("xstage2.xrtb", 40.0, "R0")],
    ["vtail!", "gnd!", "vddl!"],
    [("xbank.xdriver_in_n", -31.0, "R0"), ("xbank.xdriver_in_p", -26.5, "R0"), ("xbank.xdriver_mid_n", -20.5, "R0"),
     ("xbank.xdriver_mid_p", -12.0, "R0"), ("xbank.xdriver_h_n", 13.5, "R0"), ("xbank.xdriver_h_p", 30.5, "R0"),
     ("xbank.xdriver_l_n", 46.5, "R0"), ("xbank.xdriver_l_p", 59.5, "R0")],
    ["bsel", "xbank.bsel_n", "xbank.bsel_p", "enable_h!", "enable_l!", "vcasc!", "xstage2.cp", "gnd"],
    [("xstage2.xqcp_%d" % unit, -11.1 - 6.7 * (unit - 1), "M0", "u") for unit in range(1, 5)]
    + [("xstage2.xqdummy_cas_p", -37.9, "M0", "u")]
    + [(name, (0, -2 + 3.6 * index), orient) for index, (name, orient) in enumerate(
        [("xbank.xcap_p2_fixed_1", "R90"), ("xbank.xcap_t2_cross_p_fixed#1", "R90"),
         ("xbank.xcap_t2_cross_n_fixed#1", "R270"), ("xbank.xcap_t2_cross_n_fixed#2", "R270"),
         ("xbank.xcap_t2_cross_p_fixed#2", "R90"), ("xbank.xcap_p2_fixed_2", "R270")])],
    ["p2p", "xbank.p2_switch_a", "gnd"],
] + T2_BANK + [
    ["xbank.s2_switch_a"],
    [("xbank.xdamp_p2", (0, 5.4), "R270"), ("xbank.xdamp_s2", (0, 1.8), "R270"),
     ("xbank.xcap_s2_fixed_1", (0, -1.8), "R90"), ("xbank.xcap_s2_fixed_2", (0, -5.4), "R270")],
    [],
]

TRUNKS = {"p1p": [-3.6], "s1p": [-7.3], "p2p": [-3.6], "s2p": [-7.3], "xstage2.cp": [-35.5],
          "xstage2.ep": [-39.2, -1.6], "xstage1.tail": [-14.8], "xstage1.bp": [-33.6],
          "xstage1.vtb": [-37.5], "xstage2.vtb": [-38.3], "gnd": [-70.0], "enable_h": [-71.2], "enable_l": [-72.0],
          "vcasc": [-72.8], "vb1": [-73.6], "vtail": [-74.4], "vddl": [-75.2]}
PORTS = {"p1p": "top", "s1p": "top", "p2p": "bottom", "s2p": "bottom", "inp": "left", "gnd": "bottom",
         "vcasc": "top", "vb1": "top", "vtail": "top", "vddl": "bottom", "bsel": "left"}
LABEL = {"m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
PITCH = {"m3": 0.8, "m4": 0.8, "m5": 1.0, "tm1": 3.3}
WIDE = {"gnd": 0.8, "vddl": 0.8}
# The four emitter nodes of a half are alike, so the match could not tell them apart by their devices alone.
NAMED = {"xstage1.%s_%d" % (node, unit) for node in ("ep", "en") for unit in range(1, 5)}


def orientation(text):
    mirrored = db.DTrans.M90 if text.startswith("H") else db.DTrans.R0
    flipped = db.DTrans.M0 if text.count("V") % 2 else db.DTrans.R0
    return db.DTrans(mirrored) * db.DTrans(flipped) * db.DTrans(getattr(db.DTrans, text.lstrip("HV")))


# PLACEMENT
rows, channels = FLOOR[1::2], FLOOR[0::2]
entries = []       # row, instance, x, dy, transformation, options
for index, row in enumerate(rows):
    for name, x, orient, *options in row:
        options = "".join(options)
        x, dy = x if isinstance(x, tuple) else (x, None)
        entries.append((index, name, x, dy, orient, options))
        partner = mirror(name) if not name.startswith("tap") else name + "'"
        if x < 0 and partner != name:
            shift = 1 if "+" in options else -1 if "-" in options else 0
            entries.append((index + shift, partner, -x, dy, ("HV" if shift else "H") + orient, options))

# Every device of the cells once in the table, and nothing else
listed = [name.split("#")[0] for index, name, *rest in entries if not name.startswith("tap")]
if set(listed) != set(devices):
    sys.exit("in the cells only: %s, in the table only: %s" % (sorted(set(devices) - set(listed)),
                                                                sorted(set(listed) - set(devices))))

shapes, heights = {}, [0.0] * len(rows)
for index, name, x, dy, orient, options in entries:
    shapes[name] = shapes_of(name)
    keep = orientation(orient) * shapes[name][3]
    extent = keep.height() if dy is None else 2 * (abs(dy) + keep.height() / 2)
    if dy is None or not any(entry[0] == index and entry[3] is None for entry in entries):
        heights[index] = max(heights[index], extent)

track_y, row_y, cursor = {}, [], 0.0
for index, tracks in enumerate(channels):
    cursor -= GAP
    for spec in tracks:
        net, layer = (spec.rstrip("!").split(":") + [None])[:2]
        layer = layer or ("m5" if net in TANK else "m3")
        pitch = PITCH[layer] + (0.4 if net in WIDE else 0.0)
        y = snap(cursor - pitch / 2)
        track_y[index, net] = (y, layer, spec.endswith("!"))
        if not spec.endswith("!") and mirror(net) != net:
            track_y[index, mirror(net)] = (y, layer, False)
        cursor -= pitch
    cursor -= GAP
    if index < len(rows):
        row_y.append(snap(cursor - heights[index] / 2))
        cursor -= heights[index]

pins = []          # net, layer, x, y, channel or None, direction
placed = []
for index, name, x, dy, orient, options in entries:
    cell, extra, own_pins, keep = shapes[name]
    turn = orientation(orient)
    centre = (turn * keep).center()
    move = db.DTrans(db.DVector(snap(x - centre.x), snap(row_y[index] + (dy or 0.0) - centre.y))) * turn
    top.insert(db.DCellInstArray(cell.cell_index(), move))
    placed.append((name, move * keep))
    for layer, *corners in extra:
        shape = move * db.DBox(*corners)
        box(layer, shape.left, shape.bottom, shape.right, shape.top)
    for terminal, net in nets_of(name).items():
        layer, px, py, side = own_pins[terminal]
        point = move * db.DPoint(px, py)
        direction = turn * db.DVector(0, side) if side else db.DVector(0, 1 if "u" in options else -1)
        channel = None if direction.x else index if direction.y > 0 else index + 1
        pins.append((net, layer, point.x, point.y, channel, direction.x))

# A size from the cells that outgrows its place in the table stops the build here.
problems = 0
for number, (name, area) in enumerate(placed):
    for other, second in placed[number + 1:]:
        if area.overlaps(second) and (area & second).area() > 1e-3:
            problems += 1
            print("overlap: %s %s" % (name, other))

# TRACKS
# A net that is its own mirror image (gnd, enable_l) gets a track a half, each to the trunk on its side, unless
# the channel marks it "!": that track runs across and joins the trunks of both halves.
spans, missing = {}, set()
for net, layer, x, y, channel, side in pins:
    if channel is None:
        continue
    if (channel, net) not in track_y:
        missing.add((channel, net))
        continue
    level, track = track_y[channel, net][:2]
    if net in TANK:
        stub = "tm1" if layer == track == "tm1" else "m5"
    else:
        stub = "m2" if level > y else "m4"
    stack(net, x, y, layer, stub)
    wire(stub, net, x, y, x, level, 0.3 if stub in ("m2", "m4") else None)
    stack(net, x, level, stub, track)
    half = 0 if track_y[channel, net][2] or mirror(net) != net or net not in TRUNKS else (1 if x > 0 else -1)
    spans.setdefault((channel, net, half), []).append(x)
if missing:
    sys.exit("no track for %s" % sorted(missing))

trunks = {}        # (net, x) -> levels
for net, xs in TRUNKS.items():
    for x in xs:
        trunks[net, x], trunks[mirror(net), -x] = [], []
for (channel, net, half), xs in spans.items():
    level, layer, across = track_y[channel, net]
    choices = [x for name, x in trunks if name == net]
    if choices and not across:
        choices = [min(choices, key=lambda x: min(abs(x - value) for value in xs))]
    for x in choices:
        xs.append(x)
        trunks[net, x].append(level)
        stack(net, x, level, layer, "m5" if net in TANK else "m4")
for net, layer, x, y, channel, side in pins:
    if channel is None:
        trunks[net, min((value for name, value in trunks if name == net), key=lambda value: abs(value - x))].append(y)

# SIDE PINS
# A pin that faces the axis or away from it runs straight to its spine, on Metal4 where it would cross another.
for net, layer, x, y, channel, side in pins:
    if channel is not None:
        continue
    target = min((value for name, value in trunks if name == net), key=lambda value: abs(value - x))
    crossing = False
    for (name, value), levels in trunks.items():
        edge = PORTS.get(name if value < 0 else mirror(name))
        low = -1e9 if edge == "bottom" else min(levels, default=0)
        high = 1e9 if edge == "top" else max(levels, default=0)
        crossing |= name != net and name in TANK and min(x, target) < value < max(x, target) and low <= y <= high
    stub = "m4" if layer == "m5" and crossing else layer
    stack(net, x, y, layer, stub)
    wire(stub, net, x, y, target, y, 0.4 if stub != "tm1" else None)
    stack(net, target, y, stub, "m5" if net in TANK else "m4")

# PORTS
# Top and bottom ports continue a trunk to the edge, left ones the lowest track of the net.
frame = top.dbbox()
for (net, x), levels in trunks.items():
    edge = PORTS.get(net) if x < 0 else PORTS.get(mirror(net)) if mirror(net) != net else None
    layer = "m5" if net in TANK else "m4"
    if edge in ("top", "bottom") and levels:
        levels.append(frame.top + 1.0 if edge == "top" else frame.bottom - 1.0)
        label = levels[-1] - 0.3 if edge == "top" else levels[-1] + 0.3
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, x, label))
    if levels:
        wire(layer, net, x, min(levels), x, max(levels), WIDE.get(net))

for (channel, net, half), xs in spans.items():
    level, layer = track_y[channel, net][:2]
    low, high = min(xs), max(xs)
    edge = PORTS.get(net) if low < 0 else PORTS.get(mirror(net))
    if edge == "left" and channel == max(key[0] for key in spans if key[1] == net):
        low, high = (frame.left - 1.0, high) if low < 0 else (low, frame.right + 1.0)
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, low + 0.3 if low < 0 else high - 0.3, level))
    if net in NAMED:
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net.replace(".", "/"), low, level))
    # A tank track passes under the spine of the other tank of its transformer on a short Metal4 bridge.
    cuts_at = [low]
    for (name, value), levels in trunks.items():
        if layer == "m5" and name != net and name in TANK and low < value < high and levels \
                and min(levels) <= level <= max(levels):
            cuts_at += [value - 0.8, value + 0.8]
            wire("m4", net, value - 0.8, level, value + 0.8, level)
            stack(net, value - 0.8, level, "m5", "m4")
            stack(net, value + 0.8, level, "m5", "m4")
    cuts_at.append(high)
    for start, end in zip(cuts_at[0::2], cuts_at[1::2]):
        wire(layer, net, start, level, end, level, WIDE.get(net))

# SHORT CHECK
for layer, space in SPACE.items():
    grown = {net: per_layer[layer].merged().sized(int(space / 2 / layout.dbu) - 1)
             for net, per_layer in drawn.items() if layer in per_layer}
    names = sorted(grown)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            clash = grown[net] & grown[other]
            if not clash.is_empty():
                problems += 1
                print("close: %s %s %s at %s" % (layer, net, other, clash.bbox().to_dtype(layout.dbu)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f x %.1f um, %d devices, %d clashes" % (OUT, top.dbbox().width(), top.dbbox().height(),
                                                          len(placed), problems))
sys.exit(1 if problems else 0)
