from .. import bandgap_sizing
from ..primitives.base import TEMPLATES
from ..primitives.mos import MosMirror
from ..primitives.npn_array import NpnArray
from ..primitives.resistor_pair import ResistorPair

PORTS = ("VDD", "VSS", "VREF", "IREF", "IBIAS", "VBG")

# the resistors of gumwood.bandgap_sizing, each a count of one rppd segment: R1 in a pair of its own, the two R2,
# and the VBG branch's rppd section split at TAP, the replica's target; sizes in um
SEGMENT = {name: bandgap_sizing.SIZES["ctat"][name] for name in ("width", "length")}
SIZES = {
    "ptat_units": bandgap_sizing.SIZES["ptat"]["ratio"][0],
    "ctat_units": bandgap_sizing.SIZES["ctat"]["segments"],
    "tap_units": (10, 8),
    "rhigh": {"w": bandgap_sizing.SIZES["rhigh"]["width"], "l": bandgap_sizing.SIZES["rhigh"]["length"]},
    "core_pmos": {"w": 1, "l": 2},
    "diode_nmos": {"w": 5, "l": 10},
    "core_pair": {"w": 4, "l": 2},
    "core_load": {"w": 1, "l": 2},
    "compensation": {"w": 20, "l": 20},
    "vref_pair": {"w": 4, "l": 1},
    "vref_load": {"w": 2, "l": 2},
    "output": {"w": 10, "l": 0.5},
    "reservoir": {"w": 200, "l": 100},
    "sense_units": 4,
    "sense_pmos": {"w": 1, "l": 2},
    "weak": {"w": 0.15, "l": 80},
    "injector": {"w": 0.15, "l": 2},
}


def primitives(sizes=SIZES, kit=None):
    """The matched parts: the 1:8 array, the rppd rows, the PMOS copies of the core current and the NMOS outputs."""
    def rows(name, a, b):
        return ResistorPair(name, ratio=(a, b), segments=1, kit=kit, **SEGMENT)

    def pmos(name, ratio):
        device = sizes["core_pmos"]
        return MosMirror(name, "pmos", ratio=ratio, w=device["w"], l=device["l"], fingers=1, style="common centroid",
                         current=5e-6, kit=kit)

    def nmos(name, ratio, pattern):
        device = sizes["diode_nmos"]
        return MosMirror(name, "nmos", ratio=ratio, w=device["w"], l=device["l"], fingers=1, pattern=pattern,
                         current=2.5e-6, kit=kit)

    return [
        NpnArray("gw_bandgap_array", ratio=(1, 8), kit=kit),
        rows("gw_bandgap_ctat", sizes["ctat_units"], sizes["ctat_units"]),
        rows("gw_bandgap_ptat", sizes["ptat_units"] // 2, sizes["ptat_units"] // 2),
        rows("gw_bandgap_vbg", *sizes["tap_units"]),
        pmos("gw_bandgap_core_copies", (1, 1)),
        pmos("gw_bandgap_copies", (1, 1)),
        nmos("gw_bandgap_outputs", (2, 4), ["BAB", "BAB"]),
        nmos("gw_bandgap_sinks", (1, 2), ["BAB"]),
        nmos("gw_bandgap_standing", (4, 2), ["AABBAA"]),
    ]


def bandgap_spice(sizes=SIZES):
    """Every subcircuit of gw_bandgap, then gw_bandgap itself."""
    primitive_spice = "\n".join(primitive.spice() for primitive in primitives(sizes))
    return TEMPLATES.get_template("bandgap.spice.j2").render(primitives=primitive_spice, ports=PORTS, **sizes)


def write(folder, sizes=SIZES):
    path = folder / "gw_bandgap.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bandgap_spice(sizes))
    return path
