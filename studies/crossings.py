"""The channel's counting benches at the crossings of the decision path: missed / extra / delay_ps by crossing."""
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG = Path("studies/decision.toml")
OUT = Path("build/crossings")
BENCHES = ("pulse5u", "alt125", "alt1m25", "recovery", "tail", "lone")
OPTIONAL = ("lone",)
CROSSINGS = ("ff_lowv_hot_bcs", "ff_lowv_hot_typ", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot")
FIGURES = ("missed", "extra", "delay_ps")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = "signoff.out"
NO_COUNT = "no count"


class CrossingsError(RuntimeError):
    pass


# configuration

def load(path):
    """Benches, rows and corners of a signoff configuration, its includes added as signoff adds them."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    includes = data.get("include", [])
    merged = {"bench": [], "spec": [], "corner": []}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load(include).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def rows_by_figure(config):
    """BENCH.FIGURE to the first row that judges it at each corner as it stands (no samples, no sweep)."""
    rows = {}
    for row in config["spec"]:
        if "figure" in row and "samples" not in row and "at" not in row:
            rows.setdefault(row["figure"], row["name"])
    return rows


# reading a bench's runs

def read_values(path):
    """{(row, where): value} from the spec/values.csv that signoff sim writes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path} line {number} has {len(line)} fields: {','.join(line)[:80]}")
        row, where, value = line[:3]
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise CrossingsError(f"{path} line {number}: value {value!r} is not a number")
        if (row, where) in values:
            raise CrossingsError(f"{path} line {number}: {row} at {where} is given twice")
        values[row, where] = number_value
    return values


def read_printed(path, bench):
    """({corner: figures, or the reason the run gave none}, exit status) from the output of signoff sim.

    signoff prints a line for each run, "BENCH CORNER: name=value, ..." or "BENCH CORNER: what failed", and
    the last line of the file is the exit status that this study appends.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    status = re.fullmatch(r"exit (\d+)", lines[-1]) if lines else None
    if status is None:
        raise CrossingsError(f"{path} does not end with the exit status of signoff sim")

    runs = {}
    for line in lines[:-1]:
        found = re.fullmatch(rf"{re.escape(bench)} (\w+): (.*)", line)
        if not found:
            continue
        corner, text = found.groups()
        if corner in runs:
            raise CrossingsError(f"{path}: {bench} at {corner} is printed twice")
        figures = {}
        for item in text.split(", "):
            pair = re.fullmatch(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", item)
            if not pair:
                figures = text
                break
            figures[pair[1]] = float(pair[2])
        runs[corner] = figures
    return runs, int(status[1])


@dataclass
class Entry:
    """One bench at one crossing: each figure, None where it failed, and why."""
    values: dict
    reasons: list = field(default_factory=list)

    @property
    def failed(self):
        return any(value is None for value in self.values.values())


def figure_value(bench, crossing, figure, rows, values, run):
    """(value, reason): from values.csv where a row judges the figure, else from the run's printed line."""
    row = rows.get(f"{bench}.{figure}")
    if row is not None and (row, crossing) in values:
        return values[row, crossing], None

    # signoff writes no value of a row that some run left unmeasured, so the run's own printed figure stands in
    if isinstance(run, dict) and figure in run:
        return run[figure], None

    # gumwood.counting leaves the delay out when no pulse took a count
    if figure == "delay_ps" and isinstance(run, dict) and figure not in run and run.get("missed", 0) > 0:
        return NO_COUNT, None

    if row is not None:
        return None, f"values.csv has no {row} at {crossing}"
    if isinstance(run, dict):
        return None, f"the run printed no {figure}"
    return None, None


def read_bench(folder, bench, crossings, rows):
    """{crossing: Entry} from one --out folder of signoff sim."""
    folder = Path(folder)
    try:
        values = read_values(folder / "spec" / "values.csv")
        runs, status = read_printed(folder / PRINTED, bench)
        if status not in (0, 1):
            raise CrossingsError(f"signoff sim exited with {status}")
    except CrossingsError as error:
        return {crossing: Entry(dict.fromkeys(FIGURES), [str(error)]) for crossing in crossings}

    found = {}
    for crossing in crossings:
        run = runs.get(crossing)
        entry = Entry({})
        if isinstance(run, str):
            entry.reasons.append(run)
        elif run is None:
            entry.reasons.append("signoff printed no such run")
        for figure in FIGURES:
            entry.values[figure], reason = figure_value(bench, crossing, figure, rows, values, run)
            if reason:
                entry.reasons.append(reason)
        if not entry.failed:
            entry.reasons = []
        found[crossing] = entry
    return found


# table

def figure_text(figure, value):
    if value is None:
        return "failed"
    if value == NO_COUNT:
        return value
    if figure == "delay_ps":
        return f"{value:.1f}"
    return f"{value:g}"


def cell(entry):
    if all(value is None for value in entry.values.values()):
        return "failed"
    return " / ".join(figure_text(figure, entry.values[figure]) for figure in FIGURES)


def table(results, crossings, rst=False):
    """results is {bench: {crossing: Entry}}; a plain table for the terminal, or an RST list-table."""
    grid = [["bench", *crossings]] + [[bench, *(cell(entries[crossing]) for crossing in crossings)]
                                      for bench, entries in results.items()]
    if rst:
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for line in grid:
            lines.append(f"   * - {line[0]}")
            lines += [f"     - {text}" for text in line[1:]]
        return "\n".join(lines) + "\n"
    widths = [max(len(line[column]) for line in grid) for column in range(len(grid[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in grid) + "\n"


def failures(results):
    return [f"{bench} at {crossing}: {'; '.join(entry.reasons)}"
            for bench, entries in results.items() for crossing, entry in entries.items() if entry.failed]


# runs

def simulate(config, bench, crossings, folder, jobs, defines=()):
    """One signoff sim call for a bench at every crossing; its printed output and exit status go to signoff.out.
    defines are NAME=VALUE entries of the configuration's [vars]."""
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(crossings), "--schematic",
               "--out", str(folder), "-j", str(jobs), *(word for define in defines for word in ("-D", define))]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, status = done.stdout + done.stderr, done.returncode
    except OSError as error:
        text, status = f"{command[0]}: {error}", 127
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / PRINTED).write_text(text + ("" if text.endswith("\n") or not text else "\n") + f"exit {status}\n")


def commit(inputs=("gumwood", "benches", "studies", "signoff")):
    """HEAD, and whether the files that the runs read differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or changed.returncode:
        raise CrossingsError(f"git failed: {done.stderr.strip()}{changed.stderr.strip()}")
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def names(option):
    return [name for name in option.split(",") if name]


def unknown(wanted, known, what, config):
    missing = [name for name in wanted if name not in known]
    if missing or not wanted:
        raise CrossingsError(f"{config} has no {what} {', '.join(missing) or '(none given)'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--benches", default=None, help=f"comma-separated benches (default {','.join(BENCHES)})")
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="comma-separated corners of the configuration")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=OUT, help="a folder of runs for each bench goes here")
    parser.add_argument("--rst", type=Path, default=None, help="write the table as an RST list-table to this file")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)

    try:
        config = load(args.config)
        known = [bench["name"] for bench in config["bench"]]
        if args.benches is None:
            benches = [bench for bench in BENCHES if bench in known or bench not in OPTIONAL]
            for bench in BENCHES:
                if bench not in benches:
                    print(f"{bench}: left out, {args.config} has no {bench} bench")
        else:
            benches = names(args.benches)
        unknown(benches, known, "bench", args.config)
        crossings = names(args.crossings)
        unknown(crossings, [corner["name"] for corner in config["corner"]], "corner", args.config)
        made = commit()
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    rows = rows_by_figure(config)
    results = {}
    for bench in benches:
        folder = args.out / bench
        if not args.no_run:
            start = time.monotonic()
            simulate(args.config, bench, crossings, folder, args.jobs)
            print(f"{bench}: {len(crossings)} runs in {time.monotonic() - start:.0f} s, {folder}", flush=True)
        results[bench] = read_bench(ROOT / folder, bench, crossings, rows)

    print(f"\nmissed / extra / delay_ps at commit {made}")
    print(table(results, crossings), end="")
    failed = failures(results)
    for line in failed:
        print(f"failed: {line}")
    if args.rst:
        args.rst.write_text(f".. studies/crossings.py at commit {made}, runs in {args.out}\n\n"
                            + table(results, crossings, rst=True))
        print(f"wrote {args.rst}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
