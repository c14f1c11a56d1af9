"""Attempts at the channel's decision path on the counting benches at every corner, written as an RST report."""
import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gumwood import counting, stimulus  # noqa: E402
from gumwood.blocks import channel, link  # noqa: E402
from gumwood.cli import render_bench  # noqa: E402
from gumwood.kit import Kit  # noqa: E402

TRAINS = ("pulse5u", "alt125", "recovery", "tail")
CASE_CORNERS = ("tt", "ss_hot")
MARGIN_CORNER = "ss_hot"
MARGIN_REFERENCES = (2.5e-6, 3.0e-6, 3.5e-6, 3.805e-6)
NEW_PARTS = ("clamp_diode", "deep_clamp_driver", "deep_clamp_pullup", "deep_clamp")


class StudyError(RuntimeError):
    pass


# attempts

def first_sizes():
    """The first channel schematic (65fd6fa): the link study's single clamp and common gate."""
    sizes = {key: value for key, value in channel.SIZES.items() if key not in NEW_PARTS}
    return sizes | {key: link.CHOSEN[key] for key in ("clamp_driver", "clamp_pullup", "clamp", "common_gate")}


def without_peaking(text):
    return text.replace("XCS SD SR cap_cmim", "*XCS SD SR cap_cmim")


def proportional_clamp(text):
    # a bound, not a circuit: the detector's clamp becomes a source of 5 mS times the depth of CD below CR - 60 mV
    text = re.sub(r"^(XMCL C k VDD VDD .*)$", r"*\1", text, count=1, flags=re.M)
    return text.replace("XDECAP VREF VREF VSS gw_channel_decap\n",
                        "XDECAP VREF VREF VSS gw_channel_decap\nBCLAMP VDD CD I = max(0, v(CR) - 0.06 - v(CD)) * 5m\n")


@dataclass(frozen=True)
class Attempt:
    name: str
    route: str
    sizes: dict
    edit: object = None

    def netlist(self):
        text = channel.channel_spice(self.sizes)
        return self.edit(text) if self.edit else text


def attempts():
    before = first_sizes()
    chosen = channel.SIZES
    shared_well = chosen | {"common_gate": link.CHOSEN["common_gate"]}
    mirrored = {key: value for key, value in shared_well.items() if not key.startswith("deep_")}
    return [
        Attempt("first schematic", "the channel schematic before the repair, as at 65fd6fa", before),
        Attempt("peaking 4 x 4", "peaking time constant well below a period: 7 x 7 um cut to 4 x 4 um",
                before | {"peaking": {"w": 4, "l": 4}}),
        Attempt("no peaking", "no peaking capacitor", before, without_peaking),
        Attempt("faster D", "fold 1.6 times the sink (60 uA into D) and a load of half the resistance",
                before | {"fold_over_sink": 1.6, "load": {"w": 1, "l": 20}}),
        Attempt("faster D, peaking 4 x 4", "the above with the peaking capacitor cut to 4 x 4 um",
                before | {"fold_over_sink": 1.6, "load": {"w": 1, "l": 20}, "peaking": {"w": 4, "l": 4}}),
        Attempt("hysteresis", "cross-coupled pair M4, M5 at twice the width, 0.3/1 um",
                before | {"cross": {"w": 0.3, "l": 1}}),
        Attempt("mirrored clamp", "the chosen mirrored clamp alone, no deep clamp, common gate in the shared well",
                mirrored),
        Attempt("mirrored and deep clamp", "the chosen clamps, common gate in the shared well", shared_well),
        Attempt("chosen", "the chosen clamps, common gate in a well of its own on C", chosen),
        Attempt("proportional clamp (bound)", "behavioural clamp of 5 mS below CR - 60 mV, not a circuit", before,
                proportional_clamp),
    ]


# decks

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    return [{"res": "typ", "cap": "typ", "hbt": "typ"} | corner for corner in limits["corner"]]


def header(corner):
    """Models, options, temperature and supply as signoff's spec check writes them."""
    models = Kit().models
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    options = tomllib.loads((ROOT / "signoff" / "channel_benches.toml").read_text())["spice"]["options"]
    return "\n".join([
        f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".include cells.spice",
    ]) + "\n"


def spiceinit():
    osdi = Kit().root / "libs.tech" / "ngspice" / "osdi"
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi")))


def run(cells, bench, corner, **context):
    """(printed values, OUT waveform or None) of one bench at one corner, in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix="repair-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "cells.spice").write_text(cells)
        deck = render_bench(bench, ROOT / "benches", **context)
        Path(folder, "run.sp").write_text(header(corner) + deck + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        failure = re.search(r"^\s*(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)", done.stdout + done.stderr,
                            re.M)
        if done.returncode or failure:
            raise StudyError(f"{bench} at {corner['name']}: ngspice failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        values = {name: float(value) for name, value in
                  re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", done.stdout, re.M)}
        wave = Path(folder, "out.txt")
        return values, counting.read_waveform(wave) if wave.exists() else None


def windows(pulses, counts):
    """Counts in each pulse's window, from its crossing to the next pulse's."""
    crossings = [crossing for _, crossing in pulses] + [float("inf")]
    return [sum(start <= count < end for count in counts) for start, end in zip(crossings, crossings[1:])]


@dataclass
class Outcome:
    missed: int
    extra: int
    delay_ps: float | None
    per_window: list


def count(bench, corner, waveform):
    pulses = stimulus.STIMULI[bench].listed()
    counts = counting.rising(*waveform, counting.MIDDLE * corner["vdd"])
    found = counting.match(pulses, counts)
    return Outcome(found.missed, found.extra, found.delay_ps, windows(pulses, counts))


def study(chosen, jobs):
    every = corners()
    tasks = [(attempt, bench, corner, 2.5e-6) for attempt in chosen for bench in TRAINS + ("transfer",)
             for corner in every]
    margin = next(corner for corner in every if corner["name"] == MARGIN_CORNER)
    compared = [attempt for attempt in chosen if attempt.name in (chosen[0].name, "chosen")]
    tasks += [(attempt, "pulse5u", margin, reference) for attempt in compared for reference in MARGIN_REFERENCES[1:]]
    cells = {attempt.name: attempt.netlist() for attempt in chosen}

    def one(task):
        attempt, bench, corner, reference = task
        values, waveform = run(cells[attempt.name], bench, corner, **({"reference": reference} if bench == "pulse5u"
                                                                        else {}))
        if bench == "transfer":
            if "nonlinearity_pct" not in values:
                raise StudyError(f"{attempt.name}: transfer at {corner['name']} printed no nonlinearity_pct")
            return task, values["nonlinearity_pct"]
        if waveform is None:
            raise StudyError(f"{attempt.name}: {bench} at {corner['name']} wrote no out.txt")
        return task, count(bench, corner, waveform)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, tasks))
    results = {}
    for (attempt, bench, corner, reference), outcome in done:
        key = (attempt.name, bench, corner["name"])
        results[key if reference == 2.5e-6 else key + (reference,)] = outcome
    return results


# report

def cell(outcome):
    if isinstance(outcome, float):
        return f"{outcome:.2f} %"
    text = f"{outcome.missed}/{outcome.extra}"
    return text if outcome.delay_ps is None else f"{text}, {outcome.delay_ps:.0f} ps"


def review_cases(results, before, after):
    """The review's case 1 (5 uA 2 ns after 30 and 50 uA) and case 2 (tailed 125 uA pulses) before and after."""
    recovery = stimulus.recovery.pulses()
    tail = stimulus.tail.pulses()
    lines = []
    for name in (before, after):
        for corner in CASE_CORNERS:
            found = results[name, "recovery", corner].per_window
            seconds = {f"{recovery[index - 1].amplitude * 1e6:g} uA": found[index]
                       for index in range(1, len(recovery), 2) if recovery[index - 1].amplitude in (30e-6, 50e-6)}
            lone = [found for pulse, found in zip(tail, results[name, "tail", corner].per_window)
                    if pulse.amplitude == 125e-6][:3]
            trained = [found for pulse, found in zip(tail[-16:], results[name, "tail", corner].per_window[-16:])
                       if pulse.amplitude == 125e-6]
            lines.append(f"   * - {name}\n     - {corner}\n"
                         f"     - {', '.join(f'after {key}: {value}' for key, value in seconds.items())}\n"
                         f"     - {', '.join(map(str, lone))}\n"
                         f"     - {', '.join(map(str, trained))}")
    return lines


def report(chosen, results, commit):
    names = [corner["name"] for corner in corners()]
    lines = [
        "..",
        "   Generated by studies/channel_repair.py (make repair-study); edit the study, not this file.",
        "",
        "Channel repair study",
        "====================",
        "",
        f"Run at commit {commit}. Each attempt is gw_channel as `gumwood.blocks.channel` renders it, with the sizes or "
        "the edit its line gives, on the project's benches at the four corners of the specification without mismatch. "
        "A count entry is missed/extra from `gumwood.counting`, with the largest delay from a peak to its count. "
        "Linearity is the `transfer` bench's figure. The proportional clamp is a behavioural bound, not a circuit.",
        "",
    ]
    for attempt in chosen:
        lines += [attempt.name, "-" * len(attempt.name), "", attempt.route + ".", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - bench"]
        lines += [f"     - {name}" for name in names]
        for bench in TRAINS + ("transfer",):
            lines.append(f"   * - {bench}")
            lines += [f"     - {cell(results[attempt.name, bench, name])}" for name in names]
        lines.append("")

    lines += ["Review cases", "------------", "",
              "Counts in each pulse's window: case 1 is the 5 uA pulse 2 ns after a 30 or 50 uA pulse in `recovery`; "
              "case 2 is each lone tailed 125 uA pulse (200 ps, 400 ps and 1 ns falls) and each tailed 125 uA pulse of "
              "the alternating part of `tail`. One is a single count.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - attempt\n     - corner\n     - case 1\n     - case 2, lone\n     - case 2, alternating"]
    lines += review_cases(results, chosen[0].name, "chosen")

    lines += ["", "Count margin", "------------", "",
              f"The 5 uA train at {MARGIN_CORNER} with ``IREF`` raised, as the decision-path review's case 4 ran it at "
              "the link study's mean plus 3 sigma (3.805 uA): missed/extra and the largest delay.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - attempt"]
    lines += [f"     - IREF {reference * 1e6:g} uA" for reference in MARGIN_REFERENCES]
    for name in (chosen[0].name, "chosen"):
        lines.append(f"   * - {name}")
        lines.append(f"     - {cell(results[name, 'pulse5u', MARGIN_CORNER])}")
        lines += [f"     - {cell(results[name, 'pulse5u', MARGIN_CORNER, reference])}"
                  for reference in MARGIN_REFERENCES[1:]]
    return "\n".join(lines) + "\n"


# what the runs are made of; a change elsewhere, such as a document or the pending list, does not mark the run
INPUTS = ("gumwood", "benches", "studies", "signoff/channel.toml", "signoff/channel_benches.toml",
          "signoff/channel.limits.toml")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or changed.returncode:
        raise StudyError(f"git failed: {done.stderr.strip()}{changed.stderr.strip()}")
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "reports" / "channel_repair.rst")
    args = parser.parse_args(argv)

    chosen = attempts()
    results = study(chosen, args.jobs)
    args.report.write_text(report(chosen, results, commit()))
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
