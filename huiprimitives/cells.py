from .cap_array import CapArray
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mirror import Mirror
from .resistor_array import ResistorArray

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# first cut of the amplifier's primitives; the sizing study replaces these sizes
FIRST_CELLS = (
    DiffPair(name="tia_input_pair", device=PMOS, w=2.0, l=0.3, fingers=2, repeat=1),
    Mirror(name="tia_tail_mirror", device=PMOS, w=2.0, l=0.5, fingers=2, reference=1, outputs=(4,)),
    Mirror(name="tia_load_mirror", device=NMOS, w=1.0, l=0.5, fingers=2, reference=1, outputs=(2,)),
    Mirror(name="tia_gain_load", device=PMOS, w=2.0, l=0.5, fingers=2, reference=1, outputs=(1,)),
    Mirror(name="tia_follower", device=NMOS, w=2.0, l=0.13, fingers=2, reference=None, outputs=(4,)),
    ResistorArray(name="tia_rf", w=1.0, l=20.745, series=2, parallel=2),
    CapArray(name="tia_cf", w=2.53, l=2.53, rows=2, columns=2),
    GuardRing(name="tia_ring", width=10.0, height=6.0),
)


def by_name(names=None):
    cells = {cell.name: cell for cell in FIRST_CELLS}
    if not names:
        return list(cells.values())
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"unknown cell {', '.join(unknown)}; known: {', '.join(cells)}")
    return [cells[name] for name in names]
