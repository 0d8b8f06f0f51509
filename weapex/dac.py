"""Threshold DAC figures from the dac bench: its operating points and V_D's settling."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

NOMINAL_STEP = 0.1e-3
CENTRE_CODE = 128
STEPS = (10e-6, 20e-6, 30e-6, 40e-6, 50e-6)
CODES_AFTER = (132, 124, 132, 124, 132)
DECISION = 9.9e-6
BAND = 10e-6


class BenchError(Exception):
    pass


def read_log(path):
    """Taps of both selectors by code, the rest levels and the supply current at rest."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    taps = {"d": np.full(256, np.nan), "t": np.full(256, np.nan)}
    rest, off = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in ("dac_tap", "dac_rest", "dac_off"):
            continue
        try:
            if fields[0] == "dac_tap" and len(fields) == 5 and fields[1] in taps:
                segment, tap = int(fields[2]), int(fields[3])
                taps[fields[1]][16 * segment + tap] = float(fields[4])
            elif fields[0] == "dac_rest" and len(fields) == 5:
                rest.append([float(field) for field in fields[2:]])
            elif fields[0] == "dac_off" and len(fields) == 3:
                off = [float(field) for field in fields[1:]]
            else:
                raise ValueError("wrong field count")
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}: {line.strip()}") from None
    for name, values in taps.items():
        if np.any(np.isnan(values)):
            raise BenchError(f"{path}: selector {name} misses {int(np.sum(np.isnan(values)))} codes")
    if len(rest) != 16 or off is None:
        raise BenchError(f"{path}: {len(rest)} rest lines of 16, off line {'found' if off else 'missing'}")
    return taps, np.array(rest), off


def load_settling(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    header = tuple(lines[0].split()) if lines else ()
    if header != ("time", "v(vd)", "v(vt)", "v(vcm)"):
        raise BenchError(f"{path}: columns {header}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not a table of four finite columns")
    return data


def line_figures(values):
    """Least-squares step and the worst deviation from the line, in LSB of that step."""
    codes = np.arange(len(values))
    slope, offset = np.polyfit(codes, values, 1)
    deviation = np.max(np.abs(values - (offset + slope * codes))) / slope
    smallest = np.min(np.diff(values)) / slope
    return slope, deviation, smallest


def settling(data, targets):
    """Worst error at the decision just before the next edge, the mean error there as a share of
    the step (positive past the new code), and the worst time to stay within BAND."""
    time, vd = data[:, 0], data[:, 1]
    errors, shares, times = [], [], []
    for start, code in zip(STEPS, CODES_AFTER):
        before = CODES_AFTER[0] + CODES_AFTER[1] - code
        window = (time >= start) & (time < start + 10e-6)
        if np.sum(window) < 10:
            raise BenchError(f"no points after the step at {start * 1e6:.0f} us")
        error = vd[window] - targets[code]
        at_decision = np.interp(start + DECISION, time[window], error)
        errors.append(abs(at_decision))
        shares.append(at_decision / (targets[code] - targets[before]))
        outside = np.nonzero(np.abs(error) > BAND)[0]
        times.append(time[window][outside[-1]] - start if len(outside) else 0.0)
    return max(errors), float(np.mean(shares)), max(times)


def figures(taps, rest, off, data):
    slope_d, deviation_d, smallest_d = line_figures(taps["d"])
    slope_t, deviation_t, smallest_t = line_figures(taps["t"])
    if min(smallest_d, smallest_t) <= 0:
        raise BenchError("an output is not monotonic")
    worse = slope_d if abs(slope_d - NOMINAL_STEP) >= abs(slope_t - NOMINAL_STEP) else slope_t
    error, share, settle = settling(data, taps["d"])
    vcm_on = rest[8, 0]
    return {
        "step_mv": worse * 1e3,
        "step_d_mv": slope_d * 1e3,
        "step_t_mv": slope_t * 1e3,
        "deviation_lsb": max(deviation_d, deviation_t),
        "smallest_step_lsb": min(smallest_d, smallest_t),
        "selector_mismatch_lsb": np.max(np.abs(taps["t"] - taps["d"])) / slope_d,
        "centre_mv": (taps["d"][CENTRE_CODE] - vcm_on) * 1e3,
        "vcm_shift_mv": (vcm_on - off[0]) * 1e3,
        "off_current_na": -off[1] * 1e9,
        "on_current_na": -np.mean(rest[:, 2]) * 1e9,
        "settle_us": settle * 1e6,
        "decision_error_uv": error * 1e6,
        "decision_error_pct": 100 * error / abs(taps["d"][132] - taps["d"][124]),
        "decision_overshoot_pct": 100 * share,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        taps, rest, off = read_log(folder / "run.log")
        values = figures(taps, rest, off, load_settling(folder / "dac.dat"))
    except BenchError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
