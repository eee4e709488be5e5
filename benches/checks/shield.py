"""Shield capacitance of each integrator output: the hand figure from the plan's
plates and stripes against the capacitance to vss in the extracted tile.

    shield.py PLAN NETLIST [--tolerance 0.05]

PLAN holds one box a line, "stripe x0 y0 x1 y1" or "plate NET x0 y0 x1 y1" (um).
Exits 1 when an output's ratio leaves 1 +- tolerance, 2 on input it cannot read.
"""

import argparse
import re
import sys

import klayout.db as db

# Metal4 to Metal5 area capacitance, SG13G2 Process Specification, section 2.17, typical
AREA_CAP = 68e-18      # F/um2
# Edge fringes between Metal5 and Metal4; the specification lists none, so the
# kit's Magic extraction rules give them (sideoverlap, typical): a plate's edge
# over a stripe, and a stripe's edge under a plate
EDGE_CAP = 49.517e-18        # F/um
STRIPE_EDGE_CAP = 41.956e-18  # F/um
DBU = 0.001


class InputError(Exception):
    pass


def to_box(values, where):
    try:
        x0, y0, x1, y1 = (float(value) for value in values)
    except ValueError as error:
        raise InputError(f"{where}: {error}")
    if x1 <= x0 or y1 <= y0:
        raise InputError(f"{where}: empty box")
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def read_plan(path):
    stripes = db.Region()
    plates = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise InputError(f"the plan can't be read: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if words[0] == "stripe" and len(words) == 5:
            stripes.insert(to_box(words[1:], where))
        elif words[0] == "plate" and len(words) == 6:
            plates.setdefault(words[1], db.Region()).insert(to_box(words[2:], where))
        else:
            raise InputError(f"{where}: not a stripe or plate line: {line}")
    if stripes.is_empty():
        raise InputError(f"{path}: no stripe")
    if not plates:
        raise InputError(f"{path}: no plate")
    return stripes.merged(), {net: region.merged() for net, region in plates.items()}


def hand(plate, stripes):
    """Overlap area (um2), the plate's and the stripes' fringing edges (um) and
    the capacitance (F)."""
    area = (plate & stripes).area() * DBU * DBU
    edge = plate.edges().inside_part(stripes).length() * DBU
    stripe_edge = stripes.edges().inside_part(plate).length() * DBU
    return area, edge, stripe_edge, area * AREA_CAP + edge * EDGE_CAP + stripe_edge * STRIPE_EDGE_CAP


VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def base(node):
    return node.split("__", 1)[0]


def netlist_cap(path, net, other):
    """Capacitance (F) between two nets of an extracted netlist, either order,
    their resistive pieces (NET__N) included."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise InputError(f"the netlist can't be read: {error}")
    total = 0.0
    found = False
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise InputError(f"{path}:{number}: a capacitor without its value: {line}")
        nodes = {base(words[1]), base(words[2])}
        if nodes != {net, other}:
            continue
        match = VALUE.match(words[3])
        if not match or match.group(2).lower()[:1] not in SCALE:
            raise InputError(f"{path}:{number}: '{words[3]}' is not a capacitance")
        total += float(match.group(1)) * SCALE[match.group(2).lower()[:1]]
        found = True
    if not found:
        raise InputError(f"{path}: no capacitor between {net} and {other}")
    return total


def judge(extracted, expected, tolerance):
    ratio = extracted / expected
    return ratio, abs(ratio - 1.0) <= tolerance


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("plan")
    parser.add_argument("netlist")
    parser.add_argument("--tolerance", type=float, default=0.05)
    parser.add_argument("--ground", default="vss")
    options = parser.parse_args(argv)
    try:
        stripes, plates = read_plan(options.plan)
        rows = []
        for net in sorted(plates):
            area, edge, stripe_edge, expected = hand(plates[net], stripes)
            extracted = netlist_cap(options.netlist, net, options.ground)
            rows.append((net, area, edge, stripe_edge, expected, extracted) + judge(extracted, expected, options.tolerance))
    except InputError as error:
        print(f"shield: {error}", file=sys.stderr)
        return 2
    print(f"{'output':8} {'overlap um2':>12} {'plate edge um':>14} {'stripe edge um':>15} {'hand fF':>9} "
          f"{'extracted fF':>13} {'ratio':>7}  verdict")
    failed = False
    for net, area, edge, stripe_edge, expected, extracted, ratio, met in rows:
        print(f"{net:8} {area:12.1f} {edge:14.1f} {stripe_edge:15.1f} {expected * 1e15:9.1f} {extracted * 1e15:13.1f} {ratio:7.4f}  "
              f"{'within' if met else 'outside'} {options.tolerance:.0%}")
        failed = failed or not met
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
