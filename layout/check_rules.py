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


class Pair:
    """The flattened layout of one cell, with its nets."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.layout = layout
        self.cell = cell
        self.regions = {}
        for spec in (ACTIV, GATPOLY, CONT, PSD, NWELL):
            self.regions[spec] = self.region(spec)
        activ = self.regions[ACTIV]
        poly = self.regions[GATPOLY]
        self.gates = (activ & poly).merged()
        self.taps = activ.merged().not_interacting(poly)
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


def check_ring(pair):
    """Returns (faults, ring polygon or None)."""
    gates = pair.gates
    if pair.taps.is_empty():
        return [f"guard ring: missing, no tap diffusion around the {gates.count()} fingers"], None
    for polygon in pair.taps.each():
        if polygon.holes() == 0:
            continue
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
        if (gates - inside).is_empty():
            return check_tie(pair, polygon), polygon
    pieces = pair.taps.count()
    return [f"guard ring: open, the tap diffusion near the fingers is in {pieces} piece(s) "
            f"and none encloses all {gates.count()} fingers (a gap)"], None


def check_tie(pair, ring):
    faults = []
    ring_region = db.Region(ring)
    contacts = pair.regions[CONT] & ring_region
    if contacts.is_empty():
        faults.append("guard ring: not contacted, it holds no contact to Metal1")
    p_implant = not (ring_region & pair.regions[PSD]).is_empty()
    in_well = (pair.gates & pair.regions[NWELL]).count()
    if in_well == pair.gates.count() and p_implant:
        faults.append("guard ring: p+ diffusion around NWell devices, so it does not tie their well")
    if in_well == 0 and not p_implant:
        faults.append("guard ring: n+ diffusion around substrate devices, so it does not tie the substrate")
    return faults


def rows_of(gates):
    """Gates grouped into rows by overlapping y extent, bottom row first, each sorted left to right."""
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.bottom)
    rows = []
    for box in boxes:
        if rows and box.bottom < rows[-1]["top"]:
            rows[-1]["boxes"].append(box)
            rows[-1]["top"] = max(rows[-1]["top"], box.top)
        else:
            rows.append({"top": box.top, "boxes": [box]})
    return [sorted(row["boxes"], key=lambda box: box.left) for row in rows]


def finger_nets(pair, box):
    """Nets of the gate poly and of the diffusion on either side of one finger."""
    dbu = pair.dbu
    x_mid = (box.left + box.right) / 2 * dbu
    y_mid = (box.bottom + box.top) / 2 * dbu
    step = 0.02
    gate = pair.net_at(pair.poly, x_mid, y_mid)
    left = pair.net_at(pair.diffusion, box.left * dbu - step, y_mid)
    right = pair.net_at(pair.diffusion, box.right * dbu + step, y_mid)
    return gate, left, right


def check_dummies(pair, ring):
    faults = []
    ring_net = None
    if ring is not None:
        inner = db.Region(ring).sized(-10)
        if not inner.is_empty():
            probe = next(next(inner.each()).each_point_hull())
            ring_net = pair.net_at(pair.diffusion, probe.x * pair.dbu, probe.y * pair.dbu)
    for number, row in enumerate(rows_of(pair.gates), start=1):
        where = f"row {number} (y {pair.um(row[0].bottom):.2f} to {pair.um(row[0].top):.2f} um)"
        if len(row) < 3:
            faults.append(f"{where}: only {len(row)} finger(s), no room for a dummy at each end")
            continue
        for side, box, neighbour in (("left", row[0], row[1]), ("right", row[-1], row[-2])):
            nets = finger_nets(pair, box)
            if ring_net is None:
                tied = None not in nets and len(set(nets)) == 1
            else:
                tied = all(net == ring_net for net in nets)
            if not tied:
                faults.append(f"{where}: no dummy at the {side} end, the finger at x {pair.um(box.left):.2f} um "
                              "does not have its gate, source and drain on the guard ring")
            elif (box.width(), box.height()) != (neighbour.width(), neighbour.height()):
                faults.append(f"{where}: the dummy at the {side} end is {size(pair, box)}, "
                              f"unlike the {size(pair, neighbour)} finger beside it")
    return faults


def size(pair, box):
    return f"L {pair.um(box.width()):.3f} x W {pair.um(box.height()):.3f} um"


def check(path, cell_name):
    layout, cell = load(path, cell_name)
    pair = Pair(layout, cell)
    if pair.gates.is_empty():
        return [f"no transistor found in {cell_name}"], pair
    faults, ring = check_ring(pair)
    faults += check_dummies(pair, ring)
    return faults, pair


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Layout rule check of the input pair: a closed, contacted guard ring and a dummy "
                    "at both ends of every row.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", default="input_pair")
    args = parser.parse_args(argv)
    try:
        faults, pair = check(args.layout, args.cell)
    except Unreadable as error:
        print(f"layout rules: FAIL {args.cell}: {error}")
        return EXIT_UNREADABLE
    for fault in faults:
        print(f"layout rules: {args.cell}: {fault}")
    if faults:
        print(f"layout rules: FAIL {args.cell}, {len(faults)} fault(s)")
        return EXIT_FAIL
    rows = rows_of(pair.gates)
    print(f"layout rules: PASS {args.cell}, {len(rows)} rows, {pair.gates.count()} fingers, "
          "closed guard ring, a dummy at both ends of every row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
