# Device sizes inside the kit's model range

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
LIMIT_UM = 10.0
LEAVES = ("vt0_core", "vt0_buffer", "vt0p_core", "vt0p_buffer")
DEVICE = re.compile(r"^x\S+(?:[ \t]+\S+){4}[ \t]+sg13_lv_(?:nmos|pmos)\b(?P<params>.*)$", re.I | re.M)
TRANSISTOR = re.compile(r"^x\S*[ \t].*\bsg13_lv_(?:nmos|pmos)\b.*$", re.I | re.M)

# Smallest L and finger W of the kit's sg13_lv PCells
SHORTEST_L_UM = 0.13
NARROWEST_FINGER_UM = 0.15


def size_um(params, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", params)
    if match is None:
        raise ValueError(f"no {key}= in um: {params.strip()}")
    return float(match.group(1))


def out_of_range(text):
    """Devices whose L or finger W is outside the model range, as (line, reason)."""
    found = []
    for match in DEVICE.finditer(text):
        params = match.group("params")
        fingers = re.search(r"\bng=(\d+)\b", params)
        finger_w = size_um(params, "w") / (int(fingers.group(1)) if fingers else 1)
        length = size_um(params, "l")
        if not (SHORTEST_L_UM <= length <= LIMIT_UM and NARROWEST_FINGER_UM <= finger_w <= LIMIT_UM):
            found.append((match.group(0).strip(), f"L {length:g} um, finger W {finger_w:g} um"))
    return found


def unread(text):
    """Transistor lines that the device pattern does not read."""
    read = {match.group(0).strip() for match in DEVICE.finditer(text)}
    return [line.strip() for line in TRANSISTOR.findall(text) if line.strip() not in read]


def sources():
    files = sorted(NETLISTS.glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp*"))
    files += sorted((ROOT / "spice").glob("*.spice"))
    if not list(NETLISTS.glob("*.spice")):
        pytest.fail(f"{NETLISTS}: no netlists; run make netlist first")
    return files


@pytest.mark.parametrize("path", sources(), ids=lambda path: path.name)
def test_every_device_in_range(path):
    print(f"checking {path.relative_to(ROOT)}")
    text = path.read_text()
    assert unread(text) == []
    assert out_of_range(text) == []


@pytest.mark.parametrize("cell", LEAVES)
def test_every_leaf_is_checked(cell):
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no such file; run make netlist first")
    count = len(DEVICE.findall(netlist.read_text()))
    print(f"{cell}: {count} transistors read")
    assert netlist in sources()
    assert count > 0


def test_long_device_found():
    text = "XM1 d g s vss sg13_lv_nmos w=6u l=20u ng=1 m=1\n"
    assert out_of_range(text) == [(text.strip(), "L 20 um, finger W 6 um")]


def test_wide_finger_found():
    text = "XM1 d g s vss sg13_lv_pmos w=24u l=10u ng=2 m=1\n"
    assert len(out_of_range(text)) == 1


@pytest.mark.parametrize("params, reason", [("w=1u l=0.1u ng=1", "L 0.1 um, finger W 1 um"),
                                            ("w=0.2u l=10u ng=2", "L 10 um, finger W 0.1 um")])
def test_device_under_the_kit_minimum_found(params, reason):
    text = f"XMsu_1 a nsu b vdd sg13_lv_pmos {params} m=1\n"
    assert out_of_range(text) == [(text.strip(), reason)]


def test_stack_of_units_passes():
    text = "XM1_1 d g n1 vss sg13_lv_nmos w=12u l=10u ng=2 m=1\nXM1_2 n1 g s vss sg13_lv_nmos w=12u l=10u ng=2 m=1\n"
    assert out_of_range(text) == []


def test_kit_limits_pass():
    text = "XMk d g s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\nXMb d g s vdd sg13_lv_pmos w=30u l=10u ng=3 m=1\n"
    assert out_of_range(text) == []


def test_size_without_unit_fails():
    with pytest.raises(ValueError):
        out_of_range("XM1 d g s vss sg13_lv_nmos w=6e-6 l=10u ng=1 m=1\n")


def test_device_with_missing_node_is_unread():
    text = "XM1 d g s vss sg13_lv_nmos w=6u l=10u ng=1 m=1\nXM2 d g s sg13_lv_pmos w=6u l=20u ng=1 m=1\n"
    assert out_of_range(text) == []
    assert unread(text) == ["XM2 d g s sg13_lv_pmos w=6u l=20u ng=1 m=1"]
