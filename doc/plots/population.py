"""Draws the histogram of trimmed model parts from a population run (make population)."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/population")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    tables = {corner: list(csv.DictReader(open(build / f"parts_{corner}.csv"))) for corner in CORNERS}
    worst = max(float(row["error_mv"]) for rows in tables.values() for row in rows if not row["failure"])
    for corner in CORNERS:
        rows = tables[corner]
        errors = [float(row["error_mv"]) for row in rows if not row["failure"]]
        axes.hist(errors, bins=40, range=(0, max(12.0, worst)), histtype="step", color=COLOURS[corner],
                  label=f"{corner}: {sum(error <= 10 for error in errors)} of {len(rows)}")
    axes.axvline(10, color="grey", linewidth=0.6)
    axes.set(xlabel="worst error from 250 mV, 0 to 70 C (mV)", ylabel="parts",
             title="Trimmed model parts")
    axes.legend(fontsize=7)
    figure.text(0.99, 0.01, f"model; make population, {build}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig("doc/plots/population.png", dpi=110, metadata={"Software": "doc/plots/population.py"})


if __name__ == "__main__":
    main()
