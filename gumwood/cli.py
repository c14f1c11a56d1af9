import argparse
import sys
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import devices, geometry, margin, stimulus
from .blocks import bandgap, channel
from .kit import Kit
from . import library


def build(args):
    kit = Kit()
    cells = _chosen(args.cells, kit)
    folder = Path(args.build)
    devices.export({device for cell in cells for device in cell.devices()}, folder / "devices", kit)
    for cell in cells:
        cell.write_spice(folder / "spice")
        gds = cell.draw(folder / "devices", folder / "gds", folder / "magic")
        print(f"built {gds}")
    return 0


def check(args):
    failed = 0
    for cell in _chosen(args.cells, Kit()):
        gds = Path(args.build) / "gds" / f"{cell.name}.gds"
        try:
            findings = cell.check(gds)
        except geometry.GeometryError as error:
            print(f"FAIL  {cell.name}: {error}")
            failed += 1
            continue
        for finding in findings:
            print(f"{'pass' if finding.passed else 'FAIL'}  {cell.name} {finding.check}: {finding.text}")
            failed += not finding.passed
    print(f"{failed} geometry checks failed" if failed else "every geometry check passed")
    return 1 if failed else 0


def schematics(args):
    print(f"wrote {channel.write(Path(args.build) / 'spice')}")
    print(f"wrote {bandgap.write(Path(args.build) / 'spice')}")
    return 0


def render_bench(name, source="benches", **context):
    """The deck of benches/NAME.sp.j2; the train and sequence benches find their stimuli in the context."""
    environment = Environment(loader=FileSystemLoader(source), undefined=StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(f"{name}.sp.j2").render(stimuli=stimulus.STIMULI, **context)


def benches(args):
    target = Path(args.build) / "benches"
    target.mkdir(parents=True, exist_ok=True)
    for listed in stimulus.STIMULI.values():
        print(f"wrote {listed.write(target)}")
    for template in sorted(Path(args.source).glob("*.sp.j2")):
        name = template.name.removesuffix(".sp.j2")
        decks = {name: {}}
        if name == "random":
            decks = {f"random_{seed}": {"seed": seed} for seed in stimulus.RANDOM_SEEDS}
        if name == "pulse5u_margin":
            corner, iref_ua = margin.raised_reference(Path(args.source) / "margin_5u.toml")
            decks = {name: {"corner": corner, "iref_ua": iref_ua}}
        for deck, context in decks.items():
            path = target / f"{deck}.sp"
            path.write_text(render_bench(name, args.source, **context))
            print(f"rendered {path}")
    return 0


def _chosen(names, kit):
    cells = library.cells(kit)
    unknown = set(names) - {cell.name for cell in cells}
    if unknown:
        raise SystemExit(f"no test cell {', '.join(sorted(unknown))}")
    return [cell for cell in cells if not names or cell.name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumwood")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("build", build), ("check", check)):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*")
        command.set_defaults(function=function)
    command = commands.add_parser("schematics")
    command.set_defaults(function=schematics)
    command = commands.add_parser("benches")
    command.add_argument("--source", default="benches")
    command.set_defaults(function=benches)
    args = parser.parse_args(argv)
    return args.function(args)


if __name__ == "__main__":
    sys.exit(main())
