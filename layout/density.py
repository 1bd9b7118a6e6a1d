import math
import os
import re
import sys

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import klayout.db as db
import numpy

METALS = ["met1", "met2", "met3", "met4", "met5"]
CUTS = {"mcon": None, "via": ("met1", "met2"), "via2": ("met2", "met3"),
        "via3": ("met3", "met4"), "via4": ("met4", "met5")}
DRAWING = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20),
           "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
LINKS = [(cut, pair) for cut, pair in CUTS.items() if pair]
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
DIFF = (65, 20)
POLY = (66, 20)

# The kit states its limits at a junction of 90 C. They are taken to 125 C by Black's
# equation at equal lifetime, J125 = J90 exp(-Ea / (n k) (1/T90 - 1/T125)), with n = 2 and
# Ea = 0.9 eV, the upper end of what is reported for Al-Cu lines, so that the derating is the
# stronger one.
ACTIVATION = 0.9
EXPONENT = 2.0
BOLTZMANN = 8.617e-5
DERATING = math.exp(-ACTIVATION / (EXPONENT * BOLTZMANN) * (1 / 363.15 - 1 / 398.15))

MESH = 1.0
ITERATIONS = 40000
TOLERANCE = 1e-10


class Refused(Exception):
    pass


def kit_limits(path):
    """sheet or cut resistance and the average and rms limits of each layer from a technology LEF"""
    try:
        text = open(path).read()
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    text = re.sub(r"#.*", "", text)
    layers = {}
    for name, body in re.findall(r"^LAYER (\w+)\s*\n(.*?)^END \1", text, re.S | re.M):
        entry = {}
        for key, pattern in [("rpersq", r"RESISTANCE RPERSQ ([0-9.eE+-]+)"),
                             ("resistance", r"^\s*RESISTANCE ([0-9.eE+-]+)"),
                             ("average", r"DCCURRENTDENSITY AVERAGE ([0-9.eE+-]+)"),
                             ("rms", r"ACCURRENTDENSITY RMS ([0-9.eE+-]+)")]:
            found = re.search(pattern, body, re.M)
            if found:
                entry[key] = float(found.group(1))
        layers[name] = entry
    for name in METALS:
        for key in ("rpersq", "average", "rms"):
            if key not in layers.get(name, {}):
                raise Refused(f"{path}: LAYER {name} has no {key} figure")
    for name in CUTS:
        keys = ("average",) if name == "mcon" else ("resistance", "average")
        for key in keys:
            if key not in layers.get(name, {}):
                raise Refused(f"{path}: LAYER {name} has no {key} figure")
    return layers


def read(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Refused(f"{path}: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Refused(f"{path}: no cell {name}")
    return layout, cell


def shapes(layout, top, pair, window=None, cells=None):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    iterator = top.begin_shapes_rec(index)
    if cells is not None:
        iterator.unselect_all_cells()
        iterator.select_cells(cells)
    found = db.Region(iterator)
    if window is not None:
        found &= db.Region(window)
    return found


def sink_area(layout, top, pin):
    """the pin shapes under the pin's label, or else the metal shapes under it"""
    labelled = {}
    for metal in METALS:
        index = layout.find_layer(*LABEL[metal])
        if index is None:
            continue
        iterator = top.begin_shapes_rec(index)
        iterator.max_depth = 0
        points = []
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string == pin:
                centre = shape.bbox().center()
                points.append(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))
            iterator.next()
        if points:
            labelled[metal] = db.Region(points)
    if not labelled:
        raise Refused(f"no label {pin} in {top.name}")
    for metal, probe in labelled.items():
        pins = shapes(layout, top, PIN[metal]).merged().interacting(probe)
        if not pins.is_empty():
            return metal, pins
    metal, probe = next(iter(labelled.items()))
    shape = shapes(layout, top, DRAWING[metal]).merged().interacting(probe)
    if shape.is_empty():
        raise Refused(f"label {pin} on {metal} lies on no metal")
    return metal, shape


def net_regions(layout, top, metal, area, window):
    """the metal and cuts of the net that touches the sink area, within the window"""
    metals = {m: shapes(layout, top, DRAWING[m], window).merged() for m in METALS}
    cuts = {c: shapes(layout, top, DRAWING[c], window) for c in CUTS if CUTS[c]}
    net = {m: db.Region() for m in METALS}
    net[metal] = metals[metal].interacting(area)
    while True:
        before = sum(net[m].count() for m in METALS)
        for cut, (low, high) in LINKS:
            joined = cuts[cut].interacting(net[low]) + cuts[cut].interacting(net[high])
            net[low] = metals[low].interacting(joined) + net[low]
            net[high] = metals[high].interacting(joined) + net[high]
            net[low].merge()
            net[high].merge()
        if sum(net[m].count() for m in METALS) == before:
            break
    return net, cuts


class Mesh:
    """cells of at most MESH um on every rectangle of the net's metal"""

    def __init__(self, dbu):
        self.dbu = dbu
        self.layer = []
        self.boxes = []
        self.edges = []
        self.rects = {}

    def add(self, metal, region, sheet):
        rects = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                if not db.Polygon(piece).is_box() or db.Polygon(piece).area() != box.area():
                    raise Refused(f"{metal} shape at {box} is not Manhattan")
                rects.append(box)
        table = []
        for box in rects:
            width = box.width() * self.dbu
            height = box.height() * self.dbu
            nx = max(1, math.ceil(width / MESH - 1e-9))
            ny = max(1, math.ceil(height / MESH - 1e-9))
            dx, dy = width / nx, height / ny
            first = len(self.boxes)
            x0, y0 = box.left * self.dbu, box.bottom * self.dbu
            for j in range(ny):
                for i in range(nx):
                    self.boxes.append((x0 + i * dx, y0 + j * dy, x0 + (i + 1) * dx, y0 + (j + 1) * dy))
                    self.layer.append(metal)
            for j in range(ny):
                for i in range(nx - 1):
                    k = first + j * nx + i
                    self.edges.append((k, k + 1, dy / (sheet * dx), dy, width < height))
            for j in range(ny - 1):
                for i in range(nx):
                    k = first + j * nx + i
                    self.edges.append((k, k + nx, dx / (sheet * dy), dx, height < width))
            table.append((box, first, nx, ny, dx, dy))
        by_bottom = {}
        for entry in table:
            by_bottom.setdefault(entry[0].bottom, []).append(entry)
        for lower in table:
            for upper in by_bottom.get(lower[0].top, []):
                self.join(lower, upper, sheet)
        self.rects[metal] = table

    def join(self, lower, upper, sheet):
        box_l, first_l, nx_l, ny_l, dx_l, dy_l = lower
        box_u, first_u, nx_u, _, dx_u, dy_u = upper
        left = max(box_l.left, box_u.left) * self.dbu
        right = min(box_l.right, box_u.right) * self.dbu
        if right <= left:
            return
        for i in range(nx_l):
            a0 = box_l.left * self.dbu + i * dx_l
            a1 = a0 + dx_l
            for k in range(nx_u):
                b0 = box_u.left * self.dbu + k * dx_u
                b1 = b0 + dx_u
                overlap = min(a1, b1, right) - max(a0, b0, left)
                if overlap > 1e-9:
                    self.edges.append((first_l + (ny_l - 1) * nx_l + i, first_u + k,
                                       overlap / (sheet * (dy_l + dy_u) / 2), overlap, False))

    def locate(self, metal, x, y):
        """the cell of a layer that holds a point, or None"""
        for box, first, nx, ny, dx, dy in self.bins(metal).get((int(x // 5), int(y // 5)), []):
            x0, y0 = box.left * self.dbu, box.bottom * self.dbu
            x1, y1 = box.right * self.dbu, box.top * self.dbu
            if x0 <= x <= x1 and y0 <= y <= y1:
                i = min(nx - 1, int((x - x0) / dx))
                j = min(ny - 1, int((y - y0) / dy))
                return first + j * nx + i
        return None

    def bins(self, metal):
        key = "_bins_" + metal
        if not hasattr(self, key):
            table = {}
            for entry in self.rects.get(metal, []):
                box = entry[0]
                for bx in range(int(box.left * self.dbu // 5), int(box.right * self.dbu // 5) + 1):
                    for by in range(int(box.bottom * self.dbu // 5), int(box.top * self.dbu // 5) + 1):
                        table.setdefault((bx, by), []).append(entry)
            setattr(self, key, table)
        return getattr(self, key)


def centre(box, dbu):
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def boxes_by_bin(boxes, dbu):
    table = {}
    for k, box in enumerate(boxes):
        for bx in range(int(box.left * dbu // 5), int(box.right * dbu // 5) + 1):
            for by in range(int(box.bottom * dbu // 5), int(box.top * dbu // 5) + 1):
                table.setdefault((bx, by), []).append(k)
    return table


def injections(layout, top, device, mesh, total):
    """current into the net's metal1 at each contact over the device's diffusion"""
    index = layout.cell_by_name(device) if layout.has_cell(device) else None
    if index is None:
        raise Refused(f"no device cell {device}")
    diff = shapes(layout, top, DIFF, cells=[index]).merged()
    poly = shapes(layout, top, POLY, cells=[index]).merged()
    columns = [p.bbox() for p in (diff - poly).each()]
    gates = [p.bbox() for p in (diff & poly).each()]
    if not gates:
        raise Refused(f"{device} has no gate")
    contacts = shapes(layout, top, DRAWING["mcon"], cells=[index])
    held = {}
    grid = boxes_by_bin(columns, layout.dbu)
    for cut in contacts.each():
        x, y = centre(cut.bbox(), layout.dbu)
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        for k in grid.get((int(x // 5), int(y // 5)), []):
            if columns[k].contains(point):
                held.setdefault(k, []).append(mesh.locate("met1", x, y))
                break
    on_net = {k for k, cells in held.items() if all(c is not None for c in cells)}
    partly = {k for k, cells in held.items() if any(c is not None for c in cells)} - on_net
    if partly:
        raise Refused(f"a column of {device} reaches the net with only some of its contacts")
    width = sum(g.height() for g in gates)
    current = {}
    for gate in gates:
        sides = [k for k, c in enumerate(columns)
                 if (c.right == gate.left or c.left == gate.right)
                 and min(c.top, gate.top) > max(c.bottom, gate.bottom)]
        if len(sides) != 2:
            raise Refused(f"gate of {device} at {gate} has {len(sides)} diffusion sides")
        mine = [k for k in sides if k in on_net]
        if len(mine) != 1:
            raise Refused(f"gate of {device} at {gate} has {len(mine)} sides on the net")
        current[mine[0]] = current.get(mine[0], 0.0) + total * gate.height() / width
    sources = {}
    for k, amount in current.items():
        for cell in held[k]:
            sources[cell] = sources.get(cell, 0.0) + amount / len(held[k])
    return sources, max(amount / len(held[k]) for k, amount in current.items())


def solve(count, edges, sources, fixed):
    """node voltages of a conductance network with the sink nodes at 0 V"""
    a = numpy.array([e[0] for e in edges], dtype=numpy.int64)
    b = numpy.array([e[1] for e in edges], dtype=numpy.int64)
    g = numpy.array([e[2] for e in edges])
    parent = list(range(count))

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for i, j in zip(a.tolist(), b.tolist()):
        ri, rj = root(i), root(j)
        if ri != rj:
            parent[ri] = rj
    grounded = {root(n) for n in fixed}
    live = numpy.array([root(n) in grounded for n in range(count)])
    for node in sources:
        if not live[node]:
            raise Refused("current enters metal that no path joins to the pin")
    free = live.copy()
    free[list(fixed)] = False
    diagonal = numpy.bincount(a, g, count) + numpy.bincount(b, g, count)
    rhs = numpy.zeros(count)
    for node, amount in sources.items():
        rhs[node] += amount

    def apply(v):
        out = diagonal * v - numpy.bincount(a, g * v[b], count) - numpy.bincount(b, g * v[a], count)
        out[~free] = 0.0
        return out

    scale = numpy.where(free, 1.0 / numpy.where(diagonal > 0, diagonal, 1.0), 0.0)
    v = numpy.zeros(count)
    r = numpy.where(free, rhs, 0.0)
    z = scale * r
    p = z.copy()
    rz = r @ z
    norm = numpy.linalg.norm(r)
    for _ in range(ITERATIONS):
        q = apply(p)
        step = rz / (p @ q)
        v += step * p
        r -= step * q
        if numpy.linalg.norm(r) <= TOLERANCE * norm:
            return v, a, b, g
        z = scale * r
        rz, previous = r @ z, rz
        p = z + (rz / previous) * p
    raise Refused(f"the network did not settle in {ITERATIONS} iterations")


def check_net(layout, top, device, pin, total, limits):
    metal, area = sink_area(layout, top, pin)
    index = layout.cell_by_name(device) if layout.has_cell(device) else None
    if index is None:
        raise Refused(f"no device cell {device}")
    window = db.Box(area.bbox())
    instances = top.begin_instances_rec()
    while not instances.at_end():
        if instances.inst_cell().cell_index() == index:
            placed = instances.trans() * instances.inst_trans()
            window += instances.inst_cell().bbox().transformed(placed)
        instances.next()
    window = window.enlarged(2000, 2000)
    net, cuts = net_regions(layout, top, metal, area, window)
    mesh = Mesh(layout.dbu)
    for m in METALS:
        if not net[m].is_empty():
            mesh.add(m, net[m], limits[m]["rpersq"])
    links = []
    for cut, (low, high) in LINKS:
        for shape in cuts[cut].interacting(net[low]).interacting(net[high]).each():
            x, y = centre(shape.bbox(), layout.dbu)
            i, j = mesh.locate(low, x, y), mesh.locate(high, x, y)
            if i is not None and j is not None:
                links.append((i, j, cut, x, y))
    edges = list(mesh.edges)
    for i, j, cut, _, _ in links:
        edges.append((i, j, 1.0 / limits[cut]["resistance"], 0.0, False))
    sources, contact = injections(layout, top, device, mesh, total)
    fixed = set()
    for n, box in enumerate(mesh.boxes):
        if mesh.layer[n] == metal:
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
            if area.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                fixed.add(n)
    if not fixed:
        raise Refused(f"pin {pin} holds no cell of the mesh")
    v, a, b, g = solve(len(mesh.boxes), edges, sources, fixed)
    flow = g * (v[a] - v[b])
    leaving = sum(flow[k] if b[k] in fixed else -flow[k] if a[k] in fixed else 0.0
                  for k in range(len(flow)) if (a[k] in fixed) != (b[k] in fixed))
    if abs(leaving - total) > 1e-6 * total:
        raise Refused(f"{leaving:.6g} A reaches pin {pin} of {total:.6g} A")
    segments = []
    count = len(mesh.edges)
    for k in range(count):
        length = edges[k][3]
        if length > 0 and not (a[k] in fixed and b[k] in fixed):
            segments.append((abs(flow[k]) / length, mesh.layer[a[k]], length, abs(flow[k]),
                             mesh.boxes[a[k]], mesh.boxes[b[k]]))
    cut_flows = []
    for k, (i, j, cut, x, y) in enumerate(links):
        cut_flows.append((abs(flow[count + k]), cut, x, y))
    return {"pin": pin, "nodes": len(mesh.boxes), "segments": segments, "cuts": cut_flows,
            "contact": contact}


def worst(result, scale, kind, limits):
    """the least margin of each layer, metal and cut, at a current scaled from the solved one"""
    rows = {}
    for density, metal, length, current, box_a, box_b in result["segments"]:
        limit = limits[metal][kind] * DERATING
        margin = limit / (density * scale * 1e3) if density > 0 else math.inf
        if metal not in rows or margin < rows[metal]["margin"]:
            where = ((box_a[0] + box_b[2]) / 2, (box_a[1] + box_b[3]) / 2)
            rows[metal] = {"layer": metal, "where": where, "width": length, "current": current * scale,
                           "density": density * scale * 1e3, "limit": limit, "margin": margin,
                           "unit": "mA/um"}
    cut_limits = {c: limits[c]["average"] * DERATING for c in CUTS}
    for current, cut, x, y in result["cuts"]:
        margin = cut_limits[cut] / (current * scale * 1e3) if current > 0 else math.inf
        if cut not in rows or margin < rows[cut]["margin"]:
            rows[cut] = {"layer": cut, "where": (x, y), "width": None, "current": current * scale,
                         "density": current * scale * 1e3, "limit": cut_limits[cut], "margin": margin,
                         "unit": "mA a cut"}
    contact = result["contact"] * scale * 1e3
    rows["mcon"] = {"layer": "mcon", "where": None, "width": None, "current": result["contact"] * scale,
                    "density": contact, "limit": cut_limits["mcon"],
                    "margin": cut_limits["mcon"] / contact, "unit": "mA a cut"}
    return sorted(rows.values(), key=lambda row: row["margin"])


def line(cell, pin, case, row):
    where = "" if row["where"] is None else f" at ({row['where'][0]:.2f}, {row['where'][1]:.2f})"
    width = "" if row["width"] is None else f", {row['width']:.3f} um wide"
    return (f"{cell} {pin} {case}: {row['layer']}{where}{width}, {row['current'] * 1e3:.4g} mA, "
            f"{row['density']:.4g} {row['unit']} against {row['limit']:.4g}, margin {row['margin']:.3g}")


def currents(path):
    """the full load and the wake condition that the sizing of the pass device names"""
    try:
        text = open(path).read()
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    found = dict(re.findall(r"^dict set pass (load|wake) (\S+)$", text, re.M))
    values = {}
    for key in ("load", "wake"):
        try:
            values[key] = float(found[key])
        except (KeyError, ValueError):
            raise Refused(f"{path}: no number for the pass device's {key}")
        if not values[key] > 0:
            raise Refused(f"{path}: the pass device's {key} is not positive")
    return values["load"], values["wake"]


def main(arguments):
    if len(arguments) < 6:
        print("usage: density.py LEF SIZING GDS CELL DEVICE PIN ...", file=sys.stderr)
        return 2
    lef, sizing, path, cell, device = arguments[:5]
    pins = arguments[5:]
    failed = False
    try:
        limits = kit_limits(lef)
        load, wake = currents(sizing)
        layout, top = read(path, cell)
        for pin in pins:
            result = check_net(layout, top, device, pin, load, limits)
            print(f"{cell} {pin}: {result['nodes']} cells of at most {MESH} um, limits derated "
                  f"by {DERATING:.3f} to 125 C")
            for case, scale, kind in [(f"dc at {load * 1e3:g} mA", 1.0, "average"),
                                      (f"wake at {wake * 1e3:g} mA", wake / load, "rms")]:
                rows = worst(result, scale, kind, limits)
                for row in rows:
                    print("    " + line(cell, pin, case, row))
                over = rows[0]["margin"] < 1
                print(f"{'FAIL' if over else 'worst'} " + line(cell, pin, case, rows[0]))
                failed = failed or over
    except Refused as error:
        print(f"FAIL {path}: {error}")
        return 1
    if not failed:
        print(f"PASS {path}: every segment of {' '.join(pins)} within the derated limits")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
