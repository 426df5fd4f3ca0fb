# =============================================================================
# plot_curves.py  Datasheet curves from the runs of signoff sim
# =============================================================================
"""Draw the datasheet's main curves as small PNGs.

    python3 scripts/plot_curves.py butterflies HOLD_DIR READ_DIR WRITE_DIR PNG
    python3 scripts/plot_curves.py differential MODEL_DIR PNG
    python3 scripts/plot_curves.py access GRID_CSV PNG

Each DIR is the run folder of one bench at one corner, as signoff sim leaves
it under build/signoff/. `make plots` runs the benches and calls this script.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.snm import read_curve  # noqa: E402

SIZE = (7.0, 2.6)
DPI = 110


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"wrote {png}")


# -----------------------------------------------------------------------------
# Butterflies
# -----------------------------------------------------------------------------

def butterflies(hold_dir, read_dir, write_dir, png):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    for axis, mode, folder in zip(axes, ("hold", "read", "write"),
                                  (hold_dir, read_dir, write_dir)):
        q_forced, qb_of_q = read_curve(os.path.join(folder, f"{mode}_force_q.txt"), "q")
        q_of_qb, qb_forced = read_curve(os.path.join(folder, f"{mode}_force_qb.txt"), "qb")
        axis.plot(q_forced, qb_of_q, color="tab:blue", label="Q forced")
        axis.plot(q_of_qb, qb_forced, color="tab:red", label="QB forced")
        axis.set_title(mode)
        axis.set_xlabel("V(Q) [V]")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V(QB) [V]")
    axes[0].legend(fontsize=7, loc="upper right")
    save(figure, png)


# -----------------------------------------------------------------------------
# Bitline differential
# -----------------------------------------------------------------------------

def differential(model_dir, png):
    """dV against time from wl_en, model and extracted columns, sense enable marked."""
    model = np.loadtxt(os.path.join(model_dir, "dv_model.csv"), delimiter=",", skiprows=1)
    column = np.loadtxt(os.path.join(model_dir, "dv_column.txt"), skiprows=1)
    with open(os.path.join(model_dir, "sense_points.txt")) as handle:
        t_wl_en, t_sae_model, t_sae_column = (float(field) for field in handle.read().split())

    shown = (column[:, 0] >= t_wl_en) & (column[:, 0] - t_wl_en <= model[-1, 0])
    figure, axis = plt.subplots(figsize=(SIZE[0] * 0.6, SIZE[1]))
    axis.plot(model[:, 0] * 1e9, model[:, 1] * 1e3, color="tab:blue", label="model")
    axis.plot((column[shown, 0] - t_wl_en) * 1e9, column[shown, 1] * 1e3, color="tab:orange",
              ls="--", label="extracted column")
    axis.plot((column[shown, 0] - t_wl_en) * 1e9, column[shown, 2] * 1e3, color="tab:green",
              ls=":", label="extracted column, sense amplifier off")
    axis.axvline(t_sae_model * 1e9, color="tab:blue", lw=0.8, ls=":")
    axis.axvline(t_sae_column * 1e9, color="tab:orange", lw=0.8, ls=":")
    axis.set_xlabel("time after wl_en [ns]")
    axis.set_ylabel("bitline differential [mV]")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, png)


# -----------------------------------------------------------------------------
# Access time over supply and temperature
# -----------------------------------------------------------------------------

def access(grid_csv, png):
    with open(grid_csv) as handle:
        rows = list(csv.DictReader(row for row in handle if not row.startswith("#")))
    if not rows:
        sys.exit(f"{grid_csv}: no rows")

    order = ["ss", "tt", "ff", "sf", "fs"]
    corners = sorted({row["corner"] for row in rows}, key=lambda name: (name not in order,
                                                                          order.index(name) if name in order else 0, name))
    figure, axes = plt.subplots(1, len(corners), figsize=SIZE, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for temp in sorted({float(row["temp"]) for row in rows}):
            points = sorted((float(row["vdd"]), float(row["access_ns"])) for row in rows
                            if row["corner"] == corner and float(row["temp"]) == temp)
            supply, delay = zip(*points)
            axis.plot(supply, delay, marker="o", ms=3, label=f"{temp:g} C")
        axis.set_title(corner)
        axis.set_xlabel("VDD [V]")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("access time [ns]")
    axes[0][0].legend(fontsize=7)
    save(figure, png)


def main():
    plots = {"butterflies": (butterflies, 4), "differential": (differential, 2),
             "access": (access, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in plots:
        sys.exit(__doc__)
    function, count = plots[sys.argv[1]]
    if len(sys.argv) != count + 2:
        sys.exit(__doc__)
    function(*sys.argv[2:])


if __name__ == "__main__":
    main()
