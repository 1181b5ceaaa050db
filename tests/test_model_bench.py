# Model bench tests

import re

import pytest

import model_bench
from model_bench import ModelError


def test_temperature_law_recovers_a_quadratic():
    temps = [0.0, 27.0, 55.0, 85.0]
    vt0s = [0.2014 - 0.61e-3 * (t - 27) - 0.85e-6 * (t - 27) ** 2 for t in temps]
    law = model_bench.temperature_law(temps, vt0s)
    assert law["vt0_nom"] == pytest.approx(0.2014, abs=1e-9)
    assert law["kt"] == pytest.approx(-0.61e-3, rel=1e-6)
    assert law["kt2"] == pytest.approx(-0.85e-6, rel=1e-6)


@pytest.mark.parametrize("temps, vt0s", [
    ([0.0, 85.0], [0.22, 0.16]),
    ([0.0, 0.0, 85.0, 85.0], [0.22, 0.22, 0.16, 0.16]),
    ([0.0, 27.0, 85.0], [0.22, 0.20]),
    ([0.0, 27.0, 85.0], [0.22, float("nan"), 0.16]),
])
def test_temperature_law_refuses_bad_input(temps, vt0s):
    with pytest.raises(ModelError):
        model_bench.temperature_law(temps, vt0s)


def test_circuit_terms_known_answer():
    core = {1.08: 0.2010, 1.2: 0.2012, 1.32: 0.2013}
    offset = {1.08: 0.0004, 1.2: 0.0004, 1.32: 0.00046}
    terms = model_bench.circuit_terms(0.2000, core, offset)
    assert terms["e"] == pytest.approx(0.006)
    assert terms["vos"] == pytest.approx(0.0004)
    assert terms["s"] == pytest.approx((0.20176 - 0.2014) / 0.24)


def test_circuit_terms_needs_every_supply():
    core = {1.08: 0.2010, 1.32: 0.2013}
    offset = {1.08: 0.0004, 1.2: 0.0004, 1.32: 0.0004}
    with pytest.raises(ModelError, match="1.2 V"):
        model_bench.circuit_terms(0.2, core, offset)
    with pytest.raises(ModelError, match="not positive"):
        model_bench.circuit_terms(0.0, {**core, 1.2: 0.2}, offset)


def test_model_output_follows_the_equation():
    params = {"vt0_nom": 0.2, "kt": -0.6e-3, "kt2": -1e-6, "e": 0.01, "s": 0.002, "vos": 0.0005}
    expected = (0.2 - 0.6e-3 * 58 - 1e-6 * 58**2) * 1.01 + 0.002 * 0.12 + 0.0005
    assert model_bench.model_output(params, 85.0, 1.32) == pytest.approx(expected, rel=1e-12)


def test_errors_known_answer():
    errors = model_bench.errors_pct({(27.0, 1.08): 0.202}, {(27.0, 1.08): 0.200})
    assert errors[(27.0, 1.08)] == pytest.approx(1.0)


def test_errors_need_the_same_points():
    with pytest.raises(ModelError):
        model_bench.errors_pct({(27.0, 1.08): 0.2}, {(85.0, 1.08): 0.2})
    with pytest.raises(ModelError):
        model_bench.errors_pct({}, {})
    with pytest.raises(ModelError):
        model_bench.errors_pct({(27.0, 1.08): 0.2}, {(27.0, 1.08): 0.0})


@pytest.mark.parametrize("errors, expected", [
    ({(0.0, 1.08): 0.3, (85.0, 1.08): -0.5}, (85.0, 1.08)),
    ({(0.0, 1.08): -0.5, (85.0, 1.08): 0.3}, (0.0, 1.08)),
    ({(0.0, 1.08): 0.2, (85.0, 1.32): 0.7}, (85.0, 1.32)),
    ({(0.0, 1.08): 0.7, (85.0, 1.32): 0.2}, (0.0, 1.08)),
])
def test_worst_takes_the_largest_magnitude_in_either_order(errors, expected):
    point, error = model_bench.worst(errors)
    assert point == expected
    assert error == errors[expected]


def test_worst_needs_an_error():
    with pytest.raises(ModelError):
        model_bench.worst({})


def test_values_of_reads_and_refuses(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("raw_low = 2.0100000000e-01\nraw_high = 2.0120000000e-01\n")
    assert model_bench.values_of(log, "raw_low", "raw_high") == [0.201, 0.2012]

    with pytest.raises(ModelError, match="raw_mid"):
        model_bench.values_of(log, "raw_mid")
    log.write_text("raw_low = nonsense\n")
    with pytest.raises(ModelError):
        model_bench.values_of(log, "raw_low")
    with pytest.raises(ModelError):
        model_bench.values_of(tmp_path / "missing.log", "raw_low")


def test_failed_simulation_raises(tmp_path):
    deck = "* failing measure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas dc raw_x avg v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ModelError):
        model_bench.run_deck(tmp_path, "failing", deck)


def test_main_needs_its_run_folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert model_bench.main(["--dir", str(tmp_path), "--header", str(tmp_path / "none.spice"),
                             "--netlist", str(tmp_path / "none.spice")]) == 1


def test_model_parameter_reads_the_model_file():
    print("time constant of the committed model")
    text = model_bench.MODEL.read_text()
    declared = re.search(r"parameter real tau = ([0-9.e+-]+)", text).group(1)
    assert model_bench.model_parameter("tau") == pytest.approx(float(declared), rel=1e-12)
    assert model_bench.model_parameter("vdd_nom") == pytest.approx(1.2)


@pytest.mark.parametrize("written, expected", [("0.5e-6", 0.5e-6), ("2.5u", 2.5e-6), ("40n", 40e-9), ("3", 3.0)])
def test_model_parameter_known_answers(tmp_path, written, expected):
    model = tmp_path / "lacvt.va"
    model.write_text(f"    parameter real taul = 9.0;\n    parameter real tau = {written} from (0:inf);\n")
    assert model_bench.model_parameter("tau", model) == pytest.approx(expected, rel=1e-12)


def test_model_parameter_refuses_garbled_and_missing(tmp_path):
    model = tmp_path / "lacvt.va"
    model.write_text("    parameter real tau = fast from (0:inf);\n")
    with pytest.raises(ModelError, match="no number"):
        model_bench.model_parameter("tau", model)
    model.write_text("    parameter real idd = 1.8e-6;\n")
    with pytest.raises(ModelError, match="no real parameter tau"):
        model_bench.model_parameter("tau", model)
    with pytest.raises(ModelError, match="no such file"):
        model_bench.model_parameter("tau", tmp_path / "absent.va")


def test_report_prints_the_time_constant(capsys):
    print("report of a one-point comparison")
    params = {"vt0_nom": 0.2, "kt": -0.6e-3, "kt2": -1e-6, "e": 0.003, "s": 60e-6, "vos": 0.4e-3, "idd": 1.8e-6}
    model_bench.report(params, {(27.0, 1.2): 0.2012}, {(27.0, 1.2): 0.2010})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tau_us"]) == pytest.approx(model_bench.model_parameter("tau") * 1e6)
    assert float(printed["error_pct"]) == pytest.approx(0.2 / 201.0 * 100, rel=1e-4)
