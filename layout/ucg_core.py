"""Draws ucg_core from the kit's PCells: python ucg_core.py OUT.gds [OUT.png]."""

import math
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
}

# rows, in um
DEVICE_TOP = 0.0
FINGER = 15.0
TAP_Y = -FINGER - 2.2
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.3
WIDE_PITCH = 2.0
CHANNEL_BOTTOM = 3.0
RISER = 0.3
GAP = 1.6
GATE_OFFSET = 2.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ucg_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


variants = {}


def pcell(name, params, x, y, mirror=False, draw=True):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    cell = variants[key]
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    if draw:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    boxes = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box():
            boxes.append(trans * (iterator.dtrans() * shape.dbox))
        iterator.next()
    return boxes


# netlist and pins
pins = {}


def pin(net, x, y, level):
    pins.setdefault(net, []).append((x, y, level))


# devices

def mos(kind, x, width, length, fingers, strips, gate, mirror=False, draw=True):
    """A device with its active's top edge on DEVICE_TOP; x is its left end as drawn, or its right end
    when mirrored. strips holds the net of each diffusion strip, counted from x."""
    finger = width / fingers
    cell, trans = pcell(kind, {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": fingers},
                        x, DEVICE_TOP - finger, mirror, draw)
    metal = sorted(shapes_of(cell, trans, "metal1"), key=lambda b: b.center().x)
    metal = [b for b in metal if b.height() > 0.2]
    gates = sorted(shapes_of(cell, trans, "poly"), key=lambda b: b.center().x)
    gates = [b for index, b in enumerate(gates)
             if index == 0 or abs(b.center().x - gates[index - 1].center().x) > 1e-6]
    assert len(metal) == fingers + 1 and len(gates) == fingers, (kind, len(metal), len(gates))
    side = -1 if mirror else 1
    end = metal[-1].right if not mirror else metal[0].left
    start = gates[0].left if not mirror else gates[-1].right
    # the gate's riser keeps clear of the strips' risers, since a gate edge swings the full supply
    contact = end + side * GATE_OFFSET
    if not draw:
        return abs(contact - x) + 0.5

    # source and drain onto metal2
    for strip, net in zip(metal if not mirror else metal[::-1], strips):
        cx = strip.center().x
        box("metal1", cx - 0.145, DEVICE_TOP - 0.55, cx + 0.145, DEVICE_TOP - 0.15)
        square("via1", cx, DEVICE_TOP - 0.35, 0.19)
        pin(net, cx, DEVICE_TOP - 0.35, 2)

    # gates joined by a poly bar above the active, contacted beyond the last strip
    bar_bottom, bar_top = DEVICE_TOP + 0.4, DEVICE_TOP + 0.8
    for g in gates:
        box("poly", g.left, g.top - 0.05, g.right, bar_top)
    box("poly", start, bar_bottom, contact + side * 0.25, bar_top)
    box("poly", contact - 0.2, bar_bottom, contact + 0.2, bar_top)
    square("cont", contact, (bar_bottom + bar_top) / 2, 0.16)
    square("metal1", contact, (bar_bottom + bar_top) / 2, 0.36)
    square("via1", contact, (bar_bottom + bar_top) / 2, 0.19)
    pin(gate, contact, (bar_bottom + bar_top) / 2, 2)
    return abs(contact - x) + 0.5


def tap(kind, x1, x2, net):
    """A tap strip under a group of devices, tied up to the net's track at its end x1."""
    left = min(x1, x2)
    pcell(kind, {"w": f"{abs(x2 - x1):.2f}u", "l": "1u"}, left, TAP_Y)
    end = x1 + (0.5 if x1 < x2 else -0.5)
    square("via1", end, TAP_Y + 0.5, 0.19)
    box("metal1", end - 0.2, TAP_Y + 0.3, end + 0.2, TAP_Y + 0.7)
    pin(net, end, TAP_Y + 0.5, 2)


# the schematic, device by device: (kind, width, length, fingers, drain, gate, source, bulk)
# ota_fc, with ports inp inn out ibias vdd vss
OTA = [
    ("pmos", "bias_tail_diode", 2.5, 2, 1, "bias_tail", "bias_tail", "vdd", "vdd"),
    ("pmos", "bias_low_source", 2.5, 2, 1, "bias_low", "bias_tail", "vdd", "vdd"),
    ("pmos", "bias_high_source", 2.5, 2, 1, "bias_high", "bias_tail", "vdd", "vdd"),
    ("pmos", "bias_pcascode_triode", 0.5, 1.5, 1, "bias_pcascode_stack", "bias_pcascode", "vdd", "vdd"),
    ("pmos", "bias_pcascode_diode", 1.75, 0.7, 1, "bias_pcascode", "bias_pcascode", "bias_pcascode_stack", "vdd"),
    ("pmos", "mirror_diode", 22, 0.4, 2, "mirror_source", "mirror", "vdd", "vdd"),
    ("pmos", "mirror_out", 22, 0.4, 2, "out_source", "mirror", "vdd", "vdd"),
    ("pmos", "cascode_p_mirror", 64.5, 0.7, 6, "mirror", "bias_pcascode", "mirror_source", "vdd"),
    ("pmos", "cascode_p_out", 64.5, 0.7, 6, "out", "bias_pcascode", "out_source", "vdd"),
    ("pmos", "tail", 200, 2, 20, "tail", "bias_tail", "vdd", "vdd"),
    ("pmos", "input_minus", 600, 0.4, 20, "drain_minus", "inn", "tail", "tail"),
    ("pmos", "input_plus", 600, 0.4, 20, "drain_plus", "inp", "tail", "tail"),
    ("pmos", "shift_diode", 1.5, 0.6, 1, "shift", "shift", "tail", "tail"),
    ("pmos", "shield_plus", 80, 0.4, 4, "fold_mirror", "shift", "drain_plus", "tail"),
    ("pmos", "shield_minus", 80, 0.4, 4, "fold_out", "shift", "drain_minus", "tail"),
    ("nmos", "cascode_high_mirror", 24, 0.45, 2, "mirror", "bias_high", "cascode_mirror", "vss"),
    ("nmos", "cascode_high_out", 24, 0.45, 2, "out", "bias_high", "cascode_out", "vss"),
    ("nmos", "cascode_low_mirror", 45, 0.45, 4, "cascode_mirror", "bias_low", "fold_mirror", "vss"),
    ("nmos", "cascode_low_out", 45, 0.45, 4, "cascode_out", "bias_low", "fold_out", "vss"),
    ("nmos", "sink_mirror", 80, 2, 10, "fold_mirror", "ibias", "vss", "vss"),
    ("nmos", "sink_out", 80, 2, 10, "fold_out", "ibias", "vss", "vss"),
    ("nmos", "bias_reference", 5, 2, 1, "ibias", "ibias", "vss", "vss"),
    ("nmos", "bias_tail_sink", 1.25, 2, 1, "bias_tail", "ibias", "vss", "vss"),
    ("nmos", "shift_sink", 5, 2, 1, "shift", "ibias", "vss", "vss"),
    ("nmos", "bias_pcascode_sink", 1.25, 2, 1, "bias_pcascode", "ibias", "vss", "vss"),
    ("nmos", "bias_low_diode", 1.85, 0.45, 1, "bias_low", "bias_low", "bias_low_stack", "vss"),
    ("nmos", "bias_low_triode", 0.5, 3.3, 1, "bias_low_stack", "bias_low", "vss", "vss"),
    ("nmos", "bias_high_diode", 1.85, 0.45, 1, "bias_high", "bias_high", "bias_high_stack", "vss"),
    ("nmos", "bias_high_triode", 0.5, 6, 1, "bias_high_stack", "bias_high", "vss", "vss"),
]


def ota_devices(prefix, ports):
    devices = []
    for kind, name, width, length, fingers, drain, gate, source, bulk in OTA:
        nets = [ports.get(n, f"{prefix}_{n}") for n in (drain, gate, source, bulk)]
        devices.append((kind, f"{prefix}_{name}", width, length, fingers, *nets))
    return devices


def tg_devices(name, a, b, enable, enable_bar, wn=1.0, wp=2.5):
    return [("nmos", f"{name}_n", wn, 0.45, 1, a, enable, b, "vss"),
            ("pmos", f"{name}_p", wp, 0.40, 1, a, enable_bar, b, "vdd")]


def dummy_devices(name, x, enable, enable_bar, wn, wp):
    # pmos dummies above 20 um are split in two fingers
    return [("nmos", f"{name}_n", wn / 2, 0.45, 1, x, enable_bar, x, "vss"),
            ("pmos", f"{name}_p", wp / 2, 0.40, 1 if wp / 2 <= 30 else 2, x, enable, x, "vdd")]


def side(index):
    """The devices of one side; the b side (index 2) is drawn as the mirror image of the a side."""
    a, near, far = ("a", ("near1", "near2"), ("far1", "far2")) if index == 1 else \
        ("b", ("near3", "near4"), ("far3", "far4"))
    o, p, ib, ccm = f"o{index}", f"p{index}", f"ib{index}", f"ccm{index}"
    hold = "ha" if index == 1 else "hb"
    first, second = (1, 2) if index == 1 else (3, 4)
    devices = ota_devices(f"ota{index}", {"inp": p, "inn": a, "out": o, "ibias": ib,
                                          "vdd": "vdd", "vss": "vss"})
    high, low = ("vs_hi", "vs_lo") if index == 1 else ("vs_lo", "vs_hi")
    switches = []
    switches += tg_devices(f"su{index}", p, high, "su", "su_b")
    switches += tg_devices(f"sr{index}", p, "vcm_g", "sr", "sr_b")
    switches += tg_devices(f"sd{index}", p, low, "sd", "sd_b")
    switches += tg_devices(f"h{index}", a, o, hold, f"{hold}_b", 8, 20)
    switches += tg_devices(f"ccr{index}", ccm, o, "t", "t_b")
    switches += tg_devices(f"ccs{index}", ccm, far[0], "ch", "ch_b")
    switches += tg_devices(f"ch{index}", far[0], near[1], "ch", "ch_b", 4, 10)
    for number, n, f in zip((first, second), near, far):
        switches += tg_devices(f"n{number}", n, a, f"n{number}", f"n{number}_b", 8, 20)
        switches += tg_devices(f"f{number}", f, o, f"f{number}", f"f{number}_b", 4, 10)
        if index == 1:
            switches += tg_devices(f"t{number}", f, "s", "t", "t_b", 8, 20)
        else:
            switches += tg_devices(f"t{number}", n, "s", "t", "t_b", 8, 20)
    switches += dummy_devices(f"n{first}_near{first}", near[0], f"n{first}", f"n{first}_b", 8, 20)
    if index == 2:
        switches += dummy_devices("t3_near3", "near3", "t", "t_b", 8, 20)
    return switches, devices


def groups_of(switches, ota):
    """Outward from the axis: the switches' nmos and pmos, then the amplifier's pmos on its tail, its
    pmos on vdd and its nmos."""
    return [[d for d in switches if d[0] == "nmos"], [d for d in switches if d[0] == "pmos"],
            [d for d in ota if d[0] == "pmos" and d[8] != "vdd"],
            [d for d in ota if d[0] == "pmos" and d[8] == "vdd"], [d for d in ota if d[0] == "nmos"]]


def draw_row(groups, origin, mirror):
    """Places groups of devices outward from origin, each over its own tap strip; a device named
    skip_* only keeps its place."""
    step = -1 if mirror else 1
    x = origin
    for group in [g for g in groups if g]:
        bulk = group[0][8]
        start = x
        x += step * 3.0
        for kind, name, width, length, fingers, drain, gate, source, _ in group:
            fingers = max(fingers, math.ceil(width / FINGER - 1e-9))
            # a switch gets an odd number of fingers, so that its two sides carry equal junctions
            odd = not name.startswith("ota") and drain != source
            while abs(width / fingers * 200 - round(width / fingers * 200)) > 1e-6 or \
                    (odd and fingers % 2 == 0):
                fingers += 1
            strips = [drain if i % 2 == 0 else source for i in range(fingers + 1)]
            span = mos(f"{kind}HV", x, width, length, fingers, strips, gate, mirror,
                          not name.startswith("skip"))
            x = round(x + step * (span + GAP), 2)
        x += step * 1.0
        tap("ntap1" if group[0][0] == "pmos" else "ptap1", start + step * 1.0, x - step * 1.0, bulk)
        if group[0][0] == "pmos":
            box("nwell", start, TAP_Y - 1.0, x, DEVICE_TOP + 1.0)
        x += step * 4.0
    return x


def skipped(devices):
    return [(d[0], "skip_" + d[1], *d[2:]) for d in devices]


# placement: a side to the left of the axis, b side its mirror image, the s dummy on the axis
a_switches, a_ota = side(1)
b_switches, b_ota = side(2)
a_switches += skipped(dummy_devices("t3_near3", "near3", "t", "t_b", 8, 20))
axis_devices = dummy_devices("t_s", "s", "t", "t_b", 32, 80)

axis_end = draw_row(groups_of(axis_devices, []), 0.0, False)
XC = axis_end / 2
a_end = draw_row(groups_of(a_switches, a_ota), 0.0, True)
b_end = draw_row(groups_of(b_switches, b_ota), axis_end, False)
box("thick_oxide", a_end, TAP_Y - 2.0, b_end, DEVICE_TOP + 1.5)


# capacitors above the channel
def mim(x, y, size, top_net, bottom_net, top_at, bottom_at, mirror=False, drop=None):
    """A MIM with its lower left corner at (x, y). Its plates connect below it, at top_at and
    bottom_at um from its left edge; drop moves a connection sideways on metal4 to that x."""
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x if not mirror else x + size, y, mirror)
    drop = drop or {}

    # bottom plate: a metal5 tab down to a via onto metal4
    bx = x + bottom_at
    box("metal5", bx - 0.6, y - 5.0, bx + 0.6, y)
    square("via4", bx, y - 4.5, 0.19)
    box("metal4", bx - 0.25, y - 4.8, bx + 0.25, y - 4.2)
    pin(bottom_net, *moved(bx, y - 4.5, drop.get("bottom")), 4)

    # top plate: a topmetal1 tab over a metal5 island
    tx = x + top_at
    box("topmetal1", tx - 1.2, y - 6.5, tx + 1.2, y + 2.0)
    box("metal5", tx - 1.0, y - 6.2, tx + 1.0, y - 3.2)
    square("topvia1", tx, y - 3.8, 0.42)
    square("via4", tx, y - 5.6, 0.19)
    box("metal4", tx - 0.25, y - 5.9, tx + 0.25, y - 5.3)
    pin(top_net, *moved(tx, y - 5.6, drop.get("top")), 4)


def moved(x, y, to):
    if to is None:
        return x, y
    box("metal4", min(x, to) - 0.25, y - 0.25, max(x, to) + 0.25, y + 0.25)
    return to, y


SHIELD = "vss"
SIDE_NETS = {"a": "b", "o1": "o2", "p1": "p2", "ib1": "ib2", "ccm1": "ccm2", "ha": "hb", "ha_b": "hb_b",
             "n1": "n3", "n1_b": "n3_b", "n2": "n4", "n2_b": "n4_b", "f1": "f3", "f1_b": "f3_b",
             "f2": "f4", "f2_b": "f4_b", "far1": "far3", "far2": "far4", "near1": "near3",
             "near2": "near4"}


def track_of(net):
    """The a-side net and its b-side image share a track, which keeps their neighbours mirrored."""
    if net.startswith("ota1_"):
        return (net, "ota2_" + net[5:])
    return (net, SIDE_NETS[net]) if net in SIDE_NETS else (net,)


# the nets that carry the units run lowest, so that their risers from the switches stay short
lowest = ["a", "o1", "ccm1", "far1", "far2", "near1", "near2", "s", "p1"]
rest = [n for n in sorted(pins) if n not in lowest + [SHIELD] and n not in SIDE_NETS.values()
        and not n.startswith("ota2_")]
channel = [(SHIELD,), ("a", "b"), (SHIELD,)] + [track_of(n) for n in lowest[1:] + rest]


def track_heights(order):
    """Tracks of the nets that carry the units lie at a wider pitch, against their coupling."""
    heights, y = [], CHANNEL_BOTTOM
    for index, nets in enumerate(order):
        wide = index < len(lowest) + 2
        y += WIDE_PITCH / 2 if wide else TRACK_PITCH / 2
        heights.append(y)
        y += WIDE_PITCH / 2 if wide else TRACK_PITCH / 2
    return heights


channel_top = track_heights(channel)[-1] + TRACK_PITCH
CAPS_Y = channel_top + 8.0

C = 73.0
CX = 25.8
CC = 11.5
SPACE = 12.0
# half row, from the axis outward: the cx column, cc, c2, c1; the b side mirrors it
column = CX / 2 + 6.0
cc_x = XC - column - SPACE - CC
c2_x = cc_x - SPACE - C
c1_x = c2_x - SPACE - C
mirror_x = lambda x, width: 2 * XC - x - width  # noqa: E731

# plates connect on the side towards the axis, where the switches are
mim(c1_x, CAPS_Y, C, "far1", "near1", C - 8.0, C - 3.0)
mim(c2_x, CAPS_Y, C, "far2", "near2", C - 8.0, C - 3.0)
mim(mirror_x(c1_x, C), CAPS_Y, C, "far3", "near3", 8.0, 3.0, True)
mim(mirror_x(c2_x, C), CAPS_Y, C, "far4", "near4", 8.0, 3.0, True)
mim(c1_x - SPACE - C, CAPS_Y, C, "vss", "vss", C - 8.0, C - 3.0)
mim(mirror_x(c1_x - SPACE - C, C), CAPS_Y, C, "vss", "vss", 8.0, 3.0, True)
mim(cc_x, CAPS_Y, CC, "ccm1", "o1", CC - 8.0, CC - 3.0)
mim(mirror_x(cc_x, CC), CAPS_Y, CC, "ccm2", "o2", 8.0, 3.0, True)

# cx halves, anti-parallel and stacked on the axis: each plate of a reaches down left of it, of b right
cx_x = XC - CX / 2
mim(cx_x, CAPS_Y, CX, "a", "b", 8.0, CX - 3.0)
upper = CAPS_Y + CX + 14.0
mim(cx_x, upper, CX, "b", "a", CX - 8.0, 3.0, True,
    drop={"top": XC + column - 2.0, "bottom": XC - column + 2.0})
for x in (XC + column - 2.0, XC - column + 2.0):
    box("metal4", x - RISER / 2, CAPS_Y - 6.0, x + RISER / 2, upper - 4.0)


def route(order):
    """Each track carries one net, or an a-side net and its b-side image; pins rise on metal2 (devices)
    or drop on metal4 (plates). A net listed twice gets a second track, strapped to the first at both
    ends."""
    tracks = {}
    for nets, y in zip(order, track_heights(order)):
        for net in nets:
            tracks.setdefault(net, []).append(y)
    assert set(tracks) == set(pins), set(tracks) ^ set(pins)
    for nets in order:
        if len(nets) == 2:
            assert max(p[0] for p in pins[nets[0]]) + 2 < min(p[0] for p in pins[nets[1]]), nets
    left = min(p[0] for points in pins.values() for p in points) - 3.0
    right = max(p[0] for points in pins.values() for p in points) + 3.0
    for net, points in pins.items():
        y = tracks[net][0]
        xs = [p[0] for p in points]
        if len(tracks[net]) > 1:
            xs += [left, right]
            for ty in tracks[net][1:]:
                box("metal3", left - 0.25, ty - TRACK_WIDTH / 2, right + 0.25, ty + TRACK_WIDTH / 2)
            for x in (left, right):
                box("metal2", x - RISER / 2, min(tracks[net]) - 0.2, x + RISER / 2, max(tracks[net]) + 0.2)
                for ty in tracks[net]:
                    square("via2", x, ty, 0.19)
        box("metal3", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
        for x, py, level in points:
            if level == 2:
                box("metal2", x - RISER / 2, py - 0.2, x + RISER / 2, y + TRACK_WIDTH / 2)
                square("via2", x, y, 0.19)
            else:
                box("metal4", x - RISER / 2, y - TRACK_WIDTH / 2, x + RISER / 2, py + 0.2)
                square("via3", x, y, 0.19)
    return tracks, left


PORTS = ("a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2 ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b "
         "f1 f1_b f2 f2_b f3 f3_b f4 f4_b t t_b ch ch_b su su_b sd sd_b sr sr_b vdd vss").split()

tracks, left = route(channel)

# ports labelled on their tracks
for net in PORTS:
    y = tracks[net][0]
    x = min(p[0] for p in pins[net]) if len(tracks[net]) == 1 else left
    top.shapes(layer["metal3_pin"]).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.shapes(layer["metal3_text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

# PCell variants only measured, never placed
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index() and cell.is_top():
        layout.delete_cell(cell.cell_index())

layout.write(sys.argv[1])
print(f"ucg_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(channel)} tracks")

# picture for the datasheet
if len(sys.argv) > 2:
    view = pya.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(sys.argv[2], 1200, 260)
