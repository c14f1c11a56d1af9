from dataclasses import dataclass

from .. import geometry
from ..devices import Device
from .base import BuildError, Canvas, Primitive
from .rings import draw_ring, ring_box

KINDS = {"nmos": ("sg13_lv_nmos", "substrate", "VSS"), "pmos": ("sg13_lv_pmos", "nwell", "VDD")}

# sg13_lv_nmos and sg13_lv_pmos as the PCells draw them, in nm from the diffusion's lower left corner
COLUMN = (70, 230)
GATE_OFFSET = 340
GATE_CONTACT_SPACE = 110
GATE_OVERHANG = 180
SELECT_X = 180
WELL_MARGIN = 310

# room between the diffusions of neighbouring units; their selects and wells merge
UNIT_SPACE = 300
# the gate bar above the fingers: poly from the finger ends, a contact strip inset in it
GATE_BAR = 420
CONTACT_INSET_X, CONTACT_INSET_Y = 70, 60
TRACK_SPACE = 260
TRUNK_SPACE = 400

# Magic's squares-grid border around a via cut
MAGIC_BORDER = 5

# a unit's current above which a pattern whose source track can't be fed evenly is refused (doc/primitives.rst)
UNBALANCED_LIMIT = 20e-6


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    group: str  # "" for a dummy


def interdigitated(ratio):
    """One row: the single unit in the middle of the many, or ABBA for 1:1."""
    unit, many = ratio
    if (unit, many) == (1, 1):
        return ["ABBA"]
    if unit == 1 and many % 2 == 0:
        return ["B" * (many // 2) + "A" + "B" * (many // 2)]
    raise BuildError(f"no interdigitated pattern for {unit}:{many}; give the pattern")


def common_centroid(ratio):
    """Two rows, the second the first reversed."""
    if tuple(ratio) == (1, 1):
        return ["AB", "BA"]
    raise BuildError(f"no common-centroid pattern for {ratio[0]}:{ratio[1]}; give the pattern")


def micron(value):
    """A length in nm as a PCell parameter string."""
    return f"{value / 1000:g}u"


@dataclass(frozen=True)
class Feed:
    """A via that joins a net's trunk to one of its tracks or to its Metal5 join, or its ring strap to the trunk."""

    net: str
    level: int  # the cut from metal{level} to metal{level + 1}
    x: int
    y: int
    to: str


@dataclass(frozen=True)
class Frame:
    tracks: dict
    trunks: dict
    row_pitch: int
    bottom_track: int
    highest_track: int
    left: int
    track_end: int
    top: int
    joins: dict
    box: tuple
    strap: int


class MosArray(Primitive):
    """Units of one sg13_lv_nmos or sg13_lv_pmos size in rows, a dummy at each row end, inside a guard ring.

    Each unit has its sources on the even contact columns and its drain on the odd ones; groups A and B have
    their own drain nets, and every dummy terminal is on the ring's net.
    """

    spice_template = "mos_array.spice.j2"

    def __init__(self, name, kind, w, l, fingers, pattern, kit=None, apart=None, tracks=None, current=10e-6):
        super().__init__(name, kit)
        if kind not in KINDS:
            raise BuildError(f"a MOS array is one of {', '.join(KINDS)}, not {kind!r}")
        self.kind = kind
        self.model, self.ring_kind, self.ring_net = KINDS[kind]
        self.width, self.length, self.fingers = round(w * 1000), round(l * 1000), int(fingers)
        self.pattern = list(pattern)
        if len({len(row) for row in self.pattern}) != 1 or set("".join(self.pattern)) - {"A", "B"}:
            raise BuildError(f"pattern {self.pattern} is not a rectangle of groups A and B")

        # a finger narrower than 0.3 um and off the 10 nm grid gets no contacts from the PCell
        self.finger_width = self.width // self.fingers
        if self.finger_width * self.fingers != self.width or self.finger_width % 10:
            raise BuildError(f"{name}: a finger of {w} um over {fingers} is off the 10 nm grid")
        self.unit = Device.of(kind, w=micron(self.width), l=micron(self.length), ng=str(self.fingers))

        self.via, self.wire, self.pad = self.wiring()
        self.trunk = -(-round(self.kit.rule("Mn.d") * 1e6 / self.wire) // 10) * 10
        # the PCell's column is narrower than a Via1 cut with its enclosure
        self.column_metal = self.kit.rule("V1.a") + 2 * self.kit.rule("V1.c") + 2 * MAGIC_BORDER
        self._check_rules()
        self.below = self._order_tracks(apart, tracks)
        self.plan = self._plan()
        if not self.plan.balanced and current > UNBALANCED_LIMIT:
            raise BuildError(f"{name}: pattern {self.pattern} can't feed its source track so that every group sees "
                             f"the same drop, so it is refused above {UNBALANCED_LIMIT * 1e6:g} uA a unit "
                             f"({current * 1e6:g} uA asked); draw it as two rows")

    def _check_rules(self):
        self.require(self.length, "Gat.a", "the gate length")
        if self.finger_width < self.via:
            raise BuildError(f"{self.name}: a finger of {self.finger_width} nm is too narrow for a Via1 on its columns")
        dummy_strap = GATE_OFFSET + CONTACT_INSET_X + self.via
        self.require(COLUMN[0] + self.pitch - dummy_strap, "M1.b", "the Metal1 from a dummy's gate strap")
        self.require(self.pitch - self.column_metal, "M1.b", "the Metal1 between columns")
        self.require(self.pitch - self.wire, "Mn.b", "the Metal2 between column stubs")
        self.require(UNIT_SPACE + 2 * COLUMN[0] + (COLUMN[1] - COLUMN[0]) - self.wire, "Mn.b",
                     "the Metal2 between units")
        self.require(UNIT_SPACE, "Act.b", "the space between units")
        self.require(TRACK_SPACE, "Mn.b", "the space between tracks")
        self.require(TRUNK_SPACE, "Mn.b", "the space between trunks")
        self.require(self.trunk_gap(1) - 2 * SELECT_X, "pSD.b", "the select between units split by a trunk")

    @property
    def pitch(self):
        """Contact column to contact column."""
        return self.length + (COLUMN[1] - COLUMN[0]) + 2 * GATE_CONTACT_SPACE

    @property
    def unit_width(self):
        return self.fingers * self.pitch + COLUMN[0] + COLUMN[1]

    @property
    def groups(self):
        return {"A": "D1", "B": "D2"}

    def gate_net(self, group):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def trunk_gap(self, count):
        """The room between two units that holds count trunks."""
        if not count:
            return UNIT_SPACE
        return count * self.wire + (count + 1) * TRUNK_SPACE

    def slots(self):
        """The pattern with a dummy at each end of each row, row 0 at the bottom."""
        rows = [["", *row, ""] for row in reversed(self.pattern)]
        return [Slot(row, column, group) for row, groups in enumerate(rows) for column, group in enumerate(groups)]

    def spice_context(self):
        units = [{"name": self._instance(slot), "drain": self.groups[slot.group], "gate": self.gate_net(slot.group)}
                 for slot in self.slots() if slot.group]
        dummies = [self._instance(slot) for slot in self.slots() if not slot.group]
        size = f"w={micron(self.width)} l={micron(self.length)} ng={self.fingers}"
        return {"model": self.model, "size": size, "units": units, "dummies": dummies, "ring_net": self.ring_net}

    @staticmethod
    def _instance(slot):
        return f"XM{slot.row}_{slot.column}" if slot.group else f"XD{slot.row}_{slot.column}"

    # tracks and trunks

    def _order_tracks(self, apart, tracks):
        """The Metal3 tracks below each row, nearest the row first; the two nets of apart get the source between."""
        nets = ["S", *dict.fromkeys(self.groups.values()), self.ring_net]
        named = set(nets) | {self.gate_net(group) for group in self.groups}
        for net in [*(apart or ()), *(tracks or ())]:
            if net not in named:
                raise BuildError(f"{self.name}: no net {net!r} in the array; its nets are {', '.join(sorted(named))}")
        if apart is not None:
            apart = tuple(apart)
            if len(apart) != 2 or len(set(apart)) != 2 or "S" in apart or not set(apart) <= set(nets):
                raise BuildError(f"{self.name}: apart names two drain or ring tracks, not {apart}")
        if tracks is None:
            order = ["S", *nets[1:]]
            if apart:
                order = [apart[0], "S", apart[1], *[net for net in nets[1:] if net not in apart]]
        else:
            order = list(tracks)
            if sorted(order) != sorted(nets):
                raise BuildError(f"{self.name}: tracks {order} are not the array's tracks {nets}")
        if apart and abs(order.index(apart[0]) - order.index(apart[1])) < 2:
            raise BuildError(f"{self.name}: tracks {order} put {apart[0]} beside {apart[1]}")
        return order

    def _rows(self):
        rows = {}
        for slot in self.slots():
            rows.setdefault(slot.row, []).append(slot)
        return [sorted(row, key=lambda slot: slot.column) for _, row in sorted(rows.items())]

    def _plan(self):
        """Where the trunks stand: gaps between slots hold the source and drain trunks, the rest stand at the right."""
        rows = self._rows()
        columns = len(rows[0])
        active = columns - 2
        ends, middle = [1, columns - 1], ([1 + active // 2] if active % 2 == 0 else [])

        drains = {net: self._cover([run for row in rows for run in self._runs(row, net)], columns)
                  for net in dict.fromkeys(self.groups.values())}

        candidates = [middle, ends, sorted(ends + middle)] if middle else [ends]
        for feeds in candidates:
            plan = Plan(self, rows, {"S": feeds, **drains})
            if plan.balanced:
                return plan
        return plan

    def gap_order(self, nets):
        """Trunks of one gap from left to right: the source in the middle, the others by track order on either side."""
        others = sorted((net for net in nets if net != "S"), key=self._trunk_order)
        if "S" not in nets:
            return others
        left, right = others[0::2], others[1::2]
        width = max(len(left), len(right))
        return [None] * (width - len(left)) + left[::-1] + ["S"] + right + [None] * (width - len(right))

    @staticmethod
    def _cover(runs, columns):
        """The fewest gaps that give every run of a drain a trunk beside it or inside it, nearest the centre first."""
        wanted, chosen = list(runs), []
        centre = columns / 2
        while wanted:
            reach = {}
            for first, last in wanted:
                for gap in range(first, last + 2):
                    reach.setdefault(gap, []).append((first, last))
            gap = min(reach, key=lambda gap: (-len(reach[gap]), abs(gap - centre), gap))
            chosen.append(gap)
            wanted = [run for run in wanted if run not in reach[gap]]
        return sorted(chosen)

    def slot_x(self, column):
        return self.plan.x[column]

    def frame(self):
        """Where the tracks, trunks, Metal5 joins and the ring stand, before anything is painted."""
        plan = self.plan
        half = self.wire // 2
        step = self.wire + TRACK_SPACE
        below = self.below
        above = sorted({self.gate_net(group) for group in self.groups})

        # a row: tracks below, the units, the gate bar, tracks above
        bottom_track = -GATE_OVERHANG - TRACK_SPACE - half - (len(below) - 1) * step
        gate_via = self.finger_width + GATE_OVERHANG + GATE_BAR + self.via // 2
        top_track = gate_via + self.via // 2 + TRACK_SPACE + half
        tracks = {("below", net): bottom_track + (len(below) - 1 - index) * step for index, net in enumerate(below)}
        tracks.update({("above", net): top_track + index * step for index, net in enumerate(above)})
        row_pitch = top_track + (len(above) - 1) * step + half + TRACK_SPACE + half - bottom_track

        # trunks in the gaps, the source in the middle of its own; the others at the right
        trunks = {}
        for net, x in plan.trunk_x:
            trunks.setdefault(net, []).append(x)
        right = plan.x[-1] + self.unit_width + SELECT_X
        outside = [net for net in dict.fromkeys([*below, *above]) if net not in trunks]
        for index, net in enumerate(outside):
            trunks[net] = [right + TRUNK_SPACE + half + index * (self.wire + TRUNK_SPACE)]
        track_end = max(max(xs) for xs in trunks.values()) + half
        left = -SELECT_X - WELL_MARGIN

        top = (len(plan.rows) - 1) * row_pitch + max(tracks.values()) + half
        joined = [net for net, xs in trunks.items() if len(xs) > 1]
        top += len(joined) * (self.wire + TRACK_SPACE)
        joins = {net: top - half - (index + 1) * (self.wire + TRACK_SPACE) for index, net in enumerate(joined)}
        box = (left, bottom_track - half, track_end, top)
        return Frame(tracks, trunks, row_pitch, bottom_track, top_track + (len(above) - 1) * step, left, track_end,
                     top, joins, box, ring_box(self.ring_kind, box).strap_centre("bottom"))

    def feeds(self, frame=None):
        """Every via that the plan puts between a trunk and its tracks, its Metal5 join, or the ring's strap."""
        frame = frame or self.frame()
        half = self.wire // 2
        found = []
        for row in self.plan.rows:
            y = row[0].row * frame.row_pitch
            for (side, net), centre in frame.tracks.items():
                for start, stop in self._track_spans(row, side, net, frame.trunks[net], frame.left, frame.track_end):
                    found += [Feed(net, 3, x, y + centre, f"{side} track, row {row[0].row}")
                              for x in frame.trunks[net] if start <= x - half and x + half <= stop]
        for net, y in frame.joins.items():
            found += [Feed(net, 4, x, y, "Metal5 join") for x in frame.trunks[net]]
        x = frame.trunks[self.ring_net][0]
        found += [Feed(self.ring_net, level, x, frame.strap, "ring strap") for level in (1, 2, 3)]
        return found

    def canvas(self):
        canvas = Canvas()
        plan = self.plan
        frame = self.frame()
        self.row_pitch = frame.row_pitch
        half = self.wire // 2
        trunks = frame.trunks
        feeds = self.feeds(frame)

        for row in plan.rows:
            for slot in row:
                x, y = plan.x[slot.column], slot.row * frame.row_pitch
                canvas.place(self.unit, self._instance(slot), x, y)
                self._wire_unit(canvas, x, y, slot, frame.tracks, frame.bottom_track, frame.highest_track)

        # tracks: each drain over its own runs, reaching out to a trunk beside them
        for row in plan.rows:
            y = row[0].row * frame.row_pitch
            for (side, net), centre in frame.tracks.items():
                for start, stop in self._track_spans(row, side, net, trunks[net], frame.left, frame.track_end):
                    canvas.paint("metal3", start, y + centre - half, stop, y + centre + half)
        lowest = {}
        for feed in feeds:
            if "track" in feed.to:
                self.paint_via(canvas, "via3", feed.x, feed.y)
                lowest[(feed.net, feed.x)] = min(lowest.get((feed.net, feed.x), feed.y), feed.y)

        top = frame.top
        draw_ring(self, canvas, self.ring_kind, frame.box)
        for net, xs in trunks.items():
            for x in xs:
                low = frame.strap if net == self.ring_net else lowest.get((net, x), top)
                canvas.paint("metal4", x - half, min(low - self.via // 2, top - self.trunk), x + half, top)
            # a net with several trunks takes its port on the middle one, so the outer trunks draw through equal
            # lengths of the Metal5 join
            canvas.label(net, "metal4", sorted(xs)[len(xs) // 2], top - half)

        # a net with trunks in several gaps joins them on Metal5 across the top
        for net, y in frame.joins.items():
            canvas.paint("metal5", min(trunks[net]) - half, y - half, max(trunks[net]) + half, y + half)
        for feed in feeds:
            if feed.to == "Metal5 join":
                self.paint_via(canvas, "via4", feed.x, feed.y)

        # the ring joins its net through a via stack on its bottom strap
        self.via_stack(canvas, trunks[self.ring_net][0], frame.strap)
        return canvas

    def _trunk_order(self, net):
        return self.below.index(net) if net in self.below else len(self.below)

    def _track_spans(self, row, side, net, trunks, left, track_end):
        """(start, stop) of each piece of a net's track along one row."""
        half = self.wire // 2

        def reaching(low, high):
            nearest = min(trunks, key=lambda x: 0 if low <= x <= high else min(abs(x - low), abs(x - high)))
            return min(low, nearest) - half, max(high, nearest) + half

        if side == "above":
            xs = [self.plan.x[slot.column] + self.unit_width // 2 for slot in row
                  if slot.group and self.gate_net(slot.group) == net]
            return [reaching(min(xs), max(xs))] if xs else []
        if net == "S":
            xs = [x for slot in row if slot.group for x, _ in self.source_shares(slot, self.plan.x)]
            return [(min(xs + trunks) - half, max(xs + trunks) + half)]
        if net in self.groups.values():
            spans = []
            for first, last in self._runs(row, net):
                xs = [x for slot in row[first:last + 1] for x in self._drain_columns(slot)]
                spans.append(reaching(min(xs), max(xs)))
            return spans
        return [(left, track_end)]

    def _runs(self, row, net):
        runs, run = [], []
        for slot in row + [Slot(-1, len(row), "")]:
            if slot.group and self.groups[slot.group] == net:
                run.append(slot.column)
            elif run:
                runs.append((run[0], run[-1]))
                run = []
        return runs

    def _first_column(self, slot, xs):
        return xs[slot.column] + COLUMN[0] + (COLUMN[1] - COLUMN[0]) // 2

    def _drain_columns(self, slot):
        x = self._first_column(slot, self.plan.x)
        return [x + column * self.pitch for column in range(1, self.fingers + 1, 2)]

    def source_shares(self, slot, xs):
        """(x, share of the unit's current) of each source column; an edge column serves one finger, others two."""
        x = self._first_column(slot, xs)
        return [(x + column * self.pitch, ((column > 0) + (column < self.fingers)) / self.fingers)
                for column in range(0, self.fingers + 1, 2)]

    def _wire_unit(self, canvas, x, y, slot, tracks, lowest, highest):
        half = self.wire // 2
        dummy = not slot.group
        drain = self.ring_net if dummy else self.groups[slot.group]
        source = self.ring_net if dummy else "S"

        # every column down to the lowest track, a Via2 on its own net's track
        via_across = self.kit.rule("V1.a") + 2 * MAGIC_BORDER
        for column in range(self.fingers + 1):
            centre = x + COLUMN[0] + column * self.pitch + (COLUMN[1] - COLUMN[0]) // 2
            middle = y + self.finger_width // 2
            canvas.paint("via1", centre - via_across // 2, middle - self.via // 2,
                         centre + via_across // 2, middle + self.via // 2)
            canvas.paint("metal1", centre - self.column_metal // 2, middle - self.via // 2,
                         centre + self.column_metal // 2, middle + self.via // 2)
            canvas.paint("metal2", centre - half, y + lowest - half, centre + half, middle + self.via // 2)
            net = source if column % 2 == 0 else drain
            self.paint_via(canvas, "via2", centre, y + tracks[("below", net)])

        # gate bar over every finger, its contact strip, and a Via1 above it at the unit's centre
        first = x + GATE_OFFSET
        last = x + GATE_OFFSET + (self.fingers - 1) * self.pitch + self.length
        bar_bottom = y + self.finger_width + GATE_OVERHANG
        canvas.paint("poly", first, bar_bottom, last, bar_bottom + GATE_BAR)
        canvas.paint("pc", first + CONTACT_INSET_X, bar_bottom + CONTACT_INSET_Y, last - CONTACT_INSET_X,
                     bar_bottom + GATE_BAR)
        middle = x + self.unit_width // 2
        gate_via = bar_bottom + GATE_BAR + self.via // 2
        self.paint_via(canvas, "via1", middle, gate_via)
        canvas.paint("metal2", middle - half, gate_via - self.via // 2, middle + half, y + highest + half)
        if dummy:
            # the dummy's gate joins its first source column on Metal1
            canvas.paint("metal1", x + COLUMN[0] - 20, y + self.finger_width // 2,
                         first + CONTACT_INSET_X + self.via, bar_bottom + GATE_BAR)
        else:
            self.paint_via(canvas, "via2", middle, y + tracks[("above", self.gate_net(slot.group))])

    def check(self, gds):
        drawing = geometry.read(gds, self.name)
        feeds = geometry.feed_check(drawing, self.feeds())

        # a drain fed at one point loses its label with its feed, so the units can't be read
        try:
            units = geometry.mos_units(drawing)
        except geometry.GeometryError as error:
            if feeds.passed:
                raise
            raise geometry.GeometryError(f"{error}; {feeds.text}") from error
        return [geometry.centroid_check(list(units), ["D1", "D2"], dummy=self.ring_net),
                geometry.end_dummy_check(list(units), dummy=self.ring_net),
                geometry.count_check(units, "fingers", "fingers"),
                geometry.ring_check(drawing, self.ring_kind),
                feeds]


class Plan:
    """Slot positions, the trunks that stand in the gaps between slots, and whether the source feed is balanced."""

    def __init__(self, array, rows, trunks):
        self.array, self.rows, self.trunks = array, rows, trunks
        columns = len(rows[0])
        nets = {gap: [net for net, gaps in trunks.items() if gap in gaps] for gap in range(1, columns)}
        order = {gap: array.gap_order(found) for gap, found in nets.items()}

        # every gap that feeds the source is as wide as the widest, and the widths mirror about the centre
        slots = {gap: len(found) for gap, found in order.items()}
        feeding = [gap for gap in order if "S" in order[gap]]
        widest = max((slots[gap] for gap in feeding), default=0)
        for gap in feeding:
            slots[gap] = widest
        for gap in order:
            slots[gap] = max(slots[gap], slots[columns - gap])

        self.x, self.trunk_x = [0], []
        for gap in range(1, columns):
            left = self.x[-1] + array.unit_width
            width = array.trunk_gap(slots[gap])
            self.x.append(left + width)
            padding = (slots[gap] - len(order[gap])) // 2
            for index, net in enumerate(order[gap]):
                if net:
                    position = padding + index
                    self.trunk_x.append((net, left + TRUNK_SPACE + array.wire // 2 + position * (array.wire + TRUNK_SPACE)))
        self.feeds = [x for net, x in self.trunk_x if net == "S"]
        self.drops = self._drops()
        spread = max(abs(value) for value in self.drops.values()) or 1
        self.balanced = abs(self.drops["A"] - self.drops["B"]) <= 1e-9 * spread

    def _drops(self):
        """Each group's mean source drop along its rows' tracks, for a unit current and a track of 1 ohm per nm."""
        totals, counts = {"A": 0.0, "B": 0.0}, {"A": 0, "B": 0}
        for row in self.rows:
            loads = {}
            for slot in row:
                if slot.group:
                    for x, share in self.array.source_shares(slot, self.x):
                        loads[x] = loads.get(x, 0.0) + share
            voltages = track_voltages(loads, self.feeds)
            for slot in row:
                if slot.group:
                    totals[slot.group] += sum(voltages[x] * share for x, share in self.array.source_shares(slot, self.x))
                    counts[slot.group] += 1
        return {group: totals[group] / counts[group] if counts[group] else 0.0 for group in totals}


def track_voltages(loads, feeds):
    """Voltages along a uniform track held at 0 at the feeds, with currents drawn at loads {x: current}.

    The track's resistance is one per nm; returns {x: voltage} for every load.
    """
    points = sorted(set(loads) | set(feeds))
    held = set(feeds)
    free = [x for x in points if x not in held]
    index = {x: position for position, x in enumerate(free)}
    size = len(free)
    matrix = [[0.0] * size for _ in range(size)]
    vector = [-loads.get(x, 0.0) for x in free]
    for left, right in zip(points, points[1:]):
        conductance = 1.0 / (right - left)
        for here, there in ((left, right), (right, left)):
            if here in index:
                matrix[index[here]][index[here]] -= conductance
                if there in index:
                    matrix[index[here]][index[there]] += conductance
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if matrix[pivot][column] == 0:
            raise BuildError("a source track with no feed on one of its pieces")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    solved = {x: vector[index[x]] / matrix[index[x]][index[x]] for x in free}
    return {x: solved.get(x, 0.0) for x in loads}


class MosMirror(MosArray):
    """A 1:N current mirror: group A (drain D1) and group B (drain D2) on one gate G and one source S.

    Ports are D1 D2 G S and the ring's net (VSS for NMOS, VDD for PMOS). The gate is a port of its own, so the
    diode connection or a cascode's bias is made outside.
    """

    def __init__(self, name, kind="nmos", ratio=(1, 4), w=2, l=1, fingers=2, style="interdigitated", pattern=None,
                 kit=None, apart=None, tracks=None, current=10e-6):
        styles = {"interdigitated": interdigitated, "common centroid": common_centroid}
        if style not in styles:
            raise BuildError(f"a mirror is {' or '.join(styles)}, not {style!r}")
        pattern = pattern or styles[style](ratio)
        counts = ["".join(pattern).count(group) for group in "AB"]
        if counts[0] * ratio[1] != counts[1] * ratio[0]:
            raise BuildError(f"pattern {pattern} holds {counts[0]}:{counts[1]}, not {ratio[0]}:{ratio[1]}")
        self.ratio = tuple(ratio)
        super().__init__(name, kind, w, l, fingers, pattern, kit, apart, tracks, current)

    def gate_net(self, group):
        return "G"

    @property
    def ports(self):
        return ["D1", "D2", "G", "S", self.ring_net]


class CrossPair(MosArray):
    """Two matched devices in ABBA with their gates cross-connected: A's gate on D2, B's gate on D1.

    Ports are D1 D2 S and the ring's net.
    """

    def __init__(self, name, kind="nmos", w=1, l=0.5, fingers=2, kit=None, current=10e-6):
        super().__init__(name, kind, w, l, fingers, ["ABBA"], kit, current=current)

    def gate_net(self, group):
        return {"A": "D2", "B": "D1"}[group]

    @property
    def ports(self):
        return ["D1", "D2", "S", self.ring_net]
