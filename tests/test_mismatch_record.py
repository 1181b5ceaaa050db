# Mismatch record tests

import statistics
import subprocess
import sys
from pathlib import Path

import pytest

import mismatch_record

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "mismatch_record.py"
POINT = "tt_ramp_10u_temp_27.0_vdd_1.2"


def write_samples(folder, values, nominal=218.0):
    # Nominal run and numbered samples as signoff sim leaves them
    runs = folder / "spec" / "vt0"
    for name, value in [(POINT, nominal)] + [(f"{POINT}_sample_{k}", v) for k, v in enumerate(values, start=1)]:
        (runs / name).mkdir(parents=True)
        (runs / name / "post.log").write_text(f"figures: vt0 in {name}, reference 219.04 mV\noutput_mv = {value}\nerror_pct = 0.1\n")
    return folder


@pytest.mark.parametrize("values, sample, deviation", [
    ([100.0, 103.0, 99.0, 106.0], 4, 4.0),
    ([106.0, 99.0, 103.0, 100.0], 1, 4.0),
    ([100.0, 96.0, 101.0, 103.0], 2, -4.0),
    ([103.0, 101.0, 96.0, 100.0], 3, -4.0),
])
def test_summary_known_answer(tmp_path, values, sample, deviation):
    print(f"four samples {values}")
    found = mismatch_record.summary(mismatch_record.collect(write_samples(tmp_path, values), "vt0", "output_mv", 4))
    mean = statistics.fmean(values)
    assert found["samples"] == 4
    assert found["mean"] == pytest.approx(mean)
    assert found["sigma"] == pytest.approx(statistics.stdev(values))
    assert found["sigma_over_mean"] == pytest.approx(statistics.stdev(values) / mean)
    assert found["largest_deviation"] == pytest.approx(deviation)
    assert found["largest_deviation_pct"] == pytest.approx(deviation / mean * 100)
    assert found["largest_deviation_sample"] == sample


def test_nominal_run_is_not_a_sample(tmp_path):
    found = mismatch_record.summary(mismatch_record.collect(write_samples(tmp_path, [100.0, 102.0], nominal=500.0), "vt0", "output_mv", 2))
    assert found["mean"] == pytest.approx(101.0)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [100.0, 102.0, 98.0])
    with pytest.raises(mismatch_record.RecordError, match=r"\[4\] are missing"):
        mismatch_record.collect(tmp_path, "vt0", "output_mv", 4)


def test_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, [100.0, 102.0, 98.0])
    (tmp_path / "spec" / "vt0" / f"{POINT}_sample_2" / "post.log").write_text("figures: no figures, the bias is not live\n")
    with pytest.raises(mismatch_record.RecordError, match="0 lines give output_mv"):
        mismatch_record.collect(tmp_path, "vt0", "output_mv", 3)


def run_cli(folder, samples):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--samples", str(samples)],
                          capture_output=True, text=True)


def test_cli_prints_the_spread(tmp_path):
    done = run_cli(write_samples(tmp_path, [100.0, 103.0, 99.0, 106.0]), 4)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["largest_deviation"]) == pytest.approx(4.0)
    assert int(printed["largest_deviation_sample"]) == 4


def test_cli_prints_every_sample_in_order(tmp_path):
    values = [100.0, 103.0, 99.0, 106.0, 101.5, 98.25, 102.0, 100.5, 97.0, 104.125, 99.5]
    print(f"{len(values)} samples, so that sample 10 sorts after sample 9")
    done = run_cli(write_samples(tmp_path, values), len(values))
    assert done.returncode == 0, done.stderr
    samples = [line for line in done.stdout.splitlines() if line.startswith("sample ")]
    assert samples == [f"sample {k} = {v:g}" for k, v in enumerate(values, start=1)]

    # The samples come after the summary, which ends with the largest deviation
    lines = done.stdout.splitlines()
    assert lines.index(samples[0]) > lines.index(next(line for line in lines if line.startswith("largest_deviation_sample")))


def test_cli_fails_on_garbled_and_absent_runs(tmp_path):
    write_samples(tmp_path, [100.0, 102.0])
    (tmp_path / "spec" / "vt0" / f"{POINT}_sample_1" / "post.log").write_text("output_mv = 1O0.0\n")
    done = run_cli(tmp_path, 2)
    assert done.returncode == 1
    assert "not a number" in done.stderr
    done = run_cli(tmp_path / "absent", 2)
    assert done.returncode == 1
    assert "no such folder" in done.stderr
