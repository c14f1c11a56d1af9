from .primitives.npn_array import NpnArray
from .primitives.resistor_pair import ResistorPair
from .primitives.rings import GuardRing


def cells(kit=None):
    """The primitives' test cells, as signed off in signoff/primitives.toml."""
    return [
        NpnArray("gw_npn_1x1", ratio=(1, 1), kit=kit),
        NpnArray("gw_npn_1x8", ratio=(1, 8), kit=kit),
        GuardRing("gw_ring_sub", "substrate", kit=kit),
        GuardRing("gw_ring_nwell", "nwell", kit=kit),
        ResistorPair("gw_rppd_1x1", ratio=(1, 1), segments=2, width=1.0, length=4.0, kit=kit),
        ResistorPair("gw_rppd_1x4", ratio=(1, 4), segments=1, width=1.0, length=4.0, kit=kit),
    ]
