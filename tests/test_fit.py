import numpy as np
import pytest

from weapex import fit

CASES = "tests/cases"
DESIGN = (9.4e-12, 0.1e-12, 4e-12, 8e-6)


def steps(time):
    inputs = np.zeros((len(time), 2))
    inputs[time >= 50e-6, 0] = -20e-6
    inputs[time >= 1.4e-3, 1] = 2e-3
    return inputs


def test_amplifier_fit_recovers_known_parameters():
    time = np.arange(0, 2.9e-3, 0.5e-6)
    known = (10.5e-12, 0.114e-12, 4.0e-12, 7.7e-6)
    aout = fit.step_response(time, steps(time), *known, 27)
    parameters, worst = fit.fit_amplifier(time, aout, steps(time), 27, DESIGN)
    found = (parameters["cin"], parameters["ct"], parameters["i_f"], parameters["gm"])
    assert found == pytest.approx(known, rel=1e-3)
    assert worst < 0.1


def test_step_response_settles_at_the_capacitor_ratio():
    # with I_F tiny, the electrode step gives -Cin/Cf less the loop's own loss
    time = np.arange(0, 2e-3, 1e-6)
    inputs = np.zeros((len(time), 2))
    inputs[time >= 10e-6, 0] = -10e-6
    aout = fit.step_response(time, inputs, 9.4e-12, 0.1e-12, 1e-18, 8e-6, 27)
    assert aout[-1] / 10e-6 == pytest.approx(94, rel=0.02)


def test_knee_error_balances_the_droop():
    droop, g_track = 3e-15, 1.6e-6
    error = fit.knee_error(droop, g_track)
    assert g_track * fit.KNEE * np.log1p(np.exp(error / fit.KNEE)) == pytest.approx(droop)
    with pytest.raises(ValueError):
        fit.knee_error(-1e-15, g_track)


def test_crossing_interpolates():
    time = np.linspace(0, 1, 11)
    assert fit.crossing(time, time * 2, 1.05, 0.0, rising=True) == pytest.approx(0.525)
    with pytest.raises(ValueError):
        fit.crossing(time, time * 2, 5.0, 0.0, rising=True)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(ValueError, match="missing.dat"):
        fit.load_columns(tmp_path / "missing.dat", 3)


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_columns.dat", "garbled_header.dat"])
def test_garbled_run_output_fails(name):
    with pytest.raises(ValueError):
        fit.load_columns(f"{CASES}/{name}", 5)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    np.savetxt(path, np.zeros((10, 2)))
    with pytest.raises(ValueError, match="expected 3 columns"):
        fit.load_columns(path, 3)
