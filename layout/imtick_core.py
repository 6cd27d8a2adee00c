# ------------------------------------------------------------------------------
# imtick_core.py  drawn core of imtick from the kit's PCells
# ------------------------------------------------------------------------------
import os

import pya

OUT = globals().get("out", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Comment": (63, 0),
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


def place(cell, master, x, y, mirror=False):
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(0, mirror, nm(x), nm(y))))


def extent(master, name):
    found = master.dbbox_per_layer(layer(name))
    return found.left, found.bottom, found.right, found.top


def via(cell, bottom, top, x, y, columns=1, rows=1):
    place(cell, device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                       vt1_columns=1, vt1_rows=1), x, y)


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


def capacitor_array():
    cell = layout.create_cell("imtick_capacitors")
    unit = device("cmim", w=UNIT, l=UNIT)
    for row in range(4):
        for column in range(6):
            place(cell, unit, column * PITCH, row * PITCH)

    # shared bottom plate, VSS
    box(cell, "Metal5", -3.5, -3.5, 5 * PITCH + 19.25, 3 * PITCH + 19.25)

    # dummy top plates tied to the bottom plate outside the ring
    def tie(x, y):
        box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    middle = 7.875
    for column in range(6):
        for row, outward in ((0, -1), (3, 1)):
            x, edge = column * PITCH + middle, row * PITCH + (PLATE[0] if outward < 0 else PLATE[1])
            box(cell, "TopMetal1", x - 0.82, edge, x + 0.82, edge + outward * 2.4)
            tie(x, edge + outward * 1.9)
    for row in (1, 2):
        for column, outward in ((0, -1), (5, 1)):
            y, edge = row * PITCH + middle, column * PITCH + (PLATE[0] if outward < 0 else PLATE[1])
            box(cell, "TopMetal1", edge, y - 0.82, edge + outward * 2.4, y + 0.82)
            tie(edge + outward * 1.9, y)

    def gap(index):
        """Centre of the wiring gap after column or row index."""
        return index * PITCH + PLATE[1] + (PITCH - PLATE[1] + PLATE[0]) / 2

    half = 0.82
    # C2: the top middle pair joined, the bottom corners reached over the middle row gap
    box(cell, "TopMetal1", 2 * PITCH + PLATE[1], 2 * PITCH + 4, 3 * PITCH + PLATE[0], 2 * PITCH + 8)
    box(cell, "TopMetal1", gap(2) - half, 2 * PITCH + 4, gap(2) + half, TOP + REACH)
    for near, far, direction in ((1, 2, 1), (4, 3, -1)):
        start = near * PITCH + middle + direction * 5
        end = far * PITCH + middle - direction * 5
        box(cell, "TopMetal1", min(start, end) - half, gap(1) - half, max(start, end) + half, gap(1) + half)
        box(cell, "TopMetal1", start - half, PITCH + PLATE[1] - 1, start + half, gap(1))
        box(cell, "TopMetal1", end - half, gap(1), end + half, 2 * PITCH + PLATE[0] + 1)

    # C1: the bottom middle pair joined, the top corners reached around the outside
    box(cell, "TopMetal1", 2 * PITCH + PLATE[1], PITCH + 7.75, 3 * PITCH + PLATE[0], PITCH + 11.75)
    box(cell, "TopMetal1", gap(2) - half, -REACH, gap(2) + half, PITCH + 11.75)
    for column, side in ((1, 0), (4, 4)):
        y = 2 * PITCH + middle
        plate = column * PITCH + (PLATE[0] if side == 0 else PLATE[1])
        box(cell, "TopMetal1", plate, y - half, gap(side), y + half)
        box(cell, "TopMetal1", gap(side) - half, gap(0) - half, gap(side) + half, y + half)
        box(cell, "TopMetal1", gap(side), gap(0) - half, gap(2), gap(0) + half)

    label(cell, "TopMetal1", "C1", gap(2), -REACH + 0.5)
    label(cell, "TopMetal1", "C2", gap(2), TOP + REACH - 0.5)
    label(cell, "Metal5", "VSS", -3.0, -3.0)
    return cell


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
