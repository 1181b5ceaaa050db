# Loop step ringing tests

import numpy as np
import pytest

import figures
import loop_step

TIME = np.linspace(0, 100e-6, 20001)


def step_response(tau=2e-6, ring=0.0, period=2e-6, sign=1.0):
    t = np.clip(TIME - 5e-6, 0, None)
    envelope = np.exp(-t / tau)
    shape = 1 - envelope * np.cos(2 * np.pi * t / period) if ring else 1 - envelope
    return 0.2 + sign * 1e-3 * np.where(TIME > 5e-6, shape, 0.0)


def test_monotonic_step_has_no_swing():
    swings, peak = loop_step.ringing(TIME, step_response(), 5e-6)
    assert swings == 0
    assert peak == pytest.approx(1e-3, rel=1e-2)


def test_ringing_step_is_counted_in_both_directions():
    up, _ = loop_step.ringing(TIME, step_response(tau=10e-6, ring=1), 5e-6)
    down, _ = loop_step.ringing(TIME, step_response(tau=10e-6, ring=1, sign=-1.0), 5e-6)
    assert up == down
    assert up >= 6


def test_more_damping_gives_fewer_swings():
    light, _ = loop_step.ringing(TIME, step_response(tau=10e-6, ring=1), 5e-6)
    heavy, _ = loop_step.ringing(TIME, step_response(tau=2e-6, ring=1), 5e-6)
    assert heavy < light


def test_flat_signal_and_late_step_fail():
    with pytest.raises(figures.FigureError, match="does not move"):
        loop_step.ringing(TIME, np.full_like(TIME, 0.2), 5e-6)
    with pytest.raises(figures.FigureError, match="points after the step"):
        loop_step.ringing(TIME, step_response(), 99.999e-6)


def test_missing_run_folder_fails(tmp_path):
    assert loop_step.main(["--dir", str(tmp_path)]) == 1
