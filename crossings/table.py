"""Crossing figures from a `signoff sim` log, against the rows of the signoff configuration."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/weapex.toml")
CROSSINGS = Path("crossings/weapex_crossings.toml")
# signoff prints each run as "BENCH CORNER: name=value, ..." with five significant digits,
# which is finer than any limit here.
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


def load_rows():
    config = tomllib.loads(CONFIG.read_text())
    rows = list(config.get("spec", []))
    included = Path(config["include"])
    rows += tomllib.loads(included.read_text()).get("spec", [])
    return rows


def load_crossings():
    config = tomllib.loads(CROSSINGS.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    return corners, benches


def load_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        for name, value in FIGURE.findall(rest):
            figures[(f"{bench}.{name}", corner)] = float(value)
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"≥ {row['min']}{unit}"
    return f"≤ {row['max']}{unit}"


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    args = parser.parse_args(argv)

    figures = load_figures(args.log)
    corners, benches = load_crossings()

    # Rows sampled under mismatch, or held at one named corner, have no figure here.
    rows = [row for row in load_rows()
            if row["figure"].split(".")[0] in benches
            and "samples" not in row and "corners" not in row]
    rows.sort(key=lambda row: benches.index(row["figure"].split(".")[0]))

    print("| row | figure | limit | " + " | ".join(corners) + " |")
    print("|---|---|---|" + "---|" * len(corners))
    misses = 0
    for row in rows:
        cells = []
        for corner in corners:
            value = figures.get((row["figure"], corner))
            if value is None:
                cells.append("**no figure, miss**")
                misses += 1
            elif missed(row, value):
                cells.append(f"**{value:.4g}, miss**")
                misses += 1
            else:
                cells.append(f"{value:.4g}")
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")

    judged = {row["figure"] for row in rows}
    others = sorted({figure for figure, _ in figures} - judged)
    if others:
        print()
        print("| figure, no row | " + " | ".join(corners) + " |")
        print("|---|" + "---|" * len(corners))
        for figure in others:
            cells = [f"{figures[(figure, corner)]:.4g}" if (figure, corner) in figures else ""
                     for corner in corners]
            print(f"| {figure} | " + " | ".join(cells) + " |")

    print()
    print(f"{misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
