import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .blocks import channel
from .cli import render_bench
from .kit import Kit

ROOT = Path(__file__).resolve().parent.parent
TOP = "gw_channel"
SUFFIX = "_sens"
PREFIX = "sens_"
BENCH = "threshold"
AGREEMENT = 0.25

# drawn devices by the corner library whose mismatch section holds their model
DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "npn13G2": "hbt", "rppd": "res", "cap_cmim": "cap"}

# stages by the innermost subcircuit above a device that is listed here
STAGES = {
    "gw_link_sinks": "sinks",
    "gw_link_folds": "folds",
    "gw_link_loads": "link loads",
    "gw_link_bias": "bias",
    "gw_decision_tails": "decision tails",
    "gw_decision_loads": "decision loads and cross pair",
    "gw_buffer": "buffer",
    "gw_output_stage": "output stage",
    "gw_channel_decap": "decoupling",
    "gw_reference_filter": "reference filter",
}

# devices placed in gw_decision itself
DECISION = {
    "xmp1": "decision pair",
    "xmp2": "decision pair",
    "xm3": "decision loads and cross pair",
    "xm4": "decision loads and cross pair",
    "xm5": "decision loads and cross pair",
    "xm6": "decision loads and cross pair",
    "xrs": "decision degeneration",
    "xcs": "decision peaking",
    "xlimt": "decision limiter",
    "xlimd": "decision limiter",
    "xlimr": "decision limiter",
    "xceild": "decision ceiling",
    "xceilr": "decision ceiling",
}
INVERTERS = re.compile(r"^xi[np]\d+$")
BENCH_STAGE = "testbench VREF source"

# the kit gives the number of draws as an on/off switch on mm_ok
SWITCH = re.compile(r"^\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR_LINE = re.compile(r"^error_ua\s*=\s*(\S+)\s*$", re.M)
SWITCH_LINE = re.compile(r"^switch\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M | re.I)

# the threshold bench's DC sweep of the input, in A
SWEEP = (0.0, 12e-6)


class BudgetError(RuntimeError):
    pass


# kit mismatch copy

def _read(path):
    # the kit's model files hold a few Latin-1 characters in their comments
    return Path(path).read_text(encoding="latin-1")


def _section(text, name, path):
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not found:
        raise BudgetError(f"{path} has no section {name}")
    return found.group(1)


def _params(section):
    lines = [line.strip() for line in section.splitlines()]
    return [re.sub(r"\s+", " ", line) for line in lines if line.lower().startswith(".param")]


def _includes(section):
    return re.findall(r"^\s*\.include\s+(\S+)\s*$", section, re.M | re.I)


def _call(text, start):
    """(arguments, end) of the call whose opening parenthesis is at start."""
    depth, arguments, begin = 0, [], start + 1
    for index in range(start, len(text)):
        character = text[index]
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth == 0:
                arguments.append(text[begin:index].strip())
                return arguments, index + 1
        elif character == "," and depth == 1:
            arguments.append(text[begin:index].strip())
            begin = index + 1
    raise BudgetError(f"unbalanced parentheses in {text[start - 10:start + 60]!r}")


def _spread(count, text):
    if SWITCH.match(count):
        return f"*{count}"
    if NUMBER.match(count) and float(count) != 0:
        return f"/{count}"
    raise BudgetError(f"a draw's count {count!r} is neither the kit's mm_ok switch nor a number, in {text!r}")


def replace_draws(text):
    """text with every agauss and gauss draw made a parameter in units of sigma, and the names of those parameters."""
    names, pieces, position = [], [], 0
    for found in re.finditer(r"(\w+)\s*=\s*'\s*(a?gauss)\s*\(", text):
        target, kind = found.group(1), found.group(2)
        arguments, end = _call(text, found.end() - 1)
        if len(arguments) != 3:
            raise BudgetError(f"{kind} for {target} takes {len(arguments)} arguments: {text[found.start():end]!r}")
        mean, spread, count = arguments
        parameter = PREFIX + target
        scale = _spread(count, text[found.start():end])
        if kind == "agauss":
            value = f"({mean})+{parameter}*({spread}){scale}"
        else:
            value = f"({mean})*(1+{parameter}*({spread}){scale})"
        pieces += [text[position:found.start(2)], value]
        position = end
        if parameter not in names:
            names.append(parameter)
    pieces.append(text[position:])
    if re.search(r"\ba?gauss\s*\(", "".join(pieces)):
        raise BudgetError("a draw is left that is not of the form name='agauss(mean, sigma, n)'")
    return "".join(pieces), names


def _subcircuit(text, name, path):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not found:
        raise BudgetError(f"{path} has no subcircuit {name}")
    return found.group(0)


def sensitivity_model(device, source, folder):
    """The kit's mismatch subcircuit of device renamed DEVICE_sens, every draw an instance parameter of 0 by default."""
    block = _subcircuit(_read(source), device, source)
    replaced, names = replace_draws(block)
    if not names:
        raise BudgetError(f"{device} in {source} has no agauss or gauss draw")
    lines = replaced.splitlines()
    header = 1
    while header < len(lines) and lines[header].lstrip().startswith("+"):
        header += 1
    lines[0] = re.sub(rf"^\.subckt\s+{re.escape(device)}\b", f".subckt {device}{SUFFIX}", lines[0], flags=re.I)
    lines.insert(header, "+ " + " ".join(f"{name}=0" for name in names))
    lines[-1] = f".ends {device}{SUFFIX}"
    text = "\n".join(lines)
    text = re.sub(r"^(\s*\.include\s+)(?!/)(\S+)", lambda match: match.group(1) + str(folder / match.group(2)), text,
                  flags=re.M | re.I)
    return text, names


def corner_libraries(corner):
    """(library, plain section) of each kind of device at corner."""
    return {"mos": ("cornerMOSlv.lib", f"mos_{corner['process']}"), "hbt": ("cornerHBT.lib", f"hbt_{corner['hbt']}"),
            "res": ("cornerRES.lib", f"res_{corner['res']}"), "cap": ("cornerCAP.lib", f"cap_{corner['cap']}")}


def write_models(corner, path, kit=None):
    """Writes the copy of the kit's mismatch models for corner; returns {device: [parameter, ...]}."""
    models = (kit or Kit()).models
    sections = corner_libraries(corner)
    parts = [f"* mismatch draws of {', '.join(DEVICES)} as instance parameters, in sigma"]
    parameters, included = {}, set()
    for device, family in DEVICES.items():
        library, name = sections[family]
        library_text = _read(models / library)
        plain, mismatch = _section(library_text, name, library), _section(library_text, f"{name}_mismatch", library)
        if _params(plain) != _params(mismatch):
            raise BudgetError(f"{library}: sections {name} and {name}_mismatch set different parameters")
        plain_includes = set(_includes(plain))
        sources = [include for include in _includes(mismatch) if include not in plain_includes]
        holders = [include for include in sources if re.search(rf"^\.subckt\s+{re.escape(device)}\s",
                                                               _read(models / include), re.M | re.I)]
        if len(holders) != 1:
            raise BudgetError(f"{library} {name}_mismatch: {len(holders)} included files define {device}")
        for include in sources:
            if include not in holders and include not in included:
                parts.append(f".include {models / include}")
                included.add(include)
        text, names = sensitivity_model(device, models / holders[0], models)
        parts.append(text)
        parameters[device] = names
    path.write_text("\n\n".join(parts) + "\n", encoding="latin-1")
    return parameters


# netlist

def _logical(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BudgetError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+", line)


@dataclass
class Subcircuit:
    name: str
    ports: list
    header: str
    body: list


def subcircuits(text):
    found, current = {}, None
    for line in _logical(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise BudgetError(f".subckt {line.split()[1]} inside {current.name}")
            tokens = _tokens(line)
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports, line, [])
        elif word == ".ends":
            if not current:
                raise BudgetError(".ends with no .subckt")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.body.append(line)
    if current:
        raise BudgetError(f"{current.name} has no .ends")
    return found


@dataclass
class Device:
    path: str
    kind: str
    stage: str
    nets: tuple
    parameters: tuple


def _numbered(stage, ordinal):
    return f"{stage} {ordinal}" if ordinal else stage


def _stage(chain, name, kind):
    """Stage of a device from the subcircuits above it: [(instance, subcircuit, ordinal among its like)]."""
    parent = chain[-1][1].lower() if chain else TOP
    if parent == "gw_decision" and name.lower() in DECISION:
        return DECISION[name.lower()]
    if parent.startswith("gw_conveyor"):
        return "conveyor HBTs" if kind == "npn13G2" else "conveyor MOS"
    if not chain:
        return "inverters" if INVERTERS.match(name.lower()) else "top level"
    for _, subcircuit, ordinal in reversed(chain):
        if subcircuit.lower() in STAGES:
            return _numbered(STAGES[subcircuit.lower()], ordinal)
    return _numbered(chain[-1][1], chain[-1][2])


@dataclass
class Netlist:
    """Deck or cell text in which every drawn device line ends in a placeholder for its one parameter."""
    lines: list
    devices: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    slots: dict = field(default_factory=dict)

    def render(self, path=None, parameter=None, value=1.0):
        lines = list(self.lines)
        for device_path, index in self.slots.items():
            setting = f" {parameter}={value:g}" if device_path == path else ""
            lines[index] = lines[index].replace(" {sens}", setting)
        return "\n".join(lines) + "\n"

    def add(self, line, path, kind, target, stage, nets, parameters):
        if len(set(nets)) == 1:
            self.dummies.append(path)
            self.lines.append(line)
            return
        renamed = re.sub(rf"(?<=\s){re.escape(target)}(?=\s|$)", kind + SUFFIX, line, count=1)
        self.lines.append(renamed + " {sens}")
        self.slots[path] = len(self.lines) - 1
        self.devices.append(Device(path, kind, stage, tuple(nets), tuple(parameters.get(kind, ()))))


def _instance(tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise BudgetError(f"{tokens[0]} names no subcircuit")
    return positional[-1], positional[:-1]


def expand(text, parameters, top=TOP):
    """top and every subcircuit under it, each instance with a copy of its own, so one device can be set alone."""
    found = subcircuits(text)
    if top.lower() not in found:
        raise BudgetError(f"the netlist has no subcircuit {top}")
    kinds = {device.lower(): device for device in DEVICES}
    netlist = Netlist([])
    queue = [(found[top.lower()], [], {}, found[top.lower()].name)]

    while queue:
        subcircuit, chain, outer, name = queue.pop(0)
        prefix = ".".join(item[0] for item in chain)
        targets = [_instance(_tokens(line))[0].lower() for line in subcircuit.body if line[0] in "xX"]
        seen = {}
        netlist.lines.append(re.sub(rf"^(\.subckt\s+){re.escape(subcircuit.name)}(?=\s)", rf"\g<1>{name}",
                                    subcircuit.header, flags=re.I))

        for line in subcircuit.body:
            tokens = _tokens(line)
            if tokens[0][0] not in "xX":
                if tokens[0][0] in "bBeEgG" and chain:
                    raise BudgetError(f"{prefix}.{tokens[0]}: a controlled source below the top cell would keep "
                                      "the names of its subcircuit's nets")
                netlist.lines.append(line)
                continue

            target, terminals = _instance(tokens)
            nets = [outer.get(net.lower(), net.lower() if net == "0" or not chain else f"{prefix}.{net}".lower())
                    for net in terminals]
            path = f"{prefix}.{tokens[0]}" if prefix else tokens[0]

            if target.lower() in found:
                child = found[target.lower()]
                if len(terminals) != len(child.ports):
                    raise BudgetError(f"{path} gives {len(terminals)} nets to {child.name}, which has "
                                      f"{len(child.ports)} ports")
                seen[target.lower()] = seen.get(target.lower(), 0) + 1
                ordinal = seen[target.lower()] if targets.count(target.lower()) > 1 else 0
                copy = f"{child.name}__{path.replace('.', '_')}".lower()
                queue.append((child, chain + [(tokens[0], child.name, ordinal)],
                              dict(zip((port.lower() for port in child.ports), nets)), copy))
                netlist.lines.append(re.sub(rf"(?<=\s){re.escape(target)}(?=\s|$)", copy, line, count=1))
            elif target.lower() in kinds:
                kind = kinds[target.lower()]
                netlist.add(line, path, kind, target, _stage(chain, tokens[0], kind), nets, parameters)
            else:
                raise BudgetError(f"{path} is an instance of {target}, which is neither a subcircuit of the "
                                  "netlist nor a device that the budget draws")

        netlist.lines += [f".ends {name}", ""]
    return netlist


def bench(deck, parameters):
    """The bench deck, with its own drawn devices (the VREF source's npn13G2) as devices of the budget."""
    kinds = {device.lower(): device for device in DEVICES}
    netlist = Netlist([])
    inside = False
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        inside = inside or word in (".control", ".subckt")
        if not inside and word.startswith("x"):
            target, terminals = _instance(_tokens(line))
            if target.lower() in kinds:
                kind = kinds[target.lower()]
                netlist.add(line.strip(), f"bench.{line.split()[0]}", kind, target, BENCH_STAGE,
                            [net.lower() for net in terminals], parameters)
                continue
        inside = inside and word not in (".endc", ".ends")
        netlist.lines.append(line)
    return netlist


# runs

def corners(config=ROOT / "signoff" / "channel.limits.toml"):
    limits = tomllib.loads(Path(config).read_text())
    return {corner["name"]: {"res": "typ", "cap": "typ", "hbt": "typ"} | corner for corner in limits["corner"]}


def header(corner, models_copy, kit=None, config=ROOT / "signoff" / "channel_benches.toml"):
    """Models, options and temperature as signoff writes them, with the plain corner sections and the copy."""
    models = (kit or Kit()).models
    options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    lines = [
        f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C, sensitivity to one mismatch draw",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {models_copy}",
        f".option seed=1 {options}".rstrip(),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines + [".include cells.spice"]) + "\n"


def spiceinit(kit=None):
    osdi = (kit or Kit()).root / "libs.tech" / "ngspice" / "osdi"
    found = sorted(osdi.glob("*.osdi"))
    if not found:
        raise BudgetError(f"no OSDI models in {osdi}")
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            + "".join(f"osdi {path}\n" for path in found))


def read_error(text):
    """error_ua from an ngspice log; a sweep that never switches, or prints no single number, fails."""
    found = ERROR_LINE.findall(text)
    if not found:
        if re.search(r"meas\w*\s+dc\s+switch\b.*failed|switch\s+when.*out of interval", text, re.I):
            raise BudgetError("the output never switches in the sweep, so there is no error_ua")
        raise BudgetError("the run printed no error_ua")
    if len(found) > 1:
        raise BudgetError(f"the run printed error_ua {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"error_ua is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"error_ua is {found[0]}")

    # a measured switch point outside the sweep is ngspice's extrapolation, not a threshold
    switch = SWITCH_LINE.findall(text)
    if len(switch) == 1 and not SWEEP[0] <= float(switch[0]) <= SWEEP[1]:
        raise BudgetError(f"undecided: the switch point {float(switch[0]):g} A lies outside the sweep from "
                          f"{SWEEP[0]:g} to {SWEEP[1]:g} A")
    return value


def simulate(folder, head, cells, deck, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(head + deck + "\n.end\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if done.returncode:
        # ngspice exits non-zero when the sweep's measure finds no edge; that is a sweep that never switches
        try:
            read_error(text)
        except BudgetError as error:
            if "never switches" in str(error):
                raise
        raise BudgetError(f"ngspice exited with {done.returncode}")
    return read_error(text)


# budget

@dataclass
class Contribution:
    device: Device
    shifts: dict

    @property
    def sigma(self):
        return math.sqrt(sum(shift * shift for shift in self.shifts.values()))


@dataclass
class Budget:
    corner: str
    nominal: float
    contributions: list
    stages: list
    total: float
    dummies: list = field(default_factory=list)
    stopped: list = field(default_factory=list)

    def draws(self):
        """Each kind of draw summed in squares over every device, largest first."""
        squares = {}
        for contribution in self.contributions:
            for name, shift in contribution.shifts.items():
                squares[name] = squares.get(name, 0.0) + shift * shift
        return sorted(((name, math.sqrt(value)) for name, value in squares.items()), key=lambda item: -item[1])


def combine(corner, nominal, devices, errors, dummies=(), stopped=()):
    """Budget from the nominal error and {(path, parameter): error at +1 sigma}; every draw must be there, except the
    draws in stopped, whose +1 sigma stops the output from switching, which are listed and left out of the sums."""
    contributions = []
    for device in devices:
        shifts = {}
        for parameter in device.parameters:
            if (device.path, parameter) in stopped:
                continue
            if (device.path, parameter) not in errors:
                raise BudgetError(f"{device.path}: no result for {parameter}")
            shifts[parameter.removeprefix(PREFIX)] = errors[device.path, parameter] - nominal
        if not shifts:
            if any(device.path == path for path, _ in stopped):
                continue
            raise BudgetError(f"{device.path} has no draw")
        contributions.append(Contribution(device, shifts))
    if not contributions:
        raise BudgetError("no device carries a draw")
    contributions.sort(key=lambda item: (-item.sigma, item.device.path))

    squares = {}
    for contribution in contributions:
        stage = squares.setdefault(contribution.device.stage, [0.0, 0])
        stage[0] += contribution.sigma ** 2
        stage[1] += 1
    stages = sorted(((name, math.sqrt(value), count) for name, (value, count) in squares.items()),
                    key=lambda item: (-item[1], item[0]))
    total = math.sqrt(sum(item.sigma ** 2 for item in contributions))
    return Budget(corner, nominal, contributions, stages, total, list(dummies),
                  [f"{path} {parameter.removeprefix(PREFIX)}" for path, parameter in stopped])


def budget(netlist_text, corner, out, jobs=1, kit=None, reference=2.5e-6):
    """Threshold budget of netlist_text at corner (a name or a dict), each run in a folder of its own under out."""
    kit = kit or Kit()
    if isinstance(corner, str):
        every = corners()
        if corner not in every:
            raise BudgetError(f"no corner {corner}; the corners are {', '.join(every)}")
        corner = every[corner]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    models_copy = out / "sensitivity_models.lib"
    parameters = write_models(corner, models_copy, kit)
    cells = expand(netlist_text, parameters)
    deck = bench(render_bench(BENCH, ROOT / "benches", reference=reference), parameters)
    devices = cells.devices + deck.devices
    head, init = header(corner, models_copy.resolve(), kit), spiceinit(kit)

    tasks = [(None, None)] + [(device.path, parameter) for device in devices for parameter in device.parameters]

    def run(index_task):
        index, (path, parameter) = index_task
        name = "nominal" if path is None else f"{index:04d}_{path}_{parameter.removeprefix(PREFIX)}"
        folder = out / "runs" / re.sub(r"[^\w.+-]", "_", name)
        try:
            return (path, parameter), simulate(folder, head, cells.render(path, parameter),
                                               deck.render(path, parameter), init), None
        except BudgetError as error:
            return (path, parameter), None, f"{path or 'nominal'} {parameter or ''}: {error} (see {folder}/run.log)"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(run, enumerate(tasks)))
    # a device's draw that stops the output from switching is listed; any other failure, or the nominal's, fails
    stopped = [key for key, _, failure in results if failure and key != (None, None) and "never switches" in failure]
    failures = [failure for key, _, failure in results if failure and key not in stopped]
    if failures:
        raise BudgetError(f"{len(failures)} of {len(tasks)} runs at {corner['name']} failed:\n"
                          + "\n".join(failures[:20]))
    errors = {key: value for key, value, failure in results if not failure}
    return combine(corner["name"], errors[None, None], devices, errors, cells.dummies + deck.dummies, stopped)


# Monte Carlo from signoff's runs

@dataclass
class MonteCarlo:
    values: dict
    never_switched: list
    undecided: list = field(default_factory=list)

    @property
    def sigma(self):
        return statistics.stdev(self.values.values())

    @property
    def mean(self):
        return statistics.mean(self.values.values())


def monte_carlo(folder, corner, bench_name=BENCH):
    """error_ua of every sample of a signoff sim run, and the samples that never switch."""
    logs = sorted(Path(folder).glob(f"spec/{bench_name}/{corner}_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise BudgetError(f"no samples of {bench_name} at {corner} under {folder}")
    values, never, undecided = {}, [], []
    for log in logs:
        sample = int(log.parent.name.rsplit("_", 1)[1])
        try:
            values[sample] = read_error(log.read_text())
        except BudgetError as error:
            if "never switches" in str(error):
                never.append(sample)
            elif str(error).startswith("undecided"):
                undecided.append(sample)
            else:
                raise BudgetError(f"{log}: {error}") from None
    if len(values) < 2:
        raise BudgetError(f"{len(values)} samples under {folder} switched; a sigma needs two")
    return MonteCarlo(values, never, undecided)


# report

def agreement(total, sigma):
    """(ratio of the budget to the Monte Carlo sigma, whether they agree within 25 %)."""
    if not sigma > 0:
        raise BudgetError(f"a Monte Carlo sigma of {sigma} can't be compared")
    ratio = total / sigma
    return ratio, abs(ratio - 1) <= AGREEMENT


def table(result, largest=12, sigma=None, samples=None):
    lines = [f"threshold budget at {result.corner}: nominal error_ua {result.nominal:+.3f} uA, "
             f"{len(result.contributions)} devices, {len(result.dummies)} dummies left out", "",
             f"{'stage':34} {'devices':>7} {'sigma uA':>9} {'share %':>8}"]
    for name, value, count in result.stages:
        lines.append(f"{name:34} {count:7d} {value:9.3f} {100 * value ** 2 / result.total ** 2:8.1f}")
    lines.append(f"{'sum in squares':34} {len(result.contributions):7d} {result.total:9.3f} {100:8.1f}")
    if sigma is not None:
        ratio, agrees = agreement(result.total, sigma)
        lines.append(f"{'Monte Carlo':34} {samples or '':>7} {sigma:9.3f}")
        lines.append(f"budget over Monte Carlo {ratio:.2f}, " + ("within 25 %" if agrees else "outside 25 %"))
    lines += ["", "by draw: " + ", ".join(f"{name} {value:.3f}" for name, value in result.draws()) + " uA", ""]
    names = [name for name, _ in result.draws()]
    lines.append(f"{'device':26} {'stage':30} {'sigma':>7} " + " ".join(f"{name:>8}" for name in names))
    for item in result.contributions[:largest]:
        shifts = " ".join(f"{item.shifts[name]:+8.3f}" if name in item.shifts else f"{'':8}" for name in names)
        lines.append(f"{item.device.path:26} {item.device.stage:30} {item.sigma:7.3f} {shifts}")
    return "\n".join(lines)


def write_csv(result, path):
    names = [name for name, _ in result.draws()]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "nominal_ua", "device", "kind", "stage", "sigma_ua"]
                        + [f"{name}_ua" for name in names])
        for item in result.contributions:
            writer.writerow([result.corner, f"{result.nominal:.6g}", item.device.path, item.device.kind,
                             item.device.stage, f"{item.sigma:.6g}"]
                            + [f"{item.shifts[name]:.6g}" if name in item.shifts else "" for name in names])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.budget",
                                     description="threshold error by one mismatch draw at a time, at +1 sigma")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, help="channel netlist (default: gumwood.blocks.channel)")
    parser.add_argument("--monte-carlo", type=Path, help="a signoff sim output folder of the threshold bench")
    parser.add_argument("--sigma", type=float, help="a Monte Carlo sigma in uA to compare with")
    parser.add_argument("--largest", type=int, default=12)
    args = parser.parse_args(argv)

    try:
        sigma, samples = args.sigma, None
        if args.monte_carlo:
            sampled = monte_carlo(args.monte_carlo, args.corner)
            sigma, samples = sampled.sigma, len(sampled.values)
            never = ", ".join(map(str, sampled.never_switched)) or "none"
            print(f"Monte Carlo: {samples} samples switch, mean {sampled.mean:+.3f} uA, sigma {sigma:.3f} uA; "
                  f"{len(sampled.never_switched)} never switch (samples {never}), "
                  f"{len(sampled.undecided)} undecided (samples {', '.join(map(str, sampled.undecided)) or 'none'})")

        text = args.netlist.read_text() if args.netlist else channel.channel_spice()
        result = budget(text, args.corner, args.out, jobs=args.jobs)
        write_csv(result, args.out / "contributions.csv")
        print(table(result, args.largest, sigma, samples))
        print(f"\nwrote {args.out / 'contributions.csv'}")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
