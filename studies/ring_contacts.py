"""Where Magic puts a guard ring's strap contacts, over rings of many sizes, against the ring check's limit."""
import random
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from gumwood import geometry
from gumwood.kit import Kit
from gumwood.primitives.rings import BareRing

RINGS = 200
SEED = 3
WORKERS = 4


def strap_marks(drawing):
    """The ring check's contact marks along each side of the outermost ring's strap."""
    rings = [polygon for polygon in drawing.region("Activ.drawing").each() if polygon.holes()]
    diffusion = geometry._region([max(rings, key=lambda polygon: polygon.bbox().area())])
    strap = next(drawing.region("Metal1.drawing").overlapping(diffusion).each())
    return geometry.contact_marks(drawing, strap, diffusion)


def without(gds, path, centre):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.find_layer(*Kit().layer("Cont.drawing")))
    doomed = [shape for shape in shapes.each() if shape.bbox().center() == centre]
    if len(doomed) != 1:
        raise SystemExit(f"{gds}: {len(doomed)} contacts at {centre}")
    shapes.erase(doomed[0])
    layout.write(str(path))
    return path


def one(job, folder):
    index, box, kind = job
    cell = BareRing(f"gw_bare_{index}", box, kind)
    gds = cell.draw(folder / "devices", folder / "gds", folder / "magic")
    finding, = cell.check(gds)
    if not finding.passed:
        return box, kind, None, None, None, finding.text

    marks = strap_marks(geometry.read(gds))
    ends = [stretch for side in marks.values() for stretch in (side[1] - side[0], side[-1] - side[-2])]
    gaps = {b - a for side in marks.values() for a, b in zip(side[1:-2], side[2:-1])}

    # one contact lost: the left side's lowest, then one from its middle
    left = marks["left"][1:-1]
    x = cell.ring.strap_centre("left")
    caught = 0
    for y in (left[0], left[len(left) // 2]):
        lost, = cell.check(without(gds, folder / f"{cell.name}_lost.gds", db.Point(x, y)))
        caught += not lost.passed
    return box, kind, ends, gaps, caught, None


def main():
    random.seed(SEED)
    jobs = []
    for index in range(RINGS):
        x0, y0 = random.randrange(-3000, 3000, 5), random.randrange(-3000, 3000, 5)
        box = (x0, y0, x0 + random.randrange(500, 9000, 5), y0 + random.randrange(500, 9000, 5))
        jobs.append((index, box, random.choice(("substrate", "nwell"))))

    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: one(job, Path(folder)), jobs))

    failed = [result for result in results if result[5]]
    for box, kind, *_, text in failed:
        print(f"ring check failed on a generator ring {box} ({kind}): {text}")
    done = [result for result in results if not result[5]]
    ends = [end for result in done for end in result[2]]
    gaps = sorted({gap for result in done for gap in result[3]})
    worst = max(done, key=lambda result: max(result[2]))
    print(f"rings: {len(results)} ({sum(r[1] == 'substrate' for r in results)} substrate, "
          f"{sum(r[1] == 'nwell' for r in results)} nwell), seed {SEED}")
    print(f"ring check passed: {len(done)} of {len(results)}")
    print(f"end stretch: {min(ends)} nm to {max(ends)} nm, longest on {worst[0]} ({worst[1]})")
    print(f"gaps between neighbouring contacts: {', '.join(f'{gap} nm' for gap in gaps)}")
    print(f"one lost contact caught: {sum(result[4] for result in done)} of {2 * len(done)}")
    print(f"limit: {geometry.contact_limit(Kit())} nm")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
