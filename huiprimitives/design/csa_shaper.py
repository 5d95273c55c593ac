"""Sizing model of csa_shaper.

Left out: the offsets of the pairs, so in and csa rest at VREF at leak 0; the start-up
devices; the channel noise of the MOS capacitors, which the check gives as 43 e- for
decap_o and 20 e- for decap_g at tt; and rppd flicker noise, whose corner lies near
600 Hz at 8 uA. Each limit of the linear range comes from the small-signal pulse scaled
by the charge.
"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cap_array import MAX_UNITS
from ..measure import charge
from ..measure.couplings import spice_number
from ..measure.enc import ELECTRON_C, PER_DECADE, START_HZ
from ..measure.pulse import MeasureError
from . import check, device_tables
from .check import MOS_KEYS, PASSIVE_KEYS, SIPM_FAMILY, CheckError
from .corners import CORNERS
from .csa_check import DECAY_S, LEAKS, NOISE_STOP_HZ, csa_decay
from .csa_flat_deck import FEEDBACK, PASSIVES, ROLES
from .csa_sizes import SIZES
from .loop import LoopError, Network, Response, crossover
from .sipm_tia import (
    BOLTZMANN,
    Device,
    JUNCTION_F_PER_UM,
    OVERLAP_F_PER_UM,
    ZERO_CELSIUS,
    SizingError,
    bias_current,
    cap_array_area,
    cmim_farads,
    condition_rows,
    device,
    diode_voltage,
    gate_capacitance,
    gate_voltage,
    grid,
    mirrored,
    resistor_array_area,
    rppd_ohms,
    triode_share,
    width,
)
from .toml_out import dumps

COMMAND = "python -m huiprimitives.design.csa_shaper"
OUTPUT = Path(__file__).resolve().parents[2] / "design" / "csa_shaper.toml"

CDET = 1e-12
CLOAD = 1e-12

# the kit's rppd model puts a capacitance to the substrate on each end of every segment:
# 90 aF/um2 over half the body and its head, and 25 aF/um along body, head and width
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_PERIMETER_F_PER_UM = 25e-18
RPPD_HEAD_UM = 0.86

# gate current density of the MOS capacitors in pA/um2 at two voltages across the oxide,
# read from the kit model on a 2 um gate at each corner (a 10 um gate gives 10 % less).
# The NMOS capacitor's current through rflt_r lowers VREF by 20 mV at tt and 45 mV at
# fast, and its shot noise gives 69 e- at tt in the check
DECAP_GATE_PA_PER_UM2 = {
    "tt": {"nmos": ((0.8, 47.19), (0.95, 118.44)), "pmos": ((0.5, 2.169), (0.8, 15.75))},
    "slow": {"nmos": ((0.8, 17.10), (0.95, 44.18)), "pmos": ((0.5, 0.839), (0.8, 6.24))},
    "fast": {"nmos": ((0.8, 107.12), (0.95, 260.73)), "pmos": ((0.5, 4.264), (0.8, 30.05))},
    "slow_cold": {"nmos": ((0.8, 7.05), (0.95, 17.87)), "pmos": ((0.5, 0.414), (0.8, 3.90))},
    "fast_hot": {"nmos": ((0.8, 273.20), (0.95, 670.08)), "pmos": ((0.5, 10.405), (0.8, 60.47))},
    "ss_low_passives": {"nmos": ((0.8, 17.10), (0.95, 44.18)), "pmos": ((0.5, 0.839), (0.8, 6.24))},
    "ff_high_passives": {"nmos": ((0.8, 107.12), (0.95, 260.73)), "pmos": ((0.5, 4.264), (0.8, 30.05))},
}

START_UP = ("start_pull", "start_sense", "start_kick")
SUPPLIES = ("vdd", "vss")

# noise bands and spans of the check
NOISE_FREQUENCIES = np.geomspace(START_HZ, NOISE_STOP_HZ, round(math.log10(NOISE_STOP_HZ / START_HZ) * PER_DECADE) + 1)
LOOP_BAND_HZ = (check.AC_START_HZ, check.AC_STOP_HZ)
LOOP_PER_DECADE = 50
PEAK_SPAN_S = charge.SEARCH_S
TIME_STEP_S = 1e-9

# noise groups of the report; the input pair is split into its white and flicker parts
GROUPS = {
    "rf": "rf", "rd": "rd", "r2": "r2", "rpz": "rpz",
    **dict.fromkeys(("tail", "fold_a", "fold_b", "casc_a", "casc_b", "load_a", "load_b", "driver", "driver_load", "rz"), "csa_other"),
    **dict.fromkeys(("s_tail", "s_pair_a", "s_pair_b", "s_load_a", "s_load_b", "s_driver", "s_driver_load", "rz2"), "shaper"),
    **dict.fromkeys(("rdiv_top", "rdiv_bottom", "rflt_r", "rg_top", "rg_bottom", "decap_r", "decap_g"), "references"),
}
PAIR = ("pair_a", "pair_b")
GROUP_NAMES = ("rf", "rd", "r2", "rpz", "pair_white", "pair_flicker", "csa_other", "shaper", "references", "bias")

def check_sizes(sizes):
    """Every role of the deck with its keys, each a positive number (whole where it counts)."""
    roles = {**dict.fromkeys(ROLES, MOS_KEYS), **dict.fromkeys((*PASSIVES, *FEEDBACK), PASSIVE_KEYS)}
    missing = [role for role in roles if role not in sizes]
    if missing:
        raise SizingError(f"no sizes for {', '.join(missing)}")
    for role, keys in roles.items():
        try:
            check.check_size("sizes", role, sizes[role], keys)
        except CheckError as error:
            raise SizingError(str(error)) from None


def group_of(role):
    return GROUPS.get(role, "bias")


# passives

def rppd_end_farads(size):
    """Capacitance to the substrate on each end of one segment of an rppd role, its units together."""
    area = 0.5 * (size["l"] + RPPD_HEAD_UM) * size["w"]
    perimeter = size["l"] + RPPD_HEAD_UM + size["w"]
    return (RPPD_AREA_F_PER_UM2 * area + RPPD_PERIMETER_F_PER_UM * perimeter) * size["units"]


def passive_values(corner, sizes):
    ohms, farads = {}, {}
    for role, (model, *_) in {**PASSIVES, **FEEDBACK}.items():
        if model == "rppd":
            ohms[role] = rppd_ohms(sizes[role], corner)
        else:
            farads[role] = cmim_farads(sizes[role], corner)
    return ohms, farads


# operating point

def source_gate(table, corner, role, current, vds, vsb, sizes):
    """Gate voltage of a device above its source, with the body effect past the table's source-bulk sweeps."""
    swept = max(level[1] or 0.0 for level in condition_rows(table, corner, role, sizes))
    vgs = gate_voltage(table, corner, role, current, vds, sizes, min(vsb, swept))
    if vsb > swept:
        # past the sweeps the threshold rises by about gmb/gm per volt of source-bulk voltage
        vgs += device_at(table, corner, role, current, sizes, vds, swept).row["gmb_gm"] * (vsb - swept)
    return vgs


def device_at(table, corner, role, current, sizes, vds=None, vsb=None):
    """The device of a role at its current and voltages, with the square law past the table's strongest row.

    The fold sources and their line diode sit at about 8 uA/um, above the row of gm/Id 3.
    """
    total = width(sizes[role])
    density = current * 1e6 / total
    top = min(rows[-1]["id_ua_per_um"] for rows in condition_rows(table, corner, role, sizes).values())
    if density <= top:
        return device(table, corner, role, current, sizes, vds, vsb)
    row = dict(device(table, corner, role, top * total * 1e-6, sizes, vds, vsb).row)
    stretch = math.sqrt(density / top)
    row["gm_id_per_v"] /= stretch
    row["vdsat_v"] *= stretch
    row["vgs_v"] = row["vth_v"] + (row["vgs_v"] - row["vth_v"]) * stretch
    row["id_ua_per_um"] = density
    return Device(role, current, row, total)


def decap_current(corner, role, voltage, sizes):
    """Gate current (A) of a MOS capacitor with voltage across its oxide, exponential in the voltage."""
    (low, at_low), (high, at_high) = DECAP_GATE_PA_PER_UM2[corner.name][ROLES[role][0]]
    size = sizes[role]
    area = size["w"] * size["l"] * size["fingers"] * size["units"]
    return at_low * (at_high / at_low) ** ((voltage - low) / (high - low)) * 1e-12 * area


def reference(corner, top, bottom, filter_ohms, role, sizes):
    """Level of a divider's output after its filter, lowered by the gate current of the capacitor on it."""
    vdd = corner.vdd
    open_level, held = vdd * bottom / (top + bottom), top * bottom / (top + bottom) + filter_ohms
    level = open_level
    for _ in range(20):
        oxide = level if ROLES[role][0] == "nmos" else vdd - level
        level = open_level - held * decap_current(corner, role, oxide, sizes)
    return level


def operating_point(table, corner, leak, sizes=SIZES):
    """Bias current, branch currents (A), node voltages (V) and passive values at rest.

    Every mirror output carries the current of its gate voltage at its own drain voltage.
    The fold sources sit near their saturation edge, so they carry less than their four
    units of the p line, and the cascodes take what the pair leaves of it.
    """
    name, vdd = corner.name, corner.vdd
    ohms, farads = passive_values(corner, sizes)
    bias = bias_current(table, name, ohms["rb"], sizes)

    def diode(role, amps):
        return diode_voltage(table, name, role, amps, sizes)

    def mirror(role, vgs, vds):
        return mirrored(table, name, role, vgs, vds, sizes)

    def vgs(role, amps, vds, vsb=0.0):
        return source_gate(table, name, role, amps, vds, vsb, sizes)

    # references
    vref = reference(corner, ohms["rdiv_top"], ohms["rdiv_bottom"], ohms["rflt_r"], "decap_r", sizes)
    vg = reference(corner, ohms["rg_top"], ohms["rg_bottom"], 0.0, "decap_g", sizes)
    csa = vref - leak * ohms["rf"]
    through = (csa - vg) / (ohms["rpz"] + ohms["rd"])
    out = vg - through * ohms["r2"]

    # bias core and lines
    current = {"bias_pdiode": bias, "bias_wide": bias}
    node = {"vdd": vdd, "vss": 0.0, "pb": vdd - diode("bias_pdiode", bias), "rb": bias * ohms["rb"]}
    lines = (
        ("bias_mirror", "bias_diode", "nb", "pb"),
        ("line_psink", "line_pdiode", "pd", "nb"),
        ("line_osink", "line_odiode", "pr", "nb"),
        ("line_nsource", "line_ndiode", "nd", "pb"),
        ("casc_sink", "casc_diode", "cb", "nd"),
    )
    for output, load, level, gate in lines:
        pmos_output = ROLES[output][0] == "pmos"
        gate_source = vdd - node[gate] if pmos_output else node[gate]
        amps = bias * width(sizes[output]) / width(sizes["bias_pdiode" if pmos_output else "bias_diode"])
        for _ in range(4):
            node[level] = diode(load, amps) if ROLES[load][0] == "nmos" else vdd - diode(load, amps)
            amps = mirror(output, gate_source, vdd - node[level] if pmos_output else node[level])
        current[output] = current[load] = amps
    node["po"] = node["pr"]

    # signal path from rough levels
    node |= {"in": vref, "vref": vref, "vg": vg, "sg": vg, "csa": csa, "out": out}
    node |= {"tail": vref - 0.5, "fb": vdd - 0.3, "x1": 0.5, "st2": vg + 0.5}
    fold_gate, tail_gate, load_gate = vdd - node["pd"], node["nd"], vdd - node["po"]
    for _ in range(8):
        tail = mirror("tail", tail_gate, node["tail"])
        fold = mirror("fold_b", fold_gate, vdd - node["fb"])
        cascode = fold - tail / 2
        if cascode <= 0:
            raise SizingError(f"the fold sources carry less than half the tail current at {name}, so the cascodes are off")
        driver_load = mirror("driver_load", load_gate, vdd - csa)
        if driver_load + leak <= through:
            raise SizingError(f"the shaper's input branch takes more than the driver load gives at {name}, so the driver is off")
        s_tail = mirror("s_tail", load_gate, vdd - node["st2"])
        s_driver_load = mirror("s_driver_load", load_gate, vdd - out)
        current |= {
            "tail": tail, "pair_a": tail / 2, "pair_b": tail / 2, "fold_a": fold, "fold_b": fold,
            "casc_a": cascode, "casc_b": cascode, "load_a": cascode, "load_b": cascode,
            "driver": driver_load + leak - through, "driver_load": driver_load,
            "s_tail": s_tail, "s_pair_a": s_tail / 2, "s_pair_b": s_tail / 2, "s_load_a": s_tail / 2, "s_load_b": s_tail / 2,
            "s_driver": s_driver_load + through, "s_driver_load": s_driver_load,
        }
        node["tail"] = vref - vgs("pair_a", tail / 2, node["fb"] - node["tail"], node["tail"])
        node["fb"] = node["cb"] + vgs("casc_b", cascode, node["fb"] - node["x1"], vdd - node["fb"])
        node["xa"] = diode("load_a", cascode)
        node["x1"] = vgs("driver", current["driver"], csa)
        node["sa"] = diode("s_load_a", s_tail / 2)
        node["st2"] = vg + vgs("s_pair_a", s_tail / 2, node["st2"] - node["sa"], vdd - node["st2"])
        node["s1"] = vgs("s_driver", current["s_driver"], out)
    node["fa"] = node["fb"]

    supply = (
        sum(current[role] for role in ("bias_mirror", "bias_pdiode", "line_nsource", "line_pdiode", "line_odiode", "casc_diode"))
        + 2 * current["fold_a"] + current["driver_load"] + current["s_tail"] + current["s_driver_load"]
        + vdd / (ohms["rdiv_top"] + ohms["rdiv_bottom"]) + vdd / (ohms["rg_top"] + ohms["rg_bottom"])
    )
    return {
        "corner": corner, "kelvin": corner.temp + ZERO_CELSIUS, "bias": bias, "current": current, "node": node,
        "ohms": ohms, "farads": farads, "supply": supply, "through": through,
    }


def devices_at(table, corner, point, sizes=SIZES):
    node, current = point["node"], point["current"]
    found = {}
    for role, (_, drain, gate, source, bulk) in ROLES.items():
        if role in current:
            vds = abs(node[drain] - node[source])
            vsb = abs(node[source] - node[bulk])
            found[role] = device_at(table, corner.name, role, current[role], sizes, vds, vsb)
    return found


# network

def mos_capacitances(dev, vds):
    """Gate-source, gate-drain, drain-bulk and source-bulk capacitance of a device.

    The gate-drain overlap holds in saturation; in triode the drain side takes its share
    of the intrinsic gate capacitance.
    """
    overlap = OVERLAP_F_PER_UM * dev.width
    intrinsic = max(dev.cgg - 2 * overlap, 0.0)
    gate_drain = overlap + triode_share(vds, dev.vdsat) * intrinsic
    # ng = 2 puts the drain between two outer sources
    return dev.cgg - gate_drain, gate_drain, JUNCTION_F_PER_UM * dev.width, 2 * JUNCTION_F_PER_UM * dev.width


def build_network(point, devices, sizes=SIZES, detector=None, broken=False):
    """Node equations of the amplifier with its testbench, and its noise sources.

    detector is None for the 1 pF detector or a member of the SiPM family. With broken,
    Rf and Cf end on a node of their own, return, as on the check's loop bench.
    Each noise source is (role, node, node, white A^2/Hz, flicker knee in Hz).
    """
    node = point["node"]
    ohms, farads = point["ohms"], point["farads"]
    feedback = {role: (model, "return" if broken and plus == "csa" else plus, minus) for role, (model, plus, minus) in FEEDBACK.items()}
    passives = {**PASSIVES, **feedback}

    names = []
    for role, (_, *nets) in ROLES.items():
        if role not in START_UP:
            names += nets
    for role, (_, plus, minus) in passives.items():
        names += [plus, minus] + [f"{role}_{step}" for step in range(1, sizes[role].get("series", 1))]
    names += ["cell"] if detector else []
    network = Network(tuple(dict.fromkeys(name for name in names if name not in SUPPLIES)))

    def at(net):
        return None if net in SUPPLIES else net

    sources = []
    for role, (_, drain, gate, source, bulk) in ROLES.items():
        drain, gate, source, bulk = (at(net) for net in (drain, gate, source, bulk))
        if role.startswith("decap_"):
            network.capacitor(gate, drain, gate_capacitance(sizes[role]))
            oxide = abs(node[ROLES[role][2]] - node[ROLES[role][1]])
            sources.append((role, gate, drain, 2 * ELECTRON_C * decap_current(point["corner"], role, oxide, sizes), 0.0))
            continue
        if role in START_UP:
            continue
        dev = devices[role]
        network.transconductance(drain, gate, -dev.gm, source)
        network.transconductance(source, gate, dev.gm, source)
        if source != bulk:
            network.transconductance(drain, bulk, -dev.gmb, source)
            network.transconductance(source, bulk, dev.gmb, source)
        network.conductance(drain, source, dev.gds)
        vds = abs(node[ROLES[role][1]] - node[ROLES[role][3]])
        gate_source, gate_drain, drain_bulk, source_bulk = mos_capacitances(dev, vds)
        for a, b, farad in ((gate, source, gate_source), (gate, drain, gate_drain), (drain, bulk, drain_bulk), (source, bulk, source_bulk)):
            if a != b:
                network.capacitor(a, b, farad)
        sources.append((role, drain, source, 4 * BOLTZMANN * point["kelvin"] * dev.row["gamma"] * dev.gm, dev.row["fknee_mhz"] * 1e6))

    for role, (model, plus, minus) in passives.items():
        size = sizes[role]
        if model == "cap_cmim":
            network.capacitor(at(plus), at(minus), farads[role])
            continue
        series = size.get("series", 1)
        chain = [at(plus)] + [f"{role}_{step}" for step in range(1, series)] + [at(minus)]
        segment, end = ohms[role] / series, rppd_end_farads(size)
        for a, b in zip(chain, chain[1:]):
            network.resistor(a, b, segment)
            network.capacitor(a, None, end)
            network.capacitor(b, None, end)
            sources.append((role, a, b, 4 * BOLTZMANN * point["kelvin"] / segment, 0.0))

    if detector:
        rs, cg = spice_number(detector.rs), spice_number(detector.cg)
        network.capacitor("in", None, cg)
        network.resistor("in", "cell", rs)
        network.capacitor("in", "cell", (CDET - cg) / 10)
        network.capacitor("cell", None, CDET - cg)
    else:
        network.capacitor("in", None, CDET)
    network.capacitor("out", None, CLOAD)
    return network, sources


# pulse

def sampled(response, end, start=0.0):
    """Times and values of a response from start to end; zero before the charge, and held at its first value while it arrives."""
    times = np.arange(start, end + TIME_STEP_S / 2, TIME_STEP_S)
    return times, np.where(times > 0, response(np.maximum(times, response.delay)), 0.0)


def pulse(network, corner):
    """Gain (V/C), peak time (s), residual (signed % of the peak) and CSA decay (s) of a charge at in."""
    found = {probe: response.widened(charge.WIDTH_S) for probe, response in network.impulse("in", ["out", "csa", "x1", "s1"]).items()}
    tpeak, gain = found["out"].peak(PEAK_SPAN_S)
    times, out = sampled(found["out"], charge.RESIDUAL_S[1], -charge.LEAD_S)
    times_csa, csa = sampled(found["csa"], DECAY_S[1] + charge.LEAD_S, -charge.LEAD_S)
    try:
        left = charge.residual(times, out, 0.0, 0.0, gain)
        decay = csa_decay(times_csa, csa, 0.0)
    except (MeasureError, CheckError) as error:
        raise SizingError(f"{corner.name}: {error}") from None
    return {"gain": gain, "tpeak": tpeak, "residual": left.signed, "decay": decay, "responses": found}


# noise

def noise(network, sources, gain, leak):
    """ENC (electrons) of every role and group, and of the leakage's shot noise."""
    frequency = NOISE_FREQUENCIES
    transfer = network.transimpedances(frequency, "out")
    index = network.index

    def spread(a, b):
        return np.abs((transfer[:, index[a]] if a else 0) - (transfer[:, index[b]] if b else 0)) ** 2

    roles, groups = {}, dict.fromkeys(GROUP_NAMES, 0.0)
    for role, a, b, white, knee in sources:
        shape = spread(a, b)
        thermal = float(np.trapezoid(white * shape, frequency))
        flicker = float(np.trapezoid(white * knee / frequency * shape, frequency))
        roles[role] = roles.get(role, 0.0) + thermal + flicker
        if role in PAIR:
            groups["pair_white"] += thermal
            groups["pair_flicker"] += flicker
        else:
            groups[group_of(role)] += thermal + flicker

    scale = gain * ELECTRON_C
    shot = float(np.trapezoid(2 * ELECTRON_C * leak * np.abs(transfer[:, index["in"]]) ** 2, frequency))
    return {
        "total": math.sqrt(sum(roles.values())) / scale,
        "roles": {role: math.sqrt(power) / scale for role, power in roles.items()},
        "groups": {group: math.sqrt(power) / scale for group, power in groups.items()},
        "shot": math.sqrt(shot) / scale,
    }


# linear range

@dataclass(frozen=True)
class Stages:
    """Levels and currents that end the range, against the charge (C) of a pulse.

    The CSA output falls by csa_fall (V/C) from csa_rest towards ground, OUT rises by
    out_rise from out_rest towards VDD less out_vdsat(charge), and s_driver's current
    falls from slew_current by slew_pull (A/C) towards zero.
    """

    csa_rest: float
    csa_fall: float
    out_rest: float
    out_rise: float
    out_vdsat: object
    vdd: float
    slew_current: float
    slew_pull: float

    def csa_low(self, charge):
        return self.csa_rest - charge * self.csa_fall

    def out_high(self, charge):
        return self.out_rest + charge * self.out_rise

    def headroom(self, limit, charge):
        """Headroom of a limit at a charge, V or A, negative past the limit."""
        if limit == "csa":
            return self.csa_low(charge)
        if limit == "out":
            return self.vdd - self.out_vdsat(charge) - self.out_high(charge)
        return self.slew_current - charge * self.slew_pull

    def limits(self):
        """Charge (C) at which each headroom reaches zero."""
        found = {"slew": self.slew_current / self.slew_pull, "csa": self.csa_rest / self.csa_fall}
        low, high = 0.0, (self.vdd - self.out_rest) / self.out_rise
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.headroom("out", middle) > 0:
                low = middle
            else:
                high = middle
        found["out"] = 0.5 * (low + high)
        return {limit: found[limit] for limit in ("csa", "out", "slew")}


def range_end(limits):
    """The limit reached at the least charge."""
    return min(limits, key=limits.get)


def drain_response(responses, dev, gate, drain):
    """Drain current of a device with its source on ground, per unit charge, from its gate and drain responses."""
    return Response(responses[gate].poles, dev.gm * responses[gate].residues + dev.gds * responses[drain].residues, responses[gate].delay)


def linear_range(table, corner, point, devices, responses, sizes=SIZES):
    """Charge (fC) of each limit of the range, the range, and the stage levels and headroom at its end.

    The CSA output falls by its pulse scaled by the charge until it reaches ground; the
    check's staircase stays within 1 % with the driver deep in triode, its CSA output
    a few 10 mV above ground, so the driver's saturation edge is given as a headroom
    only. OUT rises by its pulse up to VDD less s_driver_load's saturation voltage, and
    s_driver's current falls by what C2, c_out, the load, the compensation and R2 draw
    until it reaches zero.
    """
    name, vdd, node, current = corner.name, corner.vdd, point["node"], point["current"]
    csa_time, fall = responses["csa"].scaled(-1).peak(PEAK_SPAN_S)
    _, rise = responses["out"].peak(PEAK_SPAN_S)
    sink = drain_response(responses, devices["driver"], "x1", "csa")(csa_time)[0]
    slew_time, pull = drain_response(responses, devices["s_driver"], "s1", "out").scaled(-1).peak(PEAK_SPAN_S)

    def csa_vdsat(amount):
        return device_at(table, name, "driver", current["driver"] + amount * sink, sizes, max(node["csa"] - amount * fall, 0.0)).vdsat

    def out_vdsat(amount):
        return device_at(table, name, "s_driver_load", current["s_driver_load"], sizes, max(vdd - node["out"] - amount * rise, 0.0)).vdsat

    stages = Stages(node["csa"], fall, node["out"], rise, out_vdsat, vdd, current["s_driver"], pull)
    limits = stages.limits()
    limit = range_end(limits)
    amount = limits[limit]
    return {
        "linrange_fc": amount * 1e15,
        "range_limit": limit,
        **{f"range_{key}_fc": value * 1e15 for key, value in limits.items()},
        "csa_low_v": stages.csa_low(amount),
        "csa_driver_headroom_v": stages.csa_low(amount) - csa_vdsat(amount),
        "out_high_v": stages.out_high(amount),
        "out_headroom_v": stages.headroom("out", amount),
        "slew_current_ua": current["s_driver"] * 1e6,
        "slew_need_ua_per_pc": pull * 1e-12 * 1e6,
        "slew_headroom_ua": stages.headroom("slew", amount) * 1e6,
        "slew_at_ns": slew_time * 1e9,
    }


# loop

def loop_margin(point, devices, sizes, detector=None):
    """Loop gain at the band's low end, crossover (Hz) and phase margin (degrees), broken where csa drives Rf and Cf."""
    network, _ = build_network(point, devices, sizes, detector, broken=True)

    def loop(frequency):
        voltages = network.voltages(frequency, "return")
        return -voltages[:, network.index["csa"]] / voltages[:, network.index["return"]]

    low, high = LOOP_BAND_HZ
    start = complex(loop(np.array([low]))[0])
    label = detector.label if detector else "the 1 pF detector"
    if abs(math.degrees(np.angle(start))) > 90:
        raise SizingError(f"the loop with {label} has positive feedback")
    found = crossover(loop, low, high, LOOP_PER_DECADE)
    if found.verdict != "single" or abs(start) < 1:
        raise SizingError(f"the loop gain with {label} crosses unity {len(found.crossings)} times")
    return {"loop_gain_dc": abs(start), "fc_mhz": found.frequency / 1e6, "pm_deg": found.degrees}


def sipm_margin(margins):
    """Member and loop figures of the least phase margin, margins being {member: loop figures}."""
    member, figures = check.least_margin(margins)
    return {"sipm_pm_deg": figures["pm_deg"], "sipm_fc_mhz": figures["fc_mhz"], "sipm_member": member.label}


# corners

def predict(table, corner, sizes=SIZES):
    """Predicted figures of one corner, and the ENC of each role at leak 0."""
    figures, roles = {}, None
    for leak, amps in LEAKS.items():
        point = operating_point(table, corner, amps, sizes)
        devices = devices_at(table, corner, point, sizes)
        network, sources = build_network(point, devices, sizes)
        try:
            found = pulse(network, corner)
            enc = noise(network, sources, found["gain"], amps)
        except LoopError as error:
            raise SizingError(f"{corner.name}, leak {leak}: {error}") from None
        current, node, ohms, farads = point["current"], point["node"], point["ohms"], point["farads"]
        suffix = f"_leak{leak}"

        if leak == "0":
            figures |= {
                "bias_ua": point["bias"] * 1e6,
                "tail_ua": current["tail"] * 1e6,
                "fold_ua": current["fold_a"] * 1e6,
                "cascode_ua": current["casc_a"] * 1e6,
                "driver_ua": current["driver"] * 1e6,
                "driver_load_ua": current["driver_load"] * 1e6,
                "s_tail_ua": current["s_tail"] * 1e6,
                "s_driver_ua": current["s_driver"] * 1e6,
                "s_driver_load_ua": current["s_driver_load"] * 1e6,
                "vref_divider_ua": corner.vdd / (ohms["rdiv_top"] + ohms["rdiv_bottom"]) * 1e6,
                "vg_divider_ua": corner.vdd / (ohms["rg_top"] + ohms["rg_bottom"]) * 1e6,
                "shaper_input_ua": point["through"] * 1e6,
                "idd_ma": point["supply"] * 1e3,
                "vref_v": node["vref"],
                "vg_v": node["vg"],
                "tau1_ns": ohms["rd"] * ohms["rpz"] / (ohms["rd"] + ohms["rpz"]) * farads["c1"] * 1e9,
                "tau2_ns": ohms["r2"] * farads["c2"] * 1e9,
                "rpz_c1_ns": ohms["rpz"] * farads["c1"] * 1e9,
                "rf_cf_ns": ohms["rf"] * farads["cf"] * 1e9,
            }
            roles = enc["roles"]
        figures |= {
            f"vcsa_v{suffix}": node["csa"],
            f"vout_v{suffix}": node["out"],
            f"gain_mv_fc{suffix}": found["gain"] * 1e-12,
            f"tpeak_ns{suffix}": found["tpeak"] * 1e9,
            f"residual_pct{suffix}": found["residual"],
            f"pz_ratio{suffix}": ohms["rpz"] * farads["c1"] / found["decay"],
            f"enc_e{suffix}": enc["total"],
            **{f"enc_{group}_e{suffix}": value for group, value in enc["groups"].items()},
        }
        figures["csa_decay_ns" if leak == "0" else f"csa_decay_ns{suffix}"] = found["decay"] * 1e9
        if leak == "0":
            margins = {None: loop_margin(point, devices, sizes)}
            margins |= {member: loop_margin(point, devices, sizes, member) for member in SIPM_FAMILY}
            figures |= margins.pop(None)
            figures |= sipm_margin(margins)
        else:
            figures |= linear_range(table, corner, point, devices, found["responses"], sizes)
            figures["enc_shot_e"] = enc["shot"]
            figures["enc_total_e"] = math.hypot(enc["total"], enc["shot"])
    return figures, roles


def drawable(units):
    rows, columns = grid(units)
    return columns <= MAX_UNITS


def capacitor_arrays(size):
    """Unit counts of the arrays of a cap_cmim role and their drawn area (um2).

    The library draws a whole grid of at most 8 by 8 units, so a count without such a grid
    (13 and 33, say) is drawn as the two arrays of least area that add up to it.
    """
    units = size["units"]
    if drawable(units):
        return (units,), cap_array_area(size)
    splits = [(first, units - first) for first in range((units + 1) // 2, units) if drawable(first) and drawable(units - first)]
    if not splits:
        raise SizingError(f"{units} cap_cmim units fit in no two arrays of at most {MAX_UNITS} by {MAX_UNITS}")
    found = {split: sum(cap_array_area(dict(size, units=count)) for count in split) for split in splits}
    best = min(found, key=found.get)
    return best, found[best]


def areas(sizes=SIZES):
    found, split = {}, []
    for role, (model, *_) in {**PASSIVES, **FEEDBACK}.items():
        if model == "cap_cmim":
            counts, found[f"{role}_um2"] = capacitor_arrays(sizes[role])
            if len(counts) > 1:
                split.append(f"{role} as {' + '.join(str(count) for count in counts)} units")
        else:
            found[f"{role}_um2"] = resistor_array_area(sizes[role])
    found["total_um2"] = sum(found.values())
    found["split_arrays"] = ", ".join(split) if split else "none"
    return found


def design_table(predictions):
    slow, fast = predictions["slow"], predictions["fast"]
    return {
        "structure": (
            "charge amplifier with an NMOS input pair folded into PMOS cascodes, an NMOS mirror load and an NMOS "
            "common-source output, Rf and Cf in feedback; pole-zero cancellation by Rpz across C1; CR-RC shaper with "
            "Rd into a PMOS-input amplifier, R2 and C2 in feedback and a cmim capacitor on its output"
        ),
        "references": "VREF from an rppd divider through rflt_r onto an NMOS capacitor, VG from an rppd divider onto a PMOS capacitor",
        "bias": "beta multiplier of sipm_tia on rb; every branch a whole number of units of its line",
        "tpeak_spread_slow_fast": slow["tpeak_ns_leak0"] / fast["tpeak_ns_leak0"],
        "tau2_spread_slow_fast": slow["tau2_ns"] / fast["tau2_ns"],
        "c2_compensation": "none in attempt 1, so the peaking time follows the rppd-cmim product over the corners",
        "pulse": "response of the node equations to the charge spread evenly over 2 ns",
        "noise": "channel noise with flicker from the device tables, 4kT/R of every rppd segment and the shot noise of the MOS capacitors' gate current, 100 Hz to 10 GHz",
        "noise_left_out": "start-up devices, channel noise of the MOS capacitors, rppd flicker noise",
        "range": "first of three limits of the pulse scaled by the charge: CSA output at ground, OUT at VDD less s_driver_load's vdsat, s_driver's current at zero",
    }


def build(table_path=device_tables.TABLE, sizes=SIZES, progress=None):
    check_sizes(sizes)
    table = device_tables.load(table_path)
    predictions, roles = {}, {}
    for corner in CORNERS:
        started = time.monotonic()
        predictions[corner.name], roles[corner.name] = predict(table, corner, sizes)
        if progress:
            progress(f"{corner.name}: {time.monotonic() - started:.1f} s")
    tables = {"design": design_table(predictions)}
    tables |= {f"sizes.{role}": dict(size) for role, size in sizes.items()}
    tables |= {f"prediction.{name}": figures for name, figures in predictions.items()}
    tables["area"] = areas(sizes)
    return tables, roles


def role_text(roles, count=16):
    """ENC of the largest roles at leak 0, a column per corner."""
    first = roles[CORNERS[0].name]
    names = sorted(first, key=first.get, reverse=True)[:count]
    lines = [f"{'role':<16}" + "".join(f"{corner.name:>18}" for corner in CORNERS)]
    lines += [f"{role:<16}" + "".join(f"{roles[corner.name][role]:>18.1f}" for corner in CORNERS) for role in names]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="sizing model of csa_shaper; writes its sizes and predictions")
    parser.add_argument("--table", type=Path, default=device_tables.TABLE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--roles", action="store_true", help="print the ENC of the largest roles")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        tables, roles = build(options.table, progress=lambda line: print(line, file=sys.stderr))
    except (SizingError, device_tables.DeviceTableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    header = [f"generated by {COMMAND} from huiprimitives/design/csa_sizes.py and {device_tables.TABLE.name}; do not edit"]
    options.output.write_text(dumps(tables, header))
    for name, figures in tables.items():
        if name.startswith("prediction."):
            print(name.split(".", 1)[1], " ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in figures.items()))
    if options.roles:
        print(role_text(roles))
    print(f"{options.output}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
