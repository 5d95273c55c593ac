import subprocess

import pytest

from huiprimitives import spice
from huiprimitives.kit import spiceinit_text
from huiprimitives.spice import SpiceError

DECK = """* sg13_lv_nmos operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vgs gate 0 1.2
vds drain 0 1.2
xn drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
{extra}
.control
op
let id = -i(vds)
print id
{control}
.endc
.end
"""

# drain current in A, from this deck (extra and control left empty) run as
# `HOME=$(mktemp -d) PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b nmos_op.cir`
# in a folder holding a copy of the kit's .spiceinit
ID_TT = 4.005261e-04


def deck(extra="", control=""):
    return DECK.format(extra=extra, control=control)


def test_prepared_folder_loads_kit_models(folder):
    spice.prepare(folder)
    text = (folder / ".spiceinit").read_text()

    osdi = [line for line in spiceinit_text().splitlines() if line.startswith("osdi")]
    assert len(osdi) == 4
    assert all(line in text.splitlines() for line in osdi)
    assert "set num_threads=1" in text


def test_nmos_drain_current(folder):
    values = spice.simulate(folder, deck(), ["id"], timeout=60)
    assert values["id"] == pytest.approx(ID_TT, rel=0.01)


def test_garbled_line_raises(folder):
    with pytest.raises(SpiceError):
        spice.simulate(folder, deck(extra="xbad drain gate 0 0 sg13_lv_nmos w=1u l="), ["id"], timeout=60)


def test_missing_figure_raises(folder):
    with pytest.raises(SpiceError, match="no value for gm"):
        spice.simulate(folder, deck(), ["id", "gm"], timeout=60)


def test_unparsable_value_raises(folder):
    with pytest.raises(SpiceError, match="not a number"):
        spice.simulate(folder, deck(control="echo gm = none"), ["gm"], timeout=60)


def test_unprepared_folder_fails_to_load_model(folder):
    folder.mkdir()
    (folder / "deck.cir").write_text(deck())
    with pytest.raises(SpiceError, match="Unable to find definition of model"):
        spice.run(folder, "deck.cir", ["id"], timeout=60)


def test_timeout_raises_and_keeps_a_log(folder):
    with pytest.raises(SpiceError, match="timed out"):
        spice.simulate(folder, deck(control="tran 1p 1m"), ["id"], timeout=1)
    assert "timed out after 1 s" in (folder / "deck.cir.log").read_text()


@pytest.mark.parametrize("partial", [b"id = 4.0e-04\n", "id = 4.0e-04\n"])
def test_timeout_keeps_partial_output(folder, monkeypatch, partial):
    def stopped(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"], output=partial, stderr=None)

    monkeypatch.setattr(subprocess, "run", stopped)
    with pytest.raises(SpiceError, match="deck.cir.log"):
        spice.simulate(folder, deck(), ["id"], timeout=5)
    log = (folder / "deck.cir.log").read_text()
    assert log.startswith("id = 4.0e-04\n")
    assert "timed out after 5 s" in log


def test_missing_ngspice_raises(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SpiceError, match="not found"):
        spice.simulate(folder, deck(), ["id"], timeout=60)


class ReadError(RuntimeError):
    pass


@pytest.mark.parametrize("text, message", [
    ("time v(out)\n0 1\n1 2\n", None),
    ("time v(out)\n0 1\n\n1 2\n", "0 fields"),
    ("time v(in)\n0 1\n1 2\n", "columns"),
    ("time v(out)\n0 1\n", "1 data lines"),
    ("time v(out)\n0 1\n1 x\n", "unread line"),
])
def test_read_wrdata(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    if message is None:
        assert spice.read_wrdata(path, ("time", "v(out)"), ReadError).tolist() == [[0.0, 1.0], [1.0, 2.0]]
    else:
        with pytest.raises(ReadError, match=message):
            spice.read_wrdata(path, ("time", "v(out)"), ReadError)


def test_read_wrdata_without_a_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no data"):
        spice.read_wrdata(tmp_path / "absent.txt", ("time", "v(out)"))
