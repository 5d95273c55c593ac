import pytest


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder for ngspice, with HOME at an empty folder so that no .spiceinit there is read."""
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return tmp_path / "run"
