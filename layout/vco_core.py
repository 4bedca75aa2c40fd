import pya

GDS = globals().get("gds", "build/gds/vco_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABELS = {"metal3": ((30, 25), (30, 2)), "metal4": ((50, 25), (50, 2))}

PITCH = 0.6
WIRE = 0.28
STAGE = 22.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y, mirrored=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0 if mirrored else pya.DTrans.R0, x, y)))
    return cell


def um(value):
    return f"{value:g}u"


def m1_to_m3(x, y):
    square("via1", x, y, 0.19)
    box("metal2", x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.3)
    square("via2", x, y, 0.19)


# DEVICES

class Mos:
    def __init__(self, name, kind, nets, w, l, ng=1, lane=False):
        self.name, self.kind, self.w, self.l, self.ng, self.lane = name, kind, w, l, ng, lane
        self.drain, self.gate, self.source = nets.split()
        self.finger = w / ng
        self.pitch = l + 0.38
        self.nets = list(dict.fromkeys([self.source, self.drain, self.gate]))
        self.core = ng * self.pitch + 0.3
        self.width = self.core + 0.9 if lane else max(self.core, PITCH * len(self.nets) + 0.9)
        self.flipped = False

    # A flipped device turns its straps towards a channel below it.
    @property
    def below(self):
        return 1.25 if self.flipped else 0.73

    @property
    def above(self):
        return self.finger + (0.73 if self.flipped else 1.25)

    def draw(self, x0, y0):
        def at(y):
            return y0 + self.finger - y if self.flipped else y0 + y

        place(self.kind + "mos", {"w": um(self.w), "l": um(self.l), "ng": self.ng}, x0, at(0), self.flipped)
        source_y, drain_y = self.finger + 0.45, self.finger + 1.05
        bar_end = x0 + (self.core if self.lane else self.width)

        # source and drain straps
        for i in range(self.ng + 1):
            x = x0 + 0.15 + i * self.pitch
            y = source_y if i % 2 == 0 else drain_y
            box("metal1", x - 0.08, at(0), x + 0.08, at(y + 0.145))
            square("metal1", x, at(y), 0.29)
            square("via1", x, at(y), 0.19)
        for y in (source_y, drain_y):
            box("metal2", x0, at(y - WIRE / 2), bar_end, at(y + WIRE / 2))

        # gate strap
        first = x0 + 0.34
        last = first + (self.ng - 1) * self.pitch + self.l
        for i in range(self.ng):
            x = first + i * self.pitch
            box("poly", x, at(-0.6), x + self.l, at(-0.18))
        if last - first < 0.3:
            middle = (first + last) / 2
            first, last = middle - 0.15, middle + 0.15
        box("poly", first, at(-0.6), last, at(-0.26))
        count = int((last - first - 0.14 + 0.2) / 0.36 + 1e-6)
        start = (first + last) / 2 - (count * 0.36 - 0.2) / 2
        for i in range(count):
            box("cont", start + i * 0.36, at(-0.51), start + i * 0.36 + 0.16, at(-0.35))
        box("metal1", x0, at(-0.575), x0 + self.width, at(-0.285))

        # The gate of a device with a lane leaves beside it, clear of its own drain.
        terminals = []
        for net in self.nets:
            anchors = [(at(source_y), "bar")] * (net == self.source) + [(at(drain_y), "bar")] * (net == self.drain)
            anchors += [(at(-0.43), "gate")] * (net == self.gate)
            if self.lane and net == self.gate:
                terminals.append((net, x0 + self.core + 0.25, x0 + self.width - 0.25, anchors))
            else:
                terminals.append((net, x0 + 0.2, bar_end - 0.2, anchors))
        return terminals


class Tap:
    """Drawn rather than the kit's tap cells, whose labels make the kit's KLayout LVS count them as devices."""

    def __init__(self, kind):
        self.kind = kind
        self.net = "VSS" if kind == "p" else "VDD"
        self.width, self.below, self.above = 2.0, 0.3, 1.3

    def draw(self, x0, y0):
        box("activ", x0 + 0.5, y0, x0 + 1.5, y0 + 1.0)
        if self.kind == "p":
            box("psd", x0 + 0.32, y0 - 0.18, x0 + 1.68, y0 + 1.18)
        for dx in (0.25, 0.59):
            for dy in (0.25, 0.59):
                box("cont", x0 + 0.5 + dx, y0 + dy, x0 + 0.66 + dx, y0 + 0.16 + dy)
        box("metal1", x0 + 0.68, y0 + 0.2, x0 + 1.32, y0 + 0.8)
        box("metal1", x0, y0 + 0.355, x0 + self.width, y0 + 0.645)
        return [(self.net, x0 + 0.2, x0 + self.width - 0.2, [(y0 + 0.5, "gate")])]


class Resistor:
    """Straight rppd segments in series, joined alternately at the bottom and top heads."""

    def __init__(self, name, nets, w, segment, count):
        self.name, self.w, self.segment, self.count = name, w, segment, count
        self.ends = nets.split()
        self.pitch = w + 1.0
        self.width = count * self.pitch
        self.below, self.above = 0.61, segment + 0.61

    def draw(self, x0, y0):
        heads = (y0 - 0.28, y0 + self.segment + 0.28)
        for i in range(self.count):
            place("rppd", {"w": um(self.w), "l": um(self.segment), "b": 0}, x0 + i * self.pitch, y0)
            if i + 1 < self.count:
                y = heads[i % 2 == 1]
                box("metal1", x0 + i * self.pitch + 0.02, y - 0.15, x0 + (i + 1) * self.pitch + self.w - 0.02, y + 0.15)
        first = x0 + self.w / 2
        last = x0 + (self.count - 1) * self.pitch + self.w / 2
        return [(self.ends[0], first, first, [(heads[1], "gate")]),
                (self.ends[1], last, last, [(heads[1], "gate")])]


class Gap:
    def __init__(self, width):
        self.width, self.below, self.above = width, 0, 0

    def draw(self, x0, y0):
        return []


def n(name, nets, w, l, ng=1, lane=False):
    return Mos(name, "n", nets, w, l, ng, lane)


def p(name, nets, w, l, ng=1, lane=False):
    return Mos(name, "p", nets, w, l, ng, lane)


def ptap():
    return Tap("p")


def ntap():
    return Tap("n")


def centroid(w, l, plus, minus):
    dummy = n("dummy", "VSS VSS VSS", w, l)
    return [dummy, n("plus", plus, w, l), n("minus", minus, w, l),
            n("minus", minus, w, l), n("plus", plus, w, l), dummy]


def padded(items, width, mirrored=False):
    used = sum(item.width for item in items) + 0.6 * len(items)
    assert used + 0.6 <= width, f"group needs {used + 0.6:.2f} um"
    if mirrored:
        return [Gap(width - used - 0.6)] + items[::-1]
    return items + [Gap(width - used - 0.6)]


# FLOORPLAN

resistors = [
    ptap(),
    Resistor("cascode_resistor", "IBIAS_VCO bias_foot", 1, 12, 8),
    Resistor("tune_degeneration", "tune_source VSS", 1, 10.75, 4),
    Resistor("fold_resistor", "VDD fold_bias_top", 0.5, 8.375, 4),
    Resistor("v4_top", "VDD v4", 0.5, 10.25, 2),
    ptap(),
    Resistor("v4_middle", "v4 v2", 0.5, 14.5, 10),
    Resistor("v4_bottom", "v2 v4_foot", 0.5, 13.5, 18),
    ptap(),
    n("sense_base", "v3 v2 VSS", 0.7, 8),
    n("sense_bit0", "v3 v2 sense0", 0.3, 8),
    n("sense_switch0", "sense0 BAND0 VSS", 0.5, 0.13),
    ptap(),
    n("sense_bit1", "v3 v2 sense1", 0.6, 8),
    n("sense_switch1", "sense1 BAND1 VSS", 0.5, 0.13),
    n("sense_bit2", "v3 v2 sense2", 1.2, 8),
    n("sense_switch2", "sense2 BAND2 VSS", 0.5, 0.13),
    ptap(),
    n("sense_bit3", "v3 v2 sense3", 2.4, 8),
    n("sense_switch3", "sense3 BAND3 VSS", 0.5, 0.13),
    ptap(),
]

band_dac = [
    ptap(),
    n("bias_diode", "nbias nbias VSS", 4, 1, 4),
    n("dac_bit0", "dac0 nbias VSS", 3, 1, 3),
    n("dac_bit1", "dac1 nbias VSS", 6, 1, 6),
    ptap(),
    n("dac_bit2", "dac2 nbias VSS", 12, 1, 12),
    ptap(),
    n("dac_bit3", "dac3 nbias VSS", 24, 1, 24),
    ptap(),
    n("dac_switch0", "v1 BAND0 dac0", 1, 0.13, 1),
    n("dac_switch1", "v1 BAND1 dac1", 2, 0.13, 2),
    n("dac_switch2", "v1 BAND2 dac2", 4, 0.13, 4),
    n("dac_switch3", "v1 BAND3 dac3", 8, 0.13, 8),
    ptap(),
    n("pump_mirror", "pump_mirror_foot pump_gate VSS", 1.5, 2, 3),
    n("pump_mirror_cascode", "pump_gate pump_gate pump_mirror_foot", 30, 0.5, 6),
    n("pump_output_cascode", "IBAND_CP pump_gate pump_output_foot", 40, 0.5, 8),
    n("pump_output", "pump_output_foot pump_gate VSS", 2, 2, 4),
    ptap(),
    n("pump_sense_sink", "pump_regulate pump_gate VSS", 1.5, 2, 3),
    n("pump_start", "pump_regulate nbias VSS", 0.5, 4),
    n("pump_off", "pump_gate enable_bar VSS", 0.5, 0.13),
    ptap(),
    n("bias_switch", "nbias RING_EN bias_foot", 2, 0.13),
    n("bias_off", "nbias enable_bar VSS", 0.5, 0.13),
    n("enable_bar_n", "enable_bar RING_EN VSS", 0.3, 0.13),
    ptap(),
]

fold_nmos = [
    ptap(),
    n("tune", "fold VCTRL tune_source", 32, 1, 8),
    ptap(),
    n("fold_bias_sink", "fold_bias nbias VSS", 8, 1, 8),
    n("fold_sink", "fold_foot nbias VSS", 8, 1, 8),
    ptap(),
    n("fold_cascode", "fold_gate IBIAS_VCO fold_foot", 8, 0.5, 4),
    n("fold_return_sink", "fold_return_gate nbias VSS", 8, 1, 8),
    ptap(),
    n("fold_return_diode", "fold_return_gate fold_return_gate VSS", 16, 1, 8),
    n("fold_return", "v1 fold_return_gate VSS", 16, 1, 8),
    ptap(),
    n("fold_off", "fold_return_gate enable_bar VSS", 0.5, 0.13),
    n("amp1_tail_diode", "amp1_tail_gate amp1_tail_gate VSS", 8, 0.5, 4),
    n("amp1_tail", "amp1_common amp1_tail_gate VSS", 8, 0.5, 4),
    *centroid(4, 0.26, "amp1_diode v3 amp1_common", "amp1_other v1 amp1_common"),
    ptap(),
    n("bias_master", "vbias vbias VSS", 2.5, 0.3),
    n("vbias_off", "vbias enable_bar VSS", 0.5, 0.13),
    n("v4_switch", "v4_foot RING_EN VSS", 2, 0.13),
    n("v4_sink", "v4 nbias VSS", 14, 1, 8),
    ptap(),
    n("amp2_tail", "amp2_common nbias VSS", 4, 1, 4),
    *centroid(2, 0.26, "amp2_diode v5 amp2_common", "vload v4 amp2_common"),
    ptap(),
]

fold_pmos = [
    ntap(),
    p("reference_diode", "v1 v1 VDD", 80, 0.5, 16),
    p("pump_copy", "pump_drain v1 VDD", 5, 0.5),
    p("pump_sense", "pump_regulate pump_drain VDD", 5, 0.5),
    p("pump_cascode", "pump_gate pump_regulate pump_drain", 20, 0.5, 4),
    ntap(),
    p("mp1", "v3 v1 VDD", 80, 0.5, 16),
    ntap(),
    p("amp1_tail_source", "amp1_tail_gate v1 VDD", 20, 0.5, 4),
    p("amp1_load_plus", "amp1_diode amp1_diode VDD", 2, 0.5),
    p("amp1_load_minus", "amp1_other amp1_other VDD", 2, 0.5),
    p("amp1_output", "vbias amp1_diode VDD", 12.8, 0.5, 2),
    ntap(),
    p("fold_bias_diode", "fold_bias fold_bias fold_bias_top", 8, 0.5, 4),
    p("fold_common_gate", "fold_gate fold_bias fold", 8, 0.5, 4),
    p("fold_input", "fold fold_gate VDD", 14, 0.5, 7),
    ntap(),
    p("fold_copy", "fold_copy_drain fold_gate VDD", 14, 0.5, 7),
    p("fold_copy_cascode", "fold_return_gate fold_bias fold_copy_drain", 32, 0.5, 8),
    p("fold_gate_off", "fold_gate RING_EN VDD", 0.5, 0.13),
    p("enable_bar_p", "enable_bar RING_EN VDD", 0.5, 0.13),
    ntap(),
]

NODES = [("n1", "p1"), ("n2", "p2"), ("n3", "p3"), ("OUTN", "OUTP")]
RING_NODES = {node for pair in NODES for node in pair}

# The ring folds back on itself, stages 1 2 4 3, so that every node spans one or two stages, and the right half is
# the mirror image of the left.
POSITIONS = [0, 1, 3, 2]
stage_nmos, stage_pmos = {}, {}
for k, (node_a, node_b) in enumerate(NODES):
    gate_a, gate_b = (NODES[k - 1][0], NODES[k - 1][1]) if k == 0 else (NODES[k - 1][1], NODES[k - 1][0])
    common = f"common{k + 1}"
    stage = [
        ptap(),
        n(f"pair{k + 1}a", f"{node_a} {gate_a} {common}", 48, 0.13, 8, lane=True),
        n(f"tail{k + 1}", f"{common} vbias VSS", 10, 0.3, 4),
        n(f"pair{k + 1}b", f"{node_b} {gate_b} {common}", 48, 0.13, 8, lane=True),
    ]
    loads = [
        p(f"load{k + 1}a", f"{node_a} vload VDD", 20, 0.13, 4, lane=True),
        ntap(),
        p(f"load{k + 1}b", f"{node_b} vload VDD", 20, 0.13, 4, lane=True),
    ]
    if k == 0:
        stage.append(n("start_low", "n1 enable_bar VSS", 0.3, 0.13))
        loads.append(p("start_high", "p1 RING_EN VDD", 0.3, 0.13))
    stage_nmos[POSITIONS[k]] = padded(stage, STAGE, POSITIONS[k] >= 2)
    stage_pmos[POSITIONS[k]] = padded(loads, STAGE, POSITIONS[k] >= 2)
ring_nmos = [item for position in range(4) for item in stage_nmos[position]]
ring_pmos = [item for position in range(4) for item in stage_pmos[position]]

ring_nmos += [
    ptap(),
    n("dummy", "VSS VSS VSS", 6, 0.13),
    n("replica_pair", "v3 VDD replica_common", 6, 0.13),
    n("swing_pair", "v5 VDD swing_common", 6, 0.13),
    n("swing_pair", "v5 VDD swing_common", 6, 0.13),
    n("replica_pair", "v3 VDD replica_common", 6, 0.13),
    n("dummy", "VSS VSS VSS", 6, 0.13),
    n("replica_tail", "replica_common vbias VSS", 2.5, 0.3),
    n("swing_tail", "swing_common vbias VSS", 2.5, 0.3),
    ptap(),
]
ring_pmos += [
    ntap(),
    p("swing_load", "v5 vload VDD", 5, 0.13),
    p("amp2_load_plus", "amp2_diode amp2_diode VDD", 2, 0.5),
    p("amp2_load_minus", "vload amp2_diode VDD", 2, 0.5),
    p("vload_off", "vload RING_EN VDD", 0.5, 0.13),
    ntap(),
]

# Rows from the bottom. A row wired up opens a channel above it, and the row after it is wired down into the same
# channel, with its devices flipped so that their straps face it.
ROWS = [
    {"name": "resistors", "items": resistors, "channel": "bias", "direction": "up"},
    {"name": "band_dac", "items": band_dac, "channel": "bias", "direction": "down", "space": 2.0},
    {"name": "fold_nmos", "items": fold_nmos, "channel": "fold", "direction": "up"},
    {"name": "fold_pmos", "items": fold_pmos, "channel": "fold", "direction": "down", "space": 3.0, "well": True},
    {"name": "ring_nmos", "items": ring_nmos, "channel": "ring", "direction": "up"},
    {"name": "ring_pmos", "items": ring_pmos, "channel": "ring", "direction": "down", "well": True},
]
ROW = {row["name"]: row for row in ROWS}
for row in ROWS:
    for item in row["items"]:
        item.flipped = row["direction"] == "down"


# CHANNEL NETS

def nets_of(item):
    if isinstance(item, Mos):
        return item.nets
    if isinstance(item, Tap):
        return [item.net]
    if isinstance(item, Resistor):
        return item.ends
    return []


channel_nets = {}
for row in ROWS:
    side = "lower" if row["direction"] == "up" else "upper"
    for item in row["items"]:
        for net in nets_of(item):
            channel_nets.setdefault(row["channel"], {}).setdefault(net, set()).add(side)


# The controllers' nets carry the supply into the ring through any coupling, so they are spaced like ring nodes.
CONTROL_NETS = {"v1", "v2", "v3", "v4", "v5", "vbias", "vload", "amp1_diode", "amp1_other", "amp2_diode", "nbias"}
SPACED = RING_NODES | CONTROL_NETS


def spread(order):
    """An empty track on either side of each spaced net."""
    spaced = []
    for net in order:
        if net in SPACED:
            spaced += [None] * (not spaced or spaced[-1] is not None) + [net, None]
        else:
            spaced.append(net)
    return spaced


def track_order(nets):
    """Nets of the lower row first, shared nets next, ring nodes apart."""
    rank = {frozenset({"lower"}): 0, frozenset({"lower", "upper"}): 2, frozenset({"upper"}): 3}
    return spread(sorted(nets, key=lambda net: (1 if net in RING_NODES else rank[frozenset(nets[net])], net)))


PORTS = "VDD VSS VCTRL BAND0 BAND1 BAND2 BAND3 RING_EN IBIAS_VCO IBAND_CP OUTP OUTN".split()
LOCAL_PORTS = {"OUTP", "OUTN"}
count = {}
for nets in channel_nets.values():
    for net in nets:
        count[net] = count.get(net, 0) + 1
spine_nets = sorted({net for net in count if count[net] > 1} | (set(PORTS) - LOCAL_PORTS) | {"v3"})
spine = spread(spine_nets)
trunk_x = {net: (i + 1) * PITCH for i, net in enumerate(spine) if net is not None}
LEFT = (len(spine) + 4) * PITCH


# ROWS AND CHANNELS

tracks = {}
track_span = {}
stubs = {}
channel_box = {}
y = 0.0
for row in ROWS:
    row["base"] = y + max(item.below for item in row["items"])
    row["top"] = row["base"] + max(item.above for item in row["items"])
    row["placed"] = []
    x = LEFT
    for item in row["items"]:
        row["placed"].append((item, x))
        x += item.width + 0.6
    row["right"] = x
    y = row["top"]
    if row["direction"] == "up":
        channel = row["channel"]
        order = track_order(channel_nets[channel])
        bottom = y + 1.0
        for i, net in enumerate(order):
            if net is not None:
                tracks[(channel, net)] = bottom + 0.3 + i * PITCH
        channel_box[channel] = (bottom, bottom + 0.3 + len(order) * PITCH)
        y = channel_box[channel][1] + 1.0
    else:
        y += row.get("space", 0)


def pick(channel, net, low, high, span):
    taken = stubs.setdefault(channel, [])

    def free(x, other_x, other_net, other_span):
        apart = abs(x - other_x)
        if other_net == net and apart < 1e-6:
            return True
        return apart >= PITCH - 1e-6 or span[1] < other_span[0] - 0.3 or span[0] > other_span[1] + 0.3

    x = low
    while x <= high + 1e-6:
        x = round(x / 0.005) * 0.005
        if all(free(x, *other) for other in taken):
            return x
        x += 0.05
    raise RuntimeError(f"no free wire place in channel {channel} between {low:.2f} and {high:.2f}")


for row in ROWS:
    channel, base = row["channel"], row["base"]
    bottom, ceiling = channel_box[channel]
    for item, x in row["placed"]:
        for net, low, high, anchors in item.draw(x, base):
            track = tracks[(channel, net)]
            ys = [a for a, _ in anchors]
            span = (track - 0.15, ceiling) if row["direction"] == "down" else (bottom, track + 0.15)
            stub_x = pick(channel, net, low, high, span)
            stubs[channel].append((stub_x, net, span))
            for anchor_y, kind in anchors:
                if kind == "gate":
                    m1_to_m3(stub_x, anchor_y)
                else:
                    square("via2", stub_x, anchor_y, 0.19)
            box("metal3", stub_x - WIRE / 2, min(ys + [track]) - 0.15, stub_x + WIRE / 2, max(ys + [track]) + 0.15)
            square("via3", stub_x, track, 0.19)
            track_span.setdefault((channel, net), []).append(stub_x)
    if row.get("well"):
        box("nwell", LEFT - 0.6, base - 1.0, row["right"], row["top"] + 0.3)
        # Join the implant of neighbouring PMOS so that no gap under pSD.b remains.
        for item, x in row["placed"]:
            if isinstance(item, Mos):
                box("psd", x - 0.3, base - 0.3, x + item.width + 0.3, base + item.finger + 0.3)


# LOAD CAPACITORS

# Each top plate reaches an island over its node's track on TopMetal1.
islands = []


def capacitor(net, channel, x0, y0, size, island_x):
    cell = place("cmim", {"w": um(size), "l": um(size)}, x0, y0)
    plate = cell.dbbox_per_layer(index["topmetal1"]).moved(pya.DVector(x0, y0))
    edge = plate.top - 0.1 if tracks[(channel, net)] > plate.top else plate.bottom + 0.1
    islands.append((net, channel, island_x, edge))


ring_bottom, ring_top = channel_box["ring"]
ring_caps = [LEFT + k * STAGE + (STAGE - 15) / 2 for k in range(4)]
for k, (node_a, node_b) in enumerate(NODES):
    x0 = ring_caps[POSITIONS[k]]
    near_a, near_b = (x0 + 12, x0 + 3) if POSITIONS[k] >= 2 else (x0 + 3, x0 + 12)
    capacitor(node_b, "ring", x0, ring_bottom - 0.9 - 15, 15, near_b)
    capacitor(node_a, "ring", x0, ring_top + 0.9, 15, near_a)

fold_bottom = channel_box["fold"][0]
v3_x0 = ROW["fold_nmos"]["right"] - 22
capacitor("v3", "fold", v3_x0, fold_bottom - 0.9 - 20, 20, v3_x0 + 10)

for net, channel, x, plate_edge in islands:
    track = tracks[(channel, net)]
    square("via4", x, track, 0.19)
    square("metal5", x, track, 0.62)
    square("topvia1", x, track, 0.42)
    box("topmetal1", x - 0.82, plate_edge, x + 0.82, track + (0.63 if track > plate_edge else -0.63))
    track_span[(channel, net)].append(x)

# Bottom plates reach their supplies on Metal4 strips inside the rows, where no track runs.
plates = [
    ("VSS", ROW["ring_nmos"]["base"] + 3.0, ring_caps, 15),
    ("VSS", ROW["ring_pmos"]["top"] + 1.5, ring_caps, 15),
    ("VDD", ROW["fold_nmos"]["base"] + 1.0, [v3_x0], 20),
]
supply_strips = []
for net, strip_y, origins, size in plates:
    box("metal4", trunk_x[net] - 0.15, strip_y - WIRE / 2, origins[-1] + size - 0.35, strip_y + WIRE / 2)
    square("via3", trunk_x[net], strip_y, 0.19)
    for origin in origins:
        for i in range(int(size)):
            square("via4", origin + 0.5 + i, strip_y, 0.19)
    supply_strips.append((net, strip_y))


# TRACKS AND SPINE

trunk_span = {}
for (channel, net), xs in track_span.items():
    track = tracks[(channel, net)]
    low, high = min(xs), max(xs)
    if net in trunk_x:
        low = trunk_x[net]
        square("via3", low, track, 0.19)
        trunk_span.setdefault(net, []).append(track)
    box("metal4", low - 0.15, track - WIRE / 2, high + 0.15, track + WIRE / 2)
for net, strip_y in supply_strips:
    trunk_span[net].append(strip_y)


# GUARD RING

core = top.dbbox()
ring = core.enlarged(2.0, 2.0)
trunk_span["VSS"].append(ring.bottom + 0.4)
for net, ys in trunk_span.items():
    box("metal3", trunk_x[net] - WIRE / 2, min(ys) - 0.15, trunk_x[net] + WIRE / 2, max(max(ys), min(ys) + 0.6) + 0.15)

sides = [
    (ring.left, ring.bottom, ring.right, ring.bottom + 0.8),
    (ring.left, ring.top - 0.8, ring.right, ring.top),
    (ring.left, ring.bottom, ring.left + 0.8, ring.top),
    (ring.right - 0.8, ring.bottom, ring.right, ring.top),
]
for x1, y1, x2, y2 in sides:
    box("activ", x1, y1, x2, y2)
    box("metal1", x1, y1, x2, y2)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    for i in range(1, int((length - 1.6) / 0.4)):
        cx = x1 + 0.8 + i * 0.4 if along_x else (x1 + x2) / 2
        cy = (y1 + y2) / 2 if along_x else y1 + 0.8 + i * 0.4
        square("cont", cx, cy, 0.16)
m1_to_m3(trunk_x["VSS"], ring.bottom + 0.4)


# PORT LABELS

def label(layer, net, x, y):
    text, pin = LABELS[layer]
    top.shapes(layout.layer(*text)).insert(pya.DText(net, pya.DTrans(x, y)))
    top.shapes(layout.layer(*pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


for net in PORTS:
    if net in LOCAL_PORTS:
        xs = track_span[("ring", net)]
        label("metal4", net, max(xs), tracks[("ring", net)])
    else:
        label("metal3", net, trunk_x[net], min(trunk_span[net]))

layout.write(GDS)
