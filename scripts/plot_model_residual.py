# ----------------------------------------------------------------------------
# plot_model_residual.py    model nonlinearity residual at every corner
# ----------------------------------------------------------------------------
"""Usage: python3 scripts/plot_model_residual.py LINEARITY_CSV OUTPUT.png

LINEARITY_CSV is the curve table that `make linearity` writes beside its
record (build/records/linearity.csv).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_curves(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_model_residual: {path}: missing")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "input_ua":
        raise SystemExit(f"plot_model_residual: {path}: not a linearity curve table")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SystemExit(f"plot_model_residual: {path}: not a number in the table") from None
    names = [name.removeprefix("residual_").removesuffix("_pct") for name in rows[0][1:]]
    return data[:, 0], names, data[:, 1:]


def main(source, output):
    current, names, residual = read_curves(source)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index, name in enumerate(names):
        axis.plot(current, residual[:, index], label=name, linewidth=1)
    axis.axhline(0, color="gray", linewidth=0.6)
    axis.set_xlabel("input current (uA)")
    axis.set_ylabel("residual (% FS)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Residual from the best-fit line, model, 1000 points", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_model_residual.py (make linearity)"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
