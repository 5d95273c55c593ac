import klayout.db as db
import klayout.lay as lay
import pytest

from huiprimitives.layout import new_layout
from huiprimitives.mirror import Mirror
from huiprimitives.picture import main


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("picture") / "pic_mirror.gds"
    canvas = Mirror(name="pic_mirror", device="sg13_lv_nmos", w=1.0, l=0.5, fingers=2, outputs=(1,)).draw(new_layout())
    canvas.cell.write(str(path))
    return path


def test_picture_has_width_and_colours(gds, tmp_path):
    png = tmp_path / "pictures" / "pic_mirror.png"
    assert main([str(gds), str(png), "--cell", "pic_mirror", "--width", "400"]) == 0
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 400
    assert 0 < image.height() < 400 * 4
    colours = {image.pixel(x, y) for x in range(0, image.width(), 5) for y in range(0, image.height(), 5)}
    assert len(colours) > 10


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) != 0
    assert "no GDS" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


def test_wrong_cell_fails(gds, tmp_path, capsys):
    assert main([str(gds), str(tmp_path / "pic.png"), "--cell", "no_such_cell"]) != 0
    assert "no cell no_such_cell" in capsys.readouterr().err
    assert not (tmp_path / "pic.png").exists()


def test_empty_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    assert main([str(path), str(tmp_path / "blank.png")]) != 0
    assert "cell blank in" in capsys.readouterr().err
    assert not (tmp_path / "blank.png").exists()


def test_missing_layer_properties_fails(gds, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert main([str(gds), str(tmp_path / "pic.png")]) != 0
    assert "no layer properties file" in capsys.readouterr().err
    assert not (tmp_path / "pic.png").exists()
