from dataclasses import dataclass

from .. import geometry
from ..devices import Device
from .base import BuildError, Canvas, Primitive
from .rings import draw_ring

# rppd (b = 0) as the PCell draws it, in nm from the body's lower left corner
HEAD = geometry.RPPD_HEAD_NM  # head contact centre beyond each end of the body
HEAD_INSET = 20  # head Metal1 inside the body's sides
BAR_INSET = 70  # head contact inside the body's sides
IMPLANT = 200  # SalBlock and EXTBlock beyond the body's sides

# neighbours' pSD, SalBlock and EXTBlock overlap at this space, so no space rule of those layers applies between them
GAP = 300

# Metal3 tracks beyond each row of heads, counted outwards
TRACK_PITCH = 600

# sizes on the 10 nm grid keep each body's centre line, and so its stubs, on the 5 nm grid
WIDTH_GRID = 10


@dataclass(frozen=True)
class Slot:
    position: int
    side: str  # A, B, or D for a dummy
    bottom: str  # net of the head below the body
    top: str  # net of the head above it


@dataclass(frozen=True)
class Link:
    level: str  # bottom or top
    first: int  # positions of the two heads
    last: int
    net: str


def pattern_for(counts):
    """A row of A and B segments, mirrored about its centre so that both sides' centroids fall on it.

    A side with an odd count puts one segment in the centre; the rest are spread evenly over each half.
    """
    count_a, count_b = counts
    if count_a % 2 and count_b % 2:
        raise BuildError(f"no symmetric row for {count_a} A and {count_b} B segments; give an even count to one side")
    centre = "A" if count_a % 2 else "B" if count_b % 2 else ""
    half_a, half_b = count_a // 2, count_b // 2
    length = half_a + half_b
    chosen = {round((index + 0.5) * length / half_a - 0.5) for index in range(half_a)}
    half = "".join("A" if position in chosen else "B" for position in range(length))
    return half + centre + half[::-1]


class ResistorPair(Primitive):
    """rppd segments of one size in one interdigitated row, a dummy at each end, inside a substrate guard ring.

    Side A holds segments * ratio[0] segments in series and side B segments * ratio[1]. Ports are A1 A2 B1 B2 VSS:
    the ends of each side, and the ring with the dummies and every bulk.
    """

    spice_template = "resistor_pair.spice.j2"
    sides = ("A", "B")

    def __init__(self, name, ratio=(1, 4), segments=1, width=1.0, length=4.0, pattern=None, kit=None):
        super().__init__(name, kit)
        self.ratio = tuple(ratio)
        self.counts = (segments * self.ratio[0], segments * self.ratio[1])
        self.pattern = pattern or pattern_for(self.counts)
        found = (self.pattern.count("A"), self.pattern.count("B"))
        if set(self.pattern) - set(self.sides) or found != self.counts:
            raise BuildError(f"pattern {self.pattern} holds {found[0]} A and {found[1]} B segments, "
                             f"not {self.counts[0]} and {self.counts[1]}")
        self.width = round(width * 1000)
        self.length = round(length * 1000)
        if self.width % WIDTH_GRID or self.length % WIDTH_GRID:
            raise BuildError(f"{name}: a segment of {width} um x {length} um is off the {WIDTH_GRID} nm grid")
        self.unit = Device.of("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")

        self.via, self.wire, self.pad = self.wiring()
        self.pitch = self.width + GAP

        # two cuts side by side on each head where its Metal1 holds them, and on every Metal2 stub and track
        head = self.width - 2 * HEAD_INSET
        cut, space, endcap = (self.kit.rule(rule) for rule in ("V1.a", "V1.b", "V1.c1"))
        self.cuts = min(2, (head - 2 * endcap + space) // (cut + space))
        self.cut_row = self.cuts * cut + (self.cuts - 1) * space + 2 * endcap
        self.stub = self.cut_row + 2 * self.kit.rule("Mn.c")
        self._check_rules()

    def _check_rules(self):
        self.require(self.width, "Rppd.a", "a segment's width")
        self.require(self.length, "Rppd.e", "a segment's length")
        # every legal width gets the PCell's contact bar, which passes DRC only while the head's Metal1 holds CntB.h1
        self.require(BAR_INSET - HEAD_INSET, "CntB.h1", "the head Metal1's enclosure of its contact bar")
        self.require(GAP, "Gat.b", "the space between segments")
        self.require(GAP + 2 * HEAD_INSET, "M1.b", "the space between heads")
        self.require(self.pitch - self.stub, "Mn.e", "the space between Metal2 stubs")
        self.require(TRACK_PITCH - self.wire, "Mn.b", "the space between Metal3 tracks")
        self.require(TRACK_PITCH - self.wire, "Vn.b", "the space between Via2 cuts")

    @property
    def ports(self):
        return ["A1", "A2", "B1", "B2", "VSS"]

    def port_sides(self):
        """{port: side} for the geometry check; the dummies' side is VSS."""
        return {"A1": "A", "A2": "A", "B1": "B", "B2": "B", "VSS": "VSS"}

    def row(self):
        return "D" + self.pattern + "D"

    def slots(self):
        """Every segment with its head nets: each side in series along the row, from X1 at its first bottom head."""
        heads = {}
        for side in self.sides:
            positions = [position for position, group in enumerate(self.row()) if group == side]
            nets = [f"{side}1", *(f"n{side}{index}" for index in range(1, len(positions))), f"{side}2"]
            for index, position in enumerate(positions):
                # the chain climbs one segment and comes down the next
                entry, exit = nets[index], nets[index + 1]
                heads[position] = (entry, exit) if index % 2 == 0 else (exit, entry)
        return [Slot(position, group, *heads.get(position, ("VSS", "VSS")))
                for position, group in enumerate(self.row())]

    def links(self):
        """Metal3 links between heads of one net, each with the level of its two heads."""
        ends = {}
        for slot in self.slots():
            if slot.side == "D":
                continue
            for level, net in (("bottom", slot.bottom), ("top", slot.top)):
                if net.startswith("n"):
                    ends.setdefault(net, []).append((level, slot.position))
        return [Link(pair[0][0], pair[0][1], pair[1][1], net) for net, pair in sorted(ends.items())]

    def tracks(self):
        """{link net: track index} on each level, links that overlap on different tracks; VSS goes outside them."""
        chosen = {}
        for level in ("bottom", "top"):
            ends = []
            for link in sorted((link for link in self.links() if link.level == level), key=lambda link: link.first):
                track = next((index for index, end in enumerate(ends) if end < link.first), None)
                if track is None:
                    track = len(ends)
                    ends.append(link.last)
                ends[track] = link.last
                chosen[link.net] = track
        return chosen

    def spice_context(self):
        return {"slots": self.slots(), "size": f"w={self.width / 1000:g}u l={self.length / 1000:g}u b=0"}

    def _track_y(self, level, index):
        """Centre line of a level's track, index 0 next to the heads."""
        if level == "bottom":
            return -HEAD - (index + 1) * TRACK_PITCH
        return self.length + HEAD + (index + 1) * TRACK_PITCH

    def canvas(self):
        canvas = Canvas()
        half = self.wire // 2
        slots = self.slots()
        tracks = self.tracks()
        vss = max(tracks.values(), default=-1) + 1
        outer = {level: self._track_y(level, vss + 1) for level in ("bottom", "top")}
        centre = lambda position: position * self.pitch + self.width // 2

        # segments, each head with its cuts and a Metal2 stub out to the port row past the VSS track
        for slot in slots:
            x = centre(slot.position)
            prefix = "XD" if slot.side == "D" else "XR"
            canvas.place(self.unit, f"{prefix}{slot.position}", slot.position * self.pitch, 0)
            for level, net in (("bottom", slot.bottom), ("top", slot.top)):
                head = -HEAD if level == "bottom" else self.length + HEAD
                self._cuts(canvas, "via1", x, head)
                low, high = sorted((head, outer[level]))
                canvas.paint("metal2", x - self.stub // 2, low - half, x + self.stub // 2, high + half)
                if net == "VSS":
                    self._cuts(canvas, "via2", x, self._track_y(level, vss))
                elif net in tracks:
                    self._cuts(canvas, "via2", x, self._track_y(level, tracks[net]))
                else:
                    # a port reaches Metal3 through the same cuts as a link's end, so every segment carries equal via
                    # resistance and the ratio holds
                    y = outer[level]
                    self._cuts(canvas, "via2", x, y)
                    canvas.paint("metal3", x - self.stub // 2, y - half, x + self.stub // 2, y + half)
                    canvas.label(net, "metal3", x, y)

        # links between the heads of each side
        for link in self.links():
            y = self._track_y(link.level, tracks[link.net])
            canvas.paint("metal3", centre(link.first) - self.stub // 2, y - half, centre(link.last) + self.stub // 2,
                         y + half)

        row_end = (len(slots) - 1) * self.pitch + self.width
        box = (-IMPLANT, outer["bottom"] - half, row_end + IMPLANT, outer["top"] + half)
        ring = draw_ring(self, canvas, "substrate", box)
        canvas.label("VSS", "metal1", row_end // 2, ring.strap_centre("bottom"))

        # VSS tracks reach the ring's side straps through a via stack at each end
        left, right = ring.strap_centre("left"), ring.strap_centre("right")
        for level in ("bottom", "top"):
            y = self._track_y(level, vss)
            canvas.paint("metal3", left - self.pad // 2, y - half, right + self.pad // 2, y + half)
            for x in (left, right):
                self.via_stack(canvas, x, y, levels=2)
        return canvas

    def _cuts(self, canvas, via, x, y):
        """The row of cuts that every head, stub and track end carries."""
        canvas.paint(via, x - self.cut_row // 2, y - self.via // 2, x + self.cut_row // 2, y + self.via // 2)

    def check(self, gds):
        drawing = geometry.read(gds)
        segments = geometry.rppd_segments(drawing, self.port_sides())
        return [geometry.centroid_check(segments, list(self.sides)),
                geometry.end_dummy_check(segments),
                geometry.segment_check(segments, self.ratio, self.sides),
                geometry.ring_check(drawing, "substrate")]
