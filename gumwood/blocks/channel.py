from ..primitives.base import TEMPLATES
from ..primitives.cap_array import CapArray
from . import link

PORTS = ("VDD", "VSS", "IN", "IREF", "VREF", "IBIAS", "OUT")

# comparator after the link, sizes in um
COMPARATOR = {
    "first": {"tail": {"w": 20, "l": 0.13}, "pair": {"w": 4, "l": 0.13}, "load": {"w": 2, "l": 0.25},
              "sink": {"w": 10, "l": 0.13}},
    "second": {"tail": {"w": 20, "l": 0.13}, "pair": {"w": 4, "l": 0.13}, "load": {"w": 4, "l": 0.13},
               "sink": {"w": 10, "l": 0.13}},
    "inverters": [{"n": 1, "p": 2}, {"n": 2, "p": 4}],
}

# 2 pF of cap_cmim from VREF to VSS
DECOUPLING = {"side": 4, "width": 9.2, "length": 9.2}


def primitives(sizes=link.CHOSEN, kit=None):
    decoupling = CapArray("gw_channel_decap", ratio=(1, 1), kit=kit, **DECOUPLING)
    return link.primitives(sizes, kit) + [decoupling]


def channel_spice(sizes=link.CHOSEN, comparator=COMPARATOR):
    """Every subcircuit of gw_channel, then gw_channel itself."""
    link.check_fingers(sizes)
    primitive_spice = "\n".join(primitive.spice() for primitive in primitives(sizes))
    return TEMPLATES.get_template("channel.spice.j2").render(study=False, primitives=primitive_spice, ports=PORTS,
                                                            comparator=comparator, **sizes)


def write(folder, sizes=link.CHOSEN):
    path = folder / "gw_channel.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(channel_spice(sizes))
    return path
