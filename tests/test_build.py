import pytest

from gumwood import cli, devices
from gumwood.devices import Device, DeviceError
from gumwood.primitives.base import BuildError
from gumwood.primitives.rings import GuardRing


def test_check_without_layouts_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "check", "gw_ring_sub"]) == 1
    output = capsys.readouterr().out
    assert "gw_ring_sub.gds: no such GDS file" in output
    assert "1 geometry checks failed" in output


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit, match="no test cell gw_nothing"):
        cli.main(["check", "gw_nothing"])


def test_unknown_pcell_fails_the_export(tmp_path):
    with pytest.raises(DeviceError, match="missing dev_nopcell"):
        devices.export([Device.of("nopcell")], tmp_path)


def test_magic_without_device_cells_fails(tmp_path):
    with pytest.raises(BuildError, match="magic did not write gw_ring_sub.gds"):
        GuardRing("gw_ring_sub").draw(tmp_path / "no_devices", tmp_path / "gds", tmp_path / "magic")


def test_a_layout_short_of_its_devices_is_refused(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("gw_ring_sub").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "gw_ring_sub.gds"))
    with pytest.raises(BuildError, match=r"holds device instances \{\}, not \{'dev_npn13G2_Nx1': 1\}"):
        GuardRing("gw_ring_sub")._count_placements(tmp_path / "gw_ring_sub.gds")
