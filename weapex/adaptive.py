"""Adaptive bench: the threshold mode on the fitted model, with the comparators' offsets and the
DAC's step taken from transistor runs at the same corner."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from weapex import dac, fit, model, record

SEED = 20261224
RATE = record.RATE
NOISE = 8e-6
SETTLE = 1.0
RECORD = 10.0
SHORT = 3.0
STEP = 3.0
ADAPT_RISE = 150e-6
# V_T under V_D in benches/model/comparator_trip.sp
TRIP_DECK_SHIFT = 1e-3
SEARCH = 1.5e-3
WORKERS = 3
MISMATCH_SAMPLES = 30
SLOW_RAMP = 1.0
FAST_RAMP = 10.0


# records
def noise_record(rng, length, rms, density):
    time = np.arange(0, length + 0.01, 1 / RATE)
    noise = record.shaped_noise(rng, len(time), density[:, 0], density[:, 1])
    return time, noise * rms / record.NOISE_RMS


def spike_record(rng, density):
    """Noise over the whole run, spikes of both classes from SETTLE on."""
    time, noise = noise_record(rng, SETTLE + RECORD, NOISE, density)
    starts, sizes = record.spike_plan(rng)
    starts = starts + SETTLE
    return time, noise + record.spike_wave(time, starts, sizes), starts, sizes


def write_case(folder, name, card, time, electrode, length):
    np.savetxt(folder / f"{name}_input.txt", np.column_stack([time, electrode]), fmt="%.9e")
    (folder / f"{name}_params.inc").write_text(card)
    text = (model.DECKS / "adaptive_model.sp").read_text()
    text = text.replace("$CASE", name).replace("$LENGTH", f"{length:g}")
    (folder / f"{name}.sp").write_text(text)


def run_case(folder, name):
    returncode, text = model.run_ngspice(folder, name)
    if returncode != 0 or any(word in text.lower() for word in ("error", "timestep too small")):
        raise SystemExit(f"adaptive: {name} failed, see {folder / (name + '.log')}")
    return fit.load_columns(folder / f"{name}.dat", 5)


# figures
def rises(time, lvl, vdd):
    high = lvl > vdd / 2
    return time[1:][high[1:] & ~high[:-1]]


def threshold_sigma(data, rise_offset, start, sigma=None):
    """Where LVL rises, above AOUT's median, in AOUT's own rms unless another is given,
    averaged from `start` on."""
    time, aout, vt = data[:, 0], data[:, 1], data[:, 2]
    window = time >= start
    median = np.median(aout[window])
    if sigma is None:
        sigma = np.std(aout[window])
    return (np.mean(vt[window]) + rise_offset - median) / sigma


def steps_record(rng, density):
    """Noise that steps from 4 to 16 to 8 uV rms, for the datasheet's tracking plot."""
    time, noise = noise_record(rng, 3 * STEP, NOISE, density)
    scale = np.select([time < STEP, time < 2 * STEP], [0.5, 2.0], 1.0)
    return time, noise * scale


def settle_time(data, start, sigma):
    """Time from ADAPT's rise until V_T, averaged over the 10 ms before, first comes within half
    of AOUT's rms of its level after `start`."""
    time, vt = data[:, 0], data[:, 2]
    width = int(round(10e-3 * RATE))
    smooth = np.convolve(vt, np.ones(width) / width, mode="valid")
    ends = time[width - 1:]
    level = np.mean(vt[time >= start])
    inside = np.nonzero((np.abs(smooth - level) < 0.5 * sigma) & (ends > ADAPT_RISE))[0]
    if not len(inside):
        raise SystemExit("adaptive: V_T never settles")
    return ends[inside[0]] - ADAPT_RISE


def marked_share(edges, starts, sizes, size):
    chosen = starts[sizes == size]
    hit = [np.any((edges >= start) & (edges <= start + SEARCH)) for start in chosen]
    return 100 * np.mean(hit)


def figures_in(text, names, where):
    found = {}
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in names:
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise SystemExit(f"adaptive: unreadable {key.strip()} in {where}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"adaptive: {', '.join(missing)} missing from {where}")
    return found


def sample_header(run, seed):
    """The corner's header with the kit's mismatch switched on and its own seed."""
    text = run["header"].read_text()
    if ".param MC_MM_SWITCH=0" not in text or ".option seed=1 " not in text:
        raise SystemExit("adaptive: the header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    path = run["folder"] / f"header_{seed}.spice"
    path.write_text(text.replace(".option seed=1 ", f".option seed={seed} "))
    return path


def comparator_run(run, name, header, slope):
    folder = run["folder"]
    text = (model.DECKS / "comparator_trip.sp").read_text()
    text = text.replace("$SLOPE", f"{slope:g}").replace("$TSTOP", f"{0.87e-3 + 6.5e-3 / slope:.6g}")
    text = text.replace("$SIGNOFF_HEADER", str(header))
    text = text.replace("$SIGNOFF_NETLIST", str(run["netlist"]))
    (folder / f"{name}.sp").write_text(text)
    returncode, log = model.run_ngspice(folder, name)
    if returncode != 0 or "error" in log.lower():
        raise SystemExit(f"adaptive: {name} failed, see {folder / (name + '.log')}")
    return figures_in(log, ("clk_trip_mv", "lvl_trip_mv", "residual_mv"), folder / f"{name}.log")


def dac_run(run):
    """The dac bench's deck with the corner's header, and its figures."""
    folder = run["folder"] / "dac"
    folder.mkdir(exist_ok=True)
    title, _, body = (model.ROOT / "benches" / "dac.sp").read_text().partition("\n")
    (folder / "dac.sp").write_text(f"{title}\n.include {run['header']}\n"
                                   f".include {run['netlist']}\n{body}")
    (folder / ".spiceinit").write_text((run["folder"] / ".spiceinit").read_text())
    # The simulator's notes go to stderr and would split the tap lines.
    returncode, _ = model.run_ngspice(folder, "dac", notes="notes.log")
    if returncode != 0:
        raise SystemExit(f"adaptive: the dac deck failed, see {folder / 'dac.log'}")
    try:
        taps, rest, off = dac.read_log(folder / "dac.log")
        return dac.figures(taps, rest, off, dac.load_settling(folder / "dac.dat"))
    except dac.BenchError as error:
        raise SystemExit(f"adaptive: {error}") from None


def adaptive_parameters(run, hysteresis):
    """Offsets of both comparators and the DAC's step, centre and settling at this corner, and
    the residual between the comparators over MISMATCH_SAMPLES mismatch samples."""
    # Each sample's LVL trip is read on a 10 V/s ramp, which reads it late by LVL's delay.
    # The nominal run on both ramps takes that common delay back out of the samples' mean.
    jobs = [("trip_slow", run["header"], SLOW_RAMP), ("trip_fast", run["header"], FAST_RAMP)]
    jobs += [(f"trip_{seed}", sample_header(run, seed), FAST_RAMP)
             for seed in range(1, MISMATCH_SAMPLES + 1)]
    with ThreadPoolExecutor(WORKERS) as pool:
        dac_job = pool.submit(dac_run, run)
        trips = list(pool.map(lambda job: comparator_run(run, *job), jobs))
        line = dac_job.result()
    nominal, fast = trips[0], trips[1]
    delay = (fast["residual_mv"] - nominal["residual_mv"]) * 1e-3
    residuals = np.array([trip["residual_mv"] for trip in trips[2:]]) * 1e-3 - delay
    lsb = line["step_d_mv"] * 1e-3
    return {
        "offset_clocked": nominal["clk_trip_mv"] * 1e-3,
        "offset_level": nominal["lvl_trip_mv"] * 1e-3 - 0.5 * hysteresis,
        "hysteresis": hysteresis,
        "lsb": lsb,
        "dac_centre": line["centre_mv"] * 1e-3,
        "settle_share": line["decision_overshoot_pct"] / 100,
        "residual_nominal": nominal["residual_mv"] * 1e-3,
        "ramp_delay": delay,
        "residual_mean": float(np.mean(residuals)),
        "residual_sigma": float(np.std(residuals, ddof=1)),
    }


def main():
    run = model.environment()
    folder = run["folder"]
    model.spice_init(folder)
    parameters, vcm, _, _ = model.fit_corner(run)
    # LVL's hysteresis is the fixed mode's, from the model's own fit
    adaptive = adaptive_parameters(run, parameters["hysteresis"])

    model.run_deck("record_noise", run)
    density = fit.load_columns(folder / "record_noise.dat", 2)
    rng = np.random.default_rng(SEED)

    # the LVL rise lies this far above the model's V_T
    rise_offset = adaptive["offset_level"] + 0.5 * adaptive["hysteresis"]
    nominal = dict(parameters, **{key: adaptive[key] for key in
                                  ("offset_level", "hysteresis", "offset_clocked", "lsb",
                                   "dac_centre", "settle_share")})
    cases = {}
    for name, rms, length in (("quiet8", NOISE, RECORD), ("quiet4", 4e-6, SHORT),
                              ("quiet16", 16e-6, SHORT)):
        time, noise = noise_record(rng, length, rms, density)
        cases[name] = (nominal, time, vcm + noise, length)
    time, electrode, starts, sizes = spike_record(rng, density)
    cases["spikes"] = (nominal, time, vcm + electrode, SETTLE + RECORD)
    time, noise = steps_record(rng, density)
    cases["steps"] = (nominal, time, vcm + noise, 3 * STEP)

    # residual at mean +/- 3 sigma, carried by the clocked comparator's offset
    # The trip deck holds V_T 1 mV under V_D, so a sample's residual is
    # rise_offset - 1 mV - offset_clocked, and the case takes the clocked offset that gives it.
    residual = adaptive["residual_mean"]
    spread = 3 * adaptive["residual_sigma"]
    time, noise = noise_record(rng, SHORT, NOISE, density)
    for name, target in (("low", residual - spread), ("high", residual + spread)):
        clocked = rise_offset - TRIP_DECK_SHIFT - target
        cases[name] = (dict(nominal, offset_clocked=clocked), time, vcm + noise, SHORT)

    for name, (values, time, electrode, length) in cases.items():
        write_case(folder, name, model.model_card(values, run["vdd"], vcm), time, electrode,
                   length)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(cases, pool.map(lambda name: run_case(folder, name), cases)))

    vdd = run["vdd"]
    quiet = results["quiet8"]
    edges = rises(quiet[:, 0], quiet[:, 3], vdd)
    sigma8 = threshold_sigma(quiet, rise_offset, SETTLE)
    aout_rms = np.std(quiet[quiet[:, 0] >= SETTLE, 1])
    sigma4 = threshold_sigma(results["quiet4"], rise_offset, 1.5)
    sigma16 = threshold_sigma(results["quiet16"], rise_offset, 1.5)
    spikes = results["spikes"]
    spike_edges = rises(spikes[:, 0], spikes[:, 3], vdd)

    figures = {
        "rise_offset_mv": rise_offset * 1e3,
        "residual_nominal_mv": adaptive["residual_nominal"] * 1e3,
        "lvl_ramp_delay_mv": adaptive["ramp_delay"] * 1e3,
        "residual_mean_mv": residual * 1e3,
        "residual_sigma_mv": adaptive["residual_sigma"] * 1e3,
        "residual_low_mv": (residual - spread) * 1e3,
        "residual_high_mv": (residual + spread) * 1e3,
        "offset_clocked_mv": adaptive["offset_clocked"] * 1e3,
        "dac_lsb_mv": adaptive["lsb"] * 1e3,
        "settle_share_pct": adaptive["settle_share"] * 100,
        "threshold_sigma": sigma8,
        "threshold_low_sigma": threshold_sigma(results["low"], rise_offset, 1.5),
        "threshold_high_sigma": threshold_sigma(results["high"], rise_offset, 1.5),
        "false_per_s": len(edges) / RECORD,
        "first_second_edges": int(np.sum(edges < 1.0)),
        "threshold_4uv_sigma": sigma4,
        "threshold_16uv_sigma": sigma16,
        "tracking_pct": 100 * max(abs(sigma4 - sigma8), abs(sigma16 - sigma8)) / sigma8,
        "marked_150_pct": marked_share(spike_edges, starts, sizes, record.CLASSES[0]),
        "marked_300_pct": marked_share(spike_edges, starts, sizes, record.CLASSES[1]),
        "settle_ms": settle_time(quiet, SETTLE, aout_rms) * 1e3,
        "aout_rms_mv": aout_rms * 1e3,
        "threshold_spikes_sigma": threshold_sigma(spikes, rise_offset, SETTLE, aout_rms),
        "firing_hz": len(starts) / RECORD,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
