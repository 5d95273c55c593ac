from dataclasses import dataclass

from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams
from ihp_hdl21.primitives import CAP_CMIM

from . import rules
from .base import Primitive
from .draw import frame, grow, guard_ring, snap, snap_up
from .errors import ParameterError
from .layout import microns

MIM_MIN_AREA = 1.3
MIM_MAX = 30.0
MAX_UNITS = 8
MAX_RINGS = 3

# Space between MIM edges in both directions. It keeps TopMetal1 of the top
# plate 1.64 um (TM1.b) from the dummies' TopMetal1 when a one-unit plate is
# widened to 1.64 um (TM1.a), leaves 0.6 um of Metal5 space for wide plates
# (M5.f), room for the Via4 of the bottom exit 0.81 um clear of both MIMs,
# and 1.12 um from Vmim to a tie-off TopVia1.
GAP = 1.95

METAL5_OVER_MIM = 0.6
TOPMETAL1_OVER_MIM = 0.06
TOPMETAL1_MIN = 1.64
VIA4 = 0.19
VIA4_CLEAR_OF_MIM = 0.81

# kit via_stack pads: 2 by 2 cuts below TopVia1 to meet the Metal2 to Metal4 minimum area
STACK_TOPMETAL1 = 0.82
STACK_METAL5 = 0.31
EXIT_PAD = (0.35, 0.1)

RING_WIDTH = 0.42


@dataclass(frozen=True, kw_only=True)
class CapArray(Primitive):
    """Grid of equal cap_cmim units in parallel, inside rings of dummy units and a ptap ring."""

    w: float
    l: float
    rows: int = 2
    columns: int = 2
    dummies: int = 1
    device: str = "cap_cmim"

    def validate(self):
        rules.device("device", self.device, ("cap_cmim",))
        rules.length("w", self.w, rules.CMIM_MIN, MIM_MAX)
        rules.length("l", self.l, rules.CMIM_MIN, MIM_MAX)
        if self.w * self.l < MIM_MIN_AREA - 1e-9:
            raise ParameterError("l", self.l, f"w * l at least {MIM_MIN_AREA} um2 (MIM.f); with w = {self.w} um, l at least {snap_up(MIM_MIN_AREA / self.w)} um")
        rules.count("rows", self.rows, 1, MAX_UNITS)
        rules.count("columns", self.columns, 1, MAX_UNITS)
        rules.count("dummies", self.dummies, 1, MAX_RINGS)

    @property
    def ports(self):
        return ("top", "bottom", "vss")

    def ring_net(self):
        return "vss"

    # grid

    @property
    def pitch(self):
        return (round(self.w + GAP, 3), round(self.l + GAP, 3))

    @property
    def grid(self):
        return (self.columns + 2 * self.dummies, self.rows + 2 * self.dummies)

    def is_dummy(self, column, row):
        return not (self.dummies <= column < self.dummies + self.columns and self.dummies <= row < self.dummies + self.rows)

    def units(self):
        """(column, row, dummy) for every unit, bottom row first."""
        columns, rows = self.grid
        return [(column, row, self.is_dummy(column, row)) for row in range(rows) for column in range(columns)]

    def mim_box(self, column, row):
        x = round(column * self.pitch[0], 3)
        y = round(row * self.pitch[1], 3)
        return (x, y, round(x + self.w, 3), round(y + self.l, 3))

    def outline(self):
        columns, rows = self.grid
        return (0.0, 0.0, round(columns * self.pitch[0] - GAP, 3), round(rows * self.pitch[1] - GAP, 3))

    def active_box(self):
        x1, y1, _, _ = self.mim_box(self.dummies, self.dummies)
        _, _, x2, y2 = self.mim_box(self.dummies + self.columns - 1, self.dummies + self.rows - 1)
        return (x1, y1, x2, y2)

    # schematic

    def devices(self):
        params = IhpCapParams(w=microns(self.w) * µ, l=microns(self.l) * µ)
        active = []
        dummy = []
        for column, row, is_dummy in self.units():
            if is_dummy:
                dummy.append((f"d{len(dummy)}", CAP_CMIM, params, {"p": "vss", "n": "vss"}))
            else:
                active.append((f"c{len(active)}", CAP_CMIM, params, {"p": "top", "n": "bottom"}))
        return active + dummy

    # layout

    def draw_into(self, canvas):
        canvas.dummies = []
        for column, row, is_dummy in self.units():
            x1, y1, x2, y2 = self.mim_box(column, row)
            canvas.pcell("cmim", x1, y1, w=f"{self.w}u", l=f"{self.l}u")
            if is_dummy:
                canvas.dummies.append((x1, y1, x2, y2))

        active = self.active_box()
        outline = self.outline()
        tie = STACK_METAL5

        # top and bottom plates
        canvas.box("Metal5", *grow(active, METAL5_OVER_MIM))
        top = topmetal1_plate(active)
        canvas.box("TopMetal1", *top)
        canvas.pin("TopMetal1", "top", *top)

        # dummy plates, merged into one band per layer
        for layer, inner, outer in (
            ("Metal5", grow(active, GAP - METAL5_OVER_MIM), grow(outline, tie + STACK_METAL5)),
            ("TopMetal1", grow(active, GAP - TOPMETAL1_OVER_MIM), grow(outline, tie + STACK_TOPMETAL1)),
        ):
            for box in frame(inner, outer):
                canvas.box(layer, *box)

        # guard ring under the outer Metal5 rim, tie-offs at the gap ends
        ring = grow(outline, tie + RING_WIDTH / 2)
        inner = grow(outline, tie - RING_WIDTH / 2)
        guard_ring(canvas, inner, "ptap", "vss", RING_WIDTH)
        for x, y in self.tie_points(outline, tie):
            canvas.pcell("via_stack", x, y, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)

        # bottom plate exit on Metal4 to the lower edge
        x = snap(active[0] + self.w / 2)
        y = round(active[1] - VIA4_CLEAR_OF_MIM - VIA4 / 2, 4)
        canvas.pcell("via_stack", x, y, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=1)
        half, reach = EXIT_PAD
        canvas.box("Metal5", x - half, y - reach, x + half, active[1] - METAL5_OVER_MIM)
        edge = round(outline[1] - tie - STACK_TOPMETAL1, 4)
        canvas.box("Metal4", x - half, edge, x + half, y + reach)
        canvas.pin("Metal4", "bottom", x - half, edge, x + half, ring[1])

    def tie_points(self, outline, tie):
        x1, y1, x2, y2 = outline
        columns, rows = self.grid
        points = []
        for column in range(columns - 1):
            x = round(self.mim_box(column, 0)[2] + GAP / 2, 4)
            points += [(x, y1 - tie), (x, y2 + tie)]
        for row in range(rows - 1):
            y = round(self.mim_box(0, row)[3] + GAP / 2, 4)
            points += [(x1 - tie, y), (x2 + tie, y)]
        return points


def topmetal1_plate(active):
    """The joined top plate, widened to the TopMetal1 minimum over a single small unit."""
    x1, y1, x2, y2 = grow(active, TOPMETAL1_OVER_MIM)
    widen_x = max(0.0, snap_up((TOPMETAL1_MIN - (x2 - x1)) / 2))
    widen_y = max(0.0, snap_up((TOPMETAL1_MIN - (y2 - y1)) / 2))
    return (round(x1 - widen_x, 4), round(y1 - widen_y, 4), round(x2 + widen_x, 4), round(y2 + widen_y, 4))
