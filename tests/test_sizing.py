"""Sizing log parser tests"""

import pytest

from icduo.measure import sizing

GOOD_LOG = """\
No. of Data Rows : 16451
dnor_fall           =  6.677330e-11 targ=  5.091773e-09 trig=  5.025000e-09
held_min            =  1.295314e+00 at=  8.000000e-08
vdd_v = 1.2
dnor_fall_ps = 66.7733
nand2_fall_ps = 71.4901
fall_ratio = 0.934021
dnor_rise_ps = 92.8691
nand2_rise_ps = 52.8604
held_pct = 107.943
Note: Simulation executed from .control section
"""


def expect_error(log, *fragments):
    with pytest.raises(sizing.SizingError) as caught:
        sizing.parse_figures(log)
    message = str(caught.value)
    print(f"  {message}")
    for fragment in fragments:
        assert fragment in message


def test_good_log():
    print("parsing a complete log")
    figures = sizing.parse_figures(GOOD_LOG)
    assert list(figures) == list(sizing.FIGURES)
    assert figures["vdd_v"] == 1.2
    assert figures["dnor_fall_ps"] == pytest.approx(66.7733)
    assert figures["fall_ratio"] == pytest.approx(0.934021)
    assert figures["held_pct"] == pytest.approx(107.943)


def test_missing_figure():
    print("parsing a log without nand2_fall_ps")
    log = GOOD_LOG.replace("nand2_fall_ps = 71.4901\n", "")
    expect_error(log, "missing", "nand2_fall_ps")


def test_failed_measurement():
    # ngspice prints an empty value when a measurement has failed
    print("parsing a log with an empty dnor_fall_ps")
    log = GOOD_LOG.replace("dnor_fall_ps = 66.7733", "dnor_fall_ps = ")
    expect_error(log, "dnor_fall_ps", "not a number")


def test_garbled_value():
    print("parsing a log with a garbled held_pct")
    log = GOOD_LOG.replace("held_pct = 107.943", "held_pct = 10x7.943")
    expect_error(log, "held_pct", "not a number", "10x7.943")


def test_value_not_finite():
    print("parsing a log with fall_ratio = nan")
    log = GOOD_LOG.replace("fall_ratio = 0.934021", "fall_ratio = nan")
    expect_error(log, "fall_ratio", "not finite")


def test_printed_twice():
    print("parsing a log with dnor_rise_ps twice")
    expect_error(GOOD_LOG + "dnor_rise_ps = 90.1\n", "dnor_rise_ps", "twice")
