import math

import pytest

from huiprimitives import ParameterError
from huiprimitives.cap_array import CapArray
from huiprimitives.diff_pair import DiffPair
from huiprimitives.guard_ring import GuardRing
from huiprimitives.mirror import Mirror
from huiprimitives.resistor_array import ResistorArray

GOOD = {
    Mirror: dict(name="cell", device="sg13_lv_nmos", w=2.0, l=1.0, fingers=2, reference=1, outputs=(2,)),
    DiffPair: dict(name="cell", device="sg13_lv_nmos", w=5.0, l=0.13, fingers=2),
    ResistorArray: dict(name="cell", w=1.0, l=10.0),
    CapArray: dict(name="cell", w=2.83, l=2.83, rows=1, columns=1),
    GuardRing: dict(name="cell", width=10.0, height=6.0),
}

CASES = [
    (kind, parameter, value)
    for kind, parameters in ((Mirror, ("w", "l")), (DiffPair, ("w", "l")), (ResistorArray, ("w", "l")), (CapArray, ("w", "l")), (GuardRing, ("width", "height", "ring_width")))
    for parameter in parameters
    for value in (math.nan, math.inf)
]


@pytest.mark.parametrize("kind, parameter, value", CASES, ids=lambda item: getattr(item, "__name__", str(item)))
def test_a_number_that_is_not_finite_is_refused_by_name(kind, parameter, value):
    with pytest.raises(ParameterError) as refused:
        kind(**{**GOOD[kind], parameter: value})
    assert refused.value.name == parameter
    assert "finite number in um" in str(refused.value)


@pytest.mark.parametrize("kind", list(GOOD), ids=lambda kind: kind.__name__)
def test_the_good_sizes_are_taken(kind):
    assert kind(**GOOD[kind]).name == "cell"
