import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DEVICES = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}
LENGTHS = {"sg13_hv_nmos": [0.45, 1.0, 2.0, 5.0], "sg13_hv_pmos": [0.4, 1.0, 2.0, 5.0]}
VDS = 1.2
VSB = 0.0


def read_table(path):
    columns = None
    rows = []
    with open(path) as table:
        for line in table:
            if line.startswith("#"):
                continue
            fields = line.split()
            if columns is None:
                if fields[0] == "columns":
                    columns = fields[1:]
                continue
            rows.append([float(value) for value in fields])
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def sweep(table, length):
    keep = (np.isclose(table["l"], length) & np.isclose(table["vds"], VDS)
            & np.isclose(table["vsb"], VSB))
    order = np.argsort(table["vgs"][keep])
    return {name: values[keep][order] for name, values in table.items()}


def figure(tables, ylabel, ycolumn, xlabel, xcolumn, logx, logy, name, out):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True)
    for axis, device in zip(axes, DEVICES):
        for length in LENGTHS[device]:
            points = sweep(tables[device], length)
            upper = points["vgs"] >= points["vgs"][np.argmax(points["gm_id"])]
            axis.plot(points[xcolumn][upper], points[ycolumn][upper], label=f"L = {length:g} um")
        axis.set_title(f"{DEVICES[device]}, tt 27 C, VDS {VDS} V, VSB {VSB:g} V", fontsize=9)
        axis.set_xlabel(xlabel)
        axis.grid(True, which="both", linewidth=0.3)
        if logx:
            axis.set_xscale("log")
        if logy:
            axis.set_yscale("log")
    axes[0].set_ylabel(ylabel)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=90, metadata={"Software": "doc/plot_tables.py"})
    plt.close(fig)


def main(folder, out):
    tables = {device: read_table(os.path.join(folder, f"{device}_tt.tab")) for device in DEVICES}
    figure(tables, "gm/ID (S/A)", "gm_id", "ID/W (A/m)", "id_w", True, False, "tables_gm_id.png", out)
    figure(tables, "gm/gds", "gm_gds", "gm/ID (S/A)", "gm_id", False, True, "tables_gain.png", out)
    figure(tables, "fT (Hz)", "ft", "gm/ID (S/A)", "gm_id", False, True, "tables_ft.png", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
