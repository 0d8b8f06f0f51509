"""Record bench: 10 s of two spike classes in lna-shaped noise through the fitted model, read
1 ms after each LVL edge and sorted by a threshold midway between the class means."""

import sys

import numpy as np

from weapex import fit, model

SEED = 20261223
LENGTH = 10.0
RATE = 40e3
CLASSES = (150e-6, 300e-6)
NOISE_RMS = 8e-6
BAND = (300.0, 5e3)
GAP = (5e-3, 15e-3)
CLEAR_DELAY = 2.5e-3
CLEAR_WIDTH = 20e-6
SEARCH = 1.5e-3
READ_DELAY = 1e-3


def spike_plan(rng):
    """Start times and peak-to-peak sizes, each spike 5 to 15 ms after the last."""
    starts = []
    t = 20e-3
    while t < LENGTH - 20e-3:
        starts.append(t)
        t += rng.uniform(*GAP)
    starts = np.array(starts)
    sizes = rng.choice(CLASSES, size=len(starts))
    return starts, sizes


def shaped_noise(rng, samples, freq, density):
    """Gaussian noise in BAND with the lna's input-referred density shape, NOISE_RMS in all."""
    white = rng.standard_normal(samples)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(samples, 1 / RATE)
    shape = np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq), density)
    shape[(bins < BAND[0]) | (bins > BAND[1])] = 0
    noise = np.fft.irfft(spectrum * shape, samples)
    return noise * NOISE_RMS / np.sqrt(np.mean(noise ** 2))


def spike_wave(time, starts, sizes):
    """Biphasic spikes: a negative half-sine of 0.5 ms, then a positive one."""
    wave = np.zeros(len(time))
    half = 0.5e-3
    for start, size in zip(starts, sizes):
        window = (time >= start) & (time < start + 2 * half)
        phase = (time[window] - start) / half
        wave[window] = np.where(phase < 1, -1, 1) * 0.5 * size * np.abs(np.sin(np.pi * phase))
    return wave


def write_sources(folder, time, electrode, starts):
    np.savetxt(folder / "record_input.txt", np.column_stack([time, electrode]), fmt="%.9e")
    # CLR high for the first 50 us, then a 20 us pulse after each spike
    points = ["0 {vdd}", "50u {vdd}", "50.01u 0"]
    for start in starts:
        t = round(start + CLEAR_DELAY, 6)
        points += [f"{t:.8f} 0", f"{t + 10e-9:.8f} {{vdd}}", f"{t + CLEAR_WIDTH:.8f} {{vdd}}",
                   f"{t + CLEAR_WIDTH + 10e-9:.8f} 0"]
    lines = ["vclear clr_src 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    (folder / "record_clear.inc").write_text("\n".join(lines) + "\n")


def classify(time, peak, trough, lvl, vdd, starts, sizes):
    """Readings 1 ms after each spike's first LVL edge; missing edges count as misclassified."""
    high = lvl > vdd / 2
    rises = time[1:][high[1:] & ~high[:-1]]
    readings = np.full(len(starts), np.nan)
    matched = np.zeros(len(rises), bool)
    for k, start in enumerate(starts):
        hits = np.nonzero((rises >= start) & (rises <= start + SEARCH))[0]
        if len(hits):
            matched[hits] = True
            at = rises[hits[0]] + READ_DELAY
            readings[k] = np.interp(at, time, peak) - np.interp(at, time, trough)
    seen = ~np.isnan(readings)
    means = [np.mean(readings[seen & (sizes == size)]) for size in CLASSES]
    if np.any(np.isnan(means)):
        raise SystemExit("record: a class has no reading")
    threshold = 0.5 * (means[0] + means[1])
    guess = np.where(readings > threshold, CLASSES[1], CLASSES[0])
    wrong = ~seen | (guess != sizes)
    return {
        "spikes": len(starts),
        "missed_spikes": int(np.sum(~seen)),
        "false_edges": int(np.sum(~matched)),
        "small_mean_mv": means[0] * 1e3,
        "large_mean_mv": means[1] * 1e3,
        "misclass_pct": float(np.mean(wrong) * 100),
    }


def main():
    run = model.environment()
    folder = run["folder"]
    model.spice_init(folder)
    _, vcm, _, _ = model.fit_corner(run)

    model.run_deck("record_noise", run)
    density = fit.load_columns(folder / "record_noise.dat", 2)

    rng = np.random.default_rng(SEED)
    starts, sizes = spike_plan(rng)
    time = np.arange(0, LENGTH + 0.01, 1 / RATE)
    noise = shaped_noise(rng, len(time), density[:, 0], density[:, 1])
    write_sources(folder, time, vcm + spike_wave(time, starts, sizes) + noise, starts)

    model.run_deck("record_model", run)
    result = fit.load_columns(folder / "record_model.dat", 4)
    figures = classify(result[:, 0], result[:, 1], result[:, 2], result[:, 3], run["vdd"],
                       starts, sizes)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
