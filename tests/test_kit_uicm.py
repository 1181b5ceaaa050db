# Kit UICM measurement tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import gmid
from uicm_level import level
import kit_uicm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "kit_uicm.py"

VT0 = 0.2012
SLOPE = 1.27
ISQ = 200e-9
WIDTH = 12e-6
LENGTH = 20e-6
TEMP = 27.0


class Device:
    """UICM device whose pinch-off voltage and thermal voltage can depart from the ideal."""

    def __init__(self, scale=1.0, slope_change=0.0, temp_c=TEMP):
        self.phi_t = gmid.thermal_voltage(temp_c)
        self.phi_device = self.phi_t * scale
        self.slope_change = slope_change

    # 1/n steps by slope_change around 50 mV below VT0, so n is flat on the plateau
    def pinch(self, gate):
        width, centre = 0.04, VT0 - 0.05
        shape = np.log(np.cosh((gate - centre) / width)) - math.log(math.cosh((VT0 - centre) / width))
        return ((gate - VT0) + 0.5 * self.slope_change * ((gate - VT0) + width * shape)) / SLOPE

    def local_slope(self, gate):
        return SLOPE / (1.0 + 0.5 * self.slope_change * (1.0 + math.tanh((gate - VT0 + 0.05) / 0.04)))

    def current(self, gate, source, vds):
        pinch = self.pinch(np.asarray(gate, dtype=float))
        forward = np.array([level(value) for value in np.atleast_1d((pinch - source) / self.phi_device)])
        reverse = np.array([level(value) for value in np.atleast_1d((pinch - source - vds) / self.phi_device)])
        return ISQ * WIDTH / LENGTH * (forward - reverse)

    def reference(self):
        gate = np.round(-0.2 + 1e-3 * np.arange(1201), 6)
        current = self.current(gate, 0.0, self.phi_t / 2.0) + 1e-16
        return gmid.extract(gate, current, TEMP, width=WIDTH, length=LENGTH)

    def write_steps(self, folder, name, center, vds, sources=kit_uicm.SOURCE_STEPS):
        gate = center + kit_uicm.GATE_STEP * np.arange(-24, 25)
        for index, source in enumerate(sources):
            with open(Path(folder) / f"{name}_{index}.txt", "w") as handle:
                for voltage, value in zip(gate, self.current(gate, source, vds)):
                    handle.write(f" {voltage:.15e}  {value:.15e} \n")


def centers(reference):
    cell2 = reference.vt0 + reference.slope_factor * reference.phi_t * gmid.uicm_f(kit_uicm.CELL2_LEVEL)
    return {"plateau": reference.peak_vg, "cell1": reference.vt0, "cell2": float(cell2)}


def measured(device, folder, vds):
    reference = device.reference()
    gates = centers(reference)
    for name, center in gates.items():
        device.write_steps(folder, f"{name}_case", center, vds)
    results = kit_uicm.measure(folder, "case", reference, gates, vds, WIDTH, LENGTH)
    return kit_uicm.Corner("tt", TEMP, reference, *results)


# Known device
@pytest.mark.parametrize("scale", [1.0, 1.06])
@pytest.mark.parametrize("vds", [None, 0.3])
def test_recovers_uicm_device(tmp_path, scale, vds):
    device = Device(scale=scale)
    vds = device.phi_t / 2.0 if vds is None else vds
    corner = measured(device, tmp_path, vds)
    reference = corner.reference
    truth_mv = (VT0 - reference.vt0) * 1e3
    print(f"scale {scale}, VDS {vds * 1e3:.1f} mV: n from gm/ID {reference.slope_factor:.4f}, "
          f"n {corner.plateau.slope_factor:.4f} {corner.cell1.slope_factor:.4f} {corner.cell2.slope_factor:.4f}, "
          f"ISQ {corner.cell1.isq * 1e9:.2f} {corner.cell2.isq * 1e9:.2f} nA, if {corner.cell1.forward:.4f} "
          f"{corner.cell2.forward:.4f}, reference {corner.reference_mv:+.3f} mV against {truth_mv:+.3f} mV")

    assert reference.slope_factor == pytest.approx(SLOPE * scale, rel=2e-3)
    for slopes in (corner.plateau, corner.cell1, corner.cell2):
        assert slopes.slope_factor == pytest.approx(SLOPE, rel=5e-4)
    assert corner.source_scale == pytest.approx(scale, rel=1e-3)
    for point in (corner.cell1, corner.cell2):
        assert point.isq == pytest.approx(ISQ, rel=3e-3)
        expected = level(float(device.pinch(point.gate)) / device.phi_device)
        assert point.forward == pytest.approx(expected, rel=3e-3)
    assert corner.cell2.forward == pytest.approx(kit_uicm.CELL2_LEVEL, rel=0.1)

    assert corner.n_shift_pct == pytest.approx(0.0, abs=0.02)
    assert corner.core_mv == pytest.approx(0.0, abs=0.01)
    assert corner.reference_mv == pytest.approx(truth_mv, abs=0.03)
    if scale != 1.0:
        assert corner.reference_mv > 0.2
    else:
        assert abs(corner.reference_mv) < 0.05


@pytest.mark.parametrize("change", [0.02, -0.02])
def test_slope_factor_changing_towards_threshold(tmp_path, change):
    device = Device(slope_change=change)
    corner = measured(device, tmp_path, device.phi_t / 2.0)
    truth_mv = (VT0 - corner.reference.vt0) * 1e3
    print(f"1/n up {change * 100:+.0f} %: n shift {corner.n_shift_pct:+.3f} %, from n {corner.n_part_mv:+.3f} mV, "
          f"reference {corner.reference_mv:+.3f} mV against {truth_mv:+.3f} mV")

    assert corner.plateau.slope_factor == pytest.approx(device.local_slope(corner.plateau.gate), rel=5e-4)
    assert corner.cell1.slope_factor == pytest.approx(device.local_slope(corner.cell1.gate), rel=5e-4)
    assert corner.cell1.isq == pytest.approx(ISQ, rel=3e-3)
    assert math.copysign(1.0, corner.n_shift_pct) == -math.copysign(1.0, change)
    assert math.copysign(1.0, truth_mv) == math.copysign(1.0, corner.n_shift_pct)
    assert abs(truth_mv) > 1.0
    assert corner.reference_mv == pytest.approx(truth_mv, rel=0.05)
    assert corner.n_part_mv == pytest.approx(truth_mv, rel=0.1)


# Conversion to millivolts
def test_reference_shift_per_percent():
    for temp, expected in ((0.0, 1.16), (27.0, 1.27), (85.0, 1.52)):
        found = kit_uicm.mv_per_percent(1.22, gmid.thermal_voltage(temp))
        print(f"{temp:g} C: {found:.4f} mV per % of n")
        assert found == pytest.approx(expected, abs=0.006)


def equilibrium_output(isq_ratio, slope_factor, phi_t):
    # Solve the two cells' PTAT voltages for the unit current, with cell 2's levels divided by the ISQ ratio
    first, second, third, fourth = kit_uicm.CORE_LEVELS

    def mismatch(log_unit):
        unit = math.exp(log_unit)
        cell1 = gmid.uicm_f(first * unit) - gmid.uicm_f(second * unit)
        cell2 = gmid.uicm_f(third * unit / isq_ratio) - gmid.uicm_f(fourth * unit / isq_ratio)
        return cell1 - cell2

    unit = math.exp(brentq(mismatch, -2.0, 2.0, xtol=1e-14))
    return slope_factor * phi_t * gmid.uicm_f(first * unit)


@pytest.mark.parametrize("isq_ratio", [1.03, 0.97])
def test_core_term_against_equilibrium(isq_ratio):
    phi_t = gmid.thermal_voltage(85.0)
    expected = (equilibrium_output(isq_ratio, 1.23, phi_t) - equilibrium_output(1.0, 1.23, phi_t)) * 1e3
    found = kit_uicm.core_error_mv(1.23, phi_t, isq_ratio)
    print(f"ISQ ratio {isq_ratio}: {found:+.4f} mV against {expected:+.4f} mV from the equilibrium")
    assert math.copysign(1.0, found) == -math.copysign(1.0, isq_ratio - 1.0)
    assert found == pytest.approx(expected, rel=0.03)


# Input faults
@pytest.fixture
def good_steps(tmp_path):
    device = Device()
    device.write_steps(tmp_path, "cell1_case", VT0, 0.3)
    return tmp_path, device


def test_missing_sweep(good_steps):
    folder, _ = good_steps
    (folder / "cell1_case_3.txt").unlink()
    with pytest.raises(gmid.SweepError, match=r"cell1_case_3\.txt: no such file"):
        kit_uicm.read_steps(folder, "cell1_case")


def test_garbled_sweep(good_steps):
    folder, _ = good_steps
    shutil.copy(CASES / "kit_uicm_garbled.txt", folder / "cell1_case_2.txt")
    with pytest.raises(gmid.SweepError, match=r"line 18 is not numeric"):
        kit_uicm.read_steps(folder, "cell1_case")


def test_swapped_source_steps(good_steps):
    folder, device = good_steps
    steps = kit_uicm.read_steps(folder, "cell1_case")
    swapped = dict(zip(sorted(steps, reverse=True), (steps[source] for source in sorted(steps))))
    assert kit_uicm.source_slopes(VT0, steps, device.phi_t).slope_factor == pytest.approx(SLOPE, rel=5e-4)
    with pytest.raises(gmid.SweepError, match=r"rises with the source voltage"):
        kit_uicm.source_slopes(VT0, swapped, device.phi_t)


def test_steps_without_zero_or_one_sided(good_steps):
    folder, device = good_steps
    steps = kit_uicm.read_steps(folder, "cell1_case")
    without_zero = {source: sweep for source, sweep in steps.items() if source != 0.0}
    with pytest.raises(gmid.SweepError, match=r"no sweep with the source at 0 V"):
        kit_uicm.source_slopes(VT0, without_zero, device.phi_t)
    one_sided = {source: sweep for source, sweep in steps.items() if source >= 0.0}
    with pytest.raises(gmid.SweepError, match=r"both sides of 0 V"):
        kit_uicm.source_slopes(VT0, one_sided, device.phi_t)


def test_gate_span_too_short(good_steps):
    folder, device = good_steps
    steps = {source: (gate[20:29], current[20:29])
             for source, (gate, current) in kit_uicm.read_steps(folder, "cell1_case").items()}
    with pytest.raises(gmid.SweepError, match=r"gate span is too short"):
        kit_uicm.source_slopes(VT0, steps, device.phi_t)


def test_current_of_wrong_sign(good_steps):
    folder, device = good_steps
    steps = kit_uicm.read_steps(folder, "cell1_case")
    gate, current = steps[1e-3]
    steps[1e-3] = (gate, -current)
    with pytest.raises(gmid.SweepError, match=r"VS = 1 mV holds a drain current that is not positive"):
        kit_uicm.source_slopes(VT0, steps, device.phi_t)


def test_plateau_outside_weak_inversion(good_steps):
    folder, device = good_steps
    slopes = kit_uicm.source_slopes(VT0, kit_uicm.read_steps(folder, "cell1_case"), device.phi_t)
    with pytest.raises(gmid.SweepError, match=r"not a weak-inversion value"):
        kit_uicm.cell_point(slopes, slopes, 0.3, device.phi_t, WIDTH, LENGTH)


def test_run_without_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = {"PATH": str(empty), "PDK_ROOT": "/opt/pdk"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--corner", "tt:27", "--out", str(tmp_path / "scratch")],
                            capture_output=True, text=True, env=environment, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert re.search(r"kit_uicm: error: (ngspice is not on PATH|cannot copy the kit's \.spiceinit)", result.stderr)


def test_bad_corner_is_refused():
    result = subprocess.run([sys.executable, str(SCRIPT), "--corner", "fs:27"], capture_output=True, text=True,
                            timeout=60)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "is not PROCESS:TEMP" in result.stderr


def test_device_chain_is_a_stack():
    print("checking the series units of the measured device")
    lines = kit_uicm.device_chain("drain", "0", 12e-6, 10e-6, 2, 2).splitlines()
    assert lines == ["xdut0 drain gate unit1 0 sg13_lv_nmos w=1.2e-05 l=1e-05 ng=2 m=1",
                     "xdut1 unit1 gate 0 0 sg13_lv_nmos w=1.2e-05 l=1e-05 ng=2 m=1"]


def test_device_chain_of_one_unit():
    assert kit_uicm.device_chain("drain", "source", 6e-6, 10e-6, 1, 1).count("sg13_lv_nmos") == 1
