# gm/ID extraction tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gmid
from uicm_level import level

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gmid.py"

VT0 = 0.3123
SLOPE = 1.27
ISQ = 200e-9
WIDTH = 2e-6
LENGTH = 1e-6


def uicm_curve(temp_c, vt0=VT0, vds=None, start=-0.2, stop=1.2, floor=1e-16, slope=SLOPE,
               scale=ISQ * WIDTH / LENGTH):
    phi_t = gmid.thermal_voltage(temp_c)
    vds = phi_t / 2.0 if vds is None else vds
    gate = np.round(start + 1e-3 * np.arange(round((stop - start) / 1e-3) + 1), 6)

    # Add a leakage floor so gm/ID peaks inside the sweep as on a real device
    current = np.empty_like(gate)
    for index, voltage in enumerate(gate):
        pinch = (voltage - vt0) / (slope * phi_t)
        current[index] = scale * (level(pinch) - level(pinch - vds / phi_t)) + floor
    return gate, current


def write_sweep(path, gate, current):
    with open(path, "w") as handle:
        for voltage, value in zip(gate, current):
            handle.write(f" {voltage:.8e}\t{value:.8e}\n")
    return path


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def assert_clean_failure(result, pattern):
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert re.search(pattern, result.stderr), result.stderr


@pytest.fixture(scope="module")
def curves():
    return {temp: uicm_curve(temp) for temp in (27.0, 85.0)}


# Ratio from the drain voltage
def test_default_ratio():
    phi_t = gmid.thermal_voltage(27.0)
    reverse = gmid.reverse_level(phi_t / 2.0, phi_t)
    ratio = gmid.crossing_ratio(phi_t / 2.0, phi_t)
    print(f"ir = {reverse:.4f}, ratio = {ratio:.4f}")
    assert reverse == pytest.approx(2.1196, abs=1e-4)
    assert gmid.uicm_f(reverse) == pytest.approx(-0.5, abs=1e-12)
    assert ratio == pytest.approx(0.531, abs=1e-3)
    assert gmid.crossing_ratio(phi_t, phi_t) > ratio + 0.02


def test_ratio_independent_of_temperature():
    for temp in (0.0, 27.0, 85.0):
        phi_t = gmid.thermal_voltage(temp)
        assert gmid.crossing_ratio(phi_t / 2.0, phi_t) == pytest.approx(0.5310, abs=1e-4)


def test_level_inverts_f():
    for value in (-60.0, -9.5, -0.5, 0.0, 3.0, 40.0, 800.0):
        assert gmid.uicm_f(gmid.uicm_level(value)) == pytest.approx(value, abs=1e-9 * max(1.0, abs(value)))
    assert gmid.uicm_level(0.0) == pytest.approx(3.0, rel=1e-12)
    assert gmid.uicm_level(-9.5) == pytest.approx(level(-9.5), rel=1e-10)


def test_thermal_voltage():
    assert gmid.thermal_voltage(27.0) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-15)
    with pytest.raises(gmid.SweepError, match="absolute zero"):
        gmid.thermal_voltage(-273.15)


# Recovery of a known curve
@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_recovers_synthetic_curve(curves, temp):
    gate, current = curves[temp]
    result = gmid.extract(gate, current, temp, width=WIDTH, length=LENGTH)
    error_mv = (result.vt0 - VT0) * 1e3
    print(f"{temp} C: VT0 error {error_mv:+.4f} mV, n = {result.slope_factor:.4f}, ISQ = {result.isq * 1e9:.2f} nA")
    assert abs(error_mv) < 0.1
    assert result.slope_factor == pytest.approx(SLOPE, rel=1e-3)
    assert result.isq == pytest.approx(ISQ, rel=5e-3)
    assert result.gmid_max == pytest.approx(1.0 / (SLOPE * gmid.thermal_voltage(temp)), rel=1e-3)


@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_sweep_direction_and_sign(curves, temp):
    gate, current = curves[temp]
    rising = gmid.extract(gate, current, temp).vt0
    falling = gmid.extract(gate[::-1], current[::-1], temp).vt0
    negative = gmid.extract(gate[::-1], -current[::-1], temp).vt0
    print(f"{temp} C: rising {rising * 1e3:.5f} mV, falling {falling * 1e3:.5f} mV")
    assert abs(rising - falling) < 1e-6
    assert abs(rising - negative) < 1e-6


# Drain voltage and the 0.531 factor
def test_wrong_drain_voltage_is_detected(curves):
    phi_t = gmid.thermal_voltage(27.0)
    gate, current = curves[27.0]
    right = gmid.extract(gate, current, 27.0)
    doubled = gmid.extract(gate, current, 27.0, vds=phi_t)
    halved = gmid.extract(gate, current, 27.0, vds=phi_t / 4.0)
    print(f"VT0 moves {(doubled.vt0 - right.vt0) * 1e3:+.2f} mV at 2 VDS")
    print(f"VT0 moves {(halved.vt0 - right.vt0) * 1e3:+.2f} mV at VDS/2")
    assert abs(right.vt0 - VT0) < 1e-4
    assert abs(doubled.vt0 - VT0) > 1e-3
    assert abs(halved.vt0 - VT0) > 1e-3


def test_curve_at_full_thermal_voltage():
    phi_t = gmid.thermal_voltage(27.0)
    gate, current = uicm_curve(27.0, vds=phi_t)
    matched = gmid.extract(gate, current, 27.0, vds=phi_t)
    default = gmid.extract(gate, current, 27.0)
    print(f"VDS = phi_t: error {(matched.vt0 - VT0) * 1e3:+.4f} mV, {(default.vt0 - VT0) * 1e3:+.2f} mV at the default")
    assert abs(matched.vt0 - VT0) < 1e-4
    assert abs(default.vt0 - VT0) > 1e-3


# Peak selection
def bump_curve(first, second):
    gate = np.linspace(0.0, 1.0, 1001)
    profile = 20.0 + first * np.exp(-((gate - 0.2) / 0.05) ** 2) + second * np.exp(-((gate - 0.4) / 0.05) ** 2)
    profile -= 30.0 * np.clip(gate - 0.5, 0.0, None) / 0.5
    log_current = np.concatenate([[0.0], np.cumsum(0.5 * (profile[1:] + profile[:-1]) * np.diff(gate))])
    return gate, 1e-12 * np.exp(log_current)


@pytest.mark.parametrize("first, second", [(12.0, 8.0), (8.0, 12.0)])
def test_peak_is_the_larger_bump(first, second):
    gate, current = bump_curve(first, second)
    result = gmid.extract(gate, current, 27.0)
    expected = 0.2 if first > second else 0.4
    print(f"bumps {first}, {second}: peak at {result.peak_vg:.3f} V, gm/ID max {result.gmid_max:.2f}")
    assert result.peak_vg == pytest.approx(expected, abs=2e-3)
    assert result.gmid_max == pytest.approx(32.0, rel=2e-3)
    assert result.vt0 > 0.5


# Error cases
def test_missing_file(tmp_path):
    assert_clean_failure(run_cli(tmp_path / "absent.txt", "--temp", 27), r"no such file")


def test_garbled_value():
    assert_clean_failure(run_cli(CASES / "gmid_garbled.txt", "--temp", 27), r"line 3 is not numeric")


def test_wrong_column_count():
    assert_clean_failure(run_cli(CASES / "gmid_columns.txt", "--temp", 27), r"line 4 has 3 columns")


def test_single_column(tmp_path):
    path = tmp_path / "gmid_single.txt"
    path.write_text("0.0 1e-12\n0.1\n")
    assert_clean_failure(run_cli(path, "--temp", 27), r"line 2 has 1 columns")


def test_short_sweep():
    assert_clean_failure(run_cli(CASES / "gmid_short.txt", "--temp", 27), r"too short: 10 points")


def test_non_monotonic_sweep(tmp_path, curves):
    gate, current = curves[27.0]
    gate = gate.copy()
    gate[300], gate[301] = gate[301], gate[300]
    path = write_sweep(tmp_path / "gmid_turn.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"not strictly monotonic")


def test_repeated_gate_voltage(tmp_path, curves):
    gate, current = curves[27.0]
    gate = gate.copy()
    gate[500] = gate[499]
    path = write_sweep(tmp_path / "gmid_repeat.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"not strictly monotonic")


def test_sign_change(tmp_path, curves):
    gate, current = curves[27.0]
    current = current.copy()
    current[700:] *= -1.0
    path = write_sweep(tmp_path / "gmid_sign.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"changes sign")


def test_zero_current(tmp_path, curves):
    gate, current = curves[27.0]
    current = current.copy()
    current[100] = 0.0
    path = write_sweep(tmp_path / "gmid_zero.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"zero at point 101")


def test_peak_at_lower_end(tmp_path):
    gate, current = uicm_curve(27.0, start=0.0, floor=0.0)
    path = write_sweep(tmp_path / "gmid_no_floor.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"no weak-inversion plateau.*lower end")


def test_peak_at_upper_end(tmp_path):
    gate, current = uicm_curve(27.0, start=-0.3, stop=0.0, floor=1e-13)
    path = write_sweep(tmp_path / "gmid_leaky.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"no weak-inversion plateau.*upper end")


def test_never_reaches_ratio(tmp_path):
    gate, current = uicm_curve(27.0, stop=0.2)
    path = write_sweep(tmp_path / "gmid_low.txt", gate, current)
    assert_clean_failure(run_cli(path, "--temp", 27), r"never falls to 0\.531")


def test_temperature_below_absolute_zero(tmp_path, curves):
    path = write_sweep(tmp_path / "gmid_good.txt", *curves[27.0])
    assert_clean_failure(run_cli(path, "--temp", -300), r"not above absolute zero")
    assert_clean_failure(run_cli(path, "--temp", -273.15), r"not above absolute zero")


def test_width_without_length(tmp_path, curves):
    path = write_sweep(tmp_path / "gmid_good.txt", *curves[27.0])
    assert_clean_failure(run_cli(path, "--temp", 27, "--width", 2e-6), r"width and length")


# Command line
def test_cli_end_to_end(tmp_path, curves):
    gate, current = curves[85.0]
    path = write_sweep(tmp_path / "gmid_good.txt", gate, -current)
    result = run_cli(path, "--temp", 85, "--width", WIDTH, "--length", LENGTH)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    assert set(values) == {"reference_mv", "gmid_max", "slope_factor", "isq_na"}
    assert re.fullmatch(r"\d+\.\d{3}", values["reference_mv"])
    assert re.fullmatch(r"\d+\.\d{2}", values["gmid_max"])
    assert re.fullmatch(r"\d+\.\d{3}", values["slope_factor"])
    assert re.fullmatch(r"\d+\.\d", values["isq_na"])
    assert float(values["reference_mv"]) == pytest.approx(VT0 * 1e3, abs=0.1)
    assert float(values["slope_factor"]) == pytest.approx(SLOPE, abs=2e-3)
    assert float(values["isq_na"]) == pytest.approx(ISQ * 1e9, abs=1.0)
    assert float(values["gmid_max"]) == pytest.approx(1.0 / (SLOPE * gmid.thermal_voltage(85.0)), abs=0.02)


@pytest.mark.parametrize("offset", [0, 40])
def test_one_point_kink_near_the_peak_is_ignored(offset):
    print("a one-point kink beside the gm/ID peak, as ngspice sometimes leaves")
    gate, current = uicm_curve(27.0)
    clean = gmid.extract(gate, current, 27.0)
    peak = int(np.argmin(np.abs(gate - clean.peak_vg))) + offset
    kinked = current.copy()
    kinked[peak] *= 1.0005
    found = gmid.extract(gate, kinked, 27.0)
    assert abs(found.vt0 - clean.vt0) < 1e-4
    assert found.gmid_max == pytest.approx(clean.gmid_max, rel=1e-3)


def test_median_filter_keeps_edges_and_removes_spikes():
    assert np.array_equal(gmid.median_filter(np.arange(10.0)), np.arange(10.0))
    spiky = np.array([1.0, 1.0, 1.0, 5.0, 5.0, 1.0, 1.0, 1.0])
    assert np.array_equal(gmid.median_filter(spiky), np.ones(8))


# Series stack of two units
STACK = CASES / "gmid_stack.txt"
STACK_GENERATOR = CASES / "gmid_stack.py"


def stack_sweep(folder):
    # Drop the generator's title line, which the sweep reader refuses
    title, *rows = STACK.read_text().splitlines()
    assert title.startswith("* generated by tests/cases/gmid_stack.py")
    path = folder / "gmid_stack_data.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_stack_case_is_current(tmp_path):
    print("regenerate the stack sweep and compare it with the committed case")
    fresh = tmp_path / "gmid_stack.txt"
    done = subprocess.run([sys.executable, str(STACK_GENERATOR), str(fresh)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert fresh.read_text() == STACK.read_text()


def test_stack_of_two_units_known_answer(tmp_path):
    print("VT0 and ISQ of two 12 um by 10 um units in series, from the command line")
    result = run_cli(stack_sweep(tmp_path), "--temp", 27, "--width", 12e-6, "--length", 20e-6)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    print(values)
    assert values["reference_mv"] == pytest.approx(225.0, abs=0.2)
    assert values["slope_factor"] == pytest.approx(1.25, abs=2e-3)
    assert values["isq_na"] == pytest.approx(190.0, abs=1.0)


def test_stack_needs_its_whole_length(tmp_path):
    data = np.loadtxt(stack_sweep(tmp_path))
    whole = gmid.extract(data[:, 0], data[:, 1], 27.0, width=12e-6, length=20e-6)
    unit = gmid.extract(data[:, 0], data[:, 1], 27.0, width=12e-6, length=10e-6)
    print(f"ISQ {whole.isq * 1e9:.1f} nA on the stack's length, {unit.isq * 1e9:.1f} nA on one unit's")
    assert unit.vt0 == whole.vt0
    assert unit.isq == pytest.approx(whole.isq / 2.0, rel=1e-12)


def test_stack_case_with_its_title_is_refused():
    assert_clean_failure(run_cli(STACK, "--temp", 27), r"line 1 has \d+ columns")


# PMOS reference sweep
PMOS_VT0 = 0.365
PMOS_SLOPE = 1.2
PMOS_ISQ = 47.7e-9
PMOS_WIDTH = 12e-6
PMOS_LENGTH = 10e-6
PMOS_DECK = ROOT / "benches" / "reference_device_p.spice"
NMOS_DECK = ROOT / "benches" / "reference_device.spice"


def pmos_curve(temp_c):
    # Sweep VSG as the PMOS deck does, with a positive source current
    return uicm_curve(temp_c, vt0=PMOS_VT0, start=-0.2, stop=1.0, slope=PMOS_SLOPE,
                      scale=PMOS_ISQ * PMOS_WIDTH / PMOS_LENGTH)


def write_wrdata(path, gate, current):
    # Write as ngspice wrdata does, with a sign column and a space after each value
    with open(path, "w") as handle:
        for voltage, value in zip(gate, current):
            handle.write(f"{voltage: .8e} {value: .8e} \n")
    return path


def pmos_values(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


@pytest.mark.parametrize("temp", [0.0, 27.0, 85.0])
def test_pmos_curve_recovered(tmp_path, temp):
    print(f"PMOS of VT0 = {PMOS_VT0 * 1e3:.0f} mV and n = {PMOS_SLOPE} at {temp:g} C, read from a wrdata file")
    path = write_wrdata(tmp_path / "reference.txt", *pmos_curve(temp))
    gate, current = gmid.read_sweep(path)
    assert len(gate) == 1201 and np.all(current > 0)
    result = gmid.extract(gate, current, temp, width=PMOS_WIDTH, length=PMOS_LENGTH)
    error_mv = (result.vt0 - PMOS_VT0) * 1e3
    print(f"VT0 error {error_mv:+.4f} mV, n = {result.slope_factor:.4f}, ISQ = {result.isq * 1e9:.2f} nA")
    assert abs(error_mv) < 0.1
    assert result.slope_factor == pytest.approx(PMOS_SLOPE, rel=1e-3)
    assert result.isq == pytest.approx(PMOS_ISQ, rel=5e-3)


def test_pmos_cli_known_answer(tmp_path):
    print("PMOS sweep at 85 C through the command line")
    phi_t = gmid.thermal_voltage(85.0)
    path = write_wrdata(tmp_path / "reference.txt", *pmos_curve(85.0))
    result = run_cli(path, "--temp", 85, "--vds", phi_t / 2.0, "--width", PMOS_WIDTH, "--length", PMOS_LENGTH)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = pmos_values(result.stdout)
    assert values["reference_mv"] == pytest.approx(PMOS_VT0 * 1e3, abs=0.1)
    assert values["slope_factor"] == pytest.approx(PMOS_SLOPE, abs=2e-3)
    assert values["isq_na"] == pytest.approx(PMOS_ISQ * 1e9, abs=0.5)


def test_pmos_garbled_sweep():
    assert_clean_failure(run_cli(CASES / "gmid_pmos_garbled.txt", "--temp", 27), r"line 4 is not numeric")


def test_pmos_short_sweep():
    assert_clean_failure(run_cli(CASES / "gmid_pmos_short.txt", "--temp", 27), r"too short: 20 points")


def deck_names(path):
    elements, nodes = set(), set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        elements.add(fields[0].lower())
        count = 4 if fields[0][0].lower() == "x" else 2
        nodes.update(field.lower() for field in fields[1:1 + count])
    return elements, nodes - {"0"}


def test_pmos_deck_stays_apart_from_the_nmos_deck():
    print("only vgate, the swept source, is shared by the two reference devices")
    pmos_elements, pmos_nodes = deck_names(PMOS_DECK)
    nmos_elements, nmos_nodes = deck_names(NMOS_DECK)
    print(sorted(pmos_elements), sorted(pmos_nodes))
    assert {"vgate", "bref_p", "vref_p", "xref_p"} <= pmos_elements
    assert pmos_elements & nmos_elements == {"vgate"}
    assert not pmos_nodes & nmos_nodes


def test_pmos_deck_names_its_control_lines():
    text = PMOS_DECK.read_text()
    for line in ("alter vsup dc=0", "option reltol=1e-6", "dc vgate -0.2 1.0 1m",
                 "meas dc raw_reference_vds avg v(sref_p)", "wrdata reference.txt i(vref_p)"):
        assert re.search(rf"^\*\s+{re.escape(line)}$", text, re.MULTILINE), line
    assert re.search(r"^xref_p drain_p gate_p sref_p sref_p sg13_lv_pmos w=12u l=10u ng=2 m=1$", text, re.MULTILINE)
