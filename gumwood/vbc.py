import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .wrdata import WaveformError, read_table

# vbc_<conveyor>_<device>, for example vbc_xcd_xq2_0 for xdut.xcd.xq2_0
COLUMN = re.compile(r"vbc_(x[a-z0-9]+)_(xq([12])(?:_[0-9]+)?)")
KINDS = ("q1", "q2")


@dataclass(frozen=True)
class Largest:
    device: str
    kind: str
    value: float
    at: float


def devices(table):
    """(scale name, scale, {device: (kind, values)}) from a table of VBC columns named by COLUMN."""
    names = list(table)
    scale, found = names[0], {}
    for name in names[1:]:
        parsed = COLUMN.fullmatch(name)
        if not parsed:
            raise WaveformError(f"column {name} does not name a device as vbc_<conveyor>_<device>")
        found[f"{parsed[1]}.{parsed[2]}"] = (f"q{parsed[3]}", table[name])
    missing = [kind for kind in KINDS if all(kind != found_kind for found_kind, _ in found.values())]
    if missing:
        raise WaveformError(f"no column of a {' or '.join(kind.upper() for kind in missing)} device")
    return scale, table[scale], found


def largest(scale, found, rows=None):
    """Largest forward VBC of each device over rows (every row by default), in column order."""
    rows = range(len(scale)) if rows is None else rows
    result = []
    for device, (kind, values) in found.items():
        index = max(rows, key=lambda row: values[row])
        result.append(Largest(device, kind, values[index], scale[index]))
    return result


def worst(entries, kind=None):
    """The largest of entries, of one kind if given; the first one on a tie."""
    chosen = [entry for entry in entries if kind is None or entry.kind == kind]
    return max(chosen, key=lambda entry: entry.value)


def where(name, value):
    return f"{value * 1e9:.3f} ns" if name == "time" else f"{name} {value:g}"


def figures(entries, prefix="vbc"):
    found = {f"{prefix}_max_v": worst(entries).value}
    for kind in KINDS:
        found[f"{prefix}_{kind}_v"] = worst(entries, kind).value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.vbc",
                                     description="Largest forward VBC of each conveyor npn13G2 from a wrdata file.")
    parser.add_argument("waveform", type=Path, help="wrdata file with a vbc_<conveyor>_<device> column per device")
    parser.add_argument("--last", action="store_true", help="also the figures at the last row (the end of a sweep)")
    args = parser.parse_args(argv)

    try:
        name, scale, found = devices(read_table(args.waveform))
    except WaveformError as error:
        print(f"vbc: {error}", file=sys.stderr)
        return 2

    entries = largest(scale, found)
    for entry in entries:
        print(f"{entry.device}: {entry.value:.4f} V at {where(name, entry.at)}")
    top = worst(entries)
    print(f"largest forward VBC {top.value:.4f} V, {top.device} at {where(name, top.at)}")
    printed = {f"vbc_{device.replace('.', '_')}_v": entry.value for device, entry in zip(found, entries)}
    printed |= figures(entries)

    if args.last:
        ends = largest(scale, found, rows=[len(scale) - 1])
        for entry in ends:
            print(f"{entry.device}: {entry.value:.4f} V at {where(name, entry.at)}")
        end = worst(ends)
        print(f"at {where(name, scale[-1])}: largest forward VBC {end.value:.4f} V, {end.device}")
        printed |= figures(ends, prefix="vbc_end")

    for figure, value in printed.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
