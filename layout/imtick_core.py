# ------------------------------------------------------------------------------
# imtick_core.py  drawn core of imtick from the kit's PCells
# ------------------------------------------------------------------------------
import os

import pya

OUT = globals().get("out", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Text": (63, 0),
}
LABEL_TYPE = 25

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
variants = {}


# ================================================================== helpers
def nm(value):
    """Microns to database units, on the 5 nm grid."""
    units = round(value * 1000)
    assert units % 5 == 0, f"{value} um is off the 5 nm grid"
    return units


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, name, text, x, y):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, LABEL_TYPE)).insert(pya.Text(text, nm(x), nm(y)))


def device(name, **params):
    """One PCell variant of SG13_dev, made once for each set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, master, x, y):
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(nm(x), nm(y))))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    place(cell, device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                       vt1_columns=1, vt1_rows=1), x, y)


def patch(cell, name, x, y):
    """A square that meets the minimum area of a via stack's lone pad."""
    half = 0.16 if name == "Metal1" else 0.2
    box(cell, name, x - half, y - half, x + half, y + half)


def strip(cell, x, y1, y2, width=0.16):
    box(cell, "Metal1", x - width / 2, y1, x + width / 2, y2)


def rail(cell, name, x1, x2, y, width=0.3):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


# ================================================================== capacitor array
PITCH = 20.12    # 5 um between top plates, room for one TopMetal1 wire with its spacing
UNIT = "15.75u"
PLATE = (0.315, 15.435)
TOP = 3 * PITCH + 15.75
REACH = 7.0      # C1 and C2 leave the array this far below and above it
CENTRE = ((5 * PITCH + 15.75) / 2, TOP / 2)
LINK = 0.3       # width of the links under the bottom plates


def gap(index):
    """Centre of the wiring gap after column or row index."""
    return index * PITCH + PLATE[1] + (PITCH - PLATE[1] + PLATE[0]) / 2


def middle(index):
    return index * PITCH + 7.875


def turned(x, y):
    """A point of C1's wiring moved to its place in C2's, half a turn about the centre."""
    return 2 * CENTRE[0] - x, 2 * CENTRE[1] - y


def capacitor_array():
    cell = layout.create_cell("imtick_capacitors")
    unit = device("cmim", w=UNIT, l=UNIT)
    for row in range(4):
        for column in range(6):
            place(cell, unit, column * PITCH, row * PITCH)

    # dummy top plates tied to the bottom plate outside the ring
    def tie(x, y):
        box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    for column in range(6):
        for row, outward in ((0, -1), (3, 1)):
            x, edge = middle(column), row * PITCH + (PLATE[0] if outward < 0 else PLATE[1])
            box(cell, "TopMetal1", x - 0.82, edge, x + 0.82, edge + outward * 2.4)
            tie(x, edge + outward * 1.9)
    for row in (1, 2):
        for column, outward in ((0, -1), (5, 1)):
            y, edge = middle(row), column * PITCH + (PLATE[0] if outward < 0 else PLATE[1])
            box(cell, "TopMetal1", edge, y - 0.82, edge + outward * 2.4, y + 0.82)
            tie(edge + outward * 1.9, y)

    # C2 is drawn as C1 turned half about the centre, so both carry the same wiring
    routes, islands = pya.Region(), pya.Region()
    half = 0.82
    joint = PITCH + 9.75
    for flip in (False, True):
        def point(x, y):
            return turned(x, y) if flip else (x, y)

        def wire(name, x1, y1, x2, y2, width=LINK):
            (x1, y1), (x2, y2) = point(x1, y1), point(x2, y2)
            w = width / 2
            shape = pya.Box(nm(min(x1, x2) - w), nm(min(y1, y2) - w), nm(max(x1, x2) + w), nm(max(y1, y2) + w))
            cell.shapes(layer(name)).insert(shape)
            return shape

        def dive(bottom, x, y):
            x, y = point(x, y)
            via(cell, bottom, "TopMetal1", x, y, 2, 2)
            islands.insert(pya.Box(nm(x - 0.35), nm(y - 0.35), nm(x + 0.35), nm(y + 0.35)))

        # Pair joined across the middle gap, and its exit. The Metal5 sheet is
        # cut away under both, because it would otherwise load each plate by
        # tens of fF.
        routes.insert(wire("TopMetal1", 2 * PITCH + PLATE[1] + 2.0, joint, 3 * PITCH + PLATE[0] - 2.0, joint, 4.0))
        routes.insert(wire("TopMetal1", gap(2), joint + 2.0 - half, gap(2), -REACH + half, 2 * half))

        # Corner units linked to the pair on Metal1 and Metal3 under the bottom
        # plates, which shield the links from the other capacitor
        left, right = (gap(0), middle(2)), (middle(4), gap(2))
        wire("Metal3", left[0], joint, right[0], joint)
        dive("Metal3", CENTRE[0], joint)
        for x, y in (left, right):
            wire("Metal1", x, joint, x, y)
            via(cell, "Metal1", "Metal3", *point(x, joint))
            patch(cell, "Metal2", *point(x, joint))
            dive("Metal1", x, y)
        wire("TopMetal1", left[0], left[1], PITCH + PLATE[0] + 0.5 - half, left[1], 2 * half)
        wire("TopMetal1", right[0], 2 * PITCH + PLATE[1] - 0.5 + half, right[0], right[1], 2 * half)

        # VSS plate on Metal2 where this link crosses the other capacitor's
        x, y = 2 * CENTRE[0] - right[0], joint
        (x1, y1), (x2, y2) = point(x - 0.6, y + 0.6), point(x + 1.4, y - 1.4)
        box(cell, "Metal2", x1, y1, x2, y2)
        via(cell, "Metal2", "Metal5", *point(x + 1.0, y - 1.0), 2, 2)

    # VSS shields fill every gap between plates of C1 and C2
    for x in (gap(1), gap(3)):
        box(cell, "TopMetal1", x - half, gap(0), x + half, gap(2))
        tie(x, gap(0))
        tie(x, gap(2))
    box(cell, "TopMetal1", gap(0), CENTRE[1] - half, gap(4), CENTRE[1] + half)
    for x in (gap(0) + half, CENTRE[0], gap(4) - half):
        tie(x, CENTRE[1])

    # shared bottom plate on VSS, opened round the islands of the links
    sheet = pya.Region(pya.Box(nm(-3.5), nm(-3.5), nm(5 * PITCH + 19.25), nm(TOP + 3.5)))
    cell.shapes(layer("Metal5")).insert(sheet - routes.sized(nm(0.8)) - islands.sized(nm(0.3)))

    label(cell, "TopMetal1", "C1", gap(2), -REACH + 0.5)
    label(cell, "TopMetal1", "C2", gap(2), TOP + REACH - 0.5)
    label(cell, "Metal5", "VSS", -3.0, -3.0)
    return cell


# ================================================================== devices
def mos(kind, w, l, ng=1):
    """A MOS PCell and where its source, drain and gate are, relative to its origin."""
    master = device(kind, w=w, l=l, ng=ng)
    poly = master.dbbox_per_layer(layer("GatPoly"))
    activ = master.dbbox_per_layer(layer("Activ"))
    strips = sorted({round(shape.dbbox().center().x, 3) for shape in master.each_shape(layer("Metal1"))})
    return {"cell": master, "left": strips[0], "right": strips[-1], "gate": round(poly.center().x, 3),
            "length": float(l.rstrip("u")), "bottom": activ.bottom, "top": activ.top, "end": activ.right}


def gate_contact(cell, part, x, y, above=True, reach=0.25):
    """Poly pad and contact just off the channel end, with a neck down to the gate."""
    gx = x + part["gate"]
    edge = y + (part["top"] if above else part["bottom"])
    pad = edge + reach if above else edge - reach
    half = part["length"] / 2
    box(cell, "GatPoly", gx - half, edge, gx + half, pad)
    via(cell, "GatPoly", "Metal1", gx, pad)
    return gx, pad


def ring(cell, kind, x1, y1, x2, y2, width):
    """Tie ring of four strips that do not overlap, joined on Metal1."""
    w = f"{width}u"
    # The corner gap keeps the ptap1 pSD far enough apart (pSD.b) and lets the
    # ntap1 nBuLay merge.
    gap = 0.4
    place(cell, device(kind, w=f"{x2 - x1:.3f}u", l=w), x1, y1)
    place(cell, device(kind, w=f"{x2 - x1:.3f}u", l=w), x1, y2 - width)
    side = f"{y2 - y1 - 2 * width - 2 * gap:.3f}u"
    place(cell, device(kind, w=w, l=side), x1, y1 + width + gap)
    place(cell, device(kind, w=w, l=side), x2 - width, y1 + width + gap)
    inset = 0.1
    for a, b, c, d in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                       (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        box(cell, "Metal1", a + inset, b + inset, c - inset, d - inset)


# ================================================================== steering
# Both pairs share one pitch, so the drains of one row pass between those of
# the other on their way to the C2, VSS and C1 rails between the rows. The
# dump branch sits between the C1 and C2 branches of each pair.
PAIR = 3.5       # pitch of the steering branches
FIRST = 5.0      # left edge of the first dummy
TRUNK = {"C2": 26.5, "VSS": 27.5, "C1": 28.5}


def steering_pairs(cell):
    """Iin and Iref pairs, each three branches between two dummies, and the Iin cascode."""
    iin = mos("pmos", "0.5u", "1u")
    iref = mos("pmos", "0.15u", "2u")
    cascode = mos("pmos", "8u", "2u", 8)
    rows = {"iref": 26.0, "iin": 28.6, "cascode": 33.0}
    band = {"C2": 28.05, "VSS": 27.45, "C1": 26.85}
    iin_gates = {"GIN1": 30.0, "GING": 30.6, "GIN2": 31.2}
    iref_gates = {"GRF1": 25.15, "GRFG": 24.55, "GRF2": 23.95}
    sin, iin_rail, irefo = 31.8, 32.4, 23.35
    drains = ["C1", "VSS", "C2"]

    for part, y, gates, source, above in ((iin, rows["iin"], iin_gates, sin, True),
                                          (iref, rows["iref"], iref_gates, irefo, False)):
        for k in range(5):
            x = FIRST + k * PAIR
            place(cell, part["cell"], x, y)
            gx, pad = gate_contact(cell, part, x, y, above)
            sx, dx = x + part["left"], x + part["right"]
            near, far = (y + part["bottom"], y + part["top"]) if above else (y + part["top"], y + part["bottom"])
            if k in (0, 4):
                # dummy: gate, source and drain on the ring
                bar_end = 2.0 if k == 0 else 24.8
                box(cell, "Metal1", bar_end, pad - 0.08, dx + 0.08 if k == 0 else sx - 0.08, pad + 0.08)
                strip(cell, sx, near, pad)
                strip(cell, dx, near, pad)
                continue
            gate_y = list(gates.values())[k - 1]
            net = drains[k - 1]
            strip(cell, gx, pad, gate_y)
            via(cell, "Metal1", "Metal2", gx, gate_y)
            rail(cell, "Metal2", 0, gx + 0.145, gate_y)
            strip(cell, sx, near, source)
            via(cell, "Metal1", "Metal2", sx, source)
            strip(cell, dx, far, band[net])
            via(cell, "Metal1", "Metal2", dx, band[net])

    # Cascode with sources on IIN, drains on SIN and its gates on one poly bar.
    # Its offset puts one drain exactly over an Iin source, since two vias that
    # overlap in part make a cut of the wrong size (V1.a).
    x, y = FIRST - 1.4, rows["cascode"]
    place(cell, cascode["cell"], x, y)
    strips = [x + cascode["left"] + 2.38 * j for j in range(9)]
    for j, sx in enumerate(strips):
        target = iin_rail if j % 2 == 0 else sin
        strip(cell, sx, y + cascode["top"], target)
        via(cell, "Metal1", "Metal2", sx, target)
    bar = y + cascode["top"] + 0.39
    box(cell, "GatPoly", x + 0.34, y + cascode["top"] + 0.18, x + cascode["end"] - 0.34, bar + 0.21)
    for j in range(8):
        via(cell, "GatPoly", "Metal1", x + 1.34 + 2.38 * j, bar)
    box(cell, "Metal1", x + 1.21, bar - 0.08, x + 1.34 + 2.38 * 7 + 0.13, bar + 0.08)
    via(cell, "Metal1", "Metal2", x + 1.34, bar)
    rail(cell, "Metal2", 0, x + 1.34 + 0.145, bar)

    rail(cell, "Metal2", strips[1] - 0.145, strips[7] + 0.145, sin)
    rail(cell, "Metal2", 0, strips[8] + 0.145, iin_rail)
    rail(cell, "Metal2", 0, FIRST + 3 * PAIR + iref["left"] + 0.145, irefo)
    # C1 passes over the Iref drain of C2 on Metal3, with a VSS plate between them
    crossing = FIRST + (drains.index("C2") + 1) * PAIR + iref["right"]
    for net, y in band.items():
        start = FIRST + (drains.index(net) + 1) * PAIR + iin["right"]
        if net == "C1":
            rail(cell, "Metal2", start - 0.145, crossing - 0.555, y)
            rail(cell, "Metal2", crossing + 0.555, TRUNK[net] + 0.145, y)
            box(cell, "Metal3", crossing - 0.845, y - 0.15, crossing + 0.845, y + 0.15)
            for x in (crossing - 0.7, crossing + 0.7):
                via(cell, "Metal2", "Metal3", x, y)
            box(cell, "Metal2", crossing - 0.3, y - 0.3, crossing + 0.3, band["VSS"])
        else:
            rail(cell, "Metal2", start - 0.145, TRUNK[net] + 0.145, y)
        via(cell, "Metal2", "Metal3", TRUNK[net], y)

    ports = {"IIN": iin_rail, "VCG": bar, "IREFO": irefo, **iin_gates, **iref_gates}
    return ports


def resets(cell):
    """Stacked resets in the substrate, lifts in the well above them."""
    upper = mos("nmos", "0.3u", "0.13u")
    lower = mos("nmos", "1u", "0.13u")
    lift = mos("pmos", "0.15u", "2u")
    row, lift_row, mid_lift = 15.0, 22.2, 21.6
    gates = {"RST2": 14.0, "RST1": 13.4}
    drains = {"C2": 17.7, "C1": 16.5}
    ring_top = 18.3
    for gate_y, (net, drain_y), x in zip(gates.values(), drains.items(), (5.0, 11.0)):
        place(cell, upper["cell"], x, row)
        place(cell, lower["cell"], x + 1.5, row)
        taps = []
        # gate contacts kept 0.35 um off the channel, clear of the drain strips (M1.b)
        for part, left in ((upper, x), (lower, x + 1.5)):
            gx, pad = gate_contact(cell, part, left, row, above=False, reach=0.35)
            strip(cell, gx, gate_y, pad)
            via(cell, "Metal1", "Metal2", gx, gate_y)
            taps.append(gx)

        # upper drain on the capacitor, lower source on the ring, middle node between them
        strip(cell, x + upper["left"], row, drain_y)
        via(cell, "Metal1", "Metal2", x + upper["left"], drain_y)
        rail(cell, "Metal2", x + upper["left"] - 0.145, TRUNK[net] + 0.145, drain_y)
        via(cell, "Metal2", "Metal3", TRUNK[net], drain_y)
        strip(cell, x + 1.5 + lower["right"], row, ring_top + 0.25)
        middle = (x + upper["right"] + x + 1.5 + lower["left"]) / 2
        box(cell, "Metal1", x + upper["right"] - 0.08, row + 0.07, x + 1.5 + lower["left"] + 0.08, row + 0.23)
        via(cell, "Metal1", "Metal3", middle, row + 0.15)
        patch(cell, "Metal2", middle, row + 0.15)

        # the lift sits over the middle node, its source on the well ring
        lx = middle - lift["right"]
        place(cell, lift["cell"], lx, lift_row)
        strip(cell, lx + lift["left"], 20.5, lift_row + lift["top"])
        strip(cell, middle, mid_lift - 0.145, lift_row + lift["top"])
        via(cell, "Metal1", "Metal3", middle, mid_lift)
        patch(cell, "Metal2", middle, mid_lift)
        box(cell, "Metal3", middle - 0.15, row + 0.15, middle + 0.15, mid_lift)
        gx, pad = gate_contact(cell, lift, lx, lift_row, above=True, reach=0.23)
        via(cell, "Metal1", "Metal3", gx, pad)
        patch(cell, "Metal1", gx, pad)
        patch(cell, "Metal2", gx, pad)
        box(cell, "Metal3", gx - 0.15, gate_y, gx + 0.15, pad)
        via(cell, "Metal2", "Metal3", gx, gate_y)
        rail(cell, "Metal2", 0, max(taps) + 0.145, gate_y)

    # VSS rail between the two drain rails
    shield = (drains["C1"] + drains["C2"]) / 2
    rail(cell, "Metal2", 11.0 + upper["left"] - 0.6, TRUNK["VSS"] + 0.145, shield)
    via(cell, "Metal2", "Metal3", TRUNK["VSS"], shield)
    return gates


def ties(cell):
    """Well ring on VDDA, substrate ring on VSS, and the VSS trunk down to it."""
    # ntap1 strips 1 um wide, so their nBuLay meets NBL.a
    ring(cell, "ntap1", 1.5, 20.0, 25.3, 36.1, 1.0)
    box(cell, "NWell", 1.26, 19.76, 25.54, 36.34)
    ring(cell, "ptap1", 1.5, 12.3, 25.3, 18.8, 0.5)
    box(cell, "Metal1", 25.0, 12.4, TRUNK["VSS"] + 0.2, 12.7)
    via(cell, "Metal1", "Metal3", TRUNK["VSS"], 12.55)
    patch(cell, "Metal2", TRUNK["VSS"], 12.55)
    box(cell, "Metal3", TRUNK["VSS"] - 0.15, 12.4, TRUNK["VSS"] + 0.15, 27.6)
    box(cell, "Metal3", TRUNK["C1"] - 0.15, 11.0, TRUNK["C1"] + 0.15, 27.0)

    # C2 passes over the C1 rail on Metal4, with a VSS plate between them
    bridge = (26.1, 27.6)
    x = TRUNK["C2"]
    box(cell, "Metal3", x - 0.15, 17.55, x + 0.15, bridge[0] + 0.15)
    box(cell, "Metal3", x - 0.15, bridge[1] - 0.15, x + 0.15, 37.5)
    box(cell, "Metal4", x - 0.15, bridge[0] - 0.1, x + 0.15, bridge[1] + 0.1)
    for y in bridge:
        via(cell, "Metal3", "Metal4", x, y)
    box(cell, "Metal3", x - 0.35, 26.5, TRUNK["VSS"] + 0.15, 27.2)


def steering_block():
    cell = layout.create_cell("imtick_steering")
    ports = steering_pairs(cell)
    ports.update(resets(cell))
    ties(cell)
    for name, y in ports.items():
        label(cell, "Metal2", name, 0.2, y)
    label(cell, "Metal1", "VDDA", 2.0, 35.6)
    label(cell, "Metal1", "VSS", 2.0, 12.55)
    label(cell, "Metal3", "C1", TRUNK["C1"], 11.2)
    label(cell, "Metal3", "C2", TRUNK["C2"], 37.3)
    return cell, ports


# ================================================================== core
ARRAY = (38.0, -14.055)                 # origin of the capacitor array, centred on the region
COMPARATOR = (163.0, 1.5, 203.0, 46.5)  # region kept for the comparator, about its first cut's size
EDGE = 206.0                            # right edge of the core
C1_BUS, C2_BUS = -20.235, 68.235        # centres of the TopMetal1 buses
SUPPLY = {"VDDA": ("Metal3", -30.0), "VSS": ("Metal2", -32.0)}
ENTRY = {"C1": COMPARATOR[0] + 4.0, "C2": COMPARATOR[0] + 9.3}
CONTROL = {"DIR": 14.0, "EN": 20.0, "OUT": 26.0, "VBN": 32.0}


def bus(cell, x1, y1, x2, y2):
    """TopMetal1 wire of minimum width between two points on one axis."""
    half = 0.82
    box(cell, "TopMetal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def core_floorplan(steering, capacitors):
    cell = layout.create_cell("imtick_core")
    place(cell, steering, 0, 0)
    place(cell, capacitors, *ARRAY)
    exit_x = ARRAY[0] + gap(2)
    left, right, bottom, top = COMPARATOR[0], COMPARATOR[2], COMPARATOR[1], COMPARATOR[3]

    # C1 along the bottom and C2 along the top, to the steering and to the
    # comparator. C2 enters the region 5.3 um further on, which makes up the
    # 0.5 fF that the steering's wiring adds to C1 over C2.
    bus(cell, TRUNK["C1"], C1_BUS, ENTRY["C1"], C1_BUS)
    bus(cell, TRUNK["C1"], C1_BUS, TRUNK["C1"], 11.3)
    via(cell, "Metal3", "TopMetal1", TRUNK["C1"], 11.3, 2, 2)
    bus(cell, ENTRY["C1"], C1_BUS, ENTRY["C1"], bottom - 0.82)
    bus(cell, TRUNK["C2"], C2_BUS, ENTRY["C2"], C2_BUS)
    bus(cell, TRUNK["C2"], C2_BUS, TRUNK["C2"], 37.2)
    via(cell, "Metal3", "TopMetal1", TRUNK["C2"], 37.2, 2, 2)
    bus(cell, ENTRY["C2"], C2_BUS, ENTRY["C2"], top + 0.82)

    # The supply rails lie more than 8 um below the C1 bus, beyond the side
    # halo of the extraction, so they give C1 no load that C2 lacks. VDDA comes
    # down on Metal3 and VSS on Metal2, so each crosses the other's rail.
    for name, (metal, y) in SUPPLY.items():
        box(cell, metal, 0, y - 0.5, right - 10.0, y + 0.5)
    vdda, vss = SUPPLY["VDDA"][1], SUPPLY["VSS"][1]
    via(cell, "Metal1", "Metal3", 2.0, 20.5)
    patch(cell, "Metal2", 2.0, 20.5)
    box(cell, "Metal3", 1.85, vdda, 2.15, 20.5)
    riser = 16.0
    via(cell, "Metal1", "Metal3", riser, 12.55)
    patch(cell, "Metal2", riser, 12.55)
    box(cell, "Metal3", riser - 0.15, vdda + 2.0, riser + 0.15, 12.55)
    via(cell, "Metal2", "Metal3", riser, vdda + 2.0)
    box(cell, "Metal2", riser - 0.15, vss, riser + 0.15, vdda + 2.0)
    for x in (ARRAY[0] + 2.0, ARRAY[0] + 5 * PITCH + 13.0):
        box(cell, "Metal2", x - 0.35, vss, x + 0.35, ARRAY[1] - 2.5)
        via(cell, "Metal2", "Metal5", x, ARRAY[1] - 2.5, 2, 2)
    for name, x in (("VSS", right - 18.0), ("VDDA", right - 12.0)):
        metal, y = SUPPLY[name]
        box(cell, metal, x - 0.5, y, x + 0.5, bottom)

    # comparator controls from the core's right edge
    for name, y in CONTROL.items():
        rail(cell, "Metal2", right, EDGE, y)

    # kept region, outlined on the text layer only
    outline = pya.Region(pya.Box(nm(left), nm(bottom), nm(right), nm(top)))
    cell.shapes(layer("Text")).insert(outline - outline.sized(-nm(0.5)))
    cell.shapes(layer("Text")).insert(pya.Text("imtick_comparator", nm(left + 2.0), nm(top - 3.0)))
    return cell, exit_x


def core_labels(cell, steering_ports, exit_x):
    for name, y in steering_ports.items():
        label(cell, "Metal2", name, 0.2, y)
    for name, (metal, y) in SUPPLY.items():
        label(cell, metal, name, 0.2, y)
    for name, y in CONTROL.items():
        label(cell, "Metal2", name, EDGE - 0.2, y)
    label(cell, "TopMetal1", "C1", exit_x, C1_BUS)
    label(cell, "TopMetal1", "C2", exit_x, C2_BUS)


# ================================================================== output
def write(cell, path):
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


os.makedirs(OUT, exist_ok=True)
capacitors = capacitor_array()
write(capacitors, os.path.join(OUT, "imtick_capacitors.gds"))
steering, ports = steering_block()
write(steering, os.path.join(OUT, "imtick_steering.gds"))
core, exit_x = core_floorplan(steering, capacitors)
core_labels(core, ports, exit_x)
write(core, os.path.join(OUT, "imtick_core.gds"))
