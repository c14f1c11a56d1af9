import pytest

from gumwood import devices, geometry
from gumwood.kit import Kit, KitError
from gumwood import library
from gumwood.primitives.base import BuildError
from gumwood.primitives.npn_array import PITCH_X, PITCH_Y, NpnArray, pattern_for
from gumwood.primitives.rings import STRAP_MARGIN, BareRing, GuardRing


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells = library.cells()
    devices.export({device for cell in cells for device in cell.devices()}, folder / "devices")
    return {cell.name: (cell, cell.draw(folder / "devices", folder / "gds", folder / "magic")) for cell in cells}


def test_built_cells_pass_their_checks(built):
    for name, (cell, gds) in built.items():
        for finding in cell.check(gds):
            assert finding.passed, f"{name} {finding.check}: {finding.text}"


def test_single_unit_sits_in_the_centre_of_the_1x8_array(built):
    cell, gds = built["gw_npn_1x8"]
    units = geometry.npn_units(geometry.read(gds))

    # 5 x 5 positions from the origin, so the centre is two pitches in from the corner unit
    assert geometry.centre(units) == (2 * PITCH_X, 2 * PITCH_Y) == (11600, 12420)
    assert [(unit.x, unit.y) for unit in units if unit.net == "C1"] == [(11600, 12420)]
    assert sum(unit.net == "C2" for unit in units) == 8
    assert sum(unit.net == "VSS" for unit in units) == 16


def test_emitter_area_of_the_1x8_array(built):
    cell, gds = built["gw_npn_1x8"]
    windows = geometry.read(gds).region("EmWind.drawing")

    # 25 units of one 0.07 um x 0.9 um emitter each
    assert windows.area() == 25 * 70 * 900


def test_netlist_holds_every_unit_and_dummy():
    text = NpnArray("gw_npn_1x8", ratio=(1, 8)).spice()
    assert text.startswith(".subckt gw_npn_1x8 C1 B1 C2 B2 E VSS\n")
    assert text.count(" C1 B1 E VSS npn13G2 Nx=1") == 1
    assert text.count(" C2 B2 E VSS npn13G2 Nx=1") == 8
    assert text.count("VSS VSS VSS VSS npn13G2 Nx=1") == 16
    assert " m=" not in text


def test_patterns():
    assert pattern_for((1, 1)) == ["12", "21"]
    assert pattern_for((1, 8)) == ["222", "212", "222"]
    with pytest.raises(BuildError, match="no common-centroid pattern for 1:5"):
        pattern_for((1, 5))
    with pytest.raises(BuildError, match="holds 1:3, not 1:8"):
        NpnArray("bad", ratio=(1, 8), pattern=["22", "12"])


def test_check_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(geometry.GeometryError, match="no such GDS file"):
        NpnArray("gw_npn_1x8").check(tmp_path / "gw_npn_1x8.gds")


def test_unknown_ring_kind():
    with pytest.raises(BuildError, match="not 'deep'"):
        GuardRing("gw_ring", "deep")


def test_primitive_on_an_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        NpnArray("gw_npn_1x8", kit=Kit("nokit"))


def test_device_facts_match_the_kit_pcell(built, tmp_path):
    from gumwood.primitives import npn_array

    path = devices.export([npn_array.Device.of("npn13G2", Nx=1)], tmp_path)
    drawing = geometry.read(next(iter(path.values())))
    box = drawing.region("Activ.drawing").bbox()
    assert (box.left, box.bottom, box.right, box.top) == (
        -npn_array.RING_X, npn_array.RING_BOTTOM, npn_array.RING_X, npn_array.RING_TOP)
    select = drawing.region("pSD.drawing").bbox()
    assert (select.left, select.bottom, select.top) == (-npn_array.SELECT_X, npn_array.SELECT_BOTTOM, npn_array.SELECT_TOP)

    pins = sorted(drawing.region("Metal1.pin").each(), key=lambda pin: pin.bbox().bottom)
    assert (pins[0].bbox().bottom, pins[0].bbox().top) == npn_array.BASE_BAR
    assert (pins[1].bbox().bottom, pins[1].bbox().top) == npn_array.COLLECTOR_BAR
    emitter = drawing.region("Metal2.drawing").bbox()
    assert (emitter.left, emitter.bottom, emitter.right, emitter.top) == npn_array.EMITTER_METAL2


def test_tracks_closer_than_the_rule_are_refused(monkeypatch):
    from gumwood.primitives import npn_array

    monkeypatch.setitem(npn_array.TRACKS, "C2", npn_array.TRACKS["C1"] + 500)
    with pytest.raises(BuildError, match=r"the space between Metal3 tracks is 200, below Mn.b \(210\)"):
        NpnArray("gw_npn_1x8")


def without_contacts(gds, path, chosen):
    """A copy of a built cell less the top cell's contacts whose centres chosen(x, y) picks."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*Kit().layer("Cont.drawing")))
    doomed = [shape for shape in shapes.each() if chosen(shape.bbox().center().x, shape.bbox().center().y)]
    for shape in doomed:
        shapes.erase(shape)
    layout.write(str(path))
    return len(doomed)


@pytest.mark.parametrize("removed, sides", [
    ("left", ["left"]),
    ("all", ["bottom", "top", "left", "right"]),
])
def test_built_ring_without_contacts_fails(built, tmp_path, removed, sides):
    cell, gds = built["gw_ring_sub"]

    # the strap runs 400 nm wide from x = -4500 on the left, and the centre's device has its own contacts
    chosen = (lambda x, y: x < -4100) if removed == "left" else (lambda x, y: max(abs(x), abs(y + 225)) > 4000)
    assert without_contacts(gds, tmp_path / "cut.gds", chosen) == {"left": 26, "all": 98}[removed]
    finding, = cell.check(tmp_path / "cut.gds")
    assert not finding.passed
    assert [side for side in ("bottom", "top", "left", "right")
            if f"{side} side of the strap goes" in finding.text] == sides


def test_built_ring_without_one_contact_fails(built, tmp_path):
    cell, gds = built["gw_ring_sub"]

    # one contact from the middle of the bottom row leaves two pitches
    assert without_contacts(gds, tmp_path / "cut.gds", lambda x, y: y < -4100 and x == 0) == 1
    finding, = cell.check(tmp_path / "cut.gds")
    assert not finding.passed
    assert "bottom side of the strap goes 680 nm without a contact" in finding.text


CONTACT_PITCH = 340


def test_generator_rings_of_many_sizes(tmp_path):
    longest = []
    # a 1220 nm box leaves a 430 nm end, the longest that make ring-study finds
    for width in (1000, 1060, 1130, 1220, 1300):
        cell = BareRing(f"gw_bare_{width}", (0, 0, width, width + 175))
        gds = cell.draw(tmp_path / "devices", tmp_path / "gds", tmp_path / "magic")
        finding, = cell.check(gds)
        assert finding.passed, f"{cell.name}: {finding.text}"
        longest.append(int(finding.text.split("without a contact ")[1].split()[0]))

        # the lowest contact of the left side, whichever it is, leaves a stretch at the limit or longer
        ring = cell.ring
        corner = ring.y0 + STRAP_MARGIN + ring.strap_width
        lowest = lambda x, y: x == ring.strap_centre("left") and corner < y < corner + CONTACT_PITCH + 100
        cut = tmp_path / f"{cell.name}_cut.gds"
        assert without_contacts(gds, cut, lowest) == 1
        finding, = cell.check(cut)
        assert not finding.passed and "left side of the strap goes" in finding.text, f"{cell.name}: {finding.text}"

    assert max(longest) == 430, longest
