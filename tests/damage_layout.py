import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)

class Damage(Exception):
    pass


def merged(layout, top, spec):
    return db.Region(top.shapes(layout.layer(*spec))).merged()


def replace(layout, top, spec, region):
    shapes = top.shapes(layout.layer(*spec))
    shapes.clear()
    shapes.insert(region)


# RINGS AND ROWS
# Numbered as the rule check names them: rings (every piece of tap diffusion)
# bottom to top, then left to right; the rows of a ring by overlapping y
# extent, bottom to top, and left to right within. Unlike the check, this
# gives a ring the rows of any ring nested in it.

def rings(layout, top):
    activ = merged(layout, top, ACTIV)
    taps = activ.not_interacting(merged(layout, top, GATPOLY))
    return sorted(taps.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def ring(layout, top, number):
    found = rings(layout, top)
    if not 1 <= number <= len(found):
        raise Damage(f"no ring {number}: the cell has {len(found)} ring(s)")
    if found[number - 1].holes() == 0:
        raise Damage(f"ring {number} is not closed")
    return found[number - 1]


def rows(layout, top, ring_number):
    hull = db.Region(db.Polygon(list(ring(layout, top, ring_number).each_point_hull())))
    activ = merged(layout, top, ACTIV)
    segments = activ.interacting(merged(layout, top, GATPOLY)).inside(hull)
    bands = []
    for segment in sorted(segments.each(), key=lambda polygon: polygon.bbox().bottom):
        box = segment.bbox()
        if bands and box.bottom < bands[-1][0]:
            bands[-1][1].append(segment)
            bands[-1][0] = max(bands[-1][0], box.top)
        else:
            bands.append([box.top, [segment]])
    return [row for _, band in bands for row in sorted(band, key=lambda polygon: polygon.bbox().left)]


def row(layout, top, ring_number, row_number):
    found = rows(layout, top, ring_number)
    index = row_number - 1 if row_number > 0 else len(found) + row_number
    if not 0 <= index < len(found) or row_number == 0:
        raise Damage(f"no row {row_number} in ring {ring_number}: it holds {len(found)} row(s)")
    return found[index]


def fingers(layout, top, segment):
    gates = (db.Region(segment) & merged(layout, top, GATPOLY)).merged()
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)


# RING DAMAGES

def gap(layout, top, number, width_um, at):
    """Cuts the left side of a ring at a fraction of its height."""
    box = ring(layout, top, number).bbox()
    width = round(width_um / layout.dbu)
    y = box.bottom + round(at * box.height())
    cut = db.Box(box.left - round(0.1 / layout.dbu), y, box.left + round(1.0 / layout.dbu), y + width)
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) - db.Region(cut))


def split(layout, top, number, width_um, at):
    """Cuts both sides of a ring at a fraction of its height, leaving two pieces."""
    box = ring(layout, top, number).bbox()
    width = round(width_um / layout.dbu)
    y = box.bottom + round(at * box.height())
    reach = round(1.0 / layout.dbu)
    cuts = db.Region(db.Box(box.left - reach, y, box.left + reach, y + width))
    cuts.insert(db.Box(box.right - reach, y, box.right + reach, y + width))
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) - cuts)


def no_ring(layout, top, number):
    tap = db.Region(ring(layout, top, number))
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) - tap)


def p_ring(layout, top, number):
    tap = db.Region(ring(layout, top, number))
    replace(layout, top, PSD, merged(layout, top, PSD) + tap)


def n_ring(layout, top, number):
    tap = db.Region(ring(layout, top, number))
    replace(layout, top, PSD, merged(layout, top, PSD) - tap)


def uncontacted_ring(layout, top, number):
    tap = db.Region(ring(layout, top, number))
    contacts = db.Region(top.shapes(layout.layer(*CONT)))
    replace(layout, top, CONT, contacts - contacts.interacting(tap))


def outer_ring(layout, top, number):
    """Draws a closed tap ring of the same implant 1 um around a ring, with one
    contact on a net of its own."""
    inner = ring(layout, top, number)
    box = inner.bbox().enlarged(round(1.0 / layout.dbu))
    width = round(0.62 / layout.dbu)
    band = db.Region(box) - db.Region(box.enlarged(-width))
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) + band)
    if (db.Region(inner) - merged(layout, top, PSD)).is_empty():
        replace(layout, top, PSD, merged(layout, top, PSD) + band)
    half = round(0.08 / layout.dbu)
    x = box.center().x
    y = box.bottom + width // 2
    top.shapes(layout.layer(*CONT)).insert(db.Box(x - half, y - half, x + half, y + half))


# ROW DAMAGES

def no_end(layout, top, ring_number, row_number, side):
    """Cuts away the end finger's gate and the diffusion out to the strip it
    shares, so that its neighbour becomes the end finger."""
    segment = row(layout, top, ring_number, row_number)
    bounds = segment.bbox()
    end = fingers(layout, top, segment)[0 if side == "left" else -1]
    if side == "left":
        cut = db.Region(db.Box(bounds.left, bounds.bottom, end.right, bounds.top))
    else:
        cut = db.Region(db.Box(end.left, bounds.bottom, bounds.right, bounds.top))
    poly = merged(layout, top, GATPOLY)
    gate = poly.interacting(db.Region(end))
    contacts = db.Region(top.shapes(layout.layer(*CONT)))
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) - cut)
    replace(layout, top, GATPOLY, poly - gate)
    replace(layout, top, CONT, contacts - contacts.interacting(cut + gate))


def narrow(layout, top, ring_number, row_number, position, width_um):
    """Takes width_um off the top of the diffusion under one finger."""
    segment = row(layout, top, ring_number, row_number)
    row_fingers = fingers(layout, top, segment)
    if not -len(row_fingers) <= position < len(row_fingers):
        raise Damage(f"no finger at position {position}: the row has {len(row_fingers)}")
    box = row_fingers[position]
    cut = db.Box(box.left, box.top - round(width_um / layout.dbu), box.right, box.top)
    replace(layout, top, ACTIV, merged(layout, top, ACTIV) - db.Region(cut))


def main():
    parser = argparse.ArgumentParser(
        description="Write a damaged copy of a GDS cell for the rule check's tests. The cell is flattened first.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("damage", choices=["gap", "split", "no_ring", "p_ring", "n_ring", "uncontacted_ring",
                                           "outer_ring", "no_left", "no_right", "narrow"])
    parser.add_argument("--cell", default="input_pair", help="input_pair or ota")
    parser.add_argument("--ring", type=int, default=1, help="ring number, from 1 at the bottom")
    parser.add_argument("--row", type=int, default=1,
                        help="row number in the ring, from 1 at the bottom left; -1 is the last")
    parser.add_argument("--position", type=int, default=0,
                        help="finger to narrow: 0 left end, 1 its neighbour, -1 right end, -2 its neighbour")
    parser.add_argument("--at", type=float, default=0.5, help="height of a gap, as a fraction of the ring's")
    parser.add_argument("--width", type=float, default=0.005, help="gap or cut width in um")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    top = layout.cell(args.cell)
    if top is None:
        print(f"damage: {args.source} has no cell {args.cell}")
        return 2
    top.flatten(True)

    damages = {
        "gap": lambda: gap(layout, top, args.ring, args.width, args.at),
        "split": lambda: split(layout, top, args.ring, args.width, args.at),
        "no_ring": lambda: no_ring(layout, top, args.ring),
        "p_ring": lambda: p_ring(layout, top, args.ring),
        "n_ring": lambda: n_ring(layout, top, args.ring),
        "uncontacted_ring": lambda: uncontacted_ring(layout, top, args.ring),
        "outer_ring": lambda: outer_ring(layout, top, args.ring),
        "no_left": lambda: no_end(layout, top, args.ring, args.row, "left"),
        "no_right": lambda: no_end(layout, top, args.ring, args.row, "right"),
        "narrow": lambda: narrow(layout, top, args.ring, args.row, args.position, args.width),
    }
    try:
        damages[args.damage]()
    except Damage as error:
        print(f"damage: {error}")
        return 2
    layout.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
