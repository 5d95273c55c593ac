from pathlib import Path

import pytest

from huiprimitives.measure import couplings
from huiprimitives.measure.couplings import CouplingError, mirror_report, pair_report, read_couplings, spice_number

CASES = Path(__file__).parent / "cases" / "couplings"
PAIR = (CASES / "pair.spice").read_text()


def variant(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_values(tmp_path, **values):
    """The balanced pair with some C lines set to new values, given by instance name."""
    lines = []
    for line in PAIR.splitlines():
        fields = line.split()
        if fields and fields[0] in values:
            line = f"{fields[0]} {fields[1]} {fields[2]} {values[fields[0]]}"
        lines.append(line)
    return variant(tmp_path, "\n".join(lines) + "\n")


def test_balanced_pair_passes():
    lines, passed = pair_report("pair", CASES / "pair.spice")
    assert passed
    assert lines[-1].endswith("worst b-ga score 0.000 (ratio 1.000)")
    assert "db-ga against da-gb: 0.500 fF, 0.500 fF" in "\n".join(lines)


# da-ga against db-gb is judged by its ratio, db-ga against da-gb (both below 1 fF) by its difference
@pytest.mark.parametrize("lines, side_a, side_b, passed", [
    (("Cw2", "Cw3"), "2.0e-15", "2.19e-15", True),
    (("Cw2", "Cw3"), "2.0e-15", "2.21e-15", False),
    (("Cw2", "Cw3"), "2.21e-15", "2.0e-15", False),
    (("Cw2", "Cw3"), "2.19e-15", "2.0e-15", True),
    (("Cw4", "Cw5"), "0.50e-15", "0.59e-15", True),
    (("Cw4", "Cw5"), "0.50e-15", "0.61e-15", False),
    (("Cw4", "Cw5"), "0.61e-15", "0.50e-15", False),
    (("Cw4", "Cw5"), "0.95e-15", "1.06e-15", False),
])
def test_limit_either_side(tmp_path, lines, side_a, side_b, passed):
    _, result = pair_report("pair", with_values(tmp_path, **dict(zip(lines, (side_a, side_b)))))
    assert result == passed


@pytest.mark.parametrize("values, worst", [
    (dict(Cw2="2.0e-15", Cw3="2.3e-15", Cw8="1.5e-15", Cw9="1.8e-15"), "da-s score 2.000 (ratio 1.200)"),
    (dict(Cw2="2.3e-15", Cw3="2.0e-15", Cw8="1.8e-15", Cw9="1.5e-15"), "da-s score 2.000 (ratio 1.200)"),
    (dict(Cw2="2.4e-15", Cw3="2.0e-15", Cw8="1.5e-15", Cw9="1.725e-15"), "da-ga score 2.000 (ratio 1.200)"),
])
def test_worst_is_the_greatest_score(tmp_path, values, worst):
    lines, passed = pair_report("pair", with_values(tmp_path, **values))
    assert not passed
    assert lines[-1].endswith(f"2 of 4 over the limit, worst {worst}")


def test_missing_image_counts_as_zero(tmp_path):
    text = PAIR.replace("Cw9 db s 1.5e-15\n", "")
    lines, passed = pair_report("pair", variant(tmp_path, text))
    assert not passed
    assert "da-s against db-s: 1.500 fF, 0.000 fF, ratio inf" in "\n".join(lines)


def test_lines_of_one_pair_add(tmp_path):
    text = PAIR.replace("Cw3 db gb 2.0f\n", "Cw3 db gb 1.2f\nCw10 gb db 0.8f\n")
    couplings_found, _ = read_couplings(variant(tmp_path, text))
    assert couplings_found[frozenset(("db", "gb"))] == pytest.approx(2.0e-15)
    assert pair_report("pair", variant(tmp_path, text))[1]


@pytest.mark.parametrize("text, message", [
    (PAIR.replace("Cw5 da gb 0.5e-15", "Cw5 da gb"), "unread capacitor line"),
    (PAIR.replace("Cw5 da gb 0.5e-15", "Cw5 da gb 0.5x-15"), "unread capacitor line"),
    (PAIR.replace("Cw5 da gb 0.5e-15", "Cw5 da gb -0.5e-15"), "negative"),
    ("".join(line + "\n" for line in PAIR.splitlines() if not line.startswith("C")), "no capacitor"),
    (PAIR.replace(" gb", " gx"), "net gb absent"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(CouplingError, match=message):
        pair_report("pair", variant(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(CouplingError, match="no extracted netlist"):
        pair_report("pair", tmp_path / "absent.spice")


def test_mirror_reports_output_couplings():
    lines, passed = mirror_report("mirror", CASES / "mirror.spice", "ref", ("out1", "out2"))
    assert passed
    assert lines == ["mirror: out1-ref 1.250 fF", "mirror: out1-out2 3.000 fF", "mirror: out2-ref 0.750 fF"]


def test_mirror_without_its_output_fails():
    with pytest.raises(CouplingError, match="out3 absent"):
        mirror_report("mirror", CASES / "mirror.spice", "ref", ("out1", "out3"))


@pytest.mark.parametrize("text, value", [("2.15e-15", 2.15e-15), ("2.15f", 2.15e-15), ("3p", 3e-12), ("1meg", 1e6), (".5fF", 0.5e-15)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_main_fails_on_a_missing_cell_file(tmp_path, capsys):
    report = tmp_path / "symmetry.txt"
    assert couplings.main(["--extracted", str(tmp_path), "--report", str(report), "sipm_tia_pair"]) == 1
    assert "symmetry can't be measured" in report.read_text()
    assert "1 cells fail: sipm_tia_pair" in capsys.readouterr().out


def test_main_refuses_an_unknown_cell(tmp_path):
    assert couplings.main(["--extracted", str(tmp_path), "sipm_tia_rf"]) == 1
