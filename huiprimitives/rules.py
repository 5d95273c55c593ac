import math

from .errors import ParameterError
from .layout import on_grid

MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

MOS_MIN_W = 0.15
MOS_MIN_L = 0.13
MOS_FINGER_FREE = 0.30
MOS_FINGER_STEP_NM = 10

# the largest sizes the kit's KLayout technology parameters give the sg13_lv PCells and rppd
# (nmos_maxW, nmos_maxL, nmos_maxNG, the same for pmos, rppd_maxW and rppd_maxL in
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json); a PCell's w is its width over
# all its fingers
MOS_MAX_W = 10.0
MOS_MAX_L = 10.0
MOS_MAX_FINGERS = 100
RPPD_MAX = 1000.0

RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5

CMIM_MIN = 1.14


def device(name, value, allowed):
    if value not in allowed:
        raise ParameterError(name, value, f"one of {', '.join(allowed)}")
    return value


def length(name, value, minimum, maximum=None):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(name, value, f"a finite number in um, at least {minimum} um")
    if value < minimum - 1e-9 or (maximum is not None and value > maximum + 1e-9):
        top = f" and at most {maximum} um" if maximum is not None else ""
        raise ParameterError(name, value, f"at least {minimum} um{top}, on the 5 nm grid")
    return on_grid(name, value)


def count(name, value, minimum=1, maximum=None):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum or (maximum is not None and value > maximum):
        top = f" to {maximum}" if maximum is not None else " or more"
        raise ParameterError(name, value, f"an integer of {minimum}{top}")
    return value


def finger(name, value):
    """A MOS finger under 0.3 um must be a multiple of 10 nm, or the PCell draws it without contacts."""
    length(name, value, MOS_MIN_W)
    width_nm = round(value * 1000)
    if value < MOS_FINGER_FREE and width_nm % MOS_FINGER_STEP_NM:
        raise ParameterError(name, value, f"at least {MOS_MIN_W} um, and a multiple of {MOS_FINGER_STEP_NM} nm below {MOS_FINGER_FREE} um")
    return value


def mos_size(w, l, fingers):
    """Finger width, length and finger count of one sg13_lv device, within the PCell's bounds."""
    finger("w", w)
    length("l", l, MOS_MIN_L, MOS_MAX_L)
    count("fingers", fingers, 1, MOS_MAX_FINGERS)
    if fingers * w > MOS_MAX_W + 1e-9:
        widest = math.floor(MOS_MAX_W / fingers * 200 + 1e-6) / 200
        raise ParameterError("w", w, f"at most {widest} um with {fingers} fingers: a device is at most {MOS_MAX_W} um wide over all its fingers")
    return w, l, fingers


def name(value):
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum() or not value[0].isalpha():
        raise ParameterError("name", value, "a cell name of letters, digits and underscores, starting with a letter")
    return value
