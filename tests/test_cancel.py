import pytest

from weapex import cancel

CELLS = """.subckt lna VDD VSS AOUT VCM
XCFM inm AOUT sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2
.ends lna
.subckt bias VDD VSS
.ends bias
"""


def test_cancelling_capacitors_go_inside_lna():
    lines = cancel.with_cancel(CELLS, 4.5e-15).splitlines()
    assert lines[2] == "ccancelm inm AOUT 4.5e-15 ; diagnostic: cancels the pair's artefact"
    assert lines[3] == "ccancelp inp VCM 4.5e-15"
    assert lines[4] == ".ends lna"
    assert lines[5] == ".subckt bias VDD VSS"


def test_no_lna_end_fails():
    with pytest.raises(SystemExit):
        cancel.with_cancel(CELLS.replace(".ends lna", ".ends"), 1e-15)


def test_probe_line_is_read():
    log = "x\npseudo-resistor across Cf: -4.5e-15 F against Cf of two MIM units of 1.02e-13 F\n"
    assert cancel.across(log) == (-4.5e-15, 1.02e-13)
    with pytest.raises(SystemExit):
        cancel.across("nothing here")
    with pytest.raises(SystemExit):
        cancel.across(log + log)


def test_figures_need_all_three():
    log = "f_low_hz = 2.35e+02\nf_high_hz = 7.9e+03\ngain_db = 39.8\n"
    assert cancel.figures(log, "t") == {"gain_db": 39.8, "f_low_hz": 235.0, "f_high_hz": 7900.0}
    with pytest.raises(SystemExit):
        cancel.figures("gain_db = 39.8\n", "t")
