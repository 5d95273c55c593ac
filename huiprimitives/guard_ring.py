from dataclasses import dataclass

from . import rules
from .base import Primitive
from .draw import RING_WIDTH, guard_ring
from .errors import ParameterError

TAPS = ("ptap", "ntap")


@dataclass(frozen=True, kw_only=True)
class GuardRing(Primitive):
    """A closed tap ring around an empty box of width by height."""

    width: float
    height: float
    tap: str = "ptap"
    net: str = "vss"
    ring_width: float = RING_WIDTH

    def validate(self):
        rules.length("width", self.width, 1.0)
        rules.length("height", self.height, 1.0)
        rules.length("ring_width", self.ring_width, RING_WIDTH)
        rules.device("tap", self.tap, TAPS)
        if not isinstance(self.net, str) or not self.net.isidentifier():
            raise ParameterError("net", self.net, "a net name of letters, digits and underscores")

    @property
    def ports(self):
        return (self.net,)

    def devices(self):
        return []

    def ring_net(self):
        return self.net

    def draw_into(self, canvas):
        guard_ring(canvas, (0.0, 0.0, self.width, self.height), self.tap, self.net, self.ring_width)
