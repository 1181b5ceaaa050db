# Placement plans of the drawn leaves

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import arrays  # noqa: E402
import netlist  # noqa: E402

NETLISTS = ROOT / "build" / "netlist"

DECK = """* toy leaf
.subckt toy a b vss
XA_1 a g a_n1 vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XA_2 a_n1 g vss vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XB_1 b g b_n1 vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XB_2 b_n1 g vss vss sg13_lv_nmos w=12u l=10u ng=2 m=1
XC a b cap_cmim w=30u l=30u m=1
.ends
"""
TOY = {"name": "toy", "bands": [arrays.band("nmos", "vss", arrays.block("pair", [["A"], ["B"]], rows=2))]}


def leaf(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no netlist; run make netlist first")
    return arrays.load(cell, NETLISTS)


def placed_units(bands):
    return [unit for band in bands for block in band["blocks"] for row in block["rows"]
            for chain in row for unit in chain if unit.name != "dummy"]


def centroid(rows, prefix):
    points = [(column, index) for index, row in enumerate(rows) for column, chain in enumerate(row)
              if chain[0].name.startswith(prefix)]
    if not points:
        raise ValueError(f"no chain of {prefix}")
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


@pytest.mark.parametrize("cell", sorted(arrays.PLANS))
def test_every_device_placed_once(cell):
    devices = leaf(cell)
    bands, caps = arrays.arrange(arrays.PLANS[cell], devices)
    placed = Counter(unit.name for unit in placed_units(bands))
    wanted = Counter({device.name: device.ng for device in devices if device.kind != "cmim"})
    print(f"{cell}: {sum(placed.values())} units of {len(wanted)} devices, {len(caps)} capacitors")
    assert placed == wanted
    assert sorted(cap.name for cap in caps) == sorted(device.name for device in devices if device.kind == "cmim")


@pytest.mark.parametrize("cell", sorted(arrays.PLANS))
def test_units_keep_the_netlist_sizes(cell):
    devices = {device.name: device for device in leaf(cell)}
    bands, _ = arrays.arrange(arrays.PLANS[cell], devices.values())
    for unit in placed_units(bands):
        device = devices[unit.name]
        assert unit.w == pytest.approx(device.w / device.ng, abs=arrays.WIDTH_GRID / 2), unit.name
        assert unit.l == pytest.approx(device.l), unit.name
        assert unit.w / arrays.WIDTH_GRID == pytest.approx(round(unit.w / arrays.WIDTH_GRID)), unit.name
        assert unit.w <= arrays.MAX_UNIT and unit.l <= arrays.MAX_UNIT, unit.name
        assert (unit.drain, unit.gate, unit.source, unit.body) == device.nets, unit.name


@pytest.mark.parametrize("cell", sorted(arrays.PLANS))
def test_wells_carry_the_bodies(cell):
    bands, _ = arrays.arrange(arrays.PLANS[cell], leaf(cell))
    for band in bands:
        for block in band["blocks"]:
            for row in block["rows"]:
                for chain in row:
                    for unit in chain:
                        assert (unit.kind, unit.body) == (band["kind"], band["well"]), unit.name


@pytest.mark.parametrize("cell", sorted(arrays.PLANS))
def test_every_key_names_a_device(cell):
    devices = leaf(cell)
    keys = arrays.plan_keys(arrays.PLANS[cell])
    used = {arrays.key_of(device, keys) for device in devices if device.kind != "cmim"}
    print(f"{cell}: keys {keys}")
    assert set(keys) == used


def test_matched_blocks_share_their_centroid():
    bands, _ = arrays.arrange(arrays.CORE, leaf("vt0_core"))
    blocks = {block["name"]: block["rows"] for band in bands for block in band["blocks"]}
    for name, first, second in (("cell 2", "XM3", "XM4"), ("cell 1", "XM1", "XM2"), ("clamp", "XMc1", "XMc2"),
                                ("amplifier load", "XPa", "XPb")):
        print(f"{name}: {first} at {centroid(blocks[name], first)}, {second} at {centroid(blocks[name], second)}")
        assert centroid(blocks[name], first) == pytest.approx(centroid(blocks[name], second)), name


def test_stack_levels_share_their_centroid():
    bands, _ = arrays.arrange(arrays.CORE, leaf("vt0_core"))
    blocks = {block["name"]: block["rows"] for band in bands for block in band["blocks"]}
    levels = [("amplifier", f"XMa{level}_", f"XMb{level}_") for level in range(1, 5)]
    levels += [("clamp diodes", f"XDn1{level}_", f"XDn2{level}_") for level in "abcd"]
    for name, first, second in levels:
        print(f"{name}: {first} at {centroid(blocks[name], first)}, {second} at {centroid(blocks[name], second)}")
        assert centroid(blocks[name], first) == pytest.approx(centroid(blocks[name], second)), first


def blocks_of(plan, cell):
    bands, _ = arrays.arrange(plan, leaf(cell))
    return {(band["well"], block["name"]): block["rows"] for band in bands for block in band["blocks"]}


def test_pmos_monitor_blocks_share_their_centroid():
    blocks = blocks_of(arrays.CORE_P, "vt0p_core")
    pairs = [(("vdd", "cell 2"), "XM3p", "XM4p"), (("vdd", "cell 1"), "XM1p", "XM2p"),
             (("vdd", "clamp"), "XMc1p", "XMc2p"), (("vdd", "clamp"), "XDp1", "XDp2"),
             (("vdd", "clamp"), "XMc1p", "XDp1"), (("vdd", "K1 branch"), "XM13p", "XM12p"),
             (("vdd", "amplifier input"), "XPa", "XPb"), (("vss", "copies"), "XN2_", "XN4_"),
             (("vss", "copies"), "XNc1a_", "XNc2b_"), (("vss", "copies"), "XN2_", "XN14_"),
             (("vss", "copies"), "XNa_", "XNb_"), (("vss", "cascodes"), "XKnc1", "XKnc2")]
    for key, first, second in pairs:
        print(f"{key[1]}: {first} at {centroid(blocks[key], first)}, {second} at {centroid(blocks[key], second)}")
        assert centroid(blocks[key], first) == pytest.approx(centroid(blocks[key], second)), key


def test_pmos_buffer_pairs_sit_within_one_slot():
    # Accept one slot between the centroids, because every device of the buffer has an odd number of chains
    blocks = blocks_of(arrays.BUFFER_P, "vt0p_buffer")
    for key, first, second in ((("cs", "input pair"), "XMB1", "XMB2"), (("vss", "mirror"), "XMB3", "XMB4")):
        one, other = centroid(blocks[key], first), centroid(blocks[key], second)
        print(f"{key[1]}: {first} at {one}, {second} at {other}")
        assert abs(one[0] - other[0]) <= 1.0 and one[1] == other[1], key


def test_m14p_has_a_well_of_its_own():
    bands, _ = arrays.arrange(arrays.CORE_P, leaf("vt0p_core"))
    names = {band["well"]: {unit.name for block in band["blocks"] for row in block["rows"] for chain in row
                            for unit in chain} for band in bands if band["kind"] == "pmos"}
    print(f"vt0p well: {sorted(names['vt0p'])}")
    assert names["vt0p"] == {"XM14p", "dummy"}
    assert all("XM14p" not in units for well, units in names.items() if well != "vt0p")


def test_wire_loads_are_refused():
    # A drawn leaf's schematic holds no estimated wire loads, since its extraction gives the real ones
    text = DECK.replace("XC a b", "XCw1 a vss cparasitic C=10f\nXC a b")
    with pytest.raises(ValueError, match="XCw1 uses cparasitic"):
        netlist.parse(text, "toy")


def test_dummies_take_their_neighbours_width():
    for plan in arrays.PLANS.values():
        bands, _ = arrays.arrange(plan, leaf(plan["name"]))
        for band in bands:
            for block in band["blocks"]:
                for row in block["rows"]:
                    if row[0][0].name == "dummy" and len(row) > 2:
                        assert row[0][0].w == row[1][0].w and row[-1][0].w == row[-2][-1].w, block["name"]


def test_blocks_end_in_dummies():
    for plan in arrays.PLANS.values():
        bands, _ = arrays.arrange(plan, leaf(plan["name"]))
        for band, item in zip(bands, plan["bands"]):
            for block, spec in zip(band["blocks"], item["blocks"]):
                if spec["dummies"]:
                    for row in block["rows"]:
                        assert row[0][0].name == row[-1][0].name == "dummy", block["name"]


def test_toy_stack_chains_and_centroid():
    devices = netlist.parse(DECK, "toy")
    bands, caps = arrays.arrange(TOY, devices)
    rows = bands[0]["blocks"][0]["rows"]
    names = [[tuple(unit.name for unit in chain) for chain in row[1:-1]] for row in rows]
    print(names)
    assert names == [[("XA_1", "XA_2"), ("XB_1", "XB_2")], [("XB_1", "XB_2"), ("XA_1", "XA_2")]]
    assert [cap.nets for cap in caps] == [("a", "b")]


def test_centroid_grid_either_order():
    first, second = [("a",)] * 2, [("b",)] * 6
    for groups in ([first, second], [second, first]):
        rows = arrays.centroid_rows(groups, 2, ("x",))
        flat = [chain for row in rows for chain in row]
        assert Counter(flat) == Counter({("a",): 2, ("b",): 6})
        assert centroid(wrap(rows), "a") == pytest.approx(centroid(wrap(rows), "b"))


def wrap(rows):
    # Give the bare test chains the name attribute that centroid reads
    class Named:
        def __init__(self, name):
            self.name = name
    return [[(Named(chain[0]),) for chain in row] for row in rows]


def test_unplaced_device_fails():
    devices = netlist.parse(DECK.replace("XB_2", "XE_2"), "toy")
    with pytest.raises(ValueError, match="XE_2"):
        arrays.arrange(TOY, devices)


def test_key_without_device_fails():
    plan = {"name": "toy", "bands": [arrays.band("nmos", "vss", arrays.block("pair", [["A"], ["B"], ["Z"]]))]}
    with pytest.raises(ValueError, match="Z"):
        arrays.arrange(plan, netlist.parse(DECK, "toy"))


@pytest.mark.parametrize("text", [
    DECK.replace("w=12u", "w=twelve"),
    DECK.replace("sg13_lv_nmos", "nokit_nmos"),
    DECK.replace(".subckt toy", ".subckt other"),
    DECK.replace("g vss vss", "g vss"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        netlist.parse(text, "toy")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        arrays.load("vt0_core", tmp_path)


def test_overlong_unit_fails():
    devices = netlist.parse(DECK.replace("w=12u l=10u ng=2 m=1\nXA_2", "w=12u l=20u ng=2 m=1\nXA_2"), "toy")
    with pytest.raises(ValueError, match="XA_1"):
        arrays.arrange(TOY, devices)
