from dataclasses import dataclass

from . import rules
from .base import Primitive
from .mos import MosRows, Unit, check_mos, unit_devices, with_dummies

SIDE_A = Unit("a", "ga", "da")
SIDE_B = Unit("b", "gb", "db")


@dataclass(frozen=True, kw_only=True)
class DiffPair(Primitive):
    """Two matched devices in common centroid, ABBA over BAAB, with a shared source."""

    device: str = "sg13_lv_nmos"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2
    repeat: int = 1
    dummies: int = 1

    def validate(self):
        check_mos(self)
        rules.count("repeat", self.repeat)

    @property
    def ports(self):
        return ("ga", "gb", "da", "db", "s", "b")

    def rows(self):
        upper = [SIDE_A, SIDE_B, SIDE_B, SIDE_A] * self.repeat
        lower = [SIDE_B, SIDE_A, SIDE_A, SIDE_B] * self.repeat
        return [with_dummies(upper, self.dummies), with_dummies(lower, self.dummies)]

    def devices(self):
        return unit_devices(self.rows(), self.device, self.w, self.l, self.fingers)

    def ring_net(self):
        return "b"

    def draw_into(self, canvas):
        rows = MosRows(canvas, self.device, self.w, self.l, self.fingers)
        rows.draw(self.rows(), tracks=("da", "db", "ga", "gb"), joins=(("da", "ga"), ("db", "gb")))
