"""Diagnostic, not a row: lna's gain with the pseudo-resistors' capacitance artefact cancelled.

In the kit's model a pseudo-resistor pair shows a net capacitance across Cf that a symmetric
device cannot have. lna_op measures it on its probe copy ("pseudo-resistor across Cf"). This
script takes a finished `signoff sim ... lna_op lna_ac` folder, copies each corner's lna_ac run,
puts a capacitor of the opposite value across each side's pair (AOUT to inm, VCM to inp)
inside the copy's lna, runs ngspice on it and prints the gain and corners both ways.

    python3 -m weapex.cancel build/cancel/spec
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ACROSS = re.compile(r"pseudo-resistor across Cf: (\S+) F against Cf of two MIM units of (\S+) F")
FIGURE = re.compile(r"^(gain_db|f_low_hz|f_high_hz)\s*=\s*(\S+)", re.MULTILINE)
NAMES = ("gain_db", "f_low_hz", "f_high_hz")


def across(log):
    found = ACROSS.findall(log)
    if len(found) != 1:
        raise SystemExit(f"cancel: {len(found)} probe lines in lna_op's log, expected one")
    return float(found[0][0]), float(found[0][1])


def figures(log, where):
    found = dict(FIGURE.findall(log))
    if set(found) != set(NAMES):
        raise SystemExit(f"cancel: {where} printed {sorted(found)}, expected {list(NAMES)}")
    return {name: float(found[name]) for name in NAMES}


def with_cancel(cells, capacitance):
    """lna's netlist with the cancelling capacitors before its .ends."""
    lines = cells.splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".ends lna"]
    if len(ends) != 1:
        raise SystemExit(f"cancel: {len(ends)} '.ends lna' lines in cells.spice, expected one")
    added = [f"ccancelm inm AOUT {capacitance:.6g} ; diagnostic: cancels the pair's artefact",
             f"ccancelp inp VCM {capacitance:.6g}"]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    spec = Path(argv[0])
    corners = sorted(path.name for path in (spec / "lna_ac").iterdir() if path.is_dir())
    if not corners:
        raise SystemExit(f"cancel: no lna_ac runs under {spec}")
    for corner in corners:
        value, unit = across((spec / "lna_op" / corner / "run.log").read_text())
        plain = figures((spec / "lna_ac" / corner / "run.log").read_text(), f"lna_ac {corner}")
        folder = spec / "lna_ac_cancel" / corner
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(spec / "lna_ac" / corner, folder)
        cells = folder / "cells.spice"
        cells.write_text(with_cancel(cells.read_text(), -value))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=600)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise SystemExit(f"cancel: ngspice ended with {run.returncode} at {corner}")
        cancelled = figures(run.stdout, f"the cancelled run at {corner}")
        print(f"{corner}: pair across Cf {value * 1e15:.3f} fF ({abs(value) / (2 * unit) * 100:.2f} %"
              f" of Cf); " + ", ".join(f"{name} {plain[name]:.4g} -> {cancelled[name]:.4g}"
                                       for name in NAMES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
