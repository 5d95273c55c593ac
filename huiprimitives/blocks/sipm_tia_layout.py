import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..base import META_KEY
from ..cap_array import STACK_METAL5, CapArray
from ..draw import RING_WIDTH, VIA, snap
from ..layout import Canvas, new_layout, nm
from . import sipm_tia

# exits and channel
EXIT_PITCH = 0.5
EXIT_MARGIN = 0.6
PART_GAP = 2.0
WIRE = 0.26
TRUNK = 0.24
TRACK_PITCH = 0.5
CHANNEL_EDGE = 0.8
CHANNEL_CLEAR = 0.6
VIA_END = 0.05

# supply rails, Metal3 for VSS inside Metal2 for VDD
RAIL = 2.0
RAIL_CLEAR = 1.0
RAIL_GAP = 0.6
STRAP = 0.8
STRAP_EVERY = 20.0
SUPPLIES = ("vdd", "vss")

# VREF is taken from VDD through Rref; its VDD end runs on a line of its own to the port, because
# the pull-up current's drop on the shared rails otherwise feeds the output back into VREF
SENSE = "vdd_sense"
SENSE_REACH = 0.5

# output bus between the follower and the pull-up
BUS = 2.0
BUS_CLEAR = 0.6
BUS_TAP_EVERY = 4.0
M2_SPACE = 0.25
RAIL_HALF = 0.15

# TopMetal2 to the MIM top plates
TOP_WIRE = 2.0
TOP_CLEAR = 1.2

UPPER = ["decap_in", "pair", "cascode_a", "cascode_b", "loads", "driver", "follower", "line_out", "decap_o", "bias_n", "bias_wide", "start_pull", "start_sense", "start_kick"]
LOWER = ["cc", "rz", "line_fold", "decap_p", "line_n", "casc_bias", "decap_c", "rref", "rflt", "rb", "decap_r", "bias_p"]

# tracks kept for the ports that leave the core to the left
PORT_TRACKS = {"in": 0, "fb_out": 2}


def um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


@dataclass
class Exit:
    """A connection from a pin to its net's trunk in the channel."""

    net: str
    layer: str
    y: float
    x_pin: float
    direct: bool = False
    x: float = None


@dataclass
class Part:
    primitive: object
    name: str
    connections: dict
    cell: object
    lower: bool
    x: float = 0.0
    y: float = 0.0
    exits: list = field(default_factory=list)

    def __post_init__(self):
        box = self.cell.bbox()
        self.box = um(box)
        self.pins = {}
        layout = self.cell.layout()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 25:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    self.pins[shape.text.string] = (info.layer, pin_box(self.cell, info.layer, shape.text))
        metal1 = layout.find_layer(8, 0)
        self.ring = um(self.cell.bbox_per_layer(metal1))

    @property
    def trans(self):
        return db.Trans(db.Trans.M0 if self.lower else db.Trans.R0, nm(self.x), nm(self.y))

    def at(self, x, y):
        """A point of the cell in the block."""
        return (self.x + x, self.y - y if self.lower else self.y + y)

    def span(self, box):
        x1, y1, x2, y2 = box
        ax, ay = self.at(x1, y1)
        bx, by = self.at(x2, y2)
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    @property
    def outline(self):
        return self.span(self.box)


def pin_box(cell, layer, text):
    layout = cell.layout()
    pin = layout.find_layer(layer, 2)
    for shape in cell.shapes(pin).each():
        if shape.box.contains(db.Point(text.x, text.y)):
            return um(shape.box)
    raise RuntimeError(f"{cell.name}: label {text.string} has no pin box")


class Block:
    """Parts in two shelves around a routing channel; exits reach trunks in the channel on Metal2."""

    def __init__(self, canvas, parts, left=0.0, reserved=PORT_TRACKS, right_supply=True, special=(), sense=()):
        self.canvas = canvas
        self.sense = set(sense)
        self.parts = parts
        self.left = left
        self.reserved = reserved
        self.right_supply = right_supply
        self.special = set(special)

    # placement in x

    def place_x(self):
        upper_x = []
        for shelf in (False, True):
            x = self.left
            for part in (p for p in self.parts if p.lower == shelf):
                exits = self.exits_of(part)
                side = [e for e in exits if not e.direct]
                gap = max(PART_GAP, 2 * EXIT_MARGIN + max(0, len(side) - 1) * EXIT_PITCH)
                part.x = x + gap - part.box[0]
                while True:
                    xs = self.exit_xs(part, exits)
                    if not shelf or all(abs(a - b) >= EXIT_PITCH for a in xs for b in upper_x):
                        break
                    part.x += 0.05
                part.x = round(part.x, 3)
                xs = self.exit_xs(part, exits)
                for exit, x in zip(exits, xs):
                    exit.x = round(x, 3)
                part.exits = exits
                if not shelf:
                    upper_x += xs
                x = part.x + part.box[2]
        self.right = max(part.x + part.box[2] for part in self.parts)

    def exit_xs(self, part, exits):
        xs = []
        side = 0
        for exit in exits:
            if exit.direct:
                xs.append(part.x + exit.x_pin)
            else:
                xs.append(part.x + part.box[0] - EXIT_MARGIN - side * EXIT_PITCH)
                side += 1
        return xs

    def exits_of(self, part):
        """Exits in cell coordinates, those leaving on Metal2 first so they sit next to the cell."""
        ring_net = part.connections.get(part.primitive.ring_net())
        exits = []
        for port, net in part.connections.items():
            if net in self.special or (part.name, port) in self.special:
                continue
            if port == part.primitive.ring_net():
                continue
            layer, box = part.pins[port]
            x1, y1, x2, y2 = box
            if (part.name, port) in self.sense:
                net = SENSE
            if port == "s" and net == ring_net:
                continue
            if port == "bottom" and isinstance(part.primitive, CapArray):
                exits.append(Exit(net, "Metal4", round((y1 + y2) / 2, 3), round((x1 + x2) / 2, 3), direct=True))
            elif port == "s":
                exits.insert(0, Exit(net, "Metal2", (y1 + y2) / 2, x1 + VIA_END + VIA / 2))
            elif layer == 8:
                exits.append(Exit(net, "Metal1", (y1 + y2) / 2, x1 + 2 * VIA_END + VIA / 2))
            else:
                exits.append(Exit(net, "Metal3", (y1 + y2) / 2, x1))
        # the ring net leaves through the rail when it is no supply
        if ring_net not in SUPPLIES and ring_net not in self.special:
            layer, box = part.pins["s"]
            exits.insert(0, Exit(ring_net, "Metal2", (box[1] + box[3]) / 2, box[0] + VIA_END + VIA / 2))
        return exits

    # channel

    def assign_tracks(self):
        spans = {}
        for part in self.parts:
            for exit in part.exits:
                if exit.net in SUPPLIES:
                    continue
                low, high = spans.get(exit.net, (exit.x, exit.x))
                spans[exit.net] = (min(low, exit.x), max(high, exit.x))
        for net in self.reserved:
            if net in spans:
                spans[net] = (self.left, spans[net][1])
        if SENSE in spans:
            spans[SENSE] = (self.left - SENSE_REACH, spans[SENSE][1])
        tracks = {}
        ends = {}
        for net, track in self.reserved.items():
            if net in spans:
                tracks[net] = track
                ends.setdefault(track, []).append(spans[net])
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in tracks:
                continue
            track = 0
            while any(low - 1.0 < b and a < high + 1.0 for a, b in ends.get(track, [])):
                track += 1
            tracks[net] = track
            ends.setdefault(track, []).append((low, high))
        self.spans = spans
        self.tracks = tracks
        self.track_count = max(tracks.values()) + 1 if tracks else 0
        self.height = round(2 * CHANNEL_EDGE + (self.track_count - 1) * TRACK_PITCH + TRUNK, 3)

    def track_y(self, net):
        return round(self.bottom + CHANNEL_EDGE + self.tracks[net] * TRACK_PITCH + TRUNK / 2, 3)

    # placement in y

    def place_y(self, bottom=0.0, clear=CHANNEL_CLEAR):
        self.bottom = bottom
        self.top = bottom + self.height
        for part in self.parts:
            if part.lower:
                part.y = round(self.bottom - clear + part.box[1], 3)
            else:
                part.y = round(self.top + clear - part.box[1], 3)
            part.y = round(part.y / 0.005) * 0.005

    # drawing

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))

    def cut(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def draw(self):
        for part in self.parts:
            self.canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), part.trans))
        self.supply_rails = self.rails() if any(e.net in SUPPLIES for p in self.parts for e in p.exits) else {}
        for part in self.parts:
            for exit in part.exits:
                self.draw_exit(part, exit)
            self.join_rail(part)
        for net, track in self.tracks.items():
            low, high = self.spans[net]
            y = self.track_y(net)
            self.box("Metal3", low - WIRE / 2 - VIA_END, y - TRUNK / 2, high + WIRE / 2 + VIA_END, y + TRUNK / 2)

    def draw_exit(self, part, exit):
        x, _ = part.at(exit.x_pin, exit.y)
        _, y = part.at(0, exit.y)
        if exit.net in SUPPLIES:
            # supply pins go straight out to their shelf's rail, so no supply current runs in the channel
            rail = self.supply_rails[f"{exit.net}_{'low' if part.lower else 'up'}"]
            trunk = (rail[1] + rail[3]) / 2
        else:
            trunk = self.track_y(exit.net)
        half = WIRE / 2
        reach = VIA / 2 + VIA_END
        if exit.direct:
            # cap bottom plate: Metal4 to Metal2 at the pin, then straight to the trunk
            self.cut("Via3", x, y)
            self.cut("Via2", x, y)
            self.box("Metal3", x - 0.3, y - reach, x + 0.3, y + reach)
        else:
            if exit.layer == "Metal1":
                self.cut("Via1", x, y)
                self.cut("Via2", x, y)
                self.box("Metal2", x - 0.28, y - reach, x + 0.28, y + reach)
                self.box("Metal3", exit.x - reach, y - TRUNK / 2, x + reach, y + TRUNK / 2)
                self.cut("Via2", exit.x, y)
            elif exit.layer == "Metal2":
                self.cut("Via1", x, y)
                self.box("Metal2", exit.x - half, y - half, x + reach, y + half)
            else:
                self.box("Metal3", exit.x - reach, y - TRUNK / 2, x + 0.1, y + TRUNK / 2)
                self.cut("Via2", exit.x, y)
            x = exit.x
        self.box("Metal2", x - half, min(y, trunk) - reach, x + half, max(y, trunk) + reach)
        if exit.net != "vdd":
            self.cut("Via2", x, trunk)

    def join_rail(self, part):
        """Source rail to ring at both ends in Metal1 where both are one net."""
        if "s" not in part.connections or part.connections["s"] != part.connections.get(part.primitive.ring_net()):
            return
        _, (x1, y1, x2, y2) = part.pins["s"]
        ring = part.ring
        for a, b in ((ring[0] + RING_WIDTH / 2, x1 + 0.1), (x2 - 0.1, ring[2] - RING_WIDTH / 2)):
            self.box("Metal1", *part.span((a, y1, b, y2)))

    # supplies

    def rails(self):
        """Rail boxes by name (vss_up, vdd_up, vss_low, vdd_low), above the upper and below the lower shelf."""
        upper = max(p.outline[3] for p in self.parts if not p.lower) if any(not p.lower for p in self.parts) else self.top
        lower = min(p.outline[1] for p in self.parts if p.lower)
        x1 = self.left - 2 * SENSE_REACH if self.sense else self.left
        x2 = self.right + RAIL_CLEAR + 2 * RAIL + RAIL_GAP if self.right_supply else self.right
        vss_up = (x1, upper + RAIL_CLEAR, self.right + RAIL_CLEAR + RAIL if self.right_supply else x2, upper + RAIL_CLEAR + RAIL)
        vdd_up = (x1, vss_up[3] + RAIL_GAP, x2, vss_up[3] + RAIL_GAP + RAIL)
        vss_low = (x1, lower - RAIL_CLEAR - RAIL, vss_up[2], lower - RAIL_CLEAR)
        vdd_low = (x1, vss_low[1] - RAIL_GAP - RAIL, x2, vss_low[1] - RAIL_GAP)
        return {"vss_up": vss_up, "vdd_up": vdd_up, "vss_low": vss_low, "vdd_low": vdd_low}

    def draw_supplies(self, label=True):
        rails = self.rails()
        for name, box in rails.items():
            self.box("Metal3" if name.startswith("vss") else "Metal2", *box)
        if self.right_supply:
            vss = (self.right + RAIL_CLEAR, rails["vss_low"][1], self.right + RAIL_CLEAR + RAIL, rails["vss_up"][3])
            vdd = (vss[2] + RAIL_GAP, rails["vdd_low"][1], vss[2] + RAIL_GAP + RAIL, rails["vdd_up"][3])
            self.box("Metal3", *vss)
            self.box("Metal2", *vdd)
        if label:
            x1, y1, x2, y2 = rails["vss_up"]
            self.canvas.pin("Metal3", "VSS", x1, y1, x1 + RAIL, y2)
            x1, y1, x2, y2 = rails["vdd_up"]
            self.canvas.pin("Metal2", "VDD", x1, y1, x1 + RAIL, y2)
        for part in self.parts:
            self.straps(part, rails)

        # the sense line meets VDD only at the rail's end, where the port is labelled
        if SENSE in self.tracks:
            x = self.left - SENSE_REACH
            y = self.track_y(SENSE)
            rail = rails["vdd_up"]
            self.cut("Via2", x, y)
            self.box("Metal2", x - WIRE / 2, y - VIA / 2 - VIA_END, x + WIRE / 2, (rail[1] + rail[3]) / 2)
        return rails

    def strap_xs(self, part):
        """Strap places along the far wall of a part's ring, in cell coordinates."""
        x1, _, x2, _ = part.ring
        if isinstance(part.primitive, CapArray):
            outline = part.primitive.outline()
            xs = sorted({x for x, y in part.primitive.tie_points(outline, STACK_METAL5) if abs(y - (outline[3] + STACK_METAL5)) < 1e-6})
            return xs[:: max(1, math.ceil(len(xs) / max(1, round((x2 - x1) / STRAP_EVERY))))]
        count = max(1, round((x2 - x1) / STRAP_EVERY))
        return [snap(x1 + (x2 - x1) * (index + 0.5) / count) for index in range(count)]

    def straps(self, part, rails):
        net = part.connections.get(part.primitive.ring_net())
        if net not in SUPPLIES:
            return
        rail = rails[f"{net}_{'low' if part.lower else 'up'}"]
        far = rail[1] + 0.1 if part.lower else rail[3] - 0.1
        if net == "vss":
            far = (rail[1] + rail[3]) / 2
        for x in self.strap_xs(part):
            self.strap(part, x, far, via2=net == "vss")

    def strap(self, part, x, to, via2):
        """A Metal2 strap from the far wall of a part's ring to a height, two cuts at each end.

        A MIM array's wall needs no Via1, because its tie-off via stacks already reach Metal2 there.
        """
        gx, gy = part.at(x, part.ring[3] - RING_WIDTH / 2)
        self.box("Metal2", gx - STRAP / 2, min(gy, to) - VIA / 2 - VIA_END, gx + STRAP / 2, max(gy, to) + VIA / 2 + VIA_END)
        for dx in (-0.21, 0.21):
            if not isinstance(part.primitive, CapArray):
                self.cut("Via1", gx + dx, gy)
            if via2:
                self.cut("Via2", gx + dx, to)

    def free_columns(self, part, low, high, every, avoid=()):
        """Places in a part, in cell coordinates, where a Metal2 column from low to high meets none of its Metal2, straps or exits."""
        layout = part.cell.layout()
        metal2 = db.Region(part.cell.begin_shapes_rec(layout.find_layer(10, 0))).merged()
        keep = WIRE / 2 + M2_SPACE
        straps = self.strap_xs(part) if part.connections.get(part.primitive.ring_net()) in SUPPLIES else []
        straps += [exit.x_pin for exit in part.exits] + list(avoid)
        _, (x1, _, x2, _) = part.pins["s"]
        found = []
        x = x1 + 1.0
        while x < x2 - 1.0:
            column = db.Region(db.Box(nm(x - keep), nm(low - M2_SPACE), nm(x + keep), nm(high)))
            if metal2.interacting(column).is_empty() and all(abs(x - s) > STRAP / 2 + keep for s in straps):
                if not found or x - found[-1] >= every:
                    found.append(x)
            x = round(x + 0.05, 3)
        return found

    def column(self, part, x, y, to, via1):
        """A Metal2 column from a point of a part to a global height, with its cuts."""
        gx, gy = part.at(x, y)
        if via1:
            self.cut("Via1", gx, gy)
        else:
            self.cut("Via2", gx, gy)
        self.box("Metal2", gx - WIRE / 2, min(gy, to) - VIA / 2 - VIA_END, gx + WIRE / 2, max(gy, to) + VIA / 2 + VIA_END)

    def output_bus(self, source, row, port, rails):
        """Metal3 bus over the follower and the pull-up row, with both source rails tapped to their supplies.

        The rows' own 0.24 um track and 0.3 um source rail drop tens of mV over 200 um at the
        pull-up current, which runs in triode with about 70 mV across it, and the drop on the
        shared source rail couples the output back into the gain-stage load. Both are tapped
        through the rows in columns that hold no Metal2: the pull-up drains and the follower's
        sources to a 2 um bus, the pull-up row's sources to the VDD rail.
        """
        top = max(source.outline[3], row.outline[3])
        bus = (source.outline[0] + 1.0, top + BUS_CLEAR, row.outline[2] - 1.0, top + BUS_CLEAR + BUS)
        if bus[3] + RAIL_CLEAR > rails["vss_up"][1]:
            raise ValueError("the output bus runs into the upper supply rail")
        self.box("Metal3", *bus)
        centre = (bus[1] + bus[3]) / 2

        # follower ring and source rail up to the bus
        x1, _, x2, _ = source.ring
        count = max(1, int((x2 - x1) / BUS_TAP_EVERY))
        walls = [snap(x1 + (x2 - x1) * (index + 0.5) / count) for index in range(count)]
        for x in walls:
            self.strap(source, x, centre, via2=True)
        for x in self.free_columns(source, -RAIL_HALF, source.ring[3], BUS_TAP_EVERY, avoid=walls):
            self.column(source, x, 0.0, centre, via1=True)
            self.cut("Via2", source.at(x, 0.0)[0], centre)

        # pull-up drains to the bus and sources to the VDD rail, in turn
        _, (tx1, ty1, tx2, ty2) = row.pins[port]
        vdd = rails["vdd_up"]
        for index, x in enumerate(self.free_columns(row, -RAIL_HALF, row.ring[3], BUS_TAP_EVERY / 2)):
            if index % 2 and tx1 + 0.3 < x < tx2 - 0.3:
                self.column(row, x, (ty1 + ty2) / 2, centre, via1=False)
                self.cut("Via2", row.at(x, 0.0)[0], centre)
            else:
                self.column(row, x, 0.0, (vdd[1] + vdd[3]) / 2, via1=True)


def draw_parts(layout, parts):
    cells = {}
    for primitive, name, connections in parts:
        if primitive.name not in cells:
            cells[primitive.name] = primitive.draw(layout).cell
    return cells


def mark(cell, names):
    """The composed cell's metadata: the names of the cells it places."""
    cell.add_meta_info(db.LayoutMetaInfo(META_KEY, {"cell": cell.name, "parts": sorted(set(names))}, None, True))


def top_plate(canvas, part, to):
    """TopMetal2 from the centre of a MIM array's top plate to a point, with a via stack down to Metal3 there."""
    _, box = part.pins["top"]
    cx, cy = part.at((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    cx, cy = snap(cx), snap(cy)
    canvas.pcell("via_stack", cx, cy, b_layer="TopMetal1", t_layer="TopMetal2", vt2_columns=1, vt2_rows=1)
    tx, ty = to
    half = TOP_WIRE / 2
    canvas.box("TopMetal2", min(cx, tx) - half, cy - half, max(cx, tx) + half, cy + half)
    canvas.box("TopMetal2", tx - half, min(cy, ty) - half, tx + half, max(cy, ty) + half)
    canvas.pcell("via_stack", tx, ty, b_layer="Metal3", t_layer="TopMetal2", vn_columns=1, vn_rows=1)
    canvas.box("Metal4", tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)


def core_layout(layout):
    parts_spec = sipm_tia.core_parts()
    cells = draw_parts(layout, parts_spec)
    canvas = Canvas("sipm_tia_core", layout)
    by_name = {name: (primitive, connections) for primitive, name, connections in parts_spec}
    missing = set(by_name) - set(UPPER) - set(LOWER)
    if missing:
        raise ValueError(f"parts without a place: {', '.join(sorted(missing))}")
    parts = [Part(by_name[name][0], name, by_name[name][1], cells[by_name[name][0].name], lower=False) for name in UPPER]
    parts += [Part(by_name[name][0], name, by_name[name][1], cells[by_name[name][0].name], lower=True) for name in LOWER]

    block = Block(canvas, parts, special={"cz"}, sense={("rref", "p")})
    block.place_x()
    block.assign_tracks()
    block.place_y()
    block.draw()
    rails = block.draw_supplies()
    named = {part.name: part for part in parts}
    block.output_bus(named["follower"], named["line_out"], "out2", rails)

    # compensation capacitor top plate to the nulling resistor
    _, box = named["rz"].pins["n"]
    target = named["rz"].at((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    top_plate(canvas, named["cc"], tuple(snap(value) for value in target))

    # ports
    for net, port in (("in", "IN"), ("fb_out", "FB")):
        y = block.track_y(net)
        canvas.pin("Metal3", port, block.left - WIRE / 2 - VIA_END, y - TRUNK / 2, block.left + 1.0, y + TRUNK / 2)
    mark(canvas.cell, [part.cell.name for part in parts])
    return canvas, block, rails


def top_layout(layout, core, block, rails):
    canvas = Canvas("sipm_tia", layout)
    canvas.cell.insert(db.CellInstArray(core.cell.cell_index(), db.Trans()))
    # cf nearest the core
    parts_spec = sipm_tia.feedback_parts()[::-1]
    cells = draw_parts(layout, parts_spec)
    parts = [Part(primitive, name, connections, cells[primitive.name], lower=True) for primitive, name, connections in parts_spec]

    # the feedback cells left of the core, on the core's input and output tracks
    reserved = {"in": PORT_TRACKS["in"], "out": PORT_TRACKS["fb_out"]}
    side = Block(canvas, parts, reserved=reserved, right_supply=False, special={("cf", "top")})
    side.place_x()
    side.left = round(block.left - (side.right - side.left) - PART_GAP, 3)
    side.place_x()
    side.assign_tracks()
    for net in reserved:
        side.spans[net] = (side.spans[net][0], block.left + 0.2)
    # the input track's via stack keeps its TopMetal1 pad 1.64 um from the MIM array's dummy band
    side.place_y(block.bottom, clear=CHANNEL_CLEAR + TOP_CLEAR)
    side.draw()

    # supplies: the core's rails run on to the left and close there
    left = side.left - RAIL_CLEAR
    boxes = {}
    for name, box in rails.items():
        layer = "Metal3" if name.startswith("vss") else "Metal2"
        reach = left - RAIL if name.startswith("vss") else left - 2 * RAIL - RAIL_GAP
        boxes[name] = (reach, box[1], box[0] + 0.2, box[3])
        side.box(layer, *boxes[name])
    side.box("Metal3", left - RAIL, boxes["vss_low"][1], left, boxes["vss_up"][3])
    side.box("Metal2", left - 2 * RAIL - RAIL_GAP, boxes["vdd_low"][1], left - RAIL - RAIL_GAP, boxes["vdd_up"][3])
    for part in parts:
        side.straps(part, rails)

    # input capacitor top plate down to the input track
    cf = parts[0]
    _, box = cf.pins["top"]
    x, _ = cf.at((box[0] + box[2]) / 2, 0)
    top_plate(canvas, cf, (snap(x), side.track_y("in")))

    # ports
    for net, port in (("in", "IN"), ("out", "OUT")):
        y = side.track_y(net)
        x = side.spans[net][0] - WIRE / 2 - VIA_END
        canvas.pin("Metal3", port, x, y - TRUNK / 2, x + 1.0, y + TRUNK / 2)
    x1, y1, _, y2 = boxes["vss_up"]
    canvas.pin("Metal3", "VSS", x1, y1, x1 + RAIL, y2)
    x1, y1, _, y2 = boxes["vdd_up"]
    canvas.pin("Metal2", "VDD", x1, y1, x1 + RAIL, y2)
    mark(canvas.cell, [core.cell.name] + [part.cell.name for part in parts])
    return canvas, cells


def write_gds(gds_dir):
    """Write the amplifier and its core, each with the primitive cells it places; the primitives are written alone by the library."""
    layout = new_layout()
    core, block, rails = core_layout(layout)
    top, cells = top_layout(layout, core, block, rails)
    folder = Path(gds_dir)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in (top.cell, core.cell):
        paths.append(folder / f"{cell.name}.gds")
        cell.write(str(paths[-1]))
    return paths
