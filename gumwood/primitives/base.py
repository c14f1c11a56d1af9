import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
from jinja2 import Environment, PackageLoader, StrictUndefined

from ..kit import Kit

TEMPLATES = Environment(loader=PackageLoader("gumwood", "templates"), undefined=StrictUndefined,
                        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


class BuildError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str  # a Magic paint type
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise BuildError(f"empty {self.layer} rectangle {self}")
        if any(value % 5 for value in (self.x0, self.y0, self.x1, self.y1)):
            raise BuildError(f"{self.layer} rectangle {self} is off the 5 nm grid")


@dataclass(frozen=True)
class Placement:
    device: object  # a devices.Device
    name: str
    x: int
    y: int


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class Canvas:
    """What a Magic script draws: device instances, painted rectangles and port labels, all in nm."""

    placements: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def place(self, device, name, x, y):
        self.placements.append(Placement(device, name, x, y))

    def paint(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(layer, x0, y0, x1, y1))

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def ring(self, layer, x0, y0, x1, y1, width):
        """Four bars of one layer along the inside of a box."""
        self.paint(layer, x0, y0, x1, y0 + width)
        self.paint(layer, x0, y1 - width, x1, y1)
        self.paint(layer, x0, y0 + width, x0 + width, y1 - width)
        self.paint(layer, x1 - width, y0 + width, x1, y1 - width)


class Primitive:
    """A layout primitive: its SPICE subcircuit, its Magic script and its geometry check."""

    spice_template = ""
    magic_template = "cell.tcl.j2"

    def __init__(self, name, kit=None):
        self.name = name
        self.kit = kit or Kit()

    @property
    def ports(self):
        raise NotImplementedError

    def devices(self):
        """The Device sizes that the layout places."""
        return sorted({placement.device for placement in self.canvas().placements}, key=lambda device: device.name)

    def canvas(self):
        raise NotImplementedError

    def spice_context(self):
        return {}

    def spice(self):
        return TEMPLATES.get_template(self.spice_template).render(name=self.name, ports=self.ports, **self.spice_context())

    def magic(self, device_folder, gds):
        return TEMPLATES.get_template(self.magic_template).render(
            name=self.name, canvas=self.canvas(), device_folder=Path(device_folder).resolve(), gds=Path(gds).resolve())

    def wiring(self):
        """(via, wire, pad) in nm: a Via1 region with its endcap enclosure all round, the Metal2 to Metal4 wire over
        it, and the side of the smallest square of Mn.d area on the 10 nm grid."""
        via = self.kit.rule("V1.a") + 2 * self.kit.rule("V1.c1")
        pad = -(-round(self.kit.rule("Mn.d") ** 0.5 * 1000) // 10) * 10
        return via, via + 2 * self.kit.rule("Mn.c"), pad

    def paint_via(self, canvas, via, x, y):
        canvas.paint(via, x - self.via // 2, y - self.via // 2, x + self.via // 2, y + self.via // 2)

    def via_stack(self, canvas, x, y, levels=3):
        """Vias from Metal1 up through levels cuts at one point, a pad on each metal between."""
        half = self.pad // 2
        for level in range(1, levels + 1):
            self.paint_via(canvas, f"via{level}", x, y)
            if level < levels:
                canvas.paint(f"metal{level + 1}", x - half, y - half, x + half, y + half)

    def require(self, value, rule, what):
        """Refuse a drawn size below the kit's rule value."""
        if value < self.kit.rule(rule):
            raise BuildError(f"{self.name}: {what} is {value}, below {rule} ({self.kit.rule(rule)})")

    def check(self, gds):
        """[geometry.Finding]; raises geometry.GeometryError where the layout can't be judged."""
        raise NotImplementedError

    def write_spice(self, folder):
        path = Path(folder) / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice())
        return path

    def draw(self, device_folder, gds_folder, work_folder):
        """Run Magic in an empty folder of its own, since `load` would read a stale .mag of the same name."""
        work = Path(work_folder) / self.name
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        gds = Path(gds_folder).resolve() / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.unlink(missing_ok=True)
        script = work / f"{self.name}.tcl"
        script.write_text(self.magic(device_folder, gds))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(self.kit.magicrc), script.name],
                              cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (work / "magic.log").write_text(done.stdout + done.stderr)
        if done.returncode or not gds.is_file() or "MAGIC ERROR" in done.stdout:
            raise BuildError(f"magic did not write {gds.name}; see {work / 'magic.log'}")
        self._count_placements(gds)
        return gds

    def _count_placements(self, gds):
        """Magic reports a device it could not place and goes on, so the written cell is counted again."""
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(self.name)
        found = Counter(instance.cell.name for instance in top.each_inst()) if top else Counter()
        wanted = Counter(placement.device.name for placement in self.canvas().placements)
        if found != wanted:
            raise BuildError(f"{gds.name} holds device instances {dict(found)}, not {dict(wanted)}")
