# Datasheet plot tests

import math
import struct
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
from datasheet_plots import DatasheetError
from figures import FigureError

CORNER_LEVELS = {"tt": 0.2017, "ss_cold": 0.2437, "ff_hot": 0.1381}
RAMP_FOLDERS = {10e-6: "10u", 1e-3: "1m", 10e-3: "10m"}


def write_errors(path, skip=None, where=None):
    lines = ["row,where,value,unit,netlist", "function_tt,tt temp=27 vdd=1.2,9.0,%,layout"]
    for corner in datasheet_plots.CORNERS:
        for temp in (0, 27, 85):
            for vdd in (1.08, 1.32):
                if (corner, vdd) != skip:
                    lines.append(f"error,{corner} temp={temp} vdd={vdd},{temp / 100 + vdd},%,layout")
    if where:
        lines.append(f"error,{where},0.1,%,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(run, post, run_log, data_name, rows):
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"datasheet_plots: a run in {run}, reference 201.39 mV\n" + post)
    (run / "run.log").write_text(run_log)
    np.savetxt(run / data_name, np.asarray(rows))


def sweep_out(supply):
    # Dead below 0.7 V, a linear rise to 0.8 V, then 2 mV/V about 200 mV at 1.2 V
    top = 0.2 + 0.002 * (supply - 1.2)
    return np.where(supply < 0.8, np.clip((supply - 0.7) / 0.1, 0.0, None) * (0.2 - 0.0008), top)


def write_supply_runs(folder, corners=datasheet_plots.CORNERS):
    time = np.linspace(0.0, 38e-3, 3801)
    supply = np.interp(time, [0.0, 1e-3, 37e-3, 38e-3], [0.6, 0.6, 1.32, 1.32])
    for corner in corners:
        out = sweep_out(supply) * CORNER_LEVELS[corner] / 0.2
        figures = datasheet_plots.supply_figures(supply[(time >= 1e-3) & (time <= 37e-3)], out[(time >= 1e-3) & (time <= 37e-3)])
        post = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()) + "reference_mv = 201.39\n"
        write_run(folder / "spec" / "supply_sweep" / corner, post,
                  "raw_sweep_start = 1.000000e-03\nraw_sweep_stop = 3.700000e-02\n", "supply_sweep.txt",
                  np.column_stack([time, supply, time, out, time, np.full_like(time, -2e-6)]))
    return folder


def psrr_rows(level_db=-60.0):
    # Rising at 10 dB a decade to -30 dB at 1 MHz, then falling at 20 dB a decade
    frequency = np.logspace(1, 7, 121)
    gain_db = np.where(frequency <= 1e6, level_db + 10 * np.log10(frequency / 1e3), -30.0 - 20 * np.log10(frequency / 1e6))
    gain = 10 ** (gain_db / 20)
    return np.column_stack([frequency, np.ones_like(frequency), np.zeros_like(frequency), frequency, gain, np.zeros_like(frequency)])


def write_psrr_runs(folder, corners=datasheet_plots.CORNERS):
    for corner in corners:
        write_run(folder / "spec" / "psrr_sweep" / corner,
                  "at_1khz_db = -60\nat_100khz_db = -40\nworst_db = -30\nworst_frequency_hz = 1e+06\n",
                  "raw_out = 2.0e-01\n", "psrr_sweep.txt", psrr_rows())
    return folder


def write_startup_runs(folder, ramps=tuple(RAMP_FOLDERS)):
    time = np.linspace(0.0, 20e-3, 2001)
    for corner in datasheet_plots.CORNERS:
        for ramp in ramps:
            supply = np.interp(time, [0.0, ramp], [0.0, 1.2])
            out = CORNER_LEVELS[corner] * (1 - np.exp(-time / (ramp + 1e-4)))
            write_run(folder / "spec" / "startup_wave" / f"{corner}_ramp_{RAMP_FOLDERS[ramp]}",
                      f"reference_mv = 201.39\nfinal_mv = {CORNER_LEVELS[corner] * 1e3}\nstartup_us = {(ramp + 1e-4) * 4.60517e6}\n"
                      f"ramp_us = {ramp * 1e6:g}\novershoot_mv = 0\novershoot_pct = 0\n",
                      f"raw_ramp_time = {ramp:e}\n", "startup_wave.txt", np.column_stack([time, supply, time, out]))
    return folder


def pole_density(frequency, level=1e-6, corner=10e3):
    return level / np.sqrt(1 + (frequency / corner) ** 2)


def write_noise_runs(folder, corners=datasheet_plots.CORNERS):
    frequency = np.logspace(0, 8, 161)
    for corner in corners:
        found = datasheet_plots.noise_figures(frequency, pole_density(frequency), 27.0)
        post = "".join(f"{name} = {value:.6g}\n" for name, value in found.items())
        write_run(folder / "spec" / "noise" / corner, post, "raw_noise_total = 1.25e-04\n", "noise.txt",
                  np.column_stack([frequency, pole_density(frequency)]))
    return folder


def write_impedance_runs(folder, corners=datasheet_plots.CORNERS):
    frequency = np.logspace(0, 7, 141)
    impedance = 240e3 / (1 + 2j * np.pi * frequency * 240e3 * 2e-12)
    for corner in corners:
        found = datasheet_plots.impedance_figures(frequency, impedance)
        post = "".join(f"{name} = {value:.6g}\n" for name, value in found.items())
        write_run(folder / "spec" / "output_impedance" / corner, post, "raw_out = 2.0e-01\n", "output_impedance.txt",
                  np.column_stack([frequency, impedance.real, impedance.imag]))
    return folder


def write_mismatch(path, values, mean=None, extra=""):
    values = np.asarray(values, dtype=float)
    mean = values.mean() if mean is None else mean
    lines = ["Generated by make mismatch-200 SAMPLES=4, which ran: signoff sim ...",
             "== build/venv/bin/python scripts/mismatch_record.py build/runs/mismatch_200 --samples 4",
             f"samples = {len(values)}", f"mean = {mean:.6g}", f"sigma = {values.std(ddof=1):.6g}",
             f"sigma_over_mean = {values.std(ddof=1) / mean:.6g}", "largest_deviation_sample = 2"]
    lines += [f"sample {index} = {value:.6g}" for index, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# Error rows

def test_error_rows_known_answer(tmp_path):
    errors, netlist = datasheet_plots.read_errors(write_errors(tmp_path / "values.csv"))
    assert netlist == "layout"
    assert set(errors) == set(datasheet_plots.CORNERS)
    assert errors["ss_cold"][1.32] == [(0.0, pytest.approx(1.32)), (27.0, pytest.approx(1.59)), (85.0, pytest.approx(2.17))]
    assert len(errors["tt"][1.08]) == 3


def test_error_rows_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no error row at ff_hot and 1.32 V"):
        datasheet_plots.read_errors(write_errors(tmp_path / "values.csv", skip=("ff_hot", 1.32)))


@pytest.mark.parametrize("where", ["tt temp=27", "tt temp=hot vdd=1.2"])
def test_error_rows_garbled_point_fails(tmp_path, where):
    with pytest.raises(DatasheetError, match="line 21 has the point"):
        datasheet_plots.read_errors(write_errors(tmp_path / "values.csv", where=where))


def test_error_rows_absent_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet_plots.read_errors(tmp_path / "values.csv")


# Figures of one run

def test_supply_figures_known_answer():
    supply = np.linspace(0.6, 1.32, 72001)
    found = datasheet_plots.supply_figures(supply, sweep_out(supply))
    print(f"supply figures {found}")
    assert found["out_1v2_mv"] == pytest.approx(200.0, abs=1e-6)
    assert found["out_1v08_mv"] == pytest.approx(199.76, abs=1e-6)
    assert found["out_1v32_mv"] == pytest.approx(200.24, abs=1e-6)
    assert found["span_mv"] == pytest.approx(0.48, abs=1e-4)
    assert found["within_1pct_v"] == pytest.approx(0.7 + 0.1 * 0.198 / 0.1992, abs=1e-6)


def test_supply_figures_need_a_dead_start():
    supply = np.linspace(0.9, 1.32, 1000)
    with pytest.raises(FigureError, match="from the start of the sweep"):
        datasheet_plots.supply_figures(supply, 0.2 + 0.001 * supply)


def test_psrr_known_answer():
    rows = psrr_rows()
    gain = datasheet_plots.rejection(rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5])
    found = datasheet_plots.psrr_figures(rows[:, 0], gain)
    assert found["at_1khz_db"] == pytest.approx(-60.0, abs=1e-9)
    assert found["at_100khz_db"] == pytest.approx(-40.0, abs=1e-9)
    assert found["worst_db"] == pytest.approx(-30.0, abs=1e-9)
    assert found["worst_frequency_hz"] == pytest.approx(1e6)


def test_psrr_of_a_flat_divider():
    frequency = np.logspace(1, 7, 61)
    gain = datasheet_plots.rejection(np.full(61, 1.0 + 0j), np.full(61, 0.006 + 0.008j))
    assert np.allclose(gain, 20 * math.log10(0.01))


def test_settle_time_of_an_exponential():
    time = np.linspace(0.0, 10e-3, 100001)
    settled = datasheet_plots.settle_time(time, 0.2 * (1 - np.exp(-time / 1e-3)), 0.2)
    assert settled == pytest.approx(1e-3 * math.log(100), rel=1e-4)


def test_settle_time_of_an_unsettled_record_fails():
    time = np.linspace(0.0, 1e-3, 101)
    with pytest.raises(FigureError, match="at the end of the record"):
        datasheet_plots.settle_time(time, 0.1 + 0.2 * time / 1e-3, 0.2)


def test_overshoot_known_answer():
    # Damped ring, whose first peak is at (pi - atan(a/w)) / w
    time = np.linspace(0.0, 1e-3, 100001)
    decay, angular = 2e4, 2 * np.pi * 5e3
    out = 0.2 * (1 - np.exp(-decay * time) * np.cos(angular * time))
    found, peak = datasheet_plots.overshoot(out, 0.2)
    print(f"overshoot {found} at {time[peak] * 1e6:g} us")
    first = (math.pi - math.atan(decay / angular)) / angular
    expected = -0.2 * math.exp(-decay * first) * math.cos(angular * first)
    assert found["overshoot_mv"] == pytest.approx(expected * 1e3, rel=1e-5)
    assert found["overshoot_pct"] == pytest.approx(expected / 0.2 * 100.0, rel=1e-5)
    assert time[peak] == pytest.approx(first, abs=1e-8)


@pytest.mark.parametrize("peak_first", [True, False])
def test_overshoot_in_both_orders(peak_first):
    # a 4 mV peak and a 6 mV dip about a 200 mV final value
    bumps = [0.204, 0.194] if peak_first else [0.194, 0.204]
    out = np.array([0.0, 0.1, bumps[0], 0.2, bumps[1], 0.2, 0.2])
    found, peak = datasheet_plots.overshoot(out, 0.2)
    assert found["overshoot_mv"] == pytest.approx(4.0)
    assert found["overshoot_pct"] == pytest.approx(2.0)
    assert peak == (2 if peak_first else 4)


def test_overshoot_of_a_monotonic_rise_is_zero():
    found, _ = datasheet_plots.overshoot(np.linspace(0.0, 0.2, 50), 0.2)
    assert found == {"overshoot_mv": 0.0, "overshoot_pct": 0.0}


@pytest.mark.parametrize("out, final, message", [([0.2], 0.2, "fewer than two points"), ([0.0, 0.1], -0.01, "not positive")])
def test_overshoot_of_a_bad_record_fails(out, final, message):
    with pytest.raises(FigureError, match=message):
        datasheet_plots.overshoot(out, final)


def test_band_power_of_flicker_noise_is_exact():
    # 1/f power integrates to its coefficient times ln(f2/f1)
    frequency = np.logspace(0, 8, 17)
    power = datasheet_plots.band_power(frequency, np.sqrt(1e-12 / frequency))
    assert power == pytest.approx(1e-12 * math.log(1e8), rel=1e-12)


def test_band_power_of_a_white_floor_is_exact():
    frequency = np.array([10.0, 1e3, 1e5])
    assert datasheet_plots.band_power(frequency, np.full(3, 2e-8)) == pytest.approx(4e-16 * (1e5 - 10.0), rel=1e-12)


def test_noise_figures_of_a_single_pole():
    frequency = np.logspace(0, 8, 161)
    exact = 1e-12 * 10e3 * (math.atan(1e8 / 10e3) - math.atan(1 / 10e3))
    found = datasheet_plots.noise_figures(frequency, pole_density(frequency), 27.0, total=math.sqrt(exact))
    print(f"noise figures {found}")
    assert found["estimated_density_1khz_nv"] == pytest.approx(1e3 / math.sqrt(1.01), rel=1e-9)
    assert found["estimated_rms_uv"] == pytest.approx(math.sqrt(exact) * 1e6, rel=1e-3)
    assert found["band_low_hz"] == pytest.approx(1.0)
    assert found["band_high_hz"] == pytest.approx(1e8)
    assert found["ktc_uv"] == pytest.approx(45.52, abs=0.01)


def test_noise_figures_disagreeing_with_ngspice_fail():
    frequency = np.logspace(0, 8, 161)
    with pytest.raises(FigureError, match="ngspice 130.000 uV rms"):
        datasheet_plots.noise_figures(frequency, pole_density(frequency), 27.0, total=130e-6)


@pytest.mark.parametrize("frequency, message", [(np.logspace(8, 0, 161), "do not rise"), (np.logspace(4, 8, 81), "does not reach 1000 Hz"),
                                                (np.linspace(0, 1e8, 161), "positive frequencies")])
def test_noise_figures_of_a_bad_sweep_fail(frequency, message):
    with pytest.raises(FigureError, match=message):
        datasheet_plots.noise_figures(frequency, pole_density(frequency), 27.0)


def test_noise_figures_of_a_negative_density_fail():
    frequency = np.logspace(0, 8, 161)
    density = pole_density(frequency)
    density[40] = -1e-9
    with pytest.raises(FigureError, match="negative"):
        datasheet_plots.noise_figures(frequency, density, 27.0)


def test_impedance_figures_of_a_resistor_and_the_load():
    frequency = np.logspace(0, 7, 141)
    impedance = 240e3 / (1 + 2j * np.pi * frequency * 240e3 * 2e-12)
    found = datasheet_plots.impedance_figures(frequency, -impedance)
    print(f"impedance figures {found}")
    assert found["zout_low_kohm"] == pytest.approx(240.0, rel=1e-6)
    assert found["low_frequency_hz"] == pytest.approx(1.0)
    for name, spot in datasheet_plots.IMPEDANCE_SPOTS.items():
        assert found[name] == pytest.approx(240.0 / math.hypot(1, 2 * math.pi * spot * 240e3 * 2e-12), rel=1e-6)


def test_impedance_figures_of_a_short_sweep_fail():
    frequency = np.logspace(0, 4, 81)
    with pytest.raises(FigureError, match="does not reach 100000 Hz"):
        datasheet_plots.impedance_figures(frequency, np.full(81, 240e3 + 0j))


# Posts of the new benches

def write_post_run(folder, log, data_name, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    np.savetxt(folder / data_name, np.asarray(rows))
    return folder


@pytest.fixture
def fixed_reference(monkeypatch):
    monkeypatch.setattr(datasheet_plots.figures, "reference_vt0", lambda folder, values, temp_c: 0.213)


def test_noise_post_known_answer(tmp_path, fixed_reference):
    frequency = np.logspace(0, 8, 161)
    exact = math.sqrt(1e-12 * 10e3 * (math.atan(1e8 / 10e3) - math.atan(1 / 10e3)))
    write_post_run(tmp_path, f"raw_out = 2.153e-01\nraw_supply_current = -1.637e-06\nraw_noise_total = {exact:e}\n",
                   "noise.txt", np.column_stack([frequency, pole_density(frequency)]))
    found = datasheet_plots.run_figures("noise", tmp_path, 27.0)
    assert found["out_mv"] == pytest.approx(215.3)
    assert found["supply_current_ua"] == pytest.approx(1.637)
    assert found["estimated_rms_uv"] == pytest.approx(exact * 1e6, rel=1e-3)


def test_noise_post_without_the_ngspice_total_fails(tmp_path, fixed_reference):
    frequency = np.logspace(0, 8, 161)
    write_post_run(tmp_path, "raw_out = 2.153e-01\nraw_supply_current = -1.637e-06\n",
                   "noise.txt", np.column_stack([frequency, pole_density(frequency)]))
    with pytest.raises(FigureError, match="no raw_noise_total"):
        datasheet_plots.run_figures("noise", tmp_path, 27.0)


def test_noise_post_of_a_dead_bias_gives_nothing(tmp_path, fixed_reference):
    write_post_run(tmp_path, "raw_out = 1.0e-03\nraw_supply_current = -1.0e-09\nraw_noise_total = 1e-4\n",
                   "noise.txt", np.ones((3, 2)))
    assert datasheet_plots.run_figures("noise", tmp_path, 27.0) == {}


def test_impedance_post_known_answer(tmp_path, fixed_reference, capsys):
    frequency = np.logspace(0, 7, 141)
    impedance = 240e3 / (1 + 2j * np.pi * frequency * 240e3 * 2e-12)
    write_post_run(tmp_path, "raw_out = 2.153e-01\nraw_supply_current = -1.637e-06\n", "output_impedance.txt",
                   np.column_stack([frequency, impedance.real, impedance.imag]))
    status = datasheet_plots.main(["figures", "output_impedance", "--dir", str(tmp_path), "--temp", "27"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "zout_low_kohm = 240\n" in printed
    assert "zout_1khz_kohm = 239.999\n" in printed
    assert "supply_current_ua = 1.637\n" in printed


def test_impedance_post_of_a_garbled_table_fails(tmp_path, fixed_reference, capsys):
    write_post_run(tmp_path, "raw_out = 2.153e-01\nraw_supply_current = -1.637e-06\n", "output_impedance.txt",
                   np.ones((5, 2)))
    status = datasheet_plots.main(["figures", "output_impedance", "--dir", str(tmp_path), "--temp", "27"])
    assert status == 1
    assert "has 2 columns, expected 3" in capsys.readouterr().err


# Run folders

def test_supply_sweeps_known_answer(tmp_path):
    sweeps = datasheet_plots.read_supply_sweeps(write_supply_runs(tmp_path))
    assert set(sweeps) == set(datasheet_plots.CORNERS)
    assert sweeps["tt"]["figures"]["out_1v2_mv"] == pytest.approx(201.7, abs=1e-3)
    assert sweeps["ff_hot"]["supply"][0] == pytest.approx(0.6)
    assert sweeps["ff_hot"]["supply"][-1] == pytest.approx(1.32)


def test_supply_sweeps_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run at ff_hot"):
        datasheet_plots.read_supply_sweeps(write_supply_runs(tmp_path, corners=("tt", "ss_cold")))


def test_run_without_live_bias_fails(tmp_path):
    write_supply_runs(tmp_path)
    (tmp_path / "spec" / "supply_sweep" / "ss_cold" / "post.log").write_text(
        "datasheet_plots: no figures, the bias is not live: supply current 0.001 uA is below 0.90 uA\n")
    with pytest.raises(DatasheetError, match="the bias was not live"):
        datasheet_plots.read_supply_sweeps(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_supply_runs(tmp_path)
    with open(tmp_path / "spec" / "supply_sweep" / "tt" / "supply_sweep.txt", "a") as stream:
        stream.write("1.0e-3 0.6 1.0e-3\n")
    with pytest.raises(DatasheetError, match="has 3 columns, expected 6"):
        datasheet_plots.read_supply_sweeps(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_psrr_runs(tmp_path)
    with open(tmp_path / "spec" / "psrr_sweep" / "ff_hot" / "post.log", "a") as stream:
        stream.write("worst_db = -3O\n")
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet_plots.read_psrr_sweeps(tmp_path)


def test_psrr_sweeps_known_answer(tmp_path):
    sweeps = datasheet_plots.read_psrr_sweeps(write_psrr_runs(tmp_path))
    assert sweeps["ss_cold"]["gain_db"][40] == pytest.approx(-60.0)
    assert sweeps["ss_cold"]["frequency"][40] == pytest.approx(1e3)


def test_startup_waves_known_answer(tmp_path):
    waves = datasheet_plots.read_startup_waves(write_startup_runs(tmp_path))
    assert len(waves) == 9
    wave = waves[("ss_cold", 1e-3)]
    assert wave["figures"]["ramp_us"] == pytest.approx(1000.0)
    assert wave["supply"][-1] == pytest.approx(1.2)
    assert wave["out"][-1] == pytest.approx(CORNER_LEVELS["ss_cold"], rel=1e-3)


def test_startup_waves_missing_ramp_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run at tt 10000 us"):
        datasheet_plots.read_startup_waves(write_startup_runs(tmp_path, ramps=(10e-6, 1e-3)))


def test_noise_runs_known_answer(tmp_path):
    found = datasheet_plots.read_noise_runs(write_noise_runs(tmp_path))
    assert found["ff_hot"]["estimated_density_1khz_nv"] == pytest.approx(995.037, abs=1e-3)
    assert found["tt"]["ktc_uv"] == pytest.approx(45.5193, abs=1e-4)


def test_noise_runs_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run at ss_cold"):
        datasheet_plots.read_noise_runs(write_noise_runs(tmp_path, corners=("tt", "ff_hot")))


def test_noise_runs_without_a_figure_fail(tmp_path):
    write_noise_runs(tmp_path)
    post = tmp_path / "spec" / "noise" / "tt" / "post.log"
    post.write_text(post.read_text().replace("estimated_rms_uv", "rms_uv"))
    with pytest.raises(DatasheetError, match="no estimated_rms_uv"):
        datasheet_plots.read_noise_runs(tmp_path)


def test_impedance_runs_known_answer(tmp_path):
    found = datasheet_plots.read_impedance_runs(write_impedance_runs(tmp_path))
    assert found["ss_cold"]["zout_low_kohm"] == pytest.approx(240.0)
    assert found["ss_cold"]["zout_100khz_kohm"] == pytest.approx(240.0 / math.hypot(1, 2 * math.pi * 0.048), rel=1e-5)


def test_impedance_runs_garbled_figure_fails(tmp_path):
    write_impedance_runs(tmp_path)
    with open(tmp_path / "spec" / "output_impedance" / "tt" / "post.log", "a") as stream:
        stream.write("zout_1khz_kohm = 24O\n")
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet_plots.read_impedance_runs(tmp_path)


# Mismatch record

def test_mismatch_known_answer(tmp_path):
    values = datasheet_plots.read_mismatch(write_mismatch(tmp_path / "record.txt", [200.0, 204.5, 199.0, 201.25]))
    assert list(values) == [200.0, 204.5, 199.0, 201.25]


def test_mismatch_garbled_sample_fails(tmp_path):
    write_mismatch(tmp_path / "record.txt", [200.0, 204.5, 199.0, 201.25], extra="sample 5 = 2OO.1\n")
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet_plots.read_mismatch(tmp_path / "record.txt")


def test_mismatch_missing_sample_fails(tmp_path):
    path = write_mismatch(tmp_path / "record.txt", [200.0, 204.5, 199.0, 201.25])
    path.write_text(path.read_text().replace("sample 3 = 199\n", ""))
    with pytest.raises(DatasheetError, match=r"samples \[3\] are missing"):
        datasheet_plots.read_mismatch(path)


def test_mismatch_record_without_samples_fails(tmp_path):
    path = write_mismatch(tmp_path / "record.txt", [200.0, 204.5, 199.0, 201.25])
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("sample ")))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet_plots.read_mismatch(path)


def test_mismatch_summary_disagreeing_with_samples_fails(tmp_path):
    with pytest.raises(DatasheetError, match="the record says"):
        datasheet_plots.read_mismatch(write_mismatch(tmp_path / "record.txt", [200.0, 204.5, 199.0, 201.25], mean=210.0))


# Whole command

def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_draws_every_figure(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_supply_runs(runs / "supply_sweep")
    write_psrr_runs(runs / "psrr_sweep")
    write_startup_runs(runs / "startup_wave")
    write_noise_runs(runs / "noise")
    write_impedance_runs(runs / "output_impedance")
    rng = np.random.default_rng(1)
    write_mismatch(tmp_path / "record.txt", 201.9 + 2.3 * rng.standard_normal(200))
    out = tmp_path / "doc"
    out.mkdir()
    status = datasheet_plots.main(["plot", "--values", str(write_errors(tmp_path / "values.csv")), "--runs", str(runs),
                                   "--mismatch", str(tmp_path / "record.txt"), "--out", str(out)])
    assert status == 0
    for name in ("error", "supply", "psrr", "startup", "mismatch"):
        assert png_size(out / f"datasheet_{name}.png") == (800, 500)
    printed = capsys.readouterr().out
    assert "tt: supply rejection -60.0 dB at 1 kHz" in printed
    assert "mismatch: 200 samples" in printed
    assert "tt: estimated output noise 995 nV/sqrt(Hz) at 1 kHz" in printed
    assert "ff_hot: output impedance 240 kohm at 1 Hz" in printed


def test_plot_fails_on_a_missing_run_folder(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    status = datasheet_plots.main(["plot", "--values", str(write_errors(tmp_path / "values.csv")), "--runs", str(tmp_path / "runs"),
                                   "--mismatch", str(tmp_path / "record.txt"), "--out", str(out)])
    assert status == 1
    assert "supply_sweep: no such folder" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_post_fails_on_an_empty_run_folder(tmp_path, capsys):
    status = datasheet_plots.main(["figures", "psrr_sweep", "--dir", str(tmp_path), "--temp", "27"])
    assert status == 1
    assert "run.log: no such file" in capsys.readouterr().err
