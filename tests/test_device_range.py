# Device sizes inside the kit's model range

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMIT_UM = 10.0
DEVICE = re.compile(r"^x\S+(?:\s+\S+){4}\s+sg13_lv_(?:nmos|pmos)\b(?P<params>.*)$", re.I | re.M)


def size_um(params, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", params)
    if match is None:
        raise ValueError(f"no {key}= in um: {params.strip()}")
    return float(match.group(1))


def out_of_range(text):
    """Devices whose L or finger W is over the model range, as (line, reason)."""
    found = []
    for match in DEVICE.finditer(text):
        params = match.group("params")
        fingers = re.search(r"\bng=(\d+)\b", params)
        finger_w = size_um(params, "w") / (int(fingers.group(1)) if fingers else 1)
        length = size_um(params, "l")
        if length > LIMIT_UM or finger_w > LIMIT_UM:
            found.append((match.group(0).strip(), f"L {length:g} um, finger W {finger_w:g} um"))
    return found


def sources():
    netlists = ROOT / "build" / "netlist"
    files = sorted(netlists.glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp*")) + [ROOT / "spice" / "lacvt.spice"]
    if not list(netlists.glob("*.spice")):
        pytest.fail(f"{netlists}: no netlists; run make netlist first")
    return files


@pytest.mark.parametrize("path", sources(), ids=lambda path: path.name)
def test_every_device_in_range(path):
    print(f"checking {path.relative_to(ROOT)}")
    assert out_of_range(path.read_text()) == []


def test_long_device_found():
    text = "XM1 d g s vss sg13_lv_nmos w=6u l=20u ng=1 m=1\n"
    assert out_of_range(text) == [(text.strip(), "L 20 um, finger W 6 um")]


def test_wide_finger_found():
    text = "XM1 d g s vss sg13_lv_pmos w=24u l=10u ng=2 m=1\n"
    assert len(out_of_range(text)) == 1


def test_stack_of_units_passes():
    text = "XM1_1 d g n1 vss sg13_lv_nmos w=12u l=10u ng=2 m=1\nXM1_2 n1 g s vss sg13_lv_nmos w=12u l=10u ng=2 m=1\n"
    assert out_of_range(text) == []


def test_size_without_unit_fails():
    with pytest.raises(ValueError):
        out_of_range("XM1 d g s vss sg13_lv_nmos w=6e-6 l=10u ng=1 m=1\n")
