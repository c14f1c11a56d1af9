import math

from .. import geometry
from ..devices import Device
from .base import BuildError, Canvas, Primitive
from .npn_array import check_pattern, pattern_for, ringed

# the PCell spaces its Vmim cuts this far apart, a value of its own rather than a kit rule
VMIM_SPACE = 840

# room between the TopVia1 and the Via4 of an island
VIA_GAP = 40
STRAP_WIDTH = 1000
TRUNK_SPACE = 400

GROUP_NETS = {1: "A", 2: "B"}
DUMMY_NET = "C"


class CapArray(Primitive):
    """cap_cmim units of one size in common centroid, with one ring of dummies around the core.

    Ports are A B C: the top plates of each group and the shared bottom plate. Each unit's TopMetal1 runs up
    past its bottom plate to a Metal5 island, where a TopVia1 and a Via4 take it down to a Metal4 track along
    the row and on to a Metal3 trunk, A's at the left and B's at the right. The bottom plates join in Metal5
    bars along the rows and a strap at each end.
    """

    spice_template = "cap_array.spice.j2"
    groups = (1, 2)

    def __init__(self, name, ratio=(1, 1), side=4, width=5.0, length=5.0, pattern=None, kit=None):
        super().__init__(name, kit)
        self.ratio = tuple(ratio)
        self.pattern = list(pattern or pattern_for(self.ratio, side))
        check_pattern(self.pattern, self.ratio, self.groups)
        self.width, self.length = _nm(width), _nm(length)
        if self.width % 10 or self.length % 10:
            raise BuildError(f"{name}: a unit of {width} um x {length} um is off the 10 nm grid")

        # the kit's KLayout PCell, since Magic's own cap_cmim turns into a cap_rfcmim with guard 1
        self.sizes = {"w": f"{width:g}u", "l": f"{length:g}u"}
        self.unit = Device.of("cmim", **self.sizes)

        rule = self.kit.rule
        self.plate = rule("Mim.c")
        self.top_via = rule("TV1.a") + 2 * rule("TV1.c")
        self.via = rule("Vn.a") + 2 * rule("Vn.c1")
        self.wire = self.via + 2 * rule("Mn.c")
        self.top_x = self._top_metal(self.width)
        self.top_y = self._top_metal(self.length)
        self._lay_out()
        self._check_rules()

    def _top_metal(self, side):
        """(start, end) of the PCell's TopMetal1 along one side of the MIM, as its via loop places it."""
        rule = self.kit.rule
        border, cut = rule("Mim.d"), rule("TV1.a")
        pitch = cut + VMIM_SPACE
        count = math.floor((side - 2 * border + VMIM_SPACE) / pitch + 0.001)
        used = count * pitch - VMIM_SPACE + 2 * border
        offset = (side - used) // 2 // 5 * 5
        return offset + border - rule("TV1.d"), offset + used - border + rule("TV1.d")

    def _lay_out(self):
        rule = self.kit.rule
        middle = self.width // 2

        # island above each MIM: the TopVia1 at its left, the Via4 at its right
        island = self.top_via + VIA_GAP + self.via
        bottom = self.length + self.plate + rule("Mn.b")
        self.island = (middle - island // 2, bottom, middle - island // 2 + island, bottom + self.top_via)
        self.top_via_x = self.island[0] + self.top_via // 2
        self.via_x = self.island[2] - self.via // 2
        self.via_y = bottom + self.top_via // 2

        # TopMetal1 over the whole MIM and up over the top via
        cut = rule("TV1.a") // 2 + rule("TV1.d")
        self.tab = (min(self.top_x[0], self.top_via_x - cut), self.top_y[0],
                    max(self.top_x[1], self.top_via_x + cut), self.via_y + cut)

        self.pitch_x = _up(max(self.tab[2] - self.tab[0] + rule("TM1.b"), self.width + rule("Mim.b"),
                               self.tab[2] + rule("Mim.e"), self.width + rule("Mim.e") - self.tab[0]))
        self.pitch_y = _up(max(self.tab[3] - self.tab[1] + rule("TM1.b"), self.tab[3] + rule("Mim.e"),
                               self.island[3] + rule("Mn.b") + self.plate))

        # each group's Metal4 track runs just inside the edge of a bottom plate, which shields it from TopMetal1:
        # group 1's under the plate of its own row, group 2's under that of the row above
        self.tracks = {1: self.length + self.plate - self.wire // 2, 2: self.pitch_y - self.plate + self.wire // 2}

    def _check_rules(self):
        self.require(min(self.width, self.length), "Mim.a", "the MIM side")
        self.require(self.width * self.length / 1e6, "Mim.f", "the MIM area in um2")
        self.require(min(self.tab[2] - self.tab[0], self.tab[3] - self.tab[1]), "TM1.a", "the TopMetal1 of a unit")
        self.require(self.pitch_x - (self.tab[2] - self.tab[0]), "TM1.b", "the TopMetal1 space between columns")
        self.require(self.pitch_y - (self.tab[3] - self.tab[1]), "TM1.b", "the TopMetal1 space between rows")
        self.require(self.pitch_x - self.width, "Mim.b", "the MIM space")
        self.require(self.pitch_y - self.tab[3], "Mim.e", "the TopMetal1 space to the next row's MIM")
        self.require(self.island[1] - self.length - self.plate, "Mn.b", "the space from an island to its bottom plate")
        self.require(self.pitch_y - self.plate - self.island[3], "Mn.b", "the space from an island to the next plate")

    @property
    def ports(self):
        return ["A", "B", DUMMY_NET]

    def slots(self):
        return ringed(self.pattern)

    def spice_context(self):
        units = [(slot, GROUP_NETS[slot.group]) for slot in self.slots() if slot.group]
        dummies = [slot for slot in self.slots() if not slot.group]
        return {"units": units, "dummies": dummies, "bottom": DUMMY_NET, **self.sizes}

    def canvas(self):
        canvas = Canvas()
        slots = self.slots()
        rows = max(slot.row for slot in slots) + 1
        columns = max(slot.column for slot in slots) + 1
        half = self.wire // 2
        vias = []

        # units, each with its TopMetal1 and island
        for slot in slots:
            x, y = slot.column * self.pitch_x, slot.row * self.pitch_y
            name = f"XC{slot.row}_{slot.column}" if slot.group else f"XD{slot.row}_{slot.column}"
            canvas.place(self.unit, name, x, y)
            canvas.paint("metal6", x + self.tab[0], y + self.tab[1], x + self.tab[2], y + self.tab[3])
            canvas.paint("metal5", x + self.island[0], y + self.island[1], x + self.island[2], y + self.island[3])
            vias.append(("via5", x + self.top_via_x, y + self.via_y, self.top_via))
            if not slot.group:
                # a dummy's top plate joins its own bottom plate, so that LVS drops it as shorted
                canvas.paint("metal5", x + self.island[0], y + self.length + self.plate,
                             x + self.island[2], y + self.island[1])
                continue
            via_x, via_y = x + self.via_x, y + self.via_y
            vias.append(("via4", via_x, via_y, self.via))
            track = y + self.tracks[slot.group]
            canvas.paint("metal4", via_x - half, min(via_y - self.via // 2, track - half),
                         via_x + half, max(via_y + self.via // 2, track + half))

        # bottom plate bars along the rows, a strap at each end
        left = -self.plate - STRAP_WIDTH
        right = (columns - 1) * self.pitch_x + self.width + self.plate + STRAP_WIDTH
        top = (rows - 1) * self.pitch_y + self.length + self.plate
        for row in range(rows):
            y = row * self.pitch_y
            canvas.paint("metal5", left, y - self.plate, right, y + self.length + self.plate)
        for x in (left, right - STRAP_WIDTH):
            canvas.paint("metal5", x, -self.plate, x + STRAP_WIDTH, top)
        canvas.label(DUMMY_NET, "metal5", left + STRAP_WIDTH // 2, top - STRAP_WIDTH // 2)

        # tracks across the core to a trunk outside each strap, group 1's at the left
        core = sorted({slot.column for slot in slots if slot.group})
        first, last = (column * self.pitch_x + self.via_x for column in (core[0], core[-1]))
        trunks = {self.groups[0]: left - TRUNK_SPACE - half, self.groups[1]: right + TRUNK_SPACE + half}
        reach = {group: [] for group in self.groups}
        for row in sorted({slot.row for slot in slots if slot.group}):
            for group in self.groups:
                track = row * self.pitch_y + self.tracks[group]
                ends = sorted((trunks[group], last if group == self.groups[0] else first))
                canvas.paint("metal4", ends[0] - half, track - half, ends[1] + half, track + half)
                vias.append(("via3", trunks[group], track, self.via))
                reach[group].append(track)
        for group, centre in trunks.items():
            # the label sits past the top via, where only Metal3 is drawn
            top = max(reach[group]) + half + self.wire
            canvas.paint("metal3", centre - half, min(reach[group]) - half, centre + half, top)
            canvas.label(GROUP_NETS[group], "metal3", centre, top - half)

        # vias last, so that no metal is painted over them
        for via, x, y, size in vias:
            canvas.paint(via, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        return canvas

    def check(self, gds):
        drawing = geometry.read(gds)
        units = geometry.cap_units(drawing)
        wanted = {GROUP_NETS[group]: sum(row.count(str(group)) for row in self.pattern) for group in self.groups}
        return [geometry.centroid_check(units, list(wanted), dummy=DUMMY_NET),
                geometry.dummy_check(units, dummy=DUMMY_NET),
                geometry.group_count_check(units, wanted, dummy=DUMMY_NET)]


def _nm(um):
    return round(um * 1000)


def _up(value, grid=10):
    return -(-value // grid) * grid
