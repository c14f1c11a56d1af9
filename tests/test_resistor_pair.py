import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from gumwood import devices, geometry, library
from gumwood.geometry import RPPD_HEAD_NM, TOLERANCE_NM, GeometryError, Segment, read, rppd_segments, segment_check
from gumwood.kit import Kit
from gumwood.primitives import resistor_pair
from gumwood.primitives.base import BuildError
from gumwood.primitives.resistor_pair import ResistorPair, pattern_for

KIT = Kit()
SIDES = {"A1": "A", "A2": "A", "B1": "B", "B2": "B", "VSS": "VSS"}
PITCH = 1300
BENCHES = Path(__file__).parent.parent / "benches"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells = [cell for cell in library.cells() if isinstance(cell, ResistorPair)]
    devices.export({device for cell in cells for device in cell.devices()}, folder / "devices")
    return {cell.name: (cell, cell.draw(folder / "devices", folder / "gds", folder / "magic")) for cell in cells}


def layer(layout, name):
    return layout.layer(*KIT.layer(name))


def edited(gds, path, edit):
    """A copy of a built cell after edit(layout, top) has changed it."""
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cell())
    layout.write(str(path))
    return path


def instance_at(top, x):
    found = [instance for instance in top.each_inst() if instance.trans.disp.x == x]
    assert len(found) == 1, f"{len(found)} instances at x = {x}"
    return found[0]


def move(positions, dx):
    def edit(layout, top):
        for position in positions:
            instance = instance_at(top, position * PITCH)
            instance.trans = db.Trans(instance.trans.disp.x + dx, instance.trans.disp.y)
    return edit


def remove(position):
    def edit(layout, top):
        instance_at(top, position * PITCH).delete()
    return edit


def unlabel(*names):
    def edit(layout, top):
        for text in ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text"):
            shapes = top.shapes(layer(layout, text))
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string in names]:
                shapes.erase(shape)
    return edit


def draw_row(path, row, sizes=None, labels=None, bent=None):
    """A row of rppd bodies at the pitch, each head a Metal1 box, nets joined by Metal2 stubs and Metal3 lines.

    row gives each position's head nets as (bottom, top), and every net not named n... is labelled on its heads;
    sizes gives (width, length) by position; labels, {(position, "bottom" or "top"): text}, replaces those labels.
    """
    sizes = sizes or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("row")
    add = lambda name, shape: top.shapes(layer(layout, name)).insert(shape)

    heads = {}
    for position, (bottom, upper) in enumerate(row):
        width, length = sizes.get(position, (1000, 4000))
        x = position * PITCH + 500
        body = db.Box(x - width // 2, 0, x + width // 2, length)
        if position == bent:
            corners = [(body.left, 0), (body.right, 0), (body.right, length // 2), (body.right + 500, length // 2),
                       (body.right + 500, length), (body.left, length)]
            add("PolyRes.drawing", db.Polygon([db.Point(*corner) for corner in corners]))
        else:
            add("PolyRes.drawing", body)
        for level, net, y in (("bottom", bottom, -RPPD_HEAD_NM), ("top", upper, length + RPPD_HEAD_NM)):
            add("Metal1.drawing", db.Box(x - 480, y - 150, x + 480, y + 150))
            heads.setdefault((net, level), []).append((x, y))
            text = labels.get((position, level)) if labels is not None else None if net.startswith("n") else net
            if text:
                add("Metal1.text", db.Text(text, db.Trans(x, y)))

    # nets with several heads on a level: a Metal3 line of their own beyond the heads
    shared = sorted((key, points) for key, points in heads.items() if len(points) > 1)
    for index, ((net, level), points) in enumerate(shared):
        if level == "top":
            line = max(y for _, y in points) + 1000 + 600 * index
        else:
            line = -RPPD_HEAD_NM - 1000 - 600 * index
        for x, y in points:
            add("Via1.drawing", db.Box(x - 95, y - 95, x + 95, y + 95))
            add("Metal2.drawing", db.Box(x - 150, min(y, line) - 150, x + 150, max(y, line) + 150))
            add("Via2.drawing", db.Box(x - 95, line - 95, x + 95, line + 95))
        xs = [x for x, _ in points]
        add("Metal3.drawing", db.Box(min(xs) - 150, line - 150, max(xs) + 150, line + 150))
    layout.write(str(path))
    return read(path)


def pair_row(name="gw_rppd_1x4", **options):
    cell = ResistorPair(name, **options)
    return [(slot.bottom, slot.top) for slot in cell.slots()]


# built cells

def test_built_cells_pass_their_checks(built):
    assert sorted(built) == ["gw_rppd_1x1", "gw_rppd_1x4"]
    for name, (cell, gds) in built.items():
        for finding in cell.check(gds):
            assert finding.passed, f"{name} {finding.check}: {finding.text}"


def test_sides_of_the_built_1x4_pair(built):
    cell, gds = built["gw_rppd_1x4"]
    segments = rppd_segments(read(gds), cell.port_sides())

    # seven 1000 nm bodies at a 1300 nm pitch, the row centre at three pitches in
    assert [(segment.x, segment.net) for segment in segments] == [
        (500, "VSS"), (1800, "B"), (3100, "B"), (4400, "A"), (5700, "B"), (7000, "B"), (8300, "VSS")]
    assert {(segment.y, segment.width, segment.length) for segment in segments} == {(2000, 1000, 4000)}
    assert geometry.centre(segments) == (4400, 2000)


def test_built_1x1_pair_is_a_b_b_a(built):
    cell, gds = built["gw_rppd_1x1"]
    segments = rppd_segments(read(gds), cell.port_sides())
    assert "".join(segment.net[0] for segment in segments) == "VABBAV"


@pytest.mark.parametrize("name, cuts", [("gw_rppd_1x1", 4 * 6 + 4), ("gw_rppd_1x4", 4 * 7 + 4)])
def test_every_head_has_two_cuts(built, name, cuts):
    cell, gds = built[name]
    drawing = read(gds)

    # two on each head, one in each via stack on the ring
    assert drawing.region("Via1.drawing").count() == cuts
    assert drawing.region("Via2.drawing").count() == cuts


# rows and netlists

def test_rows():
    assert pattern_for((1, 4)) == "BBABB"
    assert pattern_for((2, 2)) == "ABBA"
    assert pattern_for((2, 8)) == "BBABBBBABB"
    assert ResistorPair("gw_rppd_1x4").row() == "DBBABBD"
    assert ResistorPair("gw_rppd_1x1", ratio=(1, 1), segments=2).row() == "DABBAD"
    with pytest.raises(BuildError, match="no symmetric row for 1 A and 3 B segments"):
        pattern_for((1, 3))
    with pytest.raises(BuildError, match="pattern ABBBB holds 1 A and 4 B segments, not 2 and 8"):
        ResistorPair("bad", segments=2, pattern="ABBBB")


def test_links_of_the_1x1_pair_nest_on_two_tracks():
    cell = ResistorPair("gw_rppd_1x1", ratio=(1, 1), segments=2)
    assert [(link.level, link.first, link.last, link.net) for link in cell.links()] == [
        ("top", 1, 4, "nA1"), ("top", 2, 3, "nB1")]
    assert cell.tracks() == {"nA1": 0, "nB1": 1}


def test_netlist_holds_every_segment_and_dummy():
    text = ResistorPair("gw_rppd_1x4").spice()
    assert text.startswith(".subckt gw_rppd_1x4 A1 A2 B1 B2 VSS\n")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 7
    assert all(line.endswith(" VSS rppd w=1u l=4u b=0") for line in lines)
    assert sum(line.startswith("XD") and line.split()[1:3] == ["VSS", "VSS"] for line in lines) == 2
    assert "XR3 A1 A2 VSS" in text
    assert "XR1 B1 nB1 VSS" in text and "XR5 B2 nB3 VSS" in text
    assert " m=" not in text


def test_device_facts_match_the_kit_pcell(tmp_path):
    path, = devices.export([ResistorPair("gw_rppd_1x4").unit], tmp_path).values()
    drawing = read(path)
    assert drawing.region("PolyRes.drawing").bbox() == db.Box(0, 0, 1000, 4000)
    heads = sorted(drawing.region("Metal1.drawing").each(), key=lambda head: head.bbox().bottom)
    assert [head.bbox().center().y for head in heads] == [-RPPD_HEAD_NM, 4000 + RPPD_HEAD_NM]
    assert heads[0].bbox().left == resistor_pair.HEAD_INSET
    assert drawing.region("Cont.drawing").bbox().left == resistor_pair.BAR_INSET
    assert drawing.region("SalBlock.drawing").bbox().left == -resistor_pair.IMPLANT
    assert drawing.region("pSD.drawing").bbox().left >= -resistor_pair.IMPLANT


def test_contact_bars_on_the_heads(tmp_path):
    # every legal width gets a bar, and the PCell's Metal1 encloses it by exactly CntB.h1
    path, = devices.export([ResistorPair("gw_rppd_1x4").unit], tmp_path).values()
    bars = list(read(path).region("Cont.drawing").each())
    assert [bar.bbox().width() for bar in bars] == [860, 860]
    assert resistor_pair.BAR_INSET - resistor_pair.HEAD_INSET == KIT.rule("CntB.h1")


@pytest.mark.parametrize("options, message", [
    ({"width": 0.4}, r"a segment's width is 400, below Rppd.a \(500\)"),
    ({"length": 0.3}, r"a segment's length is 300, below Rppd.e \(500\)"),
    ({"width": 1.005}, "off the 10 nm grid"),
])
def test_sizes_below_the_rules_are_refused(options, message):
    with pytest.raises(BuildError, match=message):
        ResistorPair("gw_rppd_small", **options)


def test_narrow_segments_take_one_cut():
    assert ResistorPair("gw_rppd_1x4").cuts == 2
    assert ResistorPair("gw_rppd_narrow", width=0.5).cuts == 1


def test_a_narrow_gap_is_refused(monkeypatch):
    monkeypatch.setattr(resistor_pair, "GAP", 150)
    with pytest.raises(BuildError, match=r"the space between segments is 150, below Gat.b \(180\)"):
        ResistorPair("gw_rppd_1x4")


# copies of the built 1:4 pair

@pytest.mark.parametrize("positions", [[3], [1, 2, 4, 5]])
@pytest.mark.parametrize("shift, passed", [(9, True), (11, False)])
def test_side_moved_off_centre(built, tmp_path, positions, shift, passed):
    cell, gds = built["gw_rppd_1x4"]
    side = "A" if positions == [3] else "B"
    findings = cell.check(edited(gds, tmp_path / "moved.gds", move(positions, shift)))
    centroid = next(finding for finding in findings if finding.check == "centroid")
    assert TOLERANCE_NM["centroid"] == 10
    assert centroid.passed is passed, centroid.text
    assert side in centroid.text and f"{shift}.0 nm" in centroid.text


@pytest.mark.parametrize("position, message", [
    (0, "row end without a dummy: (1800, 2000) holds B"),
    (6, "row end without a dummy: (7000, 2000) holds B"),
])
def test_missing_end_dummy(built, tmp_path, position, message):
    cell, gds = built["gw_rppd_1x4"]
    findings = cell.check(edited(gds, tmp_path / "short.gds", remove(position)))
    dummies = next(finding for finding in findings if finding.check == "dummies")
    assert not dummies.passed
    assert message in dummies.text


def test_counts_against_another_ratio(built):
    cell, gds = built["gw_rppd_1x1"]
    findings = ResistorPair("gw_rppd_1x1", ratio=(1, 4)).check(gds)
    segments = next(finding for finding in findings if finding.check == "segments")
    assert not segments.passed
    assert segments.text == "A holds 2 and B 2 segments, not 1:4"


def test_unlabelled_chain(built, tmp_path):
    cell, gds = built["gw_rppd_1x4"]
    with pytest.raises(GeometryError, match=r"resistor body at \(4400, 2000\) is in a series chain that reaches "
                                            r"no labelled port"):
        cell.check(edited(gds, tmp_path / "bare.gds", unlabel("A1", "A2")))


def test_one_end_of_a_side_unlabelled(built, tmp_path):
    cell, gds = built["gw_rppd_1x4"]
    with pytest.raises(GeometryError, match="no series chain reaches a label B2"):
        cell.check(edited(gds, tmp_path / "half.gds", unlabel("B2")))


# drawn rows

def test_drawn_row_passes(tmp_path):
    segments = rppd_segments(draw_row(tmp_path / "row.gds", pair_row()), SIDES)
    assert "".join(segment.net[0] for segment in segments) == "VBBABBV"
    assert segment_check(segments, (1, 4)).passed
    assert geometry.centroid_check(segments, ["A", "B"]).passed
    assert geometry.end_dummy_check(segments).passed


@pytest.mark.parametrize("sizes, named", [
    ({2: (1000, 4100), 4: (1000, 3850)}, "the B segment at (5700, 1925) is 1000 x 3850 nm"),
    ({2: (1000, 3900), 4: (1000, 4150)}, "the B segment at (5700, 2075) is 1000 x 4150 nm"),
    ({3: (1050, 4000), 5: (940, 4000)}, "the B segment at (7000, 2000) is 940 x 4000 nm"),
    ({3: (940, 4000), 5: (1030, 4000)}, "the A segment at (4400, 2000) is 940 x 4000 nm"),
])
def test_unequal_sizes_name_the_worst(tmp_path, sizes, named):
    segments = rppd_segments(draw_row(tmp_path / "row.gds", pair_row(), sizes=sizes), SIDES)
    finding = segment_check(segments, (1, 4))
    assert not finding.passed
    assert finding.text == f"{named}, the others' 1000 x 4000 nm"


def test_unequal_counts_fail(tmp_path):
    # a B segment of the 1:4 row made a dummy leaves 1:3
    row = pair_row()
    row[5] = ("VSS", "VSS")
    row[4] = (row[4][0], "B2")
    segments = rppd_segments(draw_row(tmp_path / "row.gds", row), SIDES)
    finding = segment_check(segments, (1, 4))
    assert not finding.passed
    assert finding.text == "A holds 1 and B 3 segments, not 1:4"


def test_chain_joining_two_sides(tmp_path):
    labels = {(0, "bottom"): "VSS", (0, "top"): "VSS", (6, "bottom"): "VSS", (6, "top"): "VSS",
              (1, "bottom"): "B1", (5, "bottom"): "B2", (3, "bottom"): "A1", (3, "top"): "B2"}
    with pytest.raises(GeometryError, match=r"body at \(4400, 2000\) is in a series chain that joins A1, B2"):
        rppd_segments(draw_row(tmp_path / "row.gds", pair_row(), labels=labels), SIDES)


def test_side_shorted_to_vss(tmp_path):
    row = pair_row()
    row[3] = ("A1", "VSS")
    with pytest.raises(GeometryError, match=r"body at \(4400, 2000\) is in a series chain that joins A1, VSS"):
        rppd_segments(draw_row(tmp_path / "row.gds", row), SIDES)


def test_dummies_in_series(tmp_path):
    row = [("VSS", "nD1"), ("VSS", "nD1")]
    with pytest.raises(GeometryError, match=r"body at \(500, 2000\) is in a series chain that reaches VSS, but not at "
                                            r"both of its own heads"):
        rppd_segments(draw_row(tmp_path / "row.gds", row), SIDES)


def test_bent_body(tmp_path):
    # the body's box runs from 1300 to 2800
    with pytest.raises(GeometryError, match=r"resistor body at \(2050, 2000\) is not a straight stripe"):
        rppd_segments(draw_row(tmp_path / "row.gds", pair_row()[:2], bent=1), SIDES)


def test_body_without_a_head(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layer(layout, "PolyRes.drawing")).insert(db.Box(0, 0, 1000, 4000))
    top.shapes(layer(layout, "Metal1.drawing")).insert(db.Box(20, -430, 980, -130))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GeometryError, match=r"no Metal1 head at \(500, 4280\), the top of the resistor body"):
        rppd_segments(read(tmp_path / "bare.gds"), SIDES)


def test_no_bodies(tmp_path):
    layout = db.Layout()
    layout.create_cell("bare").shapes(layer(layout, "Metal1.drawing")).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GeometryError, match="no resistor bodies on PolyRes.drawing"):
        rppd_segments(read(tmp_path / "bare.gds"), SIDES)


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "no such GDS file"),
    (lambda path: path.write_bytes(random.Random(11).randbytes(4000)), "not a readable layout"),
])
def test_missing_or_garbled_layout(tmp_path, make, message):
    path = tmp_path / "gw_rppd_1x4.gds"
    make(path)
    with pytest.raises(GeometryError, match=message):
        ResistorPair("gw_rppd_1x4").check(path)


# segment check alone

def row_segments(sizes):
    nets = ["VSS", "B", "B", "A", "B", "B", "VSS"]
    return [Segment(position * PITCH, 0, net, *sizes.get(position, (1000, 4000))) for position, net in enumerate(nets)]


@pytest.mark.parametrize("first, second, worst", [(4020, 3950, 5), (4050, 3980, 2)])
def test_segment_check_names_the_furthest(first, second, worst):
    finding = segment_check(row_segments({2: (1000, first), 5: (1000, second)}), (1, 4))
    assert not finding.passed
    assert finding.text.startswith(f"the B segment at ({worst * PITCH}, 0) is ")


def test_segment_check_passes_equal_segments():
    finding = segment_check(row_segments({}), (1, 4))
    assert finding.passed
    assert finding.text == "each of 7 segments is 1000 x 4000 nm; A holds 1 and B 4, 1:4"


def test_segment_check_without_a_side():
    finding = segment_check([Segment(0, 0, "VSS", 1000, 4000)], (1, 4))
    assert not finding.passed and "A holds 0 and B 0 segments" in finding.text
    with pytest.raises(GeometryError, match="no segments to compare"):
        segment_check([], (1, 4))


# figures against the kit's model

def model_value(text, name):
    found = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert found, f"no {name} in the model"
    return float(found[1])


def segment_by_hand(width, length):
    """rsh * l / weff plus rz at each end, from the kit's typical rppd model (b = 0, so leff = l)."""
    models = KIT.models
    corner = (models / "cornerRES.lib").read_text()
    typical = corner[corner.index(".LIB res_typ\n"):corner.index(".ENDL res_typ\n")]
    sheet = float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", typical)[1])

    library_text = (models / "resistors_mod.lib").read_text()
    rppd = library_text[library_text.index(".subckt rppd"):library_text.index(".ends rppd")]
    widening = float(re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE-]+)", rppd)[1])
    head = model_value(rppd, "rzspec")
    model_widening = model_value(rppd, "xw") * 1e-6  # the model card's xw is in um

    width, length = width * 1e-6, length * 1e-6
    return sheet * length / (width + widening + model_widening) + 2 * head / width


def simulate_schematic(cell, tmp_path):
    """The resistor_ratio bench on the cell's schematic at tt, 27 C; returns its figures."""
    bench = Environment(loader=FileSystemLoader(BENCHES), undefined=StrictUndefined, trim_blocks=True,
                        lstrip_blocks=True).get_template("resistor_ratio.sp.j2").render()
    title, rest = bench.split("\n", 1)
    osdi = KIT.root / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = "\n".join([title, f".lib {KIT.models}/cornerRES.lib res_typ", ".temp 27", ".param vdd=1.2",
                      cell.spice(), rest, ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and {"r_a", "r_b", "error_pct"} <= set(figures), done.stdout + done.stderr
    return figures


def test_segment_resistance_against_the_model_formula(tmp_path):
    cell = ResistorPair("gw_rppd_1x4")
    figures = simulate_schematic(cell, tmp_path)

    # 260 ohm/sq * 4 um / 1.012 um + 2 * 35 ohm = 1097.7 ohm; a lost head is 6 % off, a factor 2 far more
    expected = segment_by_hand(1.0, 4.0)
    assert expected == pytest.approx(1097.67, abs=0.01)
    assert figures["r_a"] == pytest.approx(expected, rel=2e-3)
    assert figures["r_b"] == pytest.approx(4 * expected, rel=2e-3)
    assert figures["r_b"] / figures["r_a"] == pytest.approx(4, rel=1e-4)
    assert abs(figures["error_pct"]) < 0.01
