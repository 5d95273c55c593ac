import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import device_tables
from .corners import CORNERS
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
GAMMA = 2 / 3
# gate-drain overlap and drain junction capacitance per um of width, read once from the kit
# model's operating point of this design at tt (cgdol and cjd of the driver, follower,
# pull-up and cascodes agree within 25 %)
OVERLAP_F_PER_UM = 0.45e-15
JUNCTION_F_PER_UM = 0.17e-15
# gate capacitance of an NMOS or PMOS capacitor in strong inversion, read from the kit model
# at tt with 1.0 V on an NMOS of 6.5 x 10 um (0.81 pF) and 0.75 V on a PMOS of 10 x 10 um (1.20 pF)
GATE_F_PER_UM2 = 12.5e-15

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICE = {
    "bias_diode": NMOS, "bias_wide": NMOS, "bias_mirror": PMOS, "bias_pdiode": PMOS,
    "line_nsource": PMOS, "line_ndiode": NMOS, "line_psink": NMOS, "line_pdiode": PMOS,
    "line_osink": NMOS, "line_odiode": PMOS, "casc_sink": NMOS, "casc_diode": PMOS,
    "ref_sink": NMOS, "tail": NMOS, "pair_a": NMOS, "pair_b": NMOS, "fold_a": PMOS, "fold_b": PMOS,
    "casc_a": PMOS, "casc_b": PMOS, "load_a": NMOS, "load_b": NMOS, "driver": NMOS,
    "gain_load": PMOS, "follower": PMOS, "pull_up": PMOS,
}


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


def at_density(table, corner, role, density, sizes=SIZES):
    """Table figures of a device at a current density in uA/um, found by its gm/Id row."""
    size = sizes[role]
    rows = sorted(
        (row for row in table.rows if row["corner"] == corner and row["device"] == DEVICE[role] and math.isclose(row["l_um"], size["l"], abs_tol=1e-6)),
        key=lambda row: row["id_ua_per_um"],
    )
    if not rows:
        raise SizingError(f"no device table rows for {role} ({DEVICE[role]}, l = {size['l']} um) at {corner}")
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
    return {name: low[name] + share * (high[name] - low[name]) for name in device_tables.FIGURES} | {"gm_id_per_v": low["gm_id_per_v"] + share * (high["gm_id_per_v"] - low["gm_id_per_v"])}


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


def device(table, corner, role, current, sizes=SIZES):
    size = sizes[role]
    total = width(size)
    return Device(role, current, at_density(table, corner, role, current * 1e6 / total, sizes), total)


def density_span(table, corner, role, sizes=SIZES):
    size = sizes[role]
    found = [row["id_ua_per_um"] for row in table.rows if row["corner"] == corner and row["device"] == DEVICE[role] and math.isclose(row["l_um"], size["l"], abs_tol=1e-6)]
    if not found:
        raise SizingError(f"no device table rows for {role} at {corner}")
    return min(found), max(found)


def bias_current(table, corner, resistor, sizes=SIZES):
    """Current of the beta multiplier: the diode's Vgs less the wide device's equals I R."""
    # below the table both devices follow the weak-inversion extrapolation of at_density
    spans = [(role, density_span(table, corner, role, sizes)) for role in ("bias_diode", "bias_wide")]
    low = 1e-6
    high = min(span[1] * width(sizes[role]) for role, span in spans) * 1e-6 / 1.0001

    def excess(current):
        diode = device(table, corner, "bias_diode", current, sizes)
        wide = device(table, corner, "bias_wide", current, sizes)
        # the source sits at I R, which raises the threshold by about gmb/gm times that
        body = wide.row["gmb_gm"] * current * resistor
        return diode.vgs - wide.vgs - body - current * resistor

    if low >= high or excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"the bias equation has no root between {low * 1e6:.3g} and {high * 1e6:.3g} uA at {corner}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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


def pull_up_state(table, corner_name, saturated, vsd, sizes=SIZES):
    """Current, region, transconductance and output conductance of the follower's pull-up at
    its rest voltage, square-law in triode."""
    pull_up = device(table, corner_name, "pull_up", saturated, sizes)
    if vsd >= pull_up.vdsat:
        return saturated, "saturation", pull_up.gm, pull_up.gds
    share = vsd / pull_up.vdsat
    return saturated * share * (2 - share), "triode", pull_up.gm * share, 2 * saturated * (1 - share) / pull_up.vdsat


def folded_loop(values, fold):
    """Loop gain and transimpedance of the folded amplifier.

    The first stage is drawn as it is built: each side's pair current enters its fold node
    (conductance gm of the cascode, capacitance c_fold), the b side's cascode feeds x1, and
    the a side's cascode feeds the mirror diode xa, whose output sinks from x1. The driver's
    gate-drain overlap bridges x1 and g2. The gain load and the pull-up share the bias line
    po, into which g2 and out couple through their gate-drain capacitance.
    """
    network = Network(("in", "x1", "g2", "out", "m", "fa", "fb", "xa", "po"))
    network.capacitor("in", None, values["cdet"] + values["cin"])
    network.resistor("in", "out", values["rf"])
    network.capacitor("in", "out", values["cf"])

    half = values["gm1"] / 2
    for node, sign in (("fa", -1), ("fb", 1)):
        network.transconductance(node, "in", sign * half)
        network.conductance(node, None, fold["gm_cascode"])
        network.capacitor(node, None, fold["c_fold"])
    network.transconductance("x1", "fb", fold["gm_cascode"])
    network.transconductance("xa", "fa", fold["gm_cascode"])
    network.conductance("xa", None, fold["gm_mirror"])
    network.capacitor("xa", None, fold["c_mirror"])
    network.transconductance("x1", "xa", -fold["gm_mirror"])

    network.resistor("x1", None, values["r1"])
    network.capacitor("x1", None, values["c1"])
    network.capacitor("x1", "g2", fold["bridge"])
    network.transconductance("g2", "x1", -values["gm2"])
    network.resistor("g2", None, values["r2"])
    network.capacitor("g2", None, values["c2"])
    network.transconductance("out", "g2", values["gmf"])
    network.conductance("out", None, values["gmf"] / values["af"])
    network.capacitor("out", None, values["c_out"])
    network.conductance("po", None, fold["gm_line"])
    network.capacitor("po", None, fold["c_line"])
    network.capacitor("po", "g2", fold["c_gain_load"])
    network.capacitor("po", "out", fold["c_pull_up"])
    network.transconductance("g2", "po", -fold["gm_gain_load"])
    network.transconductance("out", "po", -fold["gm_pull_up"])
    network.capacitor("out", "m", values["cc"])
    network.resistor("m", "x1", values["rz"])

    return tia_result(network, values)


def predict(table, corner, sizes=SIZES):
    """Predicted figures of the amplifier at one corner."""
    name = corner.name
    resistor = {role: rppd_ohms(sizes[role], corner) for role in ("rb", "rref", "rflt", "rz", "rf")}
    capacitor = {role: cmim_farads(sizes[role], corner) for role in ("cc", "cf")}

    bias = bias_current(table, name, resistor["rb"], sizes)
    branch = currents(bias, sizes)
    vq = corner.vdd - branch["reference"] * resistor["rref"]
    follower_current, region, pull_up_gm, pull_up_gds = pull_up_state(table, name, branch["pull_up"], corner.vdd - vq, sizes)
    supply = branch["supply"] - branch["pull_up"] + follower_current

    pair = device(table, name, "pair_a", branch["pair"], sizes)
    fold = device(table, name, "fold_b", branch["fold"], sizes)
    cascode = device(table, name, "casc_b", branch["cascode"], sizes)
    load = device(table, name, "load_b", branch["cascode"], sizes)
    driver = device(table, name, "driver", branch["gain"], sizes)
    gain_load = device(table, name, "gain_load", branch["gain"], sizes)
    input_capacitance = pair.cgg / 2 + gate_capacitance(sizes["decap_in"])

    def stage(follower_amps):
        follower = device(table, name, "follower", follower_amps, sizes)
        pull_up = device(table, name, "pull_up", branch["pull_up"], sizes)
        line = device(table, name, "line_odiode", branch["bias"], sizes)
        looking_up = cascode.gm / cascode.gds / (fold.gds + pair.gds)
        r1 = 1 / (load.gds + 1 / looking_up)
        af = follower.gm / (follower.gm + follower.gds + pull_up_gds)
        drain = OVERLAP_F_PER_UM + JUNCTION_F_PER_UM
        bridge = OVERLAP_F_PER_UM * driver.width
        c1 = driver.cgg - bridge + drain * (load.width + cascode.width)
        r2 = 1 / (driver.gds + gain_load.gds)
        follower_drain = OVERLAP_F_PER_UM * follower.width
        c2 = drain * gain_load.width + JUNCTION_F_PER_UM * driver.width + follower_drain + (1 - af) * (follower.cgg - follower_drain)
        c_out = CLOAD + JUNCTION_F_PER_UM * pull_up.width
        values = dict(
            gm1=pair.gm, r1=r1, c1=c1, gm2=driver.gm, r2=r2, c2=c2, gmf=follower.gm, af=af, c_out=c_out,
            cc=capacitor["cc"], rz=resistor["rz"], rf=resistor["rf"], cf=capacitor["cf"], cdet=CDET, cin=input_capacitance,
        )
        mirror = device(table, name, "load_a", branch["cascode"], sizes)
        fold_model = dict(
            gm_cascode=cascode.gm,
            c_fold=drain * (fold.width + pair.width) + cascode.cgg,
            gm_mirror=mirror.gm,
            c_mirror=2 * mirror.cgg + drain * cascode.width,
            bridge=bridge,
            # the pull-up and gain load hang on one bias line, which their drains couple into
            gm_line=line.gm,
            c_line=pull_up.cgg + gain_load.cgg + gate_capacitance(sizes["decap_o"]),
            gm_gain_load=gain_load.gm,
            c_gain_load=OVERLAP_F_PER_UM * gain_load.width,
            gm_pull_up=pull_up_gm,
            c_pull_up=OVERLAP_F_PER_UM * pull_up.width + (pull_up.cgg / 2 if region == "triode" else 0.0),
        )
        return folded_loop(values, fold_model), follower

    small, follower = stage(follower_current)
    if small.margin.verdict != "single":
        raise SizingError(f"the predicted loop gain at {name} crosses unity {small.margin.verdict} times")
    full, _ = stage(follower_current + FULL_STEP / 2 / resistor["rf"])
    try:
        small_overshoot, full_overshoot = small.step().overshoot, full.step().overshoot
    except LoopError as error:
        raise SizingError(f"the predicted closed loop at {name} is not stable: {error}") from None
    pair_q = small.pair()

    # noise: Rf, the pair and its fold sources and loads, the filtered reference
    kt = BOLTZMANN * (corner.temp + ZERO_CELSIUS)
    en2 = 2 * 4 * kt * GAMMA / pair.gm * (1 + (fold.gm + load.gm) / pair.gm)
    reference_sink = device(table, name, "ref_sink", branch["reference"], sizes)
    raw = 4 * kt * resistor["rref"] + 4 * kt * GAMMA * reference_sink.gm * resistor["rref"] ** 2
    decap = gate_capacitance(sizes["decap_r"])
    omega = 2 * math.pi * NOISE_FREQUENCY
    filtered = (raw + 4 * kt * resistor["rflt"]) / (1 + (omega * resistor["rflt"] * decap) ** 2)
    admittance2 = (1 / resistor["rf"]) ** 2 + (omega * (CDET + input_capacitance + capacitor["cf"])) ** 2
    noise = math.sqrt(4 * kt / resistor["rf"] + (en2 + filtered) * admittance2)

    # range: the driver reaches its saturation edge with the follower at the bottom of the swing
    bottom = device(table, name, "follower", follower_current + FULL_STEP / resistor["rf"], sizes)
    range_v = vq - driver.vdsat - bottom.vgs

    # supply rejection at 1 MHz. In candidate B, OUT follows VREF, which follows VDD through the
    # reference filter. Candidate A keeps its levels on ground, and the ripple that reaches its
    # gain node is divided by the loop gain, taken as that of this loop
    omega = 2 * math.pi * PSRR_FREQUENCY
    psrr = 10 * math.log10(1 + (omega * resistor["rflt"] * decap) ** 2)
    psrr_a = 20 * math.log10(abs(small.loop.response(PSRR_FREQUENCY)))

    return {
        "bias_ua": bias * 1e6,
        "tail_ua": branch["tail"] * 1e6,
        "fold_ua": branch["fold"] * 1e6,
        "cascode_ua": branch["cascode"] * 1e6,
        "gain_stage_ua": branch["gain"] * 1e6,
        "loop_gain_dc": abs(small.loop.dc),
        "zt_kohm": small.zt_1mhz / 1e3,
        "bw_mhz": small.bandwidth / 1e6,
        "pm_deg": small.margin.degrees,
        "fc_mhz": small.margin.frequency / 1e6,
        "q": pair_q.q if pair_q else 0.5,
        "overshoot_small_pct": small_overshoot,
        "overshoot_full_pct": full_overshoot,
        "in_pa": noise * 1e12,
        "idd_ma": supply * 1e3,
        "range_v": range_v,
        "vq_v": vq,
        "pullup_ua": follower_current * 1e6,
        "pullup_region": region,
        "psrr_db": psrr,
        "psrr_a_db": psrr_a,
        "gm1_ms": pair.gm * 1e3,
        "gm2_ms": driver.gm * 1e3,
        "gmf_ms": follower.gm * 1e3,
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
    for name, figures in ((key, value) for key, value in tables.items() if key.startswith(("prediction.", "margin."))):
        print(name.split(".", 1)[1], " ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
