import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from huiprimitives.base import read_metadata
from huiprimitives.layout import LAYERS

from .common import CheckError, Finding, centre

DECK = Path(__file__).with_name("primitives.drc")
DECK_RULES = ("GR.a", "GR.b", "GR.c", "GR.d", "GR.e", "GR.f")
DECK_MINUTES = 2

# conductors above poly, and the cuts between every conductor
WIRES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")
CUTS = (
    ("Cont", ("Diffusion", "GatPoly", "Metal1")),
    ("Via1", ("Metal1", "Metal2")),
    ("Via2", ("Metal2", "Metal3")),
    ("Via3", ("Metal3", "Metal4")),
    ("Via4", ("Metal4", "Metal5")),
    ("TopVia1", ("Metal5", "TopMetal1")),
    ("Vmim", ("MIM", "TopMetal1")),
)
LABELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def run_deck(gds, name, report):
    """Run rules/primitives.drc in KLayout and return its findings."""
    program = shutil.which("klayout")
    if program is None:
        raise CheckError("klayout not found on PATH")
    # klayout resolves relative paths against the deck's folder
    gds = Path(gds).resolve()
    report = Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = [program, "-b", "-rx", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"cell={name}", "-rd", f"report={report}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=DECK_MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{name}: {DECK.name} timed out after {DECK_MINUTES} minutes") from None
    if done.returncode != 0 or not report.is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-5:])
        raise CheckError(f"{name}: {DECK.name} failed (exit {done.returncode}, report {'written' if report.is_file() else 'missing'})\n{tail}")
    return read_report(report, name)


def read_report(path, name):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"{name}: {path} is not a readable report ({str(error).splitlines()[0]})") from None

    categories = {category.name(): category for category in database.each_category()}
    missing = [rule for rule in DECK_RULES if rule not in categories]
    if missing:
        raise CheckError(f"{name}: {path} has no section for {', '.join(missing)}")

    findings = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        message = category.description
        for value in item.each_value():
            box = value_box(value)
            if box is None:
                raise CheckError(f"{name}: {path} holds a {category.name()} marker that is not a shape: {value.to_s()}")
            middle = box.center()
            findings.append(Finding(name, category.name(), message, round(middle.x, 3), round(middle.y, 3)))
    return findings


def value_box(value):
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_box():
        return value.box()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_edge():
        return value.edge().bbox()
    return None


class Nets:
    """Flat connectivity of a cell, from diffusion and poly up to TopMetal1 and the MIM plate."""

    def __init__(self, layout, cell):
        flat = layout.create_cell(f"{cell.name}__flat")
        flat.copy_tree(cell)
        flat.flatten(True)

        def shapes(name):
            return db.Region(flat.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

        self.layout = layout
        self.dbu = layout.dbu
        self.activ = shapes("Activ")
        self.gatpoly = shapes("GatPoly")
        self.polyres = shapes("PolyRes")
        self.mim = shapes("MIM")
        psd = shapes("pSD")
        nwell = shapes("NWell")
        taps = ((self.activ & psd) - nwell).merged() + ((self.activ - psd) & nwell).merged()
        self.rings = db.Region([polygon for polygon in taps.each() if polygon.holes() > 0])

        self.netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))

        def drawn(name):
            return self.netlister.make_layer(layout.layer(*LAYERS[name]), name)

        self.layers = {name: drawn(name) for name in WIRES + tuple(cut for cut, _ in CUTS)}
        activ, gatpoly, polyres = drawn("Activ"), drawn("GatPoly"), drawn("PolyRes")
        self.layers["Diffusion"] = activ - gatpoly
        self.layers["GatPoly"] = gatpoly - polyres
        for name in ("Diffusion", "GatPoly"):
            self.netlister.register(self.layers[name], f"{name}.conductor")
        for layer in self.layers.values():
            self.netlister.connect(layer)
        for cut, joined in CUTS:
            for name in joined:
                self.netlister.connect(self.layers[cut], self.layers[name])
        for name in LABELS:
            text = self.netlister.make_text_layer(layout.layer(*LAYERS[f"{name}.text"]), f"{name}.text")
            self.netlister.connect(self.layers[name], text)
        self.netlister.extract_netlist()

    def net(self, layer, point):
        """(cluster id, label) of the net on layer at point in um, or None where nothing is drawn."""
        net = self.netlister.probe_net(self.layers[layer], db.DPoint(*point))
        if net is None:
            return None
        return net.cluster_id, net.name or ""

    def point(self, polygon):
        """A point inside the polygon, in um."""
        middle = polygon.decompose_convex()[0].bbox().center()
        return round(middle.x * self.dbu, 4), round(middle.y * self.dbu, 4)

    def nets(self, layer, region):
        return [self.net(layer, self.point(polygon)) for polygon in region.each()]

    def units(self):
        return device_units(self.activ, self.gatpoly, self.polyres, self.mim)

    def terminals(self, kind, box):
        """Nets of every terminal of the unit in box: gates and diffusions, resistor heads, or both plates."""
        inside = db.Region(box)
        if kind == "mos":
            return self.nets("GatPoly", self.gatpoly & self.activ & inside) + self.nets("Diffusion", (self.activ - self.gatpoly) & inside)
        if kind == "rppd":
            heads = (self.gatpoly - self.polyres).interacting(db.Region(box.enlarged(1, 1)))
            return self.nets("GatPoly", heads)
        plates = self.mim & inside
        return self.nets("MIM", plates) + self.nets("Metal5", plates)


def device_units(activ, gatpoly, polyres, mim):
    """(kind, box in dbu) of every device unit found from the merged layers."""
    found = []
    gates = activ & gatpoly
    for polygon in activ.each():
        if polygon.holes() == 0 and not (db.Region(polygon) & gates).is_empty():
            found.append(("mos", polygon.bbox()))
    found += [("rppd", polygon.bbox()) for polygon in polyres.each()]
    found += [("mim", polygon.bbox()) for polygon in mim.each()]
    return found


def ring_findings(name, nets, ring_net, middle):
    findings = []
    carried = 0
    for polygon in nets.rings.each():
        x, y = nets.point(polygon)
        net = nets.net("Diffusion", (x, y))
        label = net[1] if net else ""
        if label == ring_net:
            carried += 1
            continue
        found = f"'{label}'" if label else "no labelled net"
        findings.append(Finding(name, "GR.g", f"ring on the wrong net: {found}, expected '{ring_net}'", round(x, 3), round(y, 3)))
    if not carried and not findings:
        findings.append(Finding(name, "GR.g", f"guard ring missing: no closed tap ring on net '{ring_net}'", *middle))
    return findings


def dummy_findings(name, nets, dummies, ring_net):
    findings = []
    dbu = nets.dbu
    expected = {tuple(round(value / dbu) for value in box) for box in dummies}
    found = nets.units()
    drawn = {(box.left, box.bottom, box.right, box.top): kind for kind, box in found}

    # row ends
    rows = {}
    for kind, box in found:
        rows.setdefault((kind, box.bottom, box.top), []).append(box)
    for row in rows.values():
        row.sort(key=lambda box: box.left)
        for end in row[:1] + row[1:][-1:]:
            if (end.left, end.bottom, end.right, end.top) not in expected:
                findings.append(Finding(name, "DM.a", "row ends in a device, not a dummy", *centre(nets.layout, end)))

    # each dummy drawn and tied
    for key in sorted(expected):
        box = db.Box(*key)
        if key not in drawn:
            findings.append(Finding(name, "DM.b", "dummy missing: no device unit at this dummy position", *centre(nets.layout, box)))
            continue
        kind = drawn[key]
        terminals = nets.terminals(kind, box)
        if not terminals or None in terminals or len({net[0] for net in terminals}) > 1:
            findings.append(Finding(name, "DM.c", "dummy not tied: its terminals are not on one net", *centre(nets.layout, box)))
            continue
        label = terminals[0][1]
        if kind == "mos" and not label:
            findings.append(Finding(name, "DM.c", "dummy floating: its terminals reach no labelled net", *centre(nets.layout, box)))
        elif kind != "mos" and label != ring_net:
            findings.append(Finding(name, "DM.c", f"dummy not tied to the ring net '{ring_net}' but to '{label}'", *centre(nets.layout, box)))
    return findings


def readable(metadata):
    """The metadata holds a ring net name and a list of dummy boxes of four numbers each."""
    if not isinstance(metadata, dict) or not isinstance(metadata.get("ring_net"), str) or not metadata["ring_net"]:
        return False
    dummies = metadata.get("dummies")
    if not isinstance(dummies, list):
        return False
    return all(
        isinstance(box, (list, tuple)) and len(box) == 4 and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)
        for box in dummies
    )


def check(gds, layout, cell, report):
    """Findings of the deck and of the ring net and dummy rules for one cell."""
    name = cell.name
    findings = run_deck(gds, name, report)
    metadata = read_metadata(cell)
    middle = centre(layout, cell.bbox())
    if metadata is None:
        return findings + [Finding(name, "META", "no generator metadata: the ring net and the dummy positions are unknown", *middle)]
    if not readable(metadata):
        return findings + [Finding(name, "META", f"garbled generator metadata: {metadata!r}", *middle)]
    nets = Nets(layout, cell)
    findings += ring_findings(name, nets, metadata["ring_net"], middle)
    findings += dummy_findings(name, nets, metadata["dummies"], metadata["ring_net"])
    return findings
