# lacvt layout

import statistics
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arrays  # noqa: E402
import abstract  # noqa: E402

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]

# Unit rows, in um
SLOT_GAP = 0.24
BLOCK_GAP = 1.0
GATE_REACH = 0.66
GATE_GAP = 0.5
TIE_GAP = 0.7
TIE_HEIGHT = 0.42
TIE_COLUMN = 0.6
BAND_GAP = 3.0
WELL_MARGIN = 0.5

# Routing: Metal2 stubs, Metal3 tracks over the rows, Metal4 trunks over the whole leaf
STUB_WIDTH = 0.31
TRACK_WIDTH = 0.31
TRACK_PITCH = 0.6
TRACK_SPACE = 0.5
TRUNK_WIDTH = 0.31
TRUNK_PITCH = 0.8

# Capacitors above the arrays
CAP_GAP = 3.0
ISLAND_SPACE = 8.0

# Top cell channel
CHANNEL_WIDTH = 0.5
CHANNEL_PITCH = 1.0
CHANNEL_MARGIN = 1.5
PIN_LENGTH = 2.0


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
        # Create each PCell variant once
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


def fmt(value):
    return f"{value:.10g}"


# Below 0.3 um the PCell draws a dogbone: 0.3 um contact pads at both ends and the gate 30 nm further in
DOGBONE_W = 0.3


def gate_offset(unit):
    return 0.37 if unit.w < DOGBONE_W else 0.34


def unit_pitch(unit):
    return unit.l + (0.44 if unit.w < DOGBONE_W else 0.38)


def diffusion_height(unit):
    return max(unit.w, DOGBONE_W)


def chain_width(chain):
    # Units of a chain overlap on their shared source and drain strip
    return sum(unit_pitch(unit) for unit in chain) + 0.3


class Row:
    """One row of units across a band: geometry, and the stubs that its tracks collect."""

    def __init__(self, kind, well):
        self.kind = kind
        self.well = well
        self.units = []     # (x, unit)
        self.strips = []    # (x, net, unit) of each source and drain strip, shared ones once
        self.gates = []     # (x, net)

    def add(self, x, chain):
        for unit in chain:
            if not self.strips or self.strips[-1][0] < x:
                self.strips.append((x + 0.15, unit.drain, unit))
            self.units.append((x, unit))
            self.gates.append((x + gate_offset(unit) + unit.l / 2, unit.gate))
            x += unit_pitch(unit)
            self.strips.append((x + 0.15, unit.source, unit))


class Leaf:
    """Bands of unit rows with Metal3 tracks over each row, Metal4 trunks across the leaf and MIM plates on top."""

    def __init__(self, layout, plan, folder):
        self.plan = plan
        self.name = plan["name"]
        self.draw = Drawing(layout, self.name)
        self.ports = arrays.load_ports(self.name, folder)
        self.bands, self.caps = arrays.arrange(plan, arrays.load(self.name, folder))
        self.rows = []
        self.trunks = {}    # net -> [x]
        self.track_y = []   # per row: {net: y}
        self.cap_vias = {}  # net -> [y] that a trunk must reach

    def build(self):
        self.find_routed()
        self.place_rows()
        self.place_caps()
        self.assign_trunks()
        self.assign_tracks()
        self.stack_rows()
        self.draw_rows()
        self.draw_caps()
        self.draw_routing()

    # Placement
    def find_routed(self):
        # A strip that no other terminal shares, such as the inner node of a one-finger stack, needs no track
        count = {}
        for band in self.bands:
            for block in band["blocks"]:
                for chain in (chain for row in block["rows"] for chain in row):
                    for net in [chain[0].drain] + [unit.source for unit in chain]:
                        count[net] = count.get(net, 0) + 1
                    for unit in chain:
                        count[unit.gate] = count.get(unit.gate, 0) + 2
        self.routed = {net for net, number in count.items() if number > 1 or net in self.ports}

    def place_rows(self):
        """Units of every row along x; the heights wait for the tracks."""
        for band in self.bands:
            count = max(len(block["rows"]) for block in band["blocks"])
            rows = [Row(band["kind"], band["well"]) for _ in range(count)]
            x = 0.0
            for block in band["blocks"]:
                right = x
                for index, units in enumerate(block["rows"]):
                    cursor = x
                    for chain in units:
                        rows[index].add(cursor, chain)
                        cursor += chain_width(chain) + SLOT_GAP
                    right = max(right, cursor)
                x = right + BLOCK_GAP
            band["placed"] = [row for row in rows if row.units]
            for row in band["placed"]:
                row.x0 = row.units[0][0]
                row.x1 = row.strips[-1][0] + 0.15
                row.tie_x = row.x0 - TIE_COLUMN
                gates = [net for _, net in row.gates]
                others = [net for _, net, _ in row.strips if net in self.routed]
                row.nets = list(dict.fromkeys(gates + others + [row.well]))
            self.rows += band["placed"]
        self.x0 = min(row.tie_x for row in self.rows) - 0.4
        self.x1 = max(row.x1 for row in self.rows)
        self.y0 = 0.0

    def assign_tracks(self):
        """Track of each net in each row: nets whose spans along the row do not meet share one track."""
        for row in self.rows:
            spans = []
            for net in row.nets:
                xs = [x for x, other, _ in row.strips if other == net] + [x for x, other in row.gates if other == net]
                if net == row.well:
                    xs.append(row.tie_x)
                xs += self.trunks.get(net, [])
                spans.append((min(xs) - 0.155, max(max(xs) + 0.155, min(xs) + 0.4), net))
            ends, row.track = [], {}
            for start, end, net in sorted(spans):
                free = [index for index, last in enumerate(ends) if last + TRACK_SPACE <= start]
                index = free[0] if free else len(ends)
                if index == len(ends):
                    ends.append(end)
                ends[index] = end
                row.track[net] = index
            row.track_count = len(ends)

    def stack_rows(self):
        """Rows bottom up, each as tall as its devices or its tracks need."""
        y = 0.0
        previous = None
        for band in self.bands:
            if previous is not None and previous != (band["kind"], band["well"]):
                y += BAND_GAP - GATE_GAP
            previous = (band["kind"], band["well"])
            for row in band["placed"]:
                row.bottom = y
                row.y0 = y + GATE_REACH
                height = max(diffusion_height(unit) for _, unit in row.units)

                # Raise the tie when the tracks need more room than the devices give
                span = GATE_REACH + height + TIE_GAP + TIE_HEIGHT + GATE_GAP / 2
                need = row.track_count * TRACK_PITCH + 0.2
                row.tie_gap = TIE_GAP + max(0.0, need - span)
                row.tie_y0 = row.y0 + height + row.tie_gap
                row.tie_y1 = row.tie_y0 + TIE_HEIGHT
                row.top = row.tie_y1 + GATE_GAP / 2
                y = row.tie_y1 + GATE_GAP
                base = row.bottom + GATE_GAP / 2 + TRACK_WIDTH / 2 + 0.1
                self.track_y.append({net: base + index * TRACK_PITCH for net, index in row.track.items()})
        self.y1 = self.rows[-1].top

    def place_caps(self):
        """Shelves of plates over the arrays, largest first; each plate leaves room below it for its top plate's island."""
        caps = sorted(self.caps, key=lambda cap: -cap.w)
        self.placed_caps = []
        x, shelf_y, shelf_top = self.x0, self.y0, self.y0
        for cap in caps:
            size = cap.w
            if x + size + 1.2 > self.x1 and x > self.x0:
                x, shelf_y = self.x0, shelf_top + CAP_GAP
            plate_y = shelf_y + ISLAND_SPACE
            self.placed_caps.append((cap, x + 0.6, plate_y))
            shelf_top = max(shelf_top, plate_y + size + 0.6)
            x += size + 1.2 + CAP_GAP
        self.cap_top = shelf_top

    def assign_trunks(self):
        """Trunk positions on a grid: under each plate for its two nets, then one for every other net of several rows."""
        taken = set()

        def claim(net, x):
            index = round((x - self.x0) / TRUNK_PITCH)
            for step in range(400):
                for candidate in (index + step, index - step):
                    position = self.x0 + candidate * TRUNK_PITCH
                    if candidate not in taken and self.x0 + 0.5 < position < self.x1 - 0.5:
                        taken.add(candidate)
                        self.trunks.setdefault(net, []).append(position)
                        return position
            raise SystemExit(f"{self.name}: no room for a trunk of {net}")

        self.cap_points = []
        for cap, x, plate_y in self.placed_caps:
            top, bottom = cap.nets
            bottom_x = claim(bottom, x + 2.0)
            top_x = claim(top, x + cap.w / 2)
            self.cap_points.append((bottom_x, top_x))
            self.cap_vias.setdefault(bottom, []).extend([plate_y + 1.0, plate_y + 2.2])
            self.cap_vias.setdefault(top, []).extend([plate_y - 6.0, plate_y - 4.0])

        rows_of = {}
        for index, row in enumerate(self.rows):
            for net in row.nets:
                rows_of.setdefault(net, set()).add(index)
        for net, rows in rows_of.items():
            if net in self.trunks or (len(rows) < 2 and net not in self.ports):
                continue
            xs = [x for row in self.rows for x, other, _ in row.strips if other == net]
            xs += [x for row in self.rows for x, other in row.gates if other == net]
            claim(net, statistics.median(xs) if xs else self.x0)
        for net in self.ports:
            if net not in self.trunks:
                raise SystemExit(f"{self.name}: port {net} reaches no device")

    # Drawing
    def draw_rows(self):
        draw = self.draw
        for row, tracks in zip(self.rows, self.track_y):
            reach = {net: [] for net in tracks}
            y0 = row.y0
            for x, unit in row.units:
                w, l = unit.w, unit.l
                draw.place(draw.master(unit.kind, w=f"{fmt(w)}u", l=f"{fmt(l)}u", ng=1), x, y0)

                # Gate contact below the device
                left, right = x + gate_offset(unit), x + gate_offset(unit) + l
                middle = (left + right) / 2
                draw.box("gatpoly", left, y0 - GATE_REACH, right, y0 - (0.18 if w >= DOGBONE_W else 0.105))
                c0, c1 = draw.contacts(max(left + 0.1, middle - 1.0), min(right - 0.1, middle + 1.0), y0 - 0.48,
                                       pitch=0.4)
                draw.box("metal1", c0 - 0.05, y0 - 0.61, c1 + 0.05, y0 - 0.35)
                self.stub(tracks[unit.gate], middle, y0 - 0.48, reach[unit.gate])

            # Source and drain strips, with the via where the strip meets its track or its nearest end
            for strip, net, unit in row.strips:
                if net not in self.routed:
                    # Pad a short strip that no via widens, to keep its Metal1 above the minimum area
                    middle = y0 + diffusion_height(unit) / 2
                    if unit.w < 0.6:
                        draw.box("metal1", strip - 0.155, middle - 0.155, strip + 0.155, middle + 0.155)
                    continue
                track = tracks[net]
                if unit.w >= 0.4:
                    pad = min(max(track, y0 + 0.155), y0 + unit.w - 0.155)
                else:
                    pad = y0 + diffusion_height(unit) / 2
                self.stub(track, strip, pad, reach[net])

            # Tie along the row, joined at its own column left of the first unit
            tie_mid = (row.tie_y0 + row.tie_y1) / 2
            draw.box("activ", row.tie_x - 0.3, row.tie_y0, row.x1, row.tie_y1)
            c0, c1 = draw.contacts(row.tie_x - 0.2, row.x1 - 0.1, tie_mid)
            draw.box("metal1", min(c0 - 0.05, row.tie_x - 0.155), row.tie_y0 + 0.07, c1 + 0.05, row.tie_y1 - 0.07)
            self.stub(tracks[row.well], row.tie_x, tie_mid, reach[row.well])
            if row.kind == "nmos":
                draw.box("psd", row.tie_x - 0.4, row.tie_y0 - 0.1, row.x1 + 0.1, row.tie_y1 + 0.1)
            row.reach = reach

        # One well for each band of PMOS rows
        for band in self.bands:
            if band["kind"] != "pmos":
                continue
            rows = band["placed"]
            draw.box("nwell", min(row.tie_x for row in rows) - 0.3 - WELL_MARGIN, rows[0].bottom - WELL_MARGIN + GATE_GAP / 2,
                     max(row.x1 for row in rows) + WELL_MARGIN, rows[-1].tie_y1 + WELL_MARGIN)

    def stub(self, track, x, y, reach):
        draw = self.draw
        draw.via(1, x, y)
        # Keep every Metal2 piece above the minimum area, even where both vias stack
        low, high = min(track, y), max(track, y)
        middle = (low + high) / 2
        draw.box("metal2", x - STUB_WIDTH / 2, min(low - 0.155, middle - 0.25), x + STUB_WIDTH / 2,
                 max(high + 0.155, middle + 0.25))
        draw.via(2, x, track)
        reach.append(x)

    def draw_caps(self):
        draw = self.draw
        for (cap, x, plate_y), (bottom_x, top_x) in zip(self.placed_caps, self.cap_points):
            size = cap.w
            draw.place(draw.master("cmim", w=f"{fmt(size)}u", l=f"{fmt(cap.l)}u"), x, plate_y)

            # Bottom plate straight down onto its trunk
            for dy in (1.0, 1.6, 2.2):
                draw.via(4, bottom_x, plate_y + dy)

            # Top plate through a TopMetal1 tab to a Metal5 island over its trunk
            draw.box("topmetal1", top_x - 1.25, plate_y - 7.0, top_x + 1.25, plate_y + 2.0)
            draw.box("metal5", top_x - 1.25, plate_y - 7.0, top_x + 1.25, plate_y - 3.0)
            for dx in (-0.42, 0.42):
                for dy in (-6.0, -4.0):
                    draw.box("topvia1", top_x + dx - 0.21, plate_y + dy - 0.21, top_x + dx + 0.21, plate_y + dy + 0.21)
            for dy in (-6.0, -5.0, -4.0):
                draw.via(4, top_x, plate_y + dy)

    def draw_routing(self):
        draw = self.draw
        self.top = max(self.y1, self.cap_top)
        self.bottom = self.y0 - 0.5

        # Tracks, each reaching its stubs and every trunk of its net
        for row, tracks in zip(self.rows, self.track_y):
            for net, y in tracks.items():
                xs = row.reach[net] + self.trunks.get(net, [])
                x0, x1 = min(xs) - 0.155, max(max(xs) + 0.155, min(xs) + 0.4)
                draw.box("metal3", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
                for x in self.trunks.get(net, []):
                    draw.via(3, x, y)

        # Trunks from their lowest to their highest via; the first trunk of a port runs on to the exit edge
        self.exits = {}
        for net, xs in self.trunks.items():
            ys = [tracks[net] for tracks in self.track_y if net in tracks] + self.cap_vias.get(net, [])
            for index, x in enumerate(xs):
                y0, y1 = min(ys) - 0.155, max(ys) + 0.155
                if net in self.ports and index == 0:
                    if self.plan["exit"] == "top":
                        y0, y1 = min(y0, self.top - 2.0), self.top
                    else:
                        y0, y1 = self.bottom, max(y1, self.bottom + 2.0)
                    self.exits[net] = x
                draw.box("metal4", x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1)
        for net, x in self.exits.items():
            end = self.top - 2.0 if self.plan["exit"] == "top" else self.bottom
            draw.label("metal4", net, x - TRUNK_WIDTH / 2, end, x + TRUNK_WIDTH / 2, end + 2.0)


def draw_leaf(layout, plan, folder):
    leaf = Leaf(layout, plan, folder)
    leaf.build()
    return leaf


# Top cells: leaf ports joined in one channel between the core (below) and the buffer (above)
TOP_NETS = {
    "vt0_core": {"vdd": "vdd", "vss": "vss", "vt0": "vt0", "vbp": "vbp", "vbp_amp": "vbp"},
    "vt0_buffer": {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "inp": "vt0", "inn": "out", "out": "out"},
    "vt0p_core": {"vdd": "vdd", "vss": "vss", "vt0p": "vt0p", "vbn": "vbn", "vbn_amp": "vbn", "vbp": "vbp"},
    "vt0p_buffer": {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "inp": "vt0p", "inn": "out", "out": "out"},
}
TOP_PORTS = {"vdd": "POWER", "vss": "GROUND", "out": "SIGNAL"}
# The monitor's output runs between vss and out, away from vdd and the bias lines
TOPS = {
    "lacvt": ("vt0_core", "vt0_buffer", ["vbp", "vdd", "vss", "vt0", "out"]),
    "lacvtp": ("vt0p_core", "vt0p_buffer", ["vbn", "vbp", "vdd", "vss", "vt0p", "out"]),
}


def draw_top(layout, folder, name="lacvt"):
    core_name, buffer_name, tracks = TOPS[name]
    core = draw_leaf(layout, arrays.PLANS[core_name], folder)
    buffer = draw_leaf(layout, arrays.PLANS[buffer_name], folder)
    top = Drawing(layout, name)

    # Core at the origin, the channel above it and the buffer above that
    core_box = core.draw.cell.dbbox()
    dx, dy = -core_box.left, -core_box.bottom
    channel_y = dy + core.top + CHANNEL_MARGIN
    track_y = {net: channel_y + CHANNEL_WIDTH / 2 + index * CHANNEL_PITCH for index, net in enumerate(tracks)}
    buffer_y = track_y[tracks[-1]] + CHANNEL_WIDTH / 2 + CHANNEL_MARGIN - buffer.bottom

    # Shift the buffer until none of its exits comes near a core exit
    core_exits = [dx + core.exits[port] for port in TOP_NETS[core_name]]
    offset = -buffer.draw.cell.dbbox().left + PIN_LENGTH + 2.0
    for _ in range(200):
        if all(abs(offset + buffer.exits[port] - x) >= TRUNK_PITCH for port in TOP_NETS[buffer_name] for x in core_exits):
            break
        offset += TRUNK_PITCH / 2
    top.cell.insert(pya.DCellInstArray(core.draw.cell.cell_index(), pya.DTrans(pya.DVector(dx, dy))))
    top.cell.insert(pya.DCellInstArray(buffer.draw.cell.cell_index(), pya.DTrans(pya.DVector(offset, buffer_y))))

    # Drop each exit onto its net's track
    reach = {net: [] for net in tracks}
    for leaf, origin, below in ((core, (dx, dy), True), (buffer, (offset, buffer_y), False)):
        for port, net in TOP_NETS[leaf.name].items():
            x = origin[0] + leaf.exits[port]
            y = track_y[net]
            if below:
                top.box("metal4", x - TRUNK_WIDTH / 2, dy + core.top - 0.5, x + TRUNK_WIDTH / 2, y + 0.3)
            else:
                top.box("metal4", x - TRUNK_WIDTH / 2, y - 0.3, x + TRUNK_WIDTH / 2, buffer_y + buffer.bottom + 0.5)
            top.via(3, x, y)
            reach[net].append(x)
    pins = {}
    for net, xs in reach.items():
        y = track_y[net]
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net in TOP_PORTS:
            x0 = 0.0
            pins[net] = (x0, y - CHANNEL_WIDTH / 2, x0 + PIN_LENGTH, y + CHANNEL_WIDTH / 2)
            top.label("metal3", net, *pins[net])
        top.box("metal3", x0, y - CHANNEL_WIDTH / 2, x1, y + CHANNEL_WIDTH / 2)
    return pins


def clean(layout, keep):
    # Keep pins and labels of the cells drawn here alone, so that the PCells' own pin shapes name no port
    for cell in layout.each_cell():
        if cell.name in keep:
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype in (2, 25) or (info.layer, info.datatype) == (63, 0):
                cell.shapes(index).clear()


def main():
    # Settings come from klayout -rd out=FOLDER -rd netlists=FOLDER -rd lef=FOLDER -rd cells="NAME ..."
    settings = globals()
    out = Path(settings.get("out", "build/gds"))
    folder = Path(settings.get("netlists", "build/netlist"))
    lef_folder = Path(settings.get("lef", "build/lef"))
    out.mkdir(parents=True, exist_ok=True)
    wanted = settings.get("cells", "").split() or [*arrays.PLANS, *TOPS]
    for name in wanted:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        print(f"drawing {name}", flush=True)
        pins = None
        if name in TOPS:
            pins = draw_top(layout, folder, name)
        else:
            draw_leaf(layout, arrays.PLANS[name], folder)
        path = out / f"{name}.gds"
        layout.write(str(path))

        # Read the GDS back, so that the PCells are plain cells, and strip their pins
        final = pya.Layout()
        final.read(str(path))
        top = final.cell(name)
        clean(final, (*arrays.PLANS, *TOPS))
        final.write(str(path))
        box = top.dbbox()
        print(f"  {path}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2", flush=True)
        if pins is not None:
            lef_path = lef_folder / f"{name}.lef"
            lef_folder.mkdir(parents=True, exist_ok=True)
            lef_path.write_text(abstract.abstract(final, top, pins, TOP_PORTS))
            print(f"  {lef_path}: written", flush=True)


main()
