"""Model bench: fit the Verilog-A model from block runs at this corner, then compare it with the
transistors on the test pulse's PEAK - TROUGH."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from weapex import fit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "weapex.osdi"

# PEAK - TROUGH is read at the end of READ_PEAK, 200 us after the step
READ_TIME = 440e-6

# spike comparison: the three spikes of spike_controls.inc, each read 1.4 ms after its start
SPIKES = (("500", 1.5e-3), ("300", 4.5e-3), ("150", 7.5e-3))
SPIKE_READ = 1.4e-3

# amp_step's steps (time, volts) and the end of its run, and the design's Cin, Ct, I0 and gm to
# start the fit from. The fit takes the half-difference of AOUT and its mirrored twin, which
# takes the same steps negated, so what is even in the step drops out.
STEP_IN = (1.50001e-3, -20e-6)
STEP_CTB = (2.80001e-3, 2e-3)
STEP_END = 4.3e-3
DESIGN_GUESS = (20.6e-12, 0.2e-12, 16e-12, 8e-6)


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run through signoff") from None


def spice_init(folder):
    """ngspice settings as signoff gives its own decks, plus the compiled model."""
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI} is missing; run make")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, notes=None):
    """Run NAME.sp in its folder with that folder's .spiceinit; the exit code and NAME.log. The
    simulator's stderr goes into the log unless a notes file is named."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        if notes is None:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT)
        else:
            with open(folder / notes, "w") as stream:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                        stdout=log, stderr=stream)
    return result.returncode, (folder / f"{name}.log").read_text()


def run_deck(name, run):
    """Copy a deck into the run folder with the corner's header and netlist, and run it."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", str(run["header"]))
    text = text.replace("$SIGNOFF_NETLIST", str(run["netlist"]))
    folder = run["folder"]
    (folder / f"{name}.sp").write_text(text)
    returncode, text = run_ngspice(folder, name)
    trouble = ("error", "timestep too small", "aborted")
    if returncode != 0 or any(word in text.lower() for word in trouble):
        raise SystemExit(f"model: {name} failed, see {folder / (name + '.log')}")
    return text


def logged_value(text, name):
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise SystemExit(f"model: {name} is missing from the log")


def model_card(parameters, vdd, vcm):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return (f".param vdd={vdd} vcm_op={vcm:.6g}\n"
            f".model weapex_fit weapex_model {values}\n")


def read_gap(path, columns=6, times=(READ_TIME,)):
    """PEAK - TROUGH in mV at each read time, from a run written as time, AOUT, VCM, PEAK,
    TROUGH and any further columns."""
    data = fit.load_columns(path, columns)
    time, peak, trough = data[:, 0], data[:, 3], data[:, 4]
    gaps = [(fit.value_at(time, peak, at) - fit.value_at(time, trough, at)) * 1e3 for at in times]
    return gaps[0] if len(times) == 1 else gaps


def agree_pct(transistors, model):
    """The model's PEAK - TROUGH against the transistors', in percent of the transistors'."""
    return abs(model - transistors) / abs(transistors) * 100


def fit_corner(run):
    """Block runs and the fit; returns the model's parameters, VCM, the fit's worst error and
    the Cf that rising and falling steps each see, and leaves the card in model_params.inc."""
    folder = run["folder"]
    step_log = run_deck("amp_step", run)
    vcm = logged_value(step_log, "vcm_op")
    run_deck("amp_slew", run)
    run_deck("det_tran", run)

    # small steps, AOUT less its quiet twin, on a 0.5 us grid from 1.4 ms
    step = fit.load_columns(folder / "amp_step.dat", 3)
    mirror = fit.load_columns(folder / "amp_step_mirror.dat", 2)
    if len(mirror) != len(step) or np.any(mirror[:, 0] != step[:, 0]):
        raise SystemExit("model: amp_step's mirrored twin is not on the same time steps")
    time = np.arange(1.4e-3, STEP_END, 0.5e-6)
    rising = np.interp(time, step[:, 0], step[:, 1] - step[:, 2])
    falling = np.interp(time, step[:, 0], mirror[:, 1] - step[:, 2])
    inputs = np.zeros((len(time), 2))
    inputs[time >= STEP_IN[0], 0] = STEP_IN[1]
    inputs[time >= STEP_CTB[0], 1] = STEP_CTB[1]
    parameters, worst = fit.fit_amplifier(time, (rising - falling) / 2, inputs,
                                          run["temperature"], DESIGN_GUESS)
    # Each direction's own Cf, with the rest held: the single-unit pseudo-resistors' charge
    # differed by sign, so the fit checks that the pairs' does not. The model carries one Cf.
    directions = (fit.fit_feedback(time, rising, inputs, run["temperature"], parameters),
                  fit.fit_feedback(time, -falling, inputs, run["temperature"], parameters))
    slew = fit.load_columns(folder / "amp_slew.dat", 3)
    parameters.update(fit.fit_slew(slew[:, 0], slew[:, 1], run["vdd"], 100e-6, 400e-6))

    # amp_slew only raises AOUT, so the low end of the range takes the high end's headroom
    parameters["headroom_low"] = parameters["headroom_high"]
    parameters.update(fit.fit_detectors(fit.load_columns(folder / "det_tran.dat", 6), run["vdd"]))
    parameters.update(cf=fit.CF, cout=fit.COUT, a0=fit.A0, v_knee=fit.KNEE,
                      ch=fit.HOLD_CAPACITANCE - fit.SAMPLER)
    (folder / "model_params.inc").write_text(model_card(parameters, run["vdd"], vcm))
    return parameters, vcm, worst, directions


def main():
    run = environment()
    folder = run["folder"]
    spice_init(folder)
    shutil.copy(DECKS / "pulse_controls.inc", folder)
    shutil.copy(DECKS / "spike_controls.inc", folder)

    parameters, vcm, worst, directions = fit_corner(run)
    (folder / "model_params.txt").write_text(
        "".join(f"{key} {value:.6g}\n" for key, value in sorted(parameters.items())))

    run_deck("pulse_tran", run)
    run_deck("pulse_model", run)
    transistors = read_gap(folder / "pulse_tran.dat")
    model = read_gap(folder / "pulse_model.dat")

    print(f"fit_worst_pct = {worst:.4f}")
    print(f"cf_rising_ff = {directions[0] * 1e15:.4f}")
    print(f"cf_falling_ff = {directions[1] * 1e15:.4f}")
    print(f"ptp_transistors_mv = {transistors:.4f}")
    print(f"ptp_model_mv = {model:.4f}")
    print(f"agree_pct = {agree_pct(transistors, model):.4f}")

    run_deck("spike_tran", run)
    run_deck("spike_model", run)
    times = [start + SPIKE_READ for _, start in SPIKES]
    spikes_transistors = read_gap(folder / "spike_tran.dat", 5, times)
    spikes_model = read_gap(folder / "spike_model.dat", 5, times)
    widest = 0.0
    for (size, _), held, modelled in zip(SPIKES, spikes_transistors, spikes_model):
        share = agree_pct(held, modelled)
        print(f"spike_{size}_transistors_mv = {held:.4f}")
        print(f"spike_{size}_model_mv = {modelled:.4f}")
        print(f"spike_{size}_agree_pct = {share:.4f}")
        widest = max(widest, share)
    print(f"spike_agree_pct = {widest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
