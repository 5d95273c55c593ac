from .sizes import NMOS_UNIT, PMOS_UNIT, SIZES as TIA_SIZES, units

# narrow pmos unit of the fold sources and their gate line, which holds them at the line's
# current density with half its current
NARROW_PMOS_UNIT = dict(PMOS_UNIT, w=2.0)

# the charge amplifier and shaper, attempt 1; the bias core and its start-up are those of
# sipm_tia before its nmos bias unit grew, so every branch current is a whole multiple of its
# bias current
SIZES = {
    # bias core and start-up
    "bias_diode": units(NMOS_UNIT, 1),
    "bias_wide": units(NMOS_UNIT, 8),
    **{role: TIA_SIZES[role] for role in ("bias_mirror", "bias_pdiode", "start_pull", "start_sense", "start_kick")},
    # bias lines
    "line_nsource": units(PMOS_UNIT, 1),
    "line_ndiode": units(NMOS_UNIT, 1),
    "line_psink": units(NMOS_UNIT, 1),
    "line_pdiode": units(NARROW_PMOS_UNIT, 1),
    "line_osink": units(NMOS_UNIT, 1),
    "line_odiode": units(PMOS_UNIT, 2),
    "casc_sink": units(NMOS_UNIT, 1),
    "casc_diode": dict(w=2.0, l=1.0, fingers=1, units=1),
    "decap_p": dict(w=10.0, l=10.0, fingers=1, units=1),
    "decap_c": dict(w=10.0, l=10.0, fingers=1, units=1),
    "decap_o": dict(w=10.0, l=10.0, fingers=1, units=4),
    # references; short gates keep the capacitors' channel noise low
    "decap_r": dict(w=4.4, l=2.0, fingers=2, units=24),
    "decap_g": dict(w=4.4, l=2.0, fingers=2, units=72),
    # charge amplifier
    "tail": units(NMOS_UNIT, 12),
    "pair_a": dict(w=5.0, l=1.0, fingers=2, units=10),
    "pair_b": dict(w=5.0, l=1.0, fingers=2, units=10),
    "fold_a": units(NARROW_PMOS_UNIT, 4),
    "fold_b": units(NARROW_PMOS_UNIT, 4),
    "casc_a": dict(w=5.0, l=0.3, fingers=2, units=2),
    "casc_b": dict(w=5.0, l=0.3, fingers=2, units=2),
    "load_a": units(NMOS_UNIT, 1),
    "load_b": units(NMOS_UNIT, 1),
    "driver": dict(w=5.0, l=0.13, fingers=2, units=3),
    "driver_load": units(PMOS_UNIT, 6),
    # shaper amplifier
    "s_tail": units(PMOS_UNIT, 14),
    "s_pair_a": dict(w=5.0, l=1.0, fingers=2, units=16),
    "s_pair_b": dict(w=5.0, l=1.0, fingers=2, units=16),
    "s_load_a": units(NMOS_UNIT, 4),
    "s_load_b": units(NMOS_UNIT, 4),
    "s_driver": dict(w=5.0, l=0.13, fingers=2, units=4),
    "s_driver_load": units(PMOS_UNIT, 12),
    # rppd and cap_cmim
    "rb": TIA_SIZES["rb"],
    "rflt_o": dict(w=0.5, l=98.0, units=1),
    "rdiv_top": dict(w=0.5, l=50.0, units=1, series=4),
    "rdiv_bottom": dict(w=0.5, l=50.0, units=1, series=14),
    "rflt_r": dict(w=0.5, l=98.0, units=1, series=10),
    "rg_top": dict(w=0.5, l=203.0, units=1),
    "rg_bottom": dict(w=0.5, l=100.0, units=1),
    "rz": dict(w=1.0, l=3.0, units=1),
    "cc": dict(w=10.0, l=10.0, units=4),
    "rz2": dict(w=1.0, l=1.3, units=1),
    "cc2": dict(w=10.0, l=10.0, units=30),
    "c_out": dict(w=10.0, l=10.0, units=13),
    "c1": dict(w=20.0, l=20.0, units=21),
    "rpz": dict(w=0.5, l=115.0, units=1),
    "rd": dict(w=0.5, l=14.08, units=1),
    "r2": dict(w=0.5, l=31.9, units=1),
    "c2": dict(w=10.0, l=10.0, units=33),
    "rf": dict(w=0.5, l=98.0, units=1, series=26),
    "cf": dict(w=10.0, l=10.0, units=4),
}
