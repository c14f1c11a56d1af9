import math
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PAD = 0.3e-12
FWHM = 300e-12
PAPER_BIAS = 3.5e-3
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "channel.limits.toml"
OSDI = ("psp103.osdi", "r3_cmc.osdi")
KINDS = ("nmos", "pmos", "npn", "rppd")


class SimulationError(RuntimeError):
    pass


# kit mismatch coefficients

def kit_param(text, name, path):
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not found:
        raise KitError(f"{path} has no value for {name}")
    return float(found[1])


def read_kit_file(path):
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path.read_text(errors="replace")


def kit_mismatch(models=None):
    """{kind: coefficients}: delvto in V um and factuo in um per MOS device, qarea sigma per npn13G2 instance."""
    models = Path(models) if models else Kit().models
    path = models / "sg13g2_moslv_mismatch.lib"
    text = read_kit_file(path)
    found = {kind: {name: kit_param(text, f"sg13g2_lv_{kind}_{name}_mm", path) for name in ("delvto", "factuo")}
             for kind in ("nmos", "pmos")}

    path = models / "sg13g2_hbt_mod_mismatch.lib"
    subcircuit = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends", read_kit_file(path), re.M | re.S | re.I)
    qarea = subcircuit and re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([-+0-9.eE]+)\s*,", subcircuit[0])
    if not qarea:
        raise KitError(f"{path} has no qarea sigma for npn13G2")
    found["npn"] = {"qarea": float(qarea[1])}

    path = models / "resistors_mod_mismatch.lib"
    subcircuit = re.search(r"^\.subckt\s+rppd\s.*?^\.ends", read_kit_file(path), re.M | re.S | re.I)
    sheet = subcircuit and re.search(r"smm_rsh\s*=\s*([-+0-9.eE]+)", subcircuit[0])
    if not sheet:
        raise KitError(f"{path} has no smm_rsh for rppd")
    found["rppd"] = {"smm_rsh": float(sheet[1]) / 100}
    return found


# conveyor input

def thermal_voltage(temp):
    """VT in V at temp in C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


def input_resistance(ic, temp, base_term=0.0, emitter_term=0.0):
    """VT/IC in ohm, plus the rb/beta and emitter resistance terms in ohm where they are given."""
    return thermal_voltage(temp) / ic + base_term + emitter_term


def bias_for(rin, temp, base_term=0.0, emitter_term=0.0):
    """Collector current in A that gives rin in ohm."""
    if rin <= base_term + emitter_term:
        raise ValueError(f"{rin} ohm is not above the fixed terms of {base_term + emitter_term} ohm")
    return thermal_voltage(temp) / (rin - base_term - emitter_term)


def input_pole(rin, c_extra=0.0, c_pad=PAD):
    """Time constant in s of the input node."""
    return rin * (c_pad + c_extra)


def attenuated_peak(amplitude, fwhm, tau, step=0.1e-12):
    """Peak of a Gaussian pulse of the given FWHM in s after a single pole of tau in s."""
    sigma = fwhm / (2 * math.sqrt(2 * math.log(2)))
    decay = math.exp(-step / tau) if tau > 0 else 0.0

    # running form of the convolution with the pole's kernel, exact for a pulse linear within each step
    time = -8 * sigma
    before = amplitude * math.exp(-time**2 / (2 * sigma**2))
    output = peak = before
    while time < 8 * sigma:
        time += step
        sample = amplitude * math.exp(-time**2 / (2 * sigma**2))
        slope = (sample - before) / step
        output = sample - slope * tau + (output - before + slope * tau) * decay
        peak = max(peak, output)
        before = sample
    return peak


def paper_table(bias, temp=27.0):
    """(bias in A, rin in ohm, input pole in s) at the reference paper's 3.5 mA and at bias."""
    rows = []
    for current in (PAPER_BIAS, bias):
        rin = input_resistance(current, temp)
        rows.append((current, rin, input_pole(rin)))
    return rows


def vbc_forward(vref, collector):
    return vref - collector


def count_margin(peak, iref, three_sigma, overdrive):
    """What is left in uA of the attenuated peak above the highest threshold and the needed overdrive."""
    return peak - (iref + three_sigma + overdrive)


# mismatch of compared currents

def mos_pair_mismatch(kind, w, l, gm_id, mismatch):
    """Relative sigma of the current difference of a pair of devices of w by l um (w over all fingers)."""
    coefficients = mismatch[kind]
    area = math.sqrt(w * l)
    device = math.hypot(gm_id * coefficients["delvto"] / area, coefficients["factuo"] / area)
    return math.sqrt(2) * device


def rppd_pair_mismatch(w, l, mismatch):
    """Relative sigma of the difference of a pair of rppd of w by l um, from the sheet term alone."""
    return math.sqrt(2) * mismatch["rppd"]["smm_rsh"] / math.sqrt(w * l)


def npn_pair_mismatch(instances, mismatch):
    """Relative sigma of a pair of npn13G2 whose area sets a current, with separate instances a side."""
    return mismatch["npn"]["qarea"] * math.sqrt(2 / instances)


@dataclass
class Contributor:
    """One device pair in the compared path; current in uA, w and l in um, gm_id in 1/V.

    A MOS pair given a transimpedance in ohm is a voltage offset referred to the input through it, and its
    current is the one that flows in the transimpedance.
    """

    name: str
    kind: str
    current: float
    w: float = 0.0
    l: float = 0.0
    instances: int = 0
    gm_id: float = 0.0
    transimpedance: float = 0.0

    def sigma_rel(self, mismatch):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: kind {self.kind} is none of {', '.join(KINDS)}")
        if self.kind == "npn":
            if self.instances < 1:
                raise ValueError(f"{self.name}: an npn13G2 pair needs at least one instance a side")
            return npn_pair_mismatch(self.instances, mismatch)
        if self.w <= 0 or self.l <= 0:
            raise ValueError(f"{self.name}: a {self.kind} pair needs its w and l")
        if self.kind == "rppd":
            return rppd_pair_mismatch(self.w, self.l, mismatch)
        if self.transimpedance:
            offset = math.sqrt(2) * mismatch[self.kind]["delvto"] / math.sqrt(self.w * self.l)
            return offset / (self.transimpedance * self.current * 1e-6)
        return mos_pair_mismatch(self.kind, self.w, self.l, self.gm_id, mismatch)

    def sigma(self, mismatch):
        """Input-referred sigma in uA."""
        return self.current * self.sigma_rel(mismatch)


def budget_sigma(contributors, mismatch):
    """Root-sum-square sigma in uA of every contributor."""
    return math.sqrt(sum(contributor.sigma(mismatch) ** 2 for contributor in contributors))


def budget_rows(contributors, mismatch):
    """(name, current in uA, sigma_rel, 3 sigma in uA) for each contributor, as the document's table."""
    return [(contributor.name, contributor.current, contributor.sigma_rel(mismatch), 3 * contributor.sigma(mismatch))
            for contributor in contributors]


def largest_contributor(contributors, mismatch):
    if not contributors:
        raise ValueError("the budget has no contributor")
    return max(contributors, key=lambda contributor: contributor.sigma(mismatch)).name


# device figures from ngspice

def corner_settings(corner, limits=LIMITS):
    """The corner's entry in the channel limits; a dict is taken as it is."""
    if isinstance(corner, dict):
        return {"hbt": "typ"} | corner
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            return {"hbt": "typ"} | entry
    raise SimulationError(f"no corner {corner} in {limits}")


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def simulate(deck, names):
    """{name: value} of the scalars that the deck's control block prints."""
    kit = Kit()
    osdi = kit.root / "libs.tech" / "ngspice" / "osdi"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI))
        (Path(folder) / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)

    figures = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)\s*$", done.stdout, re.M)
        value = number(found[1]) if found else math.nan
        if math.isfinite(value):
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if done.returncode or missing:
        raise SimulationError(f"ngspice failed ({done.returncode}), no {', '.join(missing) or 'figure missing'}:\n"
                              f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return figures


def vbe(current, nx, corner):
    """Vbe in V of an npn13G2 of nx with current in A forced out of its emitter, collector on the base."""
    settings = corner_settings(corner)
    deck = f"""vbe of npn13G2 Nx={nx} at {current} A, {settings['name']}
.lib {Kit().models}/cornerHBT.lib hbt_{settings['hbt']}
.option seed=1
.temp {settings['temp']}
vbase base 0 0
xq1 base base emitter 0 npn13G2 Nx={nx}
isink emitter 0 {current}
.control
op
let vbe = -v(emitter)
print vbe
.endc
.end
"""
    return simulate(deck, ["vbe"])["vbe"]


def sink_current(w, l, fingers, bias, ratio, vds, corner):
    """{current in A, gm_id in 1/V, drain_capacitance in F} of an sg13_lv_nmos mirror output at vds.

    The gate comes from a diode-connected copy of w / ratio (fingers / ratio, at least one) fed by bias in A.
    """
    settings = corner_settings(corner)
    diode_fingers = max(1, round(fingers / ratio))
    frequency = 10e6
    deck = f"""sink of sg13_lv_nmos {w}/{l} ng={fingers} at {vds} V, {settings['name']}
.lib {Kit().models}/cornerMOSlv.lib mos_{settings['process']}
.option seed=1
.temp {settings['temp']}
ibias 0 gate {bias}
xdiode gate gate 0 0 sg13_lv_nmos w={w / ratio}u l={l}u ng={diode_fingers}
* the large capacitor holds the gate for the AC run, so the figure is the drain's own and not the mirror's
cgate gate 0 1u
vstep step gate dc 0
xsink drain step 0 0 sg13_lv_nmos w={w}u l={l}u ng={fingers}
vdrain drain 0 dc {vds} ac 1
.control
dc vstep -1m 1m 1m
let sink = -i(vdrain)
let current = sink[1]
let gm_id = (sink[2] - sink[0]) / 2e-3 / current
print current gm_id
ac lin 1 {frequency} {frequency}
let drain_capacitance = imag(-i(vdrain)) / (2 * pi * {frequency})
print drain_capacitance
.endc
.end
"""
    return simulate(deck, ["current", "gm_id", "drain_capacitance"])


# report

@dataclass
class Design:
    """A channel design for the report; currents in A, voltages in V, sizes in um.

    VREF is Vbe of Q1 at the bias plus vref_offset at every corner, so the emitter rests at vref_offset. The
    collector rests at Vbe of Q2, whose instances share boost_current.
    """

    bias: float
    q1_nx: int
    sink_w: float
    sink_l: float
    sink_fingers: int
    mirror_ratio: float
    mirror_current: float
    vref_offset: float
    q2_instances: int
    boost_current: float
    iref: float = 2.5e-6
    overdrive: float = 0.0
    margin_corner: str = "ss_hot"
    contributors: tuple = ()


def chosen_design():
    """The folded link of gw_channel, with the sizes of gumwood.blocks.channel."""
    from .blocks.channel import SIZES as CHOSEN

    bias = 100e-6
    fold_current = 1e6 * bias * CHOSEN["fold_over_sink"]
    rest = fold_current - 1e6 * bias
    load = CHOSEN["load"]
    # rppd sheet resistance, heads left out
    transimpedance = 260 * load["l"] / load["w"]
    return Design(
        bias=bias, q1_nx=CHOSEN["q1_nx"], sink_w=CHOSEN["sink"]["w"], sink_l=CHOSEN["sink"]["l"],
        sink_fingers=CHOSEN["sink"]["ng"], mirror_ratio=CHOSEN["ratio"], mirror_current=10e-6, vref_offset=0.27,
        q2_instances=CHOSEN["q2_instances"], boost_current=40e-6,
        contributors=(
            # fold sources in moderate inversion with about 0.3 V across them
            Contributor("fold sources", "pmos", fold_current, CHOSEN["fold"]["w"], CHOSEN["fold"]["l"], gm_id=8),
            Contributor("fold loads", "rppd", rest, load["w"], load["l"]),
            Contributor("decision pair", "pmos", rest, CHOSEN["pair"]["w"], CHOSEN["pair"]["l"],
                        transimpedance=transimpedance),
        ))


def corner_figures(design, corner, mismatch):
    settings = corner_settings(corner)
    rin = input_resistance(design.bias, settings["temp"])
    base_emitter = vbe(design.bias, design.q1_nx, corner)
    collector = vbe(design.boost_current / design.q2_instances, 1, corner)
    emitter = design.vref_offset
    sink = sink_current(design.sink_w, design.sink_l, design.sink_fingers, design.mirror_current,
                        design.mirror_ratio, emitter, corner)
    tau = input_pole(rin, sink["drain_capacitance"])
    contributors = [Contributor("emitter sinks", "nmos", design.bias * 1e6, design.sink_w, design.sink_l,
                                gm_id=sink["gm_id"]), *design.contributors]
    three_sigma = 3 * budget_sigma(contributors, mismatch)
    peak = attenuated_peak(5.0, FWHM, tau)
    vref = base_emitter + design.vref_offset
    return {"corner": corner, "temp": settings["temp"], "rin": rin, "vbe": base_emitter, "vref": vref,
            "emitter": emitter, "collector": collector, "vbc": vbc_forward(vref, collector), "sink": sink, "tau": tau,
            "peak": peak, "contributors": contributors, "three_sigma": three_sigma,
            "margin": count_margin(peak, design.iref * 1e6, three_sigma, design.overdrive * 1e6)}


def report(design=None):
    design = design or chosen_design()
    mismatch = kit_mismatch()
    lines = ["mismatch from the kit"]
    for kind in ("nmos", "pmos"):
        lines.append(f"  sg13_lv_{kind}: delvto {mismatch[kind]['delvto'] * 1e3:.2f} mV um, "
                     f"factuo {mismatch[kind]['factuo'] * 100:.2f} % um per device")
    lines.append(f"  npn13G2: qarea sigma {mismatch['npn']['qarea'] * 100:.1f} % per instance")
    lines.append(f"  rppd: sheet sigma {mismatch['rppd']['smm_rsh'] * 100:.1f} % um")

    lines += ["", "reference paper, VT/IC at 27 C with the 0.3 pF pad",
              "| bias | rin | input pole |", "|---|---|---|"]
    for current, rin, tau in paper_table(design.bias):
        lines.append(f"| {current * 1e6:.0f} uA | {rin:.2f} ohm | {tau * 1e12:.1f} ps |")

    names = [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["corner"]]
    rows = {name: corner_figures(design, name, mismatch) for name in names}
    lines += ["", f"conveyor at {design.bias * 1e6:.0f} uA, npn13G2 Nx={design.q1_nx}, VREF = Vbe + "
              f"{design.vref_offset:.2f} V, sink sg13_lv_nmos {design.sink_w:g}/{design.sink_l:g} "
              f"ng={design.sink_fingers} mirrored {design.mirror_ratio:g}:1 from {design.mirror_current * 1e6:g} uA",
              "| corner | VT | rin | Vbe | VREF | collector | VBC | sink | sink gm/Id | sink drain | input pole "
              "| 5 uA peak | 3 sigma | margin |", "|---" * 14 + "|"]
    for name, row in rows.items():
        sink = row["sink"]
        lines.append(f"| {name} | {thermal_voltage(row['temp']) * 1e3:.2f} mV | {row['rin']:.1f} ohm "
                     f"| {row['vbe']:.3f} V | {row['vref']:.3f} V | {row['collector']:.3f} V | {row['vbc']:.3f} V "
                     f"| {sink['current'] * 1e6:.1f} uA | {sink['gm_id']:.2f} /V "
                     f"| {sink['drain_capacitance'] * 1e15:.0f} fF | {row['tau'] * 1e12:.0f} ps "
                     f"| {row['peak']:.2f} uA | {row['three_sigma']:.2f} uA | {row['margin']:+.2f} uA |")

    for name, row in rows.items():
        lines += ["", f"threshold budget at {name}", "| contributor | current | sigma | 3 sigma |", "|---|---|---|---|"]
        for contributor, current, sigma_rel, three_sigma in budget_rows(row["contributors"], mismatch):
            lines.append(f"| {contributor} | {current:.1f} uA | {sigma_rel * 100:.3f} % | {three_sigma:.2f} uA |")
        lines.append(f"| total | | | {row['three_sigma']:.2f} uA |")
        lines.append(f"largest: {largest_contributor(row['contributors'], mismatch)}")

    margin = rows[design.margin_corner]
    lines += ["", f"count margin at {design.margin_corner}: {margin['peak']:.2f} uA peak less "
              f"{design.iref * 1e6:.2f} uA IREF, {margin['three_sigma']:.2f} uA 3 sigma and "
              f"{design.overdrive * 1e6:.2f} uA overdrive leaves {margin['margin']:+.2f} uA"]
    return "\n".join(lines)


def main():
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
