from ..primitives.base import TEMPLATES
from ..primitives.mos import MosMirror
from ..primitives.resistor_pair import ResistorPair

# the chosen link of doc/gw_channel.rst, sizes in um
CHOSEN = {
    "q1_nx": 4,
    "q2_instances": 2,
    "ratio": 4,
    "fold_over_sink": 1.2,
    "sink": {"w": 160, "l": 8, "ng": 4},
    "fold": {"w": 80, "l": 4, "ng": 8},
    "boost_bias": {"w": 5, "l": 0.5, "ng": 5},
    "boost_load": {"w": 8, "l": 0.5, "ng": 8},
    "common_gate": {"w": 8, "l": 0.13, "ng": 1},
    "load": {"w": 1, "l": 40},
    "clamp_driver": {"w": 2, "l": 0.13},
    "clamp_pullup": {"w": 4, "l": 0.13},
    "clamp": {"w": 40, "l": 0.13, "ng": 4},
    "bias_pmos": {"w": 4, "l": 2, "ng": 2},
    "bias_copy": {"w": 10, "l": 2, "ng": 5},
    "tail_bias": {"w": 6, "l": 2, "ng": 3},
    "tail": {"w": 8, "l": 2, "ng": 4},
    "degeneration": {"w": 0.5, "l": 40},
    "peaking": {"w": 12, "l": 12},
    "pair": {"w": 4, "l": 0.5, "ng": 1},
    "resistor_load": {"w": 1.5, "l": 60},
    "diode_load": {"w": 0.3, "l": 1},
    "cross": {"w": 0.15, "l": 1},
}


# series segments of each side of the two resistor pairs
SEGMENTS = 4


def unit(name, device):
    """MosMirror's w, l and fingers of one unit when each side of a 1:1 mirror of device is two units."""
    if device["ng"] % 2:
        raise ValueError(f"{name}: {device['ng']} fingers don't split into two units")
    return {"w": device["w"] / 2, "l": device["l"], "fingers": device["ng"] // 2}


def primitives(sizes=CHOSEN, kit=None):
    """The matched parts as library primitives: each side of a 1:1 mirror is two units, AB over BA."""
    def mirror(name, kind, device, current, apart=None):
        return MosMirror(name, kind, ratio=(1, 1), **unit(name, device), style="common centroid", apart=apart,
                         current=current, kit=kit)

    def pair(name, resistor):
        return ResistorPair(name, ratio=(1, 1), segments=SEGMENTS, width=resistor["w"],
                            length=resistor["l"] / SEGMENTS, kit=kit)

    # IN and IREF never run side by side in the sinks; currents are a unit's at rest
    return [mirror("gw_link_sinks", "nmos", sizes["sink"], 50e-6, apart=("D1", "D2")),
            mirror("gw_link_folds", "pmos", sizes["fold"], 70e-6), pair("gw_link_loads", sizes["load"]),
            mirror("gw_decision_tails", "pmos", sizes["tail"], 60e-6), pair("gw_decision_loads", sizes["resistor_load"])]


def primitive_spice(sizes=CHOSEN):
    return "\n".join(primitive.spice() for primitive in primitives(sizes))


# each bias diode drawn apart from the devices it feeds: a diode of another finger width carries another current
# density (a 40 um sink finger against an 8 um diode gave 149 uA for 98.6 uA at tt); the sink and fold diodes are
# drawn from their devices' own sizes
MIRRORED = (("tail_bias", "tail"), ("boost_bias", "boost_load"), ("bias_pmos", "bias_copy"))


def finger(device):
    return device["w"] / device.get("ng", 1)


def check_fingers(sizes=CHOSEN):
    """Each bias diode is drawn in the finger of the devices it feeds; the sink and fold diodes are 1:ratio copies."""
    for device in ("sink", "fold"):
        if sizes[device]["ng"] % sizes["ratio"]:
            raise ValueError(f"{device} has {sizes[device]['ng']} fingers, not a multiple of {sizes['ratio']}")
    for diode, device in MIRRORED:
        if abs(finger(sizes[diode]) - finger(sizes[device])) > 1e-9 or sizes[diode]["l"] != sizes[device]["l"]:
            raise ValueError(f"{diode} has fingers of {finger(sizes[diode]):g}/{sizes[diode]['l']:g} um, "
                             f"{device} of {finger(sizes[device]):g}/{sizes[device]['l']:g} um")


def link_spice(sizes=CHOSEN):
    """The primitives' subcircuits, then gw_link_bias, the two conveyors, gw_decision and gw_link."""
    check_fingers(sizes)
    return TEMPLATES.get_template("channel_link.spice.j2").render(study=False, primitives=primitive_spice(sizes),
                                                                  **sizes)
