import numpy as np
import pytest

from weapex import dac

VCM = 0.76
STEP = 0.1e-3


def write_log(folder, bump=0.0, swap=None):
    lines = ["dac_off 0.7601 -2e-10"]
    for segment in range(16):
        lines.append(f"dac_rest {segment} {VCM} {VCM - 1e-3} -2.9e-07")
        for tap in range(16):
            code = 16 * segment + tap
            value = VCM + (code - 128) * STEP + (bump if code == 200 else 0.0)
            if swap is not None and code in swap:
                value = VCM + (swap[code] - 128) * STEP
            for selector in ("d", "t"):
                lines.append(f"dac_tap {selector} {segment} {tap} {value:.9f}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_settling(folder, tau=1e-6):
    time = np.arange(0, 60e-6, 5e-9)
    level = np.full(len(time), VCM + (124 - 128) * STEP)
    for start, code in zip(dac.STEPS, dac.CODES_AFTER):
        previous = VCM + ((256 - code) - 128) * STEP
        target = VCM + (code - 128) * STEP
        after = time >= start
        level[after] = target + (previous - target) * np.exp(-(time[after] - start) / tau)
    rows = "\n".join(f"{t:.9e} {v:.9e} {VCM:.9e} {VCM:.9e}" for t, v in zip(time, level))
    (folder / "dac.dat").write_text("time v(vd) v(vt) v(vcm)\n" + rows + "\n")


def run(folder, capsys):
    assert dac.main(["--folder", str(folder)]) == 0
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_ideal_staircase(tmp_path, capsys):
    write_log(tmp_path)
    write_settling(tmp_path)
    figures = run(tmp_path, capsys)
    assert figures["step_mv"] == pytest.approx(0.1, rel=1e-6)
    assert figures["deviation_lsb"] < 1e-3
    assert figures["selector_mismatch_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["vcm_shift_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["off_current_na"] == pytest.approx(0.2)
    assert figures["on_current_na"] == pytest.approx(290)
    # 9.9 us is 9.9 time constants: 0.8 mV times exp(-9.9)
    assert figures["decision_error_uv"] == pytest.approx(800 * np.exp(-9.9), rel=1e-2)
    assert figures["decision_overshoot_pct"] == pytest.approx(-100 * np.exp(-9.9), rel=1e-2)
    # within 10 uV after ln(800 / 10) time constants
    assert figures["settle_us"] == pytest.approx(np.log(80), abs=0.01)


def test_bump_shows_as_deviation(tmp_path, capsys):
    write_log(tmp_path, bump=0.3 * STEP)
    write_settling(tmp_path)
    assert run(tmp_path, capsys)["deviation_lsb"] == pytest.approx(0.3, abs=0.01)


def test_non_monotonic_output_fails(tmp_path, capsys):
    write_log(tmp_path, swap={100: 101, 101: 100})
    write_settling(tmp_path)
    assert dac.main(["--folder", str(tmp_path)]) == 1
    assert "not monotonic" in capsys.readouterr().err


def test_missing_code_fails(tmp_path, capsys):
    write_log(tmp_path)
    lines = (tmp_path / "run.log").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("dac_tap d 3 7 ")]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    write_settling(tmp_path)
    assert dac.main(["--folder", str(tmp_path)]) == 1
    assert "misses 1 codes" in capsys.readouterr().err
