"""The decision path of today's channel at the corners and crossings, its threshold and delay budgets, the 5 uA count
margin, forward VBC and the routes on paper, written as an RST report."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gumwood import area, budget, margin, routes, sizing, stimulus  # noqa: E402
from gumwood.blocks import channel, link, variants  # noqa: E402
from studies import crossings as crossing_runs  # noqa: E402

CONFIG = "studies/decision.toml"
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRAINS = ("pulse5u", "alt125", "alt1m25", "recovery", "tail", "lone")
RANDOM = tuple(f"random_{seed}" for seed in stimulus.RANDOM_SEEDS)
SAMPLES = 200
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$", re.M)

# what the runs are made of; a change elsewhere, such as a document or the pending list, does not mark the run
INPUTS = ("gumwood", "benches", "studies", "signoff/channel.toml", "signoff/channel_benches.toml",
          "signoff/channel.limits.toml")


class StudyError(RuntimeError):
    pass


def configuration():
    return tomllib.loads((ROOT / CONFIG).read_text())


def crossings():
    locked = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    names = {corner["name"] for corner in locked["corner"]}
    return tuple(corner["name"] for corner in configuration()["corner"] if corner["name"] not in names)


def seed():
    return int(configuration()["vars"]["threshold_seed"])


# runs

@dataclass
class Run:
    """Every figure that one signoff sim call printed, by (bench, run folder), and its wall time."""
    values: dict
    seconds: float
    command: str


def sim(benches, corners, out, jobs, samples=None, seed_base=None, at=None, defines=()):
    """signoff sim of the study configuration on the schematic; no run at all fails, and each part checks the
    figures that it reads."""
    out = ROOT / out
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", ",".join(corners), "--out", str(out),
               "-j", str(jobs)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed_base is not None:
        command += ["--seed", str(seed_base)]
    if at:
        command += ["--at", at]
    command += [word for define in defines for word in ("-D", define)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    (out / "study.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "study.log").write_text(done.stdout + done.stderr)
    values = read_runs(out, benches)
    if not values:
        raise StudyError(f"{' '.join(command)} left no runs (exit {done.returncode}); see {out / 'study.log'}")
    return Run(values, seconds, " ".join(command[:2] + command[2:]).replace(str(ROOT) + "/", ""))


def read_runs(out, benches):
    """{(bench, run folder): {figure: value}} from each run's ngspice log and post script log."""
    found = {}
    for bench in benches:
        folder = Path(out) / "spec" / bench
        if not folder.is_dir():
            raise StudyError(f"no runs of {bench} in {out}")
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            figures = {}
            for log in ("run.log", "post.log"):
                path = run / log
                if path.is_file():
                    figures.update({name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))})
            found[bench, run.name] = figures
    return found


# statistics

def statistics(values, expected):
    """(mean, sigma, least, greatest, never) of the samples that gave a value; never counts those that did not."""
    if len(values) > expected:
        raise StudyError(f"{len(values)} samples for {expected} runs")
    never = expected - len(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} of {expected} samples gave a value")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values), never


# report

def table(header, rows, title=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, underline="-"):
    return [text, underline * len(text), ""]


def commit():
    return crossing_runs.commit(INPUTS)


# stages of the sensitivity budget: ahead of the D nodes, the decision stage that compares them, and what follows
AHEAD = ("sinks", "folds", "link loads", "bias", "conveyor HBTs", "conveyor MOS", "testbench VREF source")
COMPARING = ("decision tails", "decision pair", "decision loads and cross pair", "decision degeneration",
             "decision peaking", "decision limiter", "decision ceiling")
VBC_BENCHES = ("vbc_rest", "vbc_transfer", "vbc_recovery", "vbc_tail", "vbc_lone")
MARGIN_BOUNDS = (2.5, 10.0)
BUFFER_PAIR = channel.COMPARATOR["buffer"]["pair"]


# trains at the corners and crossings

def bench_runs(bench, corners, folder, jobs, defines=()):
    """{corner: Entry} of one train at the corners; a run that gave no figure fails."""
    crossing_runs.simulate(CONFIG, bench, corners, folder, jobs, defines)
    entries = crossing_runs.read_bench(ROOT / folder, bench, corners, crossing_runs.rows_by_figure(
        crossing_runs.load(CONFIG)))
    failed = crossing_runs.failures({bench: entries})
    if failed:
        raise StudyError("trains that gave no figure:\n" + "\n".join(failed))
    return entries


def trains(jobs, corners, out, defines=()):
    results, minutes = {}, {}
    for bench in TRAINS + RANDOM:
        start = time.monotonic()
        entries = bench_runs(bench, corners, Path(out) / bench, jobs, defines)
        minutes[bench] = (time.monotonic() - start) / 60
        results[bench] = {corner: {"values": entry.values, "reasons": entry.reasons}
                          for corner, entry in entries.items()}
        print(f"{bench}: {minutes[bench]:.1f} min", flush=True)
    return {"results": results, "minutes": minutes}


# threshold Monte Carlo, from each sample's run log

def monte_carlo(jobs, corners, out, defines=()):
    found = {}
    for corner in corners:
        run = sim(("threshold",), (corner,), Path(out) / corner, jobs, samples=SAMPLES, seed_base=seed(),
                  defines=defines)

        # a sample without a value counts as never switching only where its sweep ran and found no edge
        samples = budget.monte_carlo(ROOT / out / corner, corner)
        found[corner] = threshold_statistics(samples, SAMPLES, corner) | {"minutes": run.seconds / 60,
                                                                          "command": run.command}
        mean, sigma, never = (found[corner][name] for name in ("mean", "sigma", "never"))
        print(f"threshold {corner}: mean {mean:+.3f} sigma {sigma:.3f} never {never}", flush=True)
    return found


def threshold_statistics(samples, expected, corner):
    """mean, sigma and range of the samples that switch, with those that never switch and those whose switch point
    ngspice put outside the sweep (undecided) counted beside them."""
    undecided = len(samples.undecided)
    if len(samples.values) + len(samples.never_switched) + undecided != expected:
        raise StudyError(f"threshold at {corner}: {len(samples.values)} values, {len(samples.never_switched)} that "
                         f"never switch and {undecided} undecided, for {expected} samples")
    mean, sigma, least, greatest, never = statistics(list(samples.values.values()), expected - undecided)
    return {"mean": mean, "sigma": sigma, "least": least, "greatest": greatest, "never": never,
            "undecided": undecided}


# threshold budget by sensitivity

def sensitivity(jobs, corners, out, netlist):
    found = {}
    for corner in corners:
        start = time.monotonic()
        result = budget.budget(netlist, corner, Path(out) / corner, jobs)
        budget.write_csv(result, Path(out) / corner / "contributions.csv")
        found[corner] = {
            "nominal": result.nominal, "total": result.total, "minutes": (time.monotonic() - start) / 60,
            "stages": {name: value for name, value, _ in result.stages},
            "draws": dict(result.draws()), "stopped": result.stopped,
            "devices": [[item.device.path, item.device.stage, item.sigma, item.shifts]
                        for item in result.contributions],
        }
        print(f"budget {corner}: {result.total:.3f} uA", flush=True)
    return found


def split(stages):
    """(ahead, comparing, later) sigma in uA from the stages of the budget."""
    parts = {"ahead": [], "comparing": [], "later": []}
    for name, value in stages.items():
        part = "ahead" if name in AHEAD else "comparing" if name in COMPARING else "later"
        parts[part].append(value)
    return {name: routes.root_sum_square(values) for name, values in parts.items()}


def transimpedance(found):
    """Input current to the first buffer's input voltage, in ohm, from the first buffer pair's threshold draw."""
    shifts = next(shifts for path, _, _, shifts in found["devices"] if path == "XB1.XM1")
    offset = routes.PELGROM["pmos"] / math.sqrt(BUFFER_PAIR["w"] * BUFFER_PAIR["l"])
    return offset / (abs(shifts["delvto"]) * 1e-6)


# delay, input resistance, forward VBC

def probes(jobs, corners, out, defines=()):
    run = sim(("delay", "delay_wired", "rin", *VBC_BENCHES), corners, out, jobs, defines=defines)
    found = {"command": run.command, "minutes": run.seconds / 60, "values": {}}
    for (bench, folder), figures in run.values.items():
        found["values"].setdefault(bench, {})[folder] = figures

    # a D node that never crosses fails the delay script; the stages from the collector on are read without it
    found["failures"] = []
    for bench in ("delay", "delay_wired"):
        for corner in corners:
            if "delay_total_ps" in found["values"][bench].get(corner, {}):
                continue
            folder = ROOT / out / "spec" / bench / corner
            post = folder / "post.log"
            said = post.read_text(errors="replace").strip().splitlines()[-1:] if post.is_file() else ["no post.log"]
            if ": D never crosses" not in said[0]:
                found["failures"].append(f"{bench} at {corner}: {said[0]}")
                continue
            done = subprocess.run([sys.executable, "-m", "gumwood.delay", "--leave-out-d", "--vdd",
                                   str(locked_vdd(corner)), str(ROOT / "build" / "benches" / "pulse5u.stimulus.csv"),
                                   str(folder / "path.txt")], cwd=ROOT, capture_output=True, text=True)
            if done.returncode:
                found["failures"].append(f"{bench} at {corner}, D left out: {done.stderr.strip()[-300:]}")
                continue
            figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
            found["values"][bench][corner] = found["values"][bench].get(corner, {}) | figures | {"d_left_out": 1.0}

    wanted = {"rin": ("vt_over_ic_ohm",), "vbc_rest": ("vbc_max_v", "vbc_q1_v", "vbc_q2_v"),
              "vbc_transfer": ("vbc_end_q1_v", "vbc_end_q2_v"), **{bench: ("vbc_max_v", "vbc_q1_v", "vbc_q2_v")
                                                                     for bench in VBC_BENCHES[2:]}}
    for bench, names in wanted.items():
        for corner in corners:
            missing = [name for name in names if name not in found["values"].get(bench, {}).get(corner, {})]
            if missing:
                found["failures"].append(f"{bench} at {corner} printed no {', '.join(missing)}")
    return found


def failures(results):
    """Every figure that the study could not measure, with its reason."""
    found = list(results.get("probes", {}).get("failures", []))
    found += [f"budget at {corner}: the +1 sigma draw {draw} stops the output from switching, so its shift is not "
              "measured" for corner, entry in results.get("budget", {}).items() for draw in entry.get("stopped", [])]
    found += [f"threshold at {corner}: {entry['undecided']} of {SAMPLES} samples put the switch point outside the "
              "sweep" for corner, entry in results.get("threshold", {}).items()
              if isinstance(entry, dict) and entry.get("undecided")]
    found += [f"count margin at {corner}: {entry['reason']}" for corner, entry in results.get("margin", {}).items()
              if isinstance(entry, dict) and entry.get("largest") is None]
    return found


def locked_vdd(corner):
    locked = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    return next(entry["vdd"] for entry in locked["corner"] if entry["name"] == corner)


# count margin

def timed(part):
    start = time.monotonic()
    found = part()
    found["minutes"] = (time.monotonic() - start) / 60
    return found


def margins(corners, out, statistics_by_corner, defines=()):
    """The largest counted IREF at each corner; a search that can't decide is reported with its reason."""
    def one(corner):
        counter = margin.SignoffCounter(ROOT / CONFIG, "pulse5u_iref", corner, ROOT / out / corner,
                                        defines=defines)
        try:
            largest, missed = margin.largest_counted(counter, MARGIN_BOUNDS)
        except margin.MarginError as error:
            return corner, None, None, len(counter.runs), str(error)
        return corner, largest, missed, len(counter.runs), ""

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        done = list(pool.map(one, corners))
    found = {}
    for corner, largest, missed, runs, reason in done:
        mean, sigma = statistics_by_corner[corner]["mean"], statistics_by_corner[corner]["sigma"]
        found[corner] = {"largest": largest, "missed": missed, "runs": runs, "reason": reason,
                         "margin": None if largest is None else margin.margin(largest, mean, sigma)}
    return found


# the variants' own parts: mismatch samples of the 5 uA train at ss_hot, power at tt and the devices' area

PULSE_SAMPLES = 40


def pulse_samples(jobs, out, defines=()):
    """pulse5u at ss_hot over PULSE_SAMPLES mismatch samples: how many miss a pulse or add a count; a sample that
    printed no count fails the part."""
    run = sim(("pulse5u",), ("ss_hot",), out, jobs, samples=PULSE_SAMPLES, seed_base=seed(), defines=defines)
    return {"commit": commit(), "minutes": run.seconds / 60, "command": run.command} | sample_counts(run.values)


def sample_counts(values):
    # signoff sim runs the nominal circuit beside the samples; only the samples count
    counted = {folder: figures for (bench, folder), figures in values.items()
               if bench == "pulse5u" and "_sample_" in folder}
    if len(counted) != PULSE_SAMPLES:
        raise StudyError(f"pulse5u at ss_hot: {len(counted)} sample runs for {PULSE_SAMPLES}")
    silent = sorted(folder for folder, figures in counted.items() if not {"missed", "extra"} <= set(figures))
    if silent:
        raise StudyError(f"pulse5u at ss_hot: no count printed by {', '.join(silent)}")
    missed = [figures["missed"] for figures in counted.values()]
    extra = [figures["extra"] for figures in counted.values()]
    return {"samples": len(counted), "missing": sum(value > 0 for value in missed),
            "adding": sum(value > 0 for value in extra), "most_missed": max(missed), "most_extra": max(extra)}


def power(out):
    """The alternating train's mean supply power at tt, from the trains part's run."""
    values = read_runs(ROOT / out / "trains" / "alt125", ("alt125",))
    figures = values.get(("alt125", "tt"), {})
    if "power_mw" not in figures:
        raise StudyError(f"alt125 at tt in {out} printed no power_mw")
    return {"power_mw": figures["power_mw"], "commit": commit()}


def drawn_devices(netlist):
    found = area.device_area(netlist, "gw_channel")
    return {"mos": found.mos, "rppd": found.rppd, "cmim": found.cmim, "npn": found.npn, "total": found.total,
            "commit": commit()}


# routes on paper

def drawn_area(primitive):
    rects = primitive.canvas().rects
    return ((max(rect.x1 for rect in rects) - min(rect.x0 for rect in rects))
            * (max(rect.y1 for rect in rects) - min(rect.y0 for rect in rects)) / 1e6)


def today(results, corner):
    values = results["probes"]["values"]
    rin = values["rin"]["ss_hot"]["vt_over_ic_ohm"]
    sink = channel.SIZES["sink"]
    diode = sizing.sink_current(sink["w"], sink["l"], sink["ng"], 25e-6, channel.SIZES["ratio"], 0.27, "ss_hot")
    parts = split(results["budget"][corner]["stages"])
    named = {primitive.name: primitive for primitive in link.primitives(channel.SIZES)}
    return routes.Today(
        rin=rin, pole=values["delay"]["ss_hot"]["input_pole_ps"] * 1e-12,
        peak=values["delay"]["ss_hot"]["collector_peak_ua"] * 1e-6, sink_capacitance=diode["drain_capacitance"],
        sink_area=drawn_area(named["gw_link_sinks"]), fold_area=drawn_area(named["gw_link_folds"]),
        vref_cold=sizing.vbe(100e-6, channel.SIZES["q1_nx"], "ss_cold") + 0.27,
        ahead=parts["ahead"] * 1e-6, comparing=parts["comparing"] * 1e-6, later=parts["later"] * 1e-6,
        transimpedance=transimpedance(results["budget"][corner]))


# the paper's loads: a diode of 0.3/1 against cross devices of k times its width, 0.3 V of overdrive; the D node of
# the plan's floor, 20 fF and 100 ps, and a PMOS node given twice the time; a mirror's input node of 20 fF and 50 ps
K_SIZES = ((0.3, 1.0), 0.3)
NODE = (20e-15, 100e-12)
SLOW_NODE = (20e-15, 200e-12)
MIRROR_NODE = (20e-15, 50e-12)


def paper_routes(base):
    diode, overdrive = K_SIZES
    found = [routes.today_route(base), routes.higher_bias(base, 2), routes.higher_bias(base, 4),
             routes.cascoded_sinks(base, 20e-15, 0.15),
             routes.replace(routes.today_route(base), name="bounded D nodes",
                            note="a limiter on the D difference, no peaking capacitor, the same comparison")]
    for kind, node, k in (("nmos", NODE, 0.0), ("nmos", NODE, 0.5), ("nmos", NODE, 0.75), ("pmos", SLOW_NODE, 0.5)):
        sigma = routes.ratio_sigma(kind, diode, (diode[0] * k, diode[1]), overdrive) if k else 0.0
        found.append(routes.diode_loaded(base, kind, *node, k, sigma))
    found.append(routes.current_gain(base, 4, "nmos", *MIRROR_NODE))
    return found


def routes_table(results):
    bases = {corner: today(results, corner) for corner in ("tt", "ss_hot", "ff_cold")}
    by_corner = {corner: paper_routes(base) for corner, base in bases.items()}
    rows = []
    for index, route in enumerate(by_corner["ss_hot"]):
        sigmas = [by_corner[corner][index].sigma for corner in bases]
        k = "" if not route.k else f"{route.k:.2f}, sigma {100 * route.k_sigma:.1f} %, bound {route.k_bound:.3f}"
        rows.append({"name": route.name, "pole": route.pole, "peak": route.peak, "area": route.area,
                     "dropout": route.dropout, "sigmas": sigmas, "k": k, "note": route.note,
                     "dropped": route.dropped, "parts": by_corner["ss_hot"][index].parts})
    return {"rows": rows, "today": {corner: vars(base) for corner, base in bases.items()}, "commit": commit()}


# report

def listed(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def number(value, digits=2, signed=False):
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def trains_section(results, corners, stamp):
    found = results["trains"]["results"]
    rows = [[bench, *(crossing_runs.cell(crossing_runs.Entry(found[bench][corner]["values"]))
                      for corner in corners)] for bench in TRAINS + RANDOM]
    return heading("Trains at the corners and crossings") + [
        "Each cell is missed / extra / the largest delay in ps from a peak to its count, from ``gumwood.counting`` "
        f"(``make decision-study`` at {stamp}, ``signoff sim {CONFIG} BENCH --schematic`` at every corner and "
        "crossing). ``random_N`` is the random train of seed N: 16 Gaussian pulses, log-uniform from 5 uA to "
        "1.25 mA, at least 1.2 ns apart. ``lone`` holds ten lone pulses from 5 uA to 1.25 mA three times: Gaussian, "
        "with a 600 ps tail and with a 10 % undershoot.", ""] + table(["bench", *corners], rows)


def monte_carlo_section(results, stamp):
    rows = []
    for corner, found in results["threshold"].items():
        rows.append([corner, number(found["mean"], 3, True), number(found["sigma"], 3),
                     f"{found['least']:+.2f} to {found['greatest']:+.2f}",
                     number(abs(found["mean"]) + 3 * found["sigma"]), str(found["never"]),
                     str(found.get("undecided", 0))])
    return heading("Threshold Monte Carlo") + [
        f"{SAMPLES} mismatch samples at each corner, drawn with ``--seed {seed()}`` (``threshold_seed`` in "
        f"``{CONFIG}``), at {stamp}. A sample that never switches gives no value. The statistics are of the samples "
        "that switch, and those that never switch are counted beside them. The row holds abs(mean) + 3 sigma to "
        "1.5 uA and the budget to 1.0 uA.", ""] + table(
        ["corner", "mean, uA", "sigma, uA", "range, uA", "abs(mean) + 3 sigma, uA", "never switch",
         "undecided"], rows) + ["A sample is undecided when ngspice's measure puts its switch point outside the "
                                "sweep; it counts in neither figure and is listed among the figures not measured.",
                                ""]


def budget_section(results, stamp):
    found = results["budget"]
    corners = list(found)
    stages = sorted({stage for corner in corners for stage in found[corner]["stages"]},
                    key=lambda stage: (-found["tt"]["stages"].get(stage, 0.0), stage))
    rows = [[stage, *(number(found[corner]["stages"].get(stage, 0.0), 3) for corner in corners)] for stage in stages]
    rows.append(["sum in squares", *(number(found[corner]["total"], 3) for corner in corners)])
    rows.append(["Monte Carlo sigma", *(number(results["threshold"][corner]["sigma"], 3) for corner in corners)])
    rows.append(["budget over Monte Carlo", *(number(found[corner]["total"] / results["threshold"][corner]["sigma"])
                                              for corner in corners)])
    lines = heading("Threshold budget by sensitivity") + [
        "Each device's mismatch draws are set one at a time to +1 sigma of the kit's own value, in a copy of the "
        "kit's mismatch subcircuits in which every draw is an instance parameter (``gumwood.budget``), and the "
        "threshold sweep is run again. A device's contribution is its draws' shifts summed in squares, a stage's "
        f"its devices', in uA (``make decision-study`` at {stamp}).", ""] + table(["stage", *corners], rows)
    devices = {corner: found[corner]["devices"][:6] for corner in ("tt", "ff_cold")}
    rows = [[f"{index + 1}", *(f"{devices[corner][index][0]} ({devices[corner][index][1]}), "
                                f"{devices[corner][index][2]:.3f}" for corner in devices)] for index in range(6)]
    lines += ["The largest devices, 1 sigma each, in uA:", ""] + table(["", *devices], rows)
    draws = sorted({name for corner in corners for name in found[corner]["draws"]},
                   key=lambda name: (-found["tt"]["draws"].get(name, 0.0), name))
    rows = [[name, *(number(found[corner]["draws"].get(name, 0.0), 3) for corner in corners)] for name in draws]
    lines += ["Each kind of draw summed in squares over every device, in uA:", ""] + table(["draw", *corners], rows)
    longer = [corner for corner in corners if found[corner]["draws"].get("l", 0) > found[corner]["draws"]["delvto"]]
    if longer:
        lines += [f"The gate length draw outweighs the threshold draw at {listed(longer)}. The kit draws l with "
                  "2 nm sigma per device whatever its area, which is 1.5 % of the 0.13 um pairs' length, so only a "
                  "longer gate shrinks it. The floor of a comparing node counts delvto alone and so understates "
                  "these pairs.", ""]
    return lines


STAGES = (("collector", "delay_collector_ps"), ("D nodes", "delay_d_ps"), ("decision outputs", "delay_decision_ps"),
          ("buffer 1", "delay_buffer1_ps"), ("buffer 2", "delay_buffer2_ps"), ("output stage", "delay_output_ps"),
          ("OUT", "delay_out_ps"), ("total", "delay_total_ps"))


def delay_section(results, stamp):
    values = results["probes"]["values"]
    columns = [(bench, corner) for corner in LOCKED for bench in ("delay", "delay_wired")]

    def entry(bench, corner, name):
        found = values[bench].get(corner, {})
        if name == "delay_d_ps" and found.get("d_left_out"):
            return "no crossing"
        return f"{found[name]:.0f}" if name in found else "failed"

    rows = [[label, *(entry(bench, corner, name) for bench, corner in columns)] for label, name in STAGES]
    rows.append(["input pole", *(entry(bench, corner, "input_pole_ps") for bench, corner in columns)])
    header = ["stage, ps", *(f"{corner}{', wired' if bench == 'delay_wired' else ''}" for bench, corner in columns)]
    hot = values["delay"]["ss_hot"]
    rin = values["rin"]["ss_hot"]["vt_over_ic_ohm"]
    pole = (f"At ss_hot the input pole of {hot['input_pole_ps']:.0f} ps over VT/IC of {rin:.0f} ohm (the ``rin`` bench) "
            f"gives {hot['input_pole_ps'] * 1e-12 / rin * 1e15:.0f} fF on the input, of which 300 fF is the detector "
            f"and pad. The 5 uA peak at Q1's collector is {hot['collector_peak_ua']:.3f} uA."
            if "input_pole_ps" in hot else "At ss_hot the delay bench gave no input pole.")
    return heading("Delay budget, node by node") + [
        "The 5 uA train's slowest pulse, each stage's delay from the stage before: the input peak to the peak of "
        "Q1's collector current, the D nodes crossing, the decision outputs crossing, each buffer's outputs "
        "crossing, ``B3`` and ``OUT`` through half the supply (``gumwood.delay``, ``make decision-study`` at "
        f"{stamp}). ``wired`` adds the wiring allowance. A stage whose nodes never cross is named so, and the next "
        "stage's delay then runs from the collector's peak. The input pole is the delay of the collector pulse's "
        "centroid against the input's. The budget is 450 ps at ss_hot with the wiring allowance.", ""] + table(
        header, rows) + [pole, ""] + delay_note(values)


def delay_note(values):
    early = [corner for corner in LOCKED if values["delay"][corner].get("delay_decision_ps", 0) < 0]
    never = [corner for corner in LOCKED if values["delay_wired"][corner].get("d_left_out")]
    lines = []
    if early:
        lines.append(f"The decision outputs cross before the D nodes at {listed(early)}, so that stage's delay "
                     "is negative, which points to the peaking capacitor across the decision pair's sources: it "
                     "passes the D nodes' edge before their levels cross.")
    if never:
        lines.append(f"With the wiring allowance at {listed(never)} the D nodes never cross, and the pulse is "
                     "still counted, on the edge alone.")
    return [" ".join(lines), ""] if lines else []


def margin_section(results, stamp):
    rows = []
    for corner in LOCKED:
        found = results["margin"][corner]
        statistic = results["threshold"][corner]
        peak = results["probes"]["values"]["delay"][corner].get("collector_peak_ua", math.nan)
        if found["largest"] is None:
            largest, left = f"undecided: {found['reason']}", "none"
        else:
            largest, left = f"{found['largest']:.3f}", number(found["margin"], 3, True)
        rows.append([corner, number(peak, 3), largest, number(statistic["mean"], 3, True),
                     number(3 * statistic["sigma"], 3), left, str(found["runs"])])
    return heading("Count margin") + [
        "The 5 uA peak at Q1's collector (the least over the train), the largest ``IREF`` at which every pulse of "
        "``pulse5u`` is still counted with no other count (a bisection to 0.01 uA with ``signoff sim --at iref=``, "
        f"``gumwood.margin``), and the {SAMPLES}-sample threshold mean and 3 sigma above. margin = largest counted "
        f"IREF - 2.5 uA - abs(mean) - 3 sigma, in uA (``make decision-study`` at {stamp}).", ""] + table(
        ["corner", "5 uA peak", "largest counted IREF", "mean", "3 sigma", "margin", "runs"], rows) + margin_note(results)


def margin_note(results):
    """Corners where the train is counted with IREF above the 5 uA peak at the collector."""
    above = [corner for corner in LOCKED if (results["margin"][corner]["largest"] or 0)
             > results["probes"]["values"]["delay"][corner].get("collector_peak_ua", math.inf)]
    if not above:
        return []
    return [f"At {listed(above)} every 5 uA pulse is still counted with ``IREF`` above the pulse's own peak at "
            "Q1's collector, which the DC threshold can't explain. As in the delay budget, the decision stage "
            "answers the pulse's edge through its peaking capacitor as well as its level, so in a train it counts "
            "below its DC threshold. "
            "The margin there is taken against a largest ``IREF`` that the DC threshold does not describe.", ""]


def vbc_section(results, stamp):
    values = results["probes"]["values"]
    rows = []
    for corner in LOCKED:
        rest = values["vbc_rest"][corner]
        transfer = values["vbc_transfer"][corner]
        rows.append([corner, f"{rest['vbc_q1_v']:.3f} / {rest['vbc_q2_v']:.3f}",
                     f"{transfer['vbc_end_q1_v']:.3f} / {transfer['vbc_end_q2_v']:.3f}",
                     *(f"{values[bench][corner]['vbc_q1_v']:.3f} / {values[bench][corner]['vbc_q2_v']:.3f}"
                       for bench in ("vbc_recovery", "vbc_tail", "vbc_lone"))])
    return heading("Forward VBC") + [
        "The largest forward base-collector voltage of the Q1 and Q2 instances of both conveyors, Q1 / Q2 in V: at "
        "rest, at 1.25 mA at the end of the DC transfer, and the largest over the ``recovery``, ``tail`` and "
        f"``lone`` transients (``gumwood.vbc``, ``make decision-study`` at {stamp}). The budget is 0.3 V.", ""] + table(
        ["corner", "rest", "1.25 mA", "recovery", "tail", "lone"], rows)


def routes_section(results, stamp):
    paper = results["routes"]
    base = paper["today"]["ss_hot"]
    rows = []
    for row in paper["rows"]:
        worse = all(sigma > today * 1.001 for sigma, today in zip(row["sigmas"], paper["rows"][0]["sigmas"]))
        verdict = row["dropped"] or ("kept, sigma above today's at every corner" if worse else "kept")
        rows.append([row["name"], f"{row['pole'] * 1e12:.0f}", f"{row['peak'] * 1e6:.2f}", f"{row['area']:.0f}",
                     f"{row['dropout'] * 1e3:.0f}", *(f"{sigma * 1e6:.2f}" for sigma in row["sigmas"]),
                     row["k"], verdict, row["note"]])
    return heading("Routes on paper") + [
        "Each route is scaled from today's channel as measured above: the input pole and the 5 uA peak at Q1's "
        "collector at ss_hot, the drawn area it adds or grows in um2, the room between ``VREF`` and the 1.14 V "
        "supply at ss_cold in mV, and the threshold sigma at tt, ss_hot and ff_cold that the sensitivity budget "
        "gives with the route's changes (``gumwood.routes`` at "
        f"{paper['commit']}, from the runs at {stamp}). Today's budget is split into the part ahead of the D nodes "
        f"({base['ahead'] * 1e6:.2f} uA at ss_hot), the decision stage that compares them "
        f"({base['comparing'] * 1e6:.2f} uA) and everything after it ({base['later'] * 1e6:.2f} uA), which reaches "
        f"the input through {base['transimpedance'] / 1e3:.1f} kohm, the first buffer's offset over its share. A "
        "route is dropped when its input is slower or its 5 uA peak lower than today's, when ``VREF`` has no room "
        "left at ss_cold, or when the sinks and folds with what it adds no longer fit the 130 um by 245 um strip.",
        "", "A device on a node of its own capacitance Cpar and time constant tau refers at least 2 A sqrt(Cox Cpar) / "
        "tau of current, and a pair sqrt(2) times that. The diode loads and a mirror's input are taken at that "
        "floor: the D node at 20 fF and 100 ps with NMOS loads, or 200 ps with PMOS loads, and the mirror's input at "
        "20 fF and 50 ps, NMOS. A diode load beside a "
        "cross-coupled pair of ratio k must carry 1 / (1 - k) times the transconductance to keep the node's time "
        "constant, and the cross devices add their own mismatch at k times the current, so the loads refer "
        "sqrt(1 + k) / (1 - k) times the floor. k's own sigma is that of a 0.3/1 diode against a cross device of k "
        "times its width at 0.3 V of overdrive, and the bound is k (1 + 3 sigma) below one.", ""] + table(
        ["route", "pole, ps", "5 uA peak, uA", "area added, um2", "VREF room, mV", "sigma tt, uA",
         "sigma ss_hot, uA", "sigma ff_cold, uA", "k", "on paper", "note"], rows)


def minutes_section(results):
    rows = [[bench, f"{minutes:.1f}"] for bench, minutes in results["trains"]["minutes"].items()]
    rows += [[f"threshold, {SAMPLES} samples, {corner}", f"{found['minutes']:.1f}"]
             for corner, found in results["threshold"].items()]
    rows += [[f"budget, {corner}", f"{found['minutes']:.1f}"] for corner, found in results["budget"].items()]
    rows.append(["delay, rin and VBC benches", f"{results['probes']['minutes']:.1f}"])
    rows.append(["count margin searches", f"{results['margin']['minutes']:.1f}"])
    return heading("Minutes") + [
        f"Wall minutes of each part of the study on {results['jobs']} cores of this machine.", ""] + table(
        ["part", "minutes"], rows)


def summary(results, corners):
    trains_found = results["trains"]["results"]

    def failing(bench):
        return [corner for corner in corners
                if any((trains_found[bench][corner]["values"].get(name) or 0) > 0 for name in ("missed", "extra"))]

    lone, alternating = failing("lone"), failing("alt125")
    random = sorted({corner for bench in RANDOM for corner in failing(bench)}, key=corners.index)
    threshold = results["threshold"]
    worst = max(LOCKED, key=lambda corner: abs(threshold[corner]["mean"]) + 3 * threshold[corner]["sigma"])
    never = sum(threshold[corner]["never"] for corner in LOCKED)
    buffer = {corner: results["budget"][corner]["stages"].get("buffer 1", 0.0) ** 2 / results["budget"][corner]["total"] ** 2
              for corner in LOCKED}
    values = results["probes"]["values"]
    margins_found = [results["margin"][corner]["margin"] for corner in LOCKED
                     if results["margin"][corner]["margin"] is not None]
    vbc_rest = max(values["vbc_rest"][corner]["vbc_max_v"] for corner in LOCKED)
    vbc_peak = max(values[bench][corner]["vbc_max_v"] for corner in LOCKED
                   for bench in ("vbc_recovery", "vbc_tail", "vbc_lone"))
    delay = {bench: values[bench]["ss_hot"].get("delay_total_ps") for bench in ("delay", "delay_wired")}
    if all(value is None for value in delay.values()):
        delays = "no delay that could be measured"
    else:
        delays = " and ".join(f"{value:.0f} ps" if value is not None else "no delay" for value in delay.values())
    margin_text = (f"{min(margins_found):+.2f} to {max(margins_found):+.2f} uA" if margins_found else "undecided")
    lines = heading("Summary") + [
        f"A lone pulse is missed or counted more than once at {len(lone)} of the {len(corners)} corners and "
        f"crossings, and the alternating train fails at {listed(alternating) or 'none'}. The random trains miss or "
        f"add a count at {len(random)} of them. The threshold's abs(mean) + 3 sigma is worst at {worst}, "
        f"{abs(threshold[worst]['mean']) + 3 * threshold[worst]['sigma']:.2f} uA against the row's 1.5 uA, and "
        f"{never} of {SAMPLES * len(LOCKED)} samples never switch. The budget by sensitivity agrees with the Monte "
        f"Carlo within {100 * max(abs(results['budget'][c]['total'] / threshold[c]['sigma'] - 1) for c in LOCKED):.0f} "
        f"%, and the first buffer alone holds {100 * min(buffer.values()):.0f} to "
        f"{100 * max(buffer.values()):.0f} % of its variance. The 5 uA train takes {delays} at ss_hot without and "
        f"with the wiring allowance, against 450 ps. The count margin is {margin_text}. Forward VBC reaches "
        f"{vbc_rest:.2f} V at rest and {vbc_peak:.2f} V in the transients, against 0.3 V.", ""]
    if "routes" in results:
        rows = results["routes"]["rows"]
        kept = [row for row in rows[1:] if not row["dropped"]]
        dropped = [row["name"] for row in rows if row["dropped"]]
        better = [row["name"] for row in kept if any(sigma < today * 0.999 for sigma, today in
                                                      zip(row["sigmas"], rows[0]["sigmas"]))]
        lines += [f"On paper {'; '.join(dropped)} are dropped, and {'; '.join(row['name'] for row in kept)} go on to "
                  f"be drawn. Of these, {'; '.join(better) or 'none'} "
                  f"{'is' if len(better) == 1 else 'are'} expected to lower the threshold's sigma below today's at "
                  "any corner.", ""]
    missing = failures(results)
    if missing:
        lines += ["These figures could not be measured:", ""] + [f"- {line}" for line in missing] + [""]
    return lines


def run_sections(results):
    """Every table of one whole study: today's channel's or a variant's."""
    stamp = results["commit"]
    corners = list(LOCKED) + list(results["crossings"])
    parts = [summary(results, corners), trains_section(results, corners, stamp), monte_carlo_section(results, stamp),
             budget_section(results, stamp), delay_section(results, stamp), margin_section(results, stamp),
             vbc_section(results, stamp), own_parts_section(results)]
    if "routes" in results:
        parts.append(routes_section(results, stamp))
    later = results.get("later_parts", {})
    if later:
        parts.insert(1, [f"These parts ran later, on the saved results, at the commits named: "
                         f"{', '.join(f'{name} at {stamp}' for name, stamp in later.items())}.", ""])
    return [line for part in parts + [minutes_section(results)] for line in part]


def demote(lines, level):
    """Headings of the sections underlined with level in place of '-'."""
    found = list(lines)
    for index in range(1, len(found)):
        if found[index] and set(found[index]) == {"-"} and len(found[index]) == len(found[index - 1]):
            found[index] = level * len(found[index])
    return found


def own_parts_section(results):
    """pulse5u's mismatch samples at ss_hot, power at tt and the devices' area, with the commit of each part."""
    lines = heading("Mismatch samples of the 5 uA train, power and area")
    missing = [name for name in ("pulse5u_mc", "power", "area") if name not in results]
    if missing:
        return lines + [f"Not run: {', '.join(missing)}.", ""]
    samples, used, drawn = results["pulse5u_mc"], results["power"], results["area"]
    return lines + [
        f"``pulse5u`` at ss_hot over {samples['samples']} mismatch samples (``--seed {seed()}``, at "
        f"{samples['commit']}): {samples['missing']} samples miss a pulse (at most {samples['most_missed']:.0f}) and "
        f"{samples['adding']} add a count (at most {samples['most_extra']:.0f}). The alternating train's mean supply "
        f"power at tt is {used['power_mw']:.3f} mW (the trains part's ``alt125`` run, read at {used['commit']}). "
        f"The devices of ``gw_channel`` draw {drawn['mos']:.0f} um2 of MOS gate, {drawn['rppd']:.0f} um2 of rppd and "
        f"{drawn['cmim']:.0f} um2 of cap_cmim, with {drawn['npn']} npn13G2 instances (``gumwood.area`` at "
        f"{drawn['commit']}).", ""]


# the variants side by side against the budgets, and the choice

BUDGET = {"threshold": 1.0, "delay": 450.0, "vbc": 0.3, "power": 3.0}
COUNTED = ("pulse5u", "alt125", "lone")


def count_errors(results, bench, corners):
    """missed plus extra of one train summed over the corners; a run without a figure fails."""
    total = 0
    for corner in corners:
        values = results["trains"]["results"][bench][corner]["values"]
        for name in ("missed", "extra"):
            if values.get(name) is None:
                raise StudyError(f"{bench} at {corner} has no figure {name}")
            total += values[name]
    return int(total)


def standing(results):
    """The figures of one whole study that the budgets judge; a delay or margin that could not be measured is None."""
    corners = list(LOCKED) + list(results["crossings"])
    threshold = results["threshold"]
    worst = max(LOCKED, key=lambda corner: abs(threshold[corner]["mean"]) + 3 * threshold[corner]["sigma"])
    values = results["probes"]["values"]
    margins = [results["margin"][corner]["margin"] for corner in LOCKED]
    lone = results["trains"]["results"]["lone"]
    return {
        "threshold": abs(threshold[worst]["mean"]) + 3 * threshold[worst]["sigma"], "threshold_corner": worst,
        "never": sum(threshold[corner]["never"] for corner in LOCKED),
        "delay": values["delay_wired"]["ss_hot"].get("delay_total_ps"),
        "counts": {bench: count_errors(results, bench, corners) for bench in COUNTED},
        "lone_missed": int(sum(lone[corner]["values"]["missed"] for corner in corners)),
        "lone_extra": int(sum(lone[corner]["values"]["extra"] for corner in corners)),
        "random": sum(count_errors(results, bench, corners) for bench in RANDOM),
        "margin": None if None in margins else min(margins),
        "vbc_rest": max(values["vbc_rest"][corner]["vbc_max_v"] for corner in LOCKED),
        "vbc_peak": max(values[bench][corner]["vbc_max_v"] for corner in LOCKED
                        for bench in ("vbc_recovery", "vbc_tail", "vbc_lone")),
        "power": results.get("power", {}).get("power_mw"),
        "area": results.get("area", {}).get("total"),
        "samples": results.get("pulse5u_mc"),
        "dominant": dominant_device(results["budget"][worst]),
        "slowest": slowest_stage(values["delay_wired"]["ss_hot"]),
    }


def dominant_device(found):
    """The device whose mismatch moves the threshold most at one corner, with its share of the variance."""
    if not found["devices"]:
        raise StudyError("the sensitivity budget lists no device")
    path, stage, sigma, _ = max(found["devices"], key=lambda device: device[2])
    return f"{path} ({stage}), {sigma:.2f} uA, {100 * sigma ** 2 / found['total'] ** 2:.0f} % of the variance"


def slowest_stage(found):
    """The stage of the delay budget that takes longest, or why there is none."""
    stages = [(found[name], label) for label, name in STAGES[:-1] if name in found]
    if not stages:
        return "no stage measured"
    delay, label = max(stages)
    return f"{label}, {delay:.0f} ps"


def meets(found):
    """Whether a study's figures meet the threshold and delay budgets together."""
    for name in ("threshold", "delay"):
        if name not in found:
            raise StudyError(f"no {name} figure to judge")
    return (found["threshold"] <= BUDGET["threshold"] and found["delay"] is not None
            and found["delay"] <= BUDGET["delay"])


def choose(standings):
    """(name, met): among the studies that meet the threshold and delay budgets together, or else among all, the one
    with the fewest missed and extra counts on the count rows' trains, then the least threshold error, then the least
    delay. A study without a count figure fails."""
    if not standings:
        raise StudyError("no study to choose from")
    for name, found in standings.items():
        counts = found.get("counts")
        if not counts or set(counts) != set(COUNTED) or any(not isinstance(value, int) for value in counts.values()):
            raise StudyError(f"{name} has no count figure of every one of {', '.join(COUNTED)}")
    met = [name for name, found in standings.items() if meets(found)]

    def key(name):
        found = standings[name]
        return (sum(found["counts"].values()), found["threshold"],
                math.inf if found["delay"] is None else found["delay"], name)

    return min(met or list(standings), key=key), bool(met)


def figure(value, digits=2):
    return "not measured" if value is None else f"{value:.{digits}f}"


def side_by_side(standings):
    rows = []
    for name, found in standings.items():
        samples = found["samples"]
        rows.append([
            name, f"{found['threshold']:.2f} ({found['threshold_corner']}), {found['never']} never",
            figure(found["delay"], 0), f"{found['lone_missed']} / {found['lone_extra']}",
            " / ".join(str(found["counts"][bench]) for bench in ("pulse5u", "alt125")), str(found["random"]),
            figure(found["margin"], 2), f"{found['vbc_rest']:.2f} / {found['vbc_peak']:.2f}",
            figure(found["power"], 2), figure(found["area"], 0),
            "not run" if samples is None else f"{samples['missing']} / {samples['adding']}"])
    rows.append(["budget", "1.00 or less", "450 or less", "0 / 0", "0 / 0", "0", "above 0", "0.30 / 0.30",
                 "3.00 or less", "", "0 / 0"])
    return table(["study", "threshold abs(mean) + 3 sigma, uA (worst corner), samples that never switch",
                  "delay at ss_hot, wired, ps", "lone missed / extra", "pulse5u / alt125 missed + extra",
                  "random trains missed + extra", "least count margin, uA", "VBC rest / largest, V",
                  "power at tt, mW", "device area, um2", "pulse5u samples at ss_hot missing / adding"], rows)


# attempts: each variant's screen

SCREEN = ("pulse5u", "lone")
SCREEN_SAMPLES = 40


def attempt_screen(variant, jobs, out):
    """pulse5u and lone at the four corners and a 40-sample threshold Monte Carlo at tt, for one attempt."""
    defines = variant_netlist(variant)
    start = time.monotonic()
    found = {"name": variant.name, "route": variant.route, "note": variant.note, "commit": commit(),
             "changes": changes(variant), "benches": {}}
    for bench in SCREEN:
        entries = bench_runs(bench, LOCKED, Path(out) / variant.slug / bench, jobs, defines)
        found["benches"][bench] = {corner: entry.values for corner, entry in entries.items()}
    folder = Path(out) / variant.slug / "threshold"
    sim(("threshold",), ("tt",), folder, jobs, samples=SCREEN_SAMPLES, seed_base=seed(), defines=defines)
    found["threshold"] = screen_threshold(ROOT / folder)
    found["area"] = drawn_devices(variant.netlist())["total"]
    found["minutes"] = (time.monotonic() - start) / 60
    print(f"{variant.name}: {found['minutes']:.1f} min", flush=True)
    return found


def screen_threshold(folder):
    """The attempt's threshold at tt from its samples; too few that switch leave only the counts."""
    try:
        samples = budget.monte_carlo(folder, "tt")
    except budget.BudgetError as error:
        if "samples under" not in str(error):
            raise
        return {"never": SCREEN_SAMPLES, "values": 0}
    return threshold_statistics(samples, SCREEN_SAMPLES, "tt") | {"values": len(samples.values)}


def changes(variant):
    """The attempt's sizes and options where they differ from today's channel, as text."""
    def size(value):
        if not isinstance(value, dict):
            return str(value)
        if "w" in value and "l" in value:
            return f"{value['w']:g}/{value['l']:g}" + (f" ng {value['ng']}" if value.get("ng", 1) != 1 else "")
        return ", ".join(f"{key} {size(item)}" for key, item in value.items())

    found = [f"{name} {size(value)}" for name, value in variant.sizes.items() if channel.SIZES.get(name) != value]
    found += [f"{name} removed" for name in channel.SIZES if name not in variant.sizes]
    found += [f"{name}: {size(value)}" for name, value in variant.comparator.items()
              if channel.COMPARATOR.get(name) != value]
    found += [f"{name} {size(value)}" for name, value in variant.options.items()]
    return "; ".join(found)


def attempts_section(attempts):
    lines = heading("Attempts") + [
        "Each attempt at a route, screened before a whole study: ``pulse5u`` and ``lone`` at the four corners "
        f"(missed / extra) and a {SCREEN_SAMPLES}-sample threshold Monte Carlo at tt (``studies/decision.py "
        "--attempts``, at the commit in the last column). The changes are against today's ``gw_channel``; sizes in "
        "um, W/L.", ""]
    rows = []
    for found in attempts.values():
        benches = found["benches"]
        threshold = found["threshold"]
        spread = (f"{threshold['mean']:+.2f} / {threshold['sigma']:.2f}, {threshold['never']} never"
                  if "sigma" in threshold else f"{threshold['never']} of {SCREEN_SAMPLES} never switch")
        if threshold.get("undecided"):
            spread += f", {threshold['undecided']} undecided"
        rows.append([found["name"], found["route"], found["note"], found["changes"],
                     *(", ".join(" / ".join(crossing_runs.figure_text(name, benches[bench][corner][name])
                                            for name in ("missed", "extra")) for corner in LOCKED)
                       for bench in SCREEN), spread, rest_text(found["rest"]) if "rest" in found else "not run",
                     f"{found['area']:.0f}", found["commit"]])
    return lines + table(["attempt", "route", "what it changes", "sizes and options", "pulse5u, per corner",
                          "lone, per corner", "threshold at tt, mean / sigma, uA",
                          "at rest at tt: OP - OM, B1P - B1M, B2P - B2M, B3, V", "device area, um2", "run"],
                         rows) + [f"Each cell is missed / extra at {', '.join(LOCKED)} in turn. A buffer "
                                  "whose outputs rest near the rails is saturated by the decision stage's offset at "
                                  "zero input, which is 2.5 uA below the threshold.", ""]


def variant_netlist(variant):
    """The attempt's netlist under build/variants, and the define that points the configuration at it."""
    folder = Path("build/variants") / variant.slug
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "gw_channel.spice").write_text(variant.netlist())
    return (f"netlists={folder}",)


# the report

def report_all(today_results, studied, attempts, placed=None):
    """The whole report: today's channel, the attempts, every studied variant, the variants side by side and the
    choice. studied pairs each variant with its saved results, or with None where its study has not run."""
    title = "Decision path study"
    lines = ["..", "   Generated by studies/decision.py (make decision-study); edit the study, not this file.", "",
             title, "=" * len(title), "",
             "Today's channel, ``gw_channel`` as ``gumwood.blocks.channel`` renders it, and the variants of its "
             "decision path in ``gumwood.blocks.variants``, on the schematic at the four corners of the "
             "specification and the six crossings of ``studies/decision.toml``. Each table names the run that "
             "made it.", ""]
    standings = {"today's channel": standing(today_results)}
    missing = [variant.name for variant, results in studied if results is None]
    standings |= {variant.name: standing(results) for variant, results in studied if results is not None}

    # the choice is among the routes drawn; today's channel stands beside them for comparison
    routes_found = {name: found for name, found in standings.items() if name != "today's channel"}
    chosen, met = choose(routes_found) if routes_found else (None, False)
    runs = [f"{variant.name} at {results['commit']}" for variant, results in studied if results]
    lines += heading("Variants side by side") + [
        "Each whole study's figures against the budgets of the decision path: the threshold's abs(mean) + 3 sigma "
        f"over {SAMPLES} samples at its worst corner, the 5 uA train's delay at ss_hot with the wiring allowance, "
        "the lone pulses' missed and extra counts summed over the four corners and six crossings, the same sums "
        "for ``pulse5u`` and ``alt125`` and for the five random trains, the least count margin, forward VBC at "
        "rest and at its largest over ``recovery``, ``tail`` and ``lone``, power, the devices' drawn area and the "
        f"{PULSE_SAMPLES} mismatch samples of ``pulse5u`` at ss_hot that miss a pulse or add a count. Today's "
        f"channel was studied at {today_results['commit']}" + (f", {listed(runs)}" if runs else "") + ".",
        ""] + side_by_side(standings)
    if missing:
        lines += [f"Not studied yet: {listed(missing)}.", ""]
    ci = ci_minutes(next(results for variant, results in studied if variant.name == chosen)) if chosen else None
    lines += choice_section(standings, chosen, met, ci) if chosen else heading("The choice") + [
        "No variant has been studied whole, so there is nothing to choose from.", ""]
    lines += in_channel_section(placed) if placed else []
    lines += attempts_section(attempts) if attempts else heading("Attempts") + ["The attempts were not run.", ""]
    lines += heading("Today's channel") + demote(run_sections(today_results), "~")
    for variant, results in studied:
        if results is not None:
            lines += heading(f"Variant: {variant.name}") + [
                f"{variant.route}: {variant.note}; {changes(variant)}.", ""] + demote(run_sections(results), "~")
    return "\n".join(lines).rstrip() + "\n"


def choice_section(standings, chosen, met, ci):
    found = standings[chosen]
    lines = heading("The choice")
    if met:
        lines.append(f"{chosen} meets the threshold and delay budgets together, and of those that do it has the "
                     "fewest missed and extra counts on the count rows' trains.")
    else:
        lines.append("No study meets the threshold and delay budgets together, so the choice is the one closest on "
                     f"the count rows first: {chosen}, with {sum(found['counts'].values())} missed and extra counts "
                     f"over ``pulse5u``, ``alt125`` and ``lone`` at the ten corners and crossings.")
    lines.append("")
    rows = []
    for name, other in standings.items():
        delay = other["delay"]
        rows.append([name, f"{other['threshold'] - BUDGET['threshold']:+.2f}", other["dominant"],
                     "not measured" if delay is None else f"{delay - BUDGET['delay']:+.0f}", other["slowest"],
                     str(sum(other["counts"].values()))])
    lines += ["By how much each study misses the two budgets (a positive figure is a miss), the device that "
              "dominates its threshold spread at its worst corner, the slowest stage of its 5 uA delay at ss_hot "
              "with the wiring allowance, and its count errors:", ""] + table(
        ["study", "threshold over 1.0 uA", "largest device", "delay over 450 ps", "slowest stage",
         "count errors"], rows)
    if ci:
        lines += [f"The chosen route's rows (``margin_5u``, ``vbc_rest`` and ``vbc_peak`` from the VBC benches, and "
                  f"the crossing rows on ``pulse5u``, ``alt125`` and ``lone`` at three crossings) would add about "
                  f"{ci:.0f} minutes to CI on two cores, priced from that study's own train minutes.", ""]
    return lines


def ci_minutes(results):
    """Two-core minutes of the rows that come with the chosen route, from one study's train minutes: each bench's wall minutes
    over its ten corners and crossings, times the study's jobs, is its one-core minutes per run."""
    minutes = results["trains"]["minutes"]
    runs = len(LOCKED) + len(results["crossings"])
    per_run = {bench: minutes[bench] * results["jobs"] / runs for bench in minutes}
    added = 3 * (per_run["pulse5u"] + per_run["alt125"] + per_run["lone"]) + per_run["pulse5u"]
    added += len(LOCKED) * (per_run["recovery"] + per_run["tail"] + per_run["lone"])
    return added / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--variant", help="run the whole study on a variant of gumwood.blocks.variants, by its name "
                                          "in lower case with underscores, in place of today's channel")
    parser.add_argument("--attempts", action="store_true", help="screen every attempt of gumwood.blocks.variants")
    parser.add_argument("--in-channel", action="store_true", help="today's channel and the chosen route with its "
                                                                      "resizings on the benches of the rows it keeps")
    parser.add_argument("--parts", help="only these parts, comma separated, on the saved results")
    parser.add_argument("--out", type=Path, default=None, help="default build/decision, or build/decision/VARIANT")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "reports" / "decision_study.rst")
    parser.add_argument("--again", action="store_true",
                        help="work out the routes on paper again and write the report from the saved results")
    parser.add_argument("--report-only", action="store_true", help="write the report from the saved results")
    parser.add_argument("--resume", action="store_true", help="keep the parts that the last run at this commit ended")
    parser.add_argument("--all", action="store_true", help="today's channel, the attempts and every studied variant "
                                                               "in turn, then the report")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    base = Path("build/decision")

    # a run saves its results; only --report-only and --all write the report
    if args.all:
        for variant in (None, *variants.STUDIED):
            run_study(argparse.Namespace(**(vars(args) | {"variant": variant and variant.slug, "out": None})), base)
        run_attempts(args, base)
        run_in_channel(args, base)
    elif args.attempts:
        run_attempts(args, base)
    elif args.in_channel:
        run_in_channel(args, base)
    elif not args.report_only:
        run_study(args, base)
    if args.all or args.report_only:
        return write_report(args.report, base)
    print(f"saved under {base}; studies/decision.py --report-only writes {args.report}")
    return 0


def run_attempts(args, base):
    saved = ROOT / base / "attempts" / "results.json"
    found = json.loads(saved.read_text()) if args.resume and saved.is_file() else {}
    saved.parent.mkdir(parents=True, exist_ok=True)
    for variant in variants.ATTEMPTS:
        if variant.slug not in found:
            found[variant.slug] = attempt_screen(variant, args.jobs, base / "attempts")
        if "rest" not in found[variant.slug]:
            found[variant.slug]["rest"] = rest_voltages(variant, base / "attempts")
        saved.write_text(json.dumps(found, indent=1))


# the chosen route in the channel: the benches of the rows that today's channel meets and a route must keep

IN_CHANNEL_BENCHES = ("pulse5u", "alt125", "pulse5u_wired")
REST_NODES = ("xdut.op", "xdut.om", "xdut.xb1.p", "xdut.b1p", "xdut.b1m")


def in_channel(jobs, out):
    """Today's channel and each variant of variants.IN_CHANNEL on IN_CHANNEL_BENCHES at the four corners, and the
    decision outputs, the first buffer's tail node and outputs at rest at each corner."""
    found = {}
    for variant in (None, *variants.IN_CHANNEL):
        slug = "today" if variant is None else variant.slug
        defines = () if variant is None else variant_netlist(variant)
        netlist = channel.channel_spice() if variant is None else variant.netlist()
        entry = {"name": "today's channel" if variant is None else variant.name, "commit": commit(), "benches": {},
                 "rest": {}}
        for bench in IN_CHANNEL_BENCHES:
            entries = bench_runs(bench, LOCKED, Path(out) / slug / bench, jobs, defines)
            entry["benches"][bench] = {corner: found_entry.values for corner, found_entry in entries.items()}
        printed = read_runs(ROOT / out / slug / "pulse5u", ("pulse5u",))
        for corner in LOCKED:
            weak = printed.get(("pulse5u", corner), {}).get("weak_counts")
            if weak is None:
                raise StudyError(f"{entry['name']}: pulse5u at {corner} printed no weak_counts")
            entry["benches"]["pulse5u"][corner]["weak_counts"] = weak
        for corner in LOCKED:
            folder = ROOT / out / slug / "rest" / corner
            entry["rest"][corner] = variants.rest(netlist, budget.corners()[corner], folder, REST_NODES)
        found[slug] = entry
        print(f"{entry['name']}: in the channel", flush=True)
    return found


def run_in_channel(args, base):
    saved = ROOT / base / "in_channel" / "results.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps(in_channel(args.jobs, base / "in_channel"), indent=1))


def train_text(values, weak=False):
    """missed / extra / largest delay of one train at one corner, and its weak counts where asked."""
    text = " / ".join(crossing_runs.figure_text(name, values.get(name, crossing_runs.NO_COUNT))
                      for name in ("missed", "extra", "delay_ps"))
    return text + (f", {crossing_runs.figure_text('weak_counts', values.get('weak_counts'))} weak" if weak else "")


# the rows that the in-channel benches hold, in the order the section names them
KEPT_ROWS = ("count_5u", "extra_5u", "delay_5u", "out_levels", "count_alternating", "extra_alternating",
             "delay_alternating", "wired_missed_5u", "wired_extra_5u", "wired_delay_5u")


def kept_rows(config=CONFIG):
    """[(row, bench, figure, max)] of KEPT_ROWS as the configuration writes them."""
    found = {row["name"]: row for row in crossing_runs.load(config)["spec"]}
    if missing := [name for name in KEPT_ROWS if name not in found or "max" not in found[name]]:
        raise StudyError(f"{config} has no row with a max for {', '.join(missing)}")
    return [(name, *found[name]["figure"].split("."), found[name]["max"]) for name in KEPT_ROWS]


def meets_row(value, limit):
    """A figure within its row's limit; no count or no figure does not meet it."""
    return isinstance(value, (int, float)) and value <= limit


def lost_rows(today, entry, rows=None):
    """[(row, [corners])] that today's channel meets and the entry misses, in KEPT_ROWS order."""
    found = []
    for row, bench, figure, limit in rows or kept_rows():
        corners = [corner for corner in LOCKED if meets_row(today["benches"][bench][corner].get(figure), limit)
                   and not meets_row(entry["benches"][bench][corner].get(figure), limit)]
        if corners:
            found.append((row, corners))
    return found


def in_channel_section(found):
    commits = sorted({entry["commit"] for entry in found.values()})
    lines = heading("The chosen route in the channel") + [
        "Today's channel, the chosen route and three resizings of it on the benches of rows that today's channel "
        "meets: ``pulse5u`` (``count_5u``, ``extra_5u``, ``delay_5u`` and the weak counts of ``out_levels``), "
        "``alt125`` (``count_alternating``, ``extra_alternating``, ``delay_alternating``) and ``pulse5u_wired`` "
        "(``wired_missed_5u``, ``wired_delay_5u``), at the four corners (``studies/decision.py --in-channel`` at "
        f"{listed(commits)}). Each train cell is missed / extra / the largest delay in ps. At rest, OP is the "
        "decision stage's output, and the room is the supply less the first buffer's tail node, what its 4/2 PMOS "
        "tail has to stay in saturation; B1P and B1M are that buffer's outputs.", ""]
    rows = []
    for entry in found.values():
        for corner in LOCKED:
            benches, volts = entry["benches"], entry["rest"][corner]
            rows.append([entry["name"], corner, train_text(benches["pulse5u"][corner], weak=True),
                         train_text(benches["alt125"][corner]), train_text(benches["pulse5u_wired"][corner]),
                         f"{volts['xdut.op']:.3f}", f"{locked_vdd(corner) - volts['xdut.xb1.p']:.3f}",
                         f"{volts['xdut.b1p']:.3f} / {volts['xdut.b1m']:.3f}"])
    lines += table(["study", "corner", "pulse5u", "alt125", "pulse5u_wired", "OP at rest, V",
                    "room of buffer 1's tail, V", "B1P / B1M at rest, V"], rows)
    today = found.get("today")
    if today is None:
        return lines + ["Today's channel was not run, so no row is compared.", ""]
    said = []
    for slug, entry in found.items():
        if slug != "today":
            lost = lost_rows(today, entry)
            said.append(f"{entry['name']} loses " + (listed([f"{row} at {listed(corners)}" for row, corners in lost])
                                                     if lost else "none of them"))
    return lines + ["Of the rows that today's channel meets on these benches, " + "; ".join(said) + ".", ""]


def rest_voltages(variant, out):
    """The decision path's nodes at rest at tt, with no input."""
    found = variants.rest(variant.netlist(), budget.corners()["tt"], ROOT / out / variant.slug / "rest")
    return {"volts": found, "commit": commit()}


def rest_text(found):
    """OP - OM, each buffer's difference and B3 at rest, in V."""
    volts = found["volts"]
    return (f"{volts['xdut.op'] - volts['xdut.om']:+.3f}, {volts['xdut.b1p'] - volts['xdut.b1m']:+.3f}, "
            f"{volts['xdut.b2p'] - volts['xdut.b2m']:+.3f}, {volts['xdut.b3']:.3f}")


def run_study(args, base):
    # a variant's netlist stands in for build/spice through the configuration's netlists entry
    netlist, defines, out = channel.channel_spice(), (), args.out or base
    if args.variant:
        variant = variant_named(args.variant)
        out = args.out or base / variant.slug
        netlist, defines = variant.netlist(), variant_netlist(variant)
    saved = ROOT / out / "results.json"

    if args.again:
        results = json.loads(saved.read_text())
        if not results.get("variant"):
            results["routes"] = routes_table(results)
        saved.write_text(json.dumps(results, indent=1))
        return
    if args.parts and not saved.is_file():
        raise StudyError(f"--parts runs on saved results, and {saved} is missing")
    results = json.loads(saved.read_text()) if (args.resume or args.parts) and saved.is_file() else {}
    if args.resume and results.get("commit", commit()) != commit():
        raise StudyError(f"{saved} was made at {results['commit']}, not at {commit()}; run without --resume")
    if not args.parts:
        results |= {"commit": commit(), "jobs": args.jobs, "crossings": crossings(), "variant": args.variant or ""}
    parts = (
        ("trains", lambda: trains(args.jobs, list(LOCKED) + list(results["crossings"]), out / "trains", defines)),
        ("threshold", lambda: monte_carlo(args.jobs, LOCKED, out / "threshold", defines)),
        ("budget", lambda: sensitivity(args.jobs, LOCKED, out / "budget", netlist)),
        ("probes", lambda: probes(args.jobs, LOCKED, out / "probes", defines)),
        ("margin", lambda: timed(lambda: margins(LOCKED, out / "margin", results["threshold"], defines))),
        ("pulse5u_mc", lambda: pulse_samples(args.jobs, out / "pulse5u_mc", defines)),
        ("power", lambda: power(out)),
        ("area", lambda: drawn_devices(netlist)),
    )
    if not args.variant:
        parts += (("routes", lambda: routes_table(results)),)
    wanted = [name for name in (args.parts or "").split(",") if name]
    unknown = [name for name in wanted if name not in dict(parts)]
    if unknown:
        raise StudyError(f"no part {', '.join(unknown)}; the parts are {', '.join(dict(parts))}")

    # each part is kept as it ends, so --resume takes up a run where it stopped
    saved.parent.mkdir(parents=True, exist_ok=True)
    for name, part in parts:
        if name in wanted or (not wanted and name not in results):
            results[name] = part()
            if wanted:
                results.setdefault("later_parts", {})[name] = commit()
            saved.write_text(json.dumps(results, indent=1))


def write_report(path, base):
    """The report from every saved study; exits non-zero while a figure is unmeasured or a study is missing."""
    today_saved = ROOT / base / "results.json"
    if not today_saved.is_file():
        print(f"no report: today's channel has no study in {today_saved}")
        return 1
    today_results = json.loads(today_saved.read_text())
    studied = []
    for variant in variants.STUDIED:
        saved = ROOT / base / variant.slug / "results.json"
        studied.append((variant, json.loads(saved.read_text()) if saved.is_file() else None))
    attempts_saved = ROOT / base / "attempts" / "results.json"
    attempts = json.loads(attempts_saved.read_text()) if attempts_saved.is_file() else {}
    placed_saved = ROOT / base / "in_channel" / "results.json"
    placed = json.loads(placed_saved.read_text()) if placed_saved.is_file() else None
    standings = {variant.name: results for variant, results in studied if results}
    path.write_text(report_all(today_results, studied, attempts, placed))
    print(f"wrote {path}")
    unmeasured = [f"{name}: {line}" for name, results in [("today's channel", today_results), *standings.items()]
                  for line in failures(results)]
    for line in unmeasured:
        print(f"not measured: {line}")
    missing = [variant.name for variant, results in studied if results is None]
    if missing or not attempts:
        print(f"not run: {', '.join(missing + ([] if attempts else ['the attempts']))}")
    return 1 if unmeasured or missing or not attempts else 0


def variant_named(name):
    try:
        return variants.named(name)
    except KeyError as error:
        raise StudyError(error.args[0]) from None


if __name__ == "__main__":
    sys.exit(main())
