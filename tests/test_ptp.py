import numpy as np
import pytest

from weapex import ptp

VDD = 1.8
VCM = 0.75
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def spike(amplitude, start=2e-3, first=+1, held_scale=1.0, step=1e-6, length=5e-3):
    """AOUT with one biphasic spike, holds that track it, and LVL at VCM + 5 mV."""
    t = np.arange(0, length, step)
    phase = (t - start) / 0.5e-3
    lobe = np.where((phase >= 0) & (phase < 1), np.sin(np.pi * phase), 0.0)
    lobe -= np.where((phase >= 1) & (phase < 2), np.sin(np.pi * (phase - 1)), 0.0)
    aout = VCM + first * amplitude / 2 * lobe
    peak = VCM + held_scale * (np.maximum.accumulate(aout) - VCM)
    trough = VCM + held_scale * (np.minimum.accumulate(aout) - VCM)
    lvl = np.where(aout > VCM + 5e-3, VDD, 0.0)
    return {"t": t, "aout": aout, "peak": peak, "trough": trough, "lvl": lvl}


def write(path, wave):
    columns = np.column_stack([wave[key] for key in ptp.KEYS])
    np.savetxt(path, columns, header=" ".join(ptp.COLUMNS), comments=" ", fmt="%.7e")
    return path


def test_known_amplitude_within_one_percent(tmp_path):
    path = write(tmp_path / "chain.dat", spike(50e-3))
    [(edge, own, held, error)] = ptp.spike_errors(ptp.load(path), VDD)
    assert own == pytest.approx(50e-3, rel=0.01)
    assert held == pytest.approx(50e-3, rel=0.01)
    assert error < 1


def test_polarity_swapped_gives_same_result(tmp_path):
    # trough first: LVL now fires on the second lobe, which still ends before the sample
    upright = ptp.spike_errors(spike(50e-3, held_scale=0.9), VDD)
    inverted = spike(50e-3, held_scale=0.9, first=-1)
    [swapped] = ptp.spike_errors(inverted, VDD)
    assert swapped[1] == pytest.approx(upright[0][1], rel=1e-3)
    assert swapped[3] == pytest.approx(upright[0][3], abs=0.05)


def test_reading_low_is_a_positive_error():
    [(_, _, _, error)] = ptp.spike_errors(spike(50e-3, held_scale=0.7), VDD)
    assert error == pytest.approx(30, abs=0.2)


def test_factor_of_two_is_caught():
    [(_, _, _, error)] = ptp.spike_errors(spike(50e-3, held_scale=2.0), VDD)
    assert error == pytest.approx(100, abs=0.5)


def test_sample_follows_the_rising_edge():
    # LVL starts high and falls before the spike; sampling from that falling edge would
    # land inside the spike, before the trough is held, and read about half.
    wave = spike(50e-3)
    wave["lvl"][wave["t"] < 0.5e-3] = VDD
    [(edge, _, held, error)] = ptp.spike_errors(wave, VDD)
    assert edge == pytest.approx(2e-3 + 0.5e-3 * np.arcsin(0.2) / np.pi, abs=2e-6)
    assert error < 1


def test_swapped_holds_are_caught():
    wave = spike(50e-3)
    wave["peak"], wave["trough"] = wave["trough"], wave["peak"]
    [(_, _, _, error)] = ptp.spike_errors(wave, VDD)
    assert error == pytest.approx(200, abs=1)


def test_worst_of_two_spikes_in_either_order(tmp_path):
    def train(first_scale, second_scale):
        a = spike(50e-3, held_scale=first_scale, length=5e-3)
        b = spike(30e-3, held_scale=second_scale, length=5e-3)
        wave = {key: np.concatenate([a[key], b[key] + (5e-3 if key == "t" else 0)]) for key in a}
        return write(tmp_path / f"train_{first_scale}_{second_scale}.dat", wave)

    for path in (train(0.98, 0.93), train(0.93, 0.98)):
        assert ptp.main(["train", "--file", str(path), "--vdd", str(VDD)]) == 0
    errors = [[e[3] for e in ptp.spike_errors(ptp.load(train(*order)), VDD)] for order in ((0.98, 0.93), (0.93, 0.98))]
    assert max(errors[0]) == pytest.approx(7, abs=0.1)
    assert max(errors[1]) == pytest.approx(7, abs=0.1)


def test_truncated_waveform_fails(tmp_path):
    full = spike(50e-3)
    keep = full["t"] < 2.6e-3
    wave = {key: value[keep] for key, value in full.items()}
    path = write(tmp_path / "chain.dat", wave)
    with pytest.raises(ptp.WaveformError, match="before the sample"):
        ptp.spike_errors(ptp.load(path), VDD)
    assert ptp.main(["chain", "--file", str(path), "--vdd", str(VDD)]) == 1


def test_committed_truncated_case_fails():
    assert ptp.main(["chain", "--file", str(CASES / "chain_truncated.dat"), "--vdd", str(VDD)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(ptp.WaveformError, match="no such"):
        ptp.load(tmp_path / "absent.dat")
    assert ptp.main(["chain", "--file", str(tmp_path / "absent.dat"), "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_columns.dat", "garbled_header.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(ptp.WaveformError):
        ptp.load(CASES / name)
    assert ptp.main(["chain", "--file", str(CASES / name), "--vdd", str(VDD)]) == 1


def test_no_spike_fails(tmp_path):
    wave = spike(50e-3)
    wave["lvl"][:] = 0
    path = write(tmp_path / "chain.dat", wave)
    assert ptp.main(["chain", "--file", str(path), "--vdd", str(VDD)]) == 1


def test_chain_prints_its_figure(tmp_path, capsys):
    path = write(tmp_path / "chain.dat", spike(50e-3, held_scale=0.96))
    assert ptp.main(["chain", "--file", str(path), "--vdd", str(VDD)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["ptp_error_pct"]) == pytest.approx(4, abs=0.1)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write(tmp_path / "chain.dat", spike(50e-3))
    assert ptp.main(["chain", "--file", str(path)]) == 1


def pair(threshold=5e-3):
    """A 50 mVpp spike at 2 ms and a 30 mVpp one at 7 ms, LVL from AOUT at VCM + threshold."""
    first = spike(50e-3, start=2e-3, length=10e-3)
    second = spike(30e-3, start=7e-3, length=10e-3)
    wave = dict(first)
    wave["aout"] = first["aout"] + second["aout"] - VCM
    wave["peak"] = VCM + np.maximum.accumulate(wave["aout"]) - VCM
    wave["trough"] = VCM + np.minimum.accumulate(wave["aout"]) - VCM
    wave["lvl"] = np.where(wave["aout"] > VCM + threshold, VDD, 0.0)
    return wave


STARTS = (2e-3, 7e-3)


def test_both_spikes_marked_on_their_first_lobe():
    assert ptp.lvl_marks(pair(), VDD, STARTS) == (2, 0)


def test_small_spike_under_the_trip_is_unmarked():
    # 16 mV sits above the 15 mV crest of the second spike and below the first's 25 mV
    assert ptp.lvl_marks(pair(threshold=16e-3), VDD, STARTS) == (1, 0)


def test_lvl_held_high_after_a_tail_edge():
    # LVL rises again 1.04 ms into the first spike and stays high until the second
    wave = pair()
    t = wave["t"]
    wave["lvl"][(t > 3.04e-3) & (t < 7.3e-3)] = VDD
    marks, extra = ptp.lvl_marks(wave, VDD, STARTS)
    assert marks == 1
    assert extra == 1


def test_edge_on_the_second_lobe_is_not_a_mark():
    wave = pair()
    wave["aout"] = 2 * VCM - wave["aout"]
    wave["lvl"] = np.where(wave["aout"] > VCM + 5e-3, VDD, 0.0)
    assert ptp.lvl_marks(wave, VDD, STARTS) == (0, 2)


def test_marking_figures_stand_when_a_spike_is_unmarked(tmp_path, capsys):
    path = write(tmp_path / "train.dat", pair(threshold=16e-3))
    starts = [str(start) for start in STARTS]
    assert ptp.main(["train", "--file", str(path), "--vdd", str(VDD), "--starts", *starts]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert figures == {"first_lobe_marks": "1", "extra_edges": "0"}
    assert "1 spikes marked" in captured.err
    assert ptp.main(["train", "--file", str(path), "--vdd", str(VDD)]) == 1
