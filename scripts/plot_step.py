#!/usr/bin/env python3
"""Reference phase step: the output phase of the transistor loop against the model's, once a
reference period, from the step bench's step_compare.csv (model/stepcmp.py).

Usage: plot_step.py CSV OUT.png [--title TITLE]

CSV: a header naming n, t_ns, theta_transistors_ps and theta_model_ps (more columns allowed), one
row a reference period after the step. Two panels against t_ns: both responses; their
difference. Writes an 800 x 600 PNG (dpi 100), its title and the table's SHA-256 in its text
chunks Title and Table (plot_lock.png_metadata). Exits non-zero, with a message, on a missing or
unreadable file, a missing column, an empty table, a row of the wrong length, a field that is
not a finite number, or times out of order.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import TableError, png_metadata, read_table, title_lines  # noqa: E402

COLUMNS = ("n", "t_ns", "theta_transistors_ps", "theta_model_ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv")
    parser.add_argument("out")
    parser.add_argument("--title", default="Reference phase step: transistors and model")
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.csv, COLUMNS)
        for i, (a, b) in enumerate(zip(rows, rows[1:]), start=3):
            if b["t_ns"] <= a["t_ns"]:
                raise TableError(f"{args.csv} line {i}: t_ns {b['t_ns']:g} is not after {a['t_ns']:g}")
    except TableError as err:
        print(f"plot_step: {err}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = [r["t_ns"] - rows[0]["t_ns"] for r in rows]
    tr = [r["theta_transistors_ps"] for r in rows]
    mo = [r["theta_model_ps"] for r in rows]
    fig, (ax, ad) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=100, gridspec_kw={"height_ratios": [2, 1]})
    ax.plot(t, tr, marker="o", markersize=3, linewidth=1.2, label="transistors")
    ax.plot(t, mo, marker="x", markersize=4, linewidth=1.0, label="model")
    ax.set_ylabel("output phase (ps)")
    ax.legend(loc="lower right")
    ax.grid(True, alpha=0.3)
    ad.plot(t, [a - b for a, b in zip(tr, mo)], color="tab:red", marker=".", linewidth=1.0)
    ad.axhline(0.0, color="grey", linewidth=0.8)
    ad.set_ylabel("difference (ps)")
    ad.set_xlabel("time after the step (ns)")
    ad.grid(True, alpha=0.3)
    fig.suptitle(title_lines(args.title), fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, metadata=png_metadata(args.title, args.csv))
    return 0


if __name__ == "__main__":
    sys.exit(main())
