# UICM core design tests

import argparse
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


# Root search and ranking
@pytest.mark.parametrize(
    "errors, expected",
    [([-2.0, 1.0, -1.0, 3.0], [0, 1, 2]), ([3.0, -1.0, 1.0, -2.0], [0, 1, 2]), ([-1.0, -0.5, 2.0, 4.0], [1])],
)
def test_sign_changes(errors, expected):
    assert design.sign_changes(errors) == expected


@pytest.mark.parametrize(
    "values, expected", [((1.0, -2.0), "m2"), ((-2.0, 1.0), "m1"), ((2.5, 2.0), "m1"), ((2.0, 2.5), "m2")]
)
def test_largest_contribution(values, expected):
    assert design.largest_contribution(dict(zip(("m1", "m2"), values))) == expected


# Balanced core
BALANCED = {"if1": 3.0, "if2": 0.45, "if3": 0.3}
VT0 = 0.213
BALANCED_SETUP = {"n": 1.22, "temp": 27.0, "vt0": VT0}
UNIT_RATIO = 150e-9 / 198.6e-9
UNEQUAL = {"k2": 2.0, "kc1": 1.0, "kc2": 1.0, "k4": 3.0}


def worked_closed():
    if4 = design.balanced_if4(**BALANCED)
    return design.balanced_closed_form(**BALANCED, if4=if4, clamp_level=0.45, n=1.22, phi_t=thermal_voltage(27.0))


def built_sizes():
    return design.finger_sizes(list(design.BUILT_FINGERS), 6, 6.0, 10.0, 2)


def test_balanced_worked_case():
    if4 = design.balanced_if4(**BALANCED)
    factors = worked_closed()
    print(f"if4 = {if4:.5f}, " + ", ".join(f"{name} {value:+.4f}" for name, value in factors.items()))
    assert if4 == pytest.approx(0.0295, abs=5e-5)
    assert BALANCED["if3"] / if4 == pytest.approx(10.2, abs=0.05)
    assert factors["slope"] == pytest.approx(0.335, abs=5e-4)
    assert factors["m2"] == pytest.approx(3.76, abs=0.01)
    assert factors["m1"] == pytest.approx(-2.77, abs=0.01)
    assert factors["m3"] == pytest.approx(4.00, abs=0.015)
    assert factors["m4"] == pytest.approx(-4.02, abs=0.015)
    assert factors["clamp"] == pytest.approx(4.48, abs=0.01)
    assert factors["mc1"] == -factors["clamp"] and factors["mc2"] == factors["clamp"]
    assert factors["m3"] == pytest.approx(-factors["m4"], rel=1e-12)
    assert sum(factors[device] for device in design.CELL_DEVICES) == pytest.approx(1.0, abs=1e-12)


def test_balanced_slope_from_levels():
    slope = design.balanced_slope(3.0, 0.45, 0.3, 0.0295)
    by_hand = (2.0 + 1.0) / 2.0 - (math.sqrt(1.45) + 1.0) / 2.0 - (math.sqrt(1.3) + 1.0) / 2.0
    by_hand += (math.sqrt(1.0295) + 1.0) / 2.0
    assert slope == pytest.approx(by_hand, rel=1e-12)
    assert design.balanced_slope(0.3, 0.0295, 3.0, 0.45) == pytest.approx(-slope, rel=1e-12)


def test_clamp_offset_per_mv_of_vx():
    factors = worked_closed()
    print(f"clamp {factors['clamp']:.3f} mV per mV of VT, {factors['clamp'] * 1.22:.3f} per mV of VX")
    assert factors["clamp"] * 1.22 == pytest.approx(5.46, abs=0.01)


def test_mirror_ratios_cancel_in_common():
    for ratios, fraction in ((None, 1.0), (UNEQUAL, 0.6)):
        if4 = design.balanced_if4(**BALANCED)
        factors = design.balanced_closed_form(**BALANCED, if4=if4, clamp_level=0.3, n=1.22,
                                              phi_t=thermal_voltage(27.0), ratios=ratios, fraction=fraction)
        print({name: round(factors[name], 4) for name in design.RATIOS})
        assert sum(factors[name] for name in design.RATIOS) == pytest.approx(0.0, abs=1e-12)
        assert factors["kc1"] < 0 < factors["kc2"]


@pytest.mark.parametrize("ratios, fraction, clamp_level", [(None, 1.0, None), (UNEQUAL, 0.6, 0.3)])
def test_balanced_levels_recovered_from_sizes(ratios, fraction, clamp_level):
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO, ratios=ratios, fraction=fraction,
                                  clamp_level=clamp_level)
    core = design.solve_balanced(plan.sizes, ratios, fraction, **BALANCED_SETUP)
    print(f"if1 = {core.if1:.7f}, if2 = {core.if2:.6f}, if3 = {core.if3:.6f}, if4 = {core.if4:.6f}")
    assert core.if1 == pytest.approx(3.0, abs=1e-6)
    assert core.ir1 == pytest.approx(0.45, rel=1e-9)
    assert core.if2 == pytest.approx(0.45, rel=1e-9)
    assert core.if3 == pytest.approx(0.3, rel=1e-6)
    assert core.if4 == pytest.approx(plan.levels["if4"], rel=1e-6)
    assert core.ix_ratio == pytest.approx(UNIT_RATIO, rel=1e-6)
    assert core.vx1 == pytest.approx(core.vx2, abs=1e-9)
    assert core.vout == pytest.approx(VT0, abs=1e-8)
    assert core.clamp1 == pytest.approx(plan.levels["clamp"], rel=1e-6)
    clamp_gate = VT0 + 1.22 * (core.vx1 + thermal_voltage(27.0) * uicm_f(plan.levels["clamp"]))
    assert core.ncl == pytest.approx(clamp_gate, abs=1e-9)


def test_balanced_sizes_of_worked_case():
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO)
    if4 = plan.levels["if4"]
    print({name: round(value, 4) for name, value in plan.sizes.items()})
    assert plan.sizes["m1"] == pytest.approx(2.0 * UNIT_RATIO / 2.55, rel=1e-12)
    assert plan.sizes["m2"] == pytest.approx(UNIT_RATIO / 0.45, rel=1e-12)
    assert plan.sizes["m3"] == pytest.approx(2.0 * UNIT_RATIO / (0.3 - if4), rel=1e-12)
    assert plan.sizes["m4"] == pytest.approx(UNIT_RATIO / if4, rel=1e-12)
    assert plan.sizes["mc"] == pytest.approx(plan.sizes["m2"], rel=1e-12)
    assert plan.diode_size is None


def test_clamp_sits_at_vt0_at_the_level_of_m2():
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO)
    core = design.solve_balanced(plan.sizes, **BALANCED_SETUP)
    assert core.ncl == pytest.approx(VT0, abs=1e-8)


@pytest.mark.parametrize(
    "ratios, fraction, sizes",
    [(None, 1.0, "worked"), (UNEQUAL, 0.6, "worked"), (None, 1.0, "built"), (None, 0.58, "built")],
)
def test_balanced_closed_form_matches_solved(ratios, fraction, sizes):
    if sizes == "built":
        chosen = built_sizes()
    else:
        chosen = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO, ratios=ratios, fraction=fraction).sizes
    core = design.solve_balanced(chosen, ratios, fraction, **BALANCED_SETUP)
    closed = design.balanced_closed_form(core.if1, core.if2, core.if3, core.if4, core.clamp1, 1.22,
                                         thermal_voltage(27.0), ratios, fraction)
    solved = design.balanced_numeric_factors(chosen, ratios, fraction, **BALANCED_SETUP)
    for name in design.BALANCED_DEVICES + ("clamp", "slope"):
        print(f"{name}: closed {closed[name]:+.5f}, solved {solved[name]:+.5f}")
        assert solved[name] == pytest.approx(closed[name], rel=1e-4)
    for name in design.RATIOS:
        print(f"{name}: closed {closed[name]:+.6f} V, solved {solved[name]:+.6f} V")
        assert solved[name] == pytest.approx(closed[name], rel=1e-4, abs=1e-7)
    assert solved["amp"] == pytest.approx(0.0, abs=1e-9)


def test_built_sizes():
    core = design.solve_balanced(built_sizes(), **BALANCED_SETUP)
    ix_na = core.ix_ratio * 198.6
    print(f"built: if1 = {core.if1:.4f}, if2 = {core.if2:.4f}, if3 = {core.if3:.4f}, if4 = {core.if4:.5f}, "
          f"IX = {ix_na:.1f} nA, output {1e3 * (core.vout - VT0):+.2f} mV")
    assert core.if1 == pytest.approx(3.30, abs=0.005)
    assert core.if2 == pytest.approx(0.471, abs=0.001)
    assert core.if3 == pytest.approx(0.520, abs=0.001)
    assert core.if4 == pytest.approx(0.0487, abs=1e-4)
    assert ix_na == pytest.approx(168.4, abs=0.2)
    assert 1e3 * (core.vout - VT0) == pytest.approx(4.53, abs=0.02)


def test_built_sizes_with_clamp_diodes():
    core = design.solve_balanced(built_sizes(), diode=4.0 / 20.0, **BALANCED_SETUP)
    branch = core.ix_ratio
    print(f"built with 4 um by 20 um diodes: if1 = {core.if1:.4f}, fraction {core.fraction:.4f}, "
          f"IX = {branch * 198.6:.1f} nA, diode at if = {core.diode1:.3f}")
    assert core.if1 == pytest.approx(3.366, abs=0.002)
    assert core.fraction == pytest.approx(0.578, abs=0.002)
    assert branch * 198.6 == pytest.approx(209.9, abs=0.3)
    assert core.clamp1 * 1.8 + core.diode1 * 0.2 == pytest.approx(branch, rel=1e-9)
    assert core.clamp2 == pytest.approx(core.clamp1, rel=1e-9)
    assert core.diode1 == pytest.approx(core.diode2, rel=1e-12)


def test_tiny_clamp_diode_matches_unit_fraction():
    plain = design.solve_balanced(built_sizes(), **BALANCED_SETUP)
    tiny = design.solve_balanced(built_sizes(), diode=1e-9, **BALANCED_SETUP)
    assert tiny.if1 == pytest.approx(plain.if1, rel=1e-6)
    assert tiny.fraction == pytest.approx(1.0, abs=1e-6)


def test_amplifier_offset_acts_as_a_diode_shift():
    solved = design.balanced_numeric_factors(built_sizes(), diode=0.2, **BALANCED_SETUP)
    print({name: round(value, 4) for name, value in solved.items()})
    assert solved["amp"] == pytest.approx(-solved["dn2"], rel=1e-4)
    assert solved["dn1"] < -3.0 and solved["dn2"] > 3.0
    assert sum(solved[device] for device in design.CELL_DEVICES) == pytest.approx(1.0, abs=1e-4)


def test_solved_vt_shift_moves_the_output():
    sizes = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO).sizes
    up = design.solve_balanced(sizes, shifts={"m2": 1e-3}, **BALANCED_SETUP)
    down = design.solve_balanced(sizes, shifts={"m2": -1e-3}, **BALANCED_SETUP)
    swing = (up.vout - down.vout) * 1e3 / 2.0
    print(f"+1 mV on M2 moves the output by {(up.vout - VT0) * 1e3:.3f} mV, -1 mV by {(down.vout - VT0) * 1e3:.3f} mV")
    assert swing == pytest.approx(3.766, abs=0.005)
    assert up.vout - VT0 == pytest.approx(3.70e-3, abs=0.02e-3)


# Top drain followers
@pytest.mark.parametrize("if3", [0.3, 0.52])
def test_follower_difference_has_no_vt0_term(if3):
    phi_t = thermal_voltage(27.0)
    differences = []
    for vt0 in (0.15, 0.24):
        drain2, drain4 = design.follower_drains(vt0, 1.22, phi_t, 3.0, if3, 3.0, 10.0)
        differences.append(drain2 - drain4)
        print(f"VT0 = {vt0} V: nd2 = {drain2 * 1e3:.1f} mV, nd4 = {drain4 * 1e3:.1f} mV")
    assert differences[0] == pytest.approx(differences[1], abs=1e-12)
    assert differences[0] == pytest.approx(design.follower_difference(1.22, phi_t, if3, 3.0, 10.0), abs=1e-12)
    assert abs(differences[0]) > 0.01


def test_follower_level_equalises_the_drains():
    phi_t = thermal_voltage(27.0)
    level = design.balanced_follower_level(1.22, phi_t, 0.3)
    drain2, drain4 = design.follower_drains(VT0, 1.22, phi_t, 3.0, 0.3, 3.0, level)
    print(f"F2 level {level:.3f}, nd2 - nd4 = {(drain2 - drain4) * 1e6:.3f} uV")
    assert level == pytest.approx(17.2, abs=0.05)
    assert drain2 - drain4 == pytest.approx(0.0, abs=1e-12)
    assert design.follower_difference(1.22, phi_t, 0.3, 3.0, level) == pytest.approx(0.0, abs=1e-12)


def test_follower_offset_moves_the_level():
    phi_t = thermal_voltage(27.0)
    plain = design.balanced_follower_level(1.22, phi_t, 0.3)
    offset = design.balanced_follower_level(1.22, phi_t, 0.3, follower_offset=0.02)
    drain2, drain4 = design.follower_drains(VT0, 1.22, phi_t, 3.0, 0.3, 3.0, offset, follower_shifts=(0.02, 0.0))
    assert offset > plain
    assert drain2 - drain4 == pytest.approx(0.0, abs=1e-12)


# Balanced mismatch
UNIT_AREA = 3.9**2
PMOS_UNIT_AREA = 2.2**2


def known_factors(**changes):
    factors = dict.fromkeys(design.BALANCED_DEVICES + design.RATIOS + ("amp",), 0.0)
    return factors | changes


def test_balanced_mismatch_known_answer():
    areas = dict.fromkeys(design.BALANCED_DEVICES, UNIT_AREA)
    units = dict.fromkeys(design.RATIOS, 1)
    spread = design.balanced_mismatch(known_factors(m1=-3.0, m2=4.0, k2=1.2), areas, PMOS_UNIT_AREA, 10.0, units)
    print(spread["contributions"])
    assert spread["sigma_vt"]["m1"] == pytest.approx(1.0, rel=1e-12)
    assert spread["current_sigma"]["p2"] == pytest.approx(0.01, rel=1e-12)
    assert spread["contributions"]["p2"] == pytest.approx(12.0, rel=1e-12)
    assert spread["sigma_mv"] == pytest.approx(13.0, rel=1e-12)
    assert spread["largest"] == "p2"


def test_balanced_mismatch_of_worked_case():
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO)
    factors = design.balanced_numeric_factors(plan.sizes, **BALANCED_SETUP)
    areas = {device: plan.sizes[device] * 400.0 for device in design.CELL_DEVICES}
    areas |= dict.fromkeys(("mc1", "mc2"), plan.sizes["mc"] * 400.0)
    gmid_p = design.pmos_gmid(7.86, 1.2, thermal_voltage(27.0))
    spread = design.balanced_mismatch(factors, areas, 180.0, gmid_p, dict.fromkeys(design.RATIOS, 2))
    print({name: round(value, 3) for name, value in spread["contributions"].items()}, spread["sigma_mv"])
    assert spread["contributions"]["m1"] == pytest.approx(2.766 * 3.9 / math.sqrt(areas["m1"]), rel=1e-3)
    assert spread["sigma_vt"]["pc1"] == pytest.approx(2.2 / math.sqrt(360.0), rel=1e-12)
    assert spread["sigma_mv"] == pytest.approx(1.495, abs=0.003)
    assert spread["largest"] == "m1"


def test_balanced_mismatch_scales():
    areas = dict.fromkeys(design.BALANCED_DEVICES, UNIT_AREA)
    factors = known_factors(m2=4.0, mc2=5.0, kc2=0.3, amp=-2.0)
    one = design.balanced_mismatch(factors, areas, PMOS_UNIT_AREA, 10.0, dict.fromkeys(design.RATIOS, 1), UNIT_AREA)
    four = design.balanced_mismatch(factors, dict.fromkeys(design.BALANCED_DEVICES, 4 * UNIT_AREA),
                                    PMOS_UNIT_AREA, 10.0, dict.fromkeys(design.RATIOS, 4), 4 * UNIT_AREA)
    assert one["contributions"]["amp"] == pytest.approx(2.0 * math.sqrt(2.0), rel=1e-12)
    assert one["contributions"]["pc2"] == pytest.approx(3.0, rel=1e-12)
    assert four["sigma_mv"] == pytest.approx(one["sigma_mv"] / 2.0, rel=1e-12)


@pytest.mark.parametrize("small, large", [("m3", "mc1"), ("mc1", "m3")])
def test_balanced_largest_in_both_orders(small, large):
    areas = dict.fromkeys(design.BALANCED_DEVICES, 1e6)
    areas[large] = 10.0
    areas[small] = 20.0
    factors = known_factors(m3=4.0, mc1=-4.0)
    spread = design.balanced_mismatch(factors, areas, 1e6, 10.0, dict.fromkeys(design.RATIOS, 1))
    assert spread["largest"] == large


@pytest.mark.parametrize("small, large", [("p2", "pc1"), ("pc1", "p2")])
def test_balanced_largest_branch_in_both_orders(small, large):
    ratio = {"p2": "k2", "pc1": "kc1"}
    factors = known_factors(**{ratio[large]: 0.3, ratio[small]: -0.2})
    areas = dict.fromkeys(design.BALANCED_DEVICES, 1e6)
    spread = design.balanced_mismatch(factors, areas, PMOS_UNIT_AREA, 10.0, dict.fromkeys(design.RATIOS, 1))
    assert spread["largest"] == large


# Balanced inputs
@pytest.mark.parametrize(
    "levels, message",
    [
        ({"if1": 3.0, "if2": -0.45, "if3": 0.3}, "if2 = -0.45 must be a positive"),
        ({"if1": 3.0, "if2": 0.45, "if3": 0.0}, "if3 = 0.0 must be a positive"),
        ({"if1": 0.4, "if2": 0.45, "if3": 0.3}, "below if1"),
        ({"if1": 3.0, "if2": 0.45, "if3": float("nan")}, "must be a positive"),
    ],
)
def test_balanced_design_rejects_levels(levels, message):
    with pytest.raises(design.DesignError, match=message):
        design.design_balanced(**levels, ix_ratio=UNIT_RATIO)


def test_balanced_solve_rejects_sizes():
    sizes = built_sizes() | {"m3": 0.0}
    with pytest.raises(design.DesignError, match="size m3 = 0.0"):
        design.solve_balanced(sizes, **BALANCED_SETUP)
    with pytest.raises(design.DesignError, match="no size given for M4"):
        design.solve_balanced({name: 1.0 for name in ("m1", "m2", "m3", "mc")}, **BALANCED_SETUP)
    with pytest.raises(design.DesignError, match="4 finger counts"):
        design.finger_sizes([2, 6, 12], 6, 6.0, 10.0, 2)
    with pytest.raises(design.DesignError, match="M2 needs a positive whole number"):
        design.finger_sizes([2, 0, 12, 58], 6, 6.0, 10.0, 2)


@pytest.mark.parametrize("fraction", [0.0, 1.5, -0.2])
def test_balanced_rejects_clamp_fraction(fraction):
    with pytest.raises(design.DesignError, match="clamp current fraction"):
        design.solve_balanced(built_sizes(), fraction=fraction, **BALANCED_SETUP)


def test_balanced_rejects_mixed_inputs():
    with pytest.raises(design.DesignError, match="not both"):
        design.solve_balanced(built_sizes(), fraction=0.6, diode=0.2, **BALANCED_SETUP)
    with pytest.raises(design.DesignError, match="no device named m5"):
        design.solve_balanced(built_sizes(), shifts={"m5": 1e-3}, **BALANCED_SETUP)
    with pytest.raises(design.DesignError, match="mirror ratio k4"):
        design.solve_balanced(built_sizes(), ratios={"k4": -1.0}, **BALANCED_SETUP)
    with pytest.raises(design.DesignError, match="no output factor for Mc2"):
        design.balanced_mismatch({"m1": 1.0}, {"m1": 10.0, "mc2": 10.0}, 10.0, 10.0, {})


# Unit stacks
def test_stack_known_answer():
    m1 = design.Stack(2, 6.0, 10.0, 2)
    print(f"M1: {m1.schematic()}, {m1.series} in series, W/L = {m1.size:.4f}, {m1.area_um2:g} um2")
    assert m1.schematic() == "w=12u l=10u ng=2"
    assert m1.size == pytest.approx(0.6, rel=1e-12)
    assert m1.area_um2 == pytest.approx(240.0, rel=1e-12)
    assert design.fingers_for(0.6, 6.0, 10.0, 2) == pytest.approx(2.0, rel=1e-12)
    assert design.stack_for(1.8, 6.0, 10.0, 2) == design.Stack(6, 6.0, 10.0, 2)
    assert design.stack_for(0.2, 6.0, 10.0, 2) == design.Stack(1, 6.0, 10.0, 2)


def test_stack_text_known_answer():
    diode = design.stack_text("16,10,4,8")
    assert diode == design.Stack(4, 4.0, 10.0, 8)
    assert diode.size == pytest.approx(0.2, rel=1e-12)
    assert design.stack_option(diode) == "16,10,4,8"


def test_cell_stacks_with_ratio_finger():
    stacks = design.cell_stacks([2, 6, 12, 57], 6, 6.0, 10.0, 2, ratio_width_um=4.5)
    sizes = design.stack_sizes(stacks)
    print({name: stack.schematic() for name, stack in stacks.items()})
    assert stacks["m4"].schematic() == "w=342u l=10u ng=57"
    assert stacks["m4t"].schematic() == "w=4.5u l=10u ng=1"
    assert sizes["m4"] == pytest.approx((342.0 + 4.5) / 20.0, rel=1e-12)
    assert sizes["mc"] == pytest.approx(1.8, rel=1e-12)
    assert "m4t" not in sizes


@pytest.mark.parametrize(
    "fingers, width, length, series, message",
    [
        (1, 12.0, 10.0, 2, "finger W of 12 um is over the 10 um limit"),
        (2, 6.0, 20.0, 1, "unit L of 20 um is over the 10 um limit"),
        (0, 6.0, 10.0, 2, "positive whole number of fingers"),
        (2, 6.0, 10.0, 1.5, "positive whole number of series"),
        (2, float("nan"), 10.0, 2, "finger W = nan must be a positive"),
    ],
)
def test_stack_rejects_units(fingers, width, length, series, message):
    with pytest.raises(design.DesignError, match=message):
        design.Stack(fingers, width, length, series)


def test_cells_over_the_unit_limit_raise():
    with pytest.raises(design.DesignError, match="unit L of 20 um"):
        design.finger_sizes(list(design.BUILT_FINGERS), 6, 6.0, 20.0)
    with pytest.raises(design.DesignError, match="finger W of 10.5 um"):
        design.cell_stacks([2, 6, 12, 57], 6, 6.0, 10.0, 2, ratio_width_um=10.5)


@pytest.mark.parametrize("text, message", [("16,10,4", "is not W,L,NG,SERIES"), ("16,10,x,8", "is not W,L,NG"),
                                           ("16,10,0,8", "at least one finger"), ("48,10,4,8", "finger W of 12 um"),
                                           ("16,12,4,8", "unit L of 12 um")])
def test_stack_text_rejects(text, message):
    with pytest.raises(argparse.ArgumentTypeError, match=message):
        design.stack_text(text)


# Branch paths
def test_tt_floor():
    assert design.TT_FLOOR == pytest.approx(107e-9, rel=1e-12)
    assert design.TT_FLOOR * design.SLOW_COLD_SCALE > 100e-9


def test_path_currents_known_answer():
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO, fraction=0.6)
    core = design.solve_balanced(plan.sizes, fraction=0.6, **BALANCED_SETUP)
    paths = design.path_currents(core, plan.sizes, None, 198.6e-9, 1.22, 27.0, VT0, 0.3, (0.3, 1.5), True)
    print({name: round(value * 1e9, 2) for name, value in paths.items()})
    clamp_gate = design.uicm_level(plan.vx_over_phi + uicm_f(0.45))
    assert list(paths) == ["cell 1", "cell 2", "Mc1", "Dn1", "Mc2", "Dn2", "F1", "F2", "Ma", "Mb"]
    assert paths["cell 1"] == pytest.approx(150e-9, rel=1e-6)
    assert paths["cell 2"] == pytest.approx(150e-9, rel=1e-6)
    assert paths["Mc1"] == pytest.approx(90e-9, rel=1e-6)
    assert paths["Dn2"] == pytest.approx(60e-9, rel=1e-6)
    assert paths["F1"] == pytest.approx(0.3 * 3.0 * 198.6e-9, rel=1e-6)
    assert paths["F2"] == pytest.approx(1.5 * 0.3 * 198.6e-9, rel=1e-6)
    assert paths["Ma"] == pytest.approx(0.3 * clamp_gate * 198.6e-9, rel=1e-6)
    assert design.smallest_path(paths) == "Dn1"


def test_paths_without_diodes():
    plan = design.design_balanced(**BALANCED, ix_ratio=UNIT_RATIO)
    core = design.solve_balanced(plan.sizes, **BALANCED_SETUP)
    paths = design.path_currents(core, plan.sizes, None, 198.6e-9, 1.22, 27.0, VT0, 0.3, (0.3, 1.5), False)
    assert "Dn1" not in paths and "Dn2" not in paths
    assert paths["Mc1"] == pytest.approx(150e-9, rel=1e-6)


@pytest.mark.parametrize("small, large", [("F2", "Dn1"), ("Dn1", "F2")])
def test_smallest_path_in_both_orders(small, large):
    for order in ((small, large), (large, small)):
        paths = {name: (95e-9 if name == small else 180e-9) for name in order}
        assert design.smallest_path(paths) == small


@pytest.mark.parametrize("paths, message", [({}, "no branch paths"), ({"F1": float("nan")}, "F1 = nan"),
                                            ({"Dn1": -1e-9, "F1": 1e-7}, "Dn1 = -1e-09")])
def test_smallest_path_rejects(paths, message):
    with pytest.raises(design.DesignError, match=message):
        design.smallest_path(paths)


# Balanced command line
def run_balanced(*arguments):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120
    )
    print(result.stdout)
    print(result.stderr)
    return result


def test_cli_balanced_design():
    result = run_balanced("--if2", "0.45", "--if3", "0.3")
    assert result.returncode == 0, result.stderr
    assert "uicm_design: solving for the IX" in result.stdout
    assert re.search(r"^if4 = 0\.0294\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^if1 = 3\.0000$", result.stdout, re.MULTILINE)
    assert re.search(r"^slope = 0\.3352$", result.stdout, re.MULTILINE)
    assert re.search(r"^VT M2\s+3\.766\s+3\.766\s", result.stdout, re.MULTILINE)
    assert re.search(r"^VT M1\s+-2\.766\s+-2\.766\s", result.stdout, re.MULTILINE)
    assert re.search(r"^VT Mc2-1\s+4\.476\s+4\.476\s", result.stdout, re.MULTILINE)
    assert re.search(r"^follower_f2_level = 17\.18$", result.stdout, re.MULTILINE)
    assert re.search(r"^sigma_mv = 1\.49\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^largest = M1$", result.stdout, re.MULTILINE)


def test_cli_balanced_built():
    result = run_balanced("--fingers", "2,6,12,58")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^if1 = 3\.29\d\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^M4\s+0\.0487\s", result.stdout, re.MULTILINE)
    assert re.search(r"^sigma_mv = \d+\.\d{3}$", result.stdout, re.MULTILINE)


def test_cli_balanced_built_with_diodes():
    result = run_balanced("--fingers", "2,6,12,58", "--clamp-diode", "16,10,4,8")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^clamp_fraction = 0\.57\d\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^Dn1\s", result.stdout, re.MULTILINE)
    assert re.search(r"^Amp\s", result.stdout, re.MULTILINE)
    assert "left out" not in result.stdout
    assert re.search(r"^Dn1\s+2\.\d{4}\s+0\.0000\s+0\.2000\s+4\.00\s+1280\.0  w=16u l=10u ng=4\s+8$", result.stdout,
                     re.MULTILINE)
    assert re.search(r"^Dn2\s+\d+\.\d\s+\d+\.\d\s+-\d+\.\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^smallest = Dn[12]$", result.stdout, re.MULTILINE)
    assert re.search(r"^floor_margin_na = -\d+\.\d$", result.stdout, re.MULTILINE)
    assert "under the 107 nA at tt" in result.stdout


def test_cli_three_clamp_units():
    result = run_balanced("--fingers", "2,6,12,57", "--ratio-width", "4.5", "--clamp-diode", "16,10,4,8",
                          "--pc-units", "3")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^M4t\s.*w=4\.5u l=10u ng=1\s+2$", result.stdout, re.MULTILINE)
    assert re.search(r"^M4\s.*w=342u l=10u ng=57\s+2$", result.stdout, re.MULTILINE)
    assert re.search(r"^total_na = \d+\.\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^floor_margin_na = \+\d+\.\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^Pc1\s", result.stdout, re.MULTILINE)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--fingers", "2,6,12"], "gives 3 finger counts"),
        (["--fingers", "2,6,x,58"], "not a comma-separated list"),
        (["--fingers", "2,0,12,58"], "not positive"),
        (["--if2", "-0.45"], "must be a positive"),
        (["--if3", "0"], "if3 = 0.0 must be a positive"),
        (["--if2", "4.0"], "VX above ground"),
        (["--fingers", "2,6,12,58", "--clamp-fraction", "0.5", "--clamp-diode", "16,10,4,8"], "not allowed with"),
        (["--fingers", "2,6,12,58", "--clamp-diode", "4"], "is not W,L,NG,SERIES"),
        (["--fingers", "2,6,12,58", "--finger-width", "0"], "finger W = 0.0 must be a positive"),
        (["--fingers", "2,6,12,58", "--if2", "0.45"], "--if2 sets a design"),
        (["--clamp-diode", "16,10,4,8"], "--clamp-diode needs --fingers"),
        (["--fingers", "2,6,12,58", "--pmos-level", "-3"], "PMOS level = -3.0 must be a positive"),
        (["--finger-width", "12"], "finger W of 12 um is over the 10 um limit"),
        (["--fingers", "2,6,12,57", "--unit-length", "20", "--series", "1"], "unit L of 20 um is over"),
        (["--d2", "30,12,5,2"], "unit L of 12 um is over"),
        (["--pmos-unit", "6,10,1"], "is not W,L,NG,SERIES"),
        (["--ratio-width", "4.5"], "--ratio-width needs --fingers"),
        (["--fingers", "2,6,12,57", "--ratio-width", "12"], "finger W of 12 um"),
        (["--pc-units", "0"], "Pc units = 0.0 must be a positive"),
    ],
)
def test_cli_balanced_rejects_inputs(arguments, message):
    result = run_balanced(*arguments)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert message in result.stderr


def test_cli_rejects_temperature():
    result = run_balanced("--temp", "-300")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "absolute zero" in result.stderr


# PMOS monitor
PMOS_LEVELS = {"if1": 3.0, "if2": 0.6, "if3": 0.5}
PMOS_ISQ = 47.7e-9
PMOS_SETUP = {"n": 1.2, "temp": 27.0, "vt0": 0.365}


def pmos_plan(output_size=1.2, k1=1.0):
    return design.design_pmos(**PMOS_LEVELS, output_size=output_size, k1=k1)


def test_pmos_if4_known_answer():
    if4 = design.balanced_if4(**PMOS_LEVELS)
    print(f"if4 = {if4:.6f}, if3/if4 = {0.5 / if4:.2f}")
    assert uicm_f(if4) == pytest.approx(uicm_f(0.5) - uicm_f(3.0) + uicm_f(0.6), abs=1e-12)
    assert if4 == pytest.approx(0.07025, abs=5e-6)
    assert pmos_plan().if4 == if4


def test_pmos_sizes_and_units():
    plan = pmos_plan()
    units = {name: design.pmos_units(size) for name, size in plan.sizes.items()}
    print({name: round(count, 2) for name, count in units.items()})
    assert list(plan.sizes) == list(design.PMOS_DEVICES)
    assert plan.iref_ratio == pytest.approx(3.6, rel=1e-12)
    assert plan.sizes["m1p"] == pytest.approx(2.0 * 3.6 / 2.4, rel=1e-12)
    assert plan.sizes["m2p"] == pytest.approx(6.0, rel=1e-12)
    assert plan.sizes["m3p"] == pytest.approx(7.2 / (0.5 - plan.if4), rel=1e-12)
    assert plan.sizes["m4p"] == pytest.approx(3.6 / plan.if4, rel=1e-12)
    assert plan.sizes["mc1p"] == plan.sizes["mc2p"] == plan.sizes["m2p"]
    for name in ("dp1", "dp2", "m12p", "m13p", "m14p", "pa", "pb"):
        assert plan.sizes[name] == pytest.approx(1.2, rel=1e-12)
    assert plan.levels["dp1"] == plan.levels["dp2"] == 3.0
    assert units["m1p"] == pytest.approx(5.0) and units["m2p"] == pytest.approx(10.0)
    assert units["m3p"] == pytest.approx(27.92, abs=0.01)
    assert units["m4p"] == pytest.approx(85.41, abs=0.01)
    assert design.pmos_stack(plan.sizes["dp1"]).schematic() == "w=12u l=10u ng=2"


def test_pmos_sizes_solve_back_to_their_levels():
    plan = pmos_plan()
    sizes = {name: plan.sizes[f"{name}p"] for name in design.CELL_DEVICES} | {"mc": plan.sizes["mc1p"]}
    core = design.solve_balanced(sizes, design.PMOS_RATIOS, diode=plan.sizes["dp1"], **PMOS_SETUP)
    print(f"if1 = {core.if1:.6f}, if4 = {core.if4:.6f}, Iref/ISQ = {core.ix_ratio:.6f}, Dp1 at {core.diode1:.6f}")
    assert core.ix_ratio == pytest.approx(3.6, rel=1e-6)
    assert core.if1 == pytest.approx(3.0, rel=1e-6)
    assert core.if4 == pytest.approx(plan.if4, rel=1e-6)
    assert core.fraction == pytest.approx(0.5, rel=1e-6)
    assert core.diode1 == pytest.approx(3.0, rel=1e-6)
    assert core.vout == pytest.approx(0.365, abs=1e-8)


def test_pmos_design_paths_known_answer():
    plan = pmos_plan()
    paths = {name: share * plan.iref_ratio * PMOS_ISQ for name, share in plan.paths.items()}
    smallest, slow_cold, margin = design.pmos_floor(paths)
    print(f"Iref {paths['cell 1'] * 1e9:.2f} nA, {slow_cold * 1e9:.2f} nA at ss 0 C, supply "
          f"{sum(paths.values()) * 1e9:.1f} nA")
    assert list(paths) == ["cell 1", "Mc1p", "Dp1", "cell 2", "Mc2p", "Dp2", "K1", "output", "Pa", "Pb", "buffer 1",
                           "buffer 2"]
    assert paths["cell 1"] == pytest.approx(171.72e-9, abs=0.01e-9)
    assert paths["buffer 1"] == paths["buffer 2"] == pytest.approx(1.5 * paths["cell 1"], rel=1e-12)
    assert smallest == "cell 1"
    assert slow_cold == pytest.approx(134.29e-9, abs=0.01e-9)
    assert margin > 0
    assert sum(paths.values()) == pytest.approx(13.0 * 3.6 * PMOS_ISQ, rel=1e-12)


def test_pmos_solved_paths_follow_the_plan():
    plan = pmos_plan()

    # Draw every design size exactly, in fingers of at most 10 um by 10 um
    stacks = {name: design.Stack(math.ceil(size), 10.0 * size / math.ceil(size), 10.0)
              for name, size in plan.sizes.items()}
    core = design.solve_pmos(stacks, **PMOS_SETUP)
    paths = design.pmos_paths(core, stacks, 1.0, PMOS_ISQ)
    iref = core.ix_ratio * PMOS_ISQ
    print({name: round(current / iref, 4) for name, current in paths.items()})
    assert list(paths) == list(plan.paths)
    for name, share in plan.paths.items():
        assert paths[name] / iref == pytest.approx(share, rel=1e-6), name


def test_pmos_built_core_known_answer():
    plan = pmos_plan()
    stacks = design.pmos_built_stacks(plan.sizes)
    assert stacks["m4p"].schematic() == "w=516u l=10u ng=86"
    assert stacks["m3p"].schematic() == "w=168u l=10u ng=28"
    core = design.solve_pmos(stacks, **PMOS_SETUP)
    paths = design.pmos_paths(core, stacks, 1.0, PMOS_ISQ)
    output = 1.2 * thermal_voltage(27.0) * uicm_f(core.ix_ratio / 1.2)
    print(f"86 units of M4p: Iref {core.ix_ratio * 47.7:.2f} nA, output {output * 1e3:+.2f} mV, supply "
          f"{sum(paths.values()) * 1e9:.1f} nA")
    assert core.ix_ratio * 47.7 == pytest.approx(173.77, abs=0.01)
    assert output * 1e3 == pytest.approx(0.55, abs=0.01)
    assert paths["Mc1p"] == pytest.approx(paths["Dp1"], rel=1e-9)
    assert paths["Pb"] == pytest.approx(paths["cell 2"], rel=1e-9)
    assert paths["buffer 2"] == pytest.approx(260.65e-9, abs=0.01e-9)
    assert sum(paths.values()) == pytest.approx(2259.0e-9, abs=0.1e-9)
    assert design.pmos_floor(paths)[0] == "cell 1"


def test_pmos_one_unit_of_m4p_moves_the_output():
    plan = pmos_plan()
    outputs = []
    for units in ((5, 10, 28, 85), (5, 10, 28, 86)):
        core = design.solve_pmos(design.pmos_built_stacks(plan.sizes, units), **PMOS_SETUP)
        outputs.append(1.2 * thermal_voltage(27.0) * uicm_f(core.ix_ratio / 1.2) * 1e3)
    print(f"output against |VT0p|: {outputs[0]:+.2f} mV at 85 units, {outputs[1]:+.2f} mV at 86")
    assert outputs[0] == pytest.approx(-1.17, abs=0.01)
    assert outputs[1] - outputs[0] == pytest.approx(1.72, abs=0.01)


def test_pmos_built_stacks_and_paths_reject():
    plan = pmos_plan()
    with pytest.raises(design.DesignError, match="expected 4 unit counts"):
        design.pmos_built_stacks(plan.sizes, (5, 10, 28))
    with pytest.raises(design.DesignError, match="positive whole number of fingers"):
        design.pmos_built_stacks(plan.sizes, (5, 10, 0, 86))
    stacks = design.pmos_built_stacks(plan.sizes)
    plain = design.solve_balanced({name: stacks[f"{name}p"].size for name in design.CELL_DEVICES}
                                  | {"mc": stacks["mc1p"].size}, **PMOS_SETUP)
    with pytest.raises(design.DesignError, match="without its clamp diodes"):
        design.pmos_paths(plain, stacks, 1.0, PMOS_ISQ)
    core = design.solve_pmos(stacks, **PMOS_SETUP)
    with pytest.raises(design.DesignError, match="ISQ = nan"):
        design.pmos_paths(core, stacks, 1.0, float("nan"))


@pytest.mark.parametrize("k1, expected", [(0.5, "K1"), (2.0, "cell 1")])
def test_pmos_smallest_path_in_both_orders(k1, expected):
    plan = pmos_plan(k1=k1)
    paths = {name: share * plan.iref_ratio * PMOS_ISQ for name, share in plan.paths.items()}
    smallest, slow_cold, _ = design.pmos_floor(paths)
    print(f"K1 = {k1}: smallest {smallest}, {slow_cold * 1e9:.1f} nA at ss 0 C")
    assert smallest == expected
    assert slow_cold == pytest.approx(3.6 * PMOS_ISQ * min(k1, 1.0) / k1 * 0.782, rel=1e-12)


@pytest.mark.parametrize("order, first", [(("Mc1p", "Dp1", "K1"), "Mc1p"), (("K1", "Dp1", "Mc1p"), "Dp1")])
def test_pmos_floor_takes_near_ties_in_order(order, first):
    near = {"Mc1p": 170e-9, "Dp1": 170e-9 * (1 - 1e-12), "K1": 180e-9}
    assert design.pmos_floor({name: near[name] for name in order})[0] == first
    apart = {"Mc1p": 170e-9, "Dp1": 169e-9, "K1": 180e-9}
    assert design.pmos_floor({name: apart[name] for name in order})[0] == "Dp1"
    with pytest.raises(design.DesignError, match="Dp1 = nan"):
        design.pmos_floor({name: (float("nan") if name == "Dp1" else near[name]) for name in order})


def test_pmos_floor_below_100_na():
    paths = {name: share * 3.6 * 30e-9 for name, share in pmos_plan().paths.items()}
    _, slow_cold, margin = design.pmos_floor(paths)
    assert slow_cold == pytest.approx(84.46e-9, abs=0.01e-9)
    assert margin < 0


@pytest.mark.parametrize(
    "levels, message",
    [({"if1": 3.0, "if2": 3.0, "if3": 0.5}, "VX below vdd"), ({"if1": 3.0, "if2": -0.6, "if3": 0.5}, "if2 = -0.6"),
     ({"if1": 3.0, "if2": 0.6, "if3": 0.0}, "if3 = 0.0")],
)
def test_pmos_design_rejects_levels(levels, message):
    with pytest.raises(design.DesignError, match=message):
        design.design_pmos(**levels, output_size=1.2, k1=1.0)


def test_cli_pmos_design():
    result = run_balanced("pmos")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert "uicm_design: listing the paths from vdd to vss of the built core" in result.stdout
    assert re.search(r"^if4 = 0\.0702\d$", result.stdout, re.MULTILINE)
    assert re.search(r"^iref_na = 171\.72$", result.stdout, re.MULTILINE)
    assert re.search(r"^iref_ss_0c_na = 134\.29$", result.stdout, re.MULTILINE)
    assert re.search(r"^supply_over_iref = 13\.00$", result.stdout, re.MULTILINE)
    assert re.search(r"^M1p\s+3\.0000\s+0\.6000\s+3\.0000\s+5\.00\s+5  w=30u l=10u ng=5$", result.stdout, re.MULTILINE)
    assert re.search(r"^M4p\s+0\.0702\s+0\.0000\s+51\.2488\s+85\.41\s+86  w=516u l=10u ng=86$", result.stdout,
                     re.MULTILINE)
    assert "M4p is built with 86 units, where its size rounds to 85" in result.stdout
    assert re.search(r"^Mc2p\s.*w=60u l=10u ng=10$", result.stdout, re.MULTILINE)
    assert re.search(r"^Dp1\s+3\.0000\s+0\.0000\s+1\.2000\s+2\.00\s+2  w=12u l=10u ng=2$", result.stdout, re.MULTILINE)
    assert re.search(r"^Dp2\s.*w=12u l=10u ng=2$", result.stdout, re.MULTILINE)
    assert re.search(r"^M14p\s.*w=12u l=10u ng=2$", result.stdout, re.MULTILINE)
    assert re.search(r"^Pb\s.*w=12u l=10u ng=2$", result.stdout, re.MULTILINE)
    assert re.search(r"^built_iref_na = 173\.77$", result.stdout, re.MULTILINE)
    assert re.search(r"^built_clamp_fraction = 0\.5000$", result.stdout, re.MULTILINE)
    assert re.search(r"^built_output_minus_vt0_mv = \+0\.55$", result.stdout, re.MULTILINE)
    rows = re.findall(r"^(cell [12]|Mc[12]p|Dp[12]|K1|output|Pa|Pb)\s+173\.8\s+135\.9\s+\+35\.9$", result.stdout,
                      re.MULTILINE)
    assert len(rows) == 10
    assert len(re.findall(r"^buffer [12]\s+260\.7\s+203\.8\s+\+103\.8$", result.stdout, re.MULTILINE)) == 2
    assert re.search(r"^supply_na = 2259\.0$", result.stdout, re.MULTILINE)
    assert re.search(r"^power_uw = 2\.711$", result.stdout, re.MULTILINE)
    assert re.search(r"^smallest = cell 1$", result.stdout, re.MULTILINE)
    assert re.search(r"^floor_margin_na = \+35\.9$", result.stdout, re.MULTILINE)


def test_cli_pmos_solves_given_units():
    result = run_balanced("pmos", "--units", "5,10,28,85")
    assert result.returncode == 0, result.stderr
    assert "is built with" not in result.stdout
    assert re.search(r"^M4p\s.*\s85  w=510u l=10u ng=85$", result.stdout, re.MULTILINE)
    assert re.search(r"^built_iref_na = 167\.44$", result.stdout, re.MULTILINE)
    assert re.search(r"^built_output_minus_vt0_mv = -1\.17$", result.stdout, re.MULTILINE)


def test_cli_pmos_reports_the_floor():
    print("an ISQ of 30 nA puts every core path under 100 nA at ss 0 C")
    result = run_balanced("pmos", "--isq", "30e-9")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert re.search(r"^floor_margin_na = -14\.5$", result.stdout, re.MULTILINE)
    assert "cell 1 carries 85.5 nA at ss 0 C, under the 100 nA floor" in result.stderr


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--if2", "abc"], "argument --if2: invalid float value: 'abc'"),
        (["--if2", "4"], "VX below vdd"),
        (["--k1", "0"], "K1 = 0.0 must be a positive"),
        (["--output-size", "-1.2"], "M14p W/L = -1.2 must be a positive"),
        (["--isq", "nan"], "ISQ = nan must be a positive"),
        (["--units", "5,10,28"], "gives 3 unit counts"),
        (["--units", "5,10,x,86"], "not a comma-separated list of whole unit counts"),
        (["--units", "5,0,28,86"], "not positive"),
        (["--fingers", "2,6,12,58"], "unrecognized arguments: --fingers"),
    ],
)
def test_cli_pmos_rejects_inputs(arguments, message):
    result = run_balanced("pmos", *arguments)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert message in result.stderr
