import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError
from .sizing import SimulationError, corner_settings, read_kit_file, simulate, thermal_voltage

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "bandgap.limits.toml"
NOMINAL = 27.0
TEMPS = (-40.0, 27.0, 125.0)
DRIFT_TEMPS = tuple(sorted({*range(-40, 126, 5), 27}))
ARRAY = 8
PIN_VOLTAGES = (0.1, 0.3, 0.6)
ROW_PIN = 0.3
SHEET_CORNERS = ("typ", "bcs", "wcs")

# the HBT run's current; each figure is moved to its branch's own current on paper
HBT_CURRENT = 2e-6

# the ideal amplifier and mirror of the core check in A/V, about 5 uV of input at 5 uA
TRANSCONDUCTANCE = 1.0

# the branch current at 27 C, set so that the budget's least and greatest IREF sit equally far inside the row
CORE_CURRENT = 4.93e-6

# every rppd is one segment size, so each ratio is a segment count and the heads scale with it; sizes in um, the
# rppd in ResistorPair's parameters (length per segment). No primitive draws rhigh yet.
SIZES = {
    "ctat": {"ratio": (1, 1), "segments": 30, "width": 1.0, "length": 28.54},
    "ptat": {"ratio": (4, 18), "segments": 1, "width": 1.0, "length": 28.54},
    "rhigh": {"width": 1.0, "length": 6.46, "segments": 1},
    "mirror": {"w": 4.0, "l": 8.0, "ng": 1},
    "sink": {"w": 10.0, "l": 10.0, "ng": 2},
}

# sg13_lv_pmos units of each output of the core mirror
MIRROR_UNITS = {"core": 2, "vbg": 2, "iref": 1, "ibias": 4}


# kit figures

def kit_number(text, name, path):
    found = re.search(rf"^[+\s]*{name}\s*=\s*'?([-+0-9.eE]+)'?\s*(?:;.*)?$", text, re.M | re.I)
    if not found:
        raise KitError(f"{path} has no value for {name}")
    try:
        return float(found[1])
    except ValueError:
        raise KitError(f"{path} has no value for {name}") from None


def block(text, pattern, what, path):
    found = re.search(pattern, text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"{path} has no {what}")
    return found[0]


def emission(models=None):
    """(nf, tnf) of the npn13G2 model."""
    path = Path(models or Kit().models) / "sg13g2_hbt_mod.lib"
    subcircuit = block(read_kit_file(path), r"^\.subckt\s+npn13G2\s.*?^\.ends", "npn13G2 subcircuit", path)
    return kit_number(subcircuit, "nf", path), kit_number(subcircuit, "tnf", path)


def emission_coefficient(temp, models=None, figures=None):
    nf, tnf = figures or emission(models)
    return nf * (1 + tnf * (temp - NOMINAL))


@dataclass(frozen=True)
class ResistorModel:
    """A kit resistor on paper: sheet by corner in ohm/sq, width offset in um, each head in ohm um, and the tc of
    body and heads."""

    kind: str
    sheets: dict
    width_offset: float
    head: float
    tc1: float
    tc2: float
    head_tc1: float
    head_tc2: float

    def factor(self, temp):
        delta = temp - NOMINAL
        return 1 + self.tc1 * delta + self.tc2 * delta**2

    def head_factor(self, temp):
        delta = temp - NOMINAL
        return 1 + self.head_tc1 * delta + self.head_tc2 * delta**2

    def resistance(self, width, length, segments=1, corner="typ", temp=NOMINAL):
        """Resistance in ohm of segments in series, each width by length um."""
        body = self.sheets[corner] * length / (width + self.width_offset) * self.factor(temp)
        return segments * (body + 2 * self.head / width * self.head_factor(temp))

    def length_for(self, resistance, width, segments=1, corner="typ"):
        """Segment length in um that gives resistance in ohm at 27 C."""
        body = resistance / segments - 2 * self.head / width
        if body <= 0:
            raise ValueError(f"{resistance:.0f} ohm is below the heads of {segments} {self.kind} segments")
        return body * (width + self.width_offset) / self.sheets[corner]


def resistor_model(kind, models=None):
    models = Path(models or Kit().models)
    path = models / "cornerRES.lib"
    text = read_kit_file(path)
    sheets = {}
    for name in SHEET_CORNERS:
        section = block(text, rf"^\.lib\s+res_{name}\s*$.*?^\.endl", f"section res_{name}", path)
        sheets[name] = kit_number(section, rf"\.param\s+rsh_{kind}", path)

    path = models / "resistors_mod.lib"
    subcircuit = block(read_kit_file(path), rf"^\.subckt\s+{kind}\s.*?^\.ends", f"{kind} subcircuit", path)
    offset = re.search(r"weff\s*=\s*w\s*([-+])\s*([0-9.]+e-6)\s*$", subcircuit, re.M)
    if not offset:
        raise KitError(f"{path} has no weff of {kind}")
    width_offset = float(offset[1] + offset[2]) * 1e6 + kit_number(subcircuit, "xw", path)

    # r3_cmc takes tc2rc as zero where the kit leaves it out, and so does the paper
    head_tc2 = kit_number(subcircuit, "tc2rc", path) if re.search(r"^\+?\s*tc2rc\s*=", subcircuit, re.M) else 0.0
    return ResistorModel(kind, sheets, width_offset, kit_number(subcircuit, "rzspec", path) * 1e6,
                         kit_number(subcircuit, "tc1", path), kit_number(subcircuit, "tc2", path),
                         kit_number(subcircuit, "tc1rc", path), head_tc2)


def iref_row(limits=LIMITS):
    """(min, max, temperatures) of the iref row."""
    for spec in tomllib.loads(Path(limits).read_text())["spec"]:
        if spec["name"] == "iref":
            return spec["min"] * 1e-6, spec["max"] * 1e-6, tuple(float(temp) for temp in spec["at"]["temp"])
    raise KitError(f"{limits} has no iref row")


def corner(name):
    return {"res": "typ"} | corner_settings(name, LIMITS)


def corner_names():
    return [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["corner"]]


# npn13G2 array

def hbt_figures(hbt, temps=TEMPS, current=HBT_CURRENT):
    """{temp: (vbe, dvbe)} in V of one npn13G2 unit and of the unit against eight in parallel, each side at current
    in A of collector current with the collector on the base."""
    units = "\n".join(f"xarray{index} carray barray 0 0 npn13G2 Nx=1" for index in range(ARRAY))
    steps = "\n".join(f"set temp = {temp}\nop\nlet vbe{index} = v(bunit)\nlet dvbe{index} = v(bunit) - v(barray)\n"
                      f"print vbe{index} dvbe{index}" for index, temp in enumerate(temps))
    deck = f"""npn13G2 1:{ARRAY} at {current} A, hbt_{hbt}
.lib {Kit().models}/cornerHBT.lib hbt_{hbt}
.option seed=1
* each base follows its collector, so the current source sets the collector current alone
iunit 0 cunit {current}
eunit bunit 0 cunit 0 1
xunit cunit bunit 0 0 npn13G2 Nx=1
iarray 0 carray {current}
earray barray 0 carray 0 1
{units}
.control
{steps}
.endc
.end
"""
    names = [f"{name}{index}" for index in range(len(temps)) for name in ("vbe", "dvbe")]
    figures = simulate(deck, names)
    return {temp: (figures[f"vbe{index}"], figures[f"dvbe{index}"]) for index, temp in enumerate(temps)}


def vbe_at(vbe, current, temp, run_current=HBT_CURRENT, emission_figures=None):
    """Vbe in V moved on paper from run_current to current."""
    return vbe + emission_coefficient(temp, figures=emission_figures) * thermal_voltage(temp) * math.log(
        current / run_current)


# core on paper

def core_current(dvbe, vbe, r1, r2):
    """Branch current in A: the PTAT current through R1 and the CTAT current through R2."""
    return dvbe / r1 + vbe / r2


def core_point(figures, r1, r2, temp, emission_figures):
    """(branch current, HBT current, Vbe at that current) from the HBT run's (vbe, dvbe) at HBT_CURRENT."""
    vbe, dvbe = figures
    hbt = dvbe / r1
    moved = vbe_at(vbe, hbt, temp, emission_figures=emission_figures)
    return core_current(dvbe, moved, r1, r2), hbt, moved


def solve_core(figures, factor, current, emission_figures, low=TEMPS[0], high=TEMPS[-1]):
    """(R1, R2) in ohm at 27 C that give current at 27 C and the same current at low and high.

    figures is the typical HBT run by temperature and factor(temp) each resistor's value over its 27 C value.
    """
    run = {temp: figures[temp][0] for temp in (low, NOMINAL, high)}
    vbe = dict(run)
    for _ in range(20):
        # the branch current is linear in the two conductances once Vbe is held
        terms = {temp: (figures[temp][1] / factor(temp), vbe[temp] / factor(temp)) for temp in vbe}
        a, b = terms[NOMINAL]
        c, d = (terms[low][0] - terms[high][0]), (terms[low][1] - terms[high][1])
        determinant = a * d - b * c
        g1, g2 = current * d / determinant, -current * c / determinant
        if g1 <= 0 or g2 <= 0:
            raise ValueError("no positive R1 and R2 hold the current flat")
        vbe = {temp: vbe_at(run[temp], figures[temp][1] * g1 / factor(temp), temp,
                            emission_figures=emission_figures) for temp in vbe}
    return 1 / g1, 1 / g2


def drift_ppm(values):
    """Box drift in ppm/C of {temp: value}, against the value at 27 C."""
    span = max(values) - min(values)
    return (max(values.values()) - min(values.values())) / values[NOMINAL] / span * 1e6


def slope_ppm(values):
    low, high = min(values), max(values)
    return (values[high] - values[low]) / values[NOMINAL] / (high - low) * 1e6


# budget verdict

def judge(value, low, high):
    """(met, text) of value in A against the row's low and high."""
    if value < low:
        return False, f"missed, {(low - value) * 1e6:.3f} uA below {low * 1e6:g} uA"
    if value > high:
        return False, f"missed, {(value - high) * 1e6:.3f} uA above {high * 1e6:g} uA"
    return True, f"met, {min(value - low, high - value) * 1e6:.3f} uA inside"


def least_and_greatest(rows, key):
    """The rows of the least and the greatest key(row)."""
    if not rows:
        raise ValueError("the budget has no row")
    return min(rows, key=key), max(rows, key=key)


# drawn resistors

@dataclass(frozen=True)
class Resistors:
    """The drawn resistors on paper, each as (model, width, length, segments)."""

    rppd: ResistorModel
    rhigh: ResistorModel
    sizes: dict

    def _rppd(self, pair, side, corner, temp):
        size = self.sizes[pair]
        count = size["segments"] * size["ratio"][side]
        return self.rppd.resistance(size["width"], size["length"], count, corner, temp)

    def r1(self, corner="typ", temp=NOMINAL):
        return self._rppd("ptat", 0, corner, temp)

    def r2(self, corner="typ", temp=NOMINAL):
        return self._rppd("ctat", 0, corner, temp)

    def output(self, corner="typ", temp=NOMINAL):
        """(rppd section, rhigh section) of the VBG resistor in ohm."""
        size = self.sizes["rhigh"]
        return (self._rppd("ptat", 1, corner, temp),
                self.rhigh.resistance(size["width"], size["length"], size["segments"], corner, temp))


def resistors(sizes=SIZES, models=None):
    return Resistors(resistor_model("rppd", models), resistor_model("rhigh", models), sizes)


def resistor_pairs(sizes=SIZES):
    from .primitives.resistor_pair import ResistorPair

    return [ResistorPair(f"gw_bandgap_{name}", **sizes[name]) for name in ("ptat", "ctat")]


def unit_factor(model, size):
    """factor(temp) of one drawn segment's resistance over its value at 27 C, heads included."""
    nominal = model.resistance(size["width"], size["length"])
    return lambda temp: model.resistance(size["width"], size["length"], temp=temp) / nominal


def paper_core(drawn, figures, emission_figures, corner="typ"):
    """{temp: (branch current, HBT current, Vbe)} of the drawn core from an HBT run by temperature."""
    return {temp: core_point(point, drawn.r1(corner, temp), drawn.r2(corner, temp), temp, emission_figures)
            for temp, point in figures.items()}


def segment_length(sizes, figures, current, emission_figures, models=None):
    """The rppd segment length in um, on the 10 nm grid, that gives current at 27 C with the drawn segment counts."""
    low, high = 1.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        trial = {pair: sizes[pair] | {"length": middle} for pair in ("ptat", "ctat")}
        drawn = resistors(sizes | trial, models)
        if core_point(figures[NOMINAL], drawn.r1(), drawn.r2(), NOMINAL, emission_figures)[0] > current:
            low = middle
        else:
            high = middle
    return round(middle, 2)


def vbg_paper(drawn, currents, rhigh_fraction=None, corner="typ"):
    """{temp: VBG} in V of the branch current through the output resistor; rhigh_fraction replaces the drawn rhigh
    section by that fraction of the rppd section at 27 C."""
    values = {}
    for temp, current in currents.items():
        rppd, rhigh = drawn.output(corner, temp)
        if rhigh_fraction is not None:
            size = drawn.sizes["rhigh"]
            rhigh = rhigh_fraction * drawn.output(corner)[0] * unit_factor(drawn.rhigh, size)(temp)
        values[temp] = current * (rppd + rhigh)
    return values


def best_rhigh_fraction(drawn, currents, low=0.0, high=0.2, steps=2000):
    """The rhigh fraction of the rppd section that gives the least box drift of VBG."""
    fractions = [low + (high - low) * index / steps for index in range(steps + 1)]
    return min(fractions, key=lambda fraction: drift_ppm(vbg_paper(drawn, currents, fraction)))


# mirror and IREF output

def mirror_figures(settings, current, node, sizes=SIZES, units=MIRROR_UNITS):
    """{pin voltage: IREF in A} of the core's sg13_lv_pmos mirror and the sg13_lv_nmos IREF output.

    The core device carries current with its drain held at node in V by an ideal amplifier; its IREF copy feeds a
    diode of the sink's size, and the sink's drain is stepped over PIN_VOLTAGES.
    """
    mirror, sink = sizes["mirror"], sizes["sink"]
    pmos = lambda count: f"w={mirror['w'] * count:g}u l={mirror['l']:g}u ng={mirror['ng'] * count}"
    nmos = f"w={sink['w']:g}u l={sink['l']:g}u ng={sink['ng']}"
    low, high = PIN_VOLTAGES[0], PIN_VOLTAGES[-1]
    step = 0.01
    indices = [round((voltage - low) / step) for voltage in PIN_VOLTAGES]
    picks = "\n".join(f"let iref{index} = iref[{position}]" for index, position in enumerate(indices))
    names = [f"iref{index}" for index in range(len(PIN_VOLTAGES))]
    deck = f"""IREF output at {settings['name']}, {settings['temp']} C
.lib {Kit().models}/cornerMOSlv.lib mos_{settings['process']}
.option seed=1
.temp {settings['temp']}
vdd vdd 0 {settings['vdd']}
xcore drain gate vdd vdd sg13_lv_pmos {pmos(units['core'])}
icore drain 0 {current}
vnode node 0 {node}
eloop gate 0 drain node 1e4
.nodeset v(gate)={settings['vdd'] - 0.6} v(drain)={node}
xcopy diode gate vdd vdd sg13_lv_pmos {pmos(units['iref'])}
xdiode diode diode 0 0 sg13_lv_nmos {nmos}
xsink pin diode 0 0 sg13_lv_nmos {nmos}
vpin pin 0 {ROW_PIN}
.control
dc vpin {low} {high} {step}
let iref = -i(vpin)
{picks}
print {" ".join(names)}
.endc
.end
"""
    figures = simulate(deck, names)
    return {voltage: figures[name] for voltage, name in zip(PIN_VOLTAGES, names)}


# core check with kit devices around an ideal amplifier and mirror

def core_check(hbt, res, temps, sizes=SIZES):
    """{temp: (branch current, VBG)} of the drawn core, kit npn13G2 and rppd, ideal amplifier and mirror."""
    if not min(temps) < NOMINAL < max(temps):
        raise ValueError(f"the core check sweeps from {NOMINAL:g} C both ways, and {temps} C is on one side")
    pairs = dict(zip(("ptat", "ctat"), resistor_pairs(sizes)))
    rhigh = sizes["rhigh"]
    nodes = ["mid", *(f"h{index}" for index in range(1, rhigh["segments"])), "0"]
    sections = "\n".join(f"xh{index} {nodes[index]} {nodes[index + 1]} 0 rhigh w={rhigh['width']:g}u "
                         f"l={rhigh['length']:g}u b=0" for index in range(rhigh["segments"]))
    array = "\n".join(f"xarray{index} c c 0 0 npn13G2 Nx=1" for index in range(ARRAY))
    # each sweep starts at 27 C and carries its running state out to the end, where a lone operating point can
    # fall to the zero-current state
    sweeps = []
    for sweep, step in (("up", 1), ("down", -1)):
        end = max(temps) if step > 0 else min(temps)
        picked = [(index, round(abs(temp - NOMINAL))) for index, temp in enumerate(temps)
                  if (temp >= NOMINAL if step > 0 else temp < NOMINAL)]
        sweeps.append(f"dc temp {NOMINAL:g} {end:g} {step}\nlet core = {TRANSCONDUCTANCE:g} * (v(a) - v(b))\n"
                      + "".join(f"let core{index} = core[{position}]\nlet vbg{index} = v(vbg)[{position}]\n"
                                f"print core{index} vbg{index}\n" for index, position in picked))
    steps = "".join(sweeps)
    names = [f"{name}{index}" for index in range(len(temps)) for name in ("core", "vbg")]
    deck = f"""bandgap core, hbt_{hbt}, res_{res}
.lib {Kit().models}/cornerHBT.lib hbt_{hbt}
.lib {Kit().models}/cornerRES.lib res_{res}
.option seed=1
{pairs['ptat'].spice()}
{pairs['ctat'].spice()}
xunit a a 0 0 npn13G2 Nx=1
{array}
xptat b c vbg mid 0 gw_bandgap_ptat
xctat a 0 b 0 0 gw_bandgap_ctat
{sections}
* one ideal transconductor is the amplifier and the mirror: every branch takes the same current
ga 0 a a b {TRANSCONDUCTANCE:g}
gb 0 b a b {TRANSCONDUCTANCE:g}
gvbg 0 vbg a b {TRANSCONDUCTANCE:g}
.nodeset v(a)=0.7 v(b)=0.7 v(c)=0.64
.control
{steps}.endc
.end
"""
    figures = simulate(deck, names)
    return {temp: (figures[f"core{index}"], figures[f"vbg{index}"]) for index, temp in enumerate(temps)}


# IREF budget

@dataclass(frozen=True)
class BudgetRow:
    """One corner at one temperature; currents in A, voltages in V, iref by pin voltage."""

    corner: str
    temp: float
    settings: dict
    sheet: float
    factor: float
    vbe: float
    dvbe: float
    core: float
    iref: dict

    @property
    def figure(self):
        return self.iref[ROW_PIN]

    @property
    def mirror_error(self):
        return self.figure / (self.core * MIRROR_UNITS["iref"] / MIRROR_UNITS["core"]) - 1


def budget(drawn, runs, emission_figures, names=None, temps=None):
    """A BudgetRow for every corner at every temperature of the iref row, which signoff runs at each corner.

    Corners that differ only in temperature share their rows, under both names.
    """
    temps = temps or iref_row()[2]
    groups = {}
    for name in names or corner_names():
        settings = corner(name)
        key = tuple(sorted((field, value) for field, value in settings.items() if field not in ("name", "temp")))
        groups.setdefault(key, []).append(name)

    rows = []
    for group in groups.values():
        for temp in temps:
            settings = corner(group[0]) | {"temp": temp}
            figures = runs[settings["hbt"]][temp]
            r1, r2 = drawn.r1(settings["res"], temp), drawn.r2(settings["res"], temp)
            current, _, vbe = core_point(figures, r1, r2, temp, emission_figures)
            rows.append(BudgetRow(", ".join(group), temp, settings, drawn.rppd.sheets[settings["res"]],
                                  drawn.rppd.factor(temp), vbe, figures[1], current,
                                  mirror_figures(settings, current, vbe)))
    return rows


def sized_supply(current, units=MIRROR_UNITS):
    """Supply current in A of both core branches, the VBG branch, and IREF and IBIAS each with its diode."""
    share = {name: count / units["core"] for name, count in units.items()}
    return current * (2 + share["vbg"] + 2 * share["iref"] + 2 * share["ibias"])


# report

def table(header, rows):
    return [f"| {' | '.join(header)} |", "|---" * len(header) + "|", *(f"| {' | '.join(row)} |" for row in rows)]


def report(sizes=SIZES):
    emission_figures = emission()
    drawn = resistors(sizes)
    low, high, row_temps = iref_row()
    temps = tuple(sorted({*TEMPS, *row_temps}))
    runs = {hbt: hbt_figures(hbt, tuple(sorted({*DRIFT_TEMPS, *temps})) if hbt == "typ" else temps)
            for hbt in SHEET_CORNERS}
    pairing = {}
    for name in corner_names():
        pairing.setdefault(corner(name)["hbt"], []).append(name)

    nf, tnf = emission_figures
    lines = [f"kit: npn13G2 nf {nf:g}, tnf {tnf:g}/K"]
    for model in (drawn.rppd, drawn.rhigh):
        sheets = ", ".join(f"{corner_name} {sheet:g}" for corner_name, sheet in model.sheets.items())
        lines.append(f"kit: {model.kind} {sheets} ohm/sq, tc1 {model.tc1 * 1e6:+.0f} ppm/K, tc2 {model.tc2 * 1e6:g} "
                     f"ppm/K2, width offset {model.width_offset * 1e3:+.0f} nm, heads {model.head:g} ohm um, "
                     f"head tc1 {model.head_tc1 * 1e6:+.0f} ppm/K")

    # delta-Vbe
    rows = []
    for hbt, names in pairing.items():
        for temp in TEMPS:
            vbe, dvbe = runs[hbt][temp]
            plain = thermal_voltage(temp) * math.log(ARRAY)
            rows.append((f"{hbt} ({', '.join(names)})", f"{temp:g} C", f"{vbe * 1e3:.1f} mV", f"{dvbe * 1e3:.2f} mV",
                         f"{plain * 1e3:.2f} mV", f"{emission_coefficient(temp, figures=emission_figures):.4f}",
                         f"{emission_coefficient(temp, figures=emission_figures) * plain * 1e3:.2f} mV",
                         f"{(dvbe / plain - 1) * 100:+.2f} %"))
    lines += ["", f"npn13G2 1:{ARRAY}, {HBT_CURRENT * 1e6:g} uA of collector current a side",
              *table(("HBT", "temp", "Vbe", "delta-Vbe", "VT ln 8", "n", "n VT ln 8", "over VT ln 8"), rows)]

    # R1 and R2
    wanted = solve_core(runs["typ"], unit_factor(drawn.rppd, sizes["ptat"]), CORE_CURRENT, emission_figures)
    drawn_values = (drawn.r1(), drawn.r2())
    rows = []
    for label, pair, side, value, chosen in (("R1, PTAT", "ptat", 0, wanted[0], drawn_values[0]),
                                             ("R2, CTAT, each branch", "ctat", 0, wanted[1], drawn_values[1])):
        size = sizes[pair]
        rows.append((label, f"{value / 1e3:.2f} kohm", f"{chosen / 1e3:.2f} kohm",
                     f"{size['segments'] * size['ratio'][side]} x {size['width']:g}/{size['length']:g}"))
    lines += ["", f"core resistors, rppd at 27 C typ, for {CORE_CURRENT * 1e6:g} uA a branch, equal at "
              f"{TEMPS[0]:g} and {TEMPS[-1]:g} C",
              *table(("resistor", "wanted", "drawn", "segments x w/l um"), rows),
              f"R2/R1 wanted {wanted[1] / wanted[0]:.3f}, drawn {drawn_values[1] / drawn_values[0]:.3f}; with the "
              f"drawn segment counts {segment_length(sizes, runs['typ'], CORE_CURRENT, emission_figures):.2f} um "
              f"segments give {CORE_CURRENT * 1e6:g} uA at 27 C"]

    # branch current at tt
    core = paper_core(drawn, runs["typ"], emission_figures)
    currents = {temp: point[0] for temp, point in core.items()}
    checked = core_check("typ", "typ", DRIFT_TEMPS, sizes)
    rows = []
    for temp in TEMPS:
        current, hbt_current, vbe = core[temp]
        rows.append((f"{temp:g} C", f"{drawn.r1('typ', temp) / 1e3:.2f} kohm",
                     f"{drawn.r2('typ', temp) / 1e3:.2f} kohm", f"{hbt_current * 1e6:.3f} uA", f"{vbe * 1e3:.1f} mV",
                     f"{(current - hbt_current) * 1e6:.3f} uA", f"{current * 1e6:.3f} uA",
                     f"{checked[temp][0] * 1e6:.3f} uA"))
    lines += ["", "branch current at tt (paper; check: kit devices around an ideal amplifier and mirror)",
              *table(("temp", "R1", "R2", "PTAT", "Vbe", "CTAT", "branch", "check"), rows),
              f"slope {slope_ppm(currents):+.1f} ppm/K end to end, box {drift_ppm(currents):.1f} ppm/K over "
              f"{min(currents):g} to {max(currents):g} C; rppd tc1 {drawn.rppd.tc1 * 1e6:+.0f} ppm/K"]

    # VBG
    rppd, rhigh = drawn.output()
    best = best_rhigh_fraction(drawn, currents)
    vbg = vbg_paper(drawn, currents)
    size = sizes["rhigh"]
    rows = [(f"{temp:g} C", f"{vbg[temp]:.4f} V", f"{checked[temp][1]:.4f} V") for temp in TEMPS]
    best_length = drawn.rhigh.length_for(best * rppd, size["width"], size["segments"])
    lines += ["", f"VBG: rppd section {sizes['ptat']['ratio'][1] * sizes['ptat']['segments']} segments "
              f"{rppd / 1e3:.2f} kohm, rhigh section {size['segments']} x {size['width']:g}/{size['length']:g} "
              f"{rhigh / 1e3:.2f} kohm, {rhigh / rppd:.4f} of the rppd (least drift at {best:.4f}, "
              f"{size['segments']} x {size['width']:g}/{best_length:.2f})",
              *table(("temp", "VBG", "check"), rows),
              f"box drift {drift_ppm(vbg):.1f} ppm/C on paper, {drift_ppm({t: v[1] for t, v in checked.items()}):.1f} "
              f"ppm/C in the check, {drift_ppm(vbg_paper(drawn, currents, 0.0)):.1f} ppm/C without the rhigh section"]

    # IREF budget
    rows = budget(drawn, runs, emission_figures, temps=row_temps)
    printed = []
    for row in rows:
        settings = row.settings
        printed.append((row.corner, f"{row.temp:g} C", settings["process"], settings["res"], settings["hbt"],
                        f"{settings['vdd']:g} V", f"{row.sheet:g}", f"{(row.factor - 1) * 100:+.2f} %",
                        f"{row.vbe * 1e3:.1f} mV", f"{row.dvbe * 1e3:.2f} mV", f"{row.core * 1e6:.3f} uA",
                        f"{row.mirror_error * 100:+.2f} %",
                        *(f"{row.iref[pin] * 1e6:.3f} uA" for pin in PIN_VOLTAGES), judge(row.figure, low, high)[1]))
    mirror, sink = sizes["mirror"], sizes["sink"]
    lines += ["", f"IREF budget: sg13_lv_pmos mirror unit {mirror['w']:g}/{mirror['l']:g} ng={mirror['ng']} "
              f"({MIRROR_UNITS['core']} units a branch, {MIRROR_UNITS['iref']} for IREF), sg13_lv_nmos diode and "
              f"output {sink['w']:g}/{sink['l']:g} ng={sink['ng']}, row {low * 1e6:g} to {high * 1e6:g} uA at "
              f"{ROW_PIN:g} V",
              *table(("corner", "temp", "MOS", "res", "HBT", "supply", "rppd ohm/sq", "rppd tc", "Vbe", "delta-Vbe",
                      "branch", "mirror error", *(f"IREF {pin:g} V" for pin in PIN_VOLTAGES), "row"), printed)]
    least, greatest = least_and_greatest(rows, lambda row: row.figure)
    lines += [f"least {least.figure * 1e6:.3f} uA at {least.corner} {least.temp:g} C, greatest "
              f"{greatest.figure * 1e6:.3f} uA at {greatest.corner} {greatest.temp:g} C"]
    for pin in PIN_VOLTAGES:
        if pin == ROW_PIN:
            continue
        least, greatest = least_and_greatest(rows, lambda row: row.iref[pin])
        lines.append(f"at {pin:g} V: least {least.iref[pin] * 1e6:.3f} uA at {least.corner} {least.temp:g} C, "
                     f"greatest {greatest.iref[pin] * 1e6:.3f} uA at {greatest.corner} {greatest.temp:g} C")
    missed = [row for row in rows if not judge(row.figure, low, high)[0]]
    lines.append(f"iref row: {len(rows) - len(missed)} of {len(rows)} met" + "".join(
        f"; {row.corner} {row.temp:g} C {judge(row.figure, low, high)[1]}" for row in missed))

    # supply
    own = [(name, row) for row in rows for name in row.corner.split(", ") if corner(name)["temp"] == row.temp]
    lines += ["", "sized branches: both core branches, VBG, and IREF and IBIAS each with its diode",
              *table(("corner", "temp", "branch", "supply"),
                     [(name, f"{row.temp:g} C", f"{row.core * 1e6:.3f} uA", f"{sized_supply(row.core) * 1e6:.1f} uA")
                      for name, row in own])]
    return "\n".join(lines)


def main():
    try:
        print(report())
    except (SimulationError, KitError) as error:
        print(f"bandgap sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
