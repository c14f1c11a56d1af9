from ..primitives.base import TEMPLATES
from ..primitives.cap_array import CapArray
from ..primitives.resistor_pair import ResistorPair
from . import link

PORTS = ("VDD", "VSS", "IN", "IREF", "VREF", "IBIAS", "OUT")

# the link study's decision stage resized, so that a 5 uA pulse takes OP 15 to 40 mV above OM, the swing the
# buffers need; sizes in um
SIZES = link.CHOSEN | {
    "tail": {"w": 24, "l": 2, "ng": 12},
    "pair": {"w": 8, "l": 0.13, "ng": 2},
    "degeneration": {"w": 0.5, "l": 30},
    "peaking": {"w": 7, "l": 7},
    "resistor_load": {"w": 1.5, "l": 21.6},
}

# the clamp split in two (doc/gw_channel.rst, repair of the decision path): a small clamp mirrored 1.25:1 from a
# diode on k, and the study's 40 um clamp behind an inverter that trips only near VDD; the common gate sits in a
# well of its own on C, which lowers its threshold and keeps Q2 out of saturation at rest at ss_hot. A stronger
# clamp drives C past its rest after a large pulse, and with DR filtered the ring counts a second time (Noise). With
# the driver of 2 um and the diode of 6 um the 5 uA pulse after a 125 uA pulse is still counted on its own at ff,
# 1.26 V, 125 C with IBIAS from 8.8 to 12.2 uA (doc/gw_channel.rst, the Ports table)
SIZES |= {
    "common_gate": link.CHOSEN["common_gate"] | {"own_well": True},
    "clamp_driver": {"w": 2, "l": 0.13},
    "clamp_pullup": {"w": 0.5, "l": 0.5},
    "clamp_diode": {"w": 6, "l": 0.13},
    "clamp": {"w": 7.5, "l": 0.13, "ng": 2},
    "deep_clamp_driver": {"w": 0.2, "l": 1},
    "deep_clamp_pullup": {"w": 4, "l": 0.13},
    "deep_clamp": link.CHOSEN["clamp"],
}

# the emitter sinks at 3/8 of the link study's length and width, the same W/L in the same four fingers: their
# induced gate noise grows with the gate area, and their drain capacitance slows the input pole; a smaller gate
# widens their share of the threshold's spread (doc/gw_channel.rst, Noise)
SIZES |= {"sink": {"w": 60, "l": 3, "ng": 4}}

# fold sources of 40/2, a quarter of the link study's gate in the same eight fingers at the same W/L, with a cap_cmim
# of 4.5 x 4.5 um from each collector to VDD: the capacitance on C raises the noise at DD - DR, and the smaller folds
# alone lose tailed 5 uA pulses at ss_hot (doc/gw_channel.rst, Noise)
SIZES |= {"fold": {"w": 40, "l": 2, "ng": 8}, "collector_cap": {"w": 4.5, "l": 4.5}}

# DR's filter, 0.95 pF of cap_cmim to VSS from the kit's typical area and perimeter terms: the reference conveyor
# carries only the 2.5 uA of IREF, so the noise of its fold, sink and devices, about half of the channel's, is
# filtered above about 15 MHz, while DD carries the pulse (doc/gw_channel.rst, Noise)
FILTER = {"side": 2, "width": 12.5, "length": 12.5}

# buffers, output stage and inverter chain; each tail is a number of 4/2 pieces, each two 2/2 fingers of the VBT
# diode
TAIL_FINGER = {"w": 2, "l": 2}
COMPARATOR = {
    "buffer": {"tail": 9, "pair": {"w": 8, "l": 0.13, "ng": 2}, "load": {"w": 1, "l": 12}},
    "output": {"tail": 11, "pair": {"w": 8, "l": 0.13, "ng": 2}, "mirror": {"w": 2.5, "l": 0.26}},
    "inverters": [{"n": 2, "p": 2}, {"n": 2, "p": 4}],
}

# 2 pF of cap_cmim from VREF to VSS
DECOUPLING = {"side": 4, "width": 9.2, "length": 9.2}


def primitives(sizes=SIZES, comparator=COMPARATOR, kit=None):
    decoupling = CapArray("gw_channel_decap", ratio=(1, 1), kit=kit, **DECOUPLING)
    filtering = CapArray("gw_reference_filter", ratio=(1, 1), kit=kit, **FILTER)
    load = comparator["buffer"].get("load")
    if load is None:
        return link.primitives(sizes, kit) + [decoupling, filtering]
    loads = ResistorPair("gw_buffer_loads", ratio=(1, 1), segments=link.SEGMENTS, width=load["w"],
                         length=load["l"] / link.SEGMENTS, kit=kit)
    return link.primitives(sizes, kit) + [loads, decoupling, filtering]


def channel_spice(sizes=SIZES, comparator=COMPARATOR, variant=None):
    """Every subcircuit of gw_channel, then gw_channel itself; a variant of the decision study names its decision
    stage in variant and its buffers in comparator."""
    link.check_fingers(sizes)
    if link.finger(sizes["tail_bias"]) != TAIL_FINGER["w"] or sizes["tail_bias"]["l"] != TAIL_FINGER["l"]:
        raise ValueError(f"the buffers' tails are drawn in 2/2 fingers, and tail_bias has fingers of "
                         f"{link.finger(sizes['tail_bias']):g}/{sizes['tail_bias']['l']:g} um")
    primitive_spice = "\n".join(primitive.spice() for primitive in primitives(sizes, comparator))
    return TEMPLATES.get_template("channel.spice.j2").render(study=False, primitives=primitive_spice, ports=PORTS,
                                                            comparator=comparator, variant=variant or {}, **sizes)


def write(folder, sizes=SIZES):
    path = folder / "gw_channel.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(channel_spice(sizes))
    return path
