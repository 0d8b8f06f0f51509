import os
import re

import numpy as np
import pytest

from weapex import fit, model

VCM = 0.75


def pulse_run(path, gap_mv, end=500e-6):
    """A pulse_tran or pulse_model output (time, aout, vcm, peak, trough, ctb) as wrdata
    writes it. PEAK - TROUGH reads gap_mv 200 us after the step at 240 us and droops 20 %
    per 200 us, so a read at any other time is off."""
    time = np.arange(0, end + 1e-9, 0.5e-6)
    gap = np.where(time >= 240e-6, 1 - 0.2 * (time - 440e-6) / 200e-6, 0) * gap_mv * 1e-3
    ctb = np.where(time >= 240e-6, 50e-3, 0)
    columns = [time, np.full(len(time), VCM), np.full(len(time), VCM), VCM + gap / 2,
               VCM - gap / 2, ctb]
    np.savetxt(path, np.column_stack(columns), fmt="% .9e", delimiter=" ")
    return path


def spike_run(path, gaps_mv, end=9.5e-3):
    """A spike_tran or spike_model output (time, aout, vcm, peak, trough). Each spike's
    PEAK - TROUGH reads its gap 1.4 ms after the spike starts and is cleared 1.1 ms later;
    it droops 20 % per ms, so a read at any other time is off."""
    time = np.arange(0, end + 1e-9, 0.5e-6)
    gap = np.zeros(len(time))
    for (_, start), size in zip(model.SPIKES, gaps_mv):
        held = (time >= start) & (time < start + 2.5e-3)
        read = start + model.SPIKE_READ
        gap[held] = size * 1e-3 * (1 - 0.2 * (time[held] - read) / 1e-3)
    columns = [time, np.full(len(time), VCM), np.full(len(time), VCM), VCM + gap / 2, VCM - gap / 2]
    np.savetxt(path, np.column_stack(columns), fmt="% .9e", delimiter=" ")
    return path


# agreement figure

def test_gap_is_read_at_its_time(tmp_path):
    assert model.read_gap(pulse_run(tmp_path / "pulse_tran.dat", 48.0)) == pytest.approx(48.0, rel=1e-6)


@pytest.mark.parametrize("transistors, fitted, agreement", [(50.0, 48.0, 4.0), (48.0, 50.0, 100 * 2 / 48)])
def test_agreement_from_written_runs(tmp_path, transistors, fitted, agreement):
    measured = model.read_gap(pulse_run(tmp_path / "pulse_tran.dat", transistors))
    modelled = model.read_gap(pulse_run(tmp_path / "pulse_model.dat", fitted))
    assert model.agree_pct(measured, modelled) == pytest.approx(agreement, rel=1e-5)


def test_bench_prints_the_agreement(tmp_path, monkeypatch, capsys):
    # the block runs and ngspice are stood in for, so only the reading and the figure run
    osdi = tmp_path / "weapex.osdi"
    osdi.touch()
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "netlist.spice"),
                        ("DIR", str(tmp_path)), ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    gaps = {"pulse_tran": 50.0, "pulse_model": 47.0}
    spikes = {"spike_tran": (43.0, 26.0, 13.0), "spike_model": (44.0, 25.0, 13.65)}

    def run_deck(name, run):
        if name in gaps:
            pulse_run(run["folder"] / f"{name}.dat", gaps[name])
        if name in spikes:
            spike_run(run["folder"] / f"{name}.dat", spikes[name])
        return ""

    monkeypatch.setattr(model, "OSDI", osdi)
    monkeypatch.setattr(model, "run_deck", run_deck)
    monkeypatch.setattr(model, "fit_corner",
                        lambda run: ({"cin": 20.6e-12}, VCM, 0.3, (0.19e-12, 0.21e-12)))
    assert model.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {key: float(value) for key, value in (line.split(" = ") for line in lines)}
    assert figures["cf_rising_ff"] == pytest.approx(190.0, abs=1e-4)
    assert figures["cf_falling_ff"] == pytest.approx(210.0, abs=1e-4)
    assert figures["ptp_transistors_mv"] == pytest.approx(50.0, abs=1e-4)
    assert figures["ptp_model_mv"] == pytest.approx(47.0, abs=1e-4)
    assert figures["agree_pct"] == pytest.approx(6.0, abs=1e-4)
    assert figures["spike_500_agree_pct"] == pytest.approx(100 / 43, abs=1e-3)
    assert figures["spike_300_agree_pct"] == pytest.approx(100 / 26, abs=1e-3)
    assert figures["spike_150_agree_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["spike_agree_pct"] == pytest.approx(5.0, abs=1e-3)


def test_spike_gaps_are_read_at_their_times(tmp_path):
    times = [start + model.SPIKE_READ for _, start in model.SPIKES]
    gaps = model.read_gap(spike_run(tmp_path / "spike_tran.dat", (40.0, 24.0, 12.0)), 5, times)
    assert gaps == pytest.approx([40.0, 24.0, 12.0], rel=1e-6)


# run outputs

def truncated(path):
    path.write_text("\n".join(path.read_text().splitlines()[:700]) + "\n")


def cut_mid_row(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])


def not_a_number(path):
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")


def not_finite(path):
    lines = path.read_text().splitlines()
    lines[900] = " nan" + lines[900][16:]
    path.write_text("\n".join(lines) + "\n")


def five_columns(path):
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :5], fmt="% .9e")


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("damage", [
    truncated, cut_mid_row, not_a_number, not_finite, five_columns,
    pytest.param(empty, marks=pytest.mark.filterwarnings("ignore:loadtxt")),
])
def test_damaged_pulse_run_fails(tmp_path, damage):
    path = pulse_run(tmp_path / "pulse_tran.dat", 48.0)
    damage(path)
    with pytest.raises(ValueError):
        model.read_gap(path)


def test_pulse_run_ending_before_the_read_fails(tmp_path):
    with pytest.raises(ValueError, match="outside the run"):
        model.read_gap(pulse_run(tmp_path / "pulse_tran.dat", 48.0, end=400e-6))


LOG = """
Circuit: * model fit: amplifier steps

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vcm_op_guess = 0.8
vcm_op = 7.512340e-01
"""


def test_logged_value():
    assert model.logged_value(LOG, "vcm_op") == pytest.approx(0.751234)
    assert model.logged_value(LOG, "vcm_op_guess") == pytest.approx(0.8)
    with pytest.raises(SystemExit, match="vcm_op is missing"):
        model.logged_value(LOG.replace("vcm_op =", "vcm ="), "vcm_op")


@pytest.mark.parametrize("line", ["vcm_op = ", "vcm_op = 7.5123e-0l", "vcm_op = 0.75 V"])
def test_garbled_logged_value_fails(line):
    with pytest.raises(ValueError):
        model.logged_value(LOG.replace("vcm_op = 7.512340e-01", line), "vcm_op")


def fake_ngspice(folder, output, status):
    """An ngspice stand-in on the PATH that prints `output` and exits with `status`."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("output, status", [
    ("Error: no such vector peak", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("simulation aborted", 0),
    ("vcm_op = 0.75", 1),
])
def test_failed_deck_raises(tmp_path, monkeypatch, output, status):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", output, status))
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice",
           "folder": tmp_path}
    with pytest.raises(SystemExit, match="pulse_tran failed"):
        model.run_deck("pulse_tran", run)


def test_clean_deck_returns_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "vcm_op = 0.75", 0))
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice",
           "folder": tmp_path}
    log = model.run_deck("pulse_tran", run)
    assert model.logged_value(log, "vcm_op") == 0.75
    deck = (tmp_path / "pulse_tran.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "$SIGNOFF" not in deck


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "VDD", "TEMP"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        model.environment()


def test_model_defaults_are_the_design():
    # the Verilog-A defaults, the fit's fixed values and its starting point describe one design
    text = (model.ROOT / "model" / "weapex.va").read_text()
    defaults = {name: float(value) for name, value in
                re.findall(r"parameter real (\w+) = ([-+.\de]+)", text)}
    cin, ct, i0, _ = model.DESIGN_GUESS
    design = {"cin": cin, "ct": ct, "i0": i0, "cf": fit.CF, "cout": fit.COUT, "a0": fit.A0}
    assert {name: defaults[name] for name in design} == pytest.approx(design, rel=1e-12, abs=0)
    assert cin / fit.CF == pytest.approx(103, rel=1e-9)
