# UICM core design tests

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import uicm_design as design
from gmid import thermal_voltage, uicm_f

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "uicm_design.py"

WORKED = {"if1": 3.0, "if2": 0.5, "if5": 1.0, "if6": 0.126}
SETUP = {"k1": 6.0, "k2": 1.0, "iu": 130e-9, "isq": 195e-9, "n": 1.3, "temp": 27.0, "drain1": 0.6}

# A high VT0 keeps the diode-connected M2 and M6 saturated, as the closed form assumes
SATURATED_VT0 = 1.0


def two_figures(value):
    return float(f"{value:.2g}")


def common(vt0):
    return {key: SETUP[key] for key in ("k1", "k2", "isq", "n", "temp", "drain1")} | {"vt0": vt0}


def sized(levels=WORKED, vt0=SATURATED_VT0, **options):
    return design.size_core(**levels, **SETUP, vt0=vt0, **options)


# Worked case
def test_worked_case_closed_form():
    phi_t = thermal_voltage(27.0)
    factors = design.closed_form_factors(**WORKED, k2=1.0, n=1.3, phi_t=phi_t)
    print({name: round(value, 4) for name, value in factors.items()})
    assert factors["slope"] == pytest.approx(0.0704, abs=5e-5)
    assert two_figures(factors["slope"]) == 0.070
    assert two_figures(factors["m2"]) == 7.1
    assert two_figures(factors["m1"]) == -6.1
    assert 5.5 < factors["m5"] < 6.5
    assert 5.5 < -factors["m6"] < 6.5
    assert factors["m5"] < factors["m2"]
    assert two_figures(factors["m5"]) == 6.1
    assert two_figures(factors["m6"]) == -6.1
    assert two_figures(factors["k1"]) == -0.31
    assert sum(factors[device] for device in design.DEVICES) == pytest.approx(1.0, abs=1e-12)


def test_worked_case_solved():
    sizing = sized()
    factors = design.numeric_factors(sizing.sizes, **common(SATURATED_VT0))
    print({name: round(value, 4) for name, value in factors.items()})
    assert two_figures(factors["m2"]) == 7.1
    assert two_figures(factors["m1"]) == -6.1
    assert 5.5 < factors["m5"] < 6.5
    assert 5.5 < -factors["m6"] < 6.5
    assert two_figures(factors["k1"]) == -0.31


def test_solved_factors_match_closed_form():
    levels = WORKED | {"if6": design.balanced_if6(3.0, 0.5, 1.0)}
    sizing = sized(levels)
    solved = design.numeric_factors(sizing.sizes, **common(SATURATED_VT0))
    closed = design.closed_form_factors(**levels, k2=1.0, n=1.3, phi_t=sizing.phi_t)
    for name in design.DEVICES + ("k1", "k2"):
        print(f"{name}: closed {closed[name]:+.4f}, solved {solved[name]:+.4f}")
        assert solved[name] == pytest.approx(closed[name], rel=2e-3)
    assert sum(solved[device] for device in design.DEVICES) == pytest.approx(1.0, abs=1e-4)


def test_reverse_level_of_m5_lowers_its_factor():
    phi_t = thermal_voltage(27.0)
    factors = design.closed_form_factors(**WORKED, k2=1.0, n=1.3, phi_t=phi_t)
    root5, root6 = math.sqrt(2.0), math.sqrt(1.126)
    assert factors["m5"] == pytest.approx(factors["m2"] * (1.0 - (root6 - 1.0) / (root5 - 1.0)), rel=1e-12)
    assert factors["m5"] / factors["m2"] == pytest.approx(0.852, abs=1e-3)


def test_diode_drains_change_the_factors():
    sizing = sized(vt0=0.24)
    factors = design.numeric_factors(sizing.sizes, **common(0.24))
    common_shift = sum(factors[device] for device in design.DEVICES)
    print(f"VT0 = 0.24 V: M2 factor {factors['m2']:.3f}, common shift {common_shift:.4f}")
    assert common_shift > 1.01
    assert factors["m2"] > 7.106


def test_follower_drains_restore_the_closed_form():
    print("M2 and M6 drains one follower VGS above their gates, at a low VT0")
    levels = {"if1": 3.0, "if2": 0.3, "if5": 0.314, "if6": 0.02}
    shifted = common(0.219) | {"drain_shift": 0.25}
    sizing = design.size_core(**levels, **SETUP, vt0=0.219, drain_shift=0.25)
    solved = design.numeric_factors(sizing.sizes, **shifted)
    closed = design.closed_form_factors(**levels, k2=1.0, n=1.3, phi_t=sizing.phi_t)
    for name in design.DEVICES + ("k1",):
        assert solved[name] == pytest.approx(closed[name], rel=5e-3)
    diode = design.numeric_factors(design.size_core(**levels, **SETUP, vt0=0.219).sizes, **common(0.219))
    assert abs(diode["m2"] - closed["m2"]) > 0.2 * closed["m2"]


# Equilibrium from sizes
def test_balance_of_levels():
    balanced = design.balanced_if6(3.0, 0.5, 1.0)
    print(f"balanced if6 = {balanced:.5f}")
    assert design.loop_balance(3.0, 0.5, 1.0, balanced) == pytest.approx(0.0, abs=1e-12)
    assert balanced == pytest.approx(0.126, abs=5e-4)
    assert uicm_f(3.0) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("vt0", [SATURATED_VT0, 0.24])
def test_if1_recovered_from_sizes(vt0):
    levels = WORKED | {"if6": design.balanced_if6(3.0, 0.5, 1.0)}
    exact = design.solve_if1(sized(levels, vt0=vt0).sizes, **common(vt0))
    worked = design.solve_if1(sized(vt0=vt0).sizes, **common(vt0))
    print(f"VT0 = {vt0} V: if1 = {exact:.6f} balanced, {worked:.4f} at if6 = 0.126")
    assert exact == pytest.approx(3.0, abs=1e-6)
    assert two_figures(worked) == 3.0


@pytest.mark.parametrize("vt0", [SATURATED_VT0, 0.24])
def test_table_reading_of_if5_is_wrong(vt0):
    table = sized(vt0=vt0, if5_forward=False)
    if1 = design.solve_if1(table.sizes, **common(vt0))
    print(f"VT0 = {vt0} V: if1 = {if1:.3f} with S5 sized from I5/(S5 ISQ) = if5")
    assert if1 == pytest.approx(5.7, abs=0.1)
    assert table.sizes["m5"] < sized(vt0=vt0).sizes["m5"]


def test_sizes_of_worked_case():
    sizing = sized()
    ratio = SETUP["iu"] / SETUP["isq"]
    print({name: round(value, 4) for name, value in sizing.sizes.items()})
    assert sizing.sizes["m1"] == pytest.approx(6.0 * ratio / 3.0, rel=1e-6)
    assert sizing.sizes["m2"] == pytest.approx(ratio / 0.5, rel=1e-6)
    assert sizing.sizes["m6"] == pytest.approx(ratio / 0.126, rel=1e-6)
    assert sizing.sizes["m5"] == pytest.approx(2.0 * ratio / (1.0 - sizing.core.ir5), rel=1e-9)
    assert sizing.core.ir5 == pytest.approx(design.balanced_if6(3.0, 0.5, 1.0), rel=1e-9)


def test_operating_point_is_the_highest_crossing():
    sizes = sized(vt0=0.24).sizes
    points = design.operating_points(sizes, **common(0.24))
    chosen = design.solve_core(sizes, **common(0.24))
    print(", ".join(f"{point.iu * 1e9:.3f} nA" for point in points))
    assert len(points) > 1
    assert chosen.iu == pytest.approx(max(point.iu for point in points), rel=1e-12)


@pytest.mark.parametrize(
    "errors, expected",
    [([-2.0, 1.0, -1.0, 3.0], [0, 1, 2]), ([3.0, -1.0, 1.0, -2.0], [0, 1, 2]), ([-1.0, -0.5, 2.0, 4.0], [1])],
)
def test_sign_changes(errors, expected):
    assert design.sign_changes(errors) == expected


# Mismatch
def mismatch_for(areas, pmos_area=50.0, k1=6.0):
    factors = {"m1": -6.1, "m2": 7.1, "m5": 6.06, "m6": -6.06, "k1": -0.308, "k2": 0.084}
    return design.mismatch(factors, areas, k1, 1.0, pmos_area, 10.0, 1.3, thermal_voltage(27.0))


def test_mismatch_scales_with_area():
    areas = dict.fromkeys(design.DEVICES, 100.0)
    small = mismatch_for(areas)
    large = mismatch_for(dict.fromkeys(design.DEVICES, 400.0), pmos_area=200.0)
    print(f"sigma {small['sigma_mv']:.3f} mV at 100 um2, {large['sigma_mv']:.3f} mV at 400 um2")
    assert small["contributions"]["m2"] == pytest.approx(7.1 * 3.9 / 10.0, rel=1e-12)
    assert large["sigma_mv"] == pytest.approx(small["sigma_mv"] / 2.0, rel=1e-12)


def test_mirror_units_average():
    areas = dict.fromkeys(design.DEVICES, 100.0)
    six = mismatch_for(areas, k1=6.0)
    twenty_four = mismatch_for(areas, k1=24.0)
    assert twenty_four["contributions"]["m3"] == pytest.approx(six["contributions"]["m3"] / 2.0, rel=1e-12)
    gmid_p = 2.0 / (1.3 * thermal_voltage(27.0) * (1.0 + math.sqrt(11.0)))
    assert six["current_sigma"] == pytest.approx(gmid_p * 2.2e-3 / math.sqrt(50.0), rel=1e-12)
    assert six["contributions"]["m4"] == pytest.approx((0.084 + 0.308) * six["current_sigma"] * 1e3, rel=1e-12)


@pytest.mark.parametrize("small, large", [("m1", "m2"), ("m2", "m1")])
def test_largest_contributor_in_both_orders(small, large):
    areas = dict.fromkeys(design.DEVICES, 1e4)
    areas[large] = 10.0
    areas[small] = 20.0
    assert mismatch_for(areas)["largest"] == large


@pytest.mark.parametrize(
    "values, expected", [((1.0, -2.0), "m2"), ((-2.0, 1.0), "m1"), ((2.5, 2.0), "m1"), ((2.0, 2.5), "m2")]
)
def test_largest_contribution(values, expected):
    assert design.largest_contribution(dict(zip(("m1", "m2"), values))) == expected


# Command line
def test_cli_worked_case():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "loop slope G' = 0.0704" in result.stdout
    assert re.search(r"^VT M2\s+7\.106\s", result.stdout, re.MULTILINE)
    assert re.search(r"^sigma_mv = \d+\.\d{3}$", result.stdout, re.MULTILINE)
    assert re.search(r"^largest = M\d$", result.stdout, re.MULTILINE)
    assert "taken as if5" in result.stdout


def test_cli_rejects_bad_levels():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--if2", "4.0"], capture_output=True, text=True, timeout=120
    )
    print(result.stderr)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "vx above ground" in result.stderr


def test_cli_rejects_temperature():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--temp", "-300"], capture_output=True, text=True, timeout=120
    )
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "absolute zero" in result.stderr
