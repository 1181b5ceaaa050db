# lacvt layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arrays  # noqa: E402

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]

# Wires and spacing in um
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
STUB_WIDTH = 0.4
SLOT_GAP = 1.2
MARGIN = 0.8
TIE_OFFSET = 0.7
TIE_HEIGHT = 0.5
TRUNK_CLEARANCE = 3.0
CAP_GAP = 4.0


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layer = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.masters = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, metal, text, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        pin, note = self.layout.layer(number, 2), self.layout.layer(number, 25)
        self.cell.shapes(pin).insert(pya.DBox(x0, y0, x1, y1))
        centre = pya.DTrans(pya.DVector((x0 + x1) / 2, (y0 + y1) / 2))
        for layer in (pin, note):
            self.cell.shapes(layer).insert(pya.DText(text, centre))

    def master(self, name, **params):
        # Create each PCell variant once, one at a time
        key = (name, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.masters[key]

    def place(self, master, x, y):
        self.cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def via(self, lower, x, y):
        half = 0.095
        pad = half + 0.06
        self.box(CUTS[lower - 1], x - half, y - half, x + half, y + half)
        self.box(METALS[lower - 1], x - pad, y - pad, x + pad, y + pad)
        self.box(METALS[lower], x - pad, y - pad, x + pad, y + pad)

    def contacts(self, x0, x1, y, pitch=0.5):
        count = max(1, int((x1 - x0 - 0.16) // pitch) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            x = start + index * pitch
            self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return start - 0.08, start + (count - 1) * pitch + 0.08


def track_order(nets):
    """Tracks of a channel, bottom up: vdd first with vss, or an empty track, beside it, so that no signal runs next to the supply."""
    order = list(dict.fromkeys(nets))
    slots = [net for net in ("vdd", "vss") if net in order]
    if slots == ["vdd"] and len(order) > 1:
        slots.append(None)
    return slots + [net for net in order if net not in ("vdd", "vss")]


class Block:
    """One leaf: device rows with their channels, trunks on the left, capacitors on top."""

    def __init__(self, layout, plan):
        self.plan = plan
        self.draw = Drawing(layout, plan["name"])
        self.tracks = {}    # net -> {track y: farthest stub x}
        self.trunk_x = {}
        nets = plan["trunks"]
        for index, net in enumerate(nets):
            self.trunk_x[net] = 1.0 + index * TRACK_PITCH
        self.x0 = 1.0 + len(nets) * TRACK_PITCH + TRUNK_CLEARANCE
        self.y = 0.0
        self.well_top = None

    def channel(self, stubs):
        """Tracks at the current height for stubs (net, x, y_from, layer), each a Metal2 stub (layer 1) or a Metal4 one (3)."""
        slots = track_order(net for net, *_ in stubs)
        base = self.y + MARGIN
        track_y = {net: base + TRACK_WIDTH / 2 + index * TRACK_PITCH for index, net in enumerate(slots) if net}
        for net, x, y_from, lower in stubs:
            y = track_y[net]
            metal = METALS[lower]
            self.draw.box(metal, x - STUB_WIDTH / 2, min(y, y_from) - 0.2, x + STUB_WIDTH / 2, max(y, y_from) + 0.2)
            # M2 stubs drop onto M3 with via2; M4 stubs from the capacitors with via3
            self.draw.via(2 if lower == 1 else 3, x, y)
            reach = self.tracks.setdefault(net, {})
            reach[y] = max(reach.get(y, x), x)
        self.y = base + len(slots) * TRACK_PITCH + MARGIN
        return track_y

    def row(self, row):
        draw = self.draw
        kind = row["kind"]
        units = row["units"]
        height = max(unit[2] for unit in units)

        # Gate channel below the row; the devices sit 0.8 um above it
        slots, x = [], self.x0
        for unit in units:
            slots.append(x)
            x += unit[3] + 0.68 + SLOT_GAP
        y_gate_channel = self.y
        y0 = self.y + MARGIN + len(track_order(unit[5] for unit in units)) * TRACK_PITCH + MARGIN + 0.8
        gate_y = y0 - 0.48
        self.channel([(unit[5], slot + 0.34 + unit[3] / 2, gate_y, 1) for slot, unit in zip(slots, units)])

        # Devices, gate contacts and the via pads on each source and drain
        sd_stubs = []
        for slot, (name, model, w, l, drain, gate, source) in zip(slots, units):
            draw.place(draw.master(model, w=f"{w}u", l=f"{l}u", ng=1), slot, y0)
            left, right = slot + 0.34, slot + 0.34 + l
            draw.box("gatpoly", left, y0 - 0.66, right, y0 - 0.18)
            c0, c1 = draw.contacts(max(left + 0.1, (left + right) / 2 - 1.0), min(right - 0.1, (left + right) / 2 + 1.0), y0 - 0.48, pitch=0.4)
            draw.box("metal1", c0 - 0.05, y0 - 0.61, c1 + 0.05, y0 - 0.35)
            draw.via(1, (left + right) / 2, gate_y)
            pad_y = y0 + w - 0.2 if w >= 0.4 else y0 + w / 2
            for net, strip in ((source, slot + 0.15), (drain, slot + l + 0.53)):
                draw.via(1, strip, pad_y)
                sd_stubs.append((net, strip, pad_y, 1))
        x_end = slots[-1] + units[-1][3] + 0.68

        # Tie along the row, in the row's own well
        tie_y0 = y0 + height + TIE_OFFSET
        tie_y1 = tie_y0 + TIE_HEIGHT
        draw.box("activ", self.x0, tie_y0, x_end, tie_y1)
        c0, c1 = draw.contacts(self.x0 + 0.1, x_end - 0.1, (tie_y0 + tie_y1) / 2)
        draw.box("metal1", c0 - 0.05, tie_y0 + 0.12, c1 + 0.05, tie_y1 - 0.12)
        # Join the tie at the first gate's middle, clear of every source and drain stub
        tie_x = slots[0] + 0.34 + units[0][3] / 2
        draw.via(1, tie_x, (tie_y0 + tie_y1) / 2)
        sd_stubs.insert(0, (row["tie"], tie_x, (tie_y0 + tie_y1) / 2, 1))
        if kind == "n":
            self.well_top = None
            draw.box("psd", self.x0 - 0.1, tie_y0 - 0.1, x_end + 0.1, tie_y1 + 0.1)
        else:
            # The well also lies under the gate channel, so that the gate tracks (vbp) face vdd, not the substrate
            draw.box("nwell", self.x0 - 1.0, y_gate_channel + 0.2, x_end + 1.0, tie_y1 + 1.0)
            self.well_top = tie_y1 + 1.0 if row["tie"] == "vdd" else None

        # Source and drain channel above the row
        self.y = tie_y1 + 0.2
        self.channel(sd_stubs)

    def capacitors(self, caps):
        """A row of cap_cmim with tabs down into one channel: bottom plate on Metal5, top plate on TopMetal1."""
        draw = self.draw
        stubs, placed, x = [], [], self.x0
        for name, size, top, bottom in caps:
            placed.append((x, name, size, top, bottom))
            x += size + 1.2 + CAP_GAP
        end = x
        # Tabs reach 7 um below the plates; their stubs start at the tab feet
        channel_nets = len(track_order(net for _, _, _, top, bottom in placed for net in (top, bottom)))
        plate_y = self.y + MARGIN + channel_nets * TRACK_PITCH + MARGIN + 8.0
        for x, name, size, top, bottom in placed:
            draw.place(draw.master("cmim", w=f"{size}u", l=f"{size}u"), x, plate_y)
            bottom_x = x + 2.0
            top_x = x + size - 5.0
            # Bottom plate tab with via4 to a Metal4 stub
            draw.box("metal5", bottom_x - 1.0, plate_y - 6.0, bottom_x + 1.0, plate_y)
            for dx in (-0.4, 0.4):
                draw.via(4, bottom_x + dx, plate_y - 5.0)
            draw.box("metal4", bottom_x - 0.6, plate_y - 5.4, bottom_x + 0.6, plate_y - 4.6)
            stubs.append((bottom, bottom_x, plate_y - 5.0, 3))
            # Top plate tab on TopMetal1, down to a Metal5 island beside the bottom plate
            draw.box("topmetal1", top_x - 1.25, plate_y - 7.0, top_x + 1.25, plate_y + 2.0)
            draw.box("metal5", top_x - 1.25, plate_y - 7.0, top_x + 1.25, plate_y - 3.0)
            for dx in (-0.42, 0.42):
                for dy in (-6.0, -4.0):
                    draw.box("topvia1", top_x + dx - 0.21, plate_y + dy - 0.21, top_x + dx + 0.21, plate_y + dy + 0.21)
            for dx in (-0.4, 0.4):
                draw.via(4, top_x + dx, plate_y - 5.0)
            draw.box("metal4", top_x - 0.6, plate_y - 5.4, top_x + 0.6, plate_y - 4.6)
            stubs.append((top, top_x, plate_y - 5.0, 3))
        channel_y = self.y
        self.channel(stubs)

        # Carry the last vdd well on under the capacitor channel, for the same reason as under the gate channels
        if self.well_top is not None:
            draw.box("nwell", self.x0 - 1.0, self.well_top - 0.5, end, channel_y + MARGIN + channel_nets * TRACK_PITCH + 0.5)
        self.y = plate_y + max(size for _, _, size, _, _ in placed) + 1.0

    def trunks(self):
        draw = self.draw
        top = self.y + 1.0
        for net, x in self.trunk_x.items():
            ys = list(self.tracks.get(net, {}))
            if not ys:
                raise SystemExit(f"{self.plan['name']}: net {net} has a trunk but no track")
            # Ports run on to the edge that the level above reaches them from
            port = net in self.plan["ports"]
            below = self.plan["reach"] == "bottom"
            y0 = 0.0 if port and below else min(ys) - 0.5
            y1 = top if port and not below else max(ys) + 0.5
            draw.box("metal4", x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)
            for y, x_far in self.tracks[net].items():
                draw.box("metal3", x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x_far + 0.2, y + TRACK_WIDTH / 2)
                draw.via(3, x, y)
            if port:
                end = y0 if below else y1 - 2.0
                draw.label("metal4", net, x - TRACK_WIDTH / 2, end, x + TRACK_WIDTH / 2, end + 2.0)
        missing = set(self.tracks) - set(self.trunk_x)
        if missing:
            raise SystemExit(f"{self.plan['name']}: nets {sorted(missing)} have no trunk")
        self.top = top


def draw_leaf(layout, plan):
    block = Block(layout, plan)
    for row in plan["rows"]:
        block.row(row)
    if plan.get("caps"):
        block.capacitors(plan["caps"])
    block.trunks()
    return block


# Top cell: leaf ports joined in one channel between the core (below) and the buffer (above)
TOP_NETS = {
    "vt0_core": {"vdd": "vdd", "vss": "vss", "vt0": "vt0", "vbp": "vbp", "vbp_amp": "vbp"},
    "vt0_buffer": {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "inp": "vt0", "inn": "out", "out": "out"},
}
TOP_PORTS = ["vdd", "vss", "out"]
# vt0 runs between vss and out, away from vdd and vbp
TOP_TRACKS = ["vbp", "vdd", "vss", "vt0", "out"]
BUFFER_OFFSET = 40.0


def draw_top(layout):
    core = draw_leaf(layout, arrays.PLANS["vt0_core"])
    buffer = draw_leaf(layout, arrays.PLANS["vt0_buffer"])
    top = Drawing(layout, "lacvt")

    # Place the core, the channel and the buffer
    nets = TOP_TRACKS
    channel_y = core.top + MARGIN
    track_y = {net: channel_y + MARGIN + TRACK_WIDTH / 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
    buffer_y = channel_y + 2 * MARGIN + len(nets) * TRACK_PITCH + MARGIN
    top.cell.insert(pya.DCellInstArray(core.draw.cell.cell_index(), pya.DTrans()))
    top.cell.insert(pya.DCellInstArray(buffer.draw.cell.cell_index(), pya.DTrans(pya.DVector(BUFFER_OFFSET, buffer_y))))

    # Extend each port trunk into the channel and drop it onto its net's track
    reach = {net: [] for net in nets}
    for block, origin, below in ((core, 0.0, True), (buffer, BUFFER_OFFSET, False)):
        for port, net in TOP_NETS[block.plan["name"]].items():
            x = origin + block.trunk_x[port]
            y = track_y[net]
            if below:
                top.box("metal4", x - TRACK_WIDTH / 2, core.top - 1.0, x + TRACK_WIDTH / 2, y + 0.3)
            else:
                top.box("metal4", x - TRACK_WIDTH / 2, y - 0.3, x + TRACK_WIDTH / 2, buffer_y + 1.0)
            top.via(3, x, y)
            reach[net].append(x)
    for net, xs in reach.items():
        y = track_y[net]
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net in TOP_PORTS:
            x1 = max(x1, x0 + 4.0)
            top.label("metal3", net, x1 - 2.0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        top.box("metal3", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
    return top


def clean(layout):
    # Keep pins and labels of the cells drawn here alone, so that the PCells' own pin shapes name no port
    for cell in layout.each_cell():
        if cell.name in (*arrays.PLANS, "lacvt"):
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype in (2, 25) or (info.layer, info.datatype) == (63, 0):
                cell.shapes(index).clear()


def main():
    # Settings come from klayout -rd out=FOLDER -rd cells="NAME ..."
    settings = globals()
    out = Path(settings.get("out", "build/gds"))
    out.mkdir(parents=True, exist_ok=True)
    wanted = settings.get("cells", "").split() or [*arrays.PLANS, "lacvt"]
    for name in wanted:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        print(f"drawing {name}", flush=True)
        if name == "lacvt":
            draw_top(layout)
        else:
            draw_leaf(layout, arrays.PLANS[name])
        path = out / f"{name}.gds"
        layout.write(str(path))

        # Read the GDS back, so that the PCells are plain cells, and strip their pins
        final = pya.Layout()
        final.read(str(path))
        top = final.cell(name)
        clean(final)
        final.write(str(path))
        box = top.dbbox()
        print(f"  {path}: {box.width():.1f} x {box.height():.1f} um", flush=True)


main()
