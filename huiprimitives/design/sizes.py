NMOS_UNIT = dict(w=2.0, l=1.0, fingers=2)
PMOS_UNIT = dict(w=4.0, l=1.0, fingers=2)
# the nmos unit of the bias chain and the tail: the nmos unit at twice its width and length, the
# same current at four times the area, since the mismatch of these mirrors sets the cascode current
NMOS_BIAS_UNIT = dict(w=4.0, l=2.0, fingers=2)


def units(unit, count, **change):
    return {**unit, **change, "units": count}


# candidate B with the folded first stage; every MOS device is a number of equal units of at
# most 10 um over their fingers, the bias devices in the two unit sizes above so that every
# branch current is a whole multiple of the bias current
SIZES = {
    # bias core and start-up
    "bias_diode": units(NMOS_BIAS_UNIT, 1),
    "bias_wide": units(NMOS_BIAS_UNIT, 8),
    "bias_mirror": units(PMOS_UNIT, 2),
    "bias_pdiode": units(PMOS_UNIT, 2),
    "start_pull": dict(w=0.3, l=10.0, fingers=1, units=1),
    "start_sense": dict(w=1.0, l=0.5, fingers=1, units=1),
    "start_kick": dict(w=1.0, l=0.5, fingers=1, units=1),
    # bias lines
    "line_nsource": units(PMOS_UNIT, 2),
    "line_ndiode": units(NMOS_BIAS_UNIT, 1),
    "line_psink": units(NMOS_BIAS_UNIT, 1),
    "line_pdiode": units(PMOS_UNIT, 2),
    "line_osink": units(NMOS_BIAS_UNIT, 1),
    "line_odiode": units(PMOS_UNIT, 2),
    "casc_sink": units(NMOS_BIAS_UNIT, 1),
    "casc_diode": dict(w=4.0, l=1.0, fingers=1, units=1),
    "decap_p": dict(w=10.0, l=10.0, fingers=1, units=1),
    "decap_c": dict(w=10.0, l=10.0, fingers=1, units=1),
    "decap_o": dict(w=10.0, l=10.0, fingers=1, units=1),
    # reference
    "ref_sink": units(NMOS_BIAS_UNIT, 1),
    "decap_r": dict(w=10.0, l=10.0, fingers=1, units=6),
    # input capacitor
    "decap_in": dict(w=4.4, l=2.0, fingers=2, units=4),
    # folded first stage
    "tail": units(NMOS_BIAS_UNIT, 20),
    "pair_a": dict(w=5.0, l=0.13, fingers=2, units=12),
    "pair_b": dict(w=5.0, l=0.13, fingers=2, units=12),
    "fold_a": units(PMOS_UNIT, 25),
    "fold_b": units(PMOS_UNIT, 25),
    "casc_a": dict(w=5.0, l=0.3, fingers=2, units=8),
    "casc_b": dict(w=5.0, l=0.3, fingers=2, units=8),
    "load_a": units(NMOS_UNIT, 2),
    "load_b": units(NMOS_UNIT, 2),
    # gain stage and follower
    "driver": dict(w=3.25, l=0.13, fingers=2, units=7),
    "gain_load": units(PMOS_UNIT, 20),
    "follower": dict(w=5.0, l=0.13, fingers=2, units=64),
    "pull_up": units(PMOS_UNIT, 36),
    # rppd and cap_cmim
    "rb": dict(w=1.0, l=18.5, units=1),
    "rref": dict(w=1.0, l=11.5, units=1),
    "rflt": dict(w=0.5, l=50.0, units=1),
    "rz": dict(w=1.0, l=10.0, units=1),
    "cc": dict(w=13.5, l=13.5, units=16),
    "rf": dict(w=1.0, l=19.19, units=2, series=2),
    "cf": dict(w=2.83, l=2.83, units=1),
}
