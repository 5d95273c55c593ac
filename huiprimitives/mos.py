import math
from dataclasses import dataclass

import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from . import rules
from .base import Primitive
from .draw import CONT_ENCLOSURE, VIA, contacts, guard_ring
from .layout import microns, nm

KIT_MODULES = {"sg13_lv_nmos": LV_NMOS, "sg13_lv_pmos": LV_PMOS}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

UNIT_GAP = 0.21
M1_SPACE = 0.18
M1_WIDE_SPACE = 0.22
RAIL_WIDTH = 0.30
PAD = 0.30
GATE_BAR = 0.26
DRAIN_PATCH = 0.43
PATCH_WIDTH = 0.21
STUB_WIDTH = 0.21
STUB_PITCH = 0.42
STUB_MIN_LENGTH = 0.70
VIA_END = 0.05
BAR_INSET = 0.02
TRACK_WIDTH = 0.24
TRACK_SPACE = 0.21
M2_SPACE = 0.21
TRACK_PITCH = TRACK_WIDTH + TRACK_SPACE

# clearances from the inside edge of the ring
NMOS_ACTIV_MARGIN = (0.30, 0.42)
PMOS_ACTIV_MARGIN = (0.30, 0.30)
NMOS_POLY_MARGIN = 0.30
PMOS_POLY_MARGIN = 0.10
PSD_MARGIN = 0.10
PSD_OVER_ACTIV = (0.18, 0.30)


@dataclass(frozen=True)
class Unit:
    prefix: str
    gate: str = None
    drain: str = None

    @property
    def dummy(self):
        return self.gate is None


DUMMY = Unit("dummy")


@dataclass(frozen=True, kw_only=True)
class MosPrimitive(Primitive):
    """Sizes shared by the primitives built from rows of equal MOS units; w is the width of one finger."""

    device: str = "sg13_lv_nmos"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2
    dummies: int = 1

    def validate(self):
        rules.device("device", self.device, rules.MOS_DEVICES)
        rules.mos_size(self.w, self.l, self.fingers)
        rules.count("dummies", self.dummies)

    def ring_net(self):
        return "b"

    def rows(self):
        """Rows of units, each list one row from left to right, dummies included."""
        raise NotImplementedError

    def devices(self):
        return unit_devices(self.rows(), self.device, self.w, self.l, self.fingers)

    def mos_rows(self, canvas):
        return MosRows(canvas, self.device, self.w, self.l, self.fingers)


def with_dummies(units, dummies):
    return [DUMMY] * dummies + list(units) + [DUMMY] * dummies


def unit_devices(rows, device, w, l, fingers, source="s", bulk="b"):
    """One kit device per unit, named by prefix and running index over the rows."""
    params = IhpMosParams(w=microns(fingers * w) * µ, l=microns(l) * µ, ng=fingers)
    kit_module = KIT_MODULES[device]
    counters = {}
    devices = []
    for row in rows:
        for unit in row:
            index = counters.get(unit.prefix, 0)
            counters[unit.prefix] = index + 1
            if unit.dummy:
                connections = dict(d=source, g=source, s=source, b=bulk)
            else:
                connections = dict(d=unit.drain, g=unit.gate, s=source, b=bulk)
            devices.append((f"{unit.prefix}_{index}", kit_module, params, connections))
    return devices


@dataclass(frozen=True)
class UnitShape:
    """What the PCell drew, relative to its origin, in um."""

    width: float
    height: float
    stripes: tuple
    stripe_y: tuple
    gates: tuple
    poly_y: tuple


def measure(canvas, pcell):
    def boxes(layer):
        region = db.Region(pcell.begin_shapes_rec(canvas.layer(layer))).merged()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (p.bbox() for p in region.each()))

    activ = pcell.dbbox_per_layer(canvas.layer("Activ"))
    stripes = boxes("Metal1")
    gates = boxes("GatPoly")
    return UnitShape(
        width=round(activ.width(), 3),
        height=round(activ.height(), 3),
        stripes=tuple((x1, x2) for x1, _, x2, _ in stripes),
        stripe_y=(stripes[0][1], stripes[0][3]),
        gates=tuple((x1, x2) for x1, _, x2, _ in gates),
        poly_y=(gates[0][1], gates[0][3]),
    )


def centre(span):
    return round((span[0] + span[1]) / 2, 4)


class MosRows:
    """Rows of equal MOS units at one pitch around a shared source rail at y = 0.

    The first row has its gates above the rail; a second row is its mirror image below it.
    Sources drop to the rail in Metal1, gates meet on a poly pad with a Metal1 bar on the far
    side, and every other net runs on a Metal3 track with Metal2 stubs down to the devices.
    """

    def __init__(self, canvas, device, w, l, fingers, source="s", bulk="b"):
        self.canvas = canvas
        self.device = device
        self.source = source
        self.bulk = bulk
        self.params = dict(w=f"{microns(fingers * w)}u", l=f"{microns(l)}u", ng=fingers)
        probe = canvas.layout.create_cell(PCELLS[device], "SG13_dev", self.params)
        self.shape = measure(canvas, probe)
        self.pitch = round(self.shape.width + UNIT_GAP, 3)

        shape = self.shape
        bottom, top = shape.stripe_y
        self.activ_y = round(RAIL_WIDTH / 2 + M1_WIDE_SPACE - bottom, 3)
        drain_top = max(top, bottom + DRAIN_PATCH)
        self.bar_y = round(self.activ_y + max(shape.poly_y[1] + BAR_INSET, drain_top + M1_SPACE), 3)
        self.pad_x = self.pad_span()
        self.dummies = []

    def pad_span(self):
        left, right = self.shape.gates[0][0], self.shape.gates[-1][1]
        if right - left < PAD:
            middle = (left + right) / 2
            left, right = middle - PAD / 2, middle + PAD / 2
        return round(left, 3), round(right, 3)

    def place(self, x1, y1, x2, y2, flip=False):
        sign = -1 if flip else 1
        return (min(x1, x2), min(sign * y1, sign * y2), max(x1, x2), max(sign * y1, sign * y2))

    def box(self, layer, x1, y1, x2, y2, flip=False):
        box = self.place(x1, y1, x2, y2, flip)
        self.canvas.box(layer, *box)
        return box

    def cut(self, layer, x, y, flip):
        half = VIA / 2
        return self.box(layer, x - half, y - half, x + half, y + half, flip)

    def stripe_x(self, unit_x, index):
        return unit_x + centre(self.shape.stripes[index])

    def draw(self, rows, tracks=(), shared_gate=None, joins=((), ())):
        """Draw one or two rows of units, their tracks and the ring.

        tracks gives for each row the nets that get a Metal3 track, from the rail outward. The
        gates on shared_gate join in one labelled Metal1 bar, which only a single row supports.
        joins names the nets whose tracks in the two rows are tied by Metal2 at the left and
        right end. The second row takes its gate vias on the last stripe of each unit, so two
        rows whose units, track orders and joins swap sides under a half turn are drawn as an
        exact half-turn image of themselves.
        """
        stubs = []
        for number, units in enumerate(rows):
            stubs += self.draw_row(units, number, shared_gate)

        # a lone row may run its tracks over the rail; a pair keeps its inner tracks apart far
        # enough that the two rows' stubs to them, which may share an x, clear Metal2 spacing
        stub_clear = M2_SPACE / 2 + VIA / 2 + VIA_END - TRACK_WIDTH / 2
        track_start = round(max(TRACK_SPACE / 2, stub_clear), 3) if len(rows) > 1 else -RAIL_WIDTH / 2
        floor = M2_SPACE / 2 if len(rows) > 1 else None
        levels = {}
        for number, units in enumerate(rows):
            present = {net for unit in units for net in (unit.gate, unit.drain)}
            for index, net in enumerate(net for net in tracks[number] if net in present and net != shared_gate):
                levels[number, net] = round(track_start + index * TRACK_PITCH, 3)

        left_x = min(x for _, _, x, _ in stubs)
        right_x = max(x for _, _, x, _ in stubs)
        joiners = [(net, round(left_x - (index + 1) * STUB_PITCH, 3)) for index, net in enumerate(joins[0])]
        joiners += [(net, round(right_x + (index + 1) * STUB_PITCH, 3)) for index, net in enumerate(joins[1])]
        ends = [x for _, x in joiners] + [left_x, right_x]
        devices = [index * self.pitch for units in rows for index, unit in enumerate(units) if not unit.dummy]
        span = (min(min(ends) - VIA / 2 - VIA_END, min(devices)), max(max(ends) + VIA / 2 + VIA_END, max(devices) + self.shape.width))

        # metal3 tracks
        labelled = set()
        for (number, net), level in levels.items():
            box = self.box("Metal3", span[0], level, span[1], level + TRACK_WIDTH, number == 1)
            if net not in labelled:
                self.canvas.pin("Metal3", net, *box)
                labelled.add(net)

        # metal2 stubs
        for number, net, x, via_y in stubs:
            flip = number == 1
            track_y = levels[number, net] + TRACK_WIDTH / 2
            self.cut("Via2", x, track_y, flip)
            self.cut("Via1", x, via_y, flip)
            self.stub(x, min(track_y, via_y), max(track_y, via_y), flip, floor)

        # joiners between the two rows
        for net, x in joiners:
            ends = [levels[number, net] + TRACK_WIDTH / 2 for number in range(len(rows)) if (number, net) in levels]
            ends = [ends[0], -ends[1]] if len(ends) == 2 else ends
            for y in ends:
                self.cut("Via2", x, y, False)
            self.stub(x, min(ends), max(ends), False)

        # source rail
        last = (len(rows[0]) - 1) * self.pitch
        rail = (self.shape.stripes[0][0], -RAIL_WIDTH / 2, last + self.shape.stripes[-1][1], RAIL_WIDTH / 2)
        self.canvas.box("Metal1", *rail)
        self.canvas.pin("Metal1", self.source, *rail)

        if self.device == "sg13_lv_pmos":
            for number in range(len(rows)):
                self.implant(rows[number], number == 1)
        return self.ring()

    def stub(self, x, y1, y2, flip, floor=None):
        """A Metal2 stub over two vias, grown to its least length at both ends, its low end kept at or above floor."""
        y1, y2 = y1 - VIA / 2 - VIA_END, y2 + VIA / 2 + VIA_END
        grow = math.ceil(max(0.0, STUB_MIN_LENGTH - (y2 - y1)) * 100 - 1e-6) / 200
        low = y1 - grow if floor is None else max(min(y1, floor), y1 - grow)
        self.box("Metal2", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, y2 + 2 * grow - (y1 - low), flip)

    def draw_row(self, units, number, shared_gate):
        flip = number == 1
        shape = self.shape
        stripe_bottom, stripe_top = (self.activ_y + y for y in shape.stripe_y)
        bar = (self.bar_y, self.bar_y + GATE_BAR)
        pad = (self.activ_y + shape.poly_y[1], bar[1] + BAR_INSET)
        stubs = []
        shared = []
        for index, unit in enumerate(units):
            x = index * self.pitch
            self.canvas.pcell(PCELLS[self.device], x, -self.activ_y if flip else self.activ_y, mirror=flip, **self.params)

            # poly pad and gate bar
            self.box("GatPoly", x + self.pad_x[0], pad[0], x + self.pad_x[1], pad[1], flip)
            cuts = (x + self.pad_x[0] + CONT_ENCLOSURE, bar[0] + VIA_END, x + self.pad_x[1] - CONT_ENCLOSURE, bar[1] - VIA_END)
            contacts(self.canvas, *self.place(*cuts, flip))
            stripes = range(len(shape.stripes))

            if unit.dummy:
                self.dummies.append(self.place(x, self.activ_y, x + shape.width, self.activ_y + shape.height, flip))
                for stripe in stripes:
                    x1, x2 = shape.stripes[stripe]
                    self.box("Metal1", x + x1, 0, x + x2, bar[1], flip)
                self.box("Metal1", x + shape.stripes[0][0], bar[0], x + shape.stripes[-1][1], bar[1], flip)
                continue

            for stripe in stripes[0::2]:
                x1, x2 = shape.stripes[stripe]
                self.box("Metal1", x + x1, 0, x + x2, stripe_bottom, flip)
            for stripe in stripes[1::2]:
                x1, x2 = shape.stripes[stripe]
                if unit.drain == shared_gate:
                    self.box("Metal1", x + x1, stripe_top, x + x2, bar[1], flip)
                    continue
                middle = self.stripe_x(x, stripe)
                self.box("Metal1", middle - PATCH_WIDTH / 2, stripe_bottom, middle + PATCH_WIDTH / 2, stripe_bottom + DRAIN_PATCH, flip)
                stubs.append((number, unit.drain, middle, stripe_bottom + VIA_END + VIA / 2))

            if unit.gate == shared_gate:
                shared.append(x)
                continue
            if number == 0:
                via_x = self.stripe_x(x, 0)
                self.box("Metal1", via_x - VIA / 2 - VIA_END, bar[0], x + self.pad_x[1] - BAR_INSET, bar[1], flip)
            else:
                via_x = self.stripe_x(x, len(shape.stripes) - 1)
                self.box("Metal1", x + self.pad_x[0] + BAR_INSET, bar[0], via_x + VIA / 2 + VIA_END, bar[1], flip)
            stubs.append((number, unit.gate, via_x, (bar[0] + bar[1]) / 2))

        if shared:
            gate_bar = self.box("Metal1", shared[0] + shape.stripes[0][0], bar[0], shared[-1] + shape.stripes[-1][1], bar[1], flip)
            self.canvas.pin("Metal1", shared_gate, *gate_bar)
        return stubs

    def implant(self, units, flip):
        """One pSD box over the row, poly pads included, reaching the rail so two rows leave no notch."""
        over_x, over_y = PSD_OVER_ACTIV
        right = (len(units) - 1) * self.pitch + self.shape.width
        top = max(self.activ_y + self.shape.height + over_y, self.bar_y + GATE_BAR + BAR_INSET + PSD_MARGIN)
        self.box("pSD", -over_x, min(0.0, self.activ_y - over_y), right + over_x, top, flip)

    def ring(self):
        canvas = self.canvas
        pmos = self.device == "sg13_lv_pmos"
        activ = PMOS_ACTIV_MARGIN if pmos else NMOS_ACTIV_MARGIN
        poly = PMOS_POLY_MARGIN if pmos else NMOS_POLY_MARGIN
        margins = [("Activ", *activ), ("GatPoly", poly, poly), ("Metal1", M1_WIDE_SPACE, M1_WIDE_SPACE), ("Metal2", 0, 0), ("Metal3", 0, 0)]
        if pmos:
            margins.append(("pSD", PSD_MARGIN, PSD_MARGIN))
        # ring just clear of everything inside, on the 5 nm grid
        inner = db.Box()
        for layer, margin_x, margin_y in margins:
            box = canvas.region(layer).bbox()
            if not box.empty():
                inner += box.enlarged(nm(margin_x), nm(margin_y))
        step = 5
        left = (inner.left // step) * step
        bottom = (inner.bottom // step) * step
        right = -((-inner.right) // step) * step
        top = -((-inner.top) // step) * step
        guard_ring(canvas, (left / 1000, bottom / 1000, right / 1000, top / 1000), "ntap" if pmos else "ptap", self.bulk)
        canvas.dummies = [tuple(round(value, 3) for value in box) for box in self.dummies]
        return canvas
