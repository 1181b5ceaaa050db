# Verilog-A model tests

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

MODEL = Path(__file__).resolve().parents[1] / "model" / "lacvt.va"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "lacvt.osdi"
    print(f"compiling {MODEL.name}", flush=True)
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


def simulate(folder, osdi, body):
    deck = folder / "deck.sp"
    deck.write_text(f"* lacvt model test\n.model fit lacvt {body['model']}\n{body['circuit']}\n"
                    f".control\npre_osdi {osdi}\n{body['control']}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].startswith("result_") and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    return values


def test_output_follows_the_equation(tmp_path, compiled):
    params = "vt0_nom=0.2 kt=-0.6m kt2=-1u e=0.01 s=2m vos=0.5m idd=1.5u"
    values = simulate(tmp_path, compiled, {
        "model": params,
        "circuit": "vsup vdd 0 dc 1.32\nn1 vdd 0 out fit",
        "control": "option temp=85\nop\nlet result_out = v(out)\nlet result_idd = -i(vsup)\n"
                   "print result_out result_idd",
    })
    expected = (0.2 - 0.6e-3 * 58 - 1e-6 * 58**2) * 1.01 + 2e-3 * 0.12 + 0.5e-3
    assert values["result_out"] == pytest.approx(expected, rel=1e-6)
    assert values["result_idd"] == pytest.approx(1.5e-6, rel=1e-6)


def test_out_falls_to_zero_below_the_start_edge(tmp_path, compiled):
    print("model at 0.6 V, below its start edge")
    values = simulate(tmp_path, compiled, {
        "model": "vt0_nom=0.2 vstart=0.9 ileak=2n idd=1.5u",
        "circuit": "vsup vdd 0 dc 0.6\nn1 vdd 0 out fit\ncload out 0 2p",
        "control": "op\nlet result_out = v(out)\nlet result_current = -i(vsup)\nprint result_out result_current\n"
                   "alter vsup dc=0.9\nop\nlet result_edge = v(out)\nprint result_edge",
    })
    assert abs(values["result_out"]) < 1e-6
    assert values["result_current"] == pytest.approx(2e-9, rel=1e-3)
    assert values["result_edge"] == pytest.approx(0.99 * 0.2 * 1.00995, rel=2e-3)


def follower(time, target, gm, itail, load):
    """Output of a tail-limited transconductor charging its load from zero, with no mirror delay."""
    solution = solve_ivp(lambda t, v: [itail * np.tanh(gm * (target - v[0]) / itail) / load],
                         (0.0, time[-1]), [0.0], t_eval=time, rtol=1e-9, atol=1e-12)
    return solution.y[0]


def test_output_stage_slews_at_the_tail_current_and_settles_through_gm(tmp_path, compiled):
    print("model charging 2 pF from zero")
    values = simulate(tmp_path, compiled, {
        "model": "vt0_nom=0.2 kt=0 kt2=0 e=0 s=0 vos=0 gm=4u itail=0.3u tau=1n cout=0 idd=1.5u",
        "circuit": "vsup vdd 0 dc 1.2\nn1 vdd 0 out fit\ncload out 0 2p",
        "control": "tran 5n 3u 0 5n uic\nmeas tran result_half find v(out) at=0.5u\n"
                   "meas tran result_late find v(out) at=2u\nmeas tran result_current avg i(vsup) from=0.1u to=0.5u",
    })
    expected = follower(np.array([0.0, 0.5e-6, 2e-6]), 0.2, 4e-6, 0.3e-6, 2e-12)
    assert values["result_half"] == pytest.approx(expected[1], rel=5e-3)
    assert values["result_late"] == pytest.approx(expected[2], rel=5e-3)
    assert -values["result_current"] == pytest.approx(1.5e-6, rel=1e-3)


def test_mirror_pole_delays_the_sink(tmp_path, compiled):
    print("model pulled down from above its target")
    values = simulate(tmp_path, compiled, {
        "model": "vt0_nom=0.2 kt=0 kt2=0 e=0 s=0 vos=0 gm=4u itail=0.3u tau=100n cout=0",
        "circuit": "vsup vdd 0 dc 1.2\nn1 vdd 0 out fit\ncload out 0 2p ic=0.4",
        "control": "tran 5n 3u 0 5n uic\nmeas tran result_early find v(out) at=0.2u\n"
                   "meas tran result_final find v(out) at=3u",
    })
    reference = follower(np.array([0.0, 0.2e-6]), -0.2, 4e-6, 0.3e-6, 2e-12)
    assert 0.4 + reference[1] < values["result_early"] < 0.4
    assert values["result_final"] == pytest.approx(0.2, abs=2e-3)


CARDS = MODEL.parent / "lacvt_cards.lib"


def test_every_committed_card_loads_and_holds_every_parameter(tmp_path, compiled):
    print(f"cards in {CARDS.name}")
    text = CARDS.read_text()
    declared = re.findall(r"parameter real (\w+) =", MODEL.read_text())
    cards = re.findall(r"^\.model (lacvt_\w+) lacvt\n((?:\+ .*\n)+)", text, flags=re.MULTILINE)
    assert [name for name, _ in cards] == ["lacvt_tt", "lacvt_ss_cold", "lacvt_ff_hot"]
    for name, body in cards:
        assert [line[2:].split("=")[0] for line in body.splitlines()] == declared, name

    # Load each card at 1.2 V and read out
    circuit = f".include {CARDS}\n" + "\n".join(
        f"vsup_{name} vdd_{name} 0 dc 1.2\nn_{name} vdd_{name} 0 out_{name} {name}" for name, _ in cards)
    control = "op\n" + "\n".join(f"let result_{name} = v(out_{name})\nprint result_{name}" for name, _ in cards)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* lacvt cards\n{circuit}\n.control\npre_osdi {compiled}\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {fields[0]: float(fields[2]) for fields in (line.split() for line in result.stdout.splitlines())
              if len(fields) >= 3 and fields[0].startswith("result_") and fields[1] == "="}
    assert 0.23 < values["result_lacvt_ss_cold"] < 0.28
    assert 0.19 < values["result_lacvt_tt"] < 0.24
    assert 0.16 < values["result_lacvt_ff_hot"] < 0.21
