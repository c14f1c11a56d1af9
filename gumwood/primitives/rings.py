from dataclasses import dataclass

from .. import geometry
from ..devices import Device
from .base import BuildError, Primitive

KINDS = ("substrate", "nwell")

# diffusion ring and the contact strip inside it
DIFFUSION_WIDTH = 700
STRAP_MARGIN = 150
# room between the ring's diffusion and anything inside it
CLEARANCE = 600
# n-well beyond the ring's diffusion
WELL_MARGIN = 620


@dataclass(frozen=True)
class Ring:
    kind: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def strap_width(self):
        return DIFFUSION_WIDTH - 2 * STRAP_MARGIN

    def strap_centre(self, side):
        """The centre line of the Metal1 strap on one side: bottom, top, left or right."""
        half = DIFFUSION_WIDTH // 2
        return {"bottom": self.y0 + half, "top": self.y1 - half, "left": self.x0 + half, "right": self.x1 - half}[side]


def ring_box(kind, box):
    """The ring that draw_ring puts around box (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = box
    return Ring(kind, x0 - CLEARANCE - DIFFUSION_WIDTH, y0 - CLEARANCE - DIFFUSION_WIDTH,
                x1 + CLEARANCE + DIFFUSION_WIDTH, y1 + CLEARANCE + DIFFUSION_WIDTH)


def draw_ring(primitive, canvas, kind, box):
    """A closed guard ring of a primitive around box (x0, y0, x1, y1), its strap on Metal1."""
    if kind not in KINDS:
        raise BuildError(f"a guard ring is one of {', '.join(KINDS)}, not {kind!r}")
    strip = DIFFUSION_WIDTH - 2 * STRAP_MARGIN
    primitive.require(strip - 2 * primitive.kit.rule("Cnt.c"), "Cnt.a", "a contact in the ring's strip")
    primitive.require(CLEARANCE, "pSD.b", "the room inside the ring")
    primitive.require(WELL_MARGIN, "NW.e", "the n-well beyond the ring")
    ring = ring_box(kind, box)
    # the ring is painted, not built from ntap1 cells, which the kit's DRC wants 1 um wide (NBL.a)
    diffusion, contact = ("psd", "psc") if kind == "substrate" else ("nsd", "nsc")
    if kind == "nwell":
        canvas.paint("nwell", ring.x0 - WELL_MARGIN, ring.y0 - WELL_MARGIN, ring.x1 + WELL_MARGIN, ring.y1 + WELL_MARGIN)
    canvas.ring(diffusion, ring.x0, ring.y0, ring.x1, ring.y1, DIFFUSION_WIDTH)
    canvas.ring(contact, ring.x0 + STRAP_MARGIN, ring.y0 + STRAP_MARGIN, ring.x1 - STRAP_MARGIN, ring.y1 - STRAP_MARGIN,
                ring.strap_width)
    return ring


def check_ring(gds, kind):
    drawing = geometry.read(gds)
    return [geometry.ring_check(drawing, kind)]


# pins of the single devices that the ring test cells hold, relative to the device origin
NPN = Device.of("npn13G2", Nx=1)
NPN_PINS = {"C": ("metal1", (-925, 1010, 925, 1250)), "B": ("metal1", (-975, -1260, 975, -1020)),
            "E": ("metal2", (-925, -785, 925, 770))}
NPN_BOX = (-3350, -3330, 3350, 3780)

PMOS = Device.of("pmos", w="1u", l="0.5u", ng="1")


class GuardRing(Primitive):
    """A guard ring around one device: substrate (ptap) around an npn13G2, n-well (ntap) around a PMOS."""

    spice_template = "guard_ring.spice.j2"

    def __init__(self, name, kind="substrate", kit=None):
        super().__init__(name, kit)
        if kind not in KINDS:
            raise BuildError(f"a guard ring is one of {', '.join(KINDS)}, not {kind!r}")
        self.kind = kind

    @property
    def ports(self):
        return ["C", "B", "E", "VSS"] if self.kind == "substrate" else ["D", "G", "S", "VDD"]

    def spice_context(self):
        return {"kind": self.kind}

    def canvas(self):
        from .base import Canvas
        canvas = Canvas()
        if self.kind == "substrate":
            canvas.place(NPN, "XQ1", 0, 0)
            for pin, (layer, box) in NPN_PINS.items():
                # a port label must lie on metal of the top cell, so the pin's metal is drawn again there
                canvas.paint(layer, *box)
                canvas.label(pin, layer, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            ring = draw_ring(self, canvas, self.kind, NPN_BOX)
            canvas.label("VSS", "metal1", 0, ring.strap_centre("bottom"))
        else:
            ring = self._pmos(canvas)
            canvas.label("VDD", "metal1", 0, ring.strap_centre("bottom"))
        return canvas

    def _pmos(self, canvas):
        # the PCell's gate poly spans x 340..840 and ends at y 1180; its contact sits clear of the diffusion
        canvas.place(PMOS, "XM1", 0, 0)
        canvas.paint("poly", 340, 1180, 840, 1600)
        canvas.paint("pc", 410, 1240, 770, 1600)
        canvas.label("G", "metal1", 590, 1420)
        for pin, x in (("S", 70), ("D", 950)):
            canvas.paint("metal1", x, 0, x + 160, 1000)
            canvas.label(pin, "metal1", x + 80, 500)
        return draw_ring(self, canvas, self.kind, (-310, -310, 1490, 1600))

    def check(self, gds):
        return check_ring(gds, self.kind)


class BareRing(Primitive):
    """A ring of draw_ring around an empty box, to study the ring alone."""

    def __init__(self, name, box, kind="substrate", kit=None):
        super().__init__(name, kit)
        self.box = box
        self.kind = kind
        self.ring = None

    @property
    def ports(self):
        return []

    def canvas(self):
        from .base import Canvas
        canvas = Canvas()
        self.ring = draw_ring(self, canvas, self.kind, self.box)
        return canvas

    def check(self, gds):
        return check_ring(gds, self.kind)
