"""Least block area against the limit of one row, from the table that
ortho-sizer sweep integrator writes.

usage: python3 doc/plot_sweep.py build/sweep/dc_gain.txt [out.png]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    row, sense, unit = None, None, ""
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("# row "):
                fields = line.split()
                if len(fields) < 4:
                    raise ValueError(f"{path} line {number}: '# row' needs a name, a sense and a unit")
                row, sense, unit = fields[2], fields[3], " ".join(fields[4:])
                continue
            if line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 7:
                raise ValueError(f"{path} line {number}: expected 7 fields, got {len(fields)}")
            limit = float(fields[0])
            area = None if fields[1] == "-" else float(fields[1])
            points.append({"limit": limit, "area": area, "met": fields[5] == "1", "miss": fields[6] == "1"})
    if row is None or not points:
        raise ValueError(f"{path} holds no '# row' line or no points")
    return row, sense, unit, sorted(points, key=lambda point: point["limit"])


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(__doc__.strip())
    table = arguments[0]
    target = arguments[1] if len(arguments) == 2 else table.rsplit(".", 1)[0] + ".png"
    try:
        row, sense, unit, points = read_table(table)
    except (OSError, ValueError) as problem:
        sys.exit(f"plot_sweep: {problem}")

    met = [point for point in points if point["met"]]
    unmet = [point for point in points if not point["met"]]
    missed = [point for point in met if point["miss"]]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot([p["limit"] for p in met], [p["area"] for p in met], "o-", color="tab:blue", label="least block area")
    if missed:
        axes.plot([p["limit"] for p in missed], [p["area"] for p in missed], "o", markersize=11,
                  markerfacecolor="none", color="tab:orange", label="search miss")

    # Unmet points have no area, so they sit on the top edge of the plot
    if unmet:
        top = max([p["area"] for p in met], default=1.0) * 1.08
        axes.plot([p["limit"] for p in unmet], [top] * len(unmet), "x", color="tab:red", markersize=9,
                  label="no design")
    axes.set_xlabel(f"{row} {sense} ({unit})")
    axes.set_ylabel("block area (um2)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best")
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    print(f"plot_sweep: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
