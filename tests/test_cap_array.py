import re
import subprocess

import klayout.db as db
import pytest

from gumwood import devices, geometry
from gumwood.geometry import GeometryError, Unit, group_count_check
from gumwood.kit import Kit
from gumwood.primitives.base import BuildError
from gumwood.primitives.cap_array import CapArray
from gumwood.primitives.npn_array import pattern_for

KIT = Kit()
NAME = "gw_cmim_1x1"
UNIT = "dev_cmim_l5u_w5u"
HALF = 2500
GRID = ["CCCCCC", "CABBAC", "CBAABC", "CBAABC", "CABBAC", "CCCCCC"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cell = CapArray(NAME, ratio=(1, 1), side=4, width=5.0, length=5.0)
    devices.export(cell.devices(), folder / "devices")
    return cell, cell.draw(folder / "devices", folder / "gds", folder / "magic")


def edited(gds, path, edit):
    """A copy of a built cell after edit(layout, top, units), units being {(row, column): instance}."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(NAME)
    cell = CapArray(NAME)
    units = {}
    for instance in top.each_inst():
        x, y = instance.trans.disp.x, instance.trans.disp.y
        units[(y // cell.pitch_y, x // cell.pitch_x)] = instance
    edit(layout, top, units)
    layout.write(str(path))
    return path


def findings(cell, gds):
    return {finding.check: finding for finding in cell.check(gds)}


def test_built_cell_passes_every_check(built):
    cell, gds = built
    for finding in cell.check(gds):
        assert finding.passed, f"{finding.check}: {finding.text}"


def test_units_of_the_built_cell(built):
    cell, gds = built
    units = geometry.cap_units(geometry.read(gds))

    # 6 x 6 units from the origin, so the centre is two and a half pitches in from the corner unit's centre
    assert (cell.pitch_x, cell.pitch_y) == (6680, 8410)
    assert geometry.centre(units) == (HALF + 2.5 * 6680, HALF + 2.5 * 8410)
    grid = {(round((unit.y - HALF) / cell.pitch_y), round((unit.x - HALF) / cell.pitch_x)): unit.net for unit in units}
    rows = ["".join(grid[(row, column)] for column in range(6)) for row in reversed(range(6))]
    assert rows == GRID


def test_netlist_holds_every_unit_and_dummy():
    text = CapArray(NAME).spice()
    assert text.startswith(f".subckt {NAME} A B C\n")
    assert text.count(" A C cap_cmim w=5u l=5u\n") == 8
    assert text.count(" B C cap_cmim w=5u l=5u\n") == 8
    assert text.count(" C C cap_cmim w=5u l=5u\n") == 20
    assert len(re.findall(r"^XC\d_\d ", text, re.M)) == 16
    assert len(re.findall(r"^XD\d_\d ", text, re.M)) == 20
    assert " m=" not in text


def test_patterns():
    assert pattern_for((1, 1), side=4) == ["1221", "2112", "2112", "1221"]
    assert pattern_for((1, 1), side=8)[0] == "12212112"
    with pytest.raises(BuildError, match="no cross-quad on a side of 6"):
        pattern_for((1, 1), side=6)


def test_top_metal_matches_the_kit_pcell(tmp_path):
    sizes = (5.0, 4.0, 6.0, 2.5, 7.35)
    cells = {size: CapArray(f"gw_cmim_{size}", width=size, length=size) for size in sizes}
    paths = devices.export([cell.unit for cell in cells.values()], tmp_path)
    for size, cell in cells.items():
        drawing = geometry.read(paths[cell.unit])
        box = drawing.region("TopMetal1.drawing").bbox()
        assert (box.left, box.right) == cell.top_x, size
        assert (box.bottom, box.top) == cell.top_y, size
        plate = drawing.region("Metal5.drawing").bbox()
        assert (plate.left, plate.bottom) == (-cell.plate, -cell.plate)


@pytest.mark.parametrize("width, length, message", [
    (1.0, 5.0, r"the MIM side is 1000, below Mim.a \(1140\)"),
    (1.14, 1.14, r"the MIM area in um2 is 1.2996, below Mim.f \(1.3\)"),
    (1.3, 1.3, r"the TopMetal1 of a unit is 1425, below TM1.a \(1640\)"),
    (5.005, 5.0, r"a unit of 5.005 um x 5.0 um is off the 10 nm grid"),
])
def test_sizes_below_the_rules_are_refused(width, length, message):
    with pytest.raises(BuildError, match=message):
        CapArray("gw_cmim_bad", width=width, length=length)


def test_the_array_is_drawn_at_the_topmetal1_space():
    assert (KIT.rule("TM1.a"), KIT.rule("TM1.b"), KIT.rule("Mim.f")) == (1640, 1640, 1.3)
    cell = CapArray(NAME)
    tab_width, tab_height = cell.tab[2] - cell.tab[0], cell.tab[3] - cell.tab[1]
    assert cell.pitch_x - tab_width == KIT.rule("TM1.b")
    assert cell.pitch_y - tab_height == KIT.rule("TM1.b")


def moved(units, shifts):
    """Every unit of each group in shifts moved by its (x, y) in nm."""
    for (row, column), instance in units.items():
        group = GRID[-1 - row][column]
        if group in shifts:
            instance.transform(db.Trans(*shifts[group]))


@pytest.mark.parametrize("shift, passed", [(9, True), (11, False)])
def test_group_off_centre(built, tmp_path, shift, passed):
    cell, gds = built

    # the ring of dummies fixes the array centre, so the group's centroid moves by the whole shift
    path = edited(gds, tmp_path / "moved.gds", lambda layout, top, units: moved(units, {"A": (shift, 0)}))
    finding = findings(cell, path)["centroid"]
    assert finding.passed == passed, finding.text
    assert f"{shift}.0 nm from the array centre" in finding.text


@pytest.mark.parametrize("a_shift, b_shift, worst", [(0, 12, "B"), (12, 0, "A"), (11, 13, "B"), (13, 11, "A")])
def test_centroid_names_the_group_further_off(built, tmp_path, a_shift, b_shift, worst):
    cell, gds = built
    shifts = {"A": (0, a_shift), "B": (0, b_shift)}
    path = edited(gds, tmp_path / "moved.gds", lambda layout, top, units: moved(units, shifts))
    finding = findings(cell, path)["centroid"]
    assert not finding.passed
    assert finding.text.startswith(f"group {worst} centroid is {max(a_shift, b_shift)}.0 nm")


@pytest.mark.parametrize("position", [(0, 3), (5, 5), (2, 0)])
def test_dummy_missing_from_the_ring(built, tmp_path, position):
    cell, gds = built
    path = edited(gds, tmp_path / "cut.gds", lambda layout, top, units: top.erase(units[position]))
    found = findings(cell, path)
    row, column = position
    assert not found["dummies"].passed
    assert f"no unit at ({HALF + column * cell.pitch_x}, {HALF + row * cell.pitch_y})" in found["dummies"].text
    assert found["units"].passed


@pytest.mark.parametrize("position, short, full", [((1, 1), "A", "B"), ((1, 2), "B", "A")])
def test_group_short_of_a_unit(built, tmp_path, position, short, full):
    cell, gds = built
    path = edited(gds, tmp_path / "cut.gds", lambda layout, top, units: top.erase(units[position]))
    finding = findings(cell, path)["units"]
    assert not finding.passed
    assert finding.text == f"group {short} holds 7 units, not 8"
    assert f"group {full}" not in finding.text


@pytest.mark.parametrize("counts, text", [
    ({"A": 7, "B": 8}, "group A holds 7 units, not 8"),
    ({"A": 8, "B": 7}, "group B holds 7 units, not 8"),
    ({"A": 9, "B": 7}, "group A holds 9 units, not 8; group B holds 7 units, not 8"),
    ({"A": 8, "B": 8, "X": 1}, "units on nets that are neither a group nor the dummy net C: 1 on X"),
])
def test_group_counts(counts, text):
    units = [Unit(index, net_index, net) for net_index, (net, count) in enumerate(counts.items())
             for index in range(count)] + [Unit(-1, -1, "C")]
    finding = group_count_check(units, {"A": 8, "B": 8}, dummy="C")
    assert not finding.passed
    assert finding.text == text


def test_group_counts_that_match():
    units = [Unit(index, 0, "A") for index in range(1)] + [Unit(index, 1, "B") for index in range(8)]
    finding = group_count_check(units, {"A": 1, "B": 8})
    assert finding.passed
    assert finding.text == "group A holds 1 units, group B holds 8 units"


def test_group_counts_without_units():
    with pytest.raises(GeometryError, match="no units to count"):
        group_count_check([], {"A": 8})
    with pytest.raises(GeometryError, match="no groups to count"):
        group_count_check([Unit(0, 0, "A")], {})


@pytest.mark.parametrize("make, message", [
    (None, "no such GDS file"),
    (b"", "the file is empty"),
    (b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4, "not a readable layout"),
])
def test_missing_or_garbled_layout(tmp_path, make, message):
    path = tmp_path / f"{NAME}.gds"
    if make is not None:
        path.write_bytes(make)
    with pytest.raises(GeometryError, match=message):
        CapArray(NAME).check(path)


def test_layout_without_mim(tmp_path):
    layout = db.Layout()
    layout.create_cell(NAME).shapes(layout.layer(*KIT.layer("Metal5.drawing"))).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GeometryError, match="no MIM plates on MIM.drawing"):
        CapArray(NAME).check(tmp_path / "bare.gds")


def test_mim_without_top_plate(built, tmp_path):
    cell, gds = built

    def add(layout, top, units):
        top.shapes(layout.layer(*KIT.layer("MIM.drawing"))).insert(db.Box(-20000, 0, -15000, 5000))

    with pytest.raises(GeometryError, match=r"no TopMetal1 top plate over the MIM at \(-17500, 2500\)"):
        cell.check(edited(gds, tmp_path / "extra.gds", add))


def test_top_plate_on_an_unlabelled_net(built, tmp_path):
    cell, gds = built

    # the A unit in row 1, column 1 loses its TopVia1, which leaves its TopMetal1 on a net of its own
    def cut(layout, top, units):
        shapes = top.shapes(layout.layer(*KIT.layer("TopVia1.drawing")))
        x, y = cell.pitch_x + cell.top_via_x, cell.pitch_y + cell.via_y
        doomed = [shape for shape in shapes.each() if shape.bbox().contains(db.Point(x, y))]
        assert len(doomed) == 1
        shapes.erase(doomed[0])

    centre = (cell.pitch_x + HALF, cell.pitch_y + HALF)
    with pytest.raises(GeometryError, match=re.escape(f"the top plate of the unit at {centre} is on a net with no label")):
        cell.check(edited(gds, tmp_path / "cut.gds", cut))


def kit_unit_capacitance(width, length):
    """The cap_cmim model at tt: an area term and a perimeter term, in F, for a unit in um."""
    corners = (KIT.models / "cornerCAP.lib").read_text()
    model = (KIT.models / "capacitors_mod.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\n(.*?)^\.ENDL", corners, re.M | re.S)[1]
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical)[1])
    perimeter = float(re.search(r"^\.model cmim_core C \(.*\bCJSW=([0-9.Ee+-]+)", model, re.M)[1])
    assert re.search(r"^\s*C1 1 MINUS cmim_core l=l/sf w=w/sf", model, re.M)
    return area * width * length + perimeter * 2 * (width + length)


CAPACITANCE_DECK = """\
* cap_cmim groups of {name} at tt
.lib {models}/cornerCAP.lib cap_typ
.include {cell}
.temp 27
VA a 0 dc 0 ac 1
XA a 0 0 {name}
VB b 0 dc 0 ac 1
XB 0 b 0 {name}
VT t 0 dc 0 ac 1
XT t t 0 {name}
.control
set num_threads=1
ac lin 1 1meg 1meg
print abs(imag(i(VA))) / (2 * pi * 1e6)
print abs(imag(i(VB))) / (2 * pi * 1e6)
print abs(imag(i(VT))) / (2 * pi * 1e6)
.endc
.end
"""


def test_capacitance_against_the_kit_formula(tmp_path):
    cell = CapArray(NAME)
    spice = cell.write_spice(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text(CAPACITANCE_DECK.format(name=NAME, models=KIT.models, cell=spice))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = [float(value) for value in re.findall(r"^abs\(.*?\) = (\S+)", done.stdout, re.M)]
    assert done.returncode == 0 and len(values) == 3, done.stdout[-2000:] + done.stderr[-2000:]

    # 38.3 fF a unit, of which the perimeter is 0.8 fF (2.1 %), so 0.2 % catches a lost perimeter term
    unit = kit_unit_capacitance(5, 5)
    assert unit == pytest.approx(38.3e-15, rel=1e-6)
    for value, units in zip(values, (8, 8, 16)):
        assert value == pytest.approx(units * unit, rel=0.002)
