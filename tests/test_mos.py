import klayout.db as db
import pytest

from gumwood import devices, geometry
from gumwood.kit import Kit
from gumwood.geometry import GeometryError
from gumwood.primitives.base import BuildError
from gumwood.blocks import channel
from gumwood.primitives.mos import (UNBALANCED_LIMIT, CrossPair, MosMirror, common_centroid, interdigitated,
                                     track_voltages)

KIT = Kit()
MOS_CELLS = {
    "gw_nmirror_1x1": MosMirror("gw_nmirror_1x1", "nmos", ratio=(1, 1), style="common centroid"),
    "gw_nmirror_1x4": MosMirror("gw_nmirror_1x4", "nmos", ratio=(1, 4)),
    "gw_pmirror_1x2": MosMirror("gw_pmirror_1x2", "pmos", ratio=(1, 2)),
    "gw_ncross": CrossPair("gw_ncross", "nmos"),
    "gw_pcross": CrossPair("gw_pcross", "pmos"),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells = list(MOS_CELLS.values())
    devices.export({device for cell in cells for device in cell.devices()}, folder / "devices")
    return {cell.name: (cell, cell.draw(folder / "devices", folder / "gds", folder / "magic")) for cell in cells}


def test_built_cells_pass_their_checks(built):
    for name, (cell, gds) in built.items():
        findings = cell.check(gds)
        assert [finding.check for finding in findings] == ["centroid", "dummies", "fingers", "ring", "feeds"]
        for finding in findings:
            assert finding.passed, f"{name} {finding.check}: {finding.text}"


def test_rings_by_device(built):
    assert "substrate guard ring closed" in built["gw_nmirror_1x4"][0].check(built["gw_nmirror_1x4"][1])[3].text
    assert "nwell guard ring closed" in built["gw_pmirror_1x2"][0].check(built["gw_pmirror_1x2"][1])[3].text


def gate_width(gds, net):
    """Total gate width in nm of the units whose drain is on net."""
    drawing = geometry.read(gds)
    gates = drawing.region("GatPoly.drawing") & drawing.region("Activ.drawing")
    total = 0
    for unit in geometry.mos_units(drawing):
        if unit.net == net:
            box = db.Box(unit.x - 1, unit.y - 1, unit.x + 1, unit.y + 1)
            island = drawing.region("Activ.drawing").interacting(db.Region(box))
            total += sum(gate.bbox().height() for gate in (gates & island).each())
    return total


def test_total_width_of_the_1x4_mirror(built):
    # four 2 um units on the output and one on the input, each 2 fingers of 1 um
    cell, gds = built["gw_nmirror_1x4"]
    assert gate_width(gds, "D2") == 4 * 2000
    assert gate_width(gds, "D1") == 1 * 2000
    assert gate_width(gds, "VSS") == 2 * 2000


def test_total_width_of_the_1x2_pmos_mirror(built):
    cell, gds = built["gw_pmirror_1x2"]
    assert (gate_width(gds, "D1"), gate_width(gds, "D2"), gate_width(gds, "VDD")) == (2000, 4000, 4000)


def test_mirror_netlist():
    text = MOS_CELLS["gw_nmirror_1x4"].spice()
    assert text.startswith(".subckt gw_nmirror_1x4 D1 D2 G S VSS\n")
    assert text.count(" D1 G S VSS sg13_lv_nmos w=2u l=1u ng=2") == 1
    assert text.count(" D2 G S VSS sg13_lv_nmos w=2u l=1u ng=2") == 4
    assert text.count("VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2") == 2
    assert " m=" not in text


def test_pmos_mirror_netlist():
    text = MOS_CELLS["gw_pmirror_1x2"].spice()
    assert text.startswith(".subckt gw_pmirror_1x2 D1 D2 G S VDD\n")
    assert text.count(" D2 G S VDD sg13_lv_pmos w=2u l=1u ng=2") == 2
    assert text.count("VDD VDD VDD VDD sg13_lv_pmos") == 2


def test_cross_pair_gates_cross():
    text = MOS_CELLS["gw_ncross"].spice()
    assert text.startswith(".subckt gw_ncross D1 D2 S VSS\n")
    assert text.count(" D1 D2 S VSS sg13_lv_nmos w=1u l=0.5u ng=2") == 2
    assert text.count(" D2 D1 S VSS sg13_lv_nmos w=1u l=0.5u ng=2") == 2


def test_patterns():
    assert interdigitated((1, 4)) == ["BBABB"]
    assert interdigitated((1, 2)) == ["BAB"]
    assert interdigitated((1, 1)) == ["ABBA"]
    assert common_centroid((1, 1)) == ["AB", "BA"]
    with pytest.raises(BuildError, match="no interdigitated pattern for 1:3"):
        interdigitated((1, 3))
    with pytest.raises(BuildError, match="no common-centroid pattern for 1:4"):
        common_centroid((1, 4))
    with pytest.raises(BuildError, match="holds 1:2, not 1:4"):
        MosMirror("bad", ratio=(1, 4), pattern=["BAB"])
    with pytest.raises(BuildError, match="not a rectangle of groups A and B"):
        MosMirror("bad", ratio=(1, 1), pattern=["AB", "BAAB"])


@pytest.mark.parametrize("w, fingers, passed", [(0.6, 2, True), (0.62, 2, True), (0.61, 2, False), (0.5, 3, False)])
def test_finger_width_on_the_10_nm_grid(w, fingers, passed):
    if passed:
        MosMirror("fine", w=w, l=0.5, fingers=fingers)
    else:
        with pytest.raises(BuildError, match="off the 10 nm grid"):
            MosMirror("off", w=w, l=0.5, fingers=fingers)


def test_sizes_below_the_rules_are_refused():
    with pytest.raises(BuildError, match=r"the gate length is 120, below Gat.a \(130\)"):
        MosMirror("short", l=0.12)
    with pytest.raises(BuildError, match="too narrow for a Via1"):
        MosMirror("narrow", w=0.56, fingers=2)
    with pytest.raises(BuildError, match="not 'jfet'"):
        MosMirror("odd", kind="jfet")
    with pytest.raises(BuildError, match="not 'random'"):
        MosMirror("odd", style="random")


def moved_unit(gds, path, unit_x, dx):
    """A copy of a built cell with the device instance at x = unit_x moved by dx nm."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    chosen = [instance for instance in top.each_inst() if instance.trans.disp.x == unit_x]
    assert len(chosen) == 1
    chosen[0].transform(db.Trans(dx, 0))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("dx, passed", [(10, True), (11, False), (-11, False)])
def test_input_unit_moved_off_centre(built, tmp_path, dx, passed):
    cell, gds = built["gw_nmirror_1x4"]
    centroid, *_ = cell.check(moved_unit(gds, tmp_path / "moved.gds", cell.slot_x(3), dx))
    assert centroid.passed == passed, centroid.text
    if not passed:
        assert f"group D1 centroid is {abs(dx)}.0 nm from the array centre" in centroid.text


def test_missing_end_dummy_fails(built, tmp_path):
    cell, gds = built["gw_ncross"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    last = max(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    last.delete()
    layout.write(str(tmp_path / "short.gds"))
    _, dummies, *_ = cell.check(tmp_path / "short.gds")
    assert not dummies.passed
    assert "row end without a dummy" in dummies.text and "holds D1" in dummies.text


def draw_units(path, units, labelled=True, drain_metal=True):
    """MOS units as bare diffusion with vertical fingers; each unit's drain column carries its net's label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mos")
    add = lambda name, shape: top.shapes(layout.layer(*KIT.layer(name))).insert(shape)
    for index, (net, fingers) in enumerate(units):
        x = index * 5000
        add("Activ.drawing", db.Box(x, 0, x + 300 + fingers * 880, 1000))
        for finger in range(fingers):
            add("GatPoly.drawing", db.Box(x + 340 + finger * 880, -180, x + 840 + finger * 880, 1180))
        if drain_metal:
            add("Metal1.drawing", db.Box(x + 950, 0, x + 1110, 1000))
            if labelled:
                add("Metal1.text", db.Text(net, db.Trans(x + 1030, 500)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_unequal_fingers_name_both_units(tmp_path, first, second):
    units = geometry.mos_units(geometry.read(draw_units(tmp_path / "mos.gds", [("D1", first), ("D2", second)])))
    assert list(units.values()) == [first, second]
    finding = geometry.count_check(units, "fingers", "fingers")
    assert not finding.passed
    fewest, most = ("D1", "D2") if first < second else ("D2", "D1")
    assert f"2 in the {fewest} unit" in finding.text and f"3 in the {most} unit" in finding.text


def test_drain_found_right_of_the_first_finger(tmp_path):
    units = geometry.mos_units(geometry.read(draw_units(tmp_path / "mos.gds", [("D1", 1), ("D2", 2)])))
    assert [unit.net for unit in units] == ["D1", "D2"]


def test_unlabelled_drain(tmp_path):
    with pytest.raises(GeometryError, match="is on a net with no label"):
        geometry.mos_units(geometry.read(draw_units(tmp_path / "mos.gds", [("D1", 2)], labelled=False)))


def test_drain_without_metal(tmp_path):
    with pytest.raises(GeometryError, match="no Metal1 on the drain"):
        geometry.mos_units(geometry.read(draw_units(tmp_path / "mos.gds", [("D1", 2)], drain_metal=False)))


def test_no_gates(tmp_path, built):
    layout = db.Layout()
    layout.create_cell("gw_ncross").shapes(layout.layer(*KIT.layer("Activ.drawing"))).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(GeometryError, match="no gate crosses Activ"):
        MOS_CELLS["gw_ncross"].check(tmp_path / "empty.gds")


def test_missing_and_garbled_layouts(tmp_path):
    with pytest.raises(GeometryError, match="no such GDS file"):
        MOS_CELLS["gw_ncross"].check(tmp_path / "gw_ncross.gds")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03 not a layout")
    with pytest.raises(GeometryError, match="not a readable layout"):
        MOS_CELLS["gw_ncross"].check(tmp_path / "garbled.gds")


# feeds: every via between a trunk and its tracks, its Metal5 join or the ring's strap, read from the plan

def without_cut(gds, path, layer, x, y):
    """A copy of a built cell without the cut of layer centred at (x, y)."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.find_layer(*KIT.layer(layer)))
    chosen = [shape for shape in shapes.each() if (shape.bbox().center().x, shape.bbox().center().y) == (x, y)]
    assert len(chosen) == 1
    shapes.erase(chosen[0])
    layout.write(str(path))
    return path


def feed_finding(cell, gds):
    return cell.check(gds)[-1]


def planned(cell, net, to, level=3):
    return sorted((feed.x, feed.y) for feed in cell.feeds() if feed.net == net and feed.to == to and feed.level == level)


@pytest.mark.parametrize("which", ["middle", "end"])
def test_missing_source_feed_fails_naming_net_and_place(built, tmp_path, which):
    cell, gds = built["gw_ncross"]
    feeds = planned(cell, "S", "below track, row 0")
    assert len(feeds) == 3
    x, y = feeds[1] if which == "middle" else feeds[0]
    finding = feed_finding(cell, without_cut(gds, tmp_path / "cut.gds", "Via3.drawing", x, y))
    assert not finding.passed
    assert finding.text == f"missing feed: S Via3 to the below track, row 0 at ({x}, {y})"


@pytest.mark.parametrize("net", ["D1", "D2"])
def test_missing_drain_feed_fails(built, tmp_path, net):
    # a drain fed at one point loses its label with the cut, so the check can't read the units and says why
    cell, gds = built["gw_ncross"]
    x, y = planned(cell, net, "below track, row 0")[0]
    with pytest.raises(GeometryError, match=rf"net with no label; missing feed: {net} Via3 to the below track, "
                                            rf"row 0 at \({x}, {y}\)"):
        cell.check(without_cut(gds, tmp_path / "cut.gds", "Via3.drawing", x, y))


def test_missing_join_and_strap_feeds_fail(built, tmp_path):
    cell, gds = built["gw_ncross"]
    x, y = planned(cell, "S", "Metal5 join", level=4)[2]
    finding = feed_finding(cell, without_cut(gds, tmp_path / "join.gds", "Via4.drawing", x, y))
    assert not finding.passed and f"S Via4 to the Metal5 join at ({x}, {y})" in finding.text
    x, y = planned(cell, "VSS", "ring strap", level=1)[0]
    finding = feed_finding(cell, without_cut(gds, tmp_path / "strap.gds", "Via1.drawing", x, y))
    assert not finding.passed and f"VSS Via1 to the ring strap at ({x}, {y})" in finding.text


def test_two_rows_are_checked_against_their_own_plan(built, tmp_path):
    cell, gds = built["gw_nmirror_1x1"]
    assert feed_finding(cell, gds).passed
    assert planned(cell, "S", "below track, row 0") and not planned(cell, "S", "Metal5 join", level=4)
    x, y = planned(cell, "S", "below track, row 1")[0]
    finding = feed_finding(cell, without_cut(gds, tmp_path / "cut.gds", "Via3.drawing", x, y))
    assert not finding.passed and "row 1" in finding.text


def test_extra_cut_beside_a_planned_one_passes(built, tmp_path):
    cell, gds = built["gw_ncross"]
    x, y = planned(cell, "S", "below track, row 0")[1]
    layout = db.Layout()
    layout.read(str(gds))
    layer = layout.find_layer(*KIT.layer("Via3.drawing"))
    layout.top_cell().shapes(layer).insert(db.Box(x + 305, y - 95, x + 495, y + 95))
    layout.write(str(tmp_path / "extra.gds"))
    assert feed_finding(cell, tmp_path / "extra.gds").passed


def test_feed_check_without_its_cell(built, tmp_path):
    cell, gds = built["gw_ncross"]
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().name = "another"
    layout.write(str(tmp_path / "renamed.gds"))
    with pytest.raises(GeometryError, match="no cell named gw_ncross"):
        cell.check(tmp_path / "renamed.gds")


def test_feed_check_needs_feeds(built):
    cell, gds = built["gw_ncross"]
    with pytest.raises(GeometryError, match="no feeds to check"):
        geometry.feed_check(geometry.read(gds), [])


# source feed and track order, read from the canvas

SINK = dict(kind="nmos", ratio=(1, 1), w=80, l=8, fingers=2, apart=("D1", "D2"), current=100e-6)
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}


def canvas_nets(canvas):
    """{rect: net} of the canvas's metal and via rects, joined where they touch, named by the labels on them."""
    rects = [rect for rect in canvas.rects if rect.layer.startswith(("metal", "via"))]
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def layers(rect):
        return VIAS.get(rect.layer, (rect.layer,)) + ((rect.layer,) if rect.layer in VIAS else ())

    for first, one in enumerate(rects):
        for second in range(first + 1, len(rects)):
            other = rects[second]
            if set(layers(one)) & set(layers(other)) and one.x0 <= other.x1 and other.x0 <= one.x1 \
                    and one.y0 <= other.y1 and other.y0 <= one.y1:
                parent[root(first)] = root(second)
    names = {}
    for label in canvas.labels:
        for index, rect in enumerate(rects):
            if rect.layer == label.layer and rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1:
                names[root(index)] = label.text
    return {rect: names.get(root(index), "") for index, rect in enumerate(rects)}


def feeds(cell):
    """x of every Via3 that feeds the source track, and the span of the units' diffusion, both in nm."""
    canvas = cell.canvas()
    nets = canvas_nets(canvas)
    vias = sorted((rect.x0 + rect.x1) // 2 for rect, net in nets.items() if rect.layer == "via3" and net == "S")
    units = [placement.x for placement in canvas.placements if placement.name.startswith("XM")]
    return vias, (min(units), max(units) + cell.unit_width)


def test_single_row_sink_feeds_its_source_from_both_ends_and_the_middle():
    vias, (left, right) = feeds(MosMirror("row", **SINK))
    assert len(vias) == 3
    assert vias[0] < left and vias[2] > right
    assert abs(vias[1] - (left + right) / 2) <= 5


def test_two_row_sink_feeds_each_row_from_its_middle():
    vias, (left, right) = feeds(MosMirror("rows", style="common centroid", **SINK))
    assert len(vias) == 2
    assert all(abs(via - (left + right) / 2) <= 5 for via in vias)


def drain_spans(cell):
    """(row y, net, x0, x1) of each Metal3 piece of D1 and D2, and (row y, group net, x0, x1) of each unit."""
    canvas = cell.canvas()
    nets = canvas_nets(canvas)
    pieces = [((rect.y0 + cell.row_pitch // 2) // cell.row_pitch, net, rect.x0, rect.x1) for rect, net in nets.items()
              if rect.layer == "metal3" and net in ("D1", "D2") and rect.x1 - rect.x0 > rect.y1 - rect.y0]
    units = {}
    for slot in cell.slots():
        if slot.group:
            units[(slot.row, cell.slot_x(slot.column))] = cell.groups[slot.group]
    return pieces, units


@pytest.mark.parametrize("style", ["interdigitated", "common centroid"])
def test_each_drain_track_runs_only_over_its_own_units(style):
    cell = MosMirror("sink", style=style, **SINK)
    pieces, units = drain_spans(cell)
    assert {net for _, net, _, _ in pieces} == {"D1", "D2"}
    for row, net, x0, x1 in pieces:
        for (unit_row, x), owner in units.items():
            if unit_row == row and owner != net:
                assert x1 <= x or x0 >= x + cell.unit_width, f"{net} runs over a {owner} unit in row {row}"


def test_in_and_iref_tracks_have_the_source_between():
    cell = MosMirror("sink", style="common centroid", **SINK)
    assert cell.below[:3] == ["D1", "S", "D2"]


def test_track_order_with_the_two_nets_side_by_side_is_refused():
    with pytest.raises(BuildError, match="put D1 beside D2"):
        MosMirror("sink", style="common centroid", tracks=["S", "D1", "D2", "VSS"],
                  **{**SINK, "apart": ("D1", "D2")})
    MosMirror("sink", style="common centroid", tracks=["D1", "S", "D2", "VSS"], **SINK)


def test_unknown_net_names_fail():
    with pytest.raises(BuildError, match="no net 'IN'"):
        MosMirror("sink", **{**SINK, "apart": ("IN", "IREF")})
    with pytest.raises(BuildError, match="no net 'D3'"):
        MosMirror("sink", tracks=["D1", "S", "D3", "VSS"], **SINK)


def test_track_voltages_against_a_hand_calculation():
    # three unit loads on a track of 1 ohm a step fed at both ends: 1.5, 2, 1.5
    assert track_voltages({1: 1.0, 2: 1.0, 3: 1.0}, [0, 4]) == pytest.approx({1: 1.5, 2: 2.0, 3: 1.5})
    # fed at one end, the far load sees both currents over the first step
    assert track_voltages({1: 1.0, 2: 1.0}, [0]) == pytest.approx({1: 2.0, 2: 3.0})
    with pytest.raises(BuildError, match="no feed"):
        track_voltages({1: 1.0, 2: 1.0}, [])


@pytest.mark.parametrize("pattern, balanced", [(["ABBA"], True), (["AB", "BA"], True), (["AB"], True), (["BBABB"], False),
                                               (["BAB"], False), (["ABBBB"], False), (["BBBBA"], False)])
def test_source_feed_balance(pattern, balanced):
    ratio = (pattern[0].count("A"), pattern[0].count("B"))
    cell = MosMirror("feed", ratio=ratio, pattern=pattern)
    assert cell.plan.balanced == balanced
    if not balanced:
        assert cell.plan.drops["A"] != pytest.approx(cell.plan.drops["B"])


def test_unbalanced_row_is_refused_just_past_its_current():
    MosMirror("at", ratio=(1, 4), current=UNBALANCED_LIMIT)
    with pytest.raises(BuildError, match="refused above 20 uA a unit"):
        MosMirror("past", ratio=(1, 4), current=UNBALANCED_LIMIT * 1.01)
    MosMirror("balanced", ratio=(1, 1), current=1e-3)


def test_the_channel_mirrors_fit_inside_the_strip():
    for primitive in channel.primitives():
        rects = primitive.canvas().rects
        width = max(rect.x1 for rect in rects) - min(rect.x0 for rect in rects)
        assert width <= 126000, f"{primitive.name} is {width / 1000} um wide"


@pytest.mark.parametrize("past, passed", [(0, True), (5, False)])
def test_cut_at_the_edge_of_the_overlap(built, tmp_path, past, passed):
    cell, gds = built["gw_ncross"]
    x, y = planned(cell, "S", "below track, row 0")[1]
    drawing = geometry.read(gds)
    spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    overlap = (drawing.region("Metal3.drawing").interacting(spot) &
               drawing.region("Metal4.drawing").interacting(spot)).bbox()
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.find_layer(*KIT.layer("Via3.drawing")))
    cut, = [shape for shape in shapes.each() if shape.bbox().center() == db.Point(x, y)]
    shapes.transform(cut, db.Trans(overlap.right - cut.bbox().right + past, 0))
    layout.write(str(tmp_path / "moved.gds"))
    assert feed_finding(cell, tmp_path / "moved.gds").passed == passed
