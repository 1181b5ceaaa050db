# lacvtp port tests

from pathlib import Path

import pytest

from test_lacvt_symbol import PlacementError, instances, subckt_ports, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice/lacvtp.spice"
NETLISTS = ROOT / "build/netlist"

# Top-level net on each leaf port
# vbn_amp meets vbn only in the top level, because the corep_loop bench breaks the core loop between them.
WIRING = {
    "vt0p_core": {"vdd": "vdd", "vss": "vss", "vt0p": "vt0p", "vbn": "vbn", "vbn_amp": "vbn", "vbp": "vbp"},
    "vt0p_buffer": {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "inp": "vt0p", "inn": "out", "out": "out"},
}


def connections(text, cell, ports):
    placed = instances(text, cell)
    if len(placed) != 1:
        raise PlacementError(f"{len(placed)} {cell} instances, expected one")
    name, nodes = placed[0]
    if len(nodes) != len(ports):
        raise PlacementError(f"{name} gives {len(nodes)} nodes to the {len(ports)} ports of {cell}")
    return dict(zip(ports, nodes))


def leaf_ports(cell):
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} missing: run make netlist first")
    return subckt_ports(netlist, cell)


# Port reader

def test_connections_known_answer():
    text = ".subckt top a b c\nx1 a b\n+ c leaf\nx2 a c other\n.ends\n"
    assert connections(text, "leaf", ["p", "q", "r"]) == {"p": "a", "q": "b", "r": "c"}
    assert connections(text, "leaf", ["r", "q", "p"]) == {"r": "a", "q": "b", "p": "c"}


def test_connections_refuse_a_wrong_count_and_a_missing_instance():
    text = ".subckt top a b c\nx1 a b leaf\n.ends\n"
    with pytest.raises(PlacementError, match="x1 gives 2 nodes to the 3 ports of leaf"):
        connections(text, "leaf", ["p", "q", "r"])
    with pytest.raises(PlacementError, match="0 other instances"):
        connections(text, "other", ["p"])
    with pytest.raises(PlacementError, match="2 leaf instances"):
        connections(text + "x2 a b leaf\n", "leaf", ["p", "q"])


# Top level against the leaf netlists

@pytest.mark.parametrize("cell", sorted(WIRING))
def test_instance_follows_the_leaf_ports(cell):
    ports = leaf_ports(cell)
    wired = connections(TOP.read_text(), cell, ports)
    print(f"{cell}: ports {ports}, nets {list(wired.values())}")
    assert ports == list(WIRING[cell])
    assert wired == WIRING[cell]


def test_swapped_nodes_are_caught():
    ports = leaf_ports("vt0p_buffer")
    text = TOP.read_text().replace("vdd vss vbp vt0p out out vt0p_buffer", "vdd vss vt0p vbp out out vt0p_buffer")
    assert connections(text, "vt0p_buffer", ports) != WIRING["vt0p_buffer"]


def test_lacvtp_has_the_ports_of_lacvt():
    assert subckt_ports(TOP, "lacvtp") == subckt_ports(ROOT / "spice/lacvt.spice") == ["vdd", "vss", "out"]


def test_buffer_symbol_pins_follow_the_subckt():
    pins = symbol_pins(ROOT / "xschem/vt0p_buffer.sym")
    print(f"vt0p_buffer symbol pins {pins}")
    assert [name for name, _ in pins] == leaf_ports("vt0p_buffer")
