"""Peak-to-trough feature as the accelerator reads it, from a bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(aout)", "v(peak)", "v(trough)", "v(lvl)")
KEYS = ("t", "aout", "peak", "trough", "lvl")
SAMPLE_DELAY = 1e-3
# a spike lasts 1 ms and LVL may fire on its second lobe, 0.5 ms in
WINDOW_BEFORE = 0.6e-3
# marking: LVL low for 0.2 ms before a spike and its first edge on the first 0.5 ms lobe
QUIET_BEFORE = 0.2e-3
FIRST_LOBE = 0.5e-3
SETTLED = 0.1e-3


class WaveformError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise WaveformError(f"{path}: columns {header}, expected {COLUMNS}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None

    data = np.array(rows)
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(KEYS)}


def rising_edges(t, v, threshold):
    """Times where v crosses threshold going up, interpolated between points."""
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def lvl_marks(wave, vdd, starts, quiet=QUIET_BEFORE, lobe=FIRST_LOBE, settled=SETTLED):
    """(spikes marked on their first lobe with LVL low just before, every other rising edge).

    Edges are counted from the end of the power-up reset.
    """
    t, lvl = wave["t"], wave["lvl"]
    edges = rising_edges(t, lvl, vdd / 2)
    edges = edges[edges > settled]
    marks = 0
    for start in starts:
        before = (t >= start - quiet) & (t <= start)
        if not np.any(before):
            raise WaveformError(f"no points in the {quiet * 1e3:g} ms before the spike at {start:.6g} s")
        low = np.all(lvl[before] < vdd / 2)
        on_lobe = np.any((edges >= start) & (edges <= start + lobe))
        marks += int(low and on_lobe)
    return marks, len(edges) - marks


def spike_errors(wave, vdd, delay=SAMPLE_DELAY, before=WINDOW_BEFORE):
    """One entry per spike: (edge time, AOUT peak-to-trough, held feature, error in percent).

    A spike starts at a rising LVL edge. Edges before that spike's sample time belong to it.
    """
    t = wave["t"]
    results = []
    sample_time = -np.inf
    for edge in rising_edges(t, wave["lvl"], vdd / 2):
        if edge <= sample_time:
            continue
        sample_time = edge + delay
        if sample_time > t[-1]:
            raise WaveformError(f"record ends at {t[-1]:.6g} s, before the sample at {sample_time:.6g} s")

        window = (t >= edge - before) & (t <= sample_time)
        own = wave["aout"][window].max() - wave["aout"][window].min()
        if own <= 0:
            raise WaveformError(f"AOUT is flat around the edge at {edge:.6g} s")
        held = np.interp(sample_time, t, wave["peak"]) - np.interp(sample_time, t, wave["trough"])
        results.append((edge, own, held, abs(held - own) / own * 100))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("chain", "chain_adapt", "train"))
    parser.add_argument("--file", help="waveform file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--spikes", type=int, help="expected spike count (default: 1 for chain, 2 for train)")
    parser.add_argument("--starts", type=float, nargs="+", help="spike start times in s, for the marking figures")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(args.file) if args.file else Path(folder) / f"{args.bench}.dat"
    expected = args.spikes or {"chain": 1, "chain_adapt": 1, "train": 2}[args.bench]

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise WaveformError("no supply given (--vdd or SIGNOFF_VDD)")
        wave = load(path)
        if args.starts:
            marks, extra = lvl_marks(wave, vdd, args.starts)
            print(f"first_lobe_marks = {marks}")
            print(f"extra_edges = {extra}")
    except WaveformError as error:
        print(f"ptp: {error}", file=sys.stderr)
        return 1

    # With the marking figures printed, a wrong spike count leaves the peak-to-trough rows
    # not measured, and they fail as such.
    try:
        errors = spike_errors(wave, vdd)
        if len(errors) != expected:
            raise WaveformError(f"{len(errors)} spikes marked by LVL, expected {expected}")
    except WaveformError as error:
        print(f"ptp: {error}", file=sys.stderr)
        return 0 if args.starts else 1

    for number, (edge, own, held, error) in enumerate(errors, start=1):
        print(f"spike {number}: edge {edge * 1e3:.4f} ms, AOUT {own * 1e3:.3f} mV, held {held * 1e3:.3f} mV")
    worst = max(error for *_, error in errors)
    if args.bench != "train":
        print(f"ptp_error_pct = {worst:.4f}")
        print(f"aout_ptp_mv = {errors[0][1] * 1e3:.4f}")
    if args.bench == "chain_adapt":
        print(f"lvl_edges = {len(rising_edges(wave['t'], wave['lvl'], vdd / 2))}")
    else:
        print(f"ptp_error_max_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
