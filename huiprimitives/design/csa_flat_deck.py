from . import flat_deck
from .flat_deck import flat_cells

# the bias core and the n and p lines of sipm_tia, unchanged
SHARED = (
    "bias_diode", "bias_wide", "bias_mirror", "bias_pdiode", "start_pull", "start_sense", "start_kick",
    "line_nsource", "line_ndiode", "line_psink", "line_pdiode",
)

# drain, gate, source and bulk of each MOS role
ROLES = {
    **{role: flat_deck.ROLES[role] for role in SHARED},
    # the o line runs through an rppd filter to po
    "line_osink": ("nmos", "pr", "nb", "vss", "vss"),
    "line_odiode": ("pmos", "pr", "pr", "vdd", "vdd"),
    "casc_sink": ("nmos", "cb", "nd", "vss", "vss"),
    "casc_diode": ("pmos", "cb", "cb", "vdd", "vdd"),
    "decap_p": ("pmos", "vdd", "pd", "vdd", "vdd"),
    "decap_c": ("pmos", "vdd", "cb", "vdd", "vdd"),
    "decap_o": ("pmos", "vdd", "po", "vdd", "vdd"),
    # filtered references of the two amplifiers
    "decap_r": ("nmos", "vss", "vref", "vss", "vss"),
    "decap_g": ("pmos", "vdd", "vg", "vdd", "vdd"),
    # charge amplifier: folded first stage and common-source output
    "tail": ("nmos", "tail", "nd", "vss", "vss"),
    "pair_a": ("nmos", "fa", "in", "tail", "vss"),
    "pair_b": ("nmos", "fb", "vref", "tail", "vss"),
    "fold_a": ("pmos", "fa", "pd", "vdd", "vdd"),
    "fold_b": ("pmos", "fb", "pd", "vdd", "vdd"),
    "casc_a": ("pmos", "xa", "cb", "fa", "vdd"),
    "casc_b": ("pmos", "x1", "cb", "fb", "vdd"),
    "load_a": ("nmos", "xa", "xa", "vss", "vss"),
    "load_b": ("nmos", "x1", "xa", "vss", "vss"),
    "driver": ("nmos", "csa", "x1", "vss", "vss"),
    "driver_load": ("pmos", "csa", "po", "vdd", "vdd"),
    # shaper amplifier: pmos pair, nmos mirror, common-source output
    "s_tail": ("pmos", "st2", "po", "vdd", "vdd"),
    "s_pair_a": ("pmos", "sa", "sg", "st2", "vdd"),
    "s_pair_b": ("pmos", "s1", "vg", "st2", "vdd"),
    "s_load_a": ("nmos", "sa", "sa", "vss", "vss"),
    "s_load_b": ("nmos", "s1", "sa", "vss", "vss"),
    "s_driver": ("nmos", "out", "s1", "vss", "vss"),
    "s_driver_load": ("pmos", "out", "po", "vdd", "vdd"),
}

PASSIVES = {
    "rb": ("rppd", "rb", "vss"),
    "rflt_o": ("rppd", "pr", "po"),
    "rdiv_top": ("rppd", "vdd", "tr"),
    "rdiv_bottom": ("rppd", "tr", "vss"),
    "rflt_r": ("rppd", "tr", "vref"),
    "rg_top": ("rppd", "vdd", "vg"),
    "rg_bottom": ("rppd", "vg", "vss"),
    "rz": ("rppd", "csa", "cz"),
    "cc": ("cap_cmim", "cz", "x1"),
    "rz2": ("rppd", "out", "cz2"),
    "cc2": ("cap_cmim", "cz2", "s1"),
    # the shaper output's own capacitor narrows the output stage's noise band; a MOS capacitor
    # there added the thermal noise of its channel up to several GHz
    "c_out": ("cap_cmim", "out", "vss"),
    # pole-zero network and shaper
    "c1": ("cap_cmim", "csa", "sx"),
    "rpz": ("rppd", "csa", "sx"),
    "rd": ("rppd", "sx", "sg"),
    "r2": ("rppd", "out", "sg"),
    "c2": ("cap_cmim", "out", "sg"),
}

FEEDBACK = {
    "rf": ("rppd", "csa", "in"),
    "cf": ("cap_cmim", "csa", "in"),
}

CORE_PORTS = ("in", "csa", "out", "vdd", "vss")


def subckt(sizes, name="csa_shaper_flat"):
    """The block's flat subcircuits, the loop broken at the CSA output csa."""
    return flat_cells(sizes, name, ROLES, PASSIVES, FEEDBACK, CORE_PORTS, "csa")
