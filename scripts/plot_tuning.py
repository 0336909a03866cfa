#!/usr/bin/env python3
"""Tuning curves of the ring's 8 bands: output frequency in GHz against control voltage in V.

Usage: plot_tuning.py CSV OUT.png [--title TITLE]
       plot_tuning.py LABEL=CSV [LABEL=CSV ...] OUT.png [--title TITLE]

CSV: a header line naming the columns band, vctrl and f_ghz (any order, more columns allowed),
and optionally corner; one row per point. Given as LABEL=CSV, every row of that file is taken
as of the corner LABEL (the file's own corner column, if any, is then ignored), so the curves of
several runs (a corner at -40 and at 125 C, say) share one plot. band is an integer 0..7, vctrl in volts, f_ghz in GHz.
With a corner column each corner is drawn in its own line style. The 3.0 and 6.0 GHz ends of the
specification's output range are marked. Writes an 800 x 600 PNG (dpi 100), its title and each
table's SHA-256 in its text chunks Title and Table (plot_lock.png_metadata).

Exits non-zero, with a message, on a missing or unreadable file, a missing column, an empty
table, a row of the wrong length, a field that is not a finite number, or a band outside 0..7.
A band with no rows is reported on stderr and left out of the plot.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import png_metadata  # noqa: E402

BANDS = 8
F_LOW_GHZ = 3.0
F_HIGH_GHZ = 6.0


class TableError(Exception):
    """The CSV is missing or garbled."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: not a finite number: {text!r}")
    return value


def read_table(path, required, optional=()):
    """Rows of the CSV as dicts of the required (float) and optional (str) columns."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as err:
        raise TableError(f"cannot read {path}: {err.strerror}") from None
    except csv.Error as err:
        raise TableError(f"{path}: not a CSV file: {err}") from None
    lines = [line for line in lines if any(field.strip() for field in line)]
    if not lines:
        raise TableError(f"{path} is empty")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in required if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} in header {header}")
    if len(set(header)) != len(header):
        raise TableError(f"{path}: a column is named twice in header {header}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise TableError(f"{path} line {number_}: {len(line)} fields, the header names {len(header)}")
        fields = dict(zip(header, (field.strip() for field in line)))
        row = {name: number(fields[name], f"{path} line {number_} column {name}") for name in required}
        for name in optional:
            if name in fields:
                if not fields[name]:
                    raise TableError(f"{path} line {number_}: column {name} is empty")
                row[name] = fields[name]
        rows.append(row)
    if not rows:
        raise TableError(f"{path} has a header and no data rows")
    return rows


def curves(rows, path):
    """{(corner, band): ([vctrl], [f_ghz])} sorted by vctrl."""
    out = {}
    for i, row in enumerate(rows, start=2):
        band = row["band"]
        if band != int(band) or not 0 <= band < BANDS:
            raise TableError(f"{path} line {i}: band {band:g} is not an integer 0..{BANDS - 1}")
        key = (row.get("corner", ""), int(band))
        out.setdefault(key, []).append((row["vctrl"], row["f_ghz"]))
    return {key: tuple(map(list, zip(*sorted(points)))) for key, points in out.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv", nargs="+", help="CSV or LABEL=CSV, one or more")
    parser.add_argument("out")
    parser.add_argument("--title", default="Ring tuning curves")
    args = parser.parse_args(argv)
    try:
        data, tables = {}, []
        for item in args.csv:
            label, sep, path = item.partition("=")
            if not sep:
                label, path = None, item
            elif not label or not path:
                raise TableError(f"not LABEL=CSV: {item!r}")
            rows = read_table(path, ("band", "vctrl", "f_ghz"), ("corner",))
            tables.append(path)
            if label is not None:
                for row in rows:
                    row["corner"] = label
            for key, value in curves(rows, path).items():
                if key in data:
                    raise TableError(f"{path}: corner {key[0]!r} band {key[1]} is given twice")
                data[key] = value
    except TableError as err:
        print(f"plot_tuning: {err}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    corners = sorted({corner for corner, _ in data})
    present = sorted({band for _, band in data})
    absent = [band for band in range(BANDS) if band not in present]
    if absent:
        print(f"plot_tuning: no rows for band {', '.join(map(str, absent))}", file=sys.stderr)
    styles = ["-", "--", ":", "-."]
    colours = plt.get_cmap("viridis")
    fig, ax = plt.subplots(figsize=(8, 6), dpi=100)
    for (corner, band), (v, f) in sorted(data.items()):
        ax.plot(v, f, styles[corners.index(corner) % len(styles)], color=colours(band / (BANDS - 1)),
                marker="." if len(v) < 30 else None, linewidth=1.4)
    for level in (F_LOW_GHZ, F_HIGH_GHZ):
        ax.axhline(level, color="tab:red", linewidth=1.0, linestyle="--")
        ax.annotate(f"{level:.1f} GHz", xy=(1.0, level), xycoords=("axes fraction", "data"),
                    xytext=(-4, 3), textcoords="offset points", ha="right", va="bottom",
                    color="tab:red", fontsize=9)
    handles = [Line2D([], [], color=colours(b / (BANDS - 1)), label=f"band {b}") for b in present]
    if len(corners) > 1 or corners != [""]:
        handles += [Line2D([], [], color="black", linestyle=styles[i % len(styles)], label=c)
                    for i, c in enumerate(corners)]
    ax.legend(handles=handles, fontsize=8, loc="upper left", ncol=2)
    ax.set_xlabel("control voltage vctrl (V)")
    ax.set_ylabel("output frequency (GHz)")
    ax.set_title(args.title)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100, metadata=png_metadata(args.title, *tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
