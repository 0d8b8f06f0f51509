"""Datasheet plots, drawn from the waveform files of the last `make plots` runs at tt.

Writes doc/plots/*.png; the PNGs are generated files and are committed with this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from weapex import ptp  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().parent


def run_file(bench, name):
    return ROOT / "build" / "signoff" / f"weapex.sim.{bench}" / "spec" / bench / "tt" / name


def waveform_plot(bench, title, start, stop):
    wave = ptp.load(run_file(bench, f"{bench}.dat"))
    keep = (wave["t"] >= start) & (wave["t"] <= stop)
    t = wave["t"][keep] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, height_ratios=[3, 1])
    for key, label in (("aout", "AOUT"), ("peak", "PEAK"), ("trough", "TROUGH")):
        top.plot(t, wave[key][keep] * 1e3, label=label, linewidth=1)
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=7)
    top.set_title(title, fontsize=9)
    bottom.plot(t, wave["lvl"][keep], color="black", linewidth=1)
    bottom.set_ylabel("LVL (V)")
    bottom.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(OUT / f"{bench}_tt.png", dpi=110)
    plt.close(figure)


def gain_plot():
    data = np.loadtxt(run_file("lna_ac", "lna_ac.dat"))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(data[:, 0], data[:, 1], linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("AOUT / IN (dB)")
    axis.set_title("lna_ac at tt, schematic", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lna_gain_tt.png", dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    waveform_plot("chain", "chain at tt, schematic: 500 uVpp spike, CLR low from power-up", 0.3e-3, 2.4e-3)
    waveform_plot("train", "train at tt, schematic: 500 and 300 uVpp spikes, CLR after each sample", 0.3e-3, 7.6e-3)
    gain_plot()
