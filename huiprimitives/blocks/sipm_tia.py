import hdl21 as h

from ..cap_array import CapArray
from ..design.sizes import SIZES
from ..diff_pair import DiffPair
from ..mirror import Mirror
from ..netlist import spice
from ..resistor_array import ResistorArray

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SOURCE = "blocks/sipm_tia.py"


def mos(name, device, role, **shape):
    size = SIZES[role]
    return Mirror(name=f"sipm_tia_{name}", device=device, w=size["w"], l=size["l"], fingers=size["fingers"], **shape)


def row(name, device, role, count=None):
    """A row of equal devices on one gate, the row form of the mirror."""
    return mos(name, device, role, reference=None, outputs=(count or SIZES[role]["units"],))


def resistor(name, role, **shape):
    size = SIZES[role]
    return ResistorArray(name=f"sipm_tia_{name}", w=size["w"], l=size["l"], series=size.get("series", 1), parallel=size["units"], **shape)


def capacitor(name, role, rows, columns):
    size = SIZES[role]
    if rows * columns != size["units"]:
        raise ValueError(f"{role}: {rows} x {columns} units, the sizing has {size['units']}")
    return CapArray(name=f"sipm_tia_{name}", w=size["w"], l=size["l"], rows=rows, columns=columns)


def core_parts():
    """Primitive, instance name and connections of every part of sipm_tia_core, nets in lower case."""
    units = lambda role: SIZES[role]["units"]
    n_core = mos("bias_n", NMOS, "bias_diode", reference=units("bias_diode"), outputs=(units("line_psink"), units("line_osink"), units("ref_sink")))
    p_core = mos("bias_p", PMOS, "bias_pdiode", reference=units("bias_pdiode"), outputs=(units("bias_mirror"), units("line_nsource")))
    n_line = mos("line_n", NMOS, "line_ndiode", reference=units("line_ndiode"), outputs=(units("tail"), units("casc_sink")))
    p_fold = mos("line_fold", PMOS, "line_pdiode", reference=units("line_pdiode"), outputs=(units("fold_a"), units("fold_b")))
    p_out = mos("line_out", PMOS, "line_odiode", reference=units("line_odiode"), outputs=(units("gain_load"), units("pull_up")))
    loads = mos("loads", NMOS, "load_a", reference=units("load_a"), outputs=(units("load_b"),))
    decap_p = row("decap_p", PMOS, "decap_p")
    size = SIZES["pair_a"]
    if units("pair_a") % 4 or units("pair_b") != units("pair_a"):
        raise ValueError("the pair's sides must hold equal numbers of units, a multiple of 4")
    pair = DiffPair(name="sipm_tia_pair", device=NMOS, w=size["w"], l=size["l"], fingers=size["fingers"], repeat=units("pair_a") // 4)
    cascode = row("cascode", PMOS, "casc_a")
    if SIZES["casc_b"] != SIZES["casc_a"] or SIZES["decap_c"] != SIZES["decap_p"] or SIZES["decap_o"] != SIZES["decap_p"]:
        raise ValueError("the two cascodes, and the three bias-line capacitors, are one cell each")
    return [
        # bias core and start-up
        (n_core, "bias_n", dict(ref="nb", out1="pd", out2="po", out3="vr", s="vss", b="vss")),
        (row("bias_wide", NMOS, "bias_wide"), "bias_wide", dict(g="nb", out1="pb", s="rb", b="vss")),
        (p_core, "bias_p", dict(ref="pb", out1="nb", out2="nd", s="vdd", b="vdd")),
        (resistor("rb", "rb"), "rb", dict(p="rb", n="vss", body="vss")),
        (row("start_pull", PMOS, "start_pull"), "start_pull", dict(g="vss", out1="st", s="vdd", b="vdd")),
        (row("start_sense", NMOS, "start_sense"), "start_sense", dict(g="nb", out1="st", s="vss", b="vss")),
        (row("start_kick", NMOS, "start_kick"), "start_kick", dict(g="st", out1="pb", s="vss", b="vss")),
        # bias lines and their capacitors
        (n_line, "line_n", dict(ref="nd", out1="tail", out2="cb", s="vss", b="vss")),
        (p_fold, "line_fold", dict(ref="pd", out1="fold_a", out2="fold_b", s="vdd", b="vdd")),
        (p_out, "line_out", dict(ref="po", out1="g2", out2="fb_out", s="vdd", b="vdd")),
        (row("casc_bias", PMOS, "casc_diode"), "casc_bias", dict(g="cb", out1="cb", s="vdd", b="vdd")),
        (decap_p, "decap_p", dict(g="pd", out1="vdd", s="vdd", b="vdd")),
        (decap_p, "decap_c", dict(g="cb", out1="vdd", s="vdd", b="vdd")),
        (decap_p, "decap_o", dict(g="po", out1="vdd", s="vdd", b="vdd")),
        # reference and its filter
        (resistor("rref", "rref"), "rref", dict(p="vdd", n="vr", body="vss")),
        (resistor("rflt", "rflt"), "rflt", dict(p="vr", n="vref", body="vss")),
        (row("decap_r", NMOS, "decap_r"), "decap_r", dict(g="vref", out1="vss", s="vss", b="vss")),
        # input capacitor
        (row("decap_in", NMOS, "decap_in"), "decap_in", dict(g="in", out1="vss", s="vss", b="vss")),
        # folded first stage
        (pair, "pair", dict(ga="in", gb="vref", da="fold_a", db="fold_b", s="tail", b="vss")),
        (cascode, "cascode_a", dict(g="cb", out1="xa", s="fold_a", b="vdd")),
        (cascode, "cascode_b", dict(g="cb", out1="x1", s="fold_b", b="vdd")),
        (loads, "loads", dict(ref="xa", out1="x1", s="vss", b="vss")),
        # gain stage, follower and compensation
        (row("driver", NMOS, "driver"), "driver", dict(g="x1", out1="g2", s="vss", b="vss")),
        (row("follower", PMOS, "follower"), "follower", dict(g="g2", out1="vss", s="fb_out", b="fb_out")),
        (resistor("rz", "rz"), "rz", dict(p="x1", n="cz", body="vss")),
        (capacitor("cc", "cc", 4, 4), "cc", dict(top="cz", bottom="fb_out", vss="vss")),
    ]


RF = resistor("rf", "rf")
CF = capacitor("cf", "cf", 1, 1)


def feedback_parts():
    """Primitive, instance name and connections of the feedback cells in the top cell."""
    return [(RF, "rf", dict(p="out", n="in", body="vss")), (CF, "cf", dict(top="in", bottom="out", vss="vss"))]


PORTS = {"in": "IN", "fb_out": "FB", "vdd": "VDD", "vss": "VSS"}


def instantiate(module, parts, signals):
    """Add each part to the module, once per instance, each primitive's module built once.

    SPICE folds case, so an inner net may not differ from a port only in case.
    """
    ports = {name.lower() for name in PORTS.values()} | {"out"}
    for _, _, connections in parts:
        clash = [net for net in connections.values() if net in ports and net not in signals]
        if clash:
            raise ValueError(f"inner net {', '.join(clash)} would join the port of that name")
    modules = {}
    for primitive, name, connections in parts:
        if primitive.name not in modules:
            modules[primitive.name] = primitive.module()
        for net in connections.values():
            if net not in signals:
                signals[net] = module.add(h.Signal(name=net))
        module.add(modules[primitive.name](**{port: signals[net] for port, net in connections.items()}), name=name)


def core_module():
    module = h.Module(name="sipm_tia_core")
    signals = {net: module.add(h.Port(name=port)) for net, port in PORTS.items()}
    instantiate(module, core_parts(), signals)
    return module


def top_module():
    module = h.Module(name="sipm_tia")
    signals = {net: module.add(h.Port(name=net.upper())) for net in ("in", "out", "vdd", "vss")}
    core = core_module()
    module.add(core(IN=signals["in"], FB=signals["out"], VDD=signals["vdd"], VSS=signals["vss"]), name="core")
    instantiate(module, feedback_parts(), signals)
    return module


CELLS = {
    "sipm_tia": top_module,
    "sipm_tia_core": core_module,
}


def primitives():
    """Every primitive cell that the amplifier places, once each, in the order of its parts."""
    found = {}
    for primitive, _, _ in core_parts() + feedback_parts():
        found.setdefault(primitive.name, primitive)
    return list(found.values())


def netlists():
    """Cell name and schematic text of the amplifier and its core; the primitives write their own."""
    return {name: spice(build(), SOURCE) for name, build in CELLS.items()}
