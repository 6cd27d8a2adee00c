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
    iref_gates = {"GRF1": 25.43, "GRFG": 24.91, "GRF2": 24.39}
    sin, iin_rail, irefo = 31.8, 32.4, 23.35
    # A gate rail beside IREFO put 2.5 fF from GRF2 on the reference node, and
    # each edge of GRF2 moved 3 fC between the capacitors (about 5 LSB of
    # offset), so a VDDA shield runs between them, tied to the well ring.
    shield = 23.87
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
            if abs(pad - gate_y) < 0.5:
                # pads this close leave a notch beside the strip (M1.b)
                strip(cell, gx, pad, gate_y, 0.29)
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
    rail(cell, "Metal2", 1.7, FIRST + 3 * PAIR + iref["left"] + 0.5, shield)
    via(cell, "Metal1", "Metal2", 2.0, shield)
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
    """Stacked resets in the substrate, each with its follower over the upper device."""
    upper = mos("nmos", "0.25u", "0.13u")
    lower = mos("nmos", "2.5u", "0.13u")
    follower = mos("nmos", "0.2u", "0.13u")
    row, follower_row, apart = 15.0, 15.6, 1.7
    gates = {"RST2": 13.8, "RST1": 13.2}
    drains = {"C2": 17.9, "C1": 16.7}
    ring_top, well_ring, screen = 18.3, 20.5, 14.3
    lefts = (5.0, 12.0)
    for gate_y, (net, drain_y), x in zip(gates.values(), drains.items(), lefts):
        place(cell, upper["cell"], x, row)
        gx, pad = gate_contact(cell, upper, x, row, above=False, reach=0.35)
        strip(cell, gx, gate_y, pad)
        via(cell, "Metal1", "Metal2", gx, gate_y)

        # The lower device lies on its side to the right, its gate along the
        # row, so the middle node is one Metal1 bar and the stack stays under
        # the drain rails. Its gate contact sits past the channel's far end.
        left, right = x + apart, x + apart + lower["top"]
        cell.insert(pya.CellInstArray(lower["cell"].cell_index(), pya.Trans(1, False, nm(right), nm(row))))
        tap = right + 0.35
        box(cell, "GatPoly", right, row + 0.34, tap, row + 0.47)
        via(cell, "GatPoly", "Metal1", tap, row + 0.405)
        strip(cell, tap, gate_y, row + 0.405)
        via(cell, "Metal1", "Metal2", tap, gate_y)
        rail(cell, "Metal2", 0, tap + 0.145, gate_y)

        # upper drain on the capacitor, lower source on the ring, middle node between them
        strip(cell, x + upper["left"], row, drain_y)
        via(cell, "Metal1", "Metal2", x + upper["left"], drain_y)
        rail(cell, "Metal2", x + upper["left"] - 0.145, TRUNK[net] + 0.145, drain_y)
        via(cell, "Metal2", "Metal3", TRUNK[net], drain_y)
        strip(cell, right - 0.08, row + 0.66, ring_top + 0.25)
        box(cell, "Metal1", x + upper["right"] - 0.08, row + 0.07, left + 0.1, row + 0.23)

        # Follower over the upper device, its source on the upper's middle-node
        # strip and its gate joined to the capacitor strip. VDDA comes down
        # from the well ring on Metal3.
        fx = x + upper["right"] - follower["left"]
        place(cell, follower["cell"], fx, follower_row)
        strip(cell, x + upper["right"], row, follower_row + follower["top"])
        gx, pad = gate_contact(cell, follower, fx, follower_row, above=True, reach=0.35)
        box(cell, "Metal1", x + upper["left"] - 0.08, pad - 0.08, gx, pad + 0.08)
        supply = fx + follower["right"]
        via(cell, "Metal1", "Metal3", supply, follower_row + 0.15)
        patch(cell, "Metal1", supply, follower_row + 0.15)
        patch(cell, "Metal2", supply, follower_row + 0.15)
        box(cell, "Metal3", supply - 0.15, follower_row + 0.15, supply + 0.15, well_ring)
        via(cell, "Metal1", "Metal3", supply, well_ring)
        patch(cell, "Metal2", supply, well_ring)

    # The gate rails run under the other reset's drain rail, and without this
    # VSS rail over them RST1 put 0.08 fF on C2, so a lone edge of RST1 moved
    # the held C2 by about 0.1 fC.
    rail(cell, "Metal2", 1.5, 25.3, screen, 0.2)
    for x in (1.75, 25.05):
        via(cell, "Metal1", "Metal2", x, screen)

    # VSS rail between the two drain rails
    shield = (drains["C1"] + drains["C2"]) / 2
    rail(cell, "Metal2", lefts[1] + upper["left"] - 0.6, TRUNK["VSS"] + 0.145, shield)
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
    box(cell, "Metal3", x - 0.15, 17.75, x + 0.15, bridge[0] + 0.15)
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


# ================================================================== comparator
# Every device is a PCell of its own. Each row has its gates joined in a
# channel on one side and its sources and drains taken on Metal1 strips to
# Metal2 tracks in a channel on the other. Metal3 risers join a net's tracks
# in different channels, and Metal4 columns carry the supplies.
TRACK = 0.6      # pitch of the Metal2 tracks in a channel
SPACE = 0.8      # between devices in a row
GROUP = 3.0      # between wells of different nets in one row
APART = 1.6      # between a well and devices in the substrate

# name: kind, w, l, ng, drain, gate, source. XP3 is drawn in two halves
# with a tie between them, for the latch-up rule.
DEVICES = {
    "XN1":  ("nmos", "1u", "2u", 1, "bias", "VBN", "VSS"),
    "XP1":  ("pmos", "0.5u", "0.5u", 1, "bias", "bias", "VDDA"),
    "XN2":  ("nmos", "1u", "8u", 1, "cascode", "VBN", "VSS"),
    "XP2":  ("pmos", "0.5u", "16u", 1, "cascode", "cascode", "VDDA"),
    "XP3.1": ("pmos", "10u", "10u", 2, "VDDA", "bias", "VDDA"),
    "XP3.2": ("pmos", "10u", "10u", 2, "VDDA", "bias", "VDDA"),
    "XP4":  ("pmos", "8u", "10u", 2, "VDDA", "cascode", "VDDA"),
    "XP37": ("pmos", "12u", "0.5u", 2, "EN", "bias", "EN"),
    "XP38": ("pmos", "1u", "0.13u", 2, "sleep", "cascode", "sleep"),
    "XN3":  ("nmos", "0.3u", "1u", 1, "sleep", "EN", "VSS"),
    "XP5":  ("pmos", "0.3u", "1u", 1, "sleep", "EN", "VDDA"),
    "XN5":  ("nmos", "0.3u", "0.13u", 1, "wake", "sleep", "VSS"),
    "XP7":  ("pmos", "0.6u", "0.13u", 1, "wake", "sleep", "VDDA"),
    "XN4":  ("nmos", "0.3u", "0.13u", 1, "arm_n", "ARM", "VSS"),
    "XP6":  ("pmos", "0.6u", "0.13u", 1, "arm_n", "ARM", "VDDA"),
    "XP12": ("pmos", "32u", "0.5u", 4, "top", "bias", "VDDA"),
    "XP13": ("pmos", "16u", "0.25u", 2, "tail", "tail_gate", "top"),
    "XP39": ("pmos", "1u", "0.13u", 1, "tail_gate", "sleep", "cascode"),
    "XP14": ("pmos", "0.3u", "1u", 1, "tail_gate", "wake", "VDDA"),
    "XN12": ("nmos", "0.3u", "0.13u", 1, "tail", "sleep", "VSS"),
    "XN13": ("nmos", "0.5u", "0.13u", 1, "gainp", "dir_n", "outm"),
    "XN14": ("nmos", "0.5u", "0.13u", 1, "gainm", "dir_n", "outp"),
    "XN15": ("nmos", "0.5u", "0.13u", 1, "gainp", "DIR", "outp"),
    "XN16": ("nmos", "0.5u", "0.13u", 1, "gainm", "DIR", "outm"),
    "XN17": ("nmos", "0.3u", "0.13u", 1, "dir_n", "DIR", "VSS"),
    "XP17": ("pmos", "0.6u", "0.13u", 1, "dir_n", "DIR", "VDDA"),
    "XP18": ("pmos", "10u", "0.5u", 2, "gain_top", "bias", "VDDA"),
    "XP19": ("pmos", "1u", "0.13u", 2, "gain_tail", "sleep", "gain_top"),
    "XP20": ("pmos", "12u", "1u", 2, "midm", "gainp", "gain_tail"),
    "XP21": ("pmos", "12u", "1u", 2, "midp", "gainm", "gain_tail"),
    "XN18": ("nmos", "8u", "2u", 2, "midm", "midm", "VSS"),
    "XN19": ("nmos", "8u", "2u", 2, "midp", "midp", "VSS"),
    "XN20": ("nmos", "4.8u", "2u", 2, "midm", "midp", "VSS"),
    "XN21": ("nmos", "4.8u", "2u", 2, "midp", "midm", "VSS"),
    "XN9":  ("nmos", "0.3u", "0.13u", 1, "midm", "sleep", "VSS"),
    "XN10": ("nmos", "0.3u", "0.13u", 1, "midp", "sleep", "VSS"),
    "XP22": ("pmos", "5u", "0.5u", 2, "fast_top", "bias", "VDDA"),
    "XP23": ("pmos", "1u", "0.13u", 2, "fast_tail", "sleep", "fast_top"),
    "XP24": ("pmos", "8u", "0.5u", 2, "fastp", "midm", "fast_tail"),
    "XP25": ("pmos", "8u", "0.5u", 2, "fastm", "midp", "fast_tail"),
    "XP26": ("pmos", "2.5u", "0.5u", 2, "latch_top", "bias", "VDDA"),
    "XP27": ("pmos", "1u", "0.13u", 2, "latch_tail", "sleep", "latch_top"),
    "XP28": ("pmos", "1u", "0.13u", 2, "latchm", "fastp", "latch_tail"),
    "XP29": ("pmos", "1u", "0.13u", 2, "latchp", "fastm", "latch_tail"),
    "XN22": ("nmos", "0.3u", "0.5u", 1, "latchm", "latchm", "VSS"),
    "XN23": ("nmos", "0.3u", "0.5u", 1, "latchp", "latchp", "VSS"),
    "XN24": ("nmos", "0.4u", "0.5u", 1, "latchm", "latchp", "VSS"),
    "XN25": ("nmos", "0.4u", "0.5u", 1, "latchp", "latchm", "VSS"),
    "XN26": ("nmos", "0.3u", "0.13u", 1, "latchp", "arm_n", "VSS"),
    "XN7":  ("nmos", "0.3u", "0.13u", 1, "latchp", "late", "VSS"),
    "XN8":  ("nmos", "4u", "4u", 1, "VSS", "late", "VSS"),
    "XN27": ("nmos", "0.6u", "0.5u", 1, "trip_n", "latchp", "VSS"),
    "XP30": ("pmos", "1u", "0.5u", 1, "trip_n", "bias", "VDDA"),
    "XN28": ("nmos", "0.3u", "0.13u", 1, "state", "trip_n", "stack1"),
    "XN29": ("nmos", "0.3u", "0.13u", 1, "stack1", "state_n", "VSS"),
    "XP32": ("pmos", "0.3u", "0.13u", 1, "state", "trip_n", "VDDA"),
    "XP33": ("pmos", "0.3u", "0.13u", 1, "state", "state_n", "VDDA"),
    "XN30": ("nmos", "0.3u", "0.13u", 1, "state_n", "ARM", "stack2"),
    "XN31": ("nmos", "0.3u", "0.13u", 1, "stack2", "state", "VSS"),
    "XP34": ("pmos", "0.3u", "0.13u", 1, "state_n", "ARM", "VDDA"),
    "XP35": ("pmos", "0.3u", "0.13u", 1, "state_n", "state", "VDDA"),
    "XN32": ("nmos", "0.3u", "0.13u", 1, "OUT", "state_n", "VSS"),
    "XP36": ("pmos", "0.6u", "0.13u", 1, "OUT", "state_n", "VDDA"),
    "XP40": ("pmos", "2u", "1.2u", 2, "VDDA", "fastp", "VDDA"),
    "XP41": ("pmos", "2u", "1.2u", 2, "VDDA", "fastm", "VDDA"),
}

# Rows from the top down. The analog rows face the channel that carries the
# preamp outputs (gain_n.sd), the pMOS row from above with its strips turned
# down, and the latch with its detector and state sits over them; the bias
# and logic rows lie below. A well entry starts a well of its own on that
# net, a tap ties the well or the substrate to the net named, and a space
# leaves room for XR3 and XR4, which hang from the output channel. The
# buffer's gate capacitors XP40 and XP41 close the pairs row in a VDDA well of
# their own, with their gates on the outer tracks of pairs.gate, spaced to keep
# the buffer load low. Placed ahead of XP28 and XP29 they would move the latch
# routing, and the ARM track would then couple to the bias of the tail mirror.
FAST_WIDTH = 16.2
ROWS = [
    ("latch", False, [("well", "latch_tail"), ("tap", "latch_tail"), "XP28", "XP29",
                      ("well", None), ("tap", "VSS"), "XN22", "XN24", "XN25", "XN23", "XN26", "XN7", "XN27", "XN28",
                      ("well", "VDDA"), "XP30", "XP32", "XP33", "XP34", "XP35", "XP36", ("tap", "VDDA"),
                      ("well", None), "XN29", "XN30", "XN31", "XN32", ("tap", "VSS")]),
    ("pairs", True, [("well", "fast_tail"), ("tap", "fast_tail"), "XP24", "XP25",
                     ("well", "VDDA"), ("tap", "VDDA"), "XP22", "XP23", "XP26", "XP27", "XP18", "XP19",
                     ("well", "gain_tail"), ("tap", "gain_tail"), "XP20", "XP21",
                     ("well", "VDDA"), ("tap", "VDDA"), "XP40", "XP41"]),
    ("gain_n", False, [("space", FAST_WIDTH), ("tap", "VSS"), "XN13", "XN15", "XN16", "XN14", "XN18", "XN19",
                       "XN20", "XN21", "XN9", "XN10", ("tap", "VSS")]),
    ("logic_n", False, [("space", FAST_WIDTH), ("tap", "VSS"), "XN17", "XN12", "XN3", "XN5", "XN4",
                        ("tap", "VSS")]),
    ("logic_p", False, [("space", FAST_WIDTH), ("well", "VDDA"), ("tap", "VDDA"), "XP17", "XP5", "XP7", "XP14",
                        "XP39", "XP6", ("tap", "VDDA")]),
    ("mirrors", False, [("well", "VDDA"), ("tap", "VDDA"), "XP13", "XP12", "XP1", "XP2",
                        "XP37", "XP38", ("tap", "VDDA"), "XP4", ("tap", "VDDA")]),
    ("bias_n", False, [("tap", "VSS"), "XN1", "XN2", "XN8", ("tap", "VSS")]),
    ("caps", False, [("well", "VDDA"), ("tap", "VDDA"), "XP3.1", ("tap", "VDDA"), "XP3.2",
                     ("tap", "VDDA")]),
]

# Tracks of each channel from the row outwards, each a list of nets that
# share it end to end
TRACKS = {
    "gain_n.sd": [["outp"], ["tail"], ["outm"], ["fastp", "gainp", "midm"], ["VSS"],
                  ["fastm", "gainm", "midp"]],
    "gain_n.gate": [["DIR", "midp"], ["dir_n", "midm"], ["sleep"]],
    "pairs.sd": [["VDDA"], ["fast_top", "latch_top", "gain_top"], ["latch_tail"], ["fast_tail", "gain_tail"],
                 ["fastp", "midm"], ["fastm", "midp"]],
    "pairs.gate": [["bias"], ["sleep"], ["gainp"], ["midm"], ["gainm"], ["midp"], [], ["fastm"], [], ["fastp"]],
    "latch.sd": [["latchm", "trip_n"], ["VSS"], ["latchp"], [], ["VDDA"], ["latch_tail", "stack1"],
                 ["state_n"], ["state", "stack2"], ["OUT"]],
    "latch.gate": [["fastp", "latchm", "trip_n"], ["sleep"], ["fastm", "latchp", "state"], [], ["bias"],
                   ["ARM"], ["arm_n"], ["late"], ["state_n"]],
    "logic_n.sd": [["tail"], ["VSS"], ["dir_n"], ["sleep"], ["wake"], ["arm_n"]],
    "logic_n.gate": [["DIR"], ["sleep"], ["EN"], ["wake"], ["ARM"]],
    "logic_p.sd": [["VDDA"], ["dir_n"], ["sleep"], ["wake"], ["tail_gate"], ["cascode"], ["arm_n"]],
    "logic_p.gate": [["DIR"], ["EN"], ["sleep"], ["wake"], ["ARM"]],
    "mirrors.sd": [["top", "bias", "cascode"], ["VDDA"], ["tail"], ["EN"], ["sleep"]],
    "mirrors.gate": [["tail_gate"], ["cascode"], ["bias"]],
    "bias_n.sd": [["VSS"], ["bias", "cascode"]],
    "bias_n.gate": [["VBN"], ["late"]],
    "caps.sd": [["VDDA"]],
    "caps.gate": [["bias"], ["sleep"], ["late"]],
    "pair": [["VDDA"]],
}

# Fixed columns west of the rows: the tail riser on Metal3 and the supply
# columns on Metal4. Every other net that lands in more than one channel
# gets a Metal3 riser placed by place_risers().
RISERS = {"tail": (212.8, "Metal3"), "VSS": (213.8, "Metal4"), "VDDA": (215.0, "Metal4")}

# Risers of these nets keep two pitches from those of every other net, as
# the switched nets would otherwise kick one side of a pair alone.
QUIET = {"bias", "cascode", "fastm", "fastp", "gainm", "gainp", "latch_tail", "latchm", "latchp", "midm", "midp"}

CHANNELS = {}    # channel: first track, step outwards
PINS = {}        # channel: net: landing points
MISSING = []


def channel_y(channel, net):
    first, step = CHANNELS[channel]
    for index, nets in enumerate(TRACKS.get(channel, [])):
        if net in nets:
            return first + step * index * TRACK
    MISSING.append((channel, net))
    return None


def land(cell, channel, net, x, y):
    """Metal1 strip from y to the net's track in the channel, and its via."""
    PINS.setdefault(channel, {}).setdefault(net, []).append(x)
    target = channel_y(channel, net)
    if target is None:
        return
    strip(cell, x, y, target)
    via(cell, "Metal1", "Metal2", x, target)


def strip_nets(ng, drain, source):
    return [source if index % 2 == 0 else drain for index in range(ng + 1)]


def finger(entry):
    kind, w, l, ng = entry[:4]
    return float(w.rstrip("u")) / ng


def row_height(items):
    return max(max(finger(DEVICES[item]) for item in items if isinstance(item, str)), 1.0)


def device_row(cell, name, flip, items, x0, base):
    """One row with its gates on the side of base and its strips on the other.

    A row that is not flipped has base at the bottom of its devices."""
    side = -1 if flip else 1
    height = row_height(items)
    CHANNELS[name + ".sd"] = (base + side * (height + 0.7), side)
    CHANNELS[name + ".gate"] = (base - side * 1.0, -side)
    far = base + side * height
    x, wells, well = x0, [], None
    for item in items:
        if isinstance(item, tuple) and item[0] == "well":
            if well is not None:
                wells.append((well[0], well[1], x - SPACE))
                x += (GROUP if well[0] and item[1] else APART) - SPACE
            well = (item[1], x)
            continue
        if isinstance(item, tuple) and item[0] == "space":
            x += item[1]
            continue
        if isinstance(item, tuple) and item[0] == "tap":
            tap = "ptap1" if item[1] == "VSS" else "ntap1"
            width = 0.5 if item[1] == "VSS" else 1.0
            place(cell, device(tap, w=f"{width}u", l=f"{height}u"), x, min(base, far))
            land(cell, name + ".sd", item[1], x + width / 2, far - side * 0.3)
            x += width + SPACE
            continue
        kind_, w, l, ng, drain, gate, source = DEVICES[item]
        part = mos(kind_, w, l, ng)
        cell.insert(pya.CellInstArray(part["cell"].cell_index(), pya.Trans(0, flip, nm(x), nm(base))))
        strips = sorted({round(shape.dbbox().center().x, 3) for shape in part["cell"].each_shape(layer("Metal1"))})
        end = base + side * finger(DEVICES[item])
        for sx, net in zip(strips, strip_nets(ng, drain, source)):
            land(cell, name + ".sd", net, x + sx, end - side * 0.1)

        # gates joined by a poly bar beside the row, one contact at the middle
        poly = [shape.dbbox() for shape in part["cell"].each_shape(layer("GatPoly"))]
        left, right = min(p.left for p in poly), max(p.right for p in poly)
        box(cell, "GatPoly", x + left, base - side * 0.6, x + right, base - side * 0.18)
        centre = x + round((strips[0] + strips[-1]) / 2, 3)
        via(cell, "GatPoly", "Metal1", centre, base - side * 0.39)
        land(cell, name + ".gate", gate, centre, base - side * 0.39)
        x += part["end"] + SPACE
    if well is not None:
        wells.append((well[0], well[1], x - SPACE))
    for net, x1, x2 in wells:
        if net is not None:
            box(cell, "NWell", x1 - 0.5, min(base, far) - 0.5, x2 + 0.5, max(base, far) + 0.5)
    return x - SPACE


def tracks(cell):
    """Metal2 tracks of every channel, each from its first to its last landing."""
    for channel, nets in PINS.items():
        for net in nets:
            if net in RISERS:
                nets[net].append(RISERS[net][0])
        for index, shared in enumerate(TRACKS.get(channel, [])):
            spans = sorted((min(nets[net]) - 0.15, max(max(nets[net]) + 0.15, min(nets[net]) + 0.45), net)
                           for net in shared if net in nets)
            for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                assert start - end >= 0.5, f"{first} and {second} overlap in {channel}"
            for x1, x2, net in spans:
                y = channel_y(channel, net)
                box(cell, "Metal2", x1, y - 0.15, x2, y + 0.15)


def riser_span(net):
    channels = [channel for channel, nets in PINS.items() if net in nets]
    ys = [y for y in (channel_y(channel, net) for channel in channels) if y is not None]
    return (min(ys), max(ys)) if ys else None


def place_risers():
    """A column for every net in several channels, at one of its own landings.

    The landing that stretches the net's tracks least is taken, or a track
    pitch to either side of one, where no other riser comes within a pitch
    (two between a quiet net and another)."""
    placed = [(x, *riser_span(net), net) for net, (x, _) in RISERS.items() if riser_span(net)]
    wanted = [net for net in sorted({net for nets in PINS.values() for net in nets})
              if net not in RISERS and sum(net in nets for nets in PINS.values()) > 1]
    for net in sorted(wanted, key=lambda net: -(riser_span(net)[1] - riser_span(net)[0])):
        y1, y2 = riser_span(net)
        landings = [nets[net] for nets in PINS.values() if net in nets]

        def stretch(x):
            return sum(max(min(xs) - x, x - max(xs), 0.0) for xs in landings)

        spots = sorted({round(x + step * TRACK, 3) for xs in landings for x in xs for step in (0, -1, 1, -2, 2)},
                       key=lambda x: (round(stretch(x), 3), x))

        def clear(x, other):
            pitches = 1 if (net in QUIET) == (other[3] in QUIET) else 2
            return abs(x - other[0]) > pitches * TRACK - 0.001 or y1 > other[2] + 0.5 or other[1] > y2 + 0.5

        free = [x for x in spots if all(clear(x, other) for other in placed)]
        if not free:
            MISSING.append(("riser", net))
            continue
        RISERS[net] = (free[0], "Metal3")
        placed.append((free[0], y1, y2, net))


def risers(cell):
    """One riser for every net in several channels, with a via to each track."""
    for net, (x, metal) in RISERS.items():
        channels = [channel for channel, nets in PINS.items() if net in nets]
        ys = [y for y in (channel_y(channel, net) for channel in channels) if y is not None]
        if not ys:
            continue
        width = 0.3 if metal == "Metal3" else 0.8
        box(cell, metal, x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)
        for y in ys:
            via(cell, "Metal2", metal, x, y)
            if metal == "Metal4":
                patch(cell, "Metal3", x, y)


def input_pair(cell, cx, cy):
    """XP15 and XP16 in two rows, A B B A over B A A B between dummies.

    The upper row and its wiring are the lower row turned half about the
    centre, with the two halves of the pair exchanged, so INP and INM carry
    the same wiring."""
    unit = mos("pmos", "24u", "0.75u", 2)
    pitch = unit["end"] + SPACE
    lefts = [(index - 3) * pitch + SPACE / 2 for index in range(6)]
    order = ["dummy", "XP15", "XP16", "XP16", "XP15", "dummy"]
    nets = {"XP15": ("outp", "INP"), "XP16": ("outm", "INM"), "dummy": ("VDDA", "VDDA")}
    top, bottom = -2.4, -14.4
    middle = {"VDDA": 0.0, "outm": -0.6, "tail": -1.2, "outp": -1.8}
    gates = {"INP": -15.6, "VDDA": -16.2, "INM": -16.8}
    riser = {"outp": lefts[5] + unit["end"] + 0.6, "INP": lefts[5] + unit["end"] + 1.2}
    edge = riser["INP"] + 0.6

    for turn in (False, True):
        def point(x, y):
            return (cx - x, cy - y) if turn else (cx + x, cy + y)

        def shape(name, x1, y1, x2, y2):
            (a, b), (c, d) = point(x1, y1), point(x2, y2)
            box(cell, name, a, b, c, d)

        def hole(bottom_layer, top_layer, x, y):
            via(cell, bottom_layer, top_layer, *point(x, y))

        for left, name in zip(lefts, order):
            drain, gate = nets[name]
            x, y = point(left, bottom)
            rotation = 2 if turn else 0
            cell.insert(pya.CellInstArray(unit["cell"].cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))
            for offset, net in zip((0.15, 1.28, 2.41), ("tail", drain, "tail")):
                net = "VDDA" if name == "dummy" else net
                shape("Metal1", left + offset - 0.08, top - 0.1, left + offset + 0.08, middle[net])
                hole("Metal1", "Metal2", left + offset, middle[net])
            shape("GatPoly", left + 0.34, bottom - 0.6, left + 2.22, bottom - 0.18)
            hole("GatPoly", "Metal1", left + 1.28, bottom - 0.39)
            shape("Metal1", left + 1.2, bottom - 0.39, left + 1.36, gates[gate])
            hole("Metal1", "Metal2", left + 1.28, gates[gate])

        # tracks, with the lower row's nets; the turn gives the upper row's
        centres = {name: [left + 1.28 for left, item in zip(lefts, order) if item == name] for name in nets}
        spans = {
            (middle["tail"], "tail"): (lefts[1] + 0.15, lefts[4] + 2.41),
            (middle["outp"], "outp"): (centres["XP15"][0], riser["outp"]),
            (middle["outm"], "outm"): (-riser["outp"], centres["XP16"][-1]),
            (middle["VDDA"], "VDDA"): (-edge - 0.5, edge + 0.5),
            (gates["INP"], "INP"): (centres["XP15"][0], riser["INP"]),
            (gates["INM"], "INM"): (-riser["INP"], centres["XP16"][-1]),
            (gates["VDDA"], "VDDA"): (-edge - 0.5, edge + 0.5),
        }
        for (y, net), (x1, x2) in spans.items():
            shape("Metal2", x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)

        # risers of the lower row's outp and INP to the upper row's
        for net, low, high in (("outp", middle["outp"], -middle["outm"]), ("INP", gates["INP"], -gates["INM"]),
                               ("tail", middle["tail"], -middle["tail"])):
            x = 0.0 if net == "tail" else riser[net]
            shape("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
            hole("Metal2", "Metal3", x, low)
            hole("Metal2", "Metal3", x, high)

        # capacitor entry from its TopMetal1 stub
        hole("Metal2", "TopMetal1", -ENTRY_OFFSET, gates["INM"])
        for metal in ("Metal3", "Metal4"):
            patch(cell, metal, *point(-ENTRY_OFFSET, gates["INM"]))

    # well tie ring on VDDA, joined to the VDDA tracks at both sides
    ring(cell, "ntap1", cx - edge - 1.0, cy - 18.4, cx + edge + 1.0, cy + 18.4, 1.0)
    box(cell, "NWell", cx - edge - 1.3, cy - 18.7, cx + edge + 1.3, cy + 18.7)
    for y in (middle["VDDA"], gates["VDDA"], -gates["VDDA"]):
        for x in (cx - edge - 0.5, cx + edge + 0.5):
            via(cell, "Metal1", "Metal2", x, cy + y)

    # east ends of the upper row's tracks, where the outputs leave
    return {"VDDA": cx + edge + 0.5, "outp": cx + riser["outp"], "tail": cx - lefts[1] - 0.15,
            "outm": cx - centres["XP15"][0]}


def reach(channel, net, x):
    """A landing that some other wire makes, so the track only has to reach it."""
    PINS.setdefault(channel, {}).setdefault(net, []).append(x)


def load_pair(cell, kind, length, segments, x0, y0, channel, nets, ends="T"):
    """Two resistors of series segments, A B B A ..., between dummies.

    Both ends of each resistor are heads on the side of the channel; segments
    next to each other are joined on Metal1 and the others on Metal2 over the
    segments between."""
    master = device(kind, w="0.5u", l=f"{length}u", b=0)
    pitch = 1.6
    order = ["dummy"] + ["A", "B", "B", "A"] * (segments // 2) + ["dummy"]
    heads = {"T": y0 + length + 0.28, "B": y0 - 0.28}
    for index, name in enumerate(order):
        x = x0 + index * pitch
        place(cell, master, x, y0)
        if name == "dummy":
            strip(cell, x + 0.25, heads["B"], heads["T"])
            land(cell, channel, "VSS", x + 0.25, heads[ends])
    for name, net in zip("AB", nets):
        positions = [index for index, item in enumerate(order) if item == name]
        land(cell, channel, net, x0 + positions[0] * pitch + 0.25, heads[ends])
        side = "B" if ends == "T" else "T"
        for first, second in zip(positions, positions[1:]):
            x1, x2 = x0 + first * pitch + 0.25, x0 + second * pitch + 0.25
            if second - first == 1:
                box(cell, "Metal1", x1, heads[side] - 0.15, x2, heads[side] + 0.15)
            else:
                for x in (x1, x2):
                    via(cell, "Metal1", "Metal2", x, heads[side])
                rail(cell, "Metal2", x1 - 0.145, x2 + 0.145, heads[side])
            side = "T" if side == "B" else "B"
        land(cell, channel, "VSS", x0 + positions[-1] * pitch + 0.25, heads[ends])
    return x0 + (len(order) - 1) * pitch + 0.7


def series(cell, kind, length, segments, x0, y0, channel, nets):
    """One resistor of an even number of segments, both ends on the channel above."""
    master = device(kind, w="0.5u", l=f"{length}u", b=0)
    pitch = 1.6
    heads = (y0 - 0.28, y0 + length + 0.28)
    centres = [x0 + index * pitch + 0.25 for index in range(segments)]
    for x in centres:
        place(cell, master, x - 0.25, y0)
    for index, (x1, x2) in enumerate(zip(centres, centres[1:])):
        y = heads[index % 2]
        box(cell, "Metal1", x1, y - 0.15, x2, y + 0.15)
    land(cell, channel, nets[0], centres[0], heads[1])
    land(cell, channel, nets[1], centres[-1], heads[1])
    return heads[0]


PAIR_CENTRE = (181.0, 24.0)   # on the line midway between the C1 and C2 buses
ENTRY_OFFSET = 2.65           # C1 enters this far left of the centre, C2 as far right
LOADS = 196.0                 # first dummy of XR1 and XR2, under the output channel
LOAD_SEGMENT = 27.5           # four segments of each of XR1 and XR2
DELAY_SEGMENT = 8.0           # eight segments of XR5
ROW_LEFT = 217.2
ROW_GAP = 1.2
PORTS = {"VBN": "bias_n.gate", "EN": "logic_n.gate", "DIR": "logic_n.gate", "ARM": "logic_n.gate",
         "OUT": "latch.sd"}


def channel_depth(channel):
    return (max(len(TRACKS.get(channel, [])), 1) - 1) * TRACK


def rows(cell):
    """The analog rows round the output channel, then the others downwards."""
    cy = PAIR_CENTRE[1]
    table = {name: (flip, items) for name, flip, items in ROWS}
    east = ROW_LEFT

    flip, items = table["gain_n"]
    base = cy + 0.6 - 0.7 - row_height(items)
    east = max(east, device_row(cell, "gain_n", flip, items, ROW_LEFT, base))
    ceiling = CHANNELS["gain_n.gate"][0] - channel_depth("gain_n.gate") - 0.3 - ROW_GAP

    flip, items = table["pairs"]
    first = cy + 0.6 + channel_depth("gain_n.sd") + 0.3 + ROW_GAP + channel_depth("pairs.sd")
    east = max(east, device_row(cell, "pairs", flip, items, ROW_LEFT, first + 0.7 + row_height(items)))

    flip, items = table["latch"]
    last = CHANNELS["pairs.gate"][0] + channel_depth("pairs.gate") + 0.3 + ROW_GAP
    east = max(east, device_row(cell, "latch", flip, items, ROW_LEFT, last + channel_depth("latch.gate") + 1.0))
    roof = CHANNELS["latch.sd"][0] + channel_depth("latch.sd")

    for name, flip, items in ROWS[3:]:
        first = ceiling - channel_depth(name + ".sd")
        east = max(east, device_row(cell, name, flip, items, ROW_LEFT, first - 0.7 - row_height(items)))
        ceiling = CHANNELS[name + ".gate"][0] - channel_depth(name + ".gate") - 0.3 - ROW_GAP
    return east, ceiling + ROW_GAP, roof


def comparator_block():
    cell = layout.create_cell("imtick_comparator")
    cx, cy = PAIR_CENTRE
    east, floor, roof = rows(cell)

    # input pair, its outputs into the gain_n.sd channel and VDDA on a track of its own
    exits = input_pair(cell, cx, cy)
    for net in ("outp", "tail", "outm"):
        reach("gain_n.sd", net, exits[net])
    CHANNELS["pair"] = (cy, 1)
    reach("pair", "VDDA", exits["VDDA"])

    # XR1 and XR2 under the output channel west of the rows, XR3 and XR4
    # under it at the start of the gain_n row, XR5 under the caps row. The
    # heads of XR1 and XR2 sit 0.62 um below the pair's VDDA track, so the
    # Metal2 join over them keeps its spacing to that track.
    heads = CHANNELS["gain_n.sd"][0] - 1.0
    loads = cy - 0.62 - 0.28 - LOAD_SEGMENT
    load_pair(cell, "rppd", LOAD_SEGMENT, 4, LOADS, loads, "gain_n.sd", ("outp", "outm"))
    load_pair(cell, "rhigh", 13.75, 4, ROW_LEFT + 0.2, heads - 0.28 - 13.75, "gain_n.sd", ("fastp", "fastm"))
    heads = CHANNELS["caps.gate"][0] - channel_depth("caps.gate") - 1.0
    low = series(cell, "rhigh", DELAY_SEGMENT, 8, ROW_LEFT + 0.5, heads - 0.28 - DELAY_SEGMENT, "caps.gate",
                 ("sleep", "late"))
    floor = min(floor, low - 1.0)
    top = roof + 0.15

    # substrate rings on VSS round the rows and round XR1 and XR2, tied where
    # the VSS tracks cross them
    rows_ring = (ROW_LEFT - 1.3, floor - 1.2, east + 1.3, top + 1.2)
    loads_ring = (LOADS - 1.4, loads - 1.8, LOADS + 16.1, cy + 3.9)
    for x1, y1, x2, y2 in (rows_ring, loads_ring):
        ring(cell, "ptap1", x1, y1, x2, y2, 0.5)
    for channel, nets in PINS.items():
        if "VSS" not in nets:
            continue
        y = channel_y(channel, "VSS")
        if y is None:
            continue
        crossings = [rows_ring[0] + 0.25] + ([loads_ring[2] - 0.25] if channel == "gain_n.sd" else [])
        for x in crossings:
            via(cell, "Metal1", "Metal2", x, y)
            reach(channel, "VSS", x)
    east += 2.5
    for net, channel in PORTS.items():
        reach(channel, net, east)

    place_risers()
    tracks(cell)
    risers(cell)
    if MISSING:
        raise AssertionError(f"not routed: {sorted(set(MISSING))}")
    return cell, east, floor - 1.2


# ================================================================== core
ARRAY = (38.0, -14.055)                 # origin of the capacitor array
C1_BUS, C2_BUS = -20.235, 68.235        # centres of the TopMetal1 buses
SUPPLY = {"VDDA": "Metal3", "VSS": "Metal2"}
ENTRY = {"C1": PAIR_CENTRE[0] - ENTRY_OFFSET, "C2": PAIR_CENTRE[0] + ENTRY_OFFSET}


def bus(cell, x1, y1, x2, y2):
    """TopMetal1 wire of minimum width between two points on one axis."""
    half = 0.82
    box(cell, "TopMetal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def core_floorplan(steering, capacitors, comparator, bottom):
    cell = layout.create_cell("imtick_core")
    place(cell, steering, 0, 0)
    place(cell, capacitors, *ARRAY)
    place(cell, comparator, 0, 0)
    exit_x = ARRAY[0] + gap(2)
    cy = PAIR_CENTRE[1]

    # C1 along the bottom and C2 along the top, to the steering and to the
    # input pair. C2 enters 5.3 um further on, which makes up the 0.5 fF that
    # the steering's wiring adds to C1 over C2.
    bus(cell, TRUNK["C1"], C1_BUS, ENTRY["C1"], C1_BUS)
    bus(cell, TRUNK["C1"], C1_BUS, TRUNK["C1"], 11.3)
    via(cell, "Metal3", "TopMetal1", TRUNK["C1"], 11.3, 2, 2)
    bus(cell, ENTRY["C1"], C1_BUS, ENTRY["C1"], cy - 16.8)
    bus(cell, TRUNK["C2"], C2_BUS, ENTRY["C2"], C2_BUS)
    bus(cell, TRUNK["C2"], C2_BUS, TRUNK["C2"], 37.2)
    via(cell, "Metal3", "TopMetal1", TRUNK["C2"], 37.2, 2, 2)
    bus(cell, ENTRY["C2"], C2_BUS, ENTRY["C2"], cy + 16.8)

    # The supply rails lie more than 8 um below the C1 bus, beyond the side
    # halo of the extraction, so they give C1 no load that C2 lacks. VDDA comes
    # down on Metal3 and VSS on Metal2, so each crosses the other's rail.
    rails = {"VDDA": min(-30.0, bottom - 2.0), "VSS": min(-32.0, bottom - 4.0)}
    columns = {net: RISERS[net][0] for net in SUPPLY}
    for name, metal in SUPPLY.items():
        y = rails[name]
        box(cell, metal, 0, y - 0.5, columns[name] + 0.5, y + 0.5)
        lowest = min(channel_y(channel, name) for channel, nets in PINS.items() if name in nets)
        box(cell, "Metal4", columns[name] - 0.4, y, columns[name] + 0.4, lowest)
        via(cell, metal, "Metal4", columns[name], y, 2, 2)
    vdda, vss = rails["VDDA"], rails["VSS"]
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
    return cell, exit_x, rails


def core_labels(cell, steering_ports, exit_x, east, rails):
    for name, y in steering_ports.items():
        label(cell, "Metal2", name, 0.2, y)
    for name, metal in SUPPLY.items():
        label(cell, metal, name, 0.2, rails[name])
    for name, channel in PORTS.items():
        label(cell, "Metal2", name, east, channel_y(channel, name))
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
comparator, east, bottom = comparator_block()
core, exit_x, rails = core_floorplan(steering, capacitors, comparator, bottom)
core_labels(core, ports, exit_x, east, rails)
write(core, os.path.join(OUT, "imtick_core.gds"))
