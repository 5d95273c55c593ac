from dataclasses import dataclass

from . import rules
from .errors import ParameterError
from .mos import MosPrimitive, Unit, with_dummies


def spread(counts):
    """Slot order that spreads each device's units evenly, mirrored about the middle of the row."""
    total = sum(counts)
    slots = []
    for device, count in enumerate(counts):
        for index in range(count):
            position = (index + 0.5) * total / count
            slots.append((position, device if position <= total / 2 else -device))
    return [abs(device) for _, device in sorted(slots)]


@dataclass(frozen=True, kw_only=True)
class Mirror(MosPrimitive):
    """A diode-connected reference and its outputs, or with reference=None a plain row of devices, all on one gate."""

    reference: int | None = 1
    outputs: tuple = (1,)

    def validate(self):
        super().validate()
        if self.reference is not None:
            rules.count("reference", self.reference)
        if not isinstance(self.outputs, (tuple, list)) or not self.outputs:
            raise ParameterError("outputs", self.outputs, "a tuple of one or more unit counts, each an integer of 1 or more")
        for count in self.outputs:
            rules.count("outputs", count)
        # a list given for outputs is kept as a tuple, so the frozen cell stays hashable
        object.__setattr__(self, "outputs", tuple(self.outputs))

    @property
    def gate(self):
        return "g" if self.reference is None else "ref"

    @property
    def output_names(self):
        return tuple(f"out{index + 1}" for index in range(len(self.outputs)))

    @property
    def ports(self):
        return (self.gate, *self.output_names, "s", "b")

    def units(self):
        groups = [Unit(name, self.gate, name) for name in self.output_names]
        counts = list(self.outputs)
        if self.reference is not None:
            groups.insert(0, Unit("ref", "ref", "ref"))
            counts.insert(0, self.reference)
        return with_dummies([groups[index] for index in spread(counts)], self.dummies)

    def rows(self):
        return [self.units()]

    def draw_into(self, canvas):
        self.mos_rows(canvas).draw(self.rows(), tracks=(self.output_names,), shared_gate=self.gate)
