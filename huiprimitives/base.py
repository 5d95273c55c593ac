from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as db

from . import rules
from .kit import KIT, check_kit
from .layout import Canvas, new_layout
from .netlist import spice

META_KEY = "huiprimitives"


@dataclass(frozen=True, kw_only=True)
class Primitive:
    """One set of sizes that yields the schematic and the layout of a cell."""

    name: str
    kit: str = KIT

    def __post_init__(self):
        rules.name(self.name)
        check_kit(self.kit)
        self.validate()

    def validate(self):
        pass

    @property
    def ports(self):
        raise NotImplementedError

    def devices(self):
        """(instance name, kit module, params, connections) for every device, dummies included."""
        raise NotImplementedError

    def module(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            module.add(h.Port(name=port))
        signals = {port: getattr(module, port) for port in self.ports}

        def signal(net):
            if net not in signals:
                signals[net] = module.add(h.Signal(name=net))
            return signals[net]

        for instance, kit_module, params, connections in self.devices():
            call = kit_module(params)
            module.add(call(**{terminal: signal(net) for terminal, net in connections.items()}), name=instance)
        return module

    def source(self):
        return Path(type(self).__module__.replace(".", "/")).name + ".py"

    def netlist(self):
        return spice(self.module(), self.source())

    def draw(self, layout=None):
        canvas = Canvas(self.name, layout)
        self.draw_into(canvas)
        canvas.cell.add_meta_info(db.LayoutMetaInfo(META_KEY, self.metadata(canvas), None, True))
        return canvas

    def draw_into(self, canvas):
        raise NotImplementedError

    def metadata(self, canvas):
        return {"cell": self.name, "ring_net": self.ring_net(), "dummies": [list(box) for box in getattr(canvas, "dummies", [])]}

    def ring_net(self):
        raise NotImplementedError

    def write(self, netlist_dir, gds_dir):
        """Both views are made in memory first, so a failure writes nothing."""
        text = self.netlist()
        canvas = self.draw(new_layout())
        netlist_path = Path(netlist_dir) / f"{self.name}.spice"
        gds_path = Path(gds_dir) / f"{self.name}.gds"
        netlist_path.parent.mkdir(parents=True, exist_ok=True)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        netlist_path.write_text(text)
        canvas.cell.write(str(gds_path))
        return netlist_path, gds_path


def read_metadata(cell):
    for info in cell.each_meta_info():
        if info.name == META_KEY:
            return info.value
    return None
