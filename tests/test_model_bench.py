# Model bench tests

import math
import re

import numpy as np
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
    params = {"vt0_nom": 0.2, "kt": -0.6e-3, "kt2": -1e-6, "e": 0.01, "s": 0.002, "vos": 0.0005, "vstart": 0.9}
    expected = (0.2 - 0.6e-3 * 58 - 1e-6 * 58**2) * 1.01 + 0.002 * 0.12 + 0.0005
    assert model_bench.model_output(params, 85.0, 1.32) == pytest.approx(expected, rel=1e-12)


def test_model_output_falls_below_the_start_edge():
    params = {"vt0_nom": 0.2, "kt": 0.0, "kt2": 0.0, "e": 0.0, "s": 0.0, "vos": 0.0, "vstart": 0.9}
    assert model_bench.model_output(params, 27.0, 0.9) == pytest.approx(0.99 * 0.2, rel=1e-9)
    assert model_bench.model_output(params, 27.0, 0.6) < 1e-9
    assert model_bench.model_output(params, 27.0, 1.0) == pytest.approx(0.2, rel=1e-6)


def doublet(frequency, gm, tau, cout, share=0.5):
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = gm * (1 - share) + gm * share / (1 + 1j * omega * tau) + 1j * omega * cout
    common = np.full(len(omega), share, dtype=complex)
    mirror = common * 1.4 / (1 + 1j * omega * tau)
    return admittance, common, mirror


def test_stage_terms_recover_a_known_follower():
    print("output stage of a synthetic five-transistor follower")
    frequency = 10.0 ** np.arange(1, 7.01, 0.1)
    found = model_bench.stage_terms(frequency, *doublet(frequency, 4.2e-6, 150e-9, 240e-15))
    assert found["gm"] == pytest.approx(4.2e-6, rel=1e-3)
    assert found["tau"] == pytest.approx(150e-9, rel=1e-6)
    assert found["cout"] == pytest.approx(240e-15, rel=1e-6)


def test_stage_terms_refuse_bad_runs():
    frequency = 10.0 ** np.arange(1, 7.01, 0.1)
    admittance, common, mirror = doublet(frequency, 4.2e-6, 150e-9, 240e-15)
    with pytest.raises(ModelError, match="monotonically"):
        model_bench.stage_terms(frequency[::-1], admittance, common, mirror)
    with pytest.raises(ModelError, match="differ in length"):
        model_bench.stage_terms(frequency[:-1], admittance, common, mirror)
    with pytest.raises(ModelError, match="no point at"):
        model_bench.stage_terms(frequency[:50], admittance[:50], common[:50], mirror[:50])
    with pytest.raises(ModelError, match="not positive"):
        model_bench.stage_terms(frequency, -admittance, common, mirror)
    with pytest.raises(ModelError, match="lags"):
        model_bench.stage_terms(frequency, admittance, common, np.conj(mirror))
    broken = admittance.copy()
    broken[5] = complex("nan")
    with pytest.raises(ModelError, match="not finite"):
        model_bench.stage_terms(frequency, broken, common, mirror)


def test_relative_error_known_answer_and_refusal():
    assert model_bench.relative_pct(2.5e-6, 2.0e-6, "recovery") == pytest.approx(25.0)
    assert model_bench.relative_pct(1.5e-6, 2.0e-6, "recovery") == pytest.approx(-25.0)
    with pytest.raises(ModelError, match="not positive"):
        model_bench.relative_pct(1.0, 0.0, "dip")


@pytest.mark.parametrize("text", [None, "warm", "nan"])
def test_corner_temperature_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(ModelError):
        model_bench.corner_temperature(text)


def test_corner_temperature_reads_a_number():
    assert model_bench.corner_temperature("85") == 85.0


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
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    folder = ["--dir", str(tmp_path), "--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice")]
    assert model_bench.main(folder) == 2
    assert model_bench.main(folder + ["--corner", "tt"]) == 1
    assert model_bench.main(folder + ["--corner", "tt", "--temp", "27"]) == 1
    assert model_bench.main(folder + ["--corner", "tt", "--temp", "27", "--jobs", "0"]) == 1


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


def fitted():
    return {"vt0_nom": 0.2, "kt": -0.6e-3, "kt2": -1e-6, "e": 0.003, "s": 60e-6, "vos": 0.4e-3, "gm": 4e-6,
            "itail": 0.28e-6, "tau": 150e-9, "cout": 0.25e-12, "idd": 1.8e-6, "vstart": 0.9, "vedge": 0.01,
            "ileak": 1e-9}


def test_report_prints_every_parameter_and_the_reconnect(capsys):
    print("report of a one-point comparison")
    result = {
        "params": fitted(),
        "model": {(27.0, 1.2): 0.2012},
        "transistors": {(27.0, 1.2): 0.2010},
        "switched": {"transistors": {"dip": 0.185, "recovery": 2.3e-6, "final": 0.215},
                     "model": {"dip": 0.180, "recovery": 2.76e-6, "final": 0.215}},
        "below": {"out": 1e-12, "current": 1e-9},
    }
    text = model_bench.report(result, "tt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("model_bench"))
    assert float(printed["tau_ns"]) == pytest.approx(150.0)
    assert float(printed["error_pct"]) == pytest.approx(0.2 / 201.0 * 100, rel=1e-4)
    assert float(printed["reconnect_dip_error_pct"]) == pytest.approx(5 / 185 * 100, rel=1e-4)
    assert float(printed["reconnect_recovery_error_pct"]) == pytest.approx(20.0, rel=1e-4)
    assert float(printed["vstart_v"]) == pytest.approx(0.9)
    assert ".model lacvt_tt lacvt" in text


def test_card_holds_every_parameter_of_the_model_file():
    print("card against the parameters of model/lacvt.va")
    text = model_bench.card(fitted(), "ss_cold")
    written = dict(line[2:].split("=") for line in text.splitlines() if line.startswith("+ "))
    declared = re.findall(r"parameter real (\w+) =", model_bench.MODEL.read_text())
    assert list(written) == declared
    assert float(written["itail"]) == pytest.approx(0.28e-6)
    assert text.splitlines()[1] == ".model lacvt_ss_cold lacvt"


def test_card_refuses_a_missing_parameter():
    params = fitted()
    del params["gm"]
    with pytest.raises(ModelError, match="gm"):
        model_bench.card(params, "tt")
