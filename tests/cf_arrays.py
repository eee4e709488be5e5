import argparse
import sys

import klayout.db as db

METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)

UNIT = 10.0  # um, side of a unit's MIM
PITCH = 12.0  # um between units
PLATE = 0.6  # um of Metal5 around a MIM
STRIP_WIDTH = 2.0  # um
STRIP_GAP = 1.8  # um from the units to a strip
# Capacitor of each unit, bottom row first
PATTERN = ["ABBA", "BAAB", "BAAB", "ABBA"]
# Nets of each capacitor: top and bottom
NETS = {"A": ("inn", "outp"), "B": ("inp", "outn")}
VIAS = {"vmim": VMIM, "topvia1": TOPVIA1}
# The units that a damage changes: A inside the array, B on its left column
CHANGED = {"A": (1, 1), "B": (0, 1)}
SIZE = len(PATTERN) * PITCH - (PITCH - UNIT)  # um, side of the units' bounding box


class Drawing:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)

    def box(self, cell, spec, x0, y0, x1, y1):
        cell.shapes(self.layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, cell, spec, x, y, side):
        self.box(cell, spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DText(text, x, y))


# UNITS
# Each unit is a subcell as the kit's cap_cmim is. Within a row, the lower band
# holds the top plate's pad and the bottom's Metal4 line of A, the upper band
# the TopMetal1 line of B's tops and the Metal3 line of B's bottoms.

def unit(drawing, name, capacitor, x0, y0, pieces, via=VMIM, isolated=False, open_top=False):
    cell = drawing.layout.create_cell(name)
    left = min(piece[0] for piece in pieces)
    bottom = min(piece[1] for piece in pieces)
    right = max(piece[2] for piece in pieces)
    top = max(piece[3] for piece in pieces)
    for x_low, y_low, x_high, y_high in pieces:
        drawing.box(cell, MIM, x_low, y_low, x_high, y_high)
        if not open_top:
            drawing.square(cell, via, (x_low + x_high) / 2, (y_low + y_high) / 2, 0.42)
    drawing.box(cell, METAL5, left - PLATE, bottom - PLATE, right + PLATE, top + PLATE)
    drawing.box(cell, TOPMETAL1, x0 + 0.6, y0 + 0.6, x0 + 9.4, y0 + 6.0)
    if capacitor == "A":
        drawing.square(cell, TOPVIA2, x0 + 5.0, y0 + 3.3, 0.9)
        drawing.square(cell, VIA4, x0 + 5.0, y0 + 1.0, 0.42)
    else:
        if not isolated:
            drawing.box(cell, TOPMETAL1, x0 + 4.0, y0 + 6.0, x0 + 6.0, y0 + 9.4)
        drawing.square(cell, VIA4, x0 + 5.0, y0 + 8.0, 0.42)
        drawing.box(cell, METAL4, x0 + 4.0, y0 + 7.0, x0 + 6.0, y0 + 9.0)
        drawing.square(cell, VIA3, x0 + 5.0, y0 + 8.0, 0.42)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))


def units(drawing, args):
    for row, line in enumerate(PATTERN):
        for column, capacitor in enumerate(line):
            x0, y0 = column * PITCH, row * PITCH
            changed = CHANGED[capacitor] == (column, row) and args.capacitor == capacitor
            pieces = [(x0, y0, x0 + UNIT, y0 + UNIT)]
            if changed and args.damage == "move":
                x0, y0 = x0 + args.dx, y0 + args.dy
                pieces = [(x0, y0, x0 + UNIT, y0 + UNIT)]
            elif changed and args.damage == "narrow":
                pieces = [(x0 + args.width, y0, x0 + UNIT - args.width, y0 + UNIT)]
            elif changed and args.damage == "split" and capacitor == "A":
                pieces = [(x0 - 0.3, y0, x0 + 4.7, y0 + UNIT), (x0 + 5.3, y0, x0 + UNIT + 0.3, y0 + UNIT)]
            elif changed and args.damage == "split":
                pieces = [(x0, y0 - 0.3, x0 + UNIT, y0 + 4.7), (x0, y0 + 5.3, x0 + UNIT, y0 + UNIT + 0.3)]
            unit(drawing, f"unit_{column}_{row}", capacitor, x0, y0, pieces, via=VIAS[args.via],
                 isolated=changed and args.damage == "third",
                 open_top=changed and args.damage == "open_top")


# ROUTING
# Row lines leave the array and join in bars beyond the dummy strips.

def routing(drawing):
    cell = drawing.top
    far_left, far_right = -12.0, SIZE + 12.0
    for row in range(len(PATTERN)):
        y0 = row * PITCH
        drawing.box(cell, TOPMETAL2, far_left, y0 + 2.5, SIZE, y0 + 4.1)
        drawing.box(cell, METAL4, far_left, y0 + 0.2, SIZE, y0 + 1.8)
        drawing.box(cell, TOPMETAL1, 0.0, y0 + 7.0, far_right, y0 + 9.4)
        drawing.box(cell, METAL3, far_left - 3.0, y0 + 7.5, SIZE, y0 + 8.5)
    last = (len(PATTERN) - 1) * PITCH
    drawing.box(cell, TOPMETAL2, far_left - 2.0, 2.5, far_left, last + 4.1)
    drawing.box(cell, METAL4, far_left - 2.0, 0.2, far_left, last + 1.8)
    drawing.box(cell, TOPMETAL1, far_right, 7.0, far_right + 2.0, last + 9.4)
    drawing.box(cell, METAL3, far_left - 5.0, 7.5, far_left - 3.0, last + 8.5)
    drawing.label(TOPMETAL2_TEXT, NETS["A"][0], far_left - 1.0, 3.3)
    drawing.label(METAL5_TEXT, NETS["A"][1], 5.0, 5.0)
    drawing.label(TOPMETAL1_TEXT, NETS["B"][0], far_right + 1.0, 8.0)
    drawing.label(METAL5_TEXT, NETS["B"][1], PITCH + 5.0, 5.0)


# DUMMY STRIPS
# A strip's MIM sits on a Metal5 strip of its own, and a TopVia1 beside the MIM
# shorts the two through a TopMetal1 pad at the strip's first end.

def strip(drawing, name, side, gap, start, end, width=STRIP_WIDTH):
    outward = -1.0 if side in ("left", "bottom") else 1.0
    if side in ("left", "right"):
        x = -gap - width if side == "left" else SIZE + gap
        mim = (x, start, x + width, end)
        inside = (x + width / 2, start + 0.8)
        via = (inside[0] + outward * (width / 2 + 1.0), inside[1])
    else:
        y = -gap - width if side == "bottom" else SIZE + gap
        mim = (start, y, end, y + width)
        inside = (start + 0.8, y + width / 2)
        via = (inside[0], inside[1] + outward * (width / 2 + 1.0))
    cell = drawing.layout.create_cell(name)
    drawing.box(cell, MIM, *mim)
    drawing.square(cell, VMIM, *inside, 0.42)
    plate = db.DBox(*mim).enlarged(PLATE, PLATE) + db.DBox(*via, *via).enlarged(0.8, 0.8)
    drawing.box(cell, METAL5, plate.left, plate.bottom, plate.right, plate.top)
    drawing.square(cell, TOPVIA1, *via, 0.42)
    pad = db.DBox(*via, *via).enlarged(0.5, 0.5) + db.DBox(*inside, *inside).enlarged(0.5, 0.5)
    drawing.box(cell, TOPMETAL1, pad.left, pad.bottom, pad.right, pad.top)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))


def strips(drawing, args):
    for side in ("left", "right", "bottom", "top"):
        damaged = args.side == side
        if damaged and args.damage == "no_strip":
            continue
        if damaged and args.damage == "two_strips":
            middle = SIZE / 2
            strip(drawing, f"strip_{side}_1", side, args.gap, 0.0, middle + args.overlap / 2, args.strip_width)
            strip(drawing, f"strip_{side}_2", side, args.second_gap, middle - args.overlap / 2, SIZE,
                  args.strip_width)
            continue
        gap = args.gap if damaged and args.damage == "strip_gap" else STRIP_GAP
        end = SIZE - PITCH if damaged and args.damage == "short_strip" else SIZE
        strip(drawing, f"strip_{side}", side, gap, 0.0, end)


def main():
    parser = argparse.ArgumentParser(
        description="Write a synthetic Cf array for the rule check's tests: two capacitors A and B of eight "
                    f"{UNIT:g} um units each, ABBA in the outer rows and BAAB in the inner ones, and a shorted "
                    "dummy strip along each side, or one damage of it.")
    parser.add_argument("target")
    parser.add_argument("damage", choices=["none", "no_strip", "short_strip", "strip_gap", "two_strips", "move",
                                           "narrow", "split", "third", "open_top", "no_mim"])
    parser.add_argument("--cell", default="cf_array")
    parser.add_argument("--via", choices=sorted(VIAS), default="vmim", help="layer of the units' top contacts")
    parser.add_argument("--side", choices=["left", "right", "bottom", "top"], default="left")
    parser.add_argument("--gap", type=float, default=STRIP_GAP, help="um from the units to the strip")
    parser.add_argument("--second-gap", type=float, default=STRIP_GAP,
                        help="um from the units to the second of two strips")
    parser.add_argument("--overlap", type=float, default=-2.0,
                        help="um that two strips overlap along their side, less than 0 for a space between them")
    parser.add_argument("--strip-width", type=float, default=STRIP_WIDTH, help="um across each of two strips")
    parser.add_argument("--capacitor", choices=["A", "B"], default="A",
                        help="A changes the unit in column 1 of row 1, B the one in column 0")
    parser.add_argument("--dx", type=float, default=0.0, help="um to move the unit right")
    parser.add_argument("--dy", type=float, default=0.0, help="um to move the unit up")
    parser.add_argument("--width", type=float, default=0.005, help="um taken off each side of the unit")
    args = parser.parse_args()

    drawing = Drawing(args.cell)
    if args.damage == "no_mim":
        drawing.box(drawing.top, METAL5, 0.0, 0.0, 10.0, 10.0)
    else:
        units(drawing, args)
        routing(drawing)
        strips(drawing, args)
    drawing.layout.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
