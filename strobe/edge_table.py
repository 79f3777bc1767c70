"""Prints the dispersion run's edge table (dispersion_edges.csv) as delays by rate and swing."""

import argparse
import csv
import sys
from pathlib import Path

COLUMNS = ("edge", "direction", "rate_ns", "swing_v", "delay_ps")
DIRECTIONS = ("rise", "fall")


class TableError(Exception):
    pass


def read_edges(path):
    """Delay in ps by (rate_ns, swing_v, direction), from the CSV that strobe.dispersion writes."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"cannot read the edge table: {error}") from None
    if not rows:
        raise TableError(f"{path} holds no edges")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise TableError(f"{path} has no column {', '.join(missing)}")

    delays = {}
    for number, row in enumerate(rows, start=2):
        try:
            key = (float(row["rate_ns"]), float(row["swing_v"]), row["direction"])
            delay = float(row["delay_ps"])
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {number}: unreadable row {row.get('edge')!r}") from None
        if row["direction"] not in DIRECTIONS:
            raise TableError(f"{path}, line {number}: direction {row['direction']!r}")
        if key in delays:
            raise TableError(f"{path}, line {number}: edge {row['edge']} appears twice")
        delays[key] = delay
    return delays


def table_lines(delays):
    rates = sorted({rate for rate, _, _ in delays})
    swings = sorted({swing for _, swing, _ in delays})
    heads = ["10-90 % (ns)"] + [f"{swing:g} V {direction}" for swing in swings for direction in DIRECTIONS]
    rows = []
    for rate in rates:
        cells = [f"{rate:g}"]
        for swing in swings:
            for direction in DIRECTIONS:
                value = delays.get((rate, swing, direction))
                cells.append("-" if value is None else f"{value:.1f}")
        rows.append(cells)
    widths = [max(len(head), *(len(row[column]) for row in rows)) for column, head in enumerate(heads)]

    def line(cells):
        return "| " + " | ".join(cell.rjust(width) for cell, width in zip(cells, widths)) + " |"

    lines = ["Delay (ps) from the source's crossing of the trip point to the strobe instant of the flip", "",
             line(heads), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    lines += [line(row) for row in rows]
    fastest = min(delays, key=delays.get)
    slowest = max(delays, key=delays.get)
    spread = delays[slowest] - delays[fastest]
    lines += ["", f"dispersion {spread:.2f} ps: smallest delay {delays[fastest]:.2f} ps "
                  f"({fastest[0]:g} ns, {fastest[1]:g} V, {fastest[2]}), largest {delays[slowest]:.2f} ps "
                  f"({slowest[0]:g} ns, {slowest[1]:g} V, {slowest[2]})"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m strobe.edge_table", description=__doc__)
    parser.add_argument("csv", type=Path)
    options = parser.parse_args(argv)
    try:
        print("\n".join(table_lines(read_edges(options.csv))))
    except TableError as error:
        print(f"edge_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
