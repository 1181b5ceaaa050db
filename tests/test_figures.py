# Bench figure tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import figures
import gmid

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "figures.py"


def two_pole(frequency, gain, first, second, sign=1.0):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    # Solve |T| = 1 on a fine grid, then read the phase there
    frequency = np.logspace(0, 9, 200001)
    magnitude = np.abs(two_pole(frequency, gain, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def uicm_sweep(vt0=0.2186, slope=1.22, isq=197e-9, aspect=1.32, temp_c=27.0):
    phi_t = gmid.thermal_voltage(temp_c)
    vds = phi_t / 2
    gate = np.arange(-0.2, 1.0001, 1e-3)
    current = []
    for volts in gate:
        forward = gmid.uicm_level((volts - vt0) / (slope * phi_t))
        reverse = gmid.uicm_level((volts - vt0) / (slope * phi_t) - vds / phi_t)
        current.append(isq * aspect * (forward - reverse) + 1e-16)
    return gate, np.array(current), vds


def write_run(folder, lines, temp_c=27.0, vt0=0.2186):
    folder.mkdir(parents=True, exist_ok=True)
    gate, current, vds = uicm_sweep(vt0=vt0, temp_c=temp_c)
    np.savetxt(folder / "reference.txt", np.column_stack([gate, -current]))
    (folder / "run.log").write_text("\n".join(lines + [f"raw_reference_vds = {vds:.9e}"]) + "\n")


def test_loop_gain_matches_probe_case():
    print("loop gain of the probe case against its own network")
    voltage_run = figures.read_table(CASES / "loop_voltage_injection.txt", 6)[:, [0, 1, 2, 4, 5]]
    current_run = figures.read_table(CASES / "loop_current_injection.txt", 3)
    frequency, gain = figures.loop_gain(voltage_run, current_run)

    # The case has 1 mS into 10 kohm || 1 nF on one side and 5 kohm || 0.1 nF on the other
    omega = 2 * np.pi * frequency
    return_side = 1 / (1 / 10e3 + 1j * omega * 1e-9)
    forward_side = 1 / (1 / 5e3 + 1j * omega * 0.1e-9)
    expected = 1e-3 * return_side * forward_side / (return_side + forward_side)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_loop_gain_is_not_the_voltage_ratio_alone():
    voltage_run = figures.read_table(CASES / "loop_voltage_injection.txt", 6)[:, [0, 1, 2, 4, 5]]
    current_run = figures.read_table(CASES / "loop_current_injection.txt", 3)
    _, gain = figures.loop_gain(voltage_run, current_run)
    voltage_only = -(voltage_run[:, 3] + 1j * voltage_run[:, 4]) / (voltage_run[:, 1] + 1j * voltage_run[:, 2])
    assert abs(voltage_only[0]) > 1.5 * abs(gain[0])


@pytest.mark.parametrize("first, second", [(1e3, 1e6), (1e3, 3e5), (1e2, 3e6)])
def test_phase_margin_of_two_pole_loop(first, second):
    print(f"two-pole loop with poles at {first:g} and {second:g} Hz")
    frequency = np.logspace(0, 9, 2001)
    margin, crossing = figures.phase_margin(frequency, two_pole(frequency, 1000.0, first, second))
    assert margin == pytest.approx(analytic_margin(1000.0, first, second), abs=0.5)
    assert 1e3 < crossing < 1e8


def test_phase_margin_orders_by_pole_spacing():
    frequency = np.logspace(0, 9, 2001)
    wide, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e7))
    narrow, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e6))
    assert wide > narrow + 10


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 9, 2001)
    with pytest.raises(figures.FigureError, match="positively"):
        figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e6, sign=-1.0))


def test_phase_margin_refuses_low_gain_and_no_crossing():
    frequency = np.logspace(0, 9, 2001)
    with pytest.raises(figures.FigureError, match="below unity"):
        figures.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))
    with pytest.raises(figures.FigureError, match="stays above unity"):
        figures.phase_margin(frequency, np.full(frequency.shape, 10.0 + 0j))


@pytest.mark.parametrize("low_tone, high_tone", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_psrr_fit_of_known_tones(low_tone, high_tone):
    print(f"psrr fit with {low_tone * 1e3} mV and {high_tone * 1e3} mV at the output")
    time = np.sort(np.random.default_rng(7).uniform(4e-3, 7e-3, 20000))
    supply = 1.2 + 10e-3 * np.sin(2 * np.pi * 1e3 * time) + 10e-3 * np.sin(2 * np.pi * 100e3 * time)
    out = (0.22 + 5e-4 * (time - 4e-3) + low_tone * np.sin(2 * np.pi * 1e3 * time + 0.7)
           + high_tone * np.cos(2 * np.pi * 100e3 * time))
    found = figures.psrr_figures(np.column_stack([time, supply, out]), 4e-3, 7e-3)
    assert found["at_1khz_db"] == pytest.approx(20 * math.log10(low_tone / 10e-3), abs=0.05)
    assert found["at_100khz_db"] == pytest.approx(20 * math.log10(high_tone / 10e-3), abs=0.05)


def test_psrr_needs_a_tone_and_a_window():
    time = np.linspace(4e-3, 7e-3, 5000)
    flat = np.column_stack([time, np.full_like(time, 1.2), np.full_like(time, 0.22)])
    with pytest.raises(figures.FigureError, match="no 1000 Hz tone"):
        figures.psrr_figures(flat, 4e-3, 7e-3)
    with pytest.raises(figures.FigureError, match="points between"):
        figures.psrr_figures(flat, 8e-3, 9e-3)


def vt0_values(out=0.2200, high=0.2201, low=0.2199):
    return {"raw_out": out, "raw_out_high": high, "raw_out_low": low,
            "raw_supply_current": -2.0e-6, "raw_supply_voltage": 1.2}


def bias_values(paths=(150e-9, 120e-9), startup=(0.02e-9, 0.3e-9), vds=0.350, vdss=0.120, gm=3.9e-6, ids=1.5e-7):
    values = {"raw_out": 0.2200, "raw_supply_current": -2.0e-6,
              "raw_tail_vds": vds, "raw_tail_vdss": vdss, "raw_pair_gm": gm, "raw_pair_ids": ids}
    values.update({f"raw_path_{k}": value for k, value in enumerate(paths)})
    values.update({f"raw_startup_{k}": value for k, value in enumerate(startup)})
    return values


def test_vt0_figures_known_answer():
    found = figures.vt0_figures(vt0_values(), 0.2186)
    assert found["output_mv"] == pytest.approx(220.0)
    assert found["reference_mv"] == pytest.approx(218.6)
    assert found["error_pct"] == pytest.approx((0.22 - 0.2186) / 0.2186 * 100)
    assert found["power_uw"] == pytest.approx(2.4)
    assert not {"branch_min_na", "headroom_mv", "pair_gm_id"} & found.keys()


def test_vt0_error_sign_follows_output():
    assert figures.vt0_figures(vt0_values(out=0.21), 0.2186)["error_pct"] < 0
    assert figures.vt0_figures(vt0_values(out=0.23), 0.2186)["error_pct"] > 0


@pytest.mark.parametrize("high, low", [(0.2210, 0.2200), (0.2200, 0.2190)])
def test_settling_is_a_magnitude_from_above_and_below(high, low):
    found = figures.vt0_figures(vt0_values(out=0.2200, high=high, low=low), 0.2186)
    assert found["settling_pct"] == pytest.approx(0.001 / 0.22 * 100)


def test_bias_figures_known_answer():
    found = figures.bias_figures(bias_values())
    assert found["branch_min_na"] == pytest.approx(120.0)
    assert found["startup_max_na"] == pytest.approx(0.3)
    assert found["headroom_mv"] == pytest.approx(230.0)
    assert found["pair_gm_id"] == pytest.approx(26.0)
    assert found["path_0_na"] == pytest.approx(150.0)
    assert found["path_1_na"] == pytest.approx(120.0)


@pytest.mark.parametrize("paths", [(150e-9, 101e-9, 300e-9), (101e-9, 300e-9, 150e-9)])
def test_path_minimum_in_any_order(paths):
    assert figures.bias_figures(bias_values(paths=paths))["branch_min_na"] == pytest.approx(101.0)


@pytest.mark.parametrize("paths", [(-150e-9, 110e-9), (110e-9, -150e-9)])
def test_path_minimum_is_taken_on_magnitudes(paths):
    assert figures.bias_figures(bias_values(paths=paths))["branch_min_na"] == pytest.approx(110.0)


@pytest.mark.parametrize("startup", [(0.02e-9, -0.7e-9, 0.3e-9), (0.3e-9, 0.02e-9, -0.7e-9)])
def test_startup_maximum_in_any_order_and_on_magnitudes(startup):
    assert figures.bias_figures(bias_values(startup=startup))["startup_max_na"] == pytest.approx(0.7)


@pytest.mark.parametrize("paths, smallest", [((90e-9, 200e-9), "0"), ((200e-9, 90e-9), "1")])
def test_bias_log_names_every_current_and_the_extremes(capsys, paths, smallest):
    figures.bias_figures(bias_values(paths=paths, startup=(0.5e-9, 0.02e-9)))
    log = capsys.readouterr().out
    for line in ("path 0 ", "path 1 ", "start-up 0 ", "start-up 1 "):
        assert f"figures: {line}" in log
    assert f"smallest path is {smallest}" in log
    assert "largest start-up current is 0" in log


@pytest.mark.parametrize("low, high", [(0.2200, 0.2202), (0.2202, 0.2200)])
def test_line_sensitivity_is_a_magnitude_for_both_slopes(low, high):
    values = {"raw_out_low": low, "raw_out_high": high, "raw_supply_low": 1.08, "raw_supply_high": 1.32}
    assert figures.line_figures(values)["sensitivity_mv_per_v"] == pytest.approx(0.2 / 0.24)


def test_line_refuses_a_supply_that_did_not_move():
    values = {"raw_out_low": 0.22, "raw_out_high": 0.22, "raw_supply_low": 1.2, "raw_supply_high": 1.2}
    with pytest.raises(figures.FigureError, match="moved"):
        figures.line_figures(values)


def test_live_gate():
    assert figures.live(-2.0e-6, 0.22, 0.2186) == ""
    assert "below" in figures.live(-0.2e-6, 0.22, 0.2186)
    assert "from the reference" in figures.live(-2.0e-6, 0.01, 0.2186)
    assert "from the reference" in figures.live(-2.0e-6, 0.30, 0.2186)


def test_live_gate_of_the_buffer_alone():
    least = figures.BUFFER_LIVE_CURRENT
    assert figures.live(-0.5e-6, 0.2004, 0.2, least=least, against="the drive") == ""
    assert "below 0.25 uA" in figures.live(-0.1e-6, 0.2004, 0.2, least=least, against="the drive")
    assert "from the drive" in figures.live(-0.5e-6, 0.05, 0.2, least=least, against="the drive")
    assert "below 0.90 uA" in figures.live(-0.5e-6, 0.2004, 0.2)


def test_read_values_rejects_garbled_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("raw_out = 2.2e-01\nraw_supply_current = abc\n")
    with pytest.raises(figures.FigureError, match="line 2"):
        figures.read_values(log)
    with pytest.raises(figures.FigureError, match="no such file"):
        figures.read_values(tmp_path / "absent.log")
    with pytest.raises(figures.FigureError, match="printed no raw_out_high"):
        figures.need({"raw_out": 0.2}, "raw_out", "raw_out_high")


def test_read_table_rejects_garbled(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("1 2 3\n4 5\n")
    with pytest.raises(figures.FigureError, match="2 columns"):
        figures.read_table(table, 3)


def run_cli(folder, bench="vt0"):
    return subprocess.run([sys.executable, str(SCRIPT), bench, "--dir", str(folder), "--temp", "27"],
                          capture_output=True, text=True)


def test_cli_prints_vt0_figures(tmp_path):
    print("figures command on a synthetic run folder")
    lines = [f"{name} = {value!r}" for name, value in vt0_values(out=0.2190, high=0.2190, low=0.2190).items()]
    write_run(tmp_path, lines)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["reference_mv"]) == pytest.approx(218.6, abs=0.1)
    assert float(printed["error_pct"]) == pytest.approx((219.0 - 218.6) / 218.6 * 100, abs=0.05)


def test_cli_prints_nothing_for_a_dead_bias(tmp_path):
    values = vt0_values(out=0.01, high=0.01, low=0.01)
    values["raw_supply_current"] = -3e-9
    write_run(tmp_path, [f"{name} = {value!r}" for name, value in values.items()])
    done = run_cli(tmp_path)
    assert done.returncode == 0
    assert "not live" in done.stdout
    assert " = " not in done.stdout


def test_cli_fails_without_reference(tmp_path):
    write_run(tmp_path, [f"{name} = {value!r}" for name, value in vt0_values().items()])
    (tmp_path / "reference.txt").unlink()
    done = run_cli(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_phase_margin_takes_the_worst_of_several_crossings():
    print("a loop whose resonance crosses unity three times")
    frequency = np.logspace(0, 9, 4001)
    s = 1j * frequency
    # Two-pole loop with a lightly damped pole pair near 500 kHz
    resonance = 5e5
    peaking = 1 / (1 + s / (resonance * 8) + (s / resonance) ** 2)
    base = two_pole(frequency, 300.0, 3e2, 1e8)
    gain = base * peaking
    margin, crossing = figures.phase_margin(frequency, gain)
    magnitude = np.abs(gain)
    crossings = np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))
    assert crossings >= 3
    assert crossing > 3e5
    assert margin < 45


def test_phase_margin_of_single_crossing_unchanged_by_order():
    frequency = np.logspace(0, 9, 2001)
    first, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e6))
    second, _ = figures.phase_margin(frequency, two_pole(frequency, 1000.0, 1e6, 1e3))
    assert first == pytest.approx(second, abs=1e-9)


def test_vt0_error_split_into_buffer_and_drain_pairs():
    values = vt0_values(out=0.2200) | {
        "raw_core_vt0": 0.2195,
        "raw_top_drain_1": 0.3110, "raw_top_drain_2": 0.3100,
        "raw_clamp_drain_1": 0.2040, "raw_clamp_drain_2": 0.2060,
    }
    found = figures.vt0_figures(values, 0.2186)
    assert found["buffer_offset_mv"] == pytest.approx(0.5)
    assert found["top_drain_mv"] == pytest.approx(1.0)
    assert found["clamp_drain_mv"] == pytest.approx(-2.0)
    swapped = values | {"raw_top_drain_1": 0.3100, "raw_top_drain_2": 0.3110}
    assert figures.vt0_figures(swapped, 0.2186)["top_drain_mv"] == pytest.approx(-1.0)
    assert "buffer_offset_mv" not in figures.vt0_figures(vt0_values(), 0.2186)


@pytest.mark.parametrize("vds, vdss, headroom", [(0.350, 0.120, 230.0), (0.120, 0.350, -230.0), (-0.350, -0.120, 230.0)])
def test_bias_headroom_in_both_orders(vds, vdss, headroom):
    assert figures.bias_figures(bias_values(vds=vds, vdss=vdss))["headroom_mv"] == pytest.approx(headroom)


def test_bias_needs_every_measure():
    values = bias_values()
    del values["raw_tail_vdss"]
    with pytest.raises(figures.FigureError, match="raw_tail_vdss"):
        figures.bias_figures(values)
    no_paths = {name: value for name, value in bias_values().items() if not name.startswith("raw_path_")}
    with pytest.raises(figures.FigureError, match="no raw_path_"):
        figures.bias_figures(no_paths)
    no_startup = {name: value for name, value in bias_values().items() if not name.startswith("raw_startup_")}
    with pytest.raises(figures.FigureError, match="no raw_startup_"):
        figures.bias_figures(no_startup)
    with pytest.raises(figures.FigureError, match="no current"):
        figures.bias_figures(bias_values(ids=0.0))


def test_core_figures_known_answer_and_sign():
    found = figures.core_figures({"raw_out": 0.2200}, 0.2186)
    assert found["core_vt0_mv"] == pytest.approx(220.0)
    assert found["reference_mv"] == pytest.approx(218.6)
    assert found["core_error_pct"] == pytest.approx((0.22 - 0.2186) / 0.2186 * 100)
    assert figures.core_figures({"raw_out": 0.2150}, 0.2186)["core_error_pct"] < 0
    with pytest.raises(figures.FigureError, match="raw_out"):
        figures.core_figures({"raw_core_vt0": 0.22}, 0.2186)


def printed_figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_cli_splits_vt0_and_bias_figures(tmp_path):
    print("vt0 and bias figures from one synthetic run folder")
    values = vt0_values() | bias_values()
    write_run(tmp_path, [f"{name} = {value!r}" for name, value in values.items()])
    vt0_run = run_cli(tmp_path, "vt0")
    assert vt0_run.returncode == 0, vt0_run.stderr
    assert "error_pct" in printed_figures(vt0_run)
    assert "branch_min_na" not in printed_figures(vt0_run)
    bias_run = run_cli(tmp_path, "bias")
    assert bias_run.returncode == 0, bias_run.stderr
    assert printed_figures(bias_run) == pytest.approx({"branch_min_na": 120.0, "startup_max_na": 0.3, "headroom_mv": 230.0,
                                                      "pair_gm_id": 26.0, "path_0_na": 150.0, "path_1_na": 120.0})
    assert "smallest path is 1" in bias_run.stdout


def test_cli_bias_fails_on_a_garbled_path(tmp_path):
    lines = [f"{name} = {value!r}" for name, value in bias_values().items()] + ["raw_path_9 = nan"]
    write_run(tmp_path, lines)
    done = run_cli(tmp_path, "bias")
    assert done.returncode != 0
    assert "raw_path_9" in done.stderr


def test_cli_bias_of_a_recorded_run(tmp_path):
    print("bias figures of the recorded tt, 0 C run")
    write_run(tmp_path, (CASES / "bias_tt_0c.log").read_text().splitlines())
    done = run_cli(tmp_path, "bias")
    assert done.returncode == 0, done.stderr
    found = printed_figures(done)
    assert found["branch_min_na"] == pytest.approx(74.0933, abs=1e-3)
    assert found["path_clamp_diode1_na"] == found["branch_min_na"]
    assert found["startup_max_na"] == pytest.approx(0.0247428, abs=1e-6)
    assert found["headroom_mv"] == pytest.approx((0.6566853 - 0.1579753) * 1e3, abs=1e-3)
    assert len([name for name in found if name.startswith("path_")]) == 12
    assert "smallest path is clamp_diode1" in done.stdout
    assert "largest start-up current is pch" in done.stdout
    assert done.stdout.count("figures: start-up ") == 7


def test_cli_bias_refuses_a_failed_measure_and_a_zero_supply(tmp_path):
    print("bias figures of the recorded run with a failed measure, then with no supply current")
    write_run(tmp_path, (CASES / "bias_garbled.log").read_text().splitlines())
    done = run_cli(tmp_path, "bias")
    assert done.returncode != 0
    assert "raw_path_clamp2 no number" in done.stderr

    lines = [line for line in (CASES / "bias_tt_0c.log").read_text().splitlines()
             if not line.startswith("raw_supply_current")]
    write_run(tmp_path, lines + ["raw_supply_current = 0"])
    done = run_cli(tmp_path, "bias")
    assert done.returncode != 0
    assert "supply current is exactly zero" in done.stderr
    assert " = " not in done.stdout


def test_cli_prints_core_alone_figures(tmp_path):
    write_run(tmp_path, ["raw_out = 0.2190", "raw_supply_current = -1.4e-6"])
    done = run_cli(tmp_path, "core_alone")
    assert done.returncode == 0, done.stderr
    assert printed_figures(done)["core_error_pct"] == pytest.approx((219.0 - 218.6) / 218.6 * 100, abs=0.05)


def write_buffer_run(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    for name in ("voltage_injection.txt", "current_injection.txt"):
        (folder / name).write_text((CASES / f"loop_{name}").read_text())


def test_cli_prints_buffer_alone_margin(tmp_path):
    print("buffer alone margin from the probe case, live against the drive level, with no reference sweep")
    write_buffer_run(tmp_path, ["raw_drive = 0.2", "raw_out = 0.2004", "raw_supply_current = -5e-7"])
    done = run_cli(tmp_path, "buffer_alone_loop")
    assert done.returncode == 0, done.stderr
    voltage_run = figures.read_table(CASES / "loop_voltage_injection.txt", 6)[:, [0, 1, 2, 4, 5]]
    current_run = figures.read_table(CASES / "loop_current_injection.txt", 3)
    margin, _ = figures.phase_margin(*figures.loop_gain(voltage_run, current_run))
    assert printed_figures(done)["phase_margin_deg"] == pytest.approx(margin, abs=1e-3)


def test_cli_buffer_alone_refuses_dead_bias_and_missing_drive(tmp_path):
    write_buffer_run(tmp_path, ["raw_drive = 0.2", "raw_out = 0.2004", "raw_supply_current = -2e-8"])
    done = run_cli(tmp_path, "buffer_alone_loop")
    assert done.returncode == 0
    assert "not live" in done.stdout
    assert " = " not in done.stdout

    write_buffer_run(tmp_path, ["raw_out = 0.2004", "raw_supply_current = -5e-7"])
    done = run_cli(tmp_path, "buffer_alone_loop")
    assert done.returncode != 0
    assert "raw_drive" in done.stderr


def dip_values(before=0.2027, dip=0.1200, out=0.2027, high=0.2030, low=0.2020):
    return {"raw_out_before": before, "raw_out_dip": dip, "raw_out": out, "raw_out_high": high,
            "raw_out_low": low, "raw_supply_current": -1.8e-6}


def test_supply_dip_known_answer():
    found = figures.supply_dip_figures(dip_values())
    assert found["dip_depth_mv"] == pytest.approx(82.7)
    assert found["settling_pct"] == pytest.approx(0.7 / 202.7 * 100)


def test_supply_dip_settling_from_above_and_below():
    above = figures.supply_dip_figures(dip_values(high=0.2047, low=0.2027))["settling_pct"]
    below = figures.supply_dip_figures(dip_values(high=0.2027, low=0.2007))["settling_pct"]
    assert above == pytest.approx(below) == pytest.approx(2.0 / 202.7 * 100)


def test_supply_dip_needs_every_measure():
    values = dip_values()
    del values["raw_out_dip"]
    with pytest.raises(figures.FigureError, match="raw_out_dip"):
        figures.supply_dip_figures(values)
    with pytest.raises(figures.FigureError, match="not positive"):
        figures.supply_dip_figures(dip_values(out=0.0))


# Ratio copy drains and headroom
COPY_DRAINS = {"cell1": 0.5120, "clamp1": 0.5155, "k1": 0.5098, "cell2": 0.5131}


@pytest.mark.parametrize("order", [("clamp1", "cell1", "cell2", "k1"), ("k1", "cell2", "cell1", "clamp1")])
def test_copy_drain_spread_in_both_orders(capsys, order):
    print(f"copy drains listed as {', '.join(order)}")
    values = vt0_values() | {f"raw_copy_drain_{name}": COPY_DRAINS[name] for name in order}
    found = figures.vt0_figures(values, 0.2186)
    assert found["copy_drain_spread_mv"] == pytest.approx(5.7)
    assert "copy drains from clamp1 down to k1" in capsys.readouterr().out


def test_copy_drain_spread_needs_two_drains():
    assert "copy_drain_spread_mv" not in figures.vt0_figures(vt0_values(), 0.2186)
    with pytest.raises(figures.FigureError, match="one copy drain"):
        figures.vt0_figures(vt0_values() | {"raw_copy_drain_cell1": 0.5120}, 0.2186)


@pytest.mark.parametrize("vds, vdss, headroom", [(0.180, 0.065, 115.0), (0.065, 0.180, -115.0), (-0.180, -0.065, 115.0)])
def test_copy_headroom_known_answer(vds, vdss, headroom):
    found = figures.bias_figures(bias_values() | {"raw_copy_vds": vds, "raw_copy_vdss": vdss})
    assert found["copy_headroom_mv"] == pytest.approx(headroom)
    assert found["headroom_mv"] == pytest.approx(230.0)
    assert "copy_headroom_mv" not in figures.bias_figures(bias_values())


def test_copy_headroom_needs_its_saturation_voltage(tmp_path):
    with pytest.raises(figures.FigureError, match="printed no raw_copy_vdss"):
        figures.bias_figures(bias_values() | {"raw_copy_vds": 0.180})

    lines = [f"{name} = {value!r}" for name, value in bias_values().items()] + ["raw_copy_vds = 0.180"]
    write_run(tmp_path, lines)
    done = run_cli(tmp_path, "biasp")
    assert done.returncode != 0
    assert "raw_copy_vdss" in done.stderr
    assert " = " not in done.stdout


# PMOS bench names
def psrr_run(folder):
    time = np.linspace(4e-3, 7e-3, 3001)
    supply = 1.2 + 10e-3 * np.sin(2 * np.pi * 1e3 * time) + 10e-3 * np.sin(2 * np.pi * 100e3 * time)
    out = 0.22 + 0.2e-3 * np.sin(2 * np.pi * 1e3 * time) + 0.5e-3 * np.sin(2 * np.pi * 100e3 * time)
    np.savetxt(folder / "psrr.txt", np.column_stack([time, supply, time, out]))
    return {"raw_window_start": 4e-3, "raw_window_stop": 7e-3}


def loop_run(folder):
    for name in ("voltage_injection.txt", "current_injection.txt"):
        (folder / name).write_text((CASES / f"loop_{name}").read_text())
    return {}


# Values each NMOS bench reads besides out and the supply current
BENCH_RUNS = {
    "vt0": lambda folder: vt0_values() | {"raw_copy_drain_cell1": 0.5120, "raw_copy_drain_k1": 0.5098},
    "bias": lambda folder: bias_values() | {"raw_copy_vds": 0.180, "raw_copy_vdss": 0.065},
    "line": lambda folder: {"raw_out_low": 0.2200, "raw_out_high": 0.2202, "raw_supply_low": 1.08,
                            "raw_supply_high": 1.32},
    "psrr": psrr_run,
    "buffer_loop": loop_run,
    "core_loop": loop_run,
    "supply_dip": lambda folder: dip_values(),
}


@pytest.mark.parametrize("pmos, nmos", sorted(figures.PMOS_BENCHES.items()))
def test_pmos_bench_gives_the_nmos_figures(tmp_path, pmos, nmos):
    print(f"{pmos} against {nmos} on one synthetic run")
    values = {"raw_out": 0.2200, "raw_supply_current": -2.0e-6} | BENCH_RUNS[nmos](tmp_path)
    write_run(tmp_path, [f"{name} = {value!r}" for name, value in values.items()])
    found = figures.figures(pmos, tmp_path, 27.0)
    assert found
    assert found == figures.figures(nmos, tmp_path, 27.0)


def test_pmos_bench_names_reach_the_command(tmp_path):
    values = vt0_values() | {"raw_copy_drain_cell1": 0.5120, "raw_copy_drain_k1": 0.5098}
    write_run(tmp_path, [f"{name} = {value!r}" for name, value in values.items()])
    done = run_cli(tmp_path, "vt0p")
    assert done.returncode == 0, done.stderr
    assert printed_figures(done)["copy_drain_spread_mv"] == pytest.approx(2.2)
    assert printed_figures(done) == printed_figures(run_cli(tmp_path, "vt0"))
