import sys
import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)


class Refused(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Refused(f"{path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def owners(layout, top, pair, area):
    """names of the cells that draw shapes of a layer inside an area"""
    index = layout.find_layer(*pair)
    names = set()
    if index is None:
        return names
    shapes = top.begin_shapes_rec_overlapping(index, area.bbox())
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        if not (db.Region(box) & area).is_empty():
            names.add(shapes.cell().name)
        shapes.next()
    return names


def well_side(piece, nwell, inside, outside, what):
    if (piece - nwell).is_empty():
        return inside
    if (piece & nwell).is_empty():
        return outside
    raise Refused(f"{what} at {piece.bbox()} crosses the edge of an n-well")


def devices(layout, top, nwell):
    """each diffusion island with gates, as kind, island, gates and the cells that draw it"""
    diff = region(layout, top, DIFF)
    gates = diff & region(layout, top, POLY)
    found = []
    for polygon in diff.each():
        island = db.Region(polygon)
        under = gates.interacting(island)
        if under.is_empty():
            continue
        kind = well_side(island, nwell, "pmos", "nmos", "diffusion")
        found.append({"kind": kind, "island": island, "gates": under.count(),
                      "cells": owners(layout, top, DIFF, island)})
    return found


def rings(layout, top, nwell):
    """merged taps as kind, polygon, closed, and the licons that tie them"""
    tap = region(layout, top, TAP)
    licon = region(layout, top, LICON)
    found = []
    for polygon in tap.each():
        piece = db.Region(polygon)
        kind = well_side(piece, nwell, "nwell", "substrate", "tap")
        found.append({"kind": kind, "polygon": polygon, "closed": polygon.holes() > 0,
                      "ties": (licon & piece).count(),
                      "cells": owners(layout, top, TAP, piece)})
    return found


def hole_area(ring, island):
    best = None
    for k in range(ring["polygon"].holes()):
        hole = db.Polygon(list(ring["polygon"].each_point_hole(k)))
        if (island - db.Region(hole)).is_empty():
            best = hole.area() if best is None else min(best, hole.area())
    return best


def check(path):
    layout, top = read(path)
    nwell = region(layout, top, NWELL)
    all_devices = devices(layout, top, nwell)
    all_rings = rings(layout, top, nwell)
    if not all_devices:
        raise Refused(f"{path}: no MOS device found")
    wanted = {"nmos": "substrate", "pmos": "nwell"}
    members = {id(ring): [] for ring in all_rings}
    faults = []
    for device in all_devices:
        inner = None
        for ring in all_rings:
            if ring["kind"] != wanted[device["kind"]] or not ring["closed"]:
                continue
            area = hole_area(ring, device["island"])
            if area is not None and (inner is None or area < inner[0]):
                inner = (area, ring)
        where = describe(layout, device)
        if inner is not None:
            members[id(inner[1])].append(where)
            continue
        box = device["island"].bbox()
        opened = [ring for ring in all_rings if ring["kind"] == wanted[device["kind"]]
                  and not ring["closed"] and ring["polygon"].bbox().contains(box.p1)
                  and ring["polygon"].bbox().contains(box.p2)]
        if opened:
            faults.append(f"{where} is in a {wanted[device['kind']]} ring with a gap at "
                          f"{um(layout, opened[0]['polygon'].bbox())}")
        else:
            faults.append(f"{where} is outside every {wanted[device['kind']]} ring")
    lines = []
    for ring in all_rings:
        enclosed_devices = members[id(ring)]
        verdict = "closed"
        if not ring["closed"]:
            verdict = "gap"
            faults.append(f"{ring['kind']} tap at {um(layout, ring['polygon'].bbox())} is not a closed ring")
        elif ring["ties"] == 0:
            verdict = "untied"
            faults.append(f"{ring['kind']} ring at {um(layout, ring['polygon'].bbox())} has no tap contact")
        lines.append(f"{top.name}: {ring['kind']} ring of {'/'.join(sorted(ring['cells']))} at "
                     f"{um(layout, ring['polygon'].bbox())}, {ring['ties']} contacts, "
                     f"{len(enclosed_devices)} devices, {verdict}")
        for where in sorted(enclosed_devices):
            lines.append(f"    {where}")
    return lines, faults


def um(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f})")


def describe(layout, device):
    return (f"{device['kind']} {'/'.join(sorted(device['cells']))} of {device['gates']} gates at "
            f"{um(layout, device['island'].bbox())}")


def main(paths):
    if not paths:
        print("usage: rings.py GDS ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            lines, faults = check(path)
        except Refused as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for line in lines:
            print(line)
        for fault in faults:
            print(f"FAIL {path}: {fault}")
        failed = failed or bool(faults)
        if not faults:
            print(f"PASS {path}: every device inside a closed ring of its kind")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
