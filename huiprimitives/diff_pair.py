from dataclasses import dataclass

from . import rules
from .mos import MosPrimitive, Unit, with_dummies

SIDE_A = Unit("a", "ga", "da")
SIDE_B = Unit("b", "gb", "db")


@dataclass(frozen=True, kw_only=True)
class DiffPair(MosPrimitive):
    """Two matched devices in common centroid, ABBA over BAAB, with a shared source."""

    repeat: int = 1

    def validate(self):
        super().validate()
        rules.count("repeat", self.repeat)

    @property
    def ports(self):
        return ("ga", "gb", "da", "db", "s", "b")

    def rows(self):
        upper = [SIDE_A, SIDE_B, SIDE_B, SIDE_A] * self.repeat
        lower = [SIDE_B, SIDE_A, SIDE_A, SIDE_B] * self.repeat
        return [with_dummies(upper, self.dummies), with_dummies(lower, self.dummies)]

    def draw_into(self, canvas):
        # the second row is the first turned half round with a and b swapped, tracks and joins
        # included, so every coupling of side a has its equal on side b
        tracks = (("da", "db", "gb", "ga"), ("db", "da", "ga", "gb"))
        self.mos_rows(canvas).draw(self.rows(), tracks=tracks, joins=(("da", "ga"), ("db", "gb")))
