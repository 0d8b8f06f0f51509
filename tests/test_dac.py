import numpy as np
import pytest

from weapex import dac

VDD = 1.8
VCM = 0.76
STEP = 0.1e-3
TCODE = 1e-6


def record(step=STEP, bump_code=200, bump_lsb=0.3, tau=1e-6, vcm_shift=0.5e-3, off_current=0.2e-9):
    """ADAPT low for 10 us, four 8-code steps of VD every 25 us from 60 us, then the staircase."""
    t = np.arange(1600) * 0.1e-6
    adapt = np.where(t >= 10e-6, VDD, 0.0)
    vcm = np.where(t >= 10e-6, VCM + vcm_shift, VCM)
    code = np.full(t.shape, 124.0)
    vd = vcm + (124 - 128) * step
    for number in range(4):
        start = 60e-6 + number * 25e-6
        after = t >= start
        target = 132 if number % 2 == 0 else 124
        code[after] = target
        previous = 124 if target == 132 else 132
        vd = np.where(after, vcm + (target - 128) * step
                      + (previous - target) * step * np.exp(-(t - start) / tau), vd)
    vt = vcm.copy()
    idd = np.where(t >= 10e-6, 100e-9, off_current)

    stair_t = 160e-6 + np.arange(1024) * 0.25e-6
    stair_code = np.floor((stair_t - 160e-6) / TCODE + 1e-9).astype(int)
    static = (stair_code - 128) * step + np.where(stair_code == bump_code, bump_lsb * step, 0.0)

    def join(early, late):
        return np.concatenate((early, late))

    columns = {
        "time": join(t, stair_t),
        "v(vd)": join(vd, np.full(stair_t.shape, vd[-1])),
        "v(vt)": join(vt, np.full(stair_t.shape, vt[-1])),
        "v(vcm)": join(vcm, np.full(stair_t.shape, vcm[-1])),
        "v(adapt)": join(adapt, np.full(stair_t.shape, VDD)),
        "v(coded)": join(code, np.full(stair_t.shape, code[-1])),
        "vdddac#branch": -join(idd, np.full(stair_t.shape, 100e-9)),
        "v(vds)": join(np.full(t.shape, VCM), VCM + static),
        "v(vts)": join(np.full(t.shape, VCM), VCM + static),
        "v(vcmstatic)": join(np.full(t.shape, VCM), np.full(stair_t.shape, VCM)),
    }
    for bit in range(8):
        columns[f"v(s{bit})"] = join(np.zeros(t.shape), VDD * ((stair_code >> bit) & 1))
    return columns


def write(path, columns):
    table = np.column_stack([columns[name] for name in dac.COLUMNS])
    np.savetxt(path, table, header=" ".join(dac.COLUMNS), comments=" ", fmt="%.12e")
    return path


def run(tmp_path, **options):
    return dac.figures(dac.load(write(tmp_path / "dac.dat", record(**options))), VDD)


def test_known_step_and_deviation(tmp_path):
    results = run(tmp_path)
    assert results["step_mv"] == pytest.approx(0.1, rel=1e-3)
    # one code 0.3 LSB high moves the fitted line by about 0.3/256 LSB
    assert results["deviation_lsb"] == pytest.approx(0.3, abs=0.01)
    assert results["selector_mismatch_lsb"] == pytest.approx(0, abs=1e-6)
    assert results["centre_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_of_an_exponential(tmp_path):
    # 8 LSB falling to 0.1 LSB takes ln(80) time constants
    results = run(tmp_path, tau=1e-6)
    assert results["settle_us"] == pytest.approx(np.log(80), abs=0.15)


def test_vcm_shift_and_currents(tmp_path):
    results = run(tmp_path)
    assert results["vcm_shift_mv"] == pytest.approx(0.5, abs=1e-6)
    assert results["off_current_na"] == pytest.approx(0.2, rel=1e-3)
    assert results["on_current_na"] == pytest.approx(100, rel=1e-3)


def test_non_monotonic_output_fails(tmp_path):
    with pytest.raises(dac.WaveformError, match="monotonic"):
        run(tmp_path, bump_lsb=-1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dac.WaveformError):
        dac.load(tmp_path / "absent.dat")
