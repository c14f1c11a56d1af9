"""The decision path's routes of the decision study's second round, each drawn in recorded attempts beside today's
gw_channel, which renders as before. Sizes in um."""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import channel


@dataclass(frozen=True)
class Variant:
    """One attempt at a route: the channel's sizes and comparator with the route's changes, and the template's options
    (decision: "diode_loaded" drops the rppd loads of the decision stage; peaking: keeps or drops its capacitor;
    limiter and ceiling: see channel_link.spice.j2)."""

    name: str
    route: str
    note: str
    sizes: dict = field(default_factory=lambda: channel.SIZES)
    comparator: dict = field(default_factory=lambda: channel.COMPARATOR)
    options: dict = field(default_factory=dict)

    @property
    def slug(self):
        return re.sub(r"[^a-z0-9]+", "_", self.name.lower()).strip("_")

    def netlist(self):
        return channel.channel_spice(self.sizes, self.comparator, self.options)


DIODE = "diode-loaded decision stage"
BUFFERS = "self-biased buffers"
BOUNDED = "bounded D nodes"
ROUTES = (DIODE, BUFFERS, BOUNDED)

DIODE_LOADED = {"decision": "diode_loaded"}
PEAKED = DIODE_LOADED | {"peaking": True}

# the specification's decision stage: the decision pair's currents into diode loads beside a cross-coupled pair of
# k times their width, with the rppd loads gone
DIODE_1 = channel.SIZES | {"diode_load": {"w": 6, "l": 0.5}, "cross": {"w": 4.5, "l": 0.5}}
DIODE_2 = channel.SIZES | {"degeneration": {"w": 0.5, "l": 4}, "diode_load": {"w": 3, "l": 0.5},
                           "cross": {"w": 2.25, "l": 0.5}}
DIODE_3 = channel.SIZES | {"degeneration": {"w": 2, "l": 0.5}, "diode_load": {"w": 3, "l": 0.5},
                           "cross": {"w": 1.5, "l": 0.5}}
DIODE_4 = channel.SIZES | {"diode_load": {"w": 3, "l": 0.5}, "cross": {"w": 1.5, "l": 0.5}}
DIODE_5 = DIODE_4 | {"tail": {"w": 12, "l": 2, "ng": 6}}

# the reference paper's self-biased buffer: first a half with a PMOS pair and NMOS loads, then its Figure 7, an NMOS
# and a PMOS pair on the same inputs with both tails driven from the bias node
SELF_BIASED_PMOS = {"top": {"w": 8, "l": 0.13, "ng": 2}, "pair": {"w": 8, "l": 0.13, "ng": 2},
                    "load": {"w": 2, "l": 0.13}, "bottom": {"w": 4, "l": 0.13}}
SELF_BIASED_LONG_TAILS = {"top": {"w": 8, "l": 0.26, "ng": 2}, "pair": {"w": 8, "l": 0.13, "ng": 2},
                          "nmos_pair": {"w": 4, "l": 0.13}, "bottom": {"w": 4, "l": 0.26}}
SELF_BIASED = {"top": {"w": 8, "l": 0.13, "ng": 2}, "pair": {"w": 8, "l": 0.13, "ng": 2},
               "nmos_pair": {"w": 4, "l": 0.13}, "bottom": {"w": 4, "l": 0.13}}

# the decision stage with smaller diodes, whose outputs sit near the middle of the supply, where Figure 7's two pairs
# both conduct
DIODE_MIDDLE = DIODE_4 | {"diode_load": {"w": 1.5, "l": 0.5}, "cross": {"w": 0.75, "l": 0.5}}

# one clamp on each collector in place of the stepped pair: the mirrored clamp grown to carry 1.25 mA alone
DEEP = ("deep_clamp", "deep_clamp_driver", "deep_clamp_pullup")
ONE_CLAMP = {name: size for name, size in channel.SIZES.items() if name not in DEEP} | {
    "clamp": {"w": 40, "l": 0.13, "ng": 8}}
LIMITER = {"tail": 1, "w": 2, "l": 0.5}
CEILING = {"w": 1, "l": 0.13}

# diode loaded 4 built into gw_channel rests its decision outputs 0.2 V higher than the rppd loads did, which leaves
# the first buffer's tail little room at 1.14 V; three resizings that lower that rest or shorten the stage's pole
DIODE_6 = DIODE_4 | {"diode_load": {"w": 5, "l": 0.5}, "cross": {"w": 2.5, "l": 0.5}}
DIODE_7 = DIODE_4 | {"tail": {"w": 12, "l": 2, "ng": 6}, "cross": {"w": 0.75, "l": 0.5}}
DIODE_8 = DIODE_4 | {"diode_load": {"w": 3, "l": 0.26}, "cross": {"w": 1.5, "l": 0.26}}

ATTEMPTS = (
    Variant("diode loaded 1", DIODE, "diode loads 6/0.5 at the tails' current, cross pair k = 0.75, today's "
            "degeneration, no peaking capacitor", DIODE_1, options=DIODE_LOADED),
    Variant("diode loaded 2", DIODE, "degeneration cut to 0.5/4 for gain, diodes 3/0.5, k = 0.75, no peaking "
            "capacitor", DIODE_2, options=DIODE_LOADED),
    Variant("diode loaded 3", DIODE, "the pair's sources joined by a 2/0.5 rppd, k = 0.5, no peaking capacitor",
            DIODE_3, options=DIODE_LOADED),
    Variant("diode loaded 4", DIODE, "today's degeneration and peaking capacitor, diodes 3/0.5, k = 0.5", DIODE_4,
            options=PEAKED),
    Variant("diode loaded 5", DIODE, "diode loaded 4 with the decision tails halved to 45 uA a side, so the diodes "
            "carry half the current whose mismatch they refer", DIODE_5, options=PEAKED),
    Variant("self-biased 1", BUFFERS, "halves with a PMOS pair into NMOS loads, both tails on the bias node, behind "
            "today's decision stage", comparator=channel.COMPARATOR | {"buffer": {"self_biased": SELF_BIASED_PMOS}}),
    Variant("self-biased 2", BUFFERS, "halves of Figure 7, an NMOS and a PMOS pair, tails of 0.26 um, behind today's "
            "decision stage", comparator=channel.COMPARATOR | {"buffer": {"self_biased": SELF_BIASED_LONG_TAILS}}),
    Variant("self-biased 3", BUFFERS, "halves of Figure 7 behind a diode-loaded stage whose outputs sit near mid "
            "supply, and a third half as the output stage", DIODE_MIDDLE,
            channel.COMPARATOR | {"buffer": {"self_biased": SELF_BIASED}, "output": {"self_biased": True}}, PEAKED),
    Variant("bounded 1", BOUNDED, "one clamp of 40/0.13 in place of the stepped pair, a limiter of two PMOS diodes "
            "on one tail finger across the D nodes, no peaking capacitor", ONE_CLAMP,
            options={"peaking": False, "limiter": LIMITER}),
    Variant("bounded 2", BOUNDED, "diode loaded 4 with the limiter across the D nodes", DIODE_4,
            options=PEAKED | {"limiter": LIMITER}),
    Variant("bounded 3", BOUNDED, "bounded 2 with a ceiling on each D node as well, an NMOS diode of 1/0.13 that "
            "conducts only above the node's rest, so both signs are bounded", DIODE_4,
            options=PEAKED | {"limiter": LIMITER, "ceiling": CEILING}),
    Variant("diode loaded 6", DIODE, "diode loaded 4 with diode loads of 5/0.5 and a cross pair of 2.5/0.5, k = 0.5, "
            "so that the decision outputs rest lower", DIODE_6, options=PEAKED),
    Variant("diode loaded 7", DIODE, "diode loaded 4 with the decision tails halved and k = 0.25, the least current "
            "in the loads and the least regeneration", DIODE_7, options=PEAKED),
    Variant("diode loaded 8", DIODE, "diode loaded 4 with its diode loads and cross pair at 0.26 um, more "
            "transconductance at the same current", DIODE_8, options=PEAKED),
)


def named(slug):
    found = {variant.slug: variant for variant in ATTEMPTS}
    if slug not in found:
        raise KeyError(f"no variant {slug}; the variants are {', '.join(found)}")
    return found[slug]


# the best attempt of each route, run through the whole decision study
STUDIED = tuple(named(slug) for slug in ("diode_loaded_4", "self_biased_3", "bounded_3"))

# the chosen route and its resizings, run beside today's channel on the benches of the rows it must keep
IN_CHANNEL = tuple(named(slug) for slug in ("diode_loaded_4", "diode_loaded_6", "diode_loaded_7", "diode_loaded_8"))


# the decision path's nodes, which the attempts' rest voltages name
NODES = ("xdut.dd", "xdut.dr", "xdut.op", "xdut.om", "xdut.b1p", "xdut.b1m", "xdut.b2p", "xdut.b2m", "xdut.b3", "out")


class RestError(RuntimeError):
    pass


def rest(netlist, corner, folder, nodes=NODES):
    """{node: voltage} at rest with no input, from the kit's corner sections, with neither .nodeset nor .ic; corner is
    an entry of gumwood.budget.corners()."""
    from ..budget import spiceinit
    from ..kit import Kit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Kit().models
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    deck = "\n".join([
        f"operating point at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option rshunt=1e12 gmin=1e-14",
        f".temp {corner['temp']}",
        ".include cells.spice",
        f"Vdd vdd 0 {corner['vdd']}",
        "Ivbe vdd vbe 100u", "XQVBE vbe vbe 0 0 npn13G2 Nx=4", "Evref vref offset vbe 0 1", "Voffset offset 0 0.27",
        "Iref iref 0 2.5u", "Ibias ibias 0 10u", "Cin in 0 0.3p", "Iin in 0 0", "Cout out 0 20f",
        "XDUT vdd 0 in iref vref ibias out gw_channel",
        ".control", "op", *(f"print v({node})" for node in nodes), ".endc", ".end", ""])
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(netlist)
    (folder / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^v\(([\w.]+)\)\s*=\s*(\S+)$", done.stdout, re.M)}
    if done.returncode or set(found) != set(nodes):
        raise RestError(f"no operating point at {corner['name']} (exit {done.returncode}): "
                        f"{(done.stdout + done.stderr)[-600:]}")
    return found
