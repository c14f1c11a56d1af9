import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import delay
from .counting import CountingError
from .datasheet import DatasheetError, read_values
from .stimulus import REFERENCE, StimulusError, read_list
from .wrdata import WaveformError, read_table

RESOLUTION_UA = 0.01
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
COUNTED = {"missed": 0, "extra": 0, "quiet_counts": 0}


class MarginError(ValueError):
    pass


# (a) the weakest 5 uA peak at Q1's collector

def collector_peak_ua(pulses, table):
    """The least collector peak above rest over the pulses, in uA, and the pulse's number."""
    weakest = delay.weakest(delay.measure_collector(pulses, table))
    return weakest.collector_amplitude * 1e6, weakest.index


# (b) the largest counted IREF

def iterations(low, high, resolution):
    """Halvings that bring high - low to resolution or below."""
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def largest_counted(counts, bounds, resolution=RESOLUTION_UA):
    """(largest counted, least missed) IREF by bisection between two bounds in either order, the lower of which must
    count and the upper miss; counts(iref) is True when every pulse is counted with no other count."""
    low, high = sorted(bounds)
    if not high > low:
        raise MarginError(f"the bounds {low:g} and {high:g} are equal")
    if not resolution > 0:
        raise MarginError(f"resolution {resolution:g} is not above zero")
    if not counts(low):
        raise MarginError(f"the search fails at its start: IREF {low:g} already misses a pulse or adds a count")
    if counts(high):
        raise MarginError(f"IREF {high:g} still counts every pulse; the upper bound must miss")

    for _ in range(iterations(low, high, resolution)):
        middle = (low + high) / 2
        if counts(middle):
            low = middle
        else:
            high = middle
    return low, high


def figures_of(text):
    """{name: value} of every 'name = number' line."""
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            continue
    return found


def judged(figures, iref_ua):
    """True when the run counted every pulse with no extra or quiet count; the run must show the IREF it used."""
    missing = [name for name in ("iref_ua", *COUNTED) if name not in figures]
    if missing:
        raise MarginError(f"the run printed no {', '.join(missing)}")
    if not math.isclose(figures["iref_ua"], iref_ua, rel_tol=1e-6):
        raise MarginError(f"the run used IREF {figures['iref_ua']:g} uA, not {iref_ua:g} uA")
    return all(figures[name] == value for name, value in COUNTED.items())


class SignoffCounter:
    """Runs the bench once for each IREF in uA, in a folder of its own under out, with signoff sim --at iref=..."""

    def __init__(self, config, bench, corner, out, jobs=1, defines=()):
        self.config, self.bench, self.corner, self.out, self.jobs = config, bench, corner, Path(out), jobs
        self.defines = [word for define in defines for word in ("-D", define)]
        self.runs = []

    def __call__(self, iref_ua):
        given = f"{iref_ua:.6f}"
        iref_ua = float(given)
        folder = self.out / f"iref_{given}u"
        command = ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner,
                   "--at", f"iref={given}u", "--out", str(folder), "-j", str(self.jobs), *self.defines]
        done = subprocess.run(command, capture_output=True, text=True)
        logs = sorted((folder / "spec" / self.bench).glob("*/run.log"))
        if done.returncode or len(logs) != 1:
            raise MarginError(f"{' '.join(command)} failed ({done.returncode}, {len(logs)} run logs):\n"
                              f"{done.stdout[-1500:]}{done.stderr[-1500:]}")
        post = logs[0].parent / "post.log"
        text = logs[0].read_text(errors="replace") + (post.read_text(errors="replace") if post.is_file() else "")
        figures = figures_of(text)
        counted = judged(figures, iref_ua)
        self.runs.append((iref_ua, counted, figures))
        print(f"IREF {iref_ua:.4f} uA: missed {figures['missed']:g}, extra {figures['extra']:g}, "
              f"quiet {figures['quiet_counts']:g}, {'counted' if counted else 'not counted'}", flush=True)
        return counted


# (c) the margin

def threshold_statistics(values, corner, row="threshold"):
    """(mean, sigma) in uA from a Monte Carlo row's pair (mean - 3 sigma, mean + 3 sigma) at a corner."""
    found = sorted(value for name, where, value, _ in values
                   if name == row and where.split(",")[0].strip() == corner and "sigma" in where)
    if len(found) != 2:
        raise MarginError(f"the values hold {len(found)} Monte Carlo figures of {row} at {corner}, not the pair "
                          "mean - 3 sigma and mean + 3 sigma")
    low, high = found
    return (low + high) / 2, (high - low) / 6


def margin(largest_ua, mean_ua, sigma_ua, reference_ua=REFERENCE * 1e6):
    """What is left in uA above the reference and the threshold's abs(mean) + 3 sigma."""
    if not sigma_ua >= 0:
        raise MarginError(f"sigma {sigma_ua:g} uA is negative")
    return largest_ua - reference_ua - abs(mean_ua) - 3 * sigma_ua


# (d) the reference current of the margin_5u row

RAISED = ("corner", "run", "samples", "mean_ua", "sigma_ua")


def raised_reference(path):
    """(corner, IREF in uA) of the margin_5u row: the reference raised by abs(mean) + 3 sigma of the threshold Monte
    Carlo in the file, which names its corner, the run that made it, its samples and the two figures."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path} is not TOML: {error}") from error
    if missing := [key for key in RAISED if key not in found]:
        raise MarginError(f"{path} has no {', '.join(missing)}")
    for key in ("mean_ua", "sigma_ua"):
        if not isinstance(found[key], (int, float)) or not math.isfinite(found[key]):
            raise MarginError(f"{path}: {key} = {found[key]!r} is not a number")
    if not isinstance(found["samples"], int) or found["samples"] < 2:
        raise MarginError(f"{path}: samples = {found['samples']!r}; a sigma needs two or more")
    if found["sigma_ua"] < 0:
        raise MarginError(f"{path}: sigma {found['sigma_ua']:g} uA is negative")
    return found["corner"], REFERENCE * 1e6 + abs(found["mean_ua"]) + 3 * found["sigma_ua"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.margin", description="The 5 uA count margin at a corner.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("peak", help="least collector peak above rest over a train (delay bench's file)")
    command.add_argument("stimulus", type=Path)
    command.add_argument("waveform", type=Path)

    command = commands.add_parser("search", help="largest IREF at which every pulse still counts")
    command.add_argument("--config", type=Path, default=Path("studies/decision.toml"))
    command.add_argument("--bench", default="pulse5u_iref")
    command.add_argument("--corner", default="ss_hot")
    command.add_argument("--bounds", type=float, nargs=2, default=(2.5, 10.0), metavar="UA",
                         help="the two bounds in uA, either order; the lower must count and the upper miss")
    command.add_argument("--resolution", type=float, default=RESOLUTION_UA, metavar="UA")
    command.add_argument("--out", type=Path, required=True, help="a folder for the runs, one folder each")
    command.add_argument("-j", "--jobs", type=int, default=1)

    command = commands.add_parser("margin", help="largest counted IREF less 2.5 uA, abs(mean) and 3 sigma")
    command.add_argument("--largest", type=float, required=True, metavar="UA")
    command.add_argument("--values", type=Path, help="values.csv of signoff sim ... threshold --samples N")
    command.add_argument("--corner", default="ss_hot")
    command.add_argument("--row", default="threshold")
    command.add_argument("--mean", type=float, metavar="UA")
    command.add_argument("--sigma", type=float, metavar="UA")
    args = parser.parse_args(argv)

    try:
        if args.command == "peak":
            value, index = collector_peak_ua(read_list(args.stimulus), read_table(args.waveform))
            print(f"least collector peak above rest at pulse {index}")
            print(f"collector_peak_ua = {value:.3f}")
        elif args.command == "search":
            counter = SignoffCounter(args.config, args.bench, args.corner, args.out, args.jobs)
            counted, missed = largest_counted(counter, args.bounds, args.resolution)
            print(f"{len(counter.runs)} runs; least missed IREF {missed:.4f} uA")
            print(f"largest_counted_iref_ua = {counted:.4f}")
        else:
            if args.values is not None:
                if args.mean is not None or args.sigma is not None:
                    raise MarginError("give either --values or --mean and --sigma")
                mean, sigma = threshold_statistics(read_values(args.values), args.corner, args.row)
            elif args.mean is None or args.sigma is None:
                raise MarginError("give --values, or --mean and --sigma")
            else:
                mean, sigma = args.mean, args.sigma
            print(f"threshold mean {mean:+.3f} uA, sigma {sigma:.3f} uA")
            print(f"margin_ua = {margin(args.largest, mean, sigma):.3f}")
    except (MarginError, DatasheetError, StimulusError, WaveformError, CountingError, delay.DelayError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
