"""Datasheet plots from the `make plots` runs; the PNGs here are generated and committed with this script."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from weapex import fit, ptp  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6, 3.2)
DPI = 100
BAND = (300, 5e3)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


class Run:
    """One bench at one corner, as signoff sim left it under RUNS/BENCH."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = runs / bench / "spec" / bench / corner

    def path(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{path}: missing; run `make plots` or the {self.bench} bench at {self.corner}")
        return path

    def table(self, name, columns):
        path = self.path(name)
        with path.open() as stream:
            header = tuple(stream.readline().split())
        if header != columns:
            raise PlotError(f"{path}: columns {header}, expected {columns}")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        if len(data) < 2 or data.shape[1] != len(columns):
            raise PlotError(f"{path}: fewer than two rows of {len(columns)} columns")
        if not np.all(np.isfinite(data)):
            raise PlotError(f"{path}: non-finite value")
        return {column: data[:, index] for index, column in enumerate(columns)}

    def figures(self, *names, log="run.log"):
        path = self.path(log)
        found = {}
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            raise PlotError(f"{path}: no {', '.join(missing)}")
        return [found[name] for name in names]

    def vdd(self):
        path = self.path("run.sp")
        match = re.match(r"\* run at \S+, (\S+) V", path.read_text())
        if not match:
            raise PlotError(f"{path}: no supply on the title line")
        return float(match.group(1))

    def netlist(self):
        """'lna extracted' or 'schematic', from the cells the run simulated."""
        path = self.path("cells.spice")
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            if line.lower().startswith(".subckt lna "):
                return "lna extracted" if number and "extracted" in lines[number - 1] else "schematic"
        raise PlotError(f"{path}: no lna")


def netlist_of(runs):
    kinds = {run.netlist() for run in runs}
    if len(kinds) > 1:
        raise PlotError(", ".join(f"{run.corner} {run.netlist()}" for run in runs) + ": runs mixed")
    return kinds.pop()


def save(figure, name):
    figure.tight_layout()
    path = OUT / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def logic_lines(axis, t, lines, vdd):
    """Digital lines stacked one above the other, each as 0 or 1."""
    for level, (label, values) in enumerate(reversed(lines)):
        axis.plot(t, level * 1.5 + (values > vdd / 2), color="black", linewidth=0.8)
    axis.set_yticks([level * 1.5 + 0.5 for level in range(len(lines))])
    axis.set_yticklabels([label for label, _ in reversed(lines)], fontsize=7)
    axis.set_ylim(-0.3, len(lines) * 1.5 - 0.2)
    axis.tick_params(axis="y", length=0)


# amplifier

def gain_plot(runs):
    bench = [Run(runs, "lna_ac", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    for run in bench:
        gain = run.table("lna_ac.dat", ("frequency", "gain"))
        f_low, f_high, midband = run.figures("f_low_hz", "f_high_hz", "gain_db")
        label = f"{run.corner}: {midband:.1f} dB at 1 kHz, {f_low:.0f} Hz to {f_high / 1e3:.2f} kHz"
        axis.semilogx(gain["frequency"], gain["gain"], color=COLORS[run.corner], linewidth=1, label=label)
    axis.set_xlim(1, 1e6)
    axis.set_ylim(-10, 50)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("AOUT / IN (dB)")
    axis.set_title(f"lna_ac, differential gain at tt, ss_cold, ff_hot, {netlist_of(bench)}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center", fontsize=7)
    save(figure, "lna_gain.png")


def noise_plot(runs):
    bench = [Run(runs, "lna_noise", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(*BAND, color="0.9", label="300 Hz to 5 kHz")
    for run in bench:
        noise = run.table("lna_noise.dat", ("frequency", "inoise_spectrum"))
        (total,) = run.figures("vn_in_uvrms")
        label = f"{run.corner}: {total:.2f} uVrms in band"
        axis.loglog(noise["frequency"], noise["inoise_spectrum"] * 1e9, color=COLORS[run.corner],
                    linewidth=1, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"input noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_title(f"lna_noise, input-referred with both 10 k sources, {netlist_of(bench)}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    save(figure, "lna_noise.png")


# whole channel

def chain_plot(runs):
    run = Run(runs, "chain", "tt")
    wave = ptp.load(run.path("chain.dat"))
    logic = run.table("chain_logic.dat", ("time", "v(xw.arst)", "v(xw.clrd)"))
    if not np.array_equal(logic["time"], wave["t"]):
        raise PlotError(f"{run.folder}: chain.dat and chain_logic.dat have different time points")
    (spike,) = run.figures("aout_ptp_mv", log="post.log")
    vdd = run.vdd()

    # The holds start anywhere until the power-up clear, so the scale is taken from the end of the clear on.
    clear = logic["v(xw.clrd)"] > vdd / 2
    if not clear.any():
        raise PlotError(f"{run.folder}: CLRD never rises")
    cleared = (np.cumsum(clear) > 0) & ~clear
    analog = np.concatenate([wave[key][cleared] for key in ("aout", "peak", "trough")]) * 1e3
    span = analog.max() - analog.min()

    t = wave["t"] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2.4, 1])
    for key, label in (("aout", "AOUT"), ("peak", "PEAK"), ("trough", "TROUGH")):
        top.plot(t, wave[key] * 1e3, label=label, linewidth=1)
    top.set_ylim(analog.min() - 0.15 * span, analog.max() + 0.45 * span)
    top.set_ylabel("mV")
    top.legend(loc="upper center", fontsize=7, ncol=3)
    top.set_title(f"chain at tt, {netlist_of([run])}: 500 uVpp spike in, AOUT {spike:.1f} mVpp, "
                  "CLR low", fontsize=9)
    top.grid(True, linewidth=0.3)
    logic_lines(bottom, t, [("LVL", wave["lvl"]), ("ARST", logic["v(xw.arst)"]),
                            ("CLRD", logic["v(xw.clrd)"])], vdd)
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(t[0], t[-1])
    save(figure, "chain.png")


def selftest_plot(runs):
    run = Run(runs, "selftest", "tt")
    columns = ("time", "v(tout)", "v(aout)", "v(xw.tstep)", "v(xw.selp)", "v(xw.selt)", "v(ready)")
    wave = run.table("selftest.dat", columns)
    t_peak, t_trough, tout_peak, tout_trough, ptp_mv = run.figures(
        "t_peak", "t_trough", "tout_peak", "tout_trough", "tout_ptp_mv")
    deck = run.path("run.sp")
    match = re.search(r"^\s*let design_mv\s*=\s*(\S+)", deck.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{deck}: no design_mv")
    design_mv = float(match.group(1))
    vdd = run.vdd()

    # TOUT floats at its initial 1.5 V until SELP joins it to PEAK, so the scale starts there.
    joined = np.cumsum(np.abs(wave["v(tout)"] - wave["v(aout)"]) < 0.1) > 0
    analog = np.concatenate([wave["v(tout)"][joined], wave["v(aout)"][joined]]) * 1e3
    span = analog.max() - analog.min()
    stepped = wave["v(xw.tstep)"] > vdd / 2
    if not stepped.any():
        raise PlotError(f"{run.folder}: TSTEP never rises")

    t = wave["time"] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2.2, 1])
    top.plot(t, wave["v(aout)"] * 1e3, color="tab:gray", linewidth=1, label="AOUT")
    top.plot(t, wave["v(tout)"] * 1e3, color="tab:blue", linewidth=1, label="TOUT")
    reference = [t[np.argmax(stepped)], t_trough * 1e3]
    top.plot(reference, [tout_trough * 1e3] * 2, color="black", linestyle="--", linewidth=0.7,
             label="trough reading")
    top.plot(reference, [tout_trough * 1e3 + design_mv] * 2, color="tab:red", linestyle="--",
             linewidth=0.9, label=f"trough reading + design step {design_mv:.3f} mV")
    reads = np.array([t_peak, t_trough]) - 0.5e-6
    top.plot(reads * 1e3, np.array([tout_peak, tout_trough]) * 1e3, "o", color="tab:blue", markersize=3)
    top.set_ylim(analog.min() - 0.15 * span, analog.max() + 0.6 * span)
    top.annotate("TOUT from 1.5 V", (t[joined][0], analog.max() + 0.6 * span), xytext=(4, -10),
                 textcoords="offset points", fontsize=7)
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=7, ncol=2)
    top.set_title(f"selftest at tt, {netlist_of([run])}: TOUT reads {ptp_mv:.2f} mV peak to trough",
                  fontsize=9)
    top.grid(True, linewidth=0.3)
    logic_lines(bottom, t, [("TSTEP", wave["v(xw.tstep)"]), ("SELP", wave["v(xw.selp)"]),
                            ("SELT", wave["v(xw.selt)"]), ("READY", wave["v(ready)"])], vdd)
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(t[0], t[-1])
    save(figure, "selftest.png")


# large spikes

OVERLOAD_SIZES = ("0.25m", "0.5m", "1m", "2m", "4m", "8m")
OVERLOAD_SHOWN = ("0.5m", "2m", "8m")
OVERLOAD_READ = 2.3e-3


def overload_plot(runs):
    """AOUT after biphasic spikes of growing size at tt, and the tail each leaves 0.5 ms after it."""
    bench = {size: Run(runs, "overload", f"tt_amp_{size}") for size in OVERLOAD_SIZES}
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for size in OVERLOAD_SHOWN:
        wave = bench[size].table("overload.dat", ("time", "dev"))
        spike_mvpp = 2 * float(size[:-1])
        left.plot(wave["time"] * 1e3, wave["dev"] * 1e3 / spike_mvpp, linewidth=1,
                  label=f"{spike_mvpp:g} mVpp")
    left.axvline(OVERLOAD_READ * 1e3, color="black", linewidth=0.5)
    left.set_xlim(0.6, 2.4)
    left.set_xlabel("time (ms)")
    left.set_ylabel("(AOUT - VCM) / spike size (mV/mVpp)")
    left.grid(True, linewidth=0.3)
    left.legend(loc="lower left", fontsize=7)

    sizes = np.array([2 * float(size[:-1]) for size in OVERLOAD_SIZES])
    tails = np.array([bench[size].figures("tail_mv")[0] for size in OVERLOAD_SIZES])
    right.loglog(sizes, tails, "o-", color="tab:blue", linewidth=1, markersize=3, label="overload, tt")
    right.loglog(sizes, 8.3 * sizes / 2, "--", color="black", linewidth=0.7,
                 label="linear 240 Hz high-pass")
    for axis in (right.xaxis, right.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    right.set_xlabel("spike size (mVpp)")
    right.set_ylabel("tail 0.5 ms after (mV)")
    right.grid(True, which="both", linewidth=0.3)
    right.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"overload at tt, {netlist_of(list(bench.values()))}: 1 ms biphasic spikes "
                    "through 10 k", fontsize=9)
    save(figure, "overload.png")


# model

def model_plot(runs):
    run = Run(runs, "model", "tt")
    agree, transistors, behavioural = run.figures("agree_pct", "ptp_transistors_mv", "ptp_model_mv",
                                                  log="command.log")
    figure, axis = plt.subplots(figsize=SIZE)
    for name, style, label in (("pulse_tran.dat", "-", "transistors"), ("pulse_model.dat", "--", "model")):
        try:
            data = fit.load_columns(run.path(name), 6)
        except ValueError as error:
            raise PlotError(str(error)) from None
        keep = (data[:, 0] >= 200e-6) & (data[:, 0] <= 500e-6)
        t = data[keep, 0] * 1e6
        vcm = data[keep, 2]
        for column, signal, color in ((1, "AOUT", "tab:gray"), (3, "PEAK", "tab:blue"), (4, "TROUGH", "tab:green")):
            axis.plot(t, (data[keep, column] - vcm) * 1e3, style, color=color, linewidth=1,
                      label=f"{signal}, {label}")
    axis.axvline(440, color="black", linewidth=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("against VCM (mV)")
    axis.set_title(f"model bench at tt, test pulse read at 440 us: PEAK - TROUGH {transistors:.2f} mV\n"
                   f"on transistors ({run.netlist()}), {behavioural:.2f} mV on the model ({agree:.2f} %)",
                   fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="center right", fontsize=7, ncol=2)
    save(figure, "model.png")


def adaptive_plot(runs):
    run = Run(runs, "adaptive", "tt")
    try:
        data = fit.load_columns(run.path("steps.dat"), 5)
    except ValueError as error:
        raise PlotError(str(error)) from None
    offset, = run.figures("rise_offset_mv", log="command.log")
    t, aout, vt, vcm = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(t, (aout - vcm) * 1e3, color="tab:gray", linewidth=0.3, label="AOUT")
    axis.plot(t, (vt - vcm) * 1e3 + offset, color="tab:red", linewidth=1, label="LVL rising threshold")
    for start in np.arange(0, t[-1] - 0.05, 0.1):
        window = (t >= start) & (t < start + 0.1)
        level = (np.median(aout[window]) - np.median(vcm[window])) * 1e3
        spread = np.std(aout[window]) * 1e3
        axis.plot([start, start + 0.1], [level + 4.4 * spread] * 2, color="black", linewidth=0.8,
                  label="median + 4.4 rms, each 100 ms" if start == 0 else None)
    axis.set_xlabel("time (s)")
    axis.set_ylabel("against VCM (mV)")
    axis.set_ylim(-10, 15)
    axis.set_title("adaptive mode on the model at tt: input noise 4, then 16, then 8 uV rms,\n"
                   "ADAPT raised at 0.15 ms, threshold from the trackers' codes", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    save(figure, "adaptive.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build" / "plots",
                        help="folder holding one signoff sim --out folder for each bench (default build/plots)")
    args = parser.parse_args(argv)

    try:
        gain_plot(args.runs)
        noise_plot(args.runs)
        chain_plot(args.runs)
        selftest_plot(args.runs)
        overload_plot(args.runs)
        model_plot(args.runs)
        adaptive_plot(args.runs)
    except (PlotError, ptp.WaveformError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
