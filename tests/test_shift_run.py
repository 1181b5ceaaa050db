# VT step on one device or stack

import pytest

import shift_run

NETLIST = """.subckt vt0_core vdd vss vt0
XM1_1 vx1 vt0 m1_n1 vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XM1_2 m1_n1 vt0 vss vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XK2 nd2 nd2 t2 vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends
"""


def test_stack_shifts_every_unit():
    print("shifting both units of M1")
    text = shift_run.shifted_netlist(NETLIST, "M1", 1e-3)
    assert "XM1_1 vx1 vt0_shifted_m1_1 m1_n1" in text
    assert "XM1_2 m1_n1 vt0_shifted_m1_2 vss" in text
    assert "vshift_m1_1 vt0_shifted_m1_1 vt0 dc -0.001" in text
    assert text.count("vshift_") == 2


def test_one_unit_shifts_alone():
    text = shift_run.shifted_netlist(NETLIST, "M1_2", 1e-3)
    assert text.count("vshift_") == 1
    assert "XM1_1 vx1 vt0 m1_n1" in text


def test_single_device():
    text = shift_run.shifted_netlist(NETLIST, "K2", 2e-3)
    assert "XK2 nd2 nd2_shifted_k2 t2" in text
    assert "vshift_k2 nd2_shifted_k2 nd2 dc -0.002" in text


def test_missing_device_fails():
    with pytest.raises(SystemExit):
        shift_run.shifted_netlist(NETLIST, "M9", 1e-3)
