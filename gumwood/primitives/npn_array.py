from dataclasses import dataclass

from .. import geometry
from ..devices import Device
from .base import BuildError, Canvas, Primitive
from .rings import draw_ring

# npn13G2 (Nx = 1) as the PCell draws it, in nm from the emitter's centre
RING_X, RING_BOTTOM, RING_TOP, RING_WIDTH = 3150, -3130, 3580, 500
SELECT_X, SELECT_BOTTOM, SELECT_TOP = 3350, -3330, 3780
COLLECTOR_BAR = (1010, 1250)
BASE_BAR = (-1260, -1020)
EMITTER_METAL2 = (-925, -785, 925, 770)

# neighbours share their substrate ring bars
PITCH_X = 2 * RING_X - RING_WIDTH
PITCH_Y = RING_TOP - RING_BOTTOM - RING_WIDTH

# centre lines of a row's Metal3 tracks, from the emitter's centre
TRACKS = {"C1": 1650, "C2": 2250, "VSS": 2850, "B1": -1650, "B2": -2250, "E": 0}
EMITTER_VIAS = (-600, 0, 600)
TRUNK_SPACE = 400

# Magic's squares-grid border around a via cut
MAGIC_BORDER = 5

SWAP = str.maketrans("12", "21")


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    group: int  # 0 for a dummy


def pattern_for(ratio, side=None):
    """The core of a 1:N array: a cross-quad for 1:1, the single unit in the centre of a square for 1:N."""
    unit, many = ratio
    if (unit, many) == (1, 1):
        return cross_quad(side or 2)
    square = round((unit + many) ** 0.5)
    if unit == 1 and square * square == 1 + many and square % 2 and side in (None, square):
        rows = [["2"] * square for _ in range(square)]
        rows[square // 2][square // 2] = "1"
        return ["".join(row) for row in rows]
    core = f" on a side of {side}" if side else ""
    raise BuildError(f"no common-centroid pattern for {unit}:{many}{core}; give the pattern")


def cross_quad(side):
    """A cross-quad, or for a side of 4, 8 ... a cross-quad of cross-quads."""
    rows = ["1"]
    while len(rows) < side:
        swapped = [row.translate(SWAP) for row in rows]
        rows = [row + other for row, other in zip(rows, swapped)] + [other + row for row, other in zip(rows, swapped)]
    if side < 2 or len(rows) != side:
        raise BuildError(f"no cross-quad on a side of {side}")
    return rows


def ringed(pattern):
    """Slots of a core pattern with one ring of dummies around it, row 0 at the bottom."""
    core = [[int(group) for group in row] for row in reversed(pattern)]
    width = len(core[0]) + 2
    rows = [[0] * width] + [[0, *row, 0] for row in core] + [[0] * width]
    return [Slot(row, column, group) for row, groups in enumerate(rows) for column, group in enumerate(groups)]


def check_pattern(pattern, ratio, groups=(1, 2)):
    counts = [sum(row.count(str(group)) for row in pattern) for group in groups]
    if len({len(row) for row in pattern}) != 1 or set("".join(pattern)) - {str(group) for group in groups}:
        raise BuildError(f"pattern {pattern} is not a rectangle of groups 1 and 2")
    if counts[0] * ratio[1] != counts[1] * ratio[0]:
        raise BuildError(f"pattern {pattern} holds {counts[0]}:{counts[1]}, not {ratio[0]}:{ratio[1]}")


class NpnArray(Primitive):
    """npn13G2 units in common centroid with one ring of dummies, inside a substrate guard ring.

    Ports are C1 B1 C2 B2 E VSS: collector and base of each group, the common emitter, and the ring with
    the dummies and the substrate.
    """

    spice_template = "npn_array.spice.j2"
    groups = (1, 2)

    def __init__(self, name, ratio=(1, 8), pattern=None, kit=None):
        super().__init__(name, kit)
        self.ratio = tuple(ratio)
        self.pattern = list(pattern or pattern_for(self.ratio))
        check_pattern(self.pattern, self.ratio, self.groups)
        self.unit = Device.of("npn13G2", Nx=1)

        self.via, self.wire, self.pad = self.wiring()
        self._check_rules()

    def _check_rules(self):
        centres = sorted([*TRACKS.values(), *(centre + PITCH_Y for centre in TRACKS.values())])
        gaps = [upper - lower - self.wire for lower, upper in zip(centres, centres[1:])]
        self.require(min(gaps), "Mn.b", "the space between Metal3 tracks")
        self.require(COLLECTOR_BAR[0] - EMITTER_METAL2[3], "Mn.b", "the space from a collector stub to the emitter")
        self.require(EMITTER_METAL2[1] - BASE_BAR[1], "Mn.b", "the space from a base stub to the emitter")
        self.require(TRUNK_SPACE, "Mn.b", "the space between Metal4 trunks")
        for bar, what in ((COLLECTOR_BAR, "collector"), (BASE_BAR, "base")):
            self.require(bar[1] - bar[0] - 2 * MAGIC_BORDER, "V1.a", f"a via cut in the {what} bar")

    @property
    def ports(self):
        return ["C1", "B1", "C2", "B2", "E", "VSS"]

    def slots(self):
        return ringed(self.pattern)

    def spice_context(self):
        units = [slot for slot in self.slots() if slot.group]
        return {"units": units, "dummies": [slot for slot in self.slots() if not slot.group]}

    def canvas(self):
        canvas = Canvas()
        slots = self.slots()
        rows = max(slot.row for slot in slots) + 1
        columns = max(slot.column for slot in slots) + 1
        half = self.wire // 2
        tracks = {net: (centre - half, centre + half) for net, centre in TRACKS.items()}
        nets = list(tracks)
        right = (columns - 1) * PITCH_X + SELECT_X
        trunks = {net: right + TRUNK_SPACE + half + index * (self.wire + TRUNK_SPACE) for index, net in enumerate(nets)}
        track_end = trunks[nets[-1]] + half

        for slot in slots:
            x, y = slot.column * PITCH_X, slot.row * PITCH_Y
            name = f"XQ{slot.row}_{slot.column}" if slot.group else f"XD{slot.row}_{slot.column}"
            canvas.place(self.unit, name, x, y)
            if slot.group:
                self._wire_unit(canvas, x, y, tracks[f"C{slot.group}"], tracks[f"B{slot.group}"])
            else:
                self._wire_dummy(canvas, x, y, tracks["VSS"])

        # tracks along each row, trunks at the right
        left = -PITCH_X // 2
        for row in range(rows):
            y = row * PITCH_Y
            for net, (bottom, top) in tracks.items():
                canvas.paint("metal3", left, y + bottom, track_end, y + top)
                centre = trunks[net]
                self.paint_via(canvas, "via3", centre, y + (bottom + top) // 2)
        ring = draw_ring(self, canvas, "substrate", (-SELECT_X, SELECT_BOTTOM, track_end, (rows - 1) * PITCH_Y + SELECT_TOP))
        strap = ring.strap_centre("bottom")
        for net, centre in trunks.items():
            bottom = strap if net == "VSS" else min(tracks[net])
            top = (rows - 1) * PITCH_Y + max(tracks[net])
            canvas.paint("metal4", centre - half, bottom - self.via // 2, centre + half, top)
            canvas.label(net, "metal4", centre, top - half)

        # the ring joins VSS through a via stack on its bottom strap
        self.via_stack(canvas, trunks["VSS"], strap)
        return canvas

    def _bar_via(self, canvas, x, y, bar):
        """A Via1 cut in a device's Metal1 bar: a full endcap along the bar, Magic's border across it."""
        inset = (bar[1] - bar[0] - self.kit.rule("V1.a")) // 2 - MAGIC_BORDER
        canvas.paint("via1", x - self.via // 2, y + bar[0] + inset, x + self.via // 2, y + bar[1] - inset)
        return bar[0] + inset, bar[1] - inset

    def _stubs(self):
        """Every unit's Metal2 stubs reach past the outermost tracks, so each unit carries the same metal."""
        half = self.wire // 2
        return max(TRACKS.values()) + half, min(TRACKS.values()) - half

    def _wire_unit(self, canvas, x, y, collector_track, base_track):
        # collector up, base down, each with a Via2 on its own track
        half = self.wire // 2
        reach_up, reach_down = self._stubs()
        bottom, _ = self._bar_via(canvas, x, y, COLLECTOR_BAR)
        canvas.paint("metal2", x - half, y + bottom, x + half, y + reach_up)
        self.paint_via(canvas, "via2", x, y + sum(collector_track) // 2)

        _, top = self._bar_via(canvas, x, y, BASE_BAR)
        canvas.paint("metal2", x - half, y + reach_down, x + half, y + top)
        self.paint_via(canvas, "via2", x, y + sum(base_track) // 2)

        for offset in EMITTER_VIAS:
            self.paint_via(canvas, "via2", x + offset, y + TRACKS["E"])

    def _wire_dummy(self, canvas, x, y, vss_track):
        # collector, base and emitter on one Metal2 spine to the VSS track
        half = self.wire // 2
        reach_up, reach_down = self._stubs()
        self._bar_via(canvas, x, y, COLLECTOR_BAR)
        self._bar_via(canvas, x, y, BASE_BAR)
        canvas.paint("metal2", x - half, y + reach_down, x + half, y + reach_up)
        self.paint_via(canvas, "via2", x, y + sum(vss_track) // 2)

    def check(self, gds):
        drawing = geometry.read(gds)
        units = geometry.npn_units(drawing)
        return [geometry.centroid_check(units, ["C1", "C2"]),
                geometry.dummy_check(units),
                geometry.ring_check(drawing, "substrate")]
