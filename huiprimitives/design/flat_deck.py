import math

from ..kit import pdk_root

# terminals of each device role: drain, gate, source, bulk for MOS, plus and minus for passives
ROLES = {
    # bias core: beta multiplier with a start-up path
    "bias_diode": ("nmos", "nb", "nb", "vss", "vss"),
    "bias_wide": ("nmos", "pb", "nb", "rb", "vss"),
    "bias_mirror": ("pmos", "nb", "pb", "vdd", "vdd"),
    "bias_pdiode": ("pmos", "pb", "pb", "vdd", "vdd"),
    "start_pull": ("pmos", "st", "vss", "vdd", "vdd"),
    "start_sense": ("nmos", "st", "nb", "vss", "vss"),
    "start_kick": ("nmos", "pb", "st", "vss", "vss"),
    # bias lines, kept apart from the core so that signal nodes do not couple into it
    "line_nsource": ("pmos", "nd", "pb", "vdd", "vdd"),
    "line_ndiode": ("nmos", "nd", "nd", "vss", "vss"),
    "line_psink": ("nmos", "pd", "nb", "vss", "vss"),
    "line_pdiode": ("pmos", "pd", "pd", "vdd", "vdd"),
    "line_osink": ("nmos", "po", "nb", "vss", "vss"),
    "line_odiode": ("pmos", "po", "po", "vdd", "vdd"),
    "casc_sink": ("nmos", "cb", "nd", "vss", "vss"),
    "casc_diode": ("pmos", "cb", "cb", "vdd", "vdd"),
    "decap_p": ("pmos", "vdd", "pd", "vdd", "vdd"),
    "decap_c": ("pmos", "vdd", "cb", "vdd", "vdd"),
    "decap_o": ("pmos", "vdd", "po", "vdd", "vdd"),
    "ref_sink": ("nmos", "vr", "nb", "vss", "vss"),
    "decap_r": ("nmos", "vss", "vref", "vss", "vss"),
    # gate capacitance at the input, which holds the loop's feedback factor down when a SiPM drives it
    "decap_in": ("nmos", "vss", "in", "vss", "vss"),
    # folded first stage
    "tail": ("nmos", "tail", "nd", "vss", "vss"),
    "pair_a": ("nmos", "fa", "in", "tail", "vss"),
    "pair_b": ("nmos", "fb", "vref", "tail", "vss"),
    "fold_a": ("pmos", "fa", "pd", "vdd", "vdd"),
    "fold_b": ("pmos", "fb", "pd", "vdd", "vdd"),
    "casc_a": ("pmos", "xa", "cb", "fa", "vdd"),
    "casc_b": ("pmos", "x1", "cb", "fb", "vdd"),
    "load_a": ("nmos", "xa", "xa", "vss", "vss"),
    "load_b": ("nmos", "x1", "xa", "vss", "vss"),
    # gain stage
    "driver": ("nmos", "g2", "x1", "vss", "vss"),
    "gain_load": ("pmos", "g2", "po", "vdd", "vdd"),
    # follower with its bulk on its source
    "follower": ("pmos", "vss", "g2", "out", "out"),
    "pull_up": ("pmos", "out", "po", "vdd", "vdd"),
}

PASSIVES = {
    "rb": ("rppd", "rb", "vss"),
    "rref": ("rppd", "vdd", "vr"),
    "rflt": ("rppd", "vr", "vref"),
    "rz": ("rppd", "x1", "cz"),
    "cc": ("cap_cmim", "out", "cz"),
}

FEEDBACK = {
    "rf": ("rppd", "out", "in"),
    "cf": ("cap_cmim", "out", "in"),
}

PORTS = ("in", "out", "vdd", "vss")


def microns(value):
    return f"{value:g}u"


def units(sizes, passives):
    lines = []
    for role, (model, plus, minus) in passives.items():
        size = sizes[role]
        series = size.get("series", 1)
        for index in range(size["units"]):
            chain = [plus] + [f"{role}_{index}_{step}" for step in range(1, series)] + [minus]
            for step in range(series):
                ends = f"{chain[step]} {chain[step + 1]}"
                if model == "rppd":
                    lines.append(f"x{role}_{index}_{step} {ends} vss rppd w={microns(size['w'])} l={microns(size['l'])}")
                else:
                    lines.append(f"x{role}_{index}_{step} {ends} cap_cmim w={microns(size['w'])} l={microns(size['l'])}")
    return lines


def flat_cells(sizes, name, roles, passives, feedback, core_ports, drive):
    """A block as flat subcircuits of kit devices, each device a number of equal units.

    NAME_core holds everything but the feedback network, which NAME_feedback puts from the
    core's drive port to in, so that a loop-gain bench can break the loop there; NAME joins them.
    """
    lines = [f".subckt {name}_core {' '.join(core_ports)}"]
    for role, (kind, *nets) in roles.items():
        size = sizes[role]
        model = f"sg13_lv_{kind}"
        for index in range(size["units"]):
            lines.append(f"x{role}_{index} {' '.join(nets)} {model} w={microns(size['w'] * size['fingers'])} l={microns(size['l'])} ng={size['fingers']}")
    lines += units(sizes, passives)
    lines += [f".ends {name}_core", "", f".subckt {name}_feedback {drive} in vss"]
    lines += units(sizes, feedback)
    lines += [f".ends {name}_feedback", "", f".subckt {name} {' '.join(PORTS)}"]
    lines += [f"xcore {' '.join(core_ports)} {name}_core", f"xfeedback {drive} in vss {name}_feedback", f".ends {name}"]
    return "\n".join(lines)


def subckt(sizes, name="sipm_tia_flat"):
    """The amplifier's flat subcircuits, the loop broken at the follower output out."""
    return flat_cells(sizes, name, ROLES, PASSIVES, FEEDBACK, PORTS, "out")


def header(corner, title):
    models = pdk_root() / "libs.tech/ngspice/models"
    return "\n".join([f"* {title}", *corner.libs(models), f".temp {corner.temp:g}", f".param vsupply={corner.vdd:g}"])
