from dataclasses import dataclass

from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpResParams
from ihp_hdl21.primitives import RPPD

from . import rules
from .base import Primitive
from .draw import VIA, guard_ring, snap, snap_up
from .errors import ParameterError
from .layout import microns, nm

DEVICES = ("rppd",)

# strips this close share one pSD, EXTBlock and SalBlock, which avoids the 0.31 and 0.42 um gaps
STRIP_SPACE = 0.34

VIA_ENCLOSURE = 0.05
TRACK_PITCH = 0.6
TRACK_OFFSET = 0.6

# ring pSD must clear the PCell EXTBlock by 0.31 um (EXTB.c)
RING_CLEARANCE = 0.45
RING_OVER_TRACK = 0.2


@dataclass(frozen=True, kw_only=True)
class ResistorArray(Primitive):
    """Unit rppd strips, series units in each path and paths in parallel, with optional taps."""

    w: float = 1.0
    l: float
    series: int = 1
    parallel: int = 1
    taps: tuple = ()
    dummies: int = 1
    device: str = "rppd"

    def validate(self):
        rules.device("device", self.device, DEVICES)
        rules.length("w", self.w, rules.RPPD_MIN_W, rules.RPPD_MAX)
        rules.length("l", self.l, rules.RPPD_MIN_L, rules.RPPD_MAX)
        rules.count("series", self.series)
        rules.count("parallel", self.parallel)
        rules.count("dummies", self.dummies)
        allowed = f"a tuple of rising unit positions from 1 to {self.series - 1}" if self.series > 1 else "() when series is 1"
        if not isinstance(self.taps, tuple):
            raise ParameterError("taps", self.taps, allowed)
        previous = 0
        for tap in self.taps:
            if not isinstance(tap, int) or isinstance(tap, bool) or tap <= previous or tap >= self.series:
                raise ParameterError("taps", self.taps, allowed)
            previous = tap

    @property
    def tap_ports(self):
        return tuple(f"tap{index + 1}" for index in range(len(self.taps)))

    @property
    def ports(self):
        return ("p", "n") + self.tap_ports + ("body",)

    def ring_net(self):
        return "body"

    def node(self, path, position):
        if position == 0:
            return "p"
        if position == self.series:
            return "n"
        if position in self.taps:
            return self.tap_ports[self.taps.index(position)]
        return f"mid_{path}_{position}"

    def ends(self, path, position):
        """Nets at the bottom and top contact of a unit; the path turns at every unit."""
        lower, upper = self.node(path, position), self.node(path, position + 1)
        return (lower, upper) if position % 2 == 0 else (upper, lower)

    def strips(self):
        """(kind, instance name, bottom net, top net) for every strip, left to right."""
        left = [("dummy", f"dummy_{index}", "body", "body") for index in range(self.dummies)]
        units = []
        for path in range(self.parallel):
            for position in range(self.series):
                units.append(("unit", f"unit_{path}_{position}") + self.ends(path, position))
        right = [("dummy", f"dummy_{self.dummies + index}", "body", "body") for index in range(self.dummies)]
        return left + units + right

    def devices(self):
        params = IhpResParams(w=microns(self.w) * µ, l=microns(self.l) * µ)
        return [(name, RPPD, params, {"p": bottom, "n": top, "b": "body"}) for _, name, bottom, top in self.strips()]

    def draw_into(self, canvas):
        strips = self.strips()
        pitch = self.w + STRIP_SPACE
        size = dict(w=f"{nm(self.w) / 1000}u", l=f"{nm(self.l) / 1000}u", b=0, ps="0.18u")
        for index in range(len(strips)):
            pcell = canvas.pcell("rppd", index * pitch, 0.0, **size)
        self.check_bodies(canvas, len(strips))

        # contact pads and outline as the PCell drew them
        pads = sorted((shape.box for shape in pcell.shapes(canvas.layer("Metal1")).each()), key=lambda box: box.bottom)
        heads = {"bottom": pads[0], "top": pads[-1]}
        outline = pcell.bbox()

        def pad(index, side):
            x = index * pitch
            box = heads[side]
            return (x + box.left / 1000, box.bottom / 1000, x + box.right / 1000, box.top / 1000)

        first = self.dummies
        last = first + self.series * self.parallel - 1

        # series joins at alternating ends
        for path in range(self.parallel):
            for position in range(self.series - 1):
                index = first + path * self.series + position
                side = "top" if position % 2 == 0 else "bottom"
                left, right = pad(index, side), pad(index + 1, side)
                canvas.box("Metal1", left[0], left[1], right[2], right[3])

        # one stub per path and port net, taken from the first strip that reaches it
        stubs = {"bottom": {}, "top": {}}
        for index in range(first, last + 1):
            _, _, bottom, top = strips[index]
            path = (index - first) // self.series
            for side, net in (("bottom", bottom), ("top", top)):
                if net in self.ports:
                    stubs[side].setdefault(net, {}).setdefault(path, index)

        # port tracks in Metal3 beyond each end, stubs in Metal2
        left_edge = first * pitch
        right_edge = last * pitch + self.w
        reach = [outline.bottom / 1000 - RING_CLEARANCE, outline.top / 1000 + RING_CLEARANCE]
        for side, nets in stubs.items():
            sample = pad(first, side)
            centre = (sample[1] + sample[3]) / 2
            via1_y = snap(centre - VIA / 2)
            direction = -1 if side == "bottom" else 1
            for order, net in enumerate(port for port in self.ports if port in nets):
                via2_y = snap(centre + direction * (TRACK_OFFSET + order * TRACK_PITCH) - VIA / 2)
                low, high = sorted((via1_y, via2_y))
                x1, x2 = left_edge, right_edge
                for index in nets[net].values():
                    box = pad(index, side)
                    via_x = snap((box[0] + box[2]) / 2 - VIA / 2)
                    canvas.box("Via1", via_x, via1_y, via_x + VIA, via1_y + VIA)
                    canvas.box("Via2", via_x, via2_y, via_x + VIA, via2_y + VIA)
                    canvas.box("Metal2", via_x - VIA_ENCLOSURE, low - VIA_ENCLOSURE, via_x + VIA + VIA_ENCLOSURE, high + VIA + VIA_ENCLOSURE)
                    x1, x2 = min(x1, via_x - VIA_ENCLOSURE), max(x2, via_x + VIA + VIA_ENCLOSURE)
                y1, y2 = via2_y - VIA_ENCLOSURE, via2_y + VIA + VIA_ENCLOSURE
                canvas.box("Metal3", x1, y1, x2, y2)
                canvas.pin("Metal3", net, x1, y1, x2, y2)
                reach = [min(reach[0], y1 - RING_OVER_TRACK), max(reach[1], y2 + RING_OVER_TRACK)]

        # ring
        inner = (
            snap(outline.left / 1000 - RING_CLEARANCE),
            snap(reach[0]),
            snap_up((len(strips) - 1) * pitch + outline.right / 1000 + RING_CLEARANCE),
            snap_up(reach[1]),
        )
        guard_ring(canvas, inner, "ptap", "body")

        # dummies tied to the ring at both ends
        for side in ("bottom", "top"):
            left = pad(first - 1, side)
            canvas.box("Metal1", inner[0], left[1], left[2], left[3])
            right = pad(last + 1, side)
            canvas.box("Metal1", right[0], right[1], inner[2], right[3])

        bodies = self.bodies(canvas)
        canvas.dummies = [
            (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
            for box, strip in zip(bodies, strips)
            if strip[0] == "dummy"
        ]

    def bodies(self, canvas):
        region = canvas.region("PolyRes").merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    def check_bodies(self, canvas, count):
        """The PCell quietly widens a body below its minimum, so the drawn size is compared with the request."""
        bodies = self.bodies(canvas)
        widths = sorted({box.width() for box in bodies})
        if len(bodies) != count or widths != [nm(self.w)]:
            drawn = ", ".join(f"{width / 1000:g}" for width in widths)
            raise ParameterError("w", self.w, f"at least {rules.RPPD_MIN_W} um; the rppd PCell drew {drawn} um")
        lengths = sorted({box.height() for box in bodies})
        if lengths != [nm(self.l)]:
            drawn = ", ".join(f"{length / 1000:g}" for length in lengths)
            raise ParameterError("l", self.l, f"at least {rules.RPPD_MIN_L} um; the rppd PCell drew {drawn} um")
