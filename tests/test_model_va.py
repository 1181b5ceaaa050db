# Verilog-A model tests

import math
import subprocess
from pathlib import Path

import pytest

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
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().startswith("result_"):
            values[fields[0].strip()] = float(fields[1])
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


def test_single_pole_settling(tmp_path, compiled):
    values = simulate(tmp_path, compiled, {
        "model": "vt0_nom=0.2 kt=0 kt2=0 e=0 s=0 vos=0 tau=1u",
        "circuit": "vsup vdd 0 dc 1.2\nn1 vdd 0 out fit\ncload out 0 2p",
        "control": "tran 10n 5u 0 10n uic\nmeas tran result_one_tau find v(out) at=1u\n"
                   "meas tran result_five_tau find v(out) at=5u",
    })
    assert values["result_one_tau"] == pytest.approx(0.2 * (1 - math.exp(-1)), rel=2e-3)
    assert values["result_five_tau"] == pytest.approx(0.2 * (1 - math.exp(-5)), rel=2e-3)
