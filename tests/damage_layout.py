import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)


def ring_region(layout, top):
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    return activ.not_interacting(poly)


def ring_box(layout, top):
    return ring_region(layout, top).bbox()


def replace_local(layout, top, spec, region):
    shapes = top.shapes(layout.layer(*spec))
    shapes.clear()
    shapes.insert(region)


def gap(layout, top, width_um):
    box = ring_box(layout, top)
    width = round(width_um / layout.dbu)
    y = (box.bottom + box.top) // 2
    cut = db.Box(box.left - 100, y, box.left + 1000, y + width)
    local = db.Region(top.shapes(layout.layer(*ACTIV)))
    replace_local(layout, top, ACTIV, local - db.Region(cut))


def no_ring(layout, top):
    local = db.Region(top.shapes(layout.layer(*ACTIV)))
    replace_local(layout, top, ACTIV, local - ring_region(layout, top))


def p_ring(layout, top):
    box = ring_box(layout, top)
    top.shapes(layout.layer(*PSD)).insert(box)


def n_ring(layout, top):
    local = db.Region(top.shapes(layout.layer(*PSD)))
    replace_local(layout, top, PSD, local - db.Region(ring_box(layout, top)))


def uncontacted_ring(layout, top):
    local = db.Region(top.shapes(layout.layer(*CONT)))
    replace_local(layout, top, CONT, local - ring_region(layout, top))


def finger(layout, top, row_number, position):
    """The instance at a position of a row: 0 is the left end, -1 the right end."""
    instances = sorted(top.each_inst(), key=lambda inst: inst.bbox().center().y)
    rows = []
    for inst in instances:
        box = inst.bbox()
        if rows and box.bottom < rows[-1][-1].bbox().top:
            rows[-1].append(inst)
        else:
            rows.append([inst])
    row = sorted(rows[row_number - 1], key=lambda inst: inst.bbox().left)
    return row[position]


def narrow(layout, top, row_number, position, width_um):
    """Flattens one finger and takes width_um off the top of its diffusion."""
    victim = finger(layout, top, row_number, position)
    box = victim.bbox()
    victim.flatten()
    activ = db.Region(top.shapes(layout.layer(*ACTIV)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    diffusion = activ.interacting(poly) & db.Region(box)
    top_edge = diffusion.bbox().top
    cut = db.Box(box.left, top_edge - round(width_um / layout.dbu), box.right, top_edge)
    replace_local(layout, top, ACTIV, activ - db.Region(cut))


def main():
    parser = argparse.ArgumentParser(description="Write a damaged copy of an input-pair GDS for the rule check's tests.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("damage", choices=["gap", "no_ring", "p_ring", "n_ring", "uncontacted_ring",
                                           "no_left", "no_right", "narrow"])
    parser.add_argument("--row", type=int, default=1)
    parser.add_argument("--position", type=int, default=0, help="finger to narrow: 0 left end, -1 right end")
    parser.add_argument("--width", type=float, default=0.005, help="gap or cut width in um")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    top = layout.cell("input_pair")
    if args.damage == "gap":
        gap(layout, top, args.width)
    elif args.damage == "no_ring":
        no_ring(layout, top)
    elif args.damage == "p_ring":
        p_ring(layout, top)
    elif args.damage == "n_ring":
        n_ring(layout, top)
    elif args.damage == "uncontacted_ring":
        uncontacted_ring(layout, top)
    elif args.damage == "narrow":
        narrow(layout, top, args.row, args.position, args.width)
    else:
        finger(layout, top, args.row, 0 if args.damage == "no_left" else -1).delete()
    layout.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
