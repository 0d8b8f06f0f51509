import numpy as np
import pytest

from weapex import fit
from weapex.selftest_value import thermal_voltage

CASES = "tests/cases"
DESIGN = (20.6e-12, 0.2e-12, 16e-12, 8e-6)


def steps(time):
    inputs = np.zeros((len(time), 2))
    inputs[time >= 50e-6, 0] = -20e-6
    inputs[time >= 1.4e-3, 1] = 2e-3
    return inputs


def test_amplifier_fit_recovers_known_parameters():
    time = np.arange(0, 2.9e-3, 0.5e-6)
    known = (21.9e-12, 0.187e-12, 14.2e-12, 9.1e-6)
    aout = fit.step_response(time, steps(time), *known, 27)
    parameters, worst = fit.fit_amplifier(time, aout, steps(time), 27, DESIGN)
    found = (parameters["cin"], parameters["ct"], parameters["i0"], parameters["gm"])
    assert found == pytest.approx(known, rel=1e-3, abs=0)
    assert worst < 0.1


def test_step_response_settles_at_the_capacitor_ratio():
    # with I0 tiny, the electrode step gives -Cin/Cf and the test plate's step +Ct/Cf, less the
    # loop's own loss
    time = np.arange(0, 2e-3, 1e-6)
    inputs = np.zeros((len(time), 2))
    inputs[time >= 10e-6, 0] = -10e-6
    aout = fit.step_response(time, inputs, 20.6e-12, 0.2e-12, 1e-18, 8e-6, 27)
    assert aout[-1] / 10e-6 == pytest.approx(103, rel=0.02)

    inputs = np.zeros((len(time), 2))
    inputs[time >= 10e-6, 1] = 2e-3
    aout = fit.step_response(time, inputs, 20.6e-12, 0.3e-12, 1e-18, 8e-6, 27)
    assert aout[-1] / 2e-3 == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("temperature", [0, 27, 70])
def test_step_decays_through_the_pair(temperature):
    # the pair's slope I0 / 2UT discharges Cf with a time constant of 2 UT Cf / I0
    time = np.arange(0, 4e-3, 1e-6)
    inputs = np.zeros((len(time), 2))
    inputs[time >= 10e-6, 0] = -20e-6
    aout = fit.step_response(time, inputs, 20.6e-12, 0.2e-12, 16e-12, 20e-6, temperature)
    window = (time >= 1e-3) & (time <= 3e-3)
    slope = np.polyfit(time[window], np.log(aout[window]), 1)[0]
    tau = 2 * thermal_voltage(temperature) * fit.CF / 16e-12
    assert -1 / slope == pytest.approx(tau, rel=0.02)
    assert fit.pair_conductance(16e-12, temperature) == pytest.approx(fit.CF / tau, rel=1e-12, abs=0)


def test_plate_step_decays_with_the_electrode_step():
    # inp's own pole cancels when both pairs have the same law, so the two responses keep the
    # ratio of their charges, Ct 2 mV to Cin 20 uV, all the way down
    time = np.arange(0, 4e-3, 1e-6)
    responses = []
    for column, size in ((0, -20e-6), (1, 2e-3)):
        inputs = np.zeros((len(time), 2))
        inputs[time >= 10e-6, column] = size
        responses.append(fit.step_response(time, inputs, 20.6e-12, 0.2e-12, 16e-12, 20e-6, 27))
    window = time >= 0.2e-3
    ratio = responses[1][window] / responses[0][window]
    assert ratio == pytest.approx(0.2e-12 * 2e-3 / (20.6e-12 * 20e-6), rel=1e-3)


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


def test_knee_error_known_values():
    # droop = g K ln(1 + e^(x / K)) puts the rest point at x = +K and -K
    g_track = 1.6e-6
    for drive in (fit.KNEE, -fit.KNEE):
        droop = g_track * fit.KNEE * np.log1p(np.exp(drive / fit.KNEE))
        assert fit.knee_error(droop, g_track) == pytest.approx(drive, rel=1e-9)


# detector fit on a synthetic det_tran run

VCM = 0.75
PEAK_SET = {"offset": 0.4e-3, "g_track": 1.6e-6, "knee": -150e-6, "clear": -0.18}
TROUGH_SET = {"offset": -0.7e-3, "g_track": 1.1e-6, "knee": -100e-6, "clear": 0.21}


def knee_droop(hold):
    """Droop that the rectifier's knee current balances `knee` away from the input."""
    return hold["g_track"] * fit.KNEE * np.log1p(np.exp(hold["knee"] / fit.KNEE))


def detector_run(peak_set, trough_set, level_up=2.5e-3, level_down=0.5e-3, vdd=1.8, end=4.2e-3):
    """det_tran's columns (time, aout, vcm, peak, trough, lvl) for holds that follow the
    model's law: a first-order rise toward the input, a rest point where the knee current
    balances the droop, a linear droop, and the clear level."""
    ch = fit.HOLD_CAPACITANCE
    time = np.arange(0, end, 0.025e-6)
    aout = np.full(len(time), VCM)
    aout[(time >= 100e-6) & (time < 400e-6)] += 20e-3
    aout[(time >= 600e-6) & (time < 900e-6)] -= 20e-3
    rising = (time >= 2.1e-3) & (time < 3.1e-3)
    falling = (time >= 3.1e-3) & (time < 4.1e-3)
    aout[rising] += 20e-3 * (time[rising] - 2.1e-3) / 1e-3
    aout[falling] += 20e-3 * (4.1e-3 - time[falling]) / 1e-3

    def hold(values, sign, start):
        rest = VCM + values["offset"] - sign * values["knee"]
        level = np.full(len(time), rest)
        tracking = (time >= start) & (time < start + 300e-6)
        elapsed = time[tracking] - start
        level[tracking] += sign * 20e-3 * -np.expm1(-elapsed * values["g_track"] / ch)
        held = (time >= start + 300e-6) & (time < 2e-3)
        top = rest + sign * 20e-3 * -np.expm1(-300e-6 * values["g_track"] / ch)
        level[held] = top - sign * knee_droop(values) / ch * (time[held] - start - 300e-6)
        level[time >= 2e-3] = VCM + values["clear"]
        return level

    peak = hold(peak_set, +1, 100e-6)
    trough = hold(trough_set, -1, 600e-6)

    # LVL ramps over 1 us centred on each threshold crossing
    up = 2.1e-3 + (10e-3 + level_up) / 20e-3 * 1e-3
    down = 4.1e-3 - (10e-3 + level_down) / 20e-3 * 1e-3
    lvl = vdd * np.clip(np.minimum(time - up, down - time) / 1e-6 + 0.5, 0, 1)
    return np.column_stack([time, aout, np.full(len(time), VCM), peak, trough, lvl])


@pytest.mark.parametrize("peak_set, trough_set", [(PEAK_SET, TROUGH_SET), (TROUGH_SET, PEAK_SET)])
def test_detector_fit_recovers_known_values(peak_set, trough_set):
    # the clear levels keep their own signs, the rest is swapped between the holds
    peak_set = dict(peak_set, clear=PEAK_SET["clear"])
    trough_set = dict(trough_set, clear=TROUGH_SET["clear"])
    found = fit.fit_detectors(detector_run(peak_set, trough_set), 1.8)
    for name, values in (("peak", peak_set), ("trough", trough_set)):
        assert found[f"g_track_{name}"] == pytest.approx(values["g_track"], rel=5e-3)
        assert found[f"droop_{name}"] == pytest.approx(knee_droop(values), rel=1e-6)
        assert found[f"offset_{name}"] == pytest.approx(values["offset"], abs=1e-6)
        assert found[f"clear_{name}"] == pytest.approx(values["clear"], abs=1e-9)
    assert found["offset_level"] == pytest.approx(1.5e-3, abs=1e-8)
    assert found["hysteresis"] == pytest.approx(2e-3, abs=1e-8)


def test_detector_fit_level_edges_in_either_order():
    # a detector that falls above where it rose has no hysteresis, and the model allows none
    found = fit.fit_detectors(detector_run(PEAK_SET, TROUGH_SET, level_up=1e-3, level_down=3e-3), 1.8)
    assert found["offset_level"] == pytest.approx(2e-3, abs=1e-8)
    assert found["hysteresis"] == 0


@pytest.mark.parametrize("end", [1.5e-3, 2.5e-3, 3.3e-3])
def test_truncated_detector_run_fails(end):
    with pytest.raises(ValueError):
        fit.fit_detectors(detector_run(PEAK_SET, TROUGH_SET, end=end), 1.8)


def test_hold_that_rises_away_fails():
    data = detector_run(PEAK_SET, TROUGH_SET)
    time = data[:, 0]
    held = (time >= 400e-6) & (time < 2e-3)
    data[held, 3] += 1.0 * (time[held] - 400e-6)
    with pytest.raises(ValueError, match="does not droop"):
        fit.fit_detectors(data, 1.8)


# waveform readings

def test_crossing_in_each_direction_after_its_start():
    time = np.linspace(0, 4e-3, 4001)
    triangle = 1 - np.abs(time - 2e-3) / 1e-3
    assert fit.crossing(time, triangle, 0.25, 0.0, rising=True) == pytest.approx(1.25e-3, abs=1e-12)
    assert fit.crossing(time, triangle, 0.25, 0.0, rising=False) == pytest.approx(2.75e-3, abs=1e-12)
    assert fit.crossing(time, -triangle, -0.25, 0.0, rising=False) == pytest.approx(1.25e-3, abs=1e-12)
    with pytest.raises(ValueError):
        fit.crossing(time, triangle, 0.25, 2.8e-3, rising=False)
    assert fit.crossing(time, np.sin(2 * np.pi * time / 1e-3), 0.0, 0.2e-3, rising=True) == pytest.approx(1e-3, abs=1e-9)


@pytest.mark.filterwarnings("ignore:invalid value")
@pytest.mark.parametrize("sign", [+1, -1])
def test_rise_time_of_a_first_order_step(sign):
    tau = 5e-6
    time = np.arange(0, 200e-6, 0.01e-6)
    value = VCM + sign * 20e-3 * -np.expm1(-np.clip(time - 50e-6, 0, None) / tau)
    assert fit.rise_time(time, value, 40e-6, 190e-6) == pytest.approx(tau * np.log(9), rel=2e-3)
    with pytest.raises(ValueError, match="does not move"):
        fit.rise_time(time, value, 0, 45e-6)


def test_settle_level_and_value_at():
    time = np.arange(0, 1e-3, 1e-6)
    value = VCM + 10.0 * time
    assert fit.settle_level(time, value, 199.5e-6, 400.5e-6) == pytest.approx(VCM + 3e-3, rel=1e-12)
    assert fit.value_at(time, value, 123.4e-6) == pytest.approx(VCM + 1.234e-3, rel=1e-12)
    with pytest.raises(ValueError):
        fit.settle_level(time, value, 200.2e-6, 201.5e-6)
    with pytest.raises(ValueError, match="outside the run"):
        fit.value_at(time, value, 1.2e-3)
    with pytest.raises(ValueError, match="outside the run"):
        fit.value_at(time, value, -1e-6)


def test_slew_current_and_headroom():
    time = np.arange(0, 500e-6, 0.1e-6)
    aout = np.clip(VCM + 0.5e6 * 0.1 * np.clip(time - 150e-6, 0, None), None, 1.62)
    found = fit.fit_slew(time, aout, 1.8, 100e-6, 400e-6)
    assert found["slew_current"] == pytest.approx(0.05e6 * (fit.COUT + fit.CF), rel=1e-6)
    assert found["headroom_high"] == pytest.approx(0.18, rel=1e-9)
    with pytest.raises(ValueError):
        fit.fit_slew(time, VCM - 0.1 * time, 1.8, 100e-6, 400e-6)


# damaged run outputs

ROWS = "".join(f" {k * 1e-6:.9e}  7.500000000e-01  7.600000000e-01\n" for k in range(20))


@pytest.mark.parametrize("text", [
    ROWS + " 2.000000000e-05  7.50",
    ROWS[:ROWS.index("\n") + 1],
    ROWS + " 2.000000000e-05  inf  7.600000000e-01\n",
    ROWS + " 2.000000000e-05  7.500000000e-01 7.6e-01 2.1e-05 7.5e-01 7.6e-01\n",
    pytest.param("", marks=pytest.mark.filterwarnings("ignore:loadtxt")),
], ids=["cut_mid_row", "one_row", "infinite", "spliced_rows", "empty"])
def test_damaged_run_output_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.load_columns(path, 3)


def test_whole_run_output_loads(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(ROWS)
    assert fit.load_columns(path, 3).shape == (20, 3)


@pytest.mark.parametrize("cf", [0.17e-12, 0.23e-12])
def test_feedback_fit_recovers_each_direction(cf):
    # with the linear parameters held, one direction's steps give back its own Cf
    time = np.arange(0, 2.9e-3, 0.5e-6)
    linear = {"cin": 21.9e-12, "ct": 0.187e-12, "i0": 14.2e-12, "gm": 9.1e-6}
    aout = fit.step_response(time, steps(time), *linear.values(), 27, cf)
    assert fit.fit_feedback(time, aout, steps(time), 27, linear) == pytest.approx(cf, rel=1e-4)
