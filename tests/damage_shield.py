import argparse
import sys

import klayout.db as db

VIA3 = (49, 0)
METAL4 = (50, 0)
ARRAY_CELL = "cf_array"


def stripes(layout, top, region):
    metal4 = db.Region(top.shapes(layout.layer(*METAL4))).merged() & region
    return sorted(metal4.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def main():
    parser = argparse.ArgumentParser(
        description="Write a copy of the integrator tile with its shield damaged, for the rule check's tests. "
                    "Stripes are numbered left to right, then bottom to top, as the check numbers them.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("damage", choices=["no_stripe", "join", "narrow_gap", "untied", "cut"])
    parser.add_argument("--stripe", type=int, default=1)
    parser.add_argument("--width", type=float, default=0.01, help="um a stripe grows into its gap")
    parser.add_argument("--at", type=float, nargs=2, default=(0.0, 0.0), help="cut: x and y of its middle, um")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    top = layout.cell("integrator")
    arrays = [instance.bbox() for instance in top.each_inst() if instance.cell.name == ARRAY_CELL]
    if len(arrays) != 1:
        print("damage: the tile has no single Cf array")
        return 2
    region = db.Region(arrays[0])
    found = stripes(layout, top, region)
    if not 1 <= args.stripe <= len(found):
        print(f"damage: no stripe {args.stripe}: the tile has {len(found)}")
        return 2
    metal4 = top.shapes(layout.layer(*METAL4))
    via3 = top.shapes(layout.layer(*VIA3))
    stripe = found[args.stripe - 1]
    box = stripe.bbox()
    step = round(args.width / layout.dbu)

    if args.damage == "no_stripe":
        kept = db.Region(metal4) - db.Region(stripe)
        metal4.clear()
        metal4.insert(kept)
    elif args.damage == "join":
        right = found[args.stripe]
        metal4.insert(db.Box(box.right, box.bottom, right.bbox().left, box.top))
    elif args.damage == "narrow_gap":
        metal4.insert(db.Box(box.right, box.bottom, box.right + step, box.top))
    elif args.damage == "untied":
        kept = db.Region(via3).not_interacting(db.Region(stripe))
        via3.clear()
        via3.insert(kept)
    elif args.damage == "cut":
        x = round(args.at[0] / layout.dbu)
        y = round(args.at[1] / layout.dbu)
        half = round(0.3 / layout.dbu)
        kept = db.Region(metal4) - db.Region(db.Box(box.left, y - half, box.right, y + half))
        if not box.contains(db.Point(x, y)):
            print(f"damage: ({args.at[0]}, {args.at[1]}) is not in stripe {args.stripe}")
            return 2
        metal4.clear()
        metal4.insert(kept)
    layout.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
