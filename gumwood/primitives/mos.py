from dataclasses import dataclass

from .. import geometry
from ..devices import Device
from .base import BuildError, Canvas, Primitive
from .rings import draw_ring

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


class MosArray(Primitive):
    """Units of one sg13_lv_nmos or sg13_lv_pmos size in rows, a dummy at each row end, inside a guard ring.

    Each unit has its sources on the even contact columns and its drain on the odd ones; groups A and B have
    their own drain nets, and every dummy terminal is on the ring's net.
    """

    spice_template = "mos_array.spice.j2"

    def __init__(self, name, kind, w, l, fingers, pattern, kit=None):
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

    def _track_nets(self):
        """Metal3 tracks below each row for the columns, above it for the gates, nearest the row first."""
        below = ["S", "D1", "D2", self.ring_net]
        above = sorted({self.gate_net(group) for group in self.groups})
        return below, above

    def canvas(self):
        canvas = Canvas()
        slots = self.slots()
        rows = max(slot.row for slot in slots) + 1
        columns = max(slot.column for slot in slots) + 1
        half = self.wire // 2
        step = self.wire + TRACK_SPACE
        below, above = self._track_nets()

        # a row: tracks below, the units, the gate bar, tracks above
        bottom_track = -GATE_OVERHANG - TRACK_SPACE - half - (len(below) - 1) * step
        gate_via = self.finger_width + GATE_OVERHANG + GATE_BAR + self.via // 2
        top_track = gate_via + self.via // 2 + TRACK_SPACE + half
        tracks = {("below", net): bottom_track + (len(below) - 1 - index) * step for index, net in enumerate(below)}
        tracks.update({("above", net): top_track + index * step for index, net in enumerate(above)})
        row_pitch = top_track + (len(above) - 1) * step + half + TRACK_SPACE + half - bottom_track
        self.row_pitch = row_pitch

        unit_pitch = self.unit_width + UNIT_SPACE
        nets = list(dict.fromkeys([*below, *above]))
        right = (columns - 1) * unit_pitch + self.unit_width + SELECT_X
        trunks = {net: right + TRUNK_SPACE + half + index * (self.wire + TRUNK_SPACE) for index, net in enumerate(nets)}
        track_end = trunks[nets[-1]] + half
        left = -SELECT_X - WELL_MARGIN

        for slot in slots:
            x, y = slot.column * unit_pitch, slot.row * row_pitch
            canvas.place(self.unit, self._instance(slot), x, y)
            self._wire_unit(canvas, x, y, slot, tracks, bottom_track, top_track + (len(above) - 1) * step)

        for row in range(rows):
            y = row * row_pitch
            for (_, net), centre in tracks.items():
                canvas.paint("metal3", left, y + centre - half, track_end, y + centre + half)
                self.paint_via(canvas, "via3", trunks[net], y + centre)

        top = (rows - 1) * row_pitch + max(tracks.values()) + half
        ring = draw_ring(self, canvas, self.ring_kind, (left, bottom_track - half, track_end, top))
        strap = ring.strap_centre("bottom")
        for net, centre in trunks.items():
            low = strap if net == self.ring_net else min(centre for (_, name), centre in tracks.items() if name == net)
            canvas.paint("metal4", centre - half, min(low - self.via // 2, top - self.trunk), centre + half, top)
            canvas.label(net, "metal4", centre, top - half)

        # the ring joins its net through a via stack on its bottom strap
        self.via_stack(canvas, trunks[self.ring_net], strap)
        return canvas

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
        drawing = geometry.read(gds)
        units = geometry.mos_units(drawing)
        return [geometry.centroid_check(list(units), ["D1", "D2"], dummy=self.ring_net),
                geometry.end_dummy_check(list(units), dummy=self.ring_net),
                geometry.count_check(units, "fingers", "fingers"),
                geometry.ring_check(drawing, self.ring_kind)]


class MosMirror(MosArray):
    """A 1:N current mirror: group A (drain D1) and group B (drain D2) on one gate G and one source S.

    Ports are D1 D2 G S and the ring's net (VSS for NMOS, VDD for PMOS). The gate is a port of its own, so the
    diode connection or a cascode's bias is made outside.
    """

    def __init__(self, name, kind="nmos", ratio=(1, 4), w=2, l=1, fingers=2, style="interdigitated", pattern=None,
                 kit=None):
        styles = {"interdigitated": interdigitated, "common centroid": common_centroid}
        if style not in styles:
            raise BuildError(f"a mirror is {' or '.join(styles)}, not {style!r}")
        pattern = pattern or styles[style](ratio)
        counts = ["".join(pattern).count(group) for group in "AB"]
        if counts[0] * ratio[1] != counts[1] * ratio[0]:
            raise BuildError(f"pattern {pattern} holds {counts[0]}:{counts[1]}, not {ratio[0]}:{ratio[1]}")
        self.ratio = tuple(ratio)
        super().__init__(name, kind, w, l, fingers, pattern, kit)

    def gate_net(self, group):
        return "G"

    @property
    def ports(self):
        return ["D1", "D2", "G", "S", self.ring_net]


class CrossPair(MosArray):
    """Two matched devices in ABBA with their gates cross-connected: A's gate on D2, B's gate on D1.

    Ports are D1 D2 S and the ring's net.
    """

    def __init__(self, name, kind="nmos", w=1, l=0.5, fingers=2, kit=None):
        super().__init__(name, kind, w, l, fingers, ["ABBA"], kit)

    def gate_net(self, group):
        return {"A": "D2", "B": "D1"}[group]

    @property
    def ports(self):
        return ["D1", "D2", "S", self.ring_net]
