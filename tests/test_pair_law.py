import subprocess
from pathlib import Path

import numpy as np
import pytest

from weapex.selftest_value import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
I0 = 16e-12
CIN, CF, CT = 2e-12, 0.2e-12, 0.2e-12
STEP_TIME = 0.1e-3

DECK = """* pair law through the behavioural channel
.model channel weapex_model cin={cin} cf={cf} ct={ct} i0={i0} a0=1e6
.temp {temperature}
vdd VDD 0 1.8
vcm VCM 0 0.9
vthr THR VCM 10m
vctb CTB 0 0
varst ARST 0 0
vclrd CLRD 0 1.8

* inverting side: -12 mV on IN lifts AOUT about 120 mV above inm
vina INA 0 pwl(0 0.9 {step} 0.9 {step_end} 0.888)
nchannela VDD 0 INA VCM CTB ARST CLRD THR VCM AOUTA PEAKA TROUGHA LVLA 0 VTA channel

* non-inverting side: +120 mV on both inputs lifts inp about 100 mV above VCM
vinb INB 0 pwl(0 0.9 {step} 0.9 {step_end} 1.02)
nchannelb VDD 0 INB INB CTB ARST CLRD THR VCM AOUTB PEAKB TROUGHB LVLB 0 VTB channel

* The default gmin would draw about 1 pA from each input node, a few % of I0.
.option gmin=1e-18 reltol=1e-5

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
tran 1u 20m 0 2u
wrdata pair.dat v(aouta)-v(nchannela#inm) v(nchannelb#inp)-v(vcm)
quit 0
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "weapex.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "weapex.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return path


def pair_voltages(osdi, folder, temperature):
    deck = DECK.format(cin=CIN, cf=CF, ct=CT, i0=I0, temperature=temperature, osdi=osdi,
                       step=STEP_TIME, step_end=STEP_TIME + 10e-9)
    (folder / "pair.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "pair.dat")
    return data[:, 0], data[:, 1], data[:, 2]


def sinh_decay(time, start, v_start, tau, ut):
    """I0 tanh(V / 2UT) discharging C from v_start: sinh(V / 2UT) falls as exp(-t / tau)."""
    return 2 * ut * np.arcsinh(np.sinh(v_start / (2 * ut)) * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("temperature", [27, 70])
def test_each_pair_follows_the_tanh_law(osdi, tmp_path, temperature):
    # Each side's pair discharges its own capacitance, Cf across the inverting pair and Cin,
    # Cf and Ct on inp, from about 4 UT, so both the slope and the large-signal current count.
    time, inverting, non_inverting = pair_voltages(osdi, tmp_path, temperature)
    ut = thermal_voltage(temperature)
    for voltage, capacitance, span in ((inverting, CF, 2.5e-3), (non_inverting, CIN + CF + CT, 19e-3)):
        start = STEP_TIME + 0.2e-3
        v_start = np.interp(start, time, voltage)
        assert v_start > 3 * ut
        check = np.linspace(start, start + span, 12)[1:]
        expected = sinh_decay(check, start, v_start, 2 * ut * capacitance / I0, ut)
        assert expected[-1] < 0.3 * v_start
        assert np.interp(check, time, voltage) == pytest.approx(expected, rel=0.01)
