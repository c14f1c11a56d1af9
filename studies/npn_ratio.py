"""The npn_ratio error of a 1:8 array for several unit devices, on the schematic at the locked corners."""
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from gumwood.kit import Kit

# (unit, collector current forced)
ATTEMPTS = (("npn13G2 Nx=1", False), ("npn13G2 Nx=1", True), ("npn13G2 Nx=4", False), ("npn13G2l Nx=1 le=2.5u", False))
CURRENT = "10u"
# the model's emission coefficient and its temperature coefficient, from sg13g2_hbt_mod.lib
EMISSION = {"npn13G2": (1.018, 1.5e-4), "npn13G2l": (1.004, 1.5e-4)}


def corners(root):
    limits = tomllib.loads((root / "signoff" / "primitives.limits.toml").read_text())
    return [{"hbt": "typ"} | corner for corner in limits["corner"]]


def run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    found = re.search(r"^dvbe_error_pct\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode or not found:
        raise SystemExit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[1])


def main():
    root = Path(__file__).resolve().parent.parent
    kit = Kit()
    template = Environment(loader=FileSystemLoader(Path(__file__).parent), undefined=StrictUndefined,
                           trim_blocks=True, lstrip_blocks=True).get_template("npn_ratio.sp.j2")
    chosen = corners(root)
    print("| unit | bias | " + " | ".join(corner["name"] for corner in chosen) + " |")
    print("|---" * (len(chosen) + 2) + "|")
    for unit, forced in ATTEMPTS:
        figures = []
        for corner in chosen:
            with tempfile.TemporaryDirectory() as folder:
                deck = template.render(unit=unit, forced=forced, current=CURRENT, corner=corner, models=kit.models)
                figures.append(run(deck, folder))
        bias = "collector forced" if forced else "diode"
        print(f"| {unit} | {bias} | " + " | ".join(f"{figure:+.2f} %" for figure in figures) + " |")

    print()
    print("| model | " + " | ".join(f"nf - 1 at {temp} C" for temp in (-40, 27, 125)) + " |")
    print("|---" * 4 + "|")
    for model, (emission, slope) in EMISSION.items():
        shares = [100 * (emission * (1 + slope * (temp - 27)) - 1) for temp in (-40, 27, 125)]
        print(f"| {model} | " + " | ".join(f"{share:+.2f} %" for share in shares) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
