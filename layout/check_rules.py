import argparse
import os
import sys
from fractions import Fraction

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
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABELS = {METAL2: (10, 25), METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

ARRAY_CELL = "cf_array"
TILE_CELL = "integrator"

EXIT_FAIL = 1
EXIT_UNREADABLE = 2

PROBE_STEP = 0.02  # um into the diffusion beside a gate
CENTROID_LIMIT = Fraction(5, 1000)  # um
STRIP_REACH = Fraction(2)  # um from a side of the units to its dummy strip

# Shield under the Cf array: Metal4 wider than 30 um needs slits (Slt.c), wide
# Metal4 lines stand 0.6 um apart (M4.f), and the gaps take a few per cent
STRIPE_MOST = 30.0  # um
GAP_LEAST = 0.6  # um
COVER_LEAST = 0.97  # of the array's outline
SHIELD_NET = "vss"
# Nets of the tile that switch with the phases, as labelled in its top cell
CLOCK_NETS = ("rst", "trk", "cm1", "cm2", "xsw_trk_b", "xsw_run", "xsw_ron", "xsw_nand_mid", "xsw_ron_b",
              "xsw_rst_d", "xsw_rst_b", "xsw_nor_mid")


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
        self.dbu_exact = Fraction(layout.dbu).limit_denominator(10**9)
        self.layout = layout
        self.cell = cell
        self.regions = {spec: self.region(spec) for spec in (ACTIV, GATPOLY, CONT, PSD, NWELL, MIM)}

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
        self.conductors = conductors
        for spec in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5,
                     MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2):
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

        # MIM stack as the kit's LVS joins it: Vmim or TopVia1 over MIM is the top
        # plate's via, and only TopVia1 outside MIM joins Metal5 to TopMetal1.
        mim = conductors[MIM]
        mim_via = (conductors[VMIM] + conductors[TOPVIA1]) & mim
        l2n.register(mim_via, "mim_via")
        plain_via = conductors[TOPVIA1] - mim_via
        l2n.register(plain_via, "topvia1_outside_mim")
        self.mim = mim
        self.mim_via = mim_via
        self.metal5 = conductors[METAL5]

        stack = [diffusion, conductors[CONT], conductors[METAL1], conductors[VIA1], conductors[METAL2],
                 conductors[VIA2], conductors[METAL3], conductors[VIA3], conductors[METAL4], conductors[VIA4],
                 conductors[METAL5], plain_via, conductors[TOPMETAL1], conductors[TOPVIA2], conductors[TOPMETAL2]]
        for layer in stack + [poly, mim, mim_via]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(poly, conductors[CONT])
        l2n.connect(mim, mim_via)
        l2n.connect(mim_via, conductors[TOPMETAL1])

        for spec, label_spec in LABELS.items():
            index = self.layout.find_layer(*label_spec)
            if index is not None:
                l2n.connect(conductors[spec], l2n.make_text_layer(index, str(label_spec)))
        l2n.extract_netlist()
        return l2n

    def conductor(self, spec):
        return self.conductors[spec]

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


# MIM CAPACITORS

class Plate:
    """One MIM shape with the nets of its top electrode and of the Metal5 under it."""

    def __init__(self, flat, polygon):
        self.polygon = polygon
        self.box = polygon.bbox()
        x, y = inner_point(polygon)
        self.top = flat.l2n.probe_net(flat.mim, db.DPoint(flat.um(x), flat.um(y)))
        self.bottom = flat.l2n.probe_net(flat.metal5, db.DPoint(flat.um(x), flat.um(y)))
        self.contacted = not (flat.mim_via & db.Region(polygon)).is_empty()
        self.area, self.moment_x, self.moment_y = moments(polygon)

    def nets(self):
        return (self.top.cluster_id, self.bottom.cluster_id)


def moments(polygon):
    """Area and first moments in dbu, exact, holes taken off."""
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(n)), -1) for n in range(polygon.holes())]
    area = moment_x = moment_y = 0
    for points, sign in contours:
        twice = mx = my = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            twice += cross
            mx += (a.x + b.x) * cross
            my += (a.y + b.y) * cross
        # Each contour counts by its own orientation sign, whatever way it runs
        flip = sign if twice >= 0 else -sign
        area += flip * Fraction(twice, 2)
        moment_x += flip * Fraction(mx, 6)
        moment_y += flip * Fraction(my, 6)
    return area, moment_x, moment_y


class Capacitor:
    def __init__(self, plates):
        self.plates = plates
        self.area = sum(plate.area for plate in plates)
        self.x = sum(plate.moment_x for plate in plates) / self.area
        self.y = sum(plate.moment_y for plate in plates) / self.area
        self.number = 0

    def name(self):
        top, bottom = (net.name or "an unlabelled net" for net in (self.plates[0].top, self.plates[0].bottom))
        return f"capacitor {self.number} (top {top}, bottom {bottom})"


def plates_of(flat):
    """Sorts the MIM shapes into capacitor units and shorted dummies; faults of those with an open plate."""
    units, dummies, faults = [], [], []
    for polygon in flat.regions[MIM].each():
        plate = Plate(flat, polygon)
        if not plate.contacted:
            faults.append(f"MIM: the top electrode at {flat.where(plate.box)} has no Vmim or TopVia1 "
                          "to TopMetal1")
        elif plate.bottom is None:
            faults.append(f"MIM: the shape at {flat.where(plate.box)} has no Metal5 under it")
        elif plate.top.cluster_id == plate.bottom.cluster_id:
            dummies.append(plate)
        else:
            units.append(plate)
    return units, dummies, faults


def capacitors_of(units):
    """Units grouped by their top and bottom nets, numbered by the lowest, then leftmost, unit."""
    groups = {}
    for plate in sorted(units, key=lambda plate: (plate.box.bottom, plate.box.left)):
        groups.setdefault(plate.nets(), []).append(plate)
    capacitors = [Capacitor(plates) for plates in groups.values()]
    for number, capacitor in enumerate(capacitors, start=1):
        capacitor.number = number
    return capacitors


def square_um(flat, area):
    return f"{float(area) * flat.dbu * flat.dbu:.3f} um2"


def check_pair(flat, capacitors):
    """Faults of the two capacitors of a Cf array: unit counts, areas and centroids."""
    listing = "; ".join(f"{capacitor.name()}, {counted(len(capacitor.plates), 'unit')}"
                        for capacitor in capacitors)
    if len(capacitors) != 2:
        return [f"capacitors: {len(capacitors)} found, a Cf array holds exactly two"
                + (f": {listing}" if listing else "")]
    first, second = capacitors
    faults = []
    if len(first.plates) != len(second.plates):
        faults.append(f"capacitors: unequal unit counts, {listing}")
    if first.area != second.area:
        faults.append(f"capacitors: unequal MIM area, {first.name()} {square_um(flat, first.area)} and "
                      f"{second.name()} {square_um(flat, second.area)}")
    dx = abs(second.x - first.x) * flat.dbu_exact
    dy = abs(second.y - first.y) * flat.dbu_exact
    if dx > CENTROID_LIMIT or dy > CENTROID_LIMIT:
        faults.append(f"centroids: {first.name()} at {centroid(flat, first)} and {second.name()} at "
                      f"{centroid(flat, second)} differ by {float(dx):.4f} um in x and {float(dy):.4f} um in y, "
                      f"more than {float(CENTROID_LIMIT):.3f} um")
    return faults


def centroid(flat, capacitor):
    return f"x {float(capacitor.x) * flat.dbu:.4f}, y {float(capacitor.y) * flat.dbu:.4f} um"


# DUMMY STRIPS

def beyond(box, outer, side):
    """The part of the outer box beyond one side of a box, as long as that side."""
    return {"left": db.Box(outer.left, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, outer.right, box.top),
            "bottom": db.Box(box.left, outer.bottom, box.right, box.bottom),
            "top": db.Box(box.left, box.top, box.right, outer.top)}[side]


def gap(box, piece, side):
    return {"left": box.left - piece.right, "right": piece.left - box.right,
            "bottom": box.bottom - piece.top, "top": piece.bottom - box.top}[side]


def along(box, side):
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


def merge(intervals):
    joined = []
    for low, high in sorted(intervals):
        if joined and low <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def edge(flat, box, side):
    low, high = (flat.um(end) for end in along(box, side))
    if side in ("left", "right"):
        return f"x {flat.um(box.left if side == 'left' else box.right):.2f} um, y {low:.2f} to {high:.2f} um"
    return f"y {flat.um(box.bottom if side == 'bottom' else box.top):.2f} um, x {low:.2f} to {high:.2f} um"


def check_strips(flat, units, dummies):
    """One dummy beyond each side of the units' bounding box, within reach, along the side's full length."""
    box = bounds(plate.polygon for plate in units)
    outer = flat.cell.bbox().enlarged(1, 1)
    reach = STRIP_REACH / flat.dbu_exact
    faults = []
    for side in ("left", "right", "bottom", "top"):
        low, high = along(box, side)
        reached, gaps = [], []
        for dummy in dummies:
            clipped = db.Region(dummy.polygon) & db.Region(beyond(box, outer, side))
            pieces = [piece.bbox() for piece in clipped.each()]
            spans = merge(along(piece, side) for piece in pieces if gap(box, piece, side) <= reach)
            if any(start <= low and end >= high for start, end in spans):
                break
            reached += spans
            gaps += [gap(box, piece, side) for piece in pieces]
        else:
            axis = "y" if side in ("left", "right") else "x"
            joined = merge(reached)
            if any(start <= low and end >= high for start, end in joined):
                reason = "the dummies within reach cover it only together, no one of them alone"
            elif reached:
                found = ", ".join(f"{axis} {flat.um(start):.2f} to {flat.um(end):.2f} um" for start, end in joined)
                reason = f"the dummies within reach cover only {found}"
            elif gaps:
                reason = f"the nearest dummy beyond it is {flat.um(min(gaps)):.3f} um away"
            else:
                reason = "no dummy lies beyond it"
            faults.append(f"dummy strip: none along the {side} side of the units ({edge(flat, box, side)}) "
                          f"covers its full length within {float(STRIP_REACH):.2f} um, {reason}")
    return faults


def check_capacitors(flat, cell_name):
    """Faults of the MIM capacitors, and what was found for the PASS line."""
    units, dummies, faults = plates_of(flat)
    capacitors = capacitors_of(units)
    if cell_name != ARRAY_CELL:
        found = counted(len(capacitors), "MIM capacitor")
        if capacitors:
            sizes = [str(len(capacitor.plates)) for capacitor in capacitors]
            found += f" of {' and '.join([', '.join(sizes[:-1]), sizes[-1]] if len(sizes) > 1 else sizes)} "
            found += "unit" if len(units) == 1 else "units"
        return faults, [f"{found}, {counted(len(dummies), 'dummy', 'dummies')}, every MIM contacted with "
                        "Metal5 under it"]
    faults += check_pair(flat, capacitors)
    if units:
        faults += check_strips(flat, units, dummies)
    else:
        faults.append("dummy strip: no capacitor unit to place strips around")
    if faults or len(capacitors) != 2:
        return faults, []
    first, second = capacitors
    return faults, [f"2 capacitors of {len(first.plates)} units and {square_um(flat, first.area)} each, "
                    f"centroids within {float(CENTROID_LIMIT):.3f} um ({centroid(flat, first)} and "
                    f"{centroid(flat, second)}), a dummy strip within {float(STRIP_REACH):.2f} um along each "
                    f"of the four sides of the units, {counted(len(dummies), 'dummy', 'dummies')}"]


def check_shield(flat, outline):
    """Faults of the Metal4 shield under the Cf array of the tile, and what was found."""
    faults = []
    region = db.Region(outline)
    index = flat.layout.find_layer(*METAL4)
    metal4 = db.Region() if index is None else db.Region(flat.cell.begin_shapes_rec(index)).merged()
    stripes = metal4 & region
    if stripes.is_empty():
        return ["shield: no Metal4 under the Cf array"], []
    most = round(STRIPE_MOST / flat.dbu)
    index = flat.layout.find_layer(*VIA3)
    via3 = db.Region() if index is None else db.Region(flat.cell.begin_shapes_rec(index))
    shield_nets = set()
    pieces = sorted(stripes.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for number, polygon in enumerate(pieces, start=1):
        box = polygon.bbox()
        if not polygon.is_box():
            faults.append(f"shield: stripe {number} is not a rectangle ({flat.where(box)})")
        if min(box.width(), box.height()) > most:
            faults.append(f"shield: stripe {number} is {flat.um(min(box.width(), box.height())):.2f} um wide, "
                          f"over {STRIPE_MOST:.0f} um ({flat.where(box)})")
        if db.Region(polygon).interacting(via3).is_empty():
            faults.append(f"shield: stripe {number} has no Via3 to tie it down ({flat.where(box)})")
        x, y = inner_point(polygon)
        shield_nets.add(flat.l2n.probe_net(flat.conductor(METAL4), db.Point(round(x), round(y))))
    for pair in stripes.space_check(round(GAP_LEAST / flat.dbu)).each():
        faults.append(f"shield: gap under {GAP_LEAST} um at {flat.where(pair.bbox())}")
    cover = stripes.area() / region.area()
    if cover < COVER_LEAST:
        faults.append(f"shield: covers {cover:.1%} of the array's outline, under {COVER_LEAST:.0%}")
    names = sorted({net.name or "unnamed" for net in shield_nets if net is not None})
    if len(names) != 1 or SHIELD_NET not in names[0].split(","):
        faults.append(f"shield: stripes on {', '.join(names) or 'no net'}, not on {SHIELD_NET} alone")

    # A clock's wiring or gates under a gap couple through it to the bottom plates
    gaps = region - stripes
    circuit = flat.l2n.netlist().top_circuit()
    named = {}
    for net in (circuit.each_net() if circuit else []):
        for name in (net.name or "").split(","):
            named[name] = net
    clocks = 0
    for name in CLOCK_NETS:
        net = named.get(name)
        if net is None:
            faults.append(f"shield: clock net {name} is not labelled in the tile")
            continue
        clocks += 1
        for spec in (GATPOLY, METAL1, METAL2, METAL3):
            under = flat.l2n.shapes_of_net(net, flat.conductor(spec), True) & gaps
            if not under.is_empty():
                faults.append(f"shield: clock net {name} under a gap at {flat.where(under.bbox())}")
                break
    return faults, [f"{counted(len(pieces), 'shield stripe')} on {SHIELD_NET} covering {cover:.1%} of the array, "
                    f"each at most {STRIPE_MOST:.0f} um wide and tied by Via3, gaps of at least {GAP_LEAST} um, "
                    f"{counted(clocks, 'clock net')} clear of the gaps"]


def check_transistors(flat):
    loose = enclose(flat)
    faults = check_loose(flat, loose)
    for ring in flat.rings:
        if ring.segments:
            faults += check_ring(flat, ring)
            faults += check_rows(flat, ring)
    rings = [ring for ring in flat.rings if ring.segments]
    return faults, [f"{counted(len(rings), 'ring')}, {counted(len(flat.segments), 'row')}, "
                    f"{counted(flat.gates.count(), 'finger')}, every finger in a closed guard ring, "
                    "a dummy at both ends of every row"]


def check(path, cell_name):
    """Faults of a cell, and what it passed."""
    layout, cell = load(path, cell_name)
    outline = None
    if cell_name == TILE_CELL:
        arrays = [instance.bbox() for instance in cell.each_inst() if instance.cell.name == ARRAY_CELL]
        if len(arrays) != 1:
            return [f"the tile holds {len(arrays)} instances of {ARRAY_CELL}, not one"], []
        outline = arrays[0]
    flat = Flat(layout, cell)
    has_mim = not flat.regions[MIM].is_empty()
    if cell_name == ARRAY_CELL and not has_mim:
        return [f"no MIM capacitor found in {cell_name}"], []
    if flat.gates.is_empty() and not has_mim:
        return [f"no transistor or MIM capacitor found in {cell_name}"], []
    faults, passed = [], []
    if not flat.gates.is_empty():
        found, summary = check_transistors(flat)
        faults += found
        passed += summary
    if has_mim:
        found, summary = check_capacitors(flat, cell_name)
        faults += found
        passed += summary
    if outline is not None:
        found, summary = check_shield(flat, outline)
        faults += found
        passed += summary
    return faults, passed


def counted(number, word, plural=None):
    return f"{number} {word}" if number == 1 else f"{number} {plural or word + 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Layout rule check of a cell. Rows of transistors: every finger inside a closed, contacted "
                    "guard ring of the right type, and a dummy at both ends of every row; rings are numbered "
                    "bottom to top, then left to right, and the rows of a ring likewise. MIM capacitors: every "
                    "MIM contacted, with Metal5 under it; a MIM whose top and bottom are one net is a dummy, "
                    "the others are units grouped into capacitors by their top and bottom nets, numbered by "
                    f"their lowest unit. In {ARRAY_CELL}: exactly two capacitors of equal unit count and MIM "
                    f"area, centroids within {float(CENTROID_LIMIT)} um, and a dummy strip within "
                    f"{float(STRIP_REACH)} um along each side of the units. In {TILE_CELL}: Metal4 stripes on {SHIELD_NET} under "
                    f"the array, each at most {STRIPE_MOST:.0f} um wide with a Via3, {GAP_LEAST} um apart, covering "
                    f"{COVER_LEAST:.0%} of it, and no clock net's gate or wiring under a gap.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", default="input_pair")
    args = parser.parse_args(argv)
    try:
        faults, passed = check(args.layout, args.cell)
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
    print(f"layout rules: PASS {args.cell}, " + ", ".join(passed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
