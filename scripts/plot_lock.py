#!/usr/bin/env python3
"""Lock transient of the loop: control voltage, phase error at the PFD, and the PFD/DAC split.

Usage: plot_lock.py CSV OUT.png [--title TITLE]

CSV: a header line naming the columns t_ns, vctrl, phase_ps, k and ratio (any order, more columns
allowed); one row per reference cycle. t_ns is the time in ns (ascending), vctrl the control
voltage in V at that time, phase_ps the phase error at the PFD in ps, k the number of the 16 unit
elements given to the later edge (an integer 0..16), ratio the divider's ratio in that cycle (an
integer, 16 or 17 at channel 16+1/8). Three stacked panels against time: vctrl; phase_ps; k, with
ratio on a second axis. Writes an 800 x 600 PNG (dpi 100); the title, wrapped at 90 characters,
should name the run (its name in the record of runs, what ran, the date); the PNG records it in its
text chunk Title, and the table's SHA-256 in Table (png_metadata, which the other plot scripts use).

Exits non-zero, with a message, on a missing or unreadable file, a missing column, an empty
table, a row of the wrong length, a field that is not a finite number, times out of order, k
outside 0..16 or not an integer, or a ratio that is not a positive integer.
"""

import argparse
import csv
import hashlib
import math
import sys
import textwrap

UNITS = 16
COLUMNS = ("t_ns", "vctrl", "phase_ps", "k", "ratio")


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


def read_table(path, required):
    """Rows of the CSV as dicts of the required columns, as floats."""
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
        rows.append({name: number(fields[name], f"{path} line {number_} column {name}")
                     for name in required})
    if not rows:
        raise TableError(f"{path} has a header and no data rows")
    return rows


def title_lines(title, width=90):
    """A long title (the run, its date and commit) wrapped to lines that fit the figure's width."""
    return "\n".join(textwrap.wrap(title, width))


def png_metadata(title, *tables, **more):
    """The PNG's text chunks: Title, the title as given (the run it names is what the plots' test
    reads), and Table, the SHA-256 of each table drawn (space-separated, in the order given)."""
    digests = []
    for path in tables:
        with open(path, "rb") as handle:
            digests.append(hashlib.sha256(handle.read()).hexdigest())
    return {"Title": title, "Table": " ".join(digests), **more}


def check(rows, path):
    """Columns as lists, after the checks of order and range."""
    for i, (a, b) in enumerate(zip(rows, rows[1:]), start=3):
        if b["t_ns"] <= a["t_ns"]:
            raise TableError(f"{path} line {i}: t_ns {b['t_ns']:g} is not after {a['t_ns']:g}")
    for i, row in enumerate(rows, start=2):
        if row["k"] != int(row["k"]) or not 0 <= row["k"] <= UNITS:
            raise TableError(f"{path} line {i}: k {row['k']:g} is not an integer 0..{UNITS}")
        if row["ratio"] != int(row["ratio"]) or row["ratio"] < 1:
            raise TableError(f"{path} line {i}: ratio {row['ratio']:g} is not a positive integer")
    return {name: [row[name] for row in rows] for name in COLUMNS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv")
    parser.add_argument("out")
    parser.add_argument("--title", default="Loop lock transient")
    args = parser.parse_args(argv)
    try:
        data = check(read_table(args.csv, COLUMNS), args.csv)
    except TableError as err:
        print(f"plot_lock: {err}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = data["t_ns"]
    fig, (ax_v, ax_p, ax_k) = plt.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=100)
    ax_v.plot(t, data["vctrl"], color="tab:blue", linewidth=1.2)
    ax_v.set_ylabel("vctrl (V)")
    ax_p.plot(t, data["phase_ps"], color="tab:green", linewidth=1.0, marker=".", markersize=3)
    ax_p.axhline(0.0, color="grey", linewidth=0.8)
    ax_p.set_ylabel("PFD phase (ps)")
    ax_k.step(t, data["k"], where="post", color="tab:purple", linewidth=1.0, label="k")
    ax_k.set_ylim(-0.5, UNITS + 0.5)
    ax_k.set_yticks(range(0, UNITS + 1, 4))
    ax_k.set_ylabel("split k (of 16)", color="tab:purple")
    ax_r = ax_k.twinx()
    ax_r.step(t, data["ratio"], where="post", color="tab:orange", linewidth=1.0, alpha=0.8)
    low, high = min(data["ratio"]), max(data["ratio"])
    ax_r.set_ylim(low - 1, high + 1)
    ax_r.set_yticks(range(int(low), int(high) + 1))
    ax_r.set_ylabel("ratio", color="tab:orange")
    ax_k.set_xlabel("time (ns)")
    for ax in (ax_v, ax_p, ax_k):
        ax.grid(True, alpha=0.3)
    fig.suptitle(title_lines(args.title), fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100, metadata=png_metadata(args.title, args.csv))
    return 0


if __name__ == "__main__":
    sys.exit(main())
