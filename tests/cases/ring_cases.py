import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def device(cell, layout, x, y):
    cell.shapes(layout.layer(*DIFF)).insert(box(x, y, x + 2.0, y + 1.0))
    cell.shapes(layout.layer(*POLY)).insert(box(x + 0.9, y - 0.2, x + 1.1, y + 1.2))


def ring(cell, layout, left, bottom, right, top, gap=0.0, abut=False, tied=True):
    """four bars of 0.3 um; gap opens the bottom bar at its right end, abut makes the bars only touch"""
    tap = layout.layer(*TAP)
    inner = 0.3
    if abut:
        bars = [(left, bottom, right, bottom + inner), (left, top - inner, right, top),
                (left, bottom + inner, left + inner, top - inner),
                (right - inner, bottom + inner, right, top - inner)]
    else:
        bars = [(left, bottom, right, bottom + inner), (left, top - inner, right, top),
                (left, bottom, left + inner, top), (right - inner, bottom, right, top)]
    if gap:
        bars[0] = (left, bottom, right - inner - gap, bottom + inner)
    for bar in bars:
        cell.shapes(tap).insert(box(*bar))
    if tied:
        for k in range(4):
            x = left + 1.0 + k * 0.5
            cell.shapes(layout.layer(*LICON)).insert(box(x, bottom + 0.065, x + 0.17, bottom + 0.235))


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    layout.write(os.path.join(folder, name + ".gds"))


def nwell(cell, layout, *corners):
    cell.shapes(layout.layer(*NWELL)).insert(box(*corners))


CASES = {
    "closed": lambda c, l: (device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3)),
    "abutting": lambda c, l: (device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3, abut=True)),
    "gap": lambda c, l: (device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3, gap=0.001)),
    "none": lambda c, l: device(c, l, 0, 0),
    "untied": lambda c, l: (device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3, tied=False)),
    "straddle": lambda c, l: (c.shapes(l.layer(*DIFF)).insert(box(0, 0, 5.0, 1.0)),
                              c.shapes(l.layer(*POLY)).insert(box(0.9, -0.2, 1.1, 1.2)),
                              ring(c, l, -2, -2, 4, 3)),
    "pmos_substrate": lambda c, l: (nwell(c, l, -1, -1, 3, 2), device(c, l, 0, 0),
                                    ring(c, l, -3, -3, 5, 4)),
    "pmos_nwell": lambda c, l: (nwell(c, l, -2.5, -2.5, 4.5, 3.5), device(c, l, 0, 0),
                                ring(c, l, -2, -2, 4, 3)),
    "half_well": lambda c, l: (nwell(c, l, 1.0, -1, 3, 2), device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3)),
    "nested_outer_first": lambda c, l: (ring(c, l, -4, -4, 6, 5), ring(c, l, -2, -2, 4, 3),
                                        device(c, l, 0, 0)),
    "nested_inner_first": lambda c, l: (device(c, l, 0, 0), ring(c, l, -2, -2, 4, 3),
                                        ring(c, l, -4, -4, 6, 5)),
}


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        write(folder, name, draw)
