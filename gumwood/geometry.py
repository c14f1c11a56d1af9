import math
from collections import Counter
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import klayout.db as db

from gumwood.kit import Kit

TOLERANCE_NM = {"centroid": 10}

# the npn13G2 collector bar is centred this far above its emitter window's centre
COLLECTOR_OFFSET_NM = 1130

# an rppd head's contact is centred this far beyond each end of the PolyRes body
RPPD_HEAD_NM = 280

WIRING = (
    ("Metal1.drawing", "Via1.drawing", "Metal2.drawing"),
    ("Metal2.drawing", "Via2.drawing", "Metal3.drawing"),
    ("Metal3.drawing", "Via3.drawing", "Metal4.drawing"),
    ("Metal4.drawing", "Via4.drawing", "Metal5.drawing"),
    ("Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing"),
)
LABELS = {
    "Metal1.drawing": "Metal1.text",
    "Metal2.drawing": "Metal2.text",
    "Metal3.drawing": "Metal3.text",
    "Metal4.drawing": "Metal4.text",
    "Metal5.drawing": "Metal5.text",
    "TopMetal1.drawing": "TopMetal1.text",
}
DEVICE_LAYERS = ("GatPoly.drawing", "EmWind.drawing", "MIM.drawing", "PolyRes.drawing")
RING_KINDS = ("substrate", "nwell")


class GeometryError(Exception):
    pass


@dataclass
class Finding:
    check: str
    passed: bool
    text: str


@dataclass(frozen=True)
class Unit:
    x: int
    y: int
    net: str


@dataclass(frozen=True)
class Segment:
    """A resistor body: its centre, the side it belongs to, and its drawn width and length in nm."""

    x: int
    y: int
    net: str
    width: int
    length: int


class Drawing:
    def __init__(self, path, layout, cell, kit):
        self.path = Path(path)
        self.layout = layout
        self.cell = cell
        self.kit = kit

    @property
    def name(self):
        return f"{self.path.name}:{self.cell.name}"

    def shapes(self, layer):
        index = self.layout.find_layer(*self.kit.layer(layer))
        if index is None:
            return None
        return self.cell.begin_shapes_rec(index)

    def region(self, layer):
        """The layer flattened and merged."""
        shapes = self.shapes(layer)
        return db.Region(shapes).merged() if shapes is not None else db.Region()

    def texts(self, layer):
        shapes = self.shapes(layer)
        return db.Texts(shapes) if shapes is not None else db.Texts()

    @cached_property
    def _nets(self):
        extractor = db.LayoutToNetlist(self.cell.name, self.layout.dbu)
        conductors = {}
        for layer in dict.fromkeys(name for step in WIRING for name in step):
            conductors[layer] = self.region(layer)
            extractor.register(conductors[layer], layer)
            extractor.connect(conductors[layer])
        for lower, cut, upper in WIRING:
            extractor.connect(conductors[lower], conductors[cut])
            extractor.connect(conductors[cut], conductors[upper])

        # labels name the nets they sit on
        for metal, text in LABELS.items():
            labels = self.texts(text)
            extractor.register(labels, text)
            extractor.connect(conductors[metal], labels)

        extractor.extract_netlist()
        return extractor, conductors

    def net_at(self, x, y, layer="Metal1.drawing"):
        """Name of the net on the layer at (x, y): None if nothing is drawn there, "" if unlabelled."""
        found = self.net_of(x, y, layer)
        return None if found is None else found[1]

    def net_of(self, x, y, layer="Metal1.drawing"):
        """(identity, name) of the net on the layer at (x, y), the name "" if unlabelled; None if nothing is there."""
        extractor, conductors = self._nets
        net = extractor.probe_net(conductors[layer], db.Point(x, y))
        if net is None:
            return None
        return net.cluster_id, net.name or ""

    def named_nets(self):
        """(identity, name) of every labelled net."""
        extractor, _ = self._nets
        top = extractor.netlist().circuit_by_name(self.cell.name)
        return [(net.cluster_id, net.name) for net in top.each_net() if net.name] if top else []


def read(path, cell=None, kit=None):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise GeometryError(f"{path}: the file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: not a readable layout ({error})") from error

    # geometry is compared in integer nm
    if not math.isclose(layout.dbu, 0.001):
        layout.transform(db.ICplxTrans(layout.dbu / 0.001))
        layout.dbu = 0.001

    if cell is None:
        tops = layout.top_cells()
        if not tops:
            raise GeometryError(f"{path}: the layout has no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise GeometryError(f"{path}: several top cells ({names}); name the one to check")
        found = tops[0]
    else:
        found = layout.cell(cell)
        if found is None:
            raise GeometryError(f"{path}: no cell named {cell}")
    if found.bbox().empty():
        raise GeometryError(f"{path}: cell {found.name} has no shapes")
    return Drawing(path, layout, found, kit or Kit())


def npn_units(drawing):
    windows = drawing.region("EmWind.drawing")
    if windows.is_empty():
        raise GeometryError(f"{drawing.name}: no emitter windows on EmWind.drawing")

    units = []
    for window in windows.each():
        x, y = window.bbox().center().x, window.bbox().center().y
        net = drawing.net_at(x, y + COLLECTOR_OFFSET_NM)
        if net is None:
            raise GeometryError(
                f"{drawing.name}: no Metal1 collector bar at {_at(x, y + COLLECTOR_OFFSET_NM)} "
                f"above the emitter window at {_at(x, y)}")
        if not net:
            raise GeometryError(
                f"{drawing.name}: the collector of the unit at {_at(x, y)} is on a net with no label")
        units.append(Unit(x, y, net))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def mos_units(drawing):
    """{Unit: finger count} of every MOS unit: a diffusion crossed by gate fingers, named by its drain's net.

    The drain is the contact column right of the first finger, on Metal1.
    """
    diffusion = drawing.region("Activ.drawing")
    gates = drawing.region("GatPoly.drawing") & diffusion
    if gates.is_empty():
        raise GeometryError(f"{drawing.name}: no gate crosses Activ")

    units = {}
    for island in diffusion.interacting(gates).each():
        box = island.bbox()
        fingers = sorted((gate.bbox() for gate in gates.inside(_region([island])).each()), key=lambda gate: gate.left)
        first = fingers[0]
        right = fingers[1].left if len(fingers) > 1 else box.right
        x, y = (first.right + right) // 2, (first.bottom + first.top) // 2
        net = drawing.net_at(x, y)
        if net is None:
            raise GeometryError(f"{drawing.name}: no Metal1 on the drain at {_at(x, y)} of the unit at "
                                f"{_at(box.center().x, box.center().y)}")
        if not net:
            raise GeometryError(f"{drawing.name}: the drain of the unit at {_at(box.center().x, box.center().y)} "
                                f"is on a net with no label")
        units[Unit(box.center().x, box.center().y, net)] = len(fingers)
    return dict(sorted(units.items(), key=lambda item: (item[0].y, item[0].x)))


def cap_units(drawing):
    """MIM units, each on the net of its top plate: the TopMetal1 over the middle of its MIM."""
    plates = drawing.region("MIM.drawing")
    if plates.is_empty():
        raise GeometryError(f"{drawing.name}: no MIM plates on MIM.drawing")

    units = []
    for plate in plates.each():
        x, y = plate.bbox().center().x, plate.bbox().center().y
        net = drawing.net_at(x, y, "TopMetal1.drawing")
        if net is None:
            raise GeometryError(f"{drawing.name}: no TopMetal1 top plate over the MIM at {_at(x, y)}")
        if not net:
            raise GeometryError(f"{drawing.name}: the top plate of the unit at {_at(x, y)} is on a net with no label")
        units.append(Unit(x, y, net))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def rppd_segments(drawing, port_sides, dummy="VSS"):
    """Resistor bodies on PolyRes.drawing, each with the side whose ports its series chain reaches.

    port_sides maps each port label to its side. A dummy has both heads on the dummy net. The bodies don't conduct
    in the metal netlist, so the two head nets of every other segment are joined, and each chain of joined nets
    must reach the labels of exactly one side.
    """
    bodies = list(drawing.region("PolyRes.drawing").each())
    if not bodies:
        raise GeometryError(f"{drawing.name}: no resistor bodies on PolyRes.drawing")

    found = []
    parents = {}

    def root(key):
        while parents.setdefault(key, key) != key:
            key = parents[key]
        return key

    for body in sorted(bodies, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        box = body.bbox()
        x, y = box.center().x, box.center().y
        if not body.is_box():
            raise GeometryError(f"{drawing.name}: the resistor body at {_at(x, y)} is not a straight stripe")
        heads = []
        for where, head_y in (("bottom", box.bottom - RPPD_HEAD_NM), ("top", box.top + RPPD_HEAD_NM)):
            net = drawing.net_of(x, head_y)
            if net is None:
                raise GeometryError(f"{drawing.name}: no Metal1 head at {_at(x, head_y)}, the {where} of the "
                                    f"resistor body at {_at(x, y)}")
            heads.append(net)
        if heads[0][1] == heads[1][1] == dummy:
            found.append((Segment(x, y, dummy, box.width(), box.height()), None))
            continue
        parents[root(heads[0][0])] = root(heads[1][0])
        found.append((Segment(x, y, "", box.width(), box.height()), heads[0][0]))

    # labels on each chain of joined head nets
    labels = {}
    for (key, name) in drawing.named_nets():
        if key in parents:
            labels.setdefault(root(key), set()).update(name.split(","))

    segments = []
    for segment, key in found:
        if key is None:
            segments.append(segment)
            continue
        reached = sorted(labels.get(root(key), set()))
        sides = sorted({port_sides.get(label, label) for label in reached})
        at = f"{drawing.name}: the resistor body at {_at(segment.x, segment.y)}"
        if not sides:
            raise GeometryError(f"{at} is in a series chain that reaches no labelled port")
        if len(sides) > 1:
            raise GeometryError(f"{at} is in a series chain that joins {', '.join(reached)}")
        if sides[0] == dummy:
            raise GeometryError(f"{at} is in a series chain that reaches {dummy}, but not at both of its own heads")
        segments.append(Segment(segment.x, segment.y, sides[0], segment.width, segment.length))

    # every end of every side must be labelled, not just one per chain
    reached = set().union(*labels.values())
    missing = sorted(port for port, side in port_sides.items() if side != dummy and port not in reached)
    if missing:
        raise GeometryError(f"{drawing.name}: no series chain reaches a label {', '.join(missing)}")
    return sorted(segments, key=lambda segment: (segment.y, segment.x))


def centre(units):
    """Centre of the bounding box of the unit centres."""
    if not units:
        raise GeometryError("no units to place")
    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def centroid(units, net):
    members = [unit for unit in units if unit.net == net]
    if not members:
        raise GeometryError(f"group {net} has no unit")
    return (sum(unit.x for unit in members) / len(members),
            sum(unit.y for unit in members) / len(members))


def centroid_check(units, groups=None, dummy="VSS", tolerance=TOLERANCE_NM["centroid"]):
    """Each group's centroid against the array centre; groups default to every net but the dummy's."""
    middle = centre(units)
    if groups is None:
        groups = sorted({unit.net for unit in units} - {dummy})
    if not groups:
        raise GeometryError("no groups to check")

    offsets = {}
    for group in groups:
        x, y = centroid(units, group)
        offsets[group] = math.hypot(x - middle[0], y - middle[1])
    worst = max(offsets, key=offsets.get)

    if offsets[worst] <= tolerance:
        return Finding("centroid", True,
                       f"worst group {worst}: centroid {offsets[worst]:.1f} nm from the array centre, "
                       f"within {tolerance} nm")
    return Finding("centroid", False,
                   f"group {worst} centroid is {offsets[worst]:.1f} nm from the array centre "
                   f"{_at(*middle)}, over the {tolerance} nm tolerance")


def dummy_check(units, dummy="VSS"):
    """One ring of dummies around a full grid of units."""
    return _dummies(units, dummy, ends_only=False)


def end_dummy_check(units, dummy="VSS"):
    """A dummy at both ends of every row of a full grid of units, and none between."""
    return _dummies(units, dummy, ends_only=True)


def _dummies(units, dummy, ends_only):
    if not units:
        raise GeometryError("no units to place")
    columns = sorted({unit.x for unit in units})
    rows = sorted({unit.y for unit in units})
    size = f"{len(columns)} x {len(rows)}"

    # full grid
    taken = Counter((unit.x, unit.y) for unit in units)
    missing = [_at(x, y) for y in rows for x in columns if (x, y) not in taken]
    doubled = [_at(*position) for position, count in taken.items() if count > 1]
    if missing or doubled:
        problems = []
        if missing:
            problems.append(f"no unit at {_listed(missing)}")
        if doubled:
            problems.append(f"several units at {_listed(doubled)}")
        return Finding("dummies", False, f"not a full {size} grid: {'; '.join(problems)}")
    if len(columns) < 3 or (len(rows) < 3 and not ends_only):
        return Finding("dummies", False, f"a {size} grid has no inner positions")

    # dummies on the edge, or at the row ends only
    nets = {(unit.x, unit.y): unit.net for unit in units}
    edge_wrong, inner_wrong = [], []
    for (x, y), net in sorted(nets.items(), key=lambda item: (item[0][1], item[0][0])):
        on_edge = x in (columns[0], columns[-1]) or (y in (rows[0], rows[-1]) and not ends_only)
        if on_edge and net != dummy:
            edge_wrong.append(f"{_at(x, y)} holds {net}")
        if not on_edge and net == dummy:
            inner_wrong.append(_at(x, y))
    problems = []
    edge, inner = ("row end", "position between the row ends") if ends_only else ("edge position", "inner position")
    if edge_wrong:
        problems.append(f"{edge} without a dummy: {_listed(edge_wrong)}")
    if inner_wrong:
        problems.append(f"{inner} holds a dummy: {_listed(inner_wrong)}")
    if problems:
        return Finding("dummies", False, "; ".join(problems))
    if ends_only:
        rows_text = f"each of {len(rows)} rows" if len(rows) > 1 else "the row"
        return Finding("dummies", True, f"{size} grid, a dummy at both ends of {rows_text} and none between")
    inner = (len(columns) - 2) * (len(rows) - 2)
    return Finding("dummies", True,
                   f"{size} grid, a dummy on each of {len(units) - inner} edge positions and none inside")


def count_check(counts, what, check):
    """Every unit holds the same number of parts; counts is {Unit: number}, what names the parts."""
    if not counts:
        raise GeometryError(f"no units to count {what} in")
    fewest = min(counts, key=lambda unit: (counts[unit], unit.y, unit.x))
    most = max(counts, key=lambda unit: (counts[unit], -unit.y, -unit.x))
    if counts[fewest] == counts[most]:
        return Finding(check, True, f"each of {len(counts)} units has {counts[most]} {what}")
    return Finding(check, False,
                   f"units differ in {what}: {counts[fewest]} in the {fewest.net} unit at {_at(fewest.x, fewest.y)}, "
                   f"{counts[most]} in the {most.net} unit at {_at(most.x, most.y)}")


def group_count_check(units, wanted, dummy="VSS"):
    """Each group holds the number of units that its ratio asks; wanted is {net: count}."""
    if not units:
        raise GeometryError("no units to count")
    if not wanted:
        raise GeometryError("no groups to count")
    found = Counter(unit.net for unit in units)
    problems = [f"group {net} holds {found[net]} units, not {count}"
                for net, count in wanted.items() if found[net] != count]
    strays = sorted(set(found) - set(wanted) - {dummy})
    if strays:
        problems.append(f"units on nets that are neither a group nor the dummy net {dummy}: "
                        f"{', '.join(f'{found[net]} on {net}' for net in strays)}")
    if problems:
        return Finding("units", False, "; ".join(problems))
    return Finding("units", True, ", ".join(f"group {net} holds {count} units" for net, count in wanted.items()))


def segment_check(segments, ratio, sides=("A", "B")):
    """Every body of one width and length, and the sides' segment counts in the ratio.

    The size most segments share is the reference, and the segment furthest from it is named.
    """
    if not segments:
        raise GeometryError("no segments to compare")
    sizes = Counter((segment.width, segment.length) for segment in segments)
    width, length = sizes.most_common(1)[0][0]
    offset = lambda segment: max(abs(segment.width - width), abs(segment.length - length))
    worst = max(segments, key=lambda segment: (offset(segment), -segment.y, -segment.x))
    counts = [sum(segment.net == side for segment in segments) for side in sides]

    problems = []
    if offset(worst):
        problems.append(f"the {worst.net} segment at {_at(worst.x, worst.y)} is {worst.width} x {worst.length} nm, "
                        f"the others' {width} x {length} nm")
    if counts[0] * ratio[1] != counts[1] * ratio[0] or not all(counts):
        problems.append(f"{sides[0]} holds {counts[0]} and {sides[1]} {counts[1]} segments, "
                        f"not {ratio[0]}:{ratio[1]}")
    if problems:
        return Finding("segments", False, "; ".join(problems))
    return Finding("segments", True,
                   f"each of {len(segments)} segments is {width} x {length} nm; {sides[0]} holds {counts[0]} and "
                   f"{sides[1]} {counts[1]}, {ratio[0]}:{ratio[1]}")


def feed_check(drawing, feeds):
    """Each planned feed has a cut of its via layer inside the overlap of the two metals it joins at its place.

    feeds are objects with net, level (the cut from Metal{level} up), x, y and to (what the trunk meets there).
    """
    if not feeds:
        raise GeometryError(f"{drawing.name}: no feeds to check")
    regions = {}

    def region(layer):
        if layer not in regions:
            regions[layer] = drawing.region(layer)
        return regions[layer]

    missing = []
    for feed in feeds:
        if not 1 <= feed.level <= len(WIRING):
            raise GeometryError(f"{drawing.name}: no via level {feed.level} for the feed of {feed.net}")
        lower, cut, upper = WIRING[feed.level - 1]
        spot = _region([db.Box(feed.x - 1, feed.y - 1, feed.x + 1, feed.y + 1)])
        overlap = region(lower).interacting(spot) & region(upper).interacting(spot)
        if region(cut).inside(overlap).is_empty():
            missing.append(f"{feed.net} {cut.split('.')[0]} to the {feed.to} at {_at(feed.x, feed.y)}")
    if missing:
        return Finding("feeds", False, f"missing feed: {_listed(missing)}")
    nets = len({feed.net for feed in feeds})
    return Finding("feeds", True, f"each of {len(feeds)} planned feeds of {nets} nets has its cut between trunk and "
                                  f"track, join or strap")


def ring_check(drawing, kind):
    if kind not in RING_KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    diffusion = list(drawing.region("Activ.drawing").each())
    others = {layer: drawing.region(layer) for layer in DEVICE_LAYERS}

    # the ring is the outermost Activ polygon with a hole, or an open one wrapped around the rest
    candidates = [polygon for polygon in diffusion
                  if polygon.holes() or _wraps(polygon, _devices(polygon, diffusion, others))]
    if not candidates:
        raise GeometryError(
            f"no guard ring found in {drawing.name}: no Activ polygon has a hole or wraps the devices")
    ring = max(candidates, key=lambda polygon: polygon.bbox().area())
    devices = _devices(ring, diffusion, others)
    diffusion = _region([ring])

    problems = []
    if ring.holes() == 0:
        problems.append("ring is open (the outermost Activ polygon has no hole)")
    elif ring.holes() > 1:
        problems.append(f"ring diffusion has {ring.holes()} holes")

    # implant and well
    implant = drawing.region("pSD.drawing")
    well = drawing.region("NWell.drawing")
    if kind == "substrate":
        if not (diffusion - implant).is_empty():
            problems.append("ring diffusion is not all under pSD")
        if not (diffusion & well).is_empty():
            problems.append("ring diffusion overlaps NWell")
    else:
        if not (diffusion - well).is_empty():
            problems.append("ring diffusion is not all inside NWell")
        if not (diffusion & implant).is_empty():
            problems.append("ring diffusion is under pSD")

    # strap
    straps = list(drawing.region("Metal1.drawing").overlapping(diffusion).each())
    if not straps:
        problems.append("no Metal1 strap over the ring")
    elif len(straps) > 1:
        problems.append(f"{len(straps)} Metal1 polygons over the ring, not one strap")
    elif straps[0].holes() == 0:
        problems.append("strap is cut (the Metal1 strap has no hole)")
    elif straps[0].holes() > 1:
        problems.append(f"strap has {straps[0].holes()} holes")
    else:
        stretches = contact_stretches(drawing, straps[0], diffusion)
        problems += contact_problems(stretches, contact_limit(drawing.kit))

    # devices inside the holes of diffusion and strap
    inside = _holes(ring)
    if len(straps) == 1 and straps[0].holes():
        inside &= _holes(straps[0])
    if ring.holes():
        for layer, region in devices.items():
            outside = region.not_inside(inside)
            if not outside.is_empty():
                count = outside.count()
                problems.append(f"device outside the ring: {count} {layer} shape{'s' * (count > 1)}, "
                                f"first at {next(outside.each()).bbox()}")

    if problems:
        return Finding("ring", False, f"{kind} guard ring: {'; '.join(problems)}")
    count = sum(region.count() for region in devices.values())
    side, (stretch, _) = _worst(stretches)
    return Finding("ring", True,
                   f"{kind} guard ring closed, strap closed, longest stretch without a contact {stretch} nm "
                   f"on the {side} side, {count} device shapes inside")


def contact_limit(kit):
    """The shortest stretch of a ring side that one lost contact leaves, in nm. No stretch may be as long.

    Magic centres a side's contacts at a pitch of Cnt.a + Cnt.b, its first and last contact Cnt.b + Cnt.a / 2 to
    that plus half a pitch from the strap's inner corners (260 nm to 430 nm in make ring-study), so a lost contact
    leaves at least one pitch more than the shortest end.
    """
    pitch = kit.rule("Cnt.a") + kit.rule("Cnt.b")
    return kit.rule("Cnt.b") + kit.rule("Cnt.a") // 2 + pitch


def contact_marks(drawing, strap, diffusion):
    """{side: [start, contact centres in order, end]} along each side of a strap.

    A side runs between the corners of the strap's hole. Only contacts inside both the strap and the ring's
    diffusion count.
    """
    outer, inner = strap.bbox(), _holes(strap).bbox()
    contacts = drawing.region("Cont.drawing").inside(_region([strap])).inside(diffusion)
    centres = [polygon.bbox().center() for polygon in contacts.each()]
    sides = {
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), True),
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top), True),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), False),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), False),
    }

    marks = {}
    for side, (band, horizontal) in sides.items():
        along = sorted(point.x if horizontal else point.y for point in centres if band.contains(point))
        ends = (band.left, band.right) if horizontal else (band.bottom, band.top)
        marks[side] = [ends[0], *along, ends[1]]
    return marks


def contact_stretches(drawing, strap, diffusion):
    """{side: (longest stretch without a contact centre, where it starts)}, from each end or between neighbours."""
    outer, inner = strap.bbox(), _holes(strap).bbox()
    middle = {"bottom": (outer.bottom + inner.bottom) // 2, "top": (inner.top + outer.top) // 2,
              "left": (outer.left + inner.left) // 2, "right": (inner.right + outer.right) // 2}

    stretches = {}
    for side, marks in contact_marks(drawing, strap, diffusion).items():
        start, end = max(zip(marks, marks[1:]), key=lambda pair: pair[1] - pair[0])
        at = (start, middle[side]) if side in ("bottom", "top") else (middle[side], start)
        stretches[side] = (end - start, at)
    return stretches


def contact_problems(stretches, limit):
    problems = []
    for side, (stretch, at) in stretches.items():
        if stretch >= limit:
            problems.append(f"{side} side of the strap goes {stretch} nm without a contact from {_at(*at)}, "
                            f"{limit} nm or more")
    return problems


def _worst(stretches):
    side = max(stretches, key=lambda name: stretches[name][0])
    return side, stretches[side]


def _region(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region


def _holes(polygon):
    return _region(db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes()))


def _devices(ring, diffusion, others):
    return {"Activ.drawing": _region(polygon for polygon in diffusion if polygon != ring), **others}


def _wraps(polygon, devices):
    """An open ring: its box holds every device shape and it touches none."""
    shapes = _region(shape for region in devices.values() for shape in region.each())
    if shapes.is_empty():
        return False
    return shapes.bbox().inside(polygon.bbox()) and shapes.interacting(_region([polygon])).is_empty()


def _at(x, y):
    return f"({_nm(x)}, {_nm(y)})"


def _nm(value):
    return f"{value:.0f}" if float(value).is_integer() else f"{value:.1f}"


def _listed(items, limit=6):
    if len(items) <= limit:
        return ", ".join(items)
    return f"{', '.join(items[:limit])} and {len(items) - limit} more"
