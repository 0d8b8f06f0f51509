"""Threshold DAC figures from the dac bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vd)", "v(vt)", "v(vcm)", "v(adapt)", "v(coded)", "vdddac#branch",
           "v(vds)", "v(vts)", "v(vcmstatic)",
           "v(s7)", "v(s6)", "v(s5)", "v(s4)", "v(s3)", "v(s2)", "v(s1)", "v(s0)")
NOMINAL_STEP = 0.1e-3
CODES = 256
SETTLE_CODES = (124, 132)
SETTLE_BAND_LSB = 0.1
# shorter runs are the passing codes of a multi-bit edge
MINIMUM_RUN = 0.5e-6
# Outputs are read this long before a run ends. The run ends half-way through the bit edges,
# and the switch trees already inject charge then.
READ_BEFORE = 10e-9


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
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise WaveformError(f"{path}: not a table of {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    column = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    return {
        "t": column["time"],
        "vd": column["v(vd)"],
        "vt": column["v(vt)"],
        "vcm": column["v(vcm)"],
        "adapt": column["v(adapt)"],
        "code": column["v(coded)"],
        "idd": -column["vdddac#branch"],
        "static_vd": column["v(vds)"],
        "static_vt": column["v(vts)"],
        "static_vcm": column["v(vcmstatic)"],
        "bits": data[:, 10:18],
    }


def code_runs(wave, vdd):
    """Stretches of constant code as (code, first index, last index)."""
    weights = 2 ** np.arange(7, -1, -1)
    code = (wave["bits"] > vdd / 2).astype(int) @ weights
    edges = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [len(code) - 1]))
    t = wave["t"]
    return [(int(code[start]), start, end) for start, end in zip(starts, ends)
            if t[end] - t[start] >= MINIMUM_RUN]


def staircase(runs):
    """Index of the first of 256 runs that count 0 to 255."""
    codes = [run[0] for run in runs]
    for first in range(len(codes) - CODES + 1):
        if codes[first:first + CODES] == list(range(CODES)):
            return first
    raise WaveformError("no run of codes 0 to 255 in order")


def fit_line(codes, volts):
    """Least-squares slope and intercept, and the worst residual in LSB of that slope."""
    slope, intercept = np.polyfit(codes, volts, 1)
    residual = volts - (slope * codes + intercept)
    return slope, intercept, np.max(np.abs(residual)) / slope


def steps(wave):
    """Times where VD's code passes between the two settle codes."""
    middle = sum(SETTLE_CODES) / 2
    above = wave["code"] > middle
    changes = np.nonzero(above[:-1] != above[1:])[0]
    return [wave["t"][index] for index in changes]


def settle_times(wave, lsb, stop):
    """Time for VD to come within the band of its final value after each 8-code step.

    The final value is VD just before the next step, or at stop for the last one.
    """
    t, vd = wave["t"], wave["vd"]
    band = SETTLE_BAND_LSB * lsb
    starts = [start for start in steps(wave) if start < stop - READ_BEFORE]
    if len(starts) < 2:
        raise WaveformError(f"{len(starts)} steps between codes {SETTLE_CODES}, expected at least 2")
    times = []
    for start, end in zip(starts, starts[1:] + [stop]):
        read_time = end - READ_BEFORE
        final = np.interp(read_time, t, vd)
        window = np.nonzero((t >= start) & (t <= read_time))[0]
        outside = window[np.abs(vd[window] - final) > band]
        if len(outside) == 0:
            times.append(0.0)
            continue
        last = outside[-1]
        if t[last + 1] >= read_time:
            raise WaveformError(f"VD still outside the band at {t[last]:.6g} s")
        times.append(t[last + 1] - start)
    return times, starts


def figures(wave, vdd):
    t = wave["t"]
    runs = code_runs(wave, vdd)
    first = staircase(runs)
    stair = runs[first:first + CODES]
    reads = t[[run[2] for run in stair]] - READ_BEFORE
    if np.any(np.interp(reads, t, wave["adapt"]) < vdd / 2):
        raise WaveformError("ADAPT low during the staircase")
    vd, vt, vcm = (np.interp(reads, t, wave[key]) for key in ("static_vd", "static_vt", "static_vcm"))

    codes = np.arange(CODES)
    results = {}
    slopes, deviations = {}, []
    for name, volts in (("d", vd - vcm), ("t", vt - vcm)):
        if np.any(np.diff(volts) <= 0):
            raise WaveformError(f"V{name.upper()} is not monotonic")
        slope, _, deviation = fit_line(codes, volts)
        slopes[name] = slope
        deviations.append(deviation)
        results[f"step_{name}_mv"] = slope * 1e3
        results[f"min_step_{name}_lsb"] = np.min(np.diff(volts)) / slope
    worst = max(slopes.values(), key=lambda slope: abs(slope - NOMINAL_STEP))
    results["step_mv"] = worst * 1e3
    results["deviation_lsb"] = max(deviations)
    results["selector_mismatch_lsb"] = np.max(np.abs(vt - vd)) / slopes["d"]
    results["centre_mv"] = (vd[128] - vcm[128]) * 1e3

    # ADAPT is low from the start, and high and settled just before the first 8-code step
    settle, starts = settle_times(wave, slopes["d"], reads[0] - (reads[1] - reads[0]))
    results["settle_us"] = max(settle) * 1e6
    kicks = []
    for start, end in zip(starts, starts[1:] + [reads[0]]):
        window = (t >= start) & (t < end)
        kicks.append(np.max(np.abs(wave["vcm"][window] - np.interp(start, t, wave["vcm"]))))
    results["vcm_kick_mv"] = max(kicks) * 1e3

    low = np.nonzero(wave["adapt"] < vdd / 2)[0]
    if len(low) < 2 or low[0] != 0 or np.any(np.diff(low) != 1):
        raise WaveformError("ADAPT is not low over one stretch from the start")
    high_time = starts[0] - READ_BEFORE
    if high_time <= t[low[-1]]:
        raise WaveformError("no stretch with ADAPT high before the first step")
    span = slice(low[0], low[-1] + 1)
    results["vcm_shift_mv"] = (np.interp(high_time, t, wave["vcm"]) - wave["vcm"][low[-1]]) * 1e3
    results["off_current_na"] = (np.trapezoid(wave["idd"][span], t[span])
                                 / (t[low[-1]] - t[low[0]]) * 1e9)
    before_step = (t > high_time - 5e-6) & (t <= high_time)
    results["on_current_na"] = np.mean(wave["idd"][before_step]) * 1e9
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="waveform file (default: dac.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(args.file) if args.file else Path(folder) / "dac.dat"
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise WaveformError("no supply given (--vdd or SIGNOFF_VDD)")
        results = figures(load(path), vdd)
    except WaveformError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
