import math

import pytest

import offset_sensitivity as sens

NETLIST = """.subckt cfd_blr vdd vss a b
XM1 d1 a s vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 d2 b s vdd sg13_hv_pmos w=2u l=2u ng=1 m=4
XR1 d1 vdd vss rppd w=1u l=2u m=1 b=0
.ends
.subckt cfd_gm vdd vss a
XM9 vdd a vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_gate_sources_and_sigmas():
    text, devices = sens.with_gate_sources(NETLIST)
    assert devices == [("xblrcf", "XM1", "sg13_hv_nmos", pytest.approx(0.0035)),
                       ("xblrcf", "XM2", "sg13_hv_pmos", pytest.approx(0.0045 / 4))]
    assert "XM1 d1 a__XM1 s vss sg13_hv_nmos" in text and "vsens_xm1 a a__XM1 dc 0" in text
    assert "XM2 d2 b__XM2 s vdd sg13_hv_pmos" in text
    # other cells and resistors are left alone
    assert "XM9 vdd a vss vss sg13_hv_nmos" in text and "XR1 d1 vdd vss rppd" in text


def test_shares_scale_sort_and_keep_their_sign():
    devices = [("xblrcf", "XM1", "sg13_hv_nmos", 0.004), ("xcmpcf", "XM4", "sg13_hv_nmos", 0.002)]
    # a quarter sigma moves ea - eb by +20 mV and -82 mV against a base of 10 mV, at a gain of 41
    readings = [{"base": 0.010, "gain": 41.0, "xblrcf.XM1": 0.030}, {"base": 0.010, "xcmpcf.XM4": -0.072}]
    rows = sens.shares(devices, readings, 41.0)
    assert [r[1] for r in rows] == ["XM4", "XM1"]
    assert rows[0][4] == pytest.approx(-0.082 * 4 / 41.0)
    assert rows[1][4] == pytest.approx(0.020 * 4 / 41.0)
    # the same readings in the other order give the same table
    assert sens.shares(devices, readings[::-1], 41.0) == rows
    text = sens.table(rows, "label", 41.0)
    assert "Root-sum-square of both: %.2f mV." % (math.hypot(rows[0][4], rows[1][4]) * 1e3) in text


def test_missing_reading_or_cells_fail():
    devices = [("xblrcf", "XM1", "sg13_hv_nmos", 0.004), ("xcmpcf", "XM4", "sg13_hv_nmos", 0.002)]
    with pytest.raises(sens.SensitivityError):
        sens.shares(devices, [{"base": 0.0, "xblrcf.XM1": 0.01}], 41.0)
    with pytest.raises(sens.SensitivityError):
        sens.with_gate_sources(".subckt cfd_gm a\n.ends\n")
    with pytest.raises(sens.SensitivityError):
        sens.parse_value("4x")
