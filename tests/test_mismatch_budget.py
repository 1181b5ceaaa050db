# Mismatch budget tests

import math

import pytest

import mismatch_budget as budget

TABLE = {
    "M1": {"cell": "vt0_core", "block": "core", "kind": "nmos", "w": 12.0, "l": 20.0},
    "P2a": {"cell": "vt0_core", "block": "core", "kind": "pmos", "w": 6.0, "l": 30.0},
}


def test_sigma_vt_known_answer():
    assert budget.sigma_vt_mv("nmos", 12.0, 20.0) == pytest.approx(3.9 / math.sqrt(240.0))
    assert budget.sigma_vt_mv("pmos", 6.0, 30.0) == pytest.approx(2.2 / math.sqrt(180.0))


def test_contributions_sorted_in_both_orders():
    for factors in ({"M1": -3.3, "P2a": 1.0}, {"P2a": 1.0, "M1": -3.3}):
        rows, total = budget.contributions(factors, TABLE)
        assert [row[0] for row in rows] == ["M1", "P2a"]
        first = 3.3 * 3.9 / math.sqrt(240.0)
        second = 2.2 / math.sqrt(180.0)
        assert total == pytest.approx(math.hypot(first, second))


def test_sign_of_factor_does_not_change_the_sigma():
    up, _ = budget.contributions({"M1": 3.3}, TABLE)
    down, _ = budget.contributions({"M1": -3.3}, TABLE)
    assert up[0][4] == pytest.approx(down[0][4])


def test_zero_area_and_missing_netlists_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="no area"):
        budget.sigma_vt_mv("nmos", 0.0, 20.0)
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.devices(tmp_path)


def test_devices_read_from_netlists(tmp_path):
    (tmp_path / "vt0_core.spice").write_text(
        ".subckt vt0_core vdd vss vt0 vbp vbp_amp\nXM1 vx1 vt0 vss vss sg13_lv_nmos w=12u l=20u ng=2 m=1\n.ends\n")
    (tmp_path / "vt0_buffer.spice").write_text(
        ".subckt vt0_buffer vdd vss vbp inp inn out\nXMB1 mir inp cs cs sg13_lv_pmos w=20u l=2u ng=2 m=1\n.ends\n")
    found = budget.devices(tmp_path)
    assert found["M1"] == {"cell": "vt0_core", "block": "core", "kind": "nmos", "w": 12.0, "l": 20.0}
    assert found["MB1"]["kind"] == "pmos" and found["MB1"]["block"] == "buffer"
