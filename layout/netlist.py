# Devices of the leaf netlists

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODELS = {"cap_cmim": "cmim"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple
    w: float
    l: float
    ng: int = 1

    @property
    def base(self):
        # Instance name without the X and without a stack suffix (_1, _2, ...)
        return re.sub(r"_\d+$", "", self.name[1:])

    @property
    def finger_w(self):
        return self.w / self.ng


def length(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(text, cell):
    """Devices of the subcircuit cell in a SPICE netlist, in their order."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = line.split()[1] == cell
            found = found or inside
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise ValueError(f"no .subckt {cell}")

    devices = []
    for line in lines:
        words = line.split()
        name = words[0]
        if not name.upper().startswith("X"):
            raise ValueError(f"{cell}: {name} is not a kit subcircuit")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in MOS_MODELS:
            if len(nodes) != 4 or not {"w", "l"} <= set(params):
                raise ValueError(f"{cell}: {name} needs four nets, w and l")
            ng = int(params.get("ng", "1"))
            if int(params.get("m", "1")) != 1 or ng < 1:
                raise ValueError(f"{cell}: {name} has m or ng the drawing cannot place")
            devices.append(Device(name, MOS_MODELS[model], tuple(nodes), length(params["w"]), length(params["l"]), ng))
        elif model in CAP_MODELS:
            if len(nodes) != 2:
                raise ValueError(f"{cell}: {name} needs two nets")
            devices.append(Device(name, CAP_MODELS[model], tuple(nodes), length(params["w"]), length(params["l"])))
        else:
            raise ValueError(f"{cell}: {name} uses {model}, which the drawing does not place")
    return devices


def ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell}")


def source(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no netlist; run make netlist first")
    return path.read_text()


def read(path, cell):
    return parse(source(path), cell)
