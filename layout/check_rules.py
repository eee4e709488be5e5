import argparse
import os
import sys

import klayout.db as db

# GDS LAYERS OF SG13G2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

EXIT_FAIL = 1
EXIT_UNREADABLE = 2

PROBE_STEP = 0.02  # um into the diffusion beside a gate


class Unreadable(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"layout file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path} can't be read as a layout: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise Unreadable(f"{path} has no cell {cell_name} (cells: {names})")
    return layout, cell


def inner_point(polygon):
    """A point inside a polygon: the mean of the corners of its first convex piece."""
    piece = polygon.decompose_convex(db.Polygon.PO_any)[0]
    points = list(piece.each_point())
    return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


class Ring:
    """One piece of tap diffusion; a closed one encloses the rows in its holes."""

    def __init__(self, polygon):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.closed = polygon.holes() > 0
        self.inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - self.region
        self.area = self.inside.area()
        self.box = polygon.bbox()
        self.number = 0
        self.segments = []
        self.contacted = False
        self.net = None


class Flat:
    """One cell flattened, with its gates, rows, tap rings and nets."""

    def __init__(self, layout, cell):
        # The kit's devices are subcells, and a net probed inside one belongs to
        # that subcell's circuit. Flattened, every net is in one circuit.
        cell.flatten(True)
        self.dbu = layout.dbu
        self.layout = layout
        self.cell = cell
        self.regions = {spec: self.region(spec) for spec in (ACTIV, GATPOLY, CONT, PSD, NWELL)}

        activ = self.regions[ACTIV]
        poly = self.regions[GATPOLY]
        self.gates = (activ & poly).merged()
        self.segments = list(activ.interacting(poly).each())
        self.taps = activ.not_interacting(poly)

        self.rings = [Ring(polygon) for polygon in self.taps.each()]
        self.rings.sort(key=lambda ring: (ring.box.bottom, ring.box.left))
        for number, ring in enumerate(self.rings, start=1):
            ring.number = number
        self.l2n = self.connect()

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def connect(self):
        iterator = db.RecursiveShapeIterator(self.layout, self.cell, [])
        l2n = db.LayoutToNetlist(iterator)
        conductors = {}
        for spec in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4):
            index = self.layout.find_layer(*spec)
            if index is None:
                conductors[spec] = l2n.make_polygon_layer(self.layout.layer(), str(spec))
            else:
                conductors[spec] = l2n.make_polygon_layer(index, str(spec))
        poly = conductors[GATPOLY]
        diffusion = conductors[ACTIV] - poly
        l2n.register(diffusion, "diffusion")
        self.diffusion = diffusion
        self.poly = poly
        stack = [diffusion, conductors[CONT], conductors[METAL1], conductors[VIA1], conductors[METAL2],
                 conductors[VIA2], conductors[METAL3], conductors[VIA3], conductors[METAL4]]
        for layer in stack + [poly]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(poly, conductors[CONT])
        l2n.extract_netlist()
        return l2n

    def net_at(self, layer, x, y):
        net = self.l2n.probe_net(layer, db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def um(self, value):
        return value * self.dbu

    def where(self, box):
        return (f"x {self.um(box.left):.2f} to {self.um(box.right):.2f}, "
                f"y {self.um(box.bottom):.2f} to {self.um(box.top):.2f} um")


# GUARD RINGS

def enclose(flat):
    """Gives each row to the innermost closed ring around it; returns the rows in no ring."""
    loose = []
    for segment in flat.segments:
        shape = db.Region(segment)
        around = [ring for ring in flat.rings if ring.closed and (shape - ring.inside).is_empty()]
        if around:
            min(around, key=lambda ring: ring.area).segments.append(segment)
        else:
            loose.append(segment)
    for ring in flat.rings:
        ring.contacted = not (flat.regions[CONT] & ring.region).is_empty()
        x, y = inner_point(ring.polygon)
        ring.net = flat.net_at(flat.diffusion, flat.um(x), flat.um(y))
    return loose


def fingers_in(flat, segments):
    region = db.Region()
    for segment in segments:
        region.insert(segment)
    return flat.gates.interacting(region)


def bounds(segments):
    box = db.Box()
    for segment in segments:
        box += segment.bbox()
    return box


def check_loose(flat, loose):
    """Faults of the rows that no closed ring encloses."""
    if not loose:
        return []
    if flat.taps.is_empty():
        return [f"guard ring: missing, no tap diffusion around the {flat.gates.count()} fingers"]
    # Pieces of one broken ring are told apart from other rings by the rows they share
    owner = {ring.number: ring.number for ring in flat.rings if not ring.closed}

    def root(number):
        while owner[number] != number:
            number = owner[number]
        return number

    near = {}
    for index, segment in enumerate(loose):
        near[index] = [number for number in owner if segment.bbox().overlaps(flat.rings[number - 1].box)]
        for number in near[index][1:]:
            owner[root(number)] = root(near[index][0])
    groups = {}
    for index, numbers in near.items():
        if numbers:
            groups.setdefault(root(numbers[0]), []).append(index)

    faults = []
    for key, indices in sorted(groups.items()):
        numbers = sorted(number for number in owner if root(number) == key)
        caught = [loose[index] for index in indices]
        box = bounds(flat.rings[number - 1].polygon for number in numbers)
        names = f"ring {numbers[0]}" if len(numbers) == 1 else "rings " + ", ".join(str(n) for n in numbers)
        faults.append(f"guard ring: open, the tap diffusion of {names} ({flat.where(box)}) has a gap and does not "
                      f"enclose its {fingers_in(flat, caught).count()} fingers at {flat.where(bounds(caught))}")
    caught = {index for indices in groups.values() for index in indices}
    loose = [segment for index, segment in enumerate(loose) if index not in caught]
    if loose:
        faults.append(f"guard ring: missing, no tap diffusion around the {fingers_in(flat, loose).count()} "
                      f"fingers at {flat.where(bounds(loose))}")
    return faults


def check_ring(flat, ring):
    name = f"ring {ring.number} ({flat.where(ring.box)})"
    faults = []
    if not ring.contacted:
        faults.append(f"guard ring: not contacted, {name} holds no contact to Metal1")
    gates = fingers_in(flat, ring.segments)
    in_well = gates.inside(flat.regions[NWELL])
    in_substrate = gates - in_well
    if not in_well.is_empty() and not (ring.region & flat.regions[PSD]).is_empty():
        faults.append(f"guard ring: p+ diffusion around NWell devices, {name} does not tie their well")
    if not in_substrate.is_empty() and not (ring.region - flat.regions[PSD]).is_empty():
        faults.append(f"guard ring: n+ diffusion around substrate devices, {name} does not tie the substrate")
    return faults


# ROWS AND THEIR END DUMMIES

def rows_of(segments):
    """Rows bottom to top, by overlapping y extent, and left to right within."""
    bands = []
    for segment in sorted(segments, key=lambda polygon: polygon.bbox().bottom):
        box = segment.bbox()
        if bands and box.bottom < bands[-1]["top"]:
            bands[-1]["rows"].append(segment)
            bands[-1]["top"] = max(bands[-1]["top"], box.top)
        else:
            bands.append({"top": box.top, "rows": [segment]})
    return [row for band in bands for row in sorted(band["rows"], key=lambda polygon: polygon.bbox().left)]


def finger_nets(flat, box):
    """Nets of the gate and of the diffusion on the left and right of one finger."""
    x_mid = flat.um(box.left + box.right) / 2
    y_mid = flat.um(box.bottom + box.top) / 2
    gate = flat.net_at(flat.poly, x_mid, y_mid)
    left = flat.net_at(flat.diffusion, flat.um(box.left) - PROBE_STEP, y_mid)
    right = flat.net_at(flat.diffusion, flat.um(box.right) + PROBE_STEP, y_mid)
    return gate, left, right


def size(flat, box):
    return f"L {flat.um(box.width()):.3f} x W {flat.um(box.height()):.3f} um"


def check_rows(flat, ring):
    faults = []
    for number, segment in enumerate(rows_of(ring.segments), start=1):
        where = f"ring {ring.number} row {number} ({flat.where(segment.bbox())})"
        fingers = sorted((polygon.bbox() for polygon in flat.gates.interacting(db.Region(segment)).each()),
                         key=lambda box: box.left)
        ends = [("left", fingers[0], fingers[1:2]), ("right", fingers[-1], fingers[-2:-1])]
        for side, box, beside in ends:
            gate, left, right = finger_nets(flat, box)
            reasons = []
            # An uncontacted ring has no net to hold the gates to; its own fault stands for them.
            if ring.contacted and (gate is None or gate != ring.net):
                reasons.append("its gate is not on the ring's net")
            if left is None or left != right:
                reasons.append("its two sides are not one net")
            if reasons:
                faults.append(f"no dummy at the {side} end of {where}, the finger at x {flat.um(box.left):.2f} um: "
                              + " and ".join(reasons))
            elif beside and (box.width(), box.height()) != (beside[0].width(), beside[0].height()):
                faults.append(f"the dummy at the {side} end is {size(flat, box)}, "
                              f"unlike the {size(flat, beside[0])} finger beside it, in {where}")
    return faults


def check(path, cell_name):
    layout, cell = load(path, cell_name)
    flat = Flat(layout, cell)
    if flat.gates.is_empty():
        return [f"no transistor found in {cell_name}"], flat
    loose = enclose(flat)
    faults = check_loose(flat, loose)
    for ring in flat.rings:
        if ring.segments:
            faults += check_ring(flat, ring)
            faults += check_rows(flat, ring)
    return faults, flat


def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Layout rule check of a cell of rows: every finger inside a closed, contacted guard ring "
                    "of the right type, and a dummy at both ends of every row. Rings are numbered bottom to "
                    "top, then left to right; the rows of a ring likewise.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", default="input_pair")
    args = parser.parse_args(argv)
    try:
        faults, flat = check(args.layout, args.cell)
    except Unreadable as error:
        print(f"layout rules: FAIL {args.cell}: {error}")
        return EXIT_UNREADABLE
    except Exception as error:
        print(f"layout rules: FAIL {args.cell}: the check stopped on {type(error).__name__}: {error}")
        return EXIT_UNREADABLE
    for fault in faults:
        print(f"layout rules: {args.cell}: {fault}")
    if faults:
        print(f"layout rules: FAIL {args.cell}, {len(faults)} fault(s)")
        return EXIT_FAIL
    rings = [ring for ring in flat.rings if ring.segments]
    print(f"layout rules: PASS {args.cell}, {counted(len(rings), 'ring')}, {counted(len(flat.segments), 'row')}, "
          f"{counted(flat.gates.count(), 'finger')}, every finger in a closed guard ring, "
          "a dummy at both ends of every row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
