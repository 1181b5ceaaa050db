# ADC reconnect recovery tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gmid
import reconnect
from figures import FigureError

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "reconnect.py"

EDGE = 1e-3
FINAL = 0.2186


def exponential_record(start, tau=2e-6, edge=EDGE, stop=3e-3, points=200001):
    # Settled before the edge, then a jump to start and an exponential return
    before = np.linspace(0.0, edge, points // 2, endpoint=False)
    after = np.linspace(0.0, stop - edge, points - points // 2)
    out = np.concatenate([np.full_like(before, FINAL), FINAL + (start - FINAL) * np.exp(-after / tau)])
    return np.concatenate([before, edge + after]), out


def expected_recovery(start, tau=2e-6):
    return tau * math.log(abs(start - FINAL) / (reconnect.BAND * FINAL))


@pytest.mark.parametrize("start", [0.0150, 0.2000])
def test_recovery_from_below(start):
    print(f"exponential recovery from {start * 1e3:.1f} mV")
    recovery, dip, final = reconnect.recovery(*exponential_record(start), EDGE)
    assert recovery == pytest.approx(expected_recovery(start), rel=1e-3)
    assert dip == pytest.approx(FINAL - start, rel=1e-6)
    assert final == pytest.approx(FINAL, rel=1e-6)


def test_recovery_from_above_has_no_dip():
    recovery, dip, _ = reconnect.recovery(*exponential_record(0.2600), EDGE)
    assert recovery == pytest.approx(expected_recovery(0.2600), rel=1e-3)
    assert dip == pytest.approx(0.0, abs=1e-9)


def test_recovery_counts_from_the_edge_not_the_record_start():
    print("edge moved from 1 ms to 2 ms")
    early, _, _ = reconnect.recovery(*exponential_record(0.0150, edge=1e-3), 1e-3)
    late, _, _ = reconnect.recovery(*exponential_record(0.0150, edge=2e-3), 2e-3)
    assert early == pytest.approx(late, rel=1e-3)
    assert early < 1e-4


def test_recovery_scales_with_the_time_constant():
    fast, _, _ = reconnect.recovery(*exponential_record(0.0150, tau=1e-6), EDGE)
    slow, _, _ = reconnect.recovery(*exponential_record(0.0150, tau=2e-6), EDGE)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_recovery_waits_for_a_late_excursion():
    print("a second excursion 100 us after the edge")
    time, out = exponential_record(0.0150)
    late = (time > EDGE + 100e-6) & (time < EDGE + 110e-6)
    out = np.where(late, FINAL * 1.05, out)
    recovery, _, _ = reconnect.recovery(time, out, EDGE)
    assert recovery == pytest.approx(110e-6, rel=1e-3)


def test_recovery_refuses_an_unsettled_record():
    time, out = exponential_record(0.0150, tau=1e-3)
    with pytest.raises(FigureError, match="does not stay within"):
        reconnect.recovery(time, out, EDGE)


def test_recovery_refuses_a_record_without_a_disturbance():
    time = np.linspace(0.0, 3e-3, 1001)
    with pytest.raises(FigureError, match="never leaves"):
        reconnect.recovery(time, np.full_like(time, FINAL), EDGE)


def test_recovery_refuses_an_edge_outside_the_record():
    time, out = exponential_record(0.0150)
    with pytest.raises(FigureError, match="starts at"):
        reconnect.recovery(time, out, -1e-3)
    with pytest.raises(FigureError, match="points after"):
        reconnect.recovery(time, out, 5e-3)


def write_run(folder, time, out, switch_time=EDGE, supply_current=-2.0e-6):
    # Run log, reference sweep and record as the deck writes them
    folder.mkdir(parents=True, exist_ok=True)
    phi_t = gmid.thermal_voltage(27.0)
    gate = np.arange(-0.2, 1.0001, 1e-3)
    forward = np.array([gmid.uicm_level((volts - FINAL) / (1.22 * phi_t)) for volts in gate])
    reverse = np.array([gmid.uicm_level((volts - FINAL) / (1.22 * phi_t) - 0.5) for volts in gate])
    current = 197e-9 * 1.32 * (forward - reverse) + 1e-16
    np.savetxt(folder / "reference.txt", np.column_stack([gate, -current]))
    np.savetxt(folder / "reconnect.txt", np.column_stack([time, out]))
    lines = [f"raw_switch_time = {switch_time!r}", f"raw_out = {FINAL!r}",
             f"raw_supply_current = {supply_current!r}", f"raw_reference_vds = {phi_t / 2:.9e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--temp", "27"],
                          capture_output=True, text=True)


def test_cli_prints_the_figures(tmp_path):
    print("reconnect command on a synthetic run folder")
    time, out = exponential_record(0.0150, points=20001)
    write_run(tmp_path, time, out)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["recovery_us"]) == pytest.approx(expected_recovery(0.0150) * 1e6, rel=1e-2)
    assert float(printed["dip_mv"]) == pytest.approx((FINAL - 0.0150) * 1e3, rel=1e-4)


def test_cli_fails_on_a_missing_record(tmp_path):
    write_run(tmp_path, *exponential_record(0.0150, points=2001))
    (tmp_path / "reconnect.txt").unlink()
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_cli_fails_on_a_garbled_record(tmp_path):
    write_run(tmp_path, *exponential_record(0.0150, points=2001))
    with open(tmp_path / "reconnect.txt", "a") as record:
        record.write("3.1e-3 nan(ind)\n")
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert "cannot measure" in done.stderr


def test_cli_fails_on_a_dead_bias(tmp_path):
    write_run(tmp_path, *exponential_record(0.0150, points=2001), supply_current=-3e-9)
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert "not live" in done.stderr


def test_cli_fails_without_the_switch_time(tmp_path):
    write_run(tmp_path, *exponential_record(0.0150, points=2001))
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("raw_switch_time")))
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert "raw_switch_time" in done.stderr
