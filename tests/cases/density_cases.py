import os
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
LABEL = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def device(layout):
    """two gates over one diffusion; the middle column is the drain"""
    cell = layout.create_cell("dev")
    cell.shapes(layout.layer(*DIFF)).insert(box(0, 0, 3.0, 10.0))
    for x in (0.9, 1.9):
        cell.shapes(layout.layer(*POLY)).insert(box(x, -0.5, x + 0.2, 10.5))
    for x in (0.365, 1.415, 2.465):
        for k in range(10):
            cell.shapes(layout.layer(*MCON)).insert(box(x, 0.415 + k, x + 0.17, 0.585 + k))
    for x in (0.2, 2.3):
        cell.shapes(layout.layer(*MET1)).insert(box(x, 0, x + 0.5, 10.0))
    return cell


def pin(cell, layout, metal, x1, y1, x2, y2, name="OUT"):
    cell.shapes(layout.layer(*PIN[metal])).insert(box(x1, y1, x2, y2))
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(name, round((x1 + x2) * 500), round((y1 + y2) * 500)))


def write(folder, name, straps, via=False, label=True, gap=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device(layout).cell_index(), db.Trans()))
    met1 = layout.layer(*MET1)
    top.shapes(met1).insert(box(1.0, 0, 2.0, 10.0))
    y = 10.0
    for width, length in straps:
        top.shapes(met1).insert(box(1.5 - width / 2, y, 1.5 + width / 2, y + length))
        y += length
    if gap:
        y += gap
        top.shapes(met1).insert(box(1.4, y, 1.6, y + 5.0))
        y += 5.0
    if via:
        top.shapes(layout.layer(*VIA1)).insert(box(1.425, y - 0.575, 1.575, y - 0.425))
        top.shapes(layout.layer(*MET2)).insert(box(1.0, y - 1.0, 2.0, y + 10.0))
        if label:
            pin(top, layout, "met2", 1.0, y + 9.0, 2.0, y + 10.0)
    elif label:
        pin(top, layout, "met1", 1.5 - straps[-1][0] / 2, y - 1.0, 1.5 + straps[-1][0] / 2, y)
    layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    write(folder, "strap", [(0.2, 20.0)])
    write(folder, "narrow_first", [(0.2, 10.0), (0.3, 10.0)])
    write(folder, "narrow_last", [(0.3, 10.0), (0.2, 10.0)])
    write(folder, "via", [(1.0, 10.0)], via=True)
    write(folder, "unlabelled", [(0.2, 20.0)], label=False)
    write(folder, "broken", [(0.2, 5.0)], gap=1.0)
