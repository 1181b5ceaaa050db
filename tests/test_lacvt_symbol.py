# lacvt symbol tests

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

import figures

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"
SYMBOL = ROOT / "xschem/lacvt.sym"
TOP = ROOT / "spice/lacvt.spice"
PLACEMENT = ROOT / "tests/cases/lacvt_place.sch"
LEAVES = [ROOT / "build/netlist/vt0_core.spice", ROOT / "build/netlist/vt0_buffer.spice"]

# Nets drawn on each pin
DRAWN = {"vdd": "vdd", "vss": "0", "out": "out"}

# Signoff header sections at tt
CORNER_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


class PlacementError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, cell="lacvt"):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")

    found = [line.split()[2:] for line in joined_lines(path.read_text())
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise PlacementError(f"{path}: {len(found)} .subckt {cell} lines, expected one")
    ports = [token for token in found[0] if "=" not in token and token.lower() != "params:"]
    if not ports:
        raise PlacementError(f"{path}: .subckt {cell} has no ports")
    return ports


def symbol_pins(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")

    # Read pins in @pinlist order
    pins = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        name = re.search(r"\bname=(\S+?)[\s}]", line)
        direction = re.search(r"\bdir=(\S+?)[\s}]", line)
        if not name or not direction:
            raise PlacementError(f"{path}: pin without name or dir: {line.strip()!r}")
        pins.append((name.group(1), direction.group(1)))
    if not pins:
        raise PlacementError(f"{path}: no pins")
    return pins


def instances(text, cell):
    found = []
    for line in joined_lines(text):
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) >= 2 and tokens[0][0] in "xX" and tokens[-1] == cell:
            found.append((tokens[0], tokens[1:-1]))
    return found


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the placed symbol cannot be checked")
    return path


def need_leaves():
    missing = [str(leaf.relative_to(ROOT)) for leaf in LEAVES if not leaf.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make netlist first")


def netlist_placement(folder):
    need_tool("xschem")
    xschemrc = KIT / "xschem/xschemrc"
    if not xschemrc.is_file():
        pytest.fail(f"{xschemrc}: no such file, so the placement cannot be netlisted")

    # Run xschem with a home and settings folder of its own, because HOME may be unset.
    (folder / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(folder))
    settings = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc), "--tcl", settings,
               "-o", str(folder), "-N", "lacvt_place.spice", str(PLACEMENT)]
    print(f"netlisting {PLACEMENT.name} into {folder}")
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    netlist = folder / "lacvt_place.spice"
    if done.returncode != 0 or not netlist.is_file():
        pytest.fail(f"xschem exited with {done.returncode} and wrote no netlist: {(done.stdout + done.stderr)[-600:]}")
    return netlist.read_text()


# Parsers

def test_subckt_ports_known_answer(tmp_path):
    deck = tmp_path / "top.spice"
    deck.write_text("* top\n.subckt other a b\n.ends\n.SUBCKT lacvt vdd vss\n+ out params: w=1\n.ends\n")
    assert subckt_ports(deck) == ["vdd", "vss", "out"]


def test_subckt_ports_refuses_missing_and_doubled(tmp_path):
    deck = tmp_path / "top.spice"
    deck.write_text("* top\n.subckt other a b\n.ends\n")
    with pytest.raises(PlacementError, match="0 .subckt lacvt"):
        subckt_ports(deck)
    deck.write_text(".subckt lacvt a b\n.ends\n.subckt lacvt a c\n.ends\n")
    with pytest.raises(PlacementError, match="2 .subckt lacvt"):
        subckt_ports(deck)
    deck.write_text(".subckt lacvt\n.ends\n")
    with pytest.raises(PlacementError, match="no ports"):
        subckt_ports(deck)
    with pytest.raises(PlacementError, match="no such file"):
        subckt_ports(tmp_path / "absent.spice")


def test_symbol_pins_known_answer():
    pins = symbol_pins(ROOT / "xschem/vt0_buffer.sym")
    assert pins == [("vdd", "inout"), ("vss", "inout"), ("vbp", "in"), ("inp", "in"), ("inn", "in"), ("out", "out")]


def test_symbol_pins_refuse_garbled_and_missing(tmp_path):
    symbol = tmp_path / "cell.sym"
    symbol.write_text("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")
    with pytest.raises(PlacementError, match="no pins"):
        symbol_pins(symbol)
    symbol.write_text("B 5 -2.5 -2.5 2.5 2.5 {dir=inout}\n")
    with pytest.raises(PlacementError, match="without name"):
        symbol_pins(symbol)
    with pytest.raises(PlacementError, match="no such file"):
        symbol_pins(tmp_path / "absent.sym")


def test_instances_known_answer():
    text = "** top\nx1 vdd 0 out lacvt\nXC1 out 0 cap_cmim w=1u l=1u m=1\nx2 a\n+ b c lacvt\nr1 a b 10\n"
    assert instances(text, "lacvt") == [("x1", ["vdd", "0", "out"]), ("x2", ["a", "b", "c"])]
    assert instances(text, "vt0_core") == []


# Symbol against the subcircuit

# Each top cell's symbol and subcircuit, the PMOS monitor's beside lacvt's
TOP_CELLS = [("lacvt", SYMBOL, TOP), ("lacvtp", ROOT / "xschem/lacvtp.sym", ROOT / "spice/lacvtp.spice")]


@pytest.mark.parametrize("cell, symbol, top", TOP_CELLS)
def test_symbol_pins_follow_the_subckt(cell, symbol, top):
    ports = subckt_ports(top, cell)
    pins = symbol_pins(symbol)
    print(f"{cell}: subckt ports {ports}, symbol pins {pins}")
    assert [name for name, _ in pins] == ports
    assert dict(pins) == {"vdd": "inout", "vss": "inout", "out": "out"}


@pytest.mark.parametrize("cell, symbol, top", TOP_CELLS)
def test_symbol_netlists_as_a_subckt_call(cell, symbol, top):
    text = symbol.read_text()
    assert re.search(r"^K \{type=primitive$", text, re.MULTILINE)
    assert 'format="@name @pinlist @symname"' in text


def test_placement_netlists_one_lacvt_instance(tmp_path):
    netlist = netlist_placement(tmp_path)
    ports = subckt_ports(TOP)
    placed = instances(netlist, "lacvt")
    print(f"lacvt instances: {placed}")
    assert len(placed) == 1, f"{len(placed)} lacvt instances in the netlist, expected one"
    assert placed[0][1] == [DRAWN[port] for port in ports], f"nodes {placed[0][1]} against ports {ports}"

    # Refuse a .subckt lacvt from xschem. An empty one silently replaces spice/lacvt.spice in
    # ngspice whenever it comes first in the deck.
    assert not re.search(r"^\.subckt\s+lacvt\b", netlist, re.MULTILINE | re.IGNORECASE)


# Placed cell in ngspice

def test_placed_cell_starts_and_settles(tmp_path):
    need_leaves()
    need_tool("ngspice")
    netlist = netlist_placement(tmp_path)
    body = "\n".join(line for line in netlist.splitlines() if line.strip().lower() != ".end")

    # Write the deck with the signoff header's corner sections
    models = KIT / "ngspice/models"
    libraries = "\n".join(f".lib {models / name} {section}" for name, section in CORNER_LIBRARIES)
    includes = "\n".join(f".include {path}" for path in [TOP, *LEAVES])
    deck = tmp_path / "lacvt_place.sp"
    deck.write_text(f"""* lacvt placed from its symbol, tt, 27 C
{libraries}
.include {models / "sg13g2_bondpad.lib"}
.option seed=1 method=gear reltol=1e-4
.temp 27
{includes}
{body}
.control
save v(out) i(vsup)
tran 1u 1m 0 1u uic
meas tran raw_out avg v(out) from=0.9m to=1m
meas tran raw_supply_current avg i(vsup) from=0.9m to=1m
.endc
.end
""")

    # Load the kit's device models on one thread
    spiceinit = (KIT / "ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))

    # Run the start-up transient
    print(f"running {deck.name}: 1.2 V ramp in 10 us through 10 ohm, 1 ms transient")
    log = tmp_path / "lacvt_place.log"
    start = time.monotonic()
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600).returncode
    print(f"ngspice took {time.monotonic() - start:.1f} s")
    output = log.read_text(errors="replace")
    assert status == 0, f"ngspice exited with {status}: {output[-600:]}"
    for marker in ("Error:", "error:", "failed!", "Fatal", "aborted"):
        assert marker not in output, f"ngspice reported '{marker}', see {log}"

    # Judge the settled output and supply current
    out, current = figures.need(figures.read_values(log), "raw_out", "raw_supply_current")
    current = -current
    print(f"out {out * 1e3:.1f} mV, supply current {current * 1e6:.2f} uA")
    assert 0.150 < out < 0.300
    assert 1e-6 < current < 3e-6
