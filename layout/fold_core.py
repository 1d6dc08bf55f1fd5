import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library SG13_dev

output = globals().get("output", "build/gds/fold_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.label": (30, 25),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fold_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    return sorted((shape.dbbox() for shape in cell.each_shape(layout.layer(*LAYERS[layer]))), key=lambda b: b.left)


# channel
# one Metal3 track for each net between the transistors below and the passives above, reached by straight Metal2 stubs
# stubs from above and below must not share an x, which stub() refuses
# the held nets (hold, and x with xfb) and out lie between quiet tracks, vdda or a shield at vss,
# because a hold node must not couple to a net that moves while it floats
TRACKS = ["y", "vdda", "hold", "shield_hold", "out", "shield_out", "xfb", "x", "shield_x",
          "vbn", "vfold", "en", "enb", "p1", "p1b", "p2", "p2b", "clr", "map_gate", "map_late", "buffer_gate", "sink",
          "stack", "buffer_late", "rail", "source", "vss"]
SHIELDS = [name for name in TRACKS if name.startswith("shield")]
CHANNEL_Y, PITCH = 8.6, 0.8
LAST_TRACK = CHANNEL_Y + PITCH * (len(TRACKS) - 1)
PASSIVES_Y, RESISTORS_Y, TAB_Y = LAST_TRACK + 3.5, LAST_TRACK + 1.6, LAST_TRACK + 1.2
reach, stubs = {}, []


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stub(net, x, y, contact=True, pad=0.145):
    if contact:
        via1(x, y)
    track = CHANNEL_Y + PITCH * TRACKS.index(net)
    for other, left, right, low, high in stubs:
        if (other != net or abs(left + right - 2 * x) > 0.01) and left < x + pad + 0.21 and x - pad - 0.21 < right and low <= max(y, track) and min(y, track) <= high:
            raise ValueError(f"stub of {net} at x = {x:.2f} runs into a stub of {other}")
    stubs.append((net, x - pad, x + pad, min(y, track) - 0.1, max(y, track) + 0.1))
    box("Metal2", x - 0.1, y, x + 0.1, track)
    box("Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
    box("Metal2", x - 0.145, track - 0.1, x + 0.145, track + 0.1)
    reach.setdefault(net, []).append(x)


# transistors
# sources strapped below the fingers, drains above, gates joined by a poly strap under the drain strap
def mos(kind, x, w, l, ng, source, drain, gate, gap=0.45):
    cell = place(kind, x, 0, w=w, l=l, ng=str(ng))
    columns = [b.moved(x, 0) for b in shapes(cell, "Metal1")]
    gates = [b.moved(x, 0) for b in shapes(cell, "GatPoly")]
    height, right = columns[0].top, columns[-1].right + 0.07

    box("GatPoly", x - 0.65, height + 0.15, gates[-1].right, height + 0.48)
    box("GatPoly", x - 0.65, height + 0.18, x - 0.35, height + 0.48)
    box("Cont", x - 0.58, height + 0.25, x - 0.42, height + 0.41)
    box("Metal1", x - 0.645, height + 0.17, x - 0.355, height + 0.49)
    stub(gate, x - 0.5, height + 0.33)

    for column in columns[::2]:
        box("Metal1", column.left, -0.8, column.right, column.top)
    box("Metal1", columns[0].left, -0.8, right + gap + 0.15, -0.6)
    stub(source, right + gap, -0.7)

    drains = columns[1::2]
    for column in drains:
        box("Metal1", column.left, column.bottom, column.right, height + 0.8)
    box("Metal1", drains[0].left, height + 0.6, drains[-1].right, height + 0.8)
    stub(drain, drains[len(drains) // 2].center().x, height + 0.7)


def tap(kind, x, net):
    place(kind, x, 0, w="1u", l="1u")
    stub(net, x + 0.5, 0.5)


# placement, x of each lower left corner on y = 0
PMOS, NMOS = "pmosHV", "nmosHV"
DEVICES = [
    # map delays and map switch in a vdda well
    ("ntap1", 0.8, "vdda"),
    (PMOS, 3.4, "0.3u", "2u", 1, "vdda", "map_late", "enb"),
    (PMOS, 7.7, "0.3u", "2u", 1, "vdda", "map_gate", "map_late"),
    (PMOS, 12.0, "20u", "0.4u", 4, "vdda", "rail", "map_gate"),
    # M2 in its own well at stack
    ("ntap1", 20.9, "stack"),
    (PMOS, 23.5, "39.51u", "0.4u", 6, "stack", "vss", "x"),
    # bleed, map delays, Md and M1
    ("ptap1", 32.9, "vss"),
    (NMOS, 35.5, "5.94u", "2u", 6, "vss", "stack", "vbn"),
    ("ptap1", 51.7, "vss"),
    (NMOS, 54.3, "0.3u", "2u", 1, "vss", "map_late", "enb"),
    (NMOS, 58.6, "0.6u", "0.45u", 1, "vss", "map_gate", "map_late"),
    (NMOS, 61.4, "32.448u", "0.45u", 6, "stack", "y", "y"),
    (NMOS, 69.8, "5.022u", "1u", 6, "source", "y", "x"),
    ("ptap1", 80.0, "vss"),
    # M3 in its own well at rail
    ("ntap1", 84.7, "rail"),
    (PMOS, 87.3, "1.98u", "1u", 6, "rail", "y", "vfold"),
    # TG1 with its dummies
    ("ptap1", 100.3, "vss"),
    (NMOS, 102.9, "0.6u", "0.45u", 1, "hold", "y", "p1", 1.85),
    (NMOS, 107.1, "0.5u", "0.45u", 1, "hold", "hold", "p1b"),
    ("ntap1", 112.0, "vdda"),
    (PMOS, 114.6, "1.2u", "0.4u", 1, "hold", "y", "p1b", 1.85),
    (PMOS, 118.7, "0.8u", "0.4u", 1, "hold", "hold", "p1"),
    # buffer
    ("ptap1", 124.2, "vss"),
    (NMOS, 126.8, "20.49u", "0.45u", 4, "out", "vdda", "hold"),
    (NMOS, 132.1, "4u", "0.45u", 1, "sink", "out", "buffer_gate"),
    (NMOS, 134.9, "4.55u", "2u", 1, "vss", "sink", "vbn"),
    (NMOS, 139.2, "0.5u", "0.45u", 1, "vss", "buffer_gate", "buffer_late"),
    (NMOS, 142.0, "0.3u", "0.45u", 1, "vss", "buffer_late", "en"),
    ("ptap1", 144.8, "vss"),
    ("ntap1", 149.5, "vdda"),
    (PMOS, 152.1, "1u", "0.4u", 1, "vdda", "buffer_gate", "buffer_late"),
    (PMOS, 154.8, "0.3u", "8u", 1, "vdda", "buffer_late", "en"),
    # TG2 with its dummies, and the clear switch
    ("ptap1", 167.9, "vss"),
    (NMOS, 170.5, "0.6u", "0.45u", 1, "xfb", "out", "p2", 1.85),
    (NMOS, 174.7, "0.5u", "0.45u", 1, "xfb", "xfb", "p2b"),
    ("ntap1", 179.6, "vdda"),
    (PMOS, 182.2, "1.2u", "0.4u", 1, "xfb", "out", "p2b", 1.85),
    (PMOS, 186.3, "0.8u", "0.4u", 1, "xfb", "xfb", "p2"),
    ("ptap1", 191.8, "vss"),
    (NMOS, 194.4, "1u", "0.45u", 1, "vss", "xfb", "clr"),
    ("ptap1", 197.2, "vss"),
]
WELLS = [(0.0, 16.8), (20.1, 29.8), (83.9, 97.2), (111.2, 121.1), (148.7, 164.8), (178.8, 188.7)]

for kind, x, *device in DEVICES:
    if kind in (PMOS, NMOS):
        mos(kind, x, *device)
    else:
        tap(kind, x, *device)
for left, right in WELLS:
    box("NWell", left, -0.8, right, 7.5)
box("ThickGateOx", -0.2, -1.4, 199.2, 8.0)

# passives above the channel


def capacitor_tab(net, x, top_plate):
    box("TopMetal1", x - 0.82, top_plate, x + 0.82, TAB_Y)
    place("via_stack", x, TAB_Y, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    stub(net, x, TAB_Y, contact=False, pad=0.35)


def plate_tab(x, y):
    place("via_stack", x, y, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stub("vss", x, y, contact=False, pad=0.35)


# buffer delay capacitor
CLATE = 95.5
place("cmim", CLATE, PASSIVES_Y, w="5u", l="5u")
capacitor_tab("buffer_late", CLATE + 2.5, PASSIVES_Y + 0.1)
box("Metal5", CLATE + 5.0, PASSIVES_Y + 1.5, CLATE + 7.2, PASSIVES_Y + 3.5)
plate_tab(CLATE + 6.4, PASSIVES_Y + 2.5)

# Ry and Rs
# one array of unit segments, Rs among the Ry segments, a shorted dummy at each end
RESISTORS = 68.0
ORDER = ["dummy_left", "ry1", "ry2", "ry3", "rs", "ry4", "ry5", "ry6", "dummy_right"]
heads = {}
for index, name in enumerate(ORDER):
    heads[name] = RESISTORS + 2.0 * index
    place("rppd", heads[name], RESISTORS_Y, w="0.5u", l="13.33u", b="0")
NEAR = (RESISTORS_Y - 0.43, RESISTORS_Y - 0.13)
FAR = (RESISTORS_Y + 13.46, RESISTORS_Y + 13.76)


def head_strap(first, second, y):
    box("Metal1", heads[first] + 0.02, y[0], heads[second] + 0.48, y[1])


head_strap("ry1", "ry2", FAR)
head_strap("ry2", "ry3", NEAR)
head_strap("ry4", "ry5", NEAR)
head_strap("ry5", "ry6", FAR)
for name in ("ry3", "ry4"):
    box("Metal1", heads[name] + 0.02, FAR[0], heads[name] + 0.48, FAR[1] + 0.8)
head_strap("ry3", "ry4", (FAR[1] + 0.5, FAR[1] + 0.8))
stub("rail", heads["ry1"] + 0.25, NEAR[0] + 0.15)
stub("y", heads["ry6"] + 0.25, NEAR[0] + 0.15)
stub("source", heads["rs"] + 0.25, NEAR[0] + 0.15)
box("Metal1", heads["rs"] + 0.02, FAR[0], heads["rs"] + 1.4, FAR[1])
stub("vss", heads["rs"] + 1.25, FAR[0] + 0.15)
for name, outside in (("dummy_left", -0.9), ("dummy_right", 1.1)):
    box("Metal1", heads[name] + outside, NEAR[0], heads[name] + outside + 0.3, FAR[1])
    box("Metal1", min(heads[name] + 0.25, heads[name] + outside), NEAR[0], max(heads[name] + 0.25, heads[name] + outside + 0.3), NEAR[1])
    box("Metal1", min(heads[name] + 0.25, heads[name] + outside), FAR[0], max(heads[name] + 0.25, heads[name] + outside + 0.3), FAR[1])
    stub("vss", heads[name] + 0.25, NEAR[0] + 0.15)

# C2 and C1
# seven units on one Metal5 plate at vss, C2 first, the six of C1 joined on TopMetal1
# C2 stands further off than the C1 units are spaced, because its top plate floats while C1's moves
CAPS, C2_SPACE = 110.5, 5.0
C2 = CAPS - C2_SPACE
place("cmim", C2, PASSIVES_Y, w="12.5u", l="12.5u")
for index in range(1, 7):
    place("cmim", CAPS + 15.0 * index, PASSIVES_Y, w="12.5u", l="12.5u")
box("Metal5", C2 - 0.6, PASSIVES_Y - 0.6, CAPS + 90.0 + 13.1, PASSIVES_Y + 13.1)
for index in range(1, 6):
    box("TopMetal1", CAPS + 15.0 * index + 12.4, PASSIVES_Y + 4.0, CAPS + 15.0 * index + 15.1, PASSIVES_Y + 8.5)
capacitor_tab("hold", C2 + 6.25, PASSIVES_Y + 0.1)
capacitor_tab("xfb", CAPS + 60.0 + 2.2, PASSIVES_Y + 0.1)
plate_tab(CAPS + 14.2, PASSIVES_Y + 6.25)

# tracks and port labels
PORTS = ["vdda", "vss", "x", "xfb", "vfold", "vbn", "en", "enb", "p1", "p1b", "clr", "p2", "p2b"]
for net, xs in reach.items():
    y = CHANNEL_Y + PITCH * TRACKS.index(net)
    box("Metal3", min(xs) - 0.145, y - 0.15, max(max(xs) + 0.145, min(xs) + 1.0), y + 0.15)
    if net in PORTS:
        top.shapes(layout.layer(*LAYERS["Metal3.label"])).insert(pya.DText(net, min(xs), y))

# shields, each the width of the channel, tied to every vss stub that crosses it
left, right = min(min(xs) for xs in reach.values()), max(max(xs) for xs in reach.values())
for name in SHIELDS:
    y = CHANNEL_Y + PITCH * TRACKS.index(name)
    box("Metal3", left - 0.145, y - 0.15, right + 0.145, y + 0.15)
    for net, low_x, high_x, low, high in stubs:
        if net == "vss" and low < y < high:
            x = (low_x + high_x) / 2
            box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
