"""Writes the committed waveform cases beside this file from the synthetic spike of test_ptp."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parents[1]))

from test_ptp import spike, write  # noqa: E402

wave = spike(50e-3, step=20e-6)
keep = wave["t"] < 2.6e-3
write(HERE / "chain_truncated.dat", {key: value[keep] for key, value in wave.items()})

lines = (HERE / "chain_truncated.dat").read_text().splitlines()
bad_number = " 4.0000000e-04  7.5000000e-01  nan?  7.5000000e-01  0.0000000e+00"
short_row = " 4.0000000e-04  7.5000000e-01  7.5000000e-01"
(HERE / "garbled_text.dat").write_text("\n".join(lines[:20] + [bad_number] + lines[20:40]) + "\n")
(HERE / "garbled_columns.dat").write_text("\n".join(lines[:20] + [short_row] + lines[20:40]) + "\n")
(HERE / "garbled_header.dat").write_text("\n".join([" time v(aout) v(trough) v(peak) v(lvl)"] + lines[1:40]) + "\n")
