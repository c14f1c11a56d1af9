import random

import klayout.db as db
import pytest

from gumwood.geometry import (
    COLLECTOR_OFFSET_NM, TOLERANCE_NM, GeometryError, Unit,
    centre, centroid, centroid_check, contact_limit, count_check, dummy_check, end_dummy_check, npn_units, read,
    ring_check,
)
from gumwood.kit import Kit

KIT = Kit()
PITCH = 6000

ONE_TO_EIGHT = [
    "VSS VSS VSS VSS VSS",
    "VSS C2  C2  C2  VSS",
    "VSS C2  C1  C2  VSS",
    "VSS C2  C2  C2  VSS",
    "VSS VSS VSS VSS VSS",
]
CROSS_QUAD = [
    "VSS VSS VSS VSS",
    "VSS A   B   VSS",
    "VSS B   A   VSS",
    "VSS VSS VSS VSS",
]


def layer(layout, name):
    return layout.layer(*KIT.layer(name))


def grid_units(grid):
    """Units at the pitch, bottom row first; '-' leaves a position empty."""
    units = []
    for row, line in enumerate(reversed(grid)):
        for column, net in enumerate(line.split()):
            if net != "-":
                units.append(Unit(column * PITCH, row * PITCH, net))
    return units


def draw_array(path, grid, shifts=None, unlabelled=()):
    """npn units as subcells; each net climbs to its own metal, so wires of different nets never meet."""
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    unit = layout.create_cell("npn")
    unit.shapes(layer(layout, "EmWind.drawing")).insert(db.Box(-35, -450, 35, 450))
    unit.shapes(layer(layout, "Metal1.drawing")).insert(db.Box(-925, 1010, 925, 1250))
    add = lambda name, shape: top.shapes(layer(layout, name)).insert(shape)

    units = grid_units(grid)
    nets = sorted({u.net for u in units})
    track = len(grid) * PITCH
    for u in units:
        dx, dy = shifts.get((u.x, u.y), (0, 0))
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(u.x + dx, u.y + dy)))

        # via stack at the net's own offset along the collector bar
        level = nets.index(u.net) + 2
        x, y = u.x + dx + 600 * (level - 3), u.y + dy + COLLECTOR_OFFSET_NM
        for metal in range(2, level + 1):
            add(f"Via{metal - 1}.drawing", db.Box(x - 95, y - 95, x + 95, y + 95))
            add(f"Metal{metal}.drawing", db.Box(x - 150, y - 150, x + 150, y + 150))
        add(f"Metal{level}.drawing", db.Box(x - 100, y, x + 100, track + 100))

    # one track and one label per net
    for level, net in enumerate(nets, 2):
        add(f"Metal{level}.drawing", db.Box(-PITCH, track - 100, len(grid[0].split()) * PITCH, track + 100))
        if net not in unlabelled:
            add(f"Metal{level}.text", db.Text(net, db.Trans(-PITCH + 100, track)))
    layout.write(str(path))
    return path


def array_units(tmp_path, grid, **options):
    return npn_units(read(draw_array(tmp_path / "array.gds", grid, **options)))


def bars(outer, width):
    x1, y1, x2, y2 = outer
    return {
        "bottom": db.Box(x1, y1, x2, y1 + width),
        "top": db.Box(x1, y2 - width, x2, y2),
        "left": db.Box(x1, y1, x1 + width, y2),
        "right": db.Box(x2 - width, y1, x2, y2),
    }


CONTACT = 160
CONTACT_PITCH = 340


def contact_row(start, end, pitch=CONTACT_PITCH):
    """Contact centres along a side at the pitch, centred between its ends."""
    count = (end - start - CONTACT) // pitch + 1
    first = start + (end - start - (count - 1) * pitch) // 2
    return [first + index * pitch for index in range(count)]


def draw_ring(path, kind="substrate", open_side=None, strap_cut=False, inner_ring=True, outside=False, rows=None,
              inset=0):
    """A ring of 1000 nm bars around (-10000, -10000, 10000, 10000); rows gives a side's contact centres."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    shapes = lambda name: top.shapes(layer(layout, name))

    # ring: diffusion, implant or well, strap
    for side, box in bars((-10000, -10000, 10000, 10000), 1000).items():
        if side == open_side:
            continue
        shapes("Activ.drawing").insert(box)
        shapes("pSD.drawing" if kind == "substrate" else "NWell.drawing").insert(box.enlarged(300))
        if strap_cut and side == "top":
            shapes("Metal1.drawing").insert(db.Box(box.left, box.bottom, -200, box.top))
            shapes("Metal1.drawing").insert(db.Box(200, box.bottom, box.right, box.top))
        else:
            shapes("Metal1.drawing").insert(box)

    # contacts: one in each corner, rows along the sides, inset moves the rows towards the hole
    rows = {side: contact_row(-9000, 9000) for side in ("bottom", "top", "left", "right")} | (rows or {})
    centres = [(x, y) for x in (-9500, 9500) for y in (-9500, 9500)]
    for side, positions in rows.items():
        across = {"bottom": -9500 + inset, "top": 9500 - inset, "left": -9500 + inset, "right": 9500 - inset}[side]
        centres += [(along, across) if side in ("bottom", "top") else (across, along) for along in positions]
    for x, y in centres:
        shapes("Cont.drawing").insert(db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))

    # device: its own Activ ring, an emitter, a gate
    if inner_ring:
        for box in bars((-3000, -3000, 3000, 3000), 500).values():
            shapes("Activ.drawing").insert(box)
    shapes("EmWind.drawing").insert(db.Box(-35, -450, 35, 450))
    shapes("Activ.drawing").insert(db.Box(4000, -1000, 6000, 1000))
    shapes("GatPoly.drawing").insert(db.Box(4900, -1300, 5100, 1300))
    if outside:
        shapes("EmWind.drawing").insert(db.Box(11965, -450, 12035, 450))
    layout.write(str(path))
    return read(path)


# arrays

@pytest.mark.parametrize("grid, groups", [(ONE_TO_EIGHT, ["C1", "C2"]), (CROSS_QUAD, ["A", "B"])])
def test_clean_array_passes(tmp_path, grid, groups):
    units = array_units(tmp_path, grid)
    assert units == sorted(grid_units(grid), key=lambda u: (u.y, u.x))
    assert centroid_check(units, groups).passed
    assert dummy_check(units).passed


def test_centroid_by_hand(tmp_path):
    units = array_units(tmp_path, ONE_TO_EIGHT)

    # eight C2 in the 3 x 3 core at columns and rows 1..3, the centre one taken by C1:
    # x sum = 3 * (1 + 2 + 3) * PITCH - 2 * PITCH = 16 * PITCH, over 8 units = 2 * PITCH
    assert centroid(units, "C2") == (2 * PITCH, 2 * PITCH) == centre(units)

    # one C2 moved by (48, 64) moves the group's centroid by (6, 8), 10 nm
    shifted = array_units(tmp_path, ONE_TO_EIGHT, shifts={(PITCH, PITCH): (48, 64)})
    assert centroid(shifted, "C2") == (2 * PITCH + 6, 2 * PITCH + 8)
    finding = centroid_check(shifted, ["C1", "C2"])
    assert finding.passed and "C2" in finding.text and "10.0 nm" in finding.text


@pytest.mark.parametrize("shift, passed", [(9, True), (11, False)])
def test_centroid_tolerance(tmp_path, shift, passed):
    units = array_units(tmp_path, ONE_TO_EIGHT, shifts={(2 * PITCH, 2 * PITCH): (shift, 0)})
    finding = centroid_check(units, ["C1", "C2"])
    assert TOLERANCE_NM["centroid"] == 10
    assert finding.passed is passed
    assert f"{shift}.0 nm" in finding.text


@pytest.mark.parametrize("c1_shift, c2_shift, worst, offset", [
    (30, 96, "C1", "30.0 nm"),
    (20, 200, "C2", "25.0 nm"),
])
def test_centroid_names_worst_group(tmp_path, c1_shift, c2_shift, worst, offset):
    shifts = {(2 * PITCH, 2 * PITCH): (c1_shift, 0), (PITCH, PITCH): (c2_shift, 0)}
    finding = centroid_check(array_units(tmp_path, ONE_TO_EIGHT, shifts=shifts), ["C1", "C2"])
    assert not finding.passed
    assert finding.text.startswith(f"group {worst} centroid is {offset}")


def test_centroid_group_without_unit():
    with pytest.raises(GeometryError, match="group C3 has no unit"):
        centroid_check(grid_units(ONE_TO_EIGHT), ["C1", "C3"])


@pytest.mark.parametrize("row, line, message", [
    (0, "VSS VSS C2  VSS VSS", "edge position without a dummy: (12000, 24000) holds C2"),
    (2, "VSS C2  VSS C2  VSS", "inner position holds a dummy: (12000, 12000)"),
    (4, "VSS VSS VSS VSS -", "not a full 5 x 5 grid: no unit at (24000, 0)"),
])
def test_dummy_faults(row, line, message):
    grid = list(ONE_TO_EIGHT)
    grid[row] = line
    finding = dummy_check(grid_units(grid))
    assert not finding.passed
    assert message in finding.text


def test_unlabelled_collector(tmp_path):
    with pytest.raises(GeometryError, match=r"unit at \(12000, 12000\) is on a net with no label"):
        array_units(tmp_path, ONE_TO_EIGHT, unlabelled={"C1"})


def test_no_emitter_windows(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layer(layout, "Metal1.drawing")).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GeometryError, match="no emitter windows"):
        npn_units(read(tmp_path / "bare.gds"))


def test_no_collector_bar(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layer(layout, "EmWind.drawing")).insert(db.Box(-35, -450, 35, 450))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GeometryError, match=r"no Metal1 collector bar at \(0, 1130\)"):
        npn_units(read(tmp_path / "bare.gds"))


# rings

def test_closed_substrate_ring_passes(tmp_path):
    finding = ring_check(draw_ring(tmp_path / "ring.gds"), "substrate")
    assert finding.passed, finding.text

    # 53 contacts at 340 nm span 17680 nm of the 18000 nm side, so each end has 160 nm to itself
    assert contact_row(-9000, 9000)[0] == -8840 and len(contact_row(-9000, 9000)) == 53
    assert "longest stretch without a contact 340 nm" in finding.text


def test_contact_limit_by_hand():
    # the first contact at most Cnt.b + Cnt.a / 2 + half a pitch (430 nm) from the corner, one lost adds a pitch
    assert contact_limit(KIT) == 180 + 80 + 340 == 600


def test_side_without_contacts(tmp_path):
    finding = ring_check(draw_ring(tmp_path / "ring.gds", rows={"left": []}), "substrate")
    assert not finding.passed
    assert "left side of the strap goes 18000 nm without a contact from (-9500, -9000)" in finding.text
    assert finding.text.count("without a contact") == 1


def test_ring_without_contacts(tmp_path):
    rows = {side: [] for side in ("bottom", "top", "left", "right")}
    drawing = draw_ring(tmp_path / "ring.gds", rows=rows)
    finding = ring_check(drawing, "substrate")
    assert not finding.passed
    for side in rows:
        assert f"{side} side of the strap goes 18000 nm without a contact" in finding.text


def test_ring_without_contact_layer(tmp_path):
    drawing = draw_ring(tmp_path / "ring.gds")
    drawing.layout.clear_layer(drawing.layout.find_layer(*KIT.layer("Cont.drawing")))
    finding = ring_check(drawing, "substrate")
    assert not finding.passed
    assert finding.text.count("18000 nm without a contact") == 4


def test_contacts_off_the_strap_do_not_count(tmp_path):
    # the rows stand 700 nm in from the strap's middle, inside the hole and clear of the diffusion
    finding = ring_check(draw_ring(tmp_path / "ring.gds", inset=700), "substrate")
    assert not finding.passed
    assert finding.text.count("18000 nm without a contact") == 4


def row_with_stretch(stretch, where):
    """A left-side row at the pitch whose first stretch from the corner, or one gap in the middle, is stretch."""
    if where == "end":
        return list(range(-9000 + stretch, 9000 - CONTACT, CONTACT_PITCH))
    low = list(range(-8840, 0, CONTACT_PITCH))
    return low + list(range(low[-1] + stretch, 9000 - CONTACT, CONTACT_PITCH))


@pytest.mark.parametrize("where", ["end", "middle"])
@pytest.mark.parametrize("stretch, passed", [(595, True), (600, False)])
def test_contact_stretch_limit(tmp_path, stretch, where, passed):
    finding = ring_check(draw_ring(tmp_path / "ring.gds", rows={"left": row_with_stretch(stretch, where)}), "substrate")
    assert finding.passed is passed, finding.text
    if passed:
        assert f"longest stretch without a contact {stretch} nm on the left side" in finding.text
    else:
        assert f"left side of the strap goes {stretch} nm without a contact" in finding.text


@pytest.mark.parametrize("left, bottom, worst", [(500, 400, "500 nm on the left"), (400, 500, "500 nm on the bottom")])
def test_contact_check_names_the_longest_stretch(tmp_path, left, bottom, worst):
    rows = {"left": row_with_stretch(left, "end"), "bottom": row_with_stretch(bottom, "middle")}
    finding = ring_check(draw_ring(tmp_path / "ring.gds", rows=rows), "substrate")
    assert finding.passed, finding.text
    assert f"longest stretch without a contact {worst} side" in finding.text


@pytest.mark.parametrize("left, right", [(700, 650), (650, 700)])
def test_every_side_over_the_limit_is_named(tmp_path, left, right):
    rows = {"left": row_with_stretch(left, "middle"), "right": row_with_stretch(right, "end")}
    finding = ring_check(draw_ring(tmp_path / "ring.gds", rows=rows), "substrate")
    assert not finding.passed
    assert f"left side of the strap goes {left} nm" in finding.text
    assert f"right side of the strap goes {right} nm" in finding.text


@pytest.mark.parametrize("inner_ring", [True, False])
def test_open_ring(tmp_path, inner_ring):
    drawing = draw_ring(tmp_path / "ring.gds", open_side="right", inner_ring=inner_ring)
    finding = ring_check(drawing, "substrate")
    assert not finding.passed
    assert "ring is open" in finding.text


def test_cut_strap(tmp_path):
    finding = ring_check(draw_ring(tmp_path / "ring.gds", strap_cut=True), "substrate")
    assert not finding.passed
    assert "strap is cut" in finding.text and "ring is open" not in finding.text


def test_device_outside_ring(tmp_path):
    finding = ring_check(draw_ring(tmp_path / "ring.gds", outside=True), "substrate")
    assert not finding.passed
    assert "device outside the ring: 1 EmWind.drawing shape," in finding.text


@pytest.mark.parametrize("drawn, checked", [
    ("substrate", "substrate"), ("substrate", "nwell"), ("nwell", "nwell"), ("nwell", "substrate"),
])
def test_ring_kind(tmp_path, drawn, checked):
    finding = ring_check(draw_ring(tmp_path / "ring.gds", kind=drawn), checked)
    assert finding.passed is (drawn == checked), finding.text


def test_no_ring(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("mos")
    top.shapes(layer(layout, "Activ.drawing")).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(layer(layout, "GatPoly.drawing")).insert(db.Box(900, -300, 1100, 1300))
    layout.write(str(tmp_path / "mos.gds"))
    with pytest.raises(GeometryError, match="no guard ring found"):
        ring_check(read(tmp_path / "mos.gds"), "substrate")


# unreadable input

def write_empty_cell(path):
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(path))


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "no such GDS file"),
    (lambda path: path.write_bytes(b""), "the file is empty"),
    (lambda path: path.write_bytes(random.Random(7).randbytes(4000)), "not a readable layout"),
    (write_empty_cell, "cell blank has no shapes"),
])
def test_unreadable(tmp_path, make, message):
    path = tmp_path / "input.gds"
    make(path)
    with pytest.raises(GeometryError, match=message):
        read(path)


def test_cells(tmp_path):
    path = draw_array(tmp_path / "array.gds", CROSS_QUAD)
    assert read(path).cell.name == "array"
    assert read(path, "npn").cell.name == "npn"
    with pytest.raises(GeometryError, match="no cell named core"):
        read(path, "core")

    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare").shapes(layer(layout, "Activ.drawing")).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    with pytest.raises(GeometryError, match=r"several top cells \(array, spare\)"):
        read(path)


def test_read_in_nm(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("half")
    top.shapes(layer(layout, "Activ.drawing")).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(tmp_path / "half.gds"))
    assert read(tmp_path / "half.gds").region("Activ.drawing").bbox() == db.Box(0, 0, 1000, 500)


MIRROR_ROWS = [
    "VSS D2 D2 D1 D2 D2 VSS",
    "VSS D2 D2 D1 D2 D2 VSS",
]


def test_clean_rows_pass():
    finding = end_dummy_check(grid_units(MIRROR_ROWS))
    assert finding.passed, finding.text
    assert "7 x 2 grid, a dummy at both ends of each of 2 rows" in finding.text


@pytest.mark.parametrize("row, line, message", [
    (0, "VSS D2 D2 D1 D2 D2 D2", "row end without a dummy: (36000, 6000) holds D2"),
    (1, "D2 D2 D2 D1 D2 D2 VSS", "row end without a dummy: (0, 0) holds D2"),
    (1, "VSS D2 VSS D1 D2 D2 VSS", "position between the row ends holds a dummy: (12000, 0)"),
    (1, "VSS D2 D2 D1 D2 D2 -", "not a full 7 x 2 grid: no unit at (36000, 0)"),
    (1, "VSS VSS VSS VSS VSS VSS VSS", "position between the row ends holds a dummy: (6000, 0)"),
])
def test_row_dummy_faults(row, line, message):
    grid = list(MIRROR_ROWS)
    grid[row] = line
    finding = end_dummy_check(grid_units(grid))
    assert not finding.passed
    assert message in finding.text


def test_rows_of_two_have_nothing_between_the_ends():
    finding = end_dummy_check(grid_units(["VSS VSS"]))
    assert not finding.passed and "a 2 x 1 grid has no inner positions" in finding.text


def test_rows_without_units():
    with pytest.raises(GeometryError, match="no units to place"):
        end_dummy_check([])


def test_equal_counts_pass():
    units = grid_units(MIRROR_ROWS)
    finding = count_check({unit: 4 for unit in units}, "fingers", "fingers")
    assert finding.passed and "each of 14 units has 4 fingers" in finding.text


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3), (4, 5), (5, 4)])
def test_unequal_counts_name_fewest_and_most(first, second):
    units = grid_units(["D1 D2"])
    finding = count_check(dict(zip(units, (first, second))), "segments", "segments")
    assert not finding.passed
    fewest, most = sorted(zip((first, second), ("D1 unit at (0, 0)", "D2 unit at (6000, 0)")))
    assert finding.text == (f"units differ in segments: {fewest[0]} in the {fewest[1]}, "
                            f"{most[0]} in the {most[1]}")


def test_counts_without_units():
    with pytest.raises(GeometryError, match="no units to count fingers in"):
        count_check({}, "fingers", "fingers")
