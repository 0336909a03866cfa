#!/usr/bin/env python3
"""Phase noise of the output by source: the noise estimate's table (model/noise.py writes it).

Usage: plot_noise.py CSV OUT.png [--title TITLE]

CSV: lines beginning with '#' are comments; then a header line whose first column is f_hz and
whose last is total, one column a source between them; one row a frequency (Hz, ascending), each
value the output's single-sideband phase noise L(f) in dBc/Hz after the loop. Draws every source
and the total against the offset on a log axis, the specification's integration band (100 kHz to
100 MHz) shaded. The title (wrapped at 90 characters) should name the run (its command, corner,
date and time, commit) and say that the figures are an estimate; the default says so. Writes an
800 x 600 PNG (dpi 100) that records, as text chunks, its Title, the table's first comment line
as Source (model/noise.py's line: what made the table, for instance the model bench's own
transfers or the stand-alone run's first-order loop) and the table's SHA-256 as Table, so that a
test can tell which run a committed picture is of.

Exits non-zero, with a message, on a missing or unreadable file, an empty table, a header without
f_hz first and total last or with no source, a name given twice, a row of the wrong length, a
field that is not a finite number, frequencies not positive and ascending, or a level above
0 dBc/Hz (not a phase-noise density).
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import png_metadata, title_lines  # noqa: E402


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


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as err:
        raise TableError(f"cannot read {path}: {err}") from None
    comments = [line for line in lines if line.startswith("#")]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: the table is empty")
    head = [name.strip() for name in lines[0].split(",")]
    if len(head) < 3 or head[0] != "f_hz" or head[-1] != "total":
        raise TableError(f"{path}: the header must be f_hz, one or more sources, total: {lines[0]!r}")
    if len(set(head)) != len(head):
        raise TableError(f"{path}: a column is named twice")
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")
    cols = {name: [] for name in head}
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(head):
            raise TableError(f"{path} row {n}: {len(fields)} fields, the header has {len(head)}")
        for name, text in zip(head, fields):
            cols[name].append(number(text, f"{path} row {n} column {name}"))
    f = cols["f_hz"]
    if f[0] <= 0 or any(b <= a for a, b in zip(f, f[1:])):
        raise TableError(f"{path}: the frequencies are not positive and ascending")
    for name in head[1:]:
        if max(cols[name]) > 0:
            raise TableError(f"{path}: column {name} rises above 0 dBc/Hz: not a phase-noise density")
    return head, cols, (comments[0].lstrip("#").strip() if comments else "")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("csv")
    p.add_argument("out")
    p.add_argument("--title", default="Phase noise by source at 4.00390625 GHz, typical corner (estimate)")
    a = p.parse_args(argv)
    try:
        head, cols, note = read_table(a.csv)
        meta = png_metadata(a.title, a.csv, Source=note or "(the table has no comment line)")
    except (TableError, OSError) as err:
        print(f"plot_noise: {err}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 6), dpi=100)
    f = cols["f_hz"]
    colours = plt.get_cmap("tab20").colors
    for i, name in enumerate(head[1:-1]):
        ax.semilogx(f, cols[name], label=name, linewidth=1.3, color=colours[(2 * i) % 20 + (i // 10) % 2],
                    linestyle="-" if i < 10 else "--")
    ax.semilogx(f, cols["total"], label="total", color="black", linewidth=2.2)
    ax.axvspan(1e5, 1e8, color="0.92", zorder=0, label="integration band")
    top = max(max(cols[n]) for n in head[1:])
    ax.set_ylim(max(min(cols["total"]) - 40, -200), top + 5)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) of the output, after the loop (dBc/Hz)")
    # A long title (the run, its date and commit) wraps to lines that fit the figure's width.
    ax.set_title(title_lines(a.title), fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(a.out, metadata=meta)
    return 0


if __name__ == "__main__":
    sys.exit(main())
