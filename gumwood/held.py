import argparse
import sys
from pathlib import Path

from .counting import CountingError, falling, rising, supply
from .wrdata import WaveformError, read_table

COLUMNS = ("v(out)", "v(xdut.xcd.g)")
WINDOW = 8e-9


class HeldError(ValueError):
    pass


def swing(times, values, start):
    """Peak to peak of values from start to the end of the run."""
    window = [value for time, value in zip(times, values) if time >= start]
    if len(window) < 2:
        raise HeldError(f"fewer than two samples from {start * 1e9:g} ns on")
    return max(window) - min(window)


def later_edges(times, values, vdd):
    """Edges of OUT through half the supply after its first rise, rising and falling; None if it never rises."""
    rises = rising(times, values, 0.5 * vdd)
    if not rises:
        return None
    falls = falling(times, values, 0.5 * vdd)
    return len(rises) - 1 + sum(time > rises[0] for time in falls)


def figures(table, vdd, window=WINDOW):
    names = list(table)
    missing = [name for name in COLUMNS if name not in names[1:]]
    if missing:
        raise HeldError(f"no column {', '.join(missing)}; the waveform has {', '.join(names)}")
    times = table[names[0]]
    if times[-1] - times[0] <= window:
        raise HeldError(f"the run ends {(times[-1] - times[0]) * 1e9:g} ns after it starts, within the "
                        f"{window * 1e9:g} ns window")
    found = {"g_swing_mv": 1e3 * swing(times, table["v(xdut.xcd.g)"], times[-1] - window)}
    edges = later_edges(times, table["v(out)"], vdd)
    if edges is None:
        raise HeldError("OUT never rises through half the supply, so the held input was not counted")
    found["out_edges"] = edges
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.held",
                                     description="Q2's collector swing and OUT's later edges under a held input.")
    parser.add_argument("waveform", type=Path, help="wrdata file of v(out) and v(xdut.xcd.g)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V; SIGNOFF_VDD when not given")
    args = parser.parse_args(argv)
    try:
        found = figures(read_table(args.waveform), supply(args.vdd))
    except (HeldError, WaveformError, CountingError) as error:
        print(f"held: {error}", file=sys.stderr)
        return 2
    print(f"g_swing_mv = {found['g_swing_mv']:.4g}")
    print(f"out_edges = {found['out_edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
