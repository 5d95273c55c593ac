import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import csa_flat_deck, device_tables, flat_deck
from .corners import BY_NAME, CORNERS
from .loop import LoopError, Network, tia_result
from .sizes import SIZES
from .toml_out import dumps

COMMAND = "python -m huiprimitives.design.sipm_tia"
OUTPUT = Path(__file__).resolve().parents[2] / "design" / "sipm_tia.toml"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# rppd: sheet resistance per corner library, body widening and contact heads as in
# doc/primitives.rst, temperature coefficients of the kit
RPPD_SHEET = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
RPPD_WIDENING = 0.012
RPPD_HEADS = 70.0
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6

# cap_cmim: area and perimeter capacitance and their corner factor
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_FACTOR = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}

CDET = 1e-12
CLOAD = 1e-12
FULL_STEP = 0.4
NOISE_FREQUENCY = 10e6
PSRR_FREQUENCY = 1e6
# the loop bench's lowest frequency, where loop_gain_dc is read
LOOP_FREQUENCY = 10e3
# gate-drain overlap and drain junction capacitance per um of width, read once from the kit
# model's operating point of this design at tt (cgdol and cjd of the driver, follower,
# pull-up and cascodes agree within 25 %)
OVERLAP_F_PER_UM = 0.45e-15
JUNCTION_F_PER_UM = 0.17e-15
# gate capacitance of an NMOS or PMOS capacitor in strong inversion, read from the kit model
# at tt with 1.0 V on an NMOS of 6.5 x 10 um (0.81 pF) and 0.75 V on a PMOS of 10 x 10 um (1.20 pF)
GATE_F_PER_UM2 = 12.5e-15

# device of each MOS role of the two blocks' flat decks, which agree on the roles they share
DEVICE = {role: f"sg13_lv_{kind}" for roles in (flat_deck.ROLES, csa_flat_deck.ROLES) for role, (kind, *_) in roles.items()}


class SizingError(RuntimeError):
    pass


def width(size):
    """Total width in um of a device of equal units."""
    return size["w"] * size["fingers"] * size["units"]


def gate_capacitance(size):
    return GATE_F_PER_UM2 * size["w"] * size["l"] * size["fingers"] * size["units"]


def rppd_ohms(size, corner):
    unit = RPPD_SHEET[corner.res] * size["l"] / (size["w"] + RPPD_WIDENING) + RPPD_HEADS / size["w"]
    delta = corner.temp - 27
    unit *= 1 + RPPD_TC1 * delta + RPPD_TC2 * delta**2
    return unit * size.get("series", 1) / size["units"]


def cmim_farads(size, corner):
    unit = CMIM_AREA * size["w"] * size["l"] + CMIM_PERIMETER * 2 * (size["w"] + size["l"])
    return unit * CMIM_FACTOR[corner.cap] * size["units"]


# rows by table, corner, device and length; the table is kept with its rows so that its id
# is not taken by another table while the entry lives
_ROWS = {}


def condition_rows(table, corner, role, sizes=SIZES):
    """Device table rows of a role's device and length at a corner, by sweep (vds, vsb), each list rising in current density."""
    size = sizes[role]
    key = (id(table), corner, DEVICE[role], round(size["l"], 6))
    if key in _ROWS and _ROWS[key][0] is table:
        return _ROWS[key][1]
    levels = {}
    for row in table.rows:
        if row["corner"] == corner and row["device"] == DEVICE[role] and math.isclose(row["l_um"], size["l"], abs_tol=1e-6):
            levels.setdefault((row["vds_v"], row["vsb_v"]), []).append(row)
    if not levels:
        raise SizingError(f"no device table rows for {role} ({DEVICE[role]}, l = {size['l']} um) at {corner}")
    found = {level: sorted(rows, key=lambda row: row["id_ua_per_um"]) for level, rows in levels.items()}
    _ROWS[key] = (table, found)
    return found


def between(values, wanted):
    """The two values around wanted and the share of the upper one; beyond the ends the nearest one."""
    values = sorted(values)
    if wanted <= values[0]:
        return values[0], values[0], 0.0
    if wanted >= values[-1]:
        return values[-1], values[-1], 0.0
    upper = next(index for index, value in enumerate(values) if value >= wanted)
    low, high = values[upper - 1], values[upper]
    return low, high, (wanted - low) / (high - low)


def weights(levels, corner, vds, vsb):
    """The sweeps around (vds, vsb) with their weights, bilinear in vds and vsb.

    A table of one sweep serves every bias; vds is vdd/2 and vsb 0 unless given.
    """
    if len(levels) == 1:
        return [(next(iter(levels)), 1.0)]
    vds = device_tables.half_supply(corner) if vds is None else vds
    found = []
    low, high, share = between({key[1] for key in levels}, 0.0 if vsb is None else vsb)
    for source, weight in ((low, 1 - share), (high, share)):
        if weight == 0:
            continue
        below, above, part = between([key[0] for key in levels if key[1] == source], vds)
        found += [((drain, source), weight * drain_weight) for drain, drain_weight in ((below, 1 - part), (above, part)) if drain_weight > 0]
    return found


def blend(low, high, share):
    names = (*device_tables.FIGURES, "gm_id_per_v")
    return {name: low[name] + share * (high[name] - low[name]) for name in names}


def level_at_density(rows, density, role, corner):
    lowest, highest = rows[0]["id_ua_per_um"], rows[-1]["id_ua_per_um"]
    if density <= 0 or density > highest:
        raise SizingError(f"{role} at {density:.3g} uA/um is outside the table ({lowest:.3g} to {highest:.3g} uA/um) at {corner}")
    if density < lowest:
        # deeper in weak inversion than the table: gm/Id holds, Vgs falls by ln(density) / (gm/Id)
        row = dict(rows[0])
        row["vgs_v"] -= math.log(lowest / density) / row["gm_id_per_v"]
        row["id_ua_per_um"] = density
        return row
    upper = next(index for index, row in enumerate(rows) if row["id_ua_per_um"] >= density)
    if rows[upper]["id_ua_per_um"] == density or upper == 0:
        return dict(rows[upper])
    low, high = rows[upper - 1], rows[upper]
    share = (math.log(density) - math.log(low["id_ua_per_um"])) / (math.log(high["id_ua_per_um"]) - math.log(low["id_ua_per_um"]))
    row = blend(low, high, share)
    row["vgs_v"] = segment_vgs(rows, upper, math.log(density))
    return row


def log_density(row):
    return math.log(row["id_ua_per_um"])


def row_slope(rows, index):
    """dVgs / d ln(density) at a row, from the secants on either side weighted by the far span.

    In moderate inversion Vgs bends away from a straight line in ln(density). A straight
    line between rows at gm/Id 8 and 5 put the bias diode's Vgs 9.5 mV high at fast_hot,
    which moved the beta multiplier's current by 5 %.
    """
    secants = []
    for low, high in ((index - 1, index), (index, index + 1)):
        if 0 <= low and high < len(rows):
            span = log_density(rows[high]) - log_density(rows[low])
            secants.append((span, (rows[high]["vgs_v"] - rows[low]["vgs_v"]) / span))
    if len(secants) == 1:
        return secants[0][1]
    (before, left), (after, right) = secants
    return (after * left + before * right) / (before + after)


def segment_vgs(rows, upper, x):
    """Vgs at x = ln(density) on the cubic between rows upper - 1 and upper."""
    low, high = rows[upper - 1], rows[upper]
    start, span = log_density(low), log_density(high) - log_density(low)
    rise = high["vgs_v"] - low["vgs_v"]
    # slopes held within three times the secant keep the cubic rising through the segment
    first, last = (min(max(row_slope(rows, index), 0.0), 3 * rise / span) for index in (upper - 1, upper))
    t = (x - start) / span
    return (
        low["vgs_v"] * (2 * t**3 - 3 * t**2 + 1) + high["vgs_v"] * (3 * t**2 - 2 * t**3)
        + span * (first * (t**3 - 2 * t**2 + t) + last * (t**3 - t**2))
    )


def at_density(table, corner, role, density, sizes=SIZES, vds=None, vsb=None):
    """Table figures of a device at a current density in uA/um and its drain and source-bulk voltages, found by its gm/Id rows."""
    levels = condition_rows(table, corner, role, sizes)
    found = [(level_at_density(levels[key], density, role, corner), weight) for key, weight in weights(levels, corner, vds, vsb)]
    if len(found) == 1:
        return found[0][0]
    figures = {name: sum(row[name] * weight for row, weight in found) for name in (*device_tables.FIGURES, "gm_id_per_v")}
    # output conductance falls about exponentially with the drain voltage past the saturation
    # edge, so it is blended in its logarithm; linear blending overstates it between sweeps
    figures["gds_id_per_v"] = math.exp(sum(math.log(row["gds_id_per_v"]) * weight for row, weight in found))
    return figures


def level_density(rows, vgs):
    """Current density in uA/um at a gate voltage on the rows of one drain voltage."""
    lowest, highest = rows[0], rows[-1]
    if vgs <= lowest["vgs_v"]:
        return lowest["id_ua_per_um"] * math.exp((vgs - lowest["vgs_v"]) * lowest["gm_id_per_v"])
    if vgs >= highest["vgs_v"]:
        # past the strongest row the current follows the square law from its threshold
        return highest["id_ua_per_um"] * ((vgs - highest["vth_v"]) / (highest["vgs_v"] - highest["vth_v"])) ** 2
    upper = next(index for index, row in enumerate(rows) if row["vgs_v"] >= vgs)
    low, high = log_density(rows[upper - 1]), log_density(rows[upper])
    for _ in range(50):
        middle = 0.5 * (low + high)
        if segment_vgs(rows, upper, middle) < vgs:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def density_at(table, corner, role, vgs, vds, sizes=SIZES, vsb=None):
    """Current density in uA/um of a device at a gate voltage and its drain and source-bulk voltages."""
    levels = condition_rows(table, corner, role, sizes)
    return math.exp(sum(math.log(level_density(levels[key], vgs)) * weight for key, weight in weights(levels, corner, vds, vsb)))


def gate_voltage(table, corner, role, current, vds, sizes=SIZES, vsb=None):
    """Vgs in V of a device at a current and its drain and source-bulk voltages, with the square law past the strongest row."""
    levels = condition_rows(table, corner, role, sizes)
    density = current * 1e6 / width(sizes[role])

    def level_vgs(rows):
        strongest = rows[-1]
        if density <= strongest["id_ua_per_um"]:
            return level_at_density(rows, density, role, corner)["vgs_v"]
        overdrive = strongest["vgs_v"] - strongest["vth_v"]
        return strongest["vth_v"] + overdrive * math.sqrt(density / strongest["id_ua_per_um"])

    return sum(level_vgs(levels[key]) * weight for key, weight in weights(levels, corner, vds, vsb))


@dataclass
class Device:
    role: str
    current: float
    row: dict
    width: float

    @property
    def gm(self):
        return self.row["gm_id_per_v"] * self.current

    @property
    def gmb(self):
        return self.row["gmb_gm"] * self.gm

    @property
    def gds(self):
        return self.row["gds_id_per_v"] * self.current

    @property
    def cgg(self):
        return self.row["cgg_ff_per_um"] * 1e-15 * self.width

    @property
    def vdsat(self):
        return self.row["vdsat_v"]

    @property
    def vgs(self):
        return self.row["vgs_v"]

    def noise(self, kt, frequency):
        """Drain noise current in A^2/Hz, thermal and flicker, as the kit model gives them at this bias."""
        return 4 * kt * self.row["gamma"] * self.gm * (1 + self.row["fknee_mhz"] * 1e6 / frequency)


def device(table, corner, role, current, sizes=SIZES, vds=None, vsb=None):
    size = sizes[role]
    total = width(size)
    return Device(role, current, at_density(table, corner, role, current * 1e6 / total, sizes, vds, vsb), total)


def density_span(table, corner, role, sizes=SIZES):
    found = [row["id_ua_per_um"] for rows in condition_rows(table, corner, role, sizes).values() for row in rows]
    return min(found), max(found)


def diode_voltage(table, corner, role, current, sizes=SIZES):
    """Vgs of a diode-connected device, whose drain sits at its gate."""
    vgs = gate_voltage(table, corner, role, current, None, sizes)
    for _ in range(3):
        vgs = gate_voltage(table, corner, role, current, vgs, sizes)
    return vgs


def mirrored(table, corner, role, vgs, vds, sizes=SIZES):
    """Current in A of a mirror output at its gate voltage and its own drain voltage."""
    return density_at(table, corner, role, vgs, vds, sizes) * width(sizes[role]) * 1e-6


def bias_excess(table, corner, resistor, sizes=SIZES):
    """The beta multiplier's equation as a function of the wide branch's current: the diode's Vgs less the wide
    device's Vgs less I R, which falls through zero at the bias current.

    The PMOS mirror feeds the diode at its own drain voltage, so the two branches differ by
    the mirror's output conductance.
    """
    vdd = BY_NAME[corner].vdd

    def excess(current):
        source = diode_voltage(table, corner, "bias_pdiode", current, sizes)
        diode_current = current
        for _ in range(3):
            gate = diode_voltage(table, corner, "bias_diode", diode_current, sizes)
            diode_current = mirrored(table, corner, "bias_mirror", source, vdd - gate, sizes)
        drain = vdd - source - current * resistor
        wide_vgs = gate_voltage(table, corner, "bias_wide", current, drain, sizes, current * resistor)
        if not vsb_swept(table):
            # without sweeps of the source-bulk voltage the threshold rises by about gmb/gm times I R
            wide_vgs += device(table, corner, "bias_wide", current, sizes, drain).row["gmb_gm"] * current * resistor
        return gate - wide_vgs - current * resistor

    return excess


def bias_current(table, corner, resistor, sizes=SIZES):
    """Current of the beta multiplier's wide branch, the root of bias_excess."""
    spans = [(role, density_span(table, corner, role, sizes)) for role in ("bias_diode", "bias_wide")]
    low = 1e-6
    high = min(span[1] * width(sizes[role]) for role, span in spans) * 1e-6 / 1.0001
    excess = bias_excess(table, corner, resistor, sizes)

    if low >= high or excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"the bias equation has no root between {low * 1e6:.3g} and {high * 1e6:.3g} uA at {corner}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def vsb_swept(table):
    return any(row["vsb_v"] for row in table.rows)


def ratio(role, reference, sizes=SIZES):
    return width(sizes[role]) / width(sizes[reference])


def currents(bias, sizes=SIZES):
    """Branch currents in A from the bias current, each mirror by its width ratio."""
    line = bias * ratio("line_nsource", "bias_pdiode", sizes)
    pline = bias * ratio("line_psink", "bias_diode", sizes)
    oline = bias * ratio("line_osink", "bias_diode", sizes)
    tail = line * ratio("tail", "line_ndiode", sizes)
    fold = pline * ratio("fold_a", "line_pdiode", sizes)
    found = {
        "bias": bias,
        "tail": tail,
        "pair": tail / 2,
        "fold": fold,
        "cascode": fold - tail / 2,
        "gain": oline * ratio("gain_load", "line_odiode", sizes),
        "pull_up": oline * ratio("pull_up", "line_odiode", sizes),
        "reference": bias * ratio("ref_sink", "bias_diode", sizes),
        "cascode_bias": line * ratio("casc_sink", "line_ndiode", sizes),
    }
    if found["cascode"] <= 0:
        raise SizingError("the fold sources carry less than half the tail current, so the cascodes are off")
    found["supply"] = (
        2 * bias + line + pline + oline + found["cascode_bias"] + found["reference"]
        + 2 * fold + found["gain"] + found["pull_up"]
    )
    return found


def operating_point(table, corner, resistor, sizes=SIZES):
    """Branch currents (A) and node voltages (V, PMOS gate lines as source-gate voltages) at rest.

    Every mirror output carries the current of its gate voltage at its own drain voltage, so
    the branches depart from the unit ratios of currents() by the output conductance of each
    mirror. The pull-up's current follows from its gate and drain voltage, in triode or not.
    """
    name, vdd = corner.name, corner.vdd
    bias = bias_current(table, name, resistor["rb"], sizes)
    branch = currents(bias, sizes)

    def diode(role, current):
        return diode_voltage(table, name, role, current, sizes)

    def mirror(role, vgs, vds):
        return mirrored(table, name, role, vgs, vds, sizes)

    def vgs(role, current, vds, vsb=None):
        return gate_voltage(table, name, role, current, vds, sizes, vsb)

    found = dict(branch)
    source = diode("bias_pdiode", bias)
    found["bias_diode"] = bias
    for _ in range(3):
        nb = diode("bias_diode", found["bias_diode"])
        found["bias_diode"] = mirror("bias_mirror", source, vdd - nb)
    node = {"nb": nb, "pb": source}

    for sink, load, line, key in (("line_psink", "line_pdiode", "pd", "pline"), ("line_osink", "line_odiode", "po", "oline")):
        current = bias * ratio(sink, "bias_diode", sizes)
        for _ in range(3):
            node[line] = diode(load, current)
            current = mirror(sink, nb, vdd - node[line])
        found[key] = current
    current = bias * ratio("line_nsource", "bias_pdiode", sizes)
    for _ in range(3):
        node["nd"] = diode("line_ndiode", current)
        current = mirror("line_nsource", source, vdd - node["nd"])
    found["line"] = current
    current = branch["cascode_bias"]
    for _ in range(3):
        node["cb"] = vdd - diode("casc_diode", current)
        current = mirror("casc_sink", node["nd"], node["cb"])
    found["cascode_bias"] = current
    current = branch["reference"]
    for _ in range(3):
        node["vref"] = vdd - current * resistor["rref"]
        current = mirror("ref_sink", nb, node["vref"])
    found["reference"] = current
    vq = node["vref"]

    # signal path, from rough node voltages to the loop's own operating point
    node |= {"tail": vq - 0.5, "fb": vdd - 0.3, "x1": 0.5, "xa": 0.5, "g2": vq - 0.4}
    for _ in range(6):
        found["tail"] = mirror("tail", node["nd"], node["tail"])
        found["pair"] = found["tail"] / 2
        found["fold"] = mirror("fold_b", node["pd"], vdd - node["fb"])
        found["cascode"] = found["fold"] - found["pair"]
        if found["cascode"] <= 0:
            raise SizingError(f"the fold sources carry less than half the tail current at {name}, so the cascodes are off")
        found["gain"] = mirror("gain_load", node["po"], vdd - node["g2"])
        found["pull_up"] = mirror("pull_up", node["po"], vdd - vq)

        pair_vds = node["fb"] - node["tail"]
        node["tail"] = vq - vgs("pair_a", found["pair"], pair_vds, node["tail"])
        node["fb"] = node["cb"] + vgs("casc_b", found["cascode"], node["fb"] - node["x1"], vdd - node["fb"])
        node["xa"] = diode("load_a", found["cascode"])
        node["x1"] = vgs("driver", found["gain"], node["g2"])
        node["g2"] = vq - vgs("follower", found["pull_up"], vq)

    found["supply"] = (
        bias + found["bias_diode"] + found["line"] + found["pline"] + found["oline"] + found["cascode_bias"]
        + found["reference"] + 2 * found["fold"] + found["gain"] + found["pull_up"]
    )
    return found, node | {"vq": vq}


def triode_share(vds, vdsat):
    """Share of the intrinsic gate capacitance on the drain side, by the long-channel charge split.

    It is 0 in saturation and 1/2 at vds = 0.
    """
    if vds >= vdsat:
        return 0.0
    rest = 2 - vds / vdsat
    drain = 1 - (1 / rest) ** 2
    source = 1 - ((1 - vds / vdsat) / rest) ** 2
    return drain / (drain + source)


def first_stage(gm_pair, source, gm_cascode, gds_cascode, gds_load):
    """Transconductance and output resistance at x1 of the folded first stage at DC, for the hand estimates.

    Each side's pair current divides at its fold node between the cascode's source (gm + gmb)
    and the output conductance of the fold source and the pair (source).
    """
    passed = gm_cascode / (gm_cascode + source)
    looking_up = (1 + gm_cascode / source) / gds_cascode + 1 / source
    return gm_pair * passed, 1 / (gds_load + 1 / looking_up)


def folded_loop(values, fold):
    """Loop gain and transimpedance of the folded amplifier."""
    return tia_result(folded_network(values, fold), values)


def folded_network(values, fold):
    """Node equations of the folded amplifier.

    The first stage is drawn as it is built: the pair's sources share the tail node, each
    drain enters its fold node, which the fold source and the pair load with their output
    conductance and the cascode's source takes with gm + gmb, the cascode's own output
    conductance leading back from its drain. The b side's cascode feeds x1 and the a side's
    the mirror diode xa, whose output sinks from x1. The driver's gate-drain overlap bridges
    x1 and g2, and the follower's gate capacitance hangs between g2 and out. The gain load
    and the pull-up share the bias line po, into which g2 and out couple through their
    gate-drain capacitance.
    """
    network = Network(("in", "tail", "fa", "fb", "xa", "x1", "g2", "out", "m", "po"))
    network.capacitor("in", None, values["cdet"] + fold["c_input"])
    network.resistor("in", "out", values["rf"])
    network.capacitor("in", "out", values["cf"])

    # pair, gate a on in and gate b on the filtered reference
    for drain, gate in (("fa", "in"), ("fb", None)):
        if gate:
            network.transconductance(drain, gate, -fold["gm_pair"], "tail")
            network.transconductance("tail", gate, fold["gm_pair"], "tail")
        else:
            network.transconductance(drain, "tail", fold["gm_pair"])
            network.transconductance("tail", "tail", -fold["gm_pair"])
        network.transconductance(drain, "tail", fold["gmb_pair"])
        network.transconductance("tail", "tail", -fold["gmb_pair"])
        network.conductance(drain, "tail", fold["gds_pair"])
    network.capacitor("in", "tail", fold["c_pair"])
    network.capacitor("in", "fa", fold["c_pair_drain"])
    network.conductance("tail", None, fold["gds_tail"])
    network.capacitor("tail", None, fold["c_tail"])

    # fold sources and cascodes
    for source, drain in (("fa", "xa"), ("fb", "x1")):
        network.conductance(source, None, fold["gds_fold"] + fold["gm_cascode"])
        network.capacitor(source, None, fold["c_fold"])
        network.transconductance(drain, source, fold["gm_cascode"])
        network.conductance(source, drain, fold["gds_cascode"])

    # mirror load
    network.conductance("xa", None, fold["gm_mirror"] + fold["gds_mirror"])
    network.capacitor("xa", None, fold["c_mirror"])
    network.transconductance("x1", "xa", -fold["gm_mirror"])
    network.conductance("x1", None, fold["gds_load"])
    network.capacitor("x1", "xa", fold["c_load_drain"])

    # gain stage and follower
    network.capacitor("x1", None, values["c1"])
    network.capacitor("x1", "g2", fold["bridge"])
    network.transconductance("g2", "x1", -values["gm2"])
    network.resistor("g2", None, values["r2"])
    network.capacitor("g2", None, values["c2"])
    network.capacitor("g2", "out", fold["c_follower"])
    network.transconductance("out", "g2", values["gmf"])
    network.conductance("out", None, values["gmf"] / values["af"])
    network.capacitor("out", None, values["c_out"])

    # bias line po
    network.conductance("po", None, fold["gm_line"])
    network.capacitor("po", None, fold["c_line"])
    network.capacitor("po", "g2", fold["c_gain_load"])
    network.capacitor("po", "out", fold["c_pull_up"])
    network.transconductance("g2", "po", -fold["gm_gain_load"])
    network.transconductance("out", "po", -fold["gm_pull_up"])

    # compensation
    network.capacitor("out", "m", values["cc"])
    network.resistor("m", "x1", values["rz"])
    return network


def loop_elements(table, corner, point, node, resistor, capacitor, follower_amps, sizes=SIZES, output=None):
    """Small-signal values of the amplifier at its operating point, the follower carrying follower_amps.

    Without output the follower sits where follower_amps less the pull-up current, drawn
    through Rf, puts OUT, and the pull-up at rest; with it both sit at that output voltage.
    """
    name, vdd, vq = corner.name, corner.vdd, node["vq"]
    follower_vds = vq - (follower_amps - point["pull_up"]) * resistor["rf"] if output is None else output
    vq = vq if output is None else output

    def at(role, current, vds, vsb=None):
        return device(table, name, role, current, sizes, vds, vsb)

    pair = at("pair_a", point["pair"], node["fb"] - node["tail"], node["tail"])
    tail = at("tail", point["tail"], node["tail"])
    fold = at("fold_b", point["fold"], vdd - node["fb"])
    cascode = at("casc_b", point["cascode"], node["fb"] - node["x1"], vdd - node["fb"])
    mirror = at("load_a", point["cascode"], node["xa"])
    load = at("load_b", point["cascode"], node["x1"])
    driver = at("driver", point["gain"], node["g2"])
    gain_load = at("gain_load", point["gain"], vdd - node["g2"])
    pull_up = at("pull_up", point["pull_up"], vdd - vq)
    line = at("line_odiode", point["oline"], node["po"])
    follower = at("follower", follower_amps, follower_vds)

    # drain junction per um of width; ng = 2 puts the drain between two outer sources, so the
    # source junction is twice that
    junction, overlap = JUNCTION_F_PER_UM, OVERLAP_F_PER_UM
    source_junction = 2 * junction
    drain = overlap + junction

    af = follower.gm / (follower.gm + follower.gds + pull_up.gds)
    bridge = overlap * driver.width
    pull_up_drain = overlap * pull_up.width
    pull_up_gate = pull_up.cgg - 2 * pull_up_drain
    pull_up_drain += triode_share(vdd - vq, pull_up.vdsat) * pull_up_gate
    follower_drain = overlap * follower.width

    values = dict(
        gm2=driver.gm, r2=1 / (driver.gds + gain_load.gds),
        c1=driver.cgg - bridge + drain * cascode.width + junction * load.width,
        c2=junction * (driver.width + gain_load.width) + follower_drain,
        gmf=follower.gm, af=af,
        c_out=CLOAD + junction * (pull_up.width + follower.width),
        cc=capacitor["cc"], rz=resistor["rz"], rf=resistor["rf"], cf=capacitor["cf"], cdet=CDET,
        cin=pair.cgg / 2 + gate_capacitance(sizes["decap_in"]),
    )
    elements = dict(
        gm_pair=pair.gm, gmb_pair=pair.gmb, gds_pair=pair.gds,
        c_input=gate_capacitance(sizes["decap_in"]),
        c_pair=pair.cgg - overlap * pair.width,
        c_pair_drain=overlap * pair.width,
        gds_tail=tail.gds,
        c_tail=pair.cgg - overlap * pair.width + source_junction * 2 * pair.width + drain * tail.width,
        gds_fold=fold.gds,
        gm_cascode=cascode.gm + cascode.gmb,
        gds_cascode=cascode.gds,
        c_fold=junction * pair.width + drain * fold.width + cascode.cgg + source_junction * cascode.width,
        gm_mirror=mirror.gm,
        gds_mirror=mirror.gds,
        gds_load=load.gds,
        c_mirror=mirror.cgg + load.cgg - overlap * load.width + junction * mirror.width + drain * cascode.width,
        c_load_drain=overlap * load.width,
        bridge=bridge,
        c_follower=follower.cgg - follower_drain,
        gm_line=line.gm + line.gds,
        c_line=(
            line.cgg + junction * line.width + drain * width(sizes["line_osink"]) + gate_capacitance(sizes["decap_o"])
            + gain_load.cgg - overlap * gain_load.width + pull_up.cgg - pull_up_drain
        ),
        gm_gain_load=gain_load.gm,
        c_gain_load=overlap * gain_load.width,
        gm_pull_up=pull_up.gm,
        c_pull_up=pull_up_drain,
    )
    gm1, r1 = first_stage(pair.gm, fold.gds + pair.gds, cascode.gm + cascode.gmb, cascode.gds, load.gds)
    values |= dict(gm1=gm1, r1=r1)
    devices = dict(
        pair=pair, tail=tail, fold=fold, cascode=cascode, mirror=mirror, load=load, driver=driver,
        gain_load=gain_load, follower=follower, pull_up=pull_up,
    )
    return values, elements, devices


def bias_noise(table, corner, point, node, resistor, frequency, sizes=SIZES):
    """Noise voltages in V^2/Hz of the bias lines nb, pb and nd at one frequency.

    The beta multiplier is solved on its three nodes nb, pb and the wide device's source,
    with every device's drain noise, Rb's, and the gate capacitance on nb and pb; its own
    loop gain of about 1/2 doubles the noise on nb. The nd line adds the noise of its
    source and diode to what pb drives through the source.
    """
    name, vdd = corner.name, corner.vdd
    kt = BOLTZMANN * (corner.temp + ZERO_CELSIUS)
    omega = 2 * math.pi * frequency
    bias, rb = point["bias"], resistor["rb"]

    def at(role, current, vds, vsb=None):
        return device(table, name, role, current, sizes, vds, vsb)

    diode = at("bias_diode", point["bias_diode"], node["nb"])
    mirror = at("bias_mirror", point["bias_diode"], vdd - node["nb"])
    pdiode = at("bias_pdiode", bias, node["pb"])
    wide = at("bias_wide", bias, vdd - node["pb"] - bias * rb, bias * rb)
    source = at("line_nsource", point["line"], vdd - node["nd"])
    on_nb = diode.cgg + sum(
        at(role, point[key], vds).cgg
        for role, key, vds in (
            ("ref_sink", "reference", node["vref"]),
            ("line_psink", "pline", vdd - node["pd"]),
            ("line_osink", "oline", vdd - node["po"]),
        )
    )
    on_pb = pdiode.cgg + mirror.cgg + source.cgg

    # nodes nb, pb and the wide device's source
    y = np.zeros((3, 3), dtype=complex)
    y[0, 0] += diode.gm + diode.gds + mirror.gds + 1j * omega * on_nb
    y[0, 1] += mirror.gm
    y[1, 1] += pdiode.gm + pdiode.gds + wide.gds + 1j * omega * on_pb
    y[1, 0] += wide.gm
    y[1, 2] -= wide.gm + wide.gmb + wide.gds
    y[2, 0] -= wide.gm
    y[2, 1] -= wide.gds
    y[2, 2] += wide.gm + wide.gmb + wide.gds + 1 / rb
    for row, column, sign in ((0, 0, 1), (2, 2, 1), (0, 2, -1), (2, 0, -1)):
        y[row, column] += sign * 1j * omega * wide.cgg
    z = np.linalg.inv(y)
    sources = [
        (0, None, diode.noise(kt, frequency)),
        (0, None, mirror.noise(kt, frequency)),
        (1, None, pdiode.noise(kt, frequency)),
        (1, 2, wide.noise(kt, frequency)),
        (2, None, 4 * kt / rb),
    ]

    def spread(row):
        return sum(psd * abs(z[row, a] - (z[row, b] if b is not None else 0)) ** 2 for a, b, psd in sources)

    nb, pb = spread(0), spread(1)
    sink = at("line_ndiode", point["line"], node["nd"])
    loads = sink.cgg + at("tail", point["tail"], node["tail"]).cgg + at("casc_sink", point["cascode_bias"], node["cb"]).cgg
    driven = source.noise(kt, frequency) + sink.noise(kt, frequency) + source.gm**2 * pb
    nd = driven / abs(sink.gm + sink.gds + 1j * omega * loads) ** 2
    return {"nb": nb, "pb": pb, "nd": nd}


def filtered_reference(kt, current, rref, gds, rflt, decap, frequency):
    """Noise voltage in V^2/Hz on VREF: a noise current in A^2/Hz at vr, held by Rref and the
    sink's output conductance, and Rflt's own, both divided onto the decap.

    Rflt works into Rref as well as into the decap, which takes a quarter off the
    reference noise at 10 MHz against Rflt alone.
    """
    held = 1 / (1 / rref + gds)
    impedance = 1 / (2j * math.pi * frequency * decap)
    passed = abs(impedance / (held + rflt + impedance)) ** 2
    return (current * held**2 + 4 * kt * rflt) * passed


def input_noise(table, corner, point, node, resistor, network, devices, sizes=SIZES):
    """Input-referred noise current in A^2/Hz at NOISE_FREQUENCY, by part.

    Each device's drain noise, thermal and flicker as the tables give them, is driven into
    the loop network across its own nodes and referred to the input by the transimpedance.
    The reference enters at the gate of pair b, and the bias lines nb and nd through the
    reference sink and the tail.
    """
    name, frequency = corner.name, NOISE_FREQUENCY
    kt = BOLTZMANN * (corner.temp + ZERO_CELSIUS)
    out = network.impedances(frequency, "out")
    zt2 = abs(out["in"]) ** 2

    def across(a, b=None):
        return abs(out[a] - (out[b] if b else 0)) ** 2 / zt2

    def drain(role):
        return devices[role].noise(kt, frequency)

    lines = bias_noise(table, corner, point, node, resistor, frequency, sizes)

    # reference: Rref and its sink, whose gate carries nb
    sink = device(table, name, "ref_sink", point["reference"], sizes, node["vref"])
    at_vr = 4 * kt / resistor["rref"] + sink.noise(kt, frequency) + sink.gm**2 * lines["nb"]
    reference = filtered_reference(kt, at_vr, resistor["rref"], sink.gds, resistor["rflt"], gate_capacitance(sizes["decap_r"]), frequency)

    return {
        "rf": 4 * kt / resistor["rf"] * across("in", "out"),
        "pair": drain("pair") * (across("fa", "tail") + across("fb", "tail")),
        "fold": drain("fold") * (across("fa") + across("fb")),
        "cascode": drain("cascode") * (across("fa", "xa") + across("fb", "x1")),
        "load": drain("mirror") * across("xa") + drain("load") * across("x1"),
        "tail": (drain("tail") + devices["tail"].gm ** 2 * lines["nd"]) * across("tail"),
        "gain": (drain("driver") + drain("gain_load")) * across("g2") + (drain("follower") + drain("pull_up")) * across("out"),
        "rz": 4 * kt / resistor["rz"] * across("x1", "m"),
        "reference": reference * devices["pair"].gm ** 2 * across("fb", "tail"),
    }


# the check's reference current of the incremental gain, and the departure that ends the range
RANGE_REFERENCE_A = 2e-6
RANGE_DEPARTURE = 0.01
RANGE_STEP_V = 0.005


def range_point(table, corner, point, node, resistor, capacitor, level, sizes=SIZES):
    """DC loop gain and stage voltages with OUT level V below its rest.

    The follower carries the pull-up's current at its new drain voltage and the signal
    current through Rf, the driver takes the gain load's current at g2, and x1 moves to
    the driver's gate voltage there, deep in triode at the end of the range.
    """
    name, vdd = corner.name, corner.vdd
    output = node["vq"] - level
    pull_up = mirrored(table, name, "pull_up", node["po"], vdd - output, sizes)
    follower = pull_up + level / resistor["rf"]
    g2 = output - gate_voltage(table, name, "follower", follower, output, sizes)
    gain = mirrored(table, name, "gain_load", node["po"], vdd - g2, sizes)
    x1 = gate_voltage(table, name, "driver", gain, g2, sizes)
    moved = dict(point, gain=gain, pull_up=pull_up)
    values, elements, devices = loop_elements(table, corner, moved, node | {"g2": g2, "x1": x1}, resistor, capacitor, follower, sizes, output)
    loop = folded_network(values, elements).return_ratio_at("in", "out", 0).real
    return {
        "loop": loop,
        "driver_vds": g2,
        "driver_vdsat": devices["driver"].vdsat,
        "follower_vsd": output,
        "follower_vdsat": devices["follower"].vdsat,
        "pullup_vsd": vdd - output,
        "x1": x1,
        "cascode_vsd": node["fb"] - x1,
    }


def gain_departure(loop, reference):
    """Departure of the closed-loop gain T / (1 + T) at loop gain T from its value at the reference loop gain."""
    return loop / (1 + loop) * (1 + reference) / reference - 1


def linear_range(table, corner, point, node, resistor, capacitor, sizes=SIZES):
    """Output excursion where the incremental transimpedance, Rf T / (1 + T), departs by 1 % from its value at the reference current."""
    start = RANGE_REFERENCE_A * resistor["rf"]
    reference = range_point(table, corner, point, node, resistor, capacitor, start, sizes)["loop"]

    def departure(level):
        found = range_point(table, corner, point, node, resistor, capacitor, level, sizes)
        return abs(gain_departure(found["loop"], reference)) - RANGE_DEPARTURE, found

    # rising steps to the first departure, then halving
    low, high = start, start + RANGE_STEP_V
    excess, found = departure(high)
    while excess <= 0:
        if high > node["vq"]:
            raise SizingError(f"the incremental gain at {corner.name} never departs by {RANGE_DEPARTURE:.0%}")
        low, high = high, high + RANGE_STEP_V
        excess, found = departure(high)
    for _ in range(12):
        middle = 0.5 * (low + high)
        excess, at_middle = departure(middle)
        if excess > 0:
            high, found = middle, at_middle
        else:
            low = middle
    return high, found


def passive_values(sizes, corner):
    """Ohms of every rppd role and farads of every cap_cmim role at a corner."""
    resistor = {role: rppd_ohms(sizes[role], corner) for role in ("rb", "rref", "rflt", "rz", "rf")}
    capacitor = {role: cmim_farads(sizes[role], corner) for role in ("cc", "cf")}
    return resistor, capacitor


def predict(table, corner, sizes=SIZES):
    """Predicted figures of the amplifier at one corner."""
    name = corner.name
    resistor, capacitor = passive_values(sizes, corner)
    point, node = operating_point(table, corner, resistor, sizes)
    vq = node["vq"]

    def stage(follower_amps):
        values, elements, devices = loop_elements(table, corner, point, node, resistor, capacitor, follower_amps, sizes)
        return folded_network(values, elements), values, devices

    network, values, devices = stage(point["pull_up"])
    small = tia_result(network, values)
    if small.margin.verdict != "single":
        raise SizingError(f"the predicted loop gain at {name} crosses unity {small.margin.verdict} times")
    full = tia_result(*stage(point["pull_up"] + FULL_STEP / 2 / resistor["rf"])[:2])
    try:
        small_overshoot, full_overshoot = small.step().overshoot, full.step().overshoot
    except LoopError as error:
        raise SizingError(f"the predicted closed loop at {name} is not stable: {error}") from None
    pair_q = small.pair()
    pair, driver, pull_up = devices["pair"], devices["driver"], devices["pull_up"]
    noise = input_noise(table, corner, point, node, resistor, network, devices, sizes)
    range_v, edge = linear_range(table, corner, point, node, resistor, capacitor, sizes)
    decap = gate_capacitance(sizes["decap_r"])

    # supply rejection at 1 MHz. In candidate B, OUT follows VREF, which follows VDD through the
    # reference filter. Candidate A keeps its levels on ground, and the ripple that reaches its
    # gain node is divided by the loop gain, taken as that of this loop
    omega = 2 * math.pi * PSRR_FREQUENCY
    psrr = 10 * math.log10(1 + (omega * resistor["rflt"] * decap) ** 2)
    psrr_a = 20 * math.log10(abs(small.loop.response(PSRR_FREQUENCY)))

    return {
        "bias_ua": point["bias"] * 1e6,
        "tail_ua": point["tail"] * 1e6,
        "fold_ua": point["fold"] * 1e6,
        "cascode_ua": point["cascode"] * 1e6,
        "gain_stage_ua": point["gain"] * 1e6,
        "loop_gain_dc": abs(small.loop.response(LOOP_FREQUENCY)),
        "zt_kohm": small.zt_1mhz / 1e3,
        "bw_mhz": small.bandwidth / 1e6,
        "pm_deg": small.margin.degrees,
        "fc_mhz": small.margin.frequency / 1e6,
        "q": pair_q.q if pair_q else 0.5,
        "overshoot_small_pct": small_overshoot,
        "overshoot_full_pct": full_overshoot,
        "in_pa": math.sqrt(sum(noise.values())) * 1e12,
        "idd_ma": point["supply"] * 1e3,
        "range_v": range_v,
        "range_loop_gain": edge["loop"],
        "range_driver_vds_v": edge["driver_vds"],
        "range_driver_vdsat_v": edge["driver_vdsat"],
        "range_follower_vsd_v": edge["follower_vsd"],
        "range_follower_vdsat_v": edge["follower_vdsat"],
        "range_pullup_vsd_v": edge["pullup_vsd"],
        "range_x1_v": edge["x1"],
        "range_cascode_vsd_v": edge["cascode_vsd"],
        "vq_v": vq,
        "pullup_ua": point["pull_up"] * 1e6,
        "pullup_region": "triode" if corner.vdd - vq < pull_up.vdsat else "saturation",
        "psrr_db": psrr,
        "psrr_a_db": psrr_a,
        "gm1_ms": pair.gm * 1e3,
        "gm2_ms": driver.gm * 1e3,
        "gmf_ms": devices["follower"].gm * 1e3,
        **{f"noise_{part}_pa2": value * 1e24 for part, value in noise.items()},
    }


# mismatch of the bias chain: the kit's Pelgrom coefficients of threshold (V um) and current
# factor (um) for the lv devices, and the roles of the chain from the beta multiplier to the
# tail and the fold sources
MISMATCH_LIB = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_CORNER = "slow"
CHAIN = ("bias_diode", "bias_wide", "bias_pdiode", "bias_mirror", "line_nsource", "line_ndiode", "tail", "line_psink", "line_pdiode", "fold")
# relative change of the perturbed sizes that give the bandwidth's sensitivities
NUDGE = 0.02


def kit_mismatch(path=None):
    """{device: (threshold coefficient in V um, current-factor coefficient in um)} from the kit's mismatch parameters."""
    if path is None:
        from ..kit import pdk_root

        path = pdk_root() / MISMATCH_LIB
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: no mismatch parameters ({error})") from None
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0] == ".param":
            values[parts[1]] = parts[2]

    def number(name):
        if name not in values:
            raise SizingError(f"{path}: no {name}")
        try:
            return float(values[name])
        except ValueError:
            raise SizingError(f"{path}: {name} = {values[name]} is not a number") from None

    return {f"sg13_lv_{kind}": (number(f"sg13g2_lv_{kind}_delvto_mm"), number(f"sg13g2_lv_{kind}_factuo_mm")) for kind in ("nmos", "pmos")}


def offset_sigma(role, gm_id, coefficients, sizes=SIZES):
    """Standard deviation in V of the gate offset that stands for the threshold and current-factor mismatch of a
    role's whole device, all its units together, at gm/Id gm_id (1/V)."""
    size = sizes[role]
    area = width(size) * size["l"]
    threshold, factor = coefficients[DEVICE[role]]
    return math.hypot(threshold, factor / gm_id) / math.sqrt(area)


def chain_coefficients(g, excess_slope):
    """d ln I / d v of the bias current, the tail and the fold sources for a gate offset v of each role of CHAIN.

    g holds gm/Id (1/V) of each role; excess_slope is I0 times the slope of the beta multiplier's
    equation at its root (V). An offset raises the role's gate voltage at a given current.
    """
    bias = {role: 0.0 for role in CHAIN}
    # the diode's gate moves by its own offset and by the pmos mirror's ratio error over its gm/Id
    for role, share in (("bias_diode", 1.0), ("bias_wide", -1.0), ("bias_pdiode", g["bias_mirror"] / g["bias_diode"]), ("bias_mirror", -g["bias_mirror"] / g["bias_diode"])):
        bias[role] = -share / excess_slope
    tail = dict(bias)
    tail["bias_pdiode"] += g["line_nsource"]
    tail["line_nsource"] -= g["line_nsource"]
    tail["line_ndiode"] += g["tail"]
    tail["tail"] -= g["tail"]
    fold = dict(bias)
    fold["bias_pdiode"] += g["line_psink"] * g["bias_mirror"] / g["bias_diode"]
    fold["bias_mirror"] -= g["line_psink"] * g["bias_mirror"] / g["bias_diode"]
    fold["bias_diode"] += g["line_psink"]
    fold["line_psink"] -= g["line_psink"]
    fold["line_pdiode"] += g["fold"]
    fold["fold"] -= g["fold"]
    return {"bias": bias, "tail": tail, "fold": fold}


def nudged(sizes, role, key, share):
    changed = {name: dict(size) for name, size in sizes.items()}
    changed[role][key] = changed[role][key] * (1 + share)
    return changed


def small_bandwidth(table, corner, sizes=SIZES):
    """Branch currents (A), node voltages (V) and predicted -3 dB bandwidth (Hz) of the amplifier at rest."""
    resistor, capacitor = passive_values(sizes, corner)
    point, node = operating_point(table, corner, resistor, sizes)
    values, elements, _ = loop_elements(table, corner, point, node, resistor, capacitor, point["pull_up"], sizes)
    return point, node, tia_result(folded_network(values, elements), values).bandwidth


def bandwidth_spread(table, corner, sizes=SIZES, coefficients=None):
    """First-order spread of the bandwidth from the mismatch of the bias chain at one corner.

    The bandwidth's sensitivities to the bias current (all branches with it), to the tail alone
    and to the fold sources alone come from the model run on nudged sizes: Rb longer, the tail's
    line source wider, the fold line's sink wider. Each role of CHAIN adds its gate offset times
    its effect on the three currents; the roles are independent, so the squares add.
    """
    coefficients = kit_mismatch() if coefficients is None else coefficients
    resistor, _ = passive_values(sizes, corner)
    point, node, bandwidth = small_bandwidth(table, corner, sizes)
    vdd, name = corner.vdd, corner.name

    def at(role, current, vds, vsb=None):
        return device(table, name, role, current, sizes, vds, vsb)

    bias = point["bias"]
    devices = {
        "bias_diode": at("bias_diode", point["bias_diode"], node["nb"]),
        "bias_wide": at("bias_wide", bias, vdd - node["pb"] - bias * resistor["rb"], bias * resistor["rb"]),
        "bias_pdiode": at("bias_pdiode", bias, node["pb"]),
        "bias_mirror": at("bias_mirror", point["bias_diode"], vdd - node["nb"]),
        "line_nsource": at("line_nsource", point["line"], vdd - node["nd"]),
        "line_ndiode": at("line_ndiode", point["line"], node["nd"]),
        "tail": at("tail", point["tail"], node["tail"]),
        "line_psink": at("line_psink", point["pline"], vdd - node["pd"]),
        "line_pdiode": at("line_pdiode", point["pline"], node["pd"]),
        "fold": at("fold_b", point["fold"], vdd - node["fb"]),
    }
    g = {role: found.row["gm_id_per_v"] for role, found in devices.items()}
    # the two fold sources move the cascodes' mean current as one device of both sides' area
    both = dict(sizes["fold_b"], units=sizes["fold_a"]["units"] + sizes["fold_b"]["units"])
    sigma = {role: offset_sigma(role, g[role], coefficients, sizes) for role in CHAIN if role != "fold"}
    sigma["fold"] = offset_sigma("fold_b", g["fold"], coefficients, {"fold_b": both})

    excess = bias_excess(table, name, resistor["rb"], sizes)
    step = bias * 1e-3
    excess_slope = bias * (excess(bias + step) - excess(bias - step)) / (2 * step)
    if not excess_slope < 0:
        raise SizingError(f"the bias equation does not fall through its root at {name}")
    chain = chain_coefficients(g, excess_slope)

    def sensitivity(role, key):
        changed = nudged(sizes, role, key, NUDGE)
        moved, _, nudged_bandwidth = small_bandwidth(table, corner, changed)
        return moved, nudged_bandwidth - bandwidth

    moved, change = sensitivity("rb", "l")
    s_bias = change / math.log(moved["bias"] / bias)
    moved, change = sensitivity("line_nsource", "units")
    s_tail = (change - s_bias * math.log(moved["bias"] / bias)) / math.log(moved["tail"] / point["tail"])
    moved, change = sensitivity("line_psink", "units")
    s_fold = (change - s_bias * math.log(moved["bias"] / bias)) / math.log(moved["fold"] / point["fold"])

    shares = {}
    for role in CHAIN:
        a0, at_, af = chain["bias"][role], chain["tail"][role], chain["fold"][role]
        shares[role] = (s_bias * a0 + s_tail * (at_ - a0) + s_fold * (af - a0)) * sigma[role]

    def relative(key):
        return 100 * math.sqrt(sum((chain[key][role] * sigma[role]) ** 2 for role in CHAIN))

    cascode = 100 * math.sqrt(sum(((point["fold"] * chain["fold"][role] - point["pair"] * chain["tail"][role]) * sigma[role]) ** 2 for role in CHAIN)) / point["cascode"]
    return {
        "bw_mhz": bandwidth / 1e6,
        "bw_sigma_mhz": math.sqrt(sum(share**2 for share in shares.values())) / 1e6,
        "bias_sigma_pct": relative("bias"),
        "tail_sigma_pct": relative("tail"),
        "fold_sigma_pct": relative("fold"),
        "cascode_sigma_pct": cascode,
        "s_bias_mhz": s_bias / 1e6,
        "s_tail_mhz": s_tail / 1e6,
        "s_fold_mhz": s_fold / 1e6,
        **{f"{role}_mhz": share / 1e6 for role, share in shares.items()},
    }


def grid(units):
    """Rows and columns of the squarest grid that holds exactly this many units."""
    rows = max(count for count in range(1, math.isqrt(units) + 1) if units % count == 0)
    return rows, units // rows


def drawn_area(primitive):
    """Area in um2 of the primitive's cell as the library draws it, guard ring included."""
    from ..layout import new_layout

    layout = new_layout()
    box = primitive.draw(layout).cell.dbbox()
    return box.width() * box.height()


def cap_array_area(size):
    from ..cap_array import CapArray

    rows, columns = grid(size["units"])
    return drawn_area(CapArray(name="area", w=size["w"], l=size["l"], rows=rows, columns=columns))


def resistor_array_area(size):
    from ..resistor_array import ResistorArray

    return drawn_area(ResistorArray(name="area", w=size["w"], l=size["l"], series=size.get("series", 1), parallel=size["units"]))


def areas(sizes=SIZES):
    return {
        "cc_um2": cap_array_area(sizes["cc"]),
        "cf_um2": cap_array_area(sizes["cf"]),
        "rf_um2": resistor_array_area(sizes["rf"]),
        "rz_um2": resistor_array_area(sizes["rz"]),
        "rref_um2": resistor_array_area(sizes["rref"]),
        "rb_um2": resistor_array_area(sizes["rb"]),
        "rflt_um2": resistor_array_area(sizes["rflt"]),
    }


# the specification's figures and the predictions that stand for them
SPEC_FIGURES = {
    "ac.zt_kohm": "zt_kohm",
    "ac.bw_mhz": "bw_mhz",
    "noise.in_pa": "in_pa",
    "pulse.linrange_v": "range_v",
    "ac.idd_ma": "idd_ma",
    "step.overshoot_pct": "overshoot_full_pct",
    "loop.pm_deg": "pm_deg",
    "psrr.psrr_db": "psrr_db",
}
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sipm_tia.limits.toml"


def spec_rows(path=LIMITS):
    """Rows of the specification that the sizing predicts: name, figure, min, max, stretch."""
    import tomllib

    try:
        spec = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: no specification rows ({error})") from None
    rows = []
    for row in spec:
        if row.get("figure") in SPEC_FIGURES:
            if "min" not in row and "max" not in row:
                raise SizingError(f"{path}: row {row.get('name')} has no limit")
            rows.append(row)
    return rows


def margins(predictions, rows):
    """For each row the worst corner, its figure and the margin to the limit (negative when missed).

    overshoot_small_pct is judged with the full step, the greater of the two.
    """
    found = {}
    for row in rows:
        key = SPEC_FIGURES[row["figure"]]
        keys = ("overshoot_small_pct", "overshoot_full_pct") if key == "overshoot_full_pct" else (key,)
        values = {corner: max(figures[name] for name in keys) for corner, figures in predictions.items()}
        for bound, pick, sign in (("min", min, 1), ("max", max, -1)):
            if bound in row:
                corner, value = worst({name: {key: value} for name, value in values.items()}, key, pick)
                found[f"{row['name']}.{bound}"] = {
                    "figure": row["figure"], "corner": corner, "value": value, "limit": float(row[bound]),
                    "margin": sign * (value - row[bound]), "stretch": bool(row.get("stretch", False)),
                }
    return found


def worst(predictions, figure, pick):
    """Corner and value of the least (pick=min) or greatest (pick=max) prediction of a figure."""
    if not predictions:
        raise SizingError("no corner predicted")
    corner = pick(predictions, key=lambda name: predictions[name][figure])
    return corner, predictions[corner][figure]


def build(table_path=device_tables.TABLE, sizes=SIZES):
    table = device_tables.load(table_path)
    predictions = {corner.name: predict(table, corner, sizes) for corner in CORNERS}
    tables = {"design": {"candidate": "B", "structure": "folded cascode NMOS pair, NMOS gain stage, PMOS follower with its bulk on its source"}}
    tables |= {f"sizes.{role}": dict(size) for role, size in sizes.items()}
    tables |= {f"prediction.{name}": figures for name, figures in predictions.items()}
    tables["area"] = areas(sizes)
    tables |= {f"margin.{name}": row for name, row in margins(predictions, spec_rows()).items()}
    tables[f"mismatch.{MISMATCH_CORNER}"] = bandwidth_spread(table, BY_NAME[MISMATCH_CORNER], sizes)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="sizing model of sipm_tia; writes its sizes and predictions")
    parser.add_argument("--table", type=Path, default=device_tables.TABLE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        tables = build(options.table)
    except (SizingError, device_tables.DeviceTableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(dumps(tables, [f"generated by {COMMAND} from huiprimitives/design/sizes.py and {device_tables.TABLE.name}; do not edit"]))
    for name, figures in ((key, value) for key, value in tables.items() if key.startswith(("prediction.", "margin.", "mismatch."))):
        print(name.split(".", 1)[1], " ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
