from dataclasses import dataclass, field

from . import channel


@dataclass(frozen=True)
class Variant:
    """A decision path that the decision study draws beside today's gw_channel; sizes in um."""

    name: str
    route: str
    sizes: dict = field(default_factory=lambda: channel.SIZES)
    comparator: dict = field(default_factory=lambda: channel.COMPARATOR)
    options: dict = field(default_factory=dict)

    def netlist(self):
        return channel.channel_spice(self.sizes, self.comparator, self.options)


# the specification's decision stage: diode loads of 6/0.5 at the tails' 50 uA a side, beside a cross-coupled pair
# of k = 0.75 (4.5/0.5), with the rppd loads and the peaking capacitor gone
DIODE_LOADED = channel.SIZES | {"diode_load": {"w": 6, "l": 0.5}, "cross": {"w": 4.5, "l": 0.5}}

# the reference paper's self-biased buffer in its complement, a PMOS pair for the decision stage's low outputs
SELF_BIASED = channel.COMPARATOR | {"buffer": {"self_biased": {
    "top": {"w": 8, "l": 0.13, "ng": 2}, "pair": {"w": 8, "l": 0.13, "ng": 2},
    "load": {"w": 2, "l": 0.13}, "bottom": {"w": 4, "l": 0.13}}}}

VARIANTS = (
    Variant("diode loaded", "diode loads beside a cross-coupled pair of k = 0.75, no rppd load, no peaking",
            DIODE_LOADED, options={"decision": "diode_loaded"}),
    Variant("self-biased buffers", "today's decision stage behind two self-biased buffers",
            comparator=SELF_BIASED),
    Variant("diode loaded, self-biased buffers", "both", DIODE_LOADED, SELF_BIASED, {"decision": "diode_loaded"}),
)
