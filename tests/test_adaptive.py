import numpy as np
import pytest

from weapex import adaptive


def record(vt_offset, sigma=1e-3, length=2.0, seed=5):
    rng = np.random.default_rng(seed)
    time = np.arange(0, length, 25e-6)
    aout = 0.8 + sigma * rng.standard_normal(len(time))
    vt = np.full(len(time), 0.8 + vt_offset)
    lvl = np.zeros(len(time))
    return np.column_stack([time, aout, vt, lvl, np.full(len(time), 0.8)])


def test_threshold_in_sigma():
    data = record(4e-3)
    # the rise sits 0.4 mV above V_T
    assert adaptive.threshold_sigma(data, 0.4e-3, 0.5) == pytest.approx(4.4, rel=0.02)
    assert adaptive.threshold_sigma(data, 0.4e-3, 0.5, sigma=2e-3) == pytest.approx(2.2, rel=0.02)


def test_rises_count_only_rising_edges():
    time = np.arange(10) * 1.0
    lvl = np.array([0, 0, 1.8, 1.8, 0, 1.8, 0, 0, 1.8, 1.8])
    assert list(adaptive.rises(time, lvl, 1.8)) == [2.0, 5.0, 8.0]


def test_marked_share_by_class():
    starts = np.array([1.0, 2.0, 3.0, 4.0])
    sizes = np.array([150e-6, 300e-6, 150e-6, 300e-6])
    edges = np.array([1.0005, 2.001, 4.0002, 5.0])
    assert adaptive.marked_share(edges, starts, sizes, 150e-6) == pytest.approx(50)
    assert adaptive.marked_share(edges, starts, sizes, 300e-6) == pytest.approx(100)


def test_settle_time_of_a_falling_threshold():
    data = record(4e-3, length=2.0)
    time = data[:, 0]
    # V_T falls from 11 mV above its level with a 100 ms time constant
    data[:, 2] += 11e-3 * np.exp(-np.maximum(time - adaptive.ADAPT_RISE, 0) / 0.1)
    settle = adaptive.settle_time(data, 1.0, 1e-3)
    # within half an rms of 1 mV: 11 mV times exp(-t / 100 ms) = 0.5 mV, read at the end of a
    # 10 ms average, which lags by about 5 ms
    assert settle == pytest.approx(0.1 * np.log(22) + 5e-3, abs=3e-3)
