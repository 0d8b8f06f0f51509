import numpy as np
import pytest

from weapex.selftest_value import main, step_peak_factor


def closed_form_linear(f_low, f_high):
    # y'' + wh y' + wh wl y = 0, y(0) = 0, y'(0) = wh (unit step)
    wl, wh = 2 * np.pi * f_low, 2 * np.pi * f_high
    root = np.sqrt(wh**2 / 4 - wh * wl)
    s1, s2 = -wh / 2 + root, -wh / 2 - root
    t_peak = np.log(s2 / s1) / (s1 - s2)
    return wh / (s1 - s2) * (np.exp(s1 * t_peak) - np.exp(s2 * t_peak))


def test_linear_matches_closed_form():
    k = step_peak_factor(250, 7500, 0.05, linear=True)
    assert k == pytest.approx(closed_form_linear(250, 7500), abs=2e-4)


def test_odd_law_peaks_alike_both_ways_and_above_linear():
    linear = step_peak_factor(250, 7500, 0.05, linear=True)
    rising = step_peak_factor(250, 7500, 0.05)
    falling = step_peak_factor(250, 7500, -0.05)
    assert rising == pytest.approx(falling, abs=1e-6)
    assert rising - linear > 0.005


def test_low_corner_twice_as_high_lowers_k():
    assert step_peak_factor(500, 7500, 0.05) < step_peak_factor(250, 7500, 0.05) - 0.02


@pytest.mark.parametrize("f_low, f_high, step", [(0, 7500, 0.05), (7500, 250, 0.05), (250, 7500, 0)])
def test_bad_input_fails(f_low, f_high, step):
    with pytest.raises(ValueError):
        step_peak_factor(f_low, f_high, step)


def test_command_needs_both_corners(capsys):
    with pytest.raises(SystemExit):
        main(["--f-low", "250"])
    assert main(["--f-low", "250", "--f-high", "7500"]) == 0
    assert "design_mv = " in capsys.readouterr().out
