# lacvt device arrays

import math
import string
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

# Dummies keep the width of their neighbours but a short gate
DUMMY_L = 1.0
MAX_UNIT = 10.0

# Finger widths are drawn on a 10 nm grid, so that every half width stays on the 5 nm drawing grid.
# W/ng of 22.9 um in 6 fingers, for example, is drawn as 3.82 um, 0.1 % off, well inside the LVS tolerance.
WIDTH_GRID = 0.01


@dataclass(frozen=True)
class Unit:
    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def nets(self):
        return self.drain, self.gate, self.source


def dummy(kind, w, l, net):
    return Unit("dummy", kind, w, l, net, net, net, net)


def block(name, groups, rows=1, pattern="centroid", dummies=True):
    """Chains of the devices named by groups (lists of name keys), in rows of a common-centroid or a plain pattern.

    With pattern "rows" each group is one row of its own, in the order given.
    """
    return {"name": name, "groups": [list(group) for group in groups], "rows": rows, "pattern": pattern,
            "dummies": dummies}


def tiers(name, levels, rows=1):
    """Common-centroid grids stacked in one block, one for each level of a series stack, each with its own rows."""
    levels = [[list(group) for group in level] for level in levels]
    return {"name": name, "groups": [group for level in levels for group in level], "tiers": levels, "rows": rows,
            "pattern": "tiers", "dummies": True}


def band(kind, well, *blocks):
    return {"kind": kind, "well": well, "blocks": list(blocks)}


BUFFER = {
    "name": "vt0_buffer",
    "exit": "bottom",
    "bands": [
        # Tail on vbp, next to the core mirror when the buffer sits above the core
        band("pmos", "vdd", block("tail", [["MB5"]], rows=1, pattern="plain")),
        # Input pair in its own well on cs
        band("pmos", "cs", block("input pair", [["MB1"], ["MB2"]], rows=1)),
        band("nmos", "vss", block("mirror", [["MB3"], ["MB4"]], rows=1)),
    ],
}

CORE = {
    "name": "vt0_core",
    "exit": "top",
    "bands": [
        band("nmos", "vss",
             block("cell 2", [["M3"], ["M4"], ["M4t"]], rows=9)),
        # One row for each level of the amplifier stacks, so that a row carries the nets of its own level alone
        band("nmos", "vss",
             tiers("amplifier", [[["Ma1"], ["Mb1"]], [["Ma2"], ["Mb2"]], [["Ma3"], ["Mb3"]], [["Ma4"], ["Mb4"]]])),
        band("nmos", "vss",
             tiers("clamp diodes", [[["Dn1a"], ["Dn2a"]], [["Dn1b"], ["Dn2b"]], [["Dn1c"], ["Dn2c"]],
                                    [["Dn1d"], ["Dn2d"]]], rows=2),
             block("start-up", [["Mk"], ["F2"], ["F1", "Ka"], ["Mdn"], ["Kb", "Mal"], ["Msu"], ["K2", "K4"]],
                   pattern="rows", dummies=False)),
        band("nmos", "vss",
             block("cell 1", [["M1"], ["M2"]], rows=4),
             block("clamp", [["Mc1"], ["Mc2"]], rows=4),
             block("followers", [["D1"], ["D2"]], rows=3)),
        band("pmos", "vdd",
             block("mirror", [["P2"], ["Pc1"], ["Pc2"], ["P4"]], rows=2),
             block("start-up", [["Pch"], ["Pk", "Mdis"]], pattern="rows", dummies=False)),
        band("pmos", "vdd", block("amplifier load", [["Pa"], ["Pb"]], rows=1)),
    ],
}

BUFFER_P = {
    "name": "vt0p_buffer",
    "exit": "bottom",
    "bands": [
        band("pmos", "vdd", block("tail", [["MB5"]], rows=1, pattern="plain")),
        band("pmos", "cs", block("input pair", [["MB1"], ["MB2"]], rows=1)),
        band("nmos", "vss", block("mirror", [["MB3"], ["MB4"]], rows=1)),
    ],
}

CORE_P = {
    "name": "vt0p_core",
    "exit": "top",
    "bands": [
        # Ratio copies of vbn beside the amplifier mirror, all of one composition
        band("nmos", "vss",
             block("copies", [["N2"], ["N4"], ["Nc1"], ["Nc2"], ["N14"], ["Na"], ["Nb"]], rows=12)),
        band("nmos", "vss",
             block("cascodes", [["Kn2"], ["Kn4"], ["Knc1"], ["Knc2"], ["Kn14"]], rows=1),
             block("start-up", [["Nch"], ["Nk"], ["Mdis"]], pattern="rows", dummies=False)),
        band("pmos", "vdd", block("cell 2", [["M3p"], ["M4p"]], rows=9)),
        band("pmos", "vdd",
             block("cell 1", [["M1p"], ["M2p"]], rows=3),
             block("clamp", [["Mc1p"], ["Mc2p"], ["Dp1"], ["Dp2"]], rows=4)),
        band("pmos", "vdd",
             block("K1 branch", [["M13p"], ["M12p"]], rows=1),
             block("amplifier input", [["Pa"], ["Pb"]], rows=2),
             block("start-up", [["Mkp"], ["Msup"], ["Mdnp"]], pattern="rows", dummies=False)),
        # M14p in a well of its own on vt0p, its source
        band("pmos", "vt0p", block("K1 output", [["M14p"]], rows=1)),
    ],
}

PLANS = {"vt0_core": CORE, "vt0_buffer": BUFFER, "vt0p_core": CORE_P, "vt0p_buffer": BUFFER_P}


def key_of(device, keys):
    """Group key of a device: its base name, or that name without its last letter or digit (P2 for P2a, Ma for Ma1)."""
    base = device.base
    if base in keys:
        return base
    if base[:-1] in keys and base[-1] in string.ascii_lowercase + string.digits:
        return base[:-1]
    return None


def plan_keys(plan):
    keys = [key for item in plan["bands"] for each in item["blocks"] for group in each["groups"] for key in group]
    repeated = {key for key in keys if keys.count(key) > 1}
    if repeated:
        raise ValueError(f"{plan['name']}: keys {sorted(repeated)} are placed twice")
    return keys


def units_of(device):
    drain, gate, source, body = device.nets
    if device.finger_w > MAX_UNIT or device.l > MAX_UNIT:
        raise ValueError(f"{device.name}: a unit of {device.finger_w}/{device.l} um is longer than {MAX_UNIT} um")
    width = round(round(device.finger_w / WIDTH_GRID) * WIDTH_GRID, 6)
    return [Unit(device.name, device.kind, width, device.l, drain, gate, source, body) for _ in range(device.ng)]


def series_order(devices):
    """The devices of one stack from drain end to source end, or None where they do not form one chain."""
    drains = {device.nets[0]: device for device in devices}
    sources = {device.nets[2] for device in devices}
    heads = [device for device in devices if device.nets[0] not in sources]
    if len(heads) != 1 or len(drains) != len(devices):
        return None
    order = [heads[0]]
    while order[-1].nets[2] in drains and len(order) < len(devices):
        order.append(drains[order[-1].nets[2]])
    return order if len(order) == len(devices) else None


def chains_of(devices):
    """Chains of units in series sharing diffusion: one chain per finger of a stack, a lone unit otherwise."""
    families = {}
    for device in devices:
        families.setdefault(device.base, []).append(device)
    chains = []
    for members in families.values():
        order = series_order(members) if len(members) > 1 else None
        shapes = {(device.ng, device.finger_w, device.l) for device in members}
        if order and len(shapes) == 1:
            fingers = [units_of(device) for device in order]
            chains += [tuple(units[index] for units in fingers) for index in range(order[0].ng)]
        else:
            chains += [(unit,) for device in members for unit in units_of(device)]
    return chains


def centroid_rows(groups, rows, filler):
    """Point-symmetric grid: each pair of chains sits at slots mirrored through the centre, groups interleaved."""
    total = sum(len(group) for group in groups)

    # Split each group into pairs; odd units pair with each other, the first odd one takes the centre
    paired, singles = [], []
    for index, group in enumerate(groups):
        for start in range(0, len(group) - 1, 2):
            paired.append((index, group[start], group[start + 1]))
        if len(group) % 2:
            singles.append(group[-1])

    columns = max(1, math.ceil(total / rows))
    for _ in range(total + 1):
        slots = rows * columns
        centre = slots // 2 if slots % 2 else None
        odd = singles[1:] if centre is not None and singles else singles
        needed = len(paired) + math.ceil(len(odd) / 2)
        if needed <= slots // 2:
            break
        columns += 1
    grid = [None] * slots
    if centre is not None:
        grid[centre] = singles[0] if singles else filler

    # Fill pairs from the corners inward, holes first so that dummies sit at the corners
    extra = [(None, odd[start], odd[start + 1] if start + 1 < len(odd) else None) for start in range(0, len(odd), 2)]
    order = [None] * (slots // 2 - needed) + interleave(paired, len(groups)) + extra
    for slot, entry in enumerate(order):
        if entry is None:
            grid[slot] = grid[slots - 1 - slot] = filler
        else:
            _, first, second = entry
            grid[slot], grid[slots - 1 - slot] = first, second or filler
    return [grid[row * columns:(row + 1) * columns] for row in range(rows)]


def interleave(paired, count):
    """Spread the pairs of each group evenly, by largest deficit."""
    queues = [[entry for entry in paired if entry[0] == index] for index in range(count)]
    sizes = [len(queue) for queue in queues]
    total = sum(sizes)
    out, taken = [], [0] * count
    for step in range(total):
        best = max((index for index in range(count) if taken[index] < sizes[index]),
                   key=lambda index: (sizes[index] * (step + 1) / total - taken[index], sizes[index]))
        out.append(queues[best][taken[best]])
        taken[best] += 1
    return out


def plain_rows(units, rows):
    per_row = math.ceil(len(units) / rows)
    return [units[row * per_row:(row + 1) * per_row] for row in range(rows)]


def arrange(plan, devices):
    """Bands of placed blocks; each block holds rows of chains with its dummies, and the capacitors go apart."""
    keys = plan_keys(plan)
    found = {key: [] for key in keys}
    caps = []
    for device in devices:
        if device.kind == "cmim":
            caps.append(device)
            continue
        key = key_of(device, keys)
        if key is None:
            raise ValueError(f"{plan['name']}: {device.name} is in no block")
        found[key].append(device)
    empty = [key for key, items in found.items() if not items]
    if empty:
        raise ValueError(f"{plan['name']}: keys {empty} name no device")

    bands = []
    for item in plan["bands"]:
        placed = []
        for each in item["blocks"]:
            def chains(keys):
                return chains_of([device for key in keys for device in found[key]])

            if each["pattern"] == "tiers":
                rows = []
                for level in each["tiers"]:
                    rows += centroid_block([chains(group) for group in level], each["rows"], item)
            elif each["pattern"] == "centroid":
                rows = centroid_block([chains(group) for group in each["groups"]], each["rows"], item)
            elif each["pattern"] == "rows":
                rows = [chains(group) for group in each["groups"]]
            else:
                every = [chain for group in each["groups"] for chain in chains(group)]
                rows = plain_rows(every, each["rows"])
            if each["dummies"]:
                rows = [[end_dummy(item, row[0][0]), *row, end_dummy(item, row[-1][-1])] for row in rows]
            placed.append({"name": each["name"], "rows": rows})
        bands.append({"kind": item["kind"], "well": item["well"], "blocks": placed})
    return bands, caps


def centroid_block(groups, rows, item):
    # Fill empty slots with the block's most common width, so that one wide unit sets the height of its row alone
    every = [chain for group in groups for chain in group]
    common = Counter(unit.w for chain in every for unit in chain).most_common(1)[0][0]
    longest = max(every, key=lambda chain: sum(unit.l for unit in chain))
    filler = tuple(dummy(item["kind"], common, unit.l, item["well"]) for unit in longest)
    return centroid_rows(groups, rows, filler)


def end_dummy(item, neighbour):
    return (dummy(item["kind"], neighbour.w, DUMMY_L, item["well"]),)


def load(cell, folder="build/netlist"):
    return netlist.read(Path(folder) / f"{cell}.spice", cell)


def load_ports(cell, folder="build/netlist"):
    return netlist.ports(netlist.source(Path(folder) / f"{cell}.spice"), cell)
