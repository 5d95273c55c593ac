import pytest

from huiprimitives import rules
from huiprimitives.errors import ParameterError
from huiprimitives.kit import check_kit


@pytest.mark.parametrize("value", [0.29, 0.3, 0.305, 1.0, 0.15])
def test_finger_accepted(value):
    assert rules.finger("w", value) == value


@pytest.mark.parametrize("value", [0.295, 0.145, 0.155, 0.0, -1.0, 1.0001])
def test_finger_refused(value):
    with pytest.raises(ParameterError) as error:
        rules.finger("w", value)
    assert error.value.name == "w"


def test_length_limits():
    assert rules.length("l", 0.13, rules.MOS_MIN_L) == 0.13
    with pytest.raises(ParameterError, match=r"l = 0.125 .*at least 0.13 um"):
        rules.length("l", 0.125, rules.MOS_MIN_L)
    with pytest.raises(ParameterError, match="5 nm"):
        rules.length("l", 0.132, rules.MOS_MIN_L)
    with pytest.raises(ParameterError):
        rules.length("l", "0.5u", rules.MOS_MIN_L)


@pytest.mark.parametrize("value", [0, -2, 1.5, True, None])
def test_count_refused(value):
    with pytest.raises(ParameterError, match="outputs"):
        rules.count("outputs", value)


def test_device_and_kit_names():
    assert rules.device("device", "sg13_lv_pmos", rules.MOS_DEVICES) == "sg13_lv_pmos"
    with pytest.raises(ParameterError, match="sg13_lv_nmos, sg13_lv_pmos"):
        rules.device("device", "sg13_hv_nmos", rules.MOS_DEVICES)
    with pytest.raises(ParameterError, match="kit = 'nokit'"):
        check_kit("nokit")


def test_size_bounds_are_the_kits():
    import json
    from huiprimitives.kit import pdk_root
    tech = json.loads((pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())["techParams"]
    for device in ("nmos", "pmos"):
        assert tech[f"{device}_maxW"] == f"{rules.MOS_MAX_W:g}u"
        assert tech[f"{device}_maxL"] == f"{rules.MOS_MAX_L:g}u"
        assert tech[f"{device}_maxNG"] == str(rules.MOS_MAX_FINGERS)
    assert tech["rppd_maxW"] == tech["rppd_maxL"] == "1m" and rules.RPPD_MAX == 1000.0
