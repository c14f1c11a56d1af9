"""The conveyor-to-decision link study: threshold, Monte Carlo, pulse trains, headroom and sink figures per route."""
import argparse
import math
import re
import statistics
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from jinja2 import ChoiceLoader, Environment, FileSystemLoader, PackageLoader, StrictUndefined

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gumwood.blocks.link import CHOSEN, primitive_spice  # noqa: E402
from gumwood.kit import Kit  # noqa: E402

DECKS = Path(__file__).parent / "link"

REFERENCE = 2.5e-6
SIGMA = 127.4e-12
SEEDS = 40
SWEEP = (0.0, 12e-6, 0.02e-6)
FULL_INPUT = 1.25e-3
THRESHOLD_LIMIT = 1.5
INPUT_CAPACITANCE = "0.3p"
STEP_CAP = "1p"
SINK_FREQUENCY = 10e6
RAISE_CORNER = "ss_hot"
BARE_CORNERS = ("tt", "ss_cold")

# trains: first peak at 2 ns after 1.5 ns of quiet input, 2 ns apart
FIRST_PEAK = 2e-9
SPACING = 2e-9
QUIET = 1.5e-9
PULSE5U = (5e-6,) * 4
ALTERNATING = (125e-6, 5e-6) * 2

# nodes and instances every route deck must carry
REQUIRED_NODES = ("in", "iref", "vdd", "op", "om", "cd")
REQUIRED_INSTANCES = ("XQ1D", "XMSD", "Vsink")
BARE_NODES = ("in", "iref", "vdd", "cd", "cr")


class StudyError(RuntimeError):
    pass


# stimulus

@dataclass(frozen=True)
class Pulse:
    peak: float
    amplitude: float

    def crossing(self, reference=REFERENCE):
        """The time the rising edge passes the reference current."""
        if self.amplitude <= reference:
            raise StudyError(f"a {self.amplitude * 1e6:g} uA pulse never reaches {reference * 1e6:g} uA")
        return self.peak - SIGMA * math.sqrt(2 * math.log(self.amplitude / reference))


def train(amplitudes, first=FIRST_PEAK, spacing=SPACING):
    return [Pulse(first + index * spacing, amplitude) for index, amplitude in enumerate(amplitudes)]


def source(pulses):
    """A behavioural source drawing the train out of `in`, from the same list the counts are matched against."""
    terms = " + ".join(f"{pulse.amplitude:g}*exp(-((time-{pulse.peak:g})/{SIGMA:g})^2/2)" for pulse in pulses)
    return f"Bin in 0 I = {terms}"


# waveform reading

def rising_crossings(x, y):
    """Every x at which y rises through zero, interpolated between samples."""
    if len(x) != len(y):
        raise StudyError("waveform columns differ in length")
    if len(x) < 2:
        raise StudyError("empty waveform")
    found = []
    for index in range(1, len(y)):
        before, after = y[index - 1], y[index]
        if before < 0 <= after:
            share = -before / (after - before)
            found.append(x[index - 1] + share * (x[index] - x[index - 1]))
    return found


def first_rising(x, y):
    """The first rising zero crossing, or None when there is none (a failing sample, never a zero)."""
    found = rising_crossings(x, y)
    return found[0] if found else None


@dataclass
class Counted:
    missed: int
    extra: int
    quiet: int
    delay_ps: float | None
    matched: list = field(default_factory=list)
    swing_mv: float | None = None


def match_counts(pulses, counts, reference=REFERENCE):
    """Counts against the stimulus list: pulse k owns counts from its crossing to pulse k+1's crossing, at most one."""
    if not pulses:
        raise StudyError("no pulses to match")
    edges = [pulse.crossing(reference) for pulse in pulses]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise StudyError("pulse crossings out of order")
    owner = [None] * len(pulses)
    quiet = extra = 0
    for count in sorted(counts):
        if count < edges[0]:
            quiet += 1
            continue
        index = max(k for k, edge in enumerate(edges) if edge <= count)
        if owner[index] is None:
            owner[index] = count
        else:
            extra += 1
    delays = [(count - pulse.peak) * 1e12 for pulse, count in zip(pulses, owner) if count is not None]
    return Counted(missed=owner.count(None), extra=extra, quiet=quiet, delay_ps=max(delays) if delays else None,
                   matched=owner)


# statistics

@dataclass
class Spread:
    """Mean and sample sigma in uA of the samples that gave a value, with the errors at mean -/+ 3 sigma."""
    samples: int
    failed: int
    mean: float | None = None
    sigma: float | None = None
    reference: float = REFERENCE * 1e6

    @property
    def low(self):
        return None if self.mean is None else self.mean - 3 * self.sigma

    @property
    def high(self):
        return None if self.mean is None else self.mean + 3 * self.sigma

    @property
    def error_low(self):
        return None if self.low is None else self.low - self.reference

    @property
    def error_high(self):
        return None if self.high is None else self.high - self.reference


def spread(values, reference=REFERENCE * 1e6):
    """Statistics of samples in uA; a None is a failing sample, counted and left out of the mean."""
    if not values:
        raise StudyError("no samples")
    good = [value for value in values if value is not None]
    result = Spread(samples=len(values), failed=len(values) - len(good), reference=reference)
    if len(good) >= 2:
        result.mean = statistics.fmean(good)
        result.sigma = statistics.stdev(good)
    return result


def verdict(found, limit=THRESHOLD_LIMIT):
    """The threshold row: every sample switched and both 3 sigma errors within the limit."""
    if found.failed or found.mean is None:
        return "unmet"
    return "met" if -limit <= found.error_low and found.error_high <= limit else "unmet"


# corners and routes

def corners(root=ROOT):
    limits = tomllib.loads((root / "signoff" / "channel.limits.toml").read_text())
    return [{"res": "typ", "cap": "typ", "hbt": "typ"} | corner for corner in limits["corner"]]


@dataclass(frozen=True)
class Vref:
    """A flat VREF, or one that falls with temperature as Vbe of a given npn13G2 at a given current plus an offset."""
    flat: float | None = None
    offset: float | None = None
    nx: int = 4
    current: float = 100e-6

    def describe(self):
        if self.flat is not None:
            return f"flat {self.flat:.3f} V"
        return f"Vbe(npn13G2 Nx={self.nx} at {self.current * 1e6:g} uA) + {self.offset:.3f} V"


@dataclass(frozen=True)
class Route:
    """A deck, its VREF, a base sizing, the changes tried in order with what each gave, and the one run (from 1)."""
    name: str
    template: str
    vref: Vref
    base: dict
    sizings: tuple
    chosen: int
    # positions of the sink's drain, gate, source and bulk on the XMSD line, and of a second drain when XMSD is
    # a mirror whose other side must be held too
    sink_pins: tuple = (0, 1, 2, 3)
    sink_other: int | None = None
    sink_device: str = "n.xmsd.nsg13_lv_nmos"
    # the deck places the library's primitives, whose subcircuits are rendered from the sizing
    library: bool = False
    # where the results of the sizings tried were not all run on the base printed above them
    history: str = ""

    @property
    def size(self):
        return self.base | self.sizings[self.chosen - 1][0]


SINK = dict(nx=4, sink_w=160, sink_l=8, sink_ng=16)
DECISION = dict(pair_w=10, pair_l=0.5, tail=40e-6, tail_w=8, tail_l=1, diode_w=8, cross_w=4, load_l_p=0.5)
MIRROR = dict(mirror_w=200, mirror_l=2, follow_w=40, follow_l=1, follow_i=10e-6, sense_w=2, sense_l=0.5,
              sense_k=4, sense_i=10e-6, clamp_w=100, clamp_l=0.13)

RESISTIVE_BASE = SINK | DECISION | dict(ib=100e-6, load_w=4, load_l=3.2, shift_w=0, shift_l=1, shift_i=0)
RESISTIVE = (
    ({}, "chosen: the pair sits in triode (collectors 23 mV below VDD), 29 or 30 of 40 samples never switch, "
         "every pulse of both trains is counted"),
    (dict(pair_w=20, pair_l=10, diode_w=40, cross_w=20),
     "pair still in triode, 18 to 20 of 40 never switch, sigma 3.2 to 3.6 uA, 3 or 4 of 4 5 uA pulses missed"),
    (dict(pair_w=100, pair_l=10, diode_w=20, cross_w=10, load_l_p=4, load_w=8, load_l=6.4),
     "9 of 40 never switch, sigma 2.3 to 2.5 uA, 1 to 3 5 uA pulses missed, delay up to 1.7 ns"),
    (dict(pair_w=100, pair_l=4, diode_w=40, cross_w=20, load_l_p=4, load_w=8, load_l=6.4, shift_w=20, shift_l=10,
          shift_i=20e-6),
     "followers put the pair in saturation, 8 of 40 never switch, sigma 2.0 to 2.5 uA, every pulse of both trains "
     "missed because the followers drive 3 pF of pair gate"),
    (dict(pair_w=100, pair_l=4, diode_w=40, cross_w=20, load_l_p=4, load_w=8, load_l=6.4, shift_w=40, shift_l=10,
          shift_i=60e-6),
     "6 to 8 of 40 never switch, sigma 1.8 to 2.1 uA, every 5 uA pulse missed"),
    (dict(pair_w=10, pair_l=1, shift_w=10, shift_l=2, shift_i=50e-6),
     "pair saturated, 25 to 28 of 40 never switch, 5 uA pulses missed, 125 uA pulses counted"),
)

CLAMPED_BASE = SINK | DECISION | MIRROR | dict(ib=100e-6)
CLAMPED = (
    (dict(mirror_w=80, mirror_l=1, follow_w=2, follow_l=2),
     "reference collector 60 mV below VDD puts the mirror output in triode, 11 to 13 of 40 never switch"),
    (dict(mirror_w=200, mirror_l=1, follow_w=20),
     "mirror output at the edge of saturation, sigma 0.62 to 0.77 uA, 3 sigma to -2.3 and +2.35 uA"),
    ({}, "chosen: 3 sigma within -1.14 and +1.24 uA at every corner, VBC 0.265 V at ss_cold, every 5 uA pulse "
         "missed and 3 of 4 alternating pulses missed"),
    (dict(mirror_w=100, mirror_l=1, clamp_w=60),
     "sigma 0.55 to 0.64 uA, 3 sigma to -1.8 and +2.0 uA, VBC 0.316 V at ss_cold"),
)

REGULATED_BASE = SINK | DECISION | MIRROR | dict(ib=30e-6, amp_w=1, amp_l=2, amp_i=10e-6, amp_load_w=4,
                                                amp_load_l=4, mirror_w=60, shift_w=0, shift_l=1, shift_i=0)
REGULATED = (
    ({}, "amplifier source-gate voltage too large, input node at 0 to 0.14 V, Q1 and sinks off at ss_cold and "
         "ss_hot"),
    (dict(amp_w=4, amp_l=1),
     "amplifier in triode at every corner, base 0.02 to 0.13 V below VDD, no loop gain (rin 590 to 800 ohm), "
     "sigma 0.11 to 0.16 uA, every 5 uA pulse missed"),
    (dict(amp_w=10, amp_l=1), "as 2, rin 610 to 930 ohm, VBC 0.30 V at ss_cold"),
    (dict(amp_w=4, amp_l=1, shift_w=4, shift_l=1, shift_i=5e-6),
     "PMOS followers lift the amplifier gate too far, input node at 0 V at tt, ss_cold and ss_hot"),
    (dict(amp_w=4, amp_l=1, shift_w=20, shift_l=0.5, shift_i=2e-6),
     "loop works at tt (rin 139 ohm), input node at 0 V at ss_cold where no sample switches"),
    (dict(amp_w=10, amp_l=1, shift_w=40, shift_l=0.5, shift_i=1e-6),
     "chosen: loop works at tt and ss_hot (rin 149 and 214 ohm), input node at 0.07 V and sink out of saturation "
     "at ss_cold, amplifier in triode at ff_cold, every 5 uA pulse missed"),
)

FALLING = Vref(offset=0.25, nx=4, current=100e-6)

FOLD = (
    (dict(degeneration={"w": 0.5, "l": 10}, peaking={"w": 8, "l": 8}, common_gate={"w": 4, "l": 0.13, "ng": 1},
          pair={"w": 4, "l": 1, "ng": 1}, resistor_load={"w": 1, "l": 40}),
     "threshold met at every corner (+1.38 uA at ff_cold), every 5 uA pulse missed at ss_hot, 2 of 4 alternating "
     "pulses missed at tt, ss_cold and ss_hot"),
    (dict(common_gate={"w": 4, "l": 0.13, "ng": 1}, pair={"w": 4, "l": 1, "ng": 1}, resistor_load={"w": 1, "l": 40}),
     "stronger peaking: threshold met (+1.45 uA at ff_cold), every 5 uA pulse missed at ss_hot, 2 of 4 alternating "
     "pulses missed at ss_cold and ss_hot"),
    (dict(pair={"w": 4, "l": 1, "ng": 1}, resistor_load={"w": 1, "l": 40}),
     "wider common gate: threshold met (+1.45 uA at ff_cold), every 5 uA pulse missed at ss_hot, 2 of 4 alternating "
     "pulses missed at ss_cold and ss_hot"),
    (dict(pair={"w": 2, "l": 1, "ng": 1}, resistor_load={"w": 1, "l": 40}),
     "half the pair's gate capacitance: every 5 uA pulse counted (567 ps at ss_hot), 2 of 4 alternating pulses "
     "missed at ss_hot, threshold error +1.64 uA at ff_cold"),
    (dict(resistor_load={"w": 1, "l": 40}),
     "shorter pair with smaller decision loads: ngspice stopped on a singular matrix at seed 30 of ss_cold, so this "
     "sizing has no figures"),
    ({}, "chosen: every pulse of both trains counted, threshold error +1.66 uA at ff_cold"),
    (dict(tail={"w": 16, "l": 4, "ng": 2}, tail_bias={"w": 4, "l": 4}, resistor_load={"w": 2, "l": 80}),
     "larger tails and loads: threshold error +1.61 uA at ff_cold, 1 of 4 alternating pulses missed and 521 ps of "
     "5 uA delay at ss_hot"),
)

ROUTES = {
    "resistive-flat": Route("resistive-flat", "resistive", Vref(flat=1.05), RESISTIVE_BASE, RESISTIVE, chosen=1),
    "resistive-falling": Route("resistive-falling", "resistive", FALLING, RESISTIVE_BASE, RESISTIVE, chosen=1),
    "clamped": Route("clamped", "clamped", FALLING, CLAMPED_BASE, CLAMPED, chosen=3),
    "regulated": Route("regulated", "regulated", Vref(flat=1.05), REGULATED_BASE, REGULATED, chosen=6),
    "fold": Route("fold", "fold", Vref(offset=0.27, nx=4, current=100e-6), CHOSEN, FOLD, chosen=6,
                  sink_pins=(0, 2, 3, 4), sink_other=1, sink_device="n.xmsd.xm0_2.nsg13_lv_nmos", library=True,
                  history="Every result but the chosen one's is from its run at commit 1f24b61, on a base with the sinks "
                          "in 8 um fingers (ratio 10), the folds in 8 um fingers, the tails in 4 um fingers and "
                          "narrower bias diodes, both mirrors ABBA. The chosen one's is from this run."),
}


# decks

def environment():
    loader = ChoiceLoader([FileSystemLoader(DECKS), PackageLoader("gumwood", "templates")])
    return Environment(loader=loader, undefined=StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
                       lstrip_blocks=True)


def render(route, corner, vref, bare=False, size=None):
    """The route's deck for one corner and VREF; a missing deck or a missing required name fails."""
    name = f"{route.template}.sp.j2"
    if not (DECKS / name).is_file():
        raise StudyError(f"route {route.name} has no deck {DECKS / name}")
    size = size if size is not None else route.size
    library = primitive_spice(size) if route.library else ""
    text = environment().get_template(name).render(corner=corner, vref=vref, bare=bare, size=size, study=True,
                                                   primitives=library, **size)
    missing = missing_names(text, bare)
    if missing:
        raise StudyError(f"the {route.name} deck lacks {', '.join(missing)}")
    return text


def missing_names(text, bare=False):
    """The required node and instance names a rendered deck lacks."""
    tokens = {token.lower() for token in re.findall(r"[\w.]+", text)}
    wanted = BARE_NODES if bare else REQUIRED_NODES + REQUIRED_INSTANCES
    if bare:
        wanted += ("XQ1D", "XMSD")
    return [name for name in wanted if name.lower() not in tokens]


def instance_fields(text, name):
    """The fields after the name of a top-level instance line of a rendered deck."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            return fields[1:]
    raise StudyError(f"the deck has no instance {name}")


def sink_nodes(route, text):
    """Drain, gate, source, bulk and the mirror's other drain (0 for a single device) of the detector's sink."""
    fields = instance_fields(text, "XMSD")
    nodes = [fields[position] for position in route.sink_pins]
    return (*nodes, "0" if route.sink_other is None else fields[route.sink_other])


def instance(text, name):
    """(nodes, model, parameter text) of a top-level device line of a rendered deck."""
    fields = instance_fields(text, name)
    return fields[:4], fields[4], " ".join(fields[5:])


def header(corner, title, mismatch=False, seed=None):
    models = Kit().models
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* {title}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
             f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}{suffix}",
             f".lib {models}/cornerRES.lib res_{corner['res']}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}{suffix}",
             f".temp {corner['temp']}",
             # without a shunt on every node some mismatch samples at 125 C stop the operating point with a NaN
             # in the HBT's thermal node
             ".option rshunt=1e12",
             # one fold sample at ff_cold otherwise stops on a singular matrix at Q2's base, which the default
             # gmin of 1e-12 S does not clear
             ".option gmin=1e-14"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def supplies(corner, vref, reference=REFERENCE):
    return (f"Vdd vdd 0 {corner['vdd']}\n"
            f"Vref vref 0 {vref:.6g}\n"
            f"Iref iref 0 {reference:.6g}\n")


def control(*lines):
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


# ngspice

def spiceinit():
    osdi = Kit().root / "libs.tech" / "ngspice" / "osdi"
    return f"set num_threads=1\nosdi {osdi / 'psp103.osdi'}\nosdi {osdi / 'r3_cmc.osdi'}\n"


@dataclass
class Result:
    values: dict
    tables: dict
    seconds: float


def run(deck, tables=()):
    """Run one deck in a folder of its own; returns its printed values and the columns of its wrdata files."""
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="link-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        failure = re.search(r"^\s*(Error|.*[Tt]imestep too small|.*singular matrix|.*simulation\(s\) aborted)",
                            done.stdout + done.stderr, re.M)
        if done.returncode or failure:
            raise StudyError(f"ngspice failed\n{deck}\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
        values = {name: float(value) for name, value in
                  re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", done.stdout, re.M)}
        found = {}
        for table in tables:
            path = Path(folder, f"{table}.txt")
            if not path.is_file():
                raise StudyError(f"ngspice wrote no {table}.txt\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
            rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
            try:
                found[table] = ([float(row[0]) for row in rows], [float(row[1]) for row in rows])
            except (IndexError, ValueError) as error:
                raise StudyError(f"garbled {table}.txt: {error}") from error
    return Result(values, found, time.monotonic() - start)


def need(result, *names):
    missing = [name for name in names if name not in result.values]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return [result.values[name] for name in names]


# figure decks

def input_source(current=0.0):
    return f"Cin in 0 {INPUT_CAPACITANCE}\nIin in 0 {current:g}\n"


def threshold_deck(route, corner, vref, mismatch=False, seed=None, size=None):
    start, stop, step = SWEEP
    title = f"link study {route.name}: threshold sweep, {corner['name']}" + (f", seed {seed}" if seed else "")
    return (header(corner, title, mismatch, seed) + render(route, corner, vref, size=size) + supplies(corner, vref)
            + input_source()
            + control("set wr_singlescale", f"dc Iin {start:g} {stop:g} {step:g}", "let dv = v(op) - v(om)",
                      "wrdata sweep.txt dv"))


def threshold(result):
    """Threshold in uA from a sweep result, or None when the output never rises through zero."""
    found = first_rising(*result.tables["sweep"])
    return None if found is None else found * 1e6


def train_deck(route, corner, vref, pulses, reference=REFERENCE, size=None):
    stop = pulses[-1].peak + SPACING
    title = f"link study {route.name}: train, {corner['name']}, IREF {reference * 1e6:.3g} uA"
    return (header(corner, title) + render(route, corner, vref, size=size) + supplies(corner, vref, reference)
            + f"Cin in 0 {INPUT_CAPACITANCE}\n" + source(pulses) + "\n"
            + control("set wr_singlescale", f"tran {STEP_CAP} {stop:g} 0 {STEP_CAP}", "let dv = v(op) - v(om)",
                      "wrdata train.txt dv", f"meas tran cd_quiet find v(cd) at={QUIET:g}",
                      f"meas tran cd_low min v(cd) from={QUIET:g} to={stop:g}",
                      "let cd_swing_mv = (cd_quiet - cd_low) * 1e3", "print cd_swing_mv"))


def counted(result, pulses, reference=REFERENCE):
    found = match_counts(pulses, rising_crossings(*result.tables["train"]), reference)
    found.swing_mv = need(result, "cd_swing_mv")[0]
    return found


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def operating_deck(route, corner, vref, size=None):
    """Headroom and sink bias at rest and at full input, and the input resistance at rest."""
    text = render(route, corner, vref, size=size)
    drain, gate, sink_source, bulk, other = sink_nodes(route, text)
    (_, base, _, _), _, _ = instance(text, "XQ1D")
    device = f"@{route.sink_device}"
    lines = [f"ac lin 1 {SINK_FREQUENCY:g} {SINK_FREQUENCY:g}", "let rin_ohm = mag(v(in))", "print rin_ohm"]
    for label, current in (("rest", 0.0), ("full", FULL_INPUT)):
        lines += [f"alter Iin dc={current:g}", "op",
                  f"let vbc_{label} = {_voltage(base)} - v(cd)",
                  f"let emitter_{label} = v(in)",
                  f"let sink_ua_{label} = i(Vsink) * 1e6",
                  f"let margin_mv_{label} = ({_voltage(drain)} - {_voltage(sink_source)} - {device}[vdss]) * 1e3",
                  f"let sink_d_{label} = {_voltage(drain)}",
                  f"let sink_g_{label} = {_voltage(gate)}",
                  f"let sink_s_{label} = {_voltage(sink_source)}",
                  f"let sink_b_{label} = {_voltage(bulk)}",
                  f"print vbc_{label} emitter_{label} sink_ua_{label} margin_mv_{label}",
                  f"let sink_o_{label} = {_voltage(other)}",
                  f"print sink_d_{label} sink_g_{label} sink_s_{label} sink_b_{label} sink_o_{label}"]
    return (header(corner, f"link study {route.name}: operating points, {corner['name']}") + text
            + supplies(corner, vref) + f"Cin in 0 {INPUT_CAPACITANCE}\nIin in 0 dc 0 ac 1\n" + control(*lines))


def sink_deck(route, corner, vref, bias, size=None):
    """The sink alone at an operating point, gate held by a large capacitor, AC drive on its drain."""
    text = render(route, corner, vref, size=size)
    drain, gate, sink_source, bulk, other = bias
    omega = 2 * math.pi * SINK_FREQUENCY
    if route.sink_other is None:
        _, model, parameters = instance(text, "XMSD")
        device = f"XMSD d g s b {model} {parameters}\n"
    else:
        # the mirror whole, its other side held at its own operating point
        fields = instance_fields(text, "XMSD")
        model = fields[-1]
        found = re.search(rf"^\.subckt {model}\b.*?^\.ends {model}\s*$", text, re.M | re.S)
        if not found:
            raise StudyError(f"the deck has no subcircuit {model}")
        pins = ["0"] * (len(fields) - 1)
        for position, node in zip(route.sink_pins + (route.sink_other,), ("d", "g", "s", "b", "o")):
            pins[position] = node
        device = found[0] + "\n" + f"XMSD {' '.join(pins)} {model}\nVo o 0 {other:.6g}\n"
    return (header(corner, f"link study {route.name}: sink drain capacitance, {corner['name']}") + device
            + f"Vd d 0 dc {drain:.6g} ac 1\nVgate bias 0 {gate:.6g}\nRgate bias g 1g\nCgate g 0 1\n"
            + f"Vs s 0 {sink_source:.6g}\nVb b 0 {bulk:.6g}\n"
            + control(f"ac lin 1 {SINK_FREQUENCY:g} {SINK_FREQUENCY:g}", "let drawn = -i(Vd)",
                      f"let cap_ff = imag(drawn) / {omega:.8g} * 1e15", "let rout_kohm = 1 / real(drawn) / 1e3",
                      "print cap_ff rout_kohm"))


def bare_deck(route, corner, vref, mismatch=False, seed=None, size=None):
    """Both conveyors alone, collectors held at VREF - 0.1 V, both inputs open."""
    text = render(route, corner, vref, bare=True, size=size)
    collector = vref - 0.1
    title = f"link study {route.name}: bare conveyor pair, {corner['name']}" + (f", seed {seed}" if seed else "")
    return (header(corner, title, mismatch, seed) + text + f"Vdd vdd 0 {corner['vdd']}\nVref vref 0 {vref:.6g}\n"
            + f"Vcd cd 0 {collector:.6g}\nVcr cr 0 {collector:.6g}\n"
            + control("op", "let balance_ua = (i(Vcr) - i(Vcd)) * 1e6", "print balance_ua"))


def vbe_deck(corner, nx, current):
    return (header(corner, f"link study: Vbe of npn13G2 Nx={nx} at {current * 1e6:g} uA, {corner['name']}")
            + f"Vb b 0 0.9\nVc c 0 0.9\nIe e 0 {current:g}\nXQ c b e 0 npn13G2 Nx={nx}\n"
            + control("op", "let vbe = v(b) - v(e)", "print vbe"))


# the study

@dataclass
class Figures:
    route: Route
    vref: dict = field(default_factory=dict)
    threshold: dict = field(default_factory=dict)
    monte_carlo: dict = field(default_factory=dict)
    pulse5u: dict = field(default_factory=dict)
    raised: dict = field(default_factory=dict)
    alternating: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)
    sink: dict = field(default_factory=dict)
    bare: dict = field(default_factory=dict)
    seconds: float = 0.0


class Pool:
    """ngspice runs, `jobs` at a time; the run seconds are summed per route."""

    def __init__(self, jobs):
        self.executor = ThreadPoolExecutor(max_workers=jobs)

    def submit(self, figures, deck, tables=()):
        future = self.executor.submit(run, deck, tables)
        future.figures = figures
        return future

    def wait(self, futures):
        results = {}
        for key, future in futures.items():
            result = future.result()
            future.figures.seconds += result.seconds
            results[key] = result
        return results


def study(routes, chosen, jobs=2, samples=SEEDS):
    pool = Pool(jobs)
    every = {route.name: Figures(route) for route in routes}
    seeds = range(1, samples + 1)

    # VREF per corner
    pending = {}
    for route in routes:
        figures = every[route.name]
        for corner in chosen:
            if route.vref.flat is not None:
                figures.vref[corner["name"]] = route.vref.flat
            else:
                pending[route.name, corner["name"]] = pool.submit(figures, vbe_deck(corner, route.vref.nx,
                                                                                    route.vref.current))
    for (name, corner), result in pool.wait(pending).items():
        every[name].vref[corner] = need(result, "vbe")[0] + every[name].route.vref.offset

    # every figure that needs nothing else
    pending = {}
    for route in routes:
        figures = every[route.name]
        for corner in chosen:
            key, vref = corner["name"], figures.vref[corner["name"]]
            pending[route.name, "threshold", key, None] = pool.submit(
                figures, threshold_deck(route, corner, vref), ("sweep",))
            for seed in seeds:
                pending[route.name, "mc", key, seed] = pool.submit(
                    figures, threshold_deck(route, corner, vref, mismatch=True, seed=seed), ("sweep",))
            pending[route.name, "pulse5u", key, None] = pool.submit(
                figures, train_deck(route, corner, vref, train(PULSE5U)), ("train",))
            pending[route.name, "alternating", key, None] = pool.submit(
                figures, train_deck(route, corner, vref, train(ALTERNATING)), ("train",))
            pending[route.name, "operating", key, None] = pool.submit(figures, operating_deck(route, corner, vref))
            if key in BARE_CORNERS:
                pending[route.name, "bare", key, None] = pool.submit(figures, bare_deck(route, corner, vref))
                for seed in seeds:
                    pending[route.name, "bare_mc", key, seed] = pool.submit(
                        figures, bare_deck(route, corner, vref, mismatch=True, seed=seed))
    results = pool.wait(pending)

    for (name, kind, corner, seed), result in results.items():
        figures = every[name]
        if kind == "threshold":
            figures.threshold[corner] = threshold(result)
        elif kind == "pulse5u":
            figures.pulse5u[corner] = counted(result, train(PULSE5U))
        elif kind == "alternating":
            figures.alternating[corner] = counted(result, train(ALTERNATING))
        elif kind == "operating":
            figures.operating[corner] = result.values
        elif kind == "bare":
            figures.bare.setdefault(corner, {})["nominal"] = need(result, "balance_ua")[0]
    for route in routes:
        figures = every[route.name]
        for corner in chosen:
            key = corner["name"]
            figures.monte_carlo[key] = spread([threshold(results[route.name, "mc", key, seed]) for seed in seeds])
            if key in figures.bare:
                figures.bare[key]["spread"] = spread(
                    [need(results[route.name, "bare_mc", key, seed], "balance_ua")[0] for seed in seeds])

    # the raised reference train and the sink alone, from figures above
    pending = {}
    for route in routes:
        figures = every[route.name]
        for corner in chosen:
            key, vref = corner["name"], figures.vref[corner["name"]]
            if key == RAISE_CORNER:
                high = figures.monte_carlo[key].high
                if high is not None:
                    # the reference moves up by the threshold error at mean + 3 sigma; windows stay at 2.5 uA
                    reference = REFERENCE + max(0.0, figures.monte_carlo[key].error_high * 1e-6)
                    figures.raised[key] = (reference, None)
                    pending[route.name, "raised", key, None] = pool.submit(
                        figures, train_deck(route, corner, vref, train(PULSE5U), reference), ("train",))
            values = figures.operating[key]
            for label in ("rest", "full"):
                bias = need(Result(values, {}, 0), *(f"sink_{node}_{label}" for node in "dgsbo"))
                pending[route.name, "sink", key, label] = pool.submit(
                    figures, sink_deck(route, corner, vref, bias))
    for (name, kind, corner, label), result in pool.wait(pending).items():
        figures = every[name]
        if kind == "raised":
            reference = figures.raised[corner][0]
            figures.raised[corner] = (reference, counted(result, train(PULSE5U)))
        else:
            figures.sink.setdefault(corner, {})[label] = dict(zip(("cap_ff", "rout_kohm"),
                                                                 need(result, "cap_ff", "rout_kohm")))
    pool.executor.shutdown()
    return [every[route.name] for route in routes]


# report

def number(value, digits=2):
    return "no value" if value is None else f"{value:.{digits}f}"


def table(headers, rows):
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def setting(value):
    """A sizing's value as the report prints it: a number, or a device's w/l and fingers."""
    if value is None:
        return "none"
    if isinstance(value, dict):
        size = f"{value['w']:g}/{value['l']:g}" if "l" in value else f"{value['w']:g}"
        return size + (f" ng={value['ng']}" if "ng" in value else "")
    return f"{value:g}"


def section(figures, chosen):
    route = figures.route
    names = [corner["name"] for corner in chosen]
    title = f"Route {route.name}"
    lines = [title, "-" * len(title), "",
             f"Deck ``studies/link/{route.template}.sp.j2``, VREF {route.vref.describe()}, "
             f"sizing {route.chosen} of the attempts below.", ""]

    rows = []
    for name in names:
        found = figures.monte_carlo[name]
        rows.append([name, number(figures.vref[name], 3), number(figures.threshold[name], 3), number(found.mean, 3),
                     number(found.sigma, 3), number(found.low), number(found.high), number(found.error_low),
                     number(found.error_high), f"{found.failed} of {found.samples}", verdict(found)])
    lines += ["Threshold in uA: nominal, and Monte Carlo over fixed seeds (samples with no crossing are counted,"
              " not averaged).", "",
              table(["corner", "VREF V", "nominal", "mean", "sigma", "mean-3s", "mean+3s", "error -3s", "error +3s",
                     "no value", "row"], rows)]

    rows = []
    for name in names:
        pulses, alternating = figures.pulse5u[name], figures.alternating[name]
        rows.append([name, pulses.missed, pulses.extra, pulses.quiet, number(pulses.delay_ps, 0),
                     number(pulses.swing_mv, 1), alternating.missed, alternating.extra, alternating.quiet,
                     number(alternating.delay_ps, 0)])
    lines += ["Trains at nominal models: missed, extra and quiet counts, largest delay in ps, and the largest fall of"
              " the detector collector (cd) in the 5 uA train in mV.", "",
              table(["corner", "5u missed", "5u extra", "5u quiet", "5u delay", "5u cd swing", "alt missed",
                     "alt extra", "alt quiet", "alt delay"], rows)]
    for name, (reference, result) in figures.raised.items():
        lines += [f"With IREF raised to {reference * 1e6:.3f} uA (2.5 uA plus the threshold error at mean + 3 sigma)"
                  f" at {name}, the 5 uA train gives {result.missed} missed, {result.extra} extra, {result.quiet}"
                  f" quiet, delay {number(result.delay_ps, 0)} ps.", ""]
    if RAISE_CORNER in names and not figures.raised:
        lines += [f"No raised-IREF train: the Monte Carlo at {RAISE_CORNER} gave no statistic.", ""]

    rows = []
    for name in names:
        values, sink = figures.operating[name], figures.sink[name]
        rows.append([name, number(values["rin_ohm"], 0), number(values["vbc_full"], 3),
                     number(values["emitter_rest"], 3),
                     number(values["emitter_full"], 3), number(values["sink_ua_rest"], 1),
                     number(values["sink_ua_full"], 1), number(values["margin_mv_rest"], 0),
                     number(values["margin_mv_full"], 0), number(sink["rest"]["cap_ff"], 1),
                     number(sink["full"]["cap_ff"], 1), number(sink["rest"]["rout_kohm"], 1),
                     number(sink["full"]["rout_kohm"], 1)])
    lines += ["Input resistance at rest (10 MHz), and headroom and emitter sink at rest and at 1.25 mA: forward VBC"
              " of XQ1D and emitter voltage in V, sink current in uA, drain-source voltage above the model's"
              " saturation voltage in mV, drain capacitance in fF and output resistance in kohm at 10 MHz from the"
              " sink alone.", "",
              table(["corner", "rin ohm", "VBC full", "emitter rest", "emitter full", "sink rest", "sink full",
                     "margin rest", "margin full", "C rest", "C full", "rout rest", "rout full"], rows)]

    rows = [[name, number(bare["nominal"], 3), number(bare["spread"].mean, 3), number(bare["spread"].sigma, 3)]
            for name, bare in figures.bare.items()]
    lines += ["Bare conveyor pair, collectors at VREF - 0.1 V, inputs open: collector current of the detector less the"
              " reference's, in uA.", "",
              table(["corner", "nominal", "MC mean", "MC sigma"], rows)]

    rows = [[index, ", ".join(f"{key}={setting(value)}" for key, value in changes.items()) or "base", note]
            for index, (changes, note) in enumerate(route.sizings, start=1)]
    lines += ["Sizings tried, as changes to the base sizing (widths and lengths in um, currents in A): "
              + ", ".join(f"{key}={setting(value)}" for key, value in route.base.items()) + "."
              + (f" {route.history}" if route.history else ""), "",
              table(["#", "changes", "result"], rows),
              f"ngspice time for this route: {figures.seconds:.0f} s summed over its runs.", ""]
    return "\n".join(lines)


def report(every, chosen, command, samples, wall, jobs):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "studies"], cwd=ROOT, capture_output=True, text=True)
    revision = commit.stdout.strip() or "unknown"
    if dirty.stdout.strip():
        revision += " with uncommitted changes under studies/"
    title = "Conveyor-to-decision link study"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{command}`` at commit {revision}, {samples} Monte Carlo seeds per corner, {jobs} ngspice"
             f" runs at a time, {wall:.0f} s in all.", ""]
    return "\n".join(lines) + "\n" + "\n".join(section(figures, chosen) for figures in every)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routes", default=",".join(ROUTES), help="comma-separated routes")
    parser.add_argument("--corners", default=None, help="comma-separated corners of channel.limits.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=SEEDS)
    parser.add_argument("--sizing", type=int, default=None, help="run this attempt (from 1) instead of the chosen one")
    parser.add_argument("--report", type=Path, default=None)
    args = parser.parse_args(argv)

    unknown = [name for name in args.routes.split(",") if name not in ROUTES]
    if unknown:
        raise SystemExit(f"no route {', '.join(unknown)}; routes are {', '.join(ROUTES)}")
    routes = [ROUTES[name] for name in args.routes.split(",")]
    if args.sizing is not None:
        if any(not 1 <= args.sizing <= len(route.sizings) for route in routes):
            raise SystemExit(f"--sizing {args.sizing} is not an attempt of every chosen route")
        routes = [replace(route, chosen=args.sizing) for route in routes]
    every_corner = corners()
    chosen = every_corner
    if args.corners:
        names = args.corners.split(",")
        chosen = [corner for corner in every_corner if corner["name"] in names]
        if len(chosen) != len(names):
            raise SystemExit(f"unknown corner in {args.corners}")
    if args.samples < 2 or args.jobs < 1:
        raise SystemExit("--samples needs at least 2 and --jobs at least 1")

    start = time.monotonic()
    every = study(routes, chosen, jobs=args.jobs, samples=args.samples)
    command = "python studies/link.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(every, chosen, command.strip(), args.samples, time.monotonic() - start, args.jobs)
    print(text)
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
