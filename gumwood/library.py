from .primitives.cap_array import CapArray
from .primitives.mos import CrossPair, MosMirror
from .primitives.npn_array import NpnArray
from .primitives.resistor_pair import ResistorPair
from .primitives.rings import GuardRing


def cells(kit=None):
    """The primitives' test cells, as signed off in signoff/primitives.toml; the two sink cells hold the channel's
    emitter sinks in the units that gumwood.blocks.link draws them in."""
    from .blocks.channel import SIZES
    from .blocks.link import unit

    sink = unit("gw_nsink_1x1", SIZES["sink"])
    return [
        NpnArray("gw_npn_1x1", ratio=(1, 1), kit=kit),
        NpnArray("gw_npn_1x8", ratio=(1, 8), kit=kit),
        GuardRing("gw_ring_sub", "substrate", kit=kit),
        GuardRing("gw_ring_nwell", "nwell", kit=kit),
        MosMirror("gw_nmirror_1x1", "nmos", ratio=(1, 1), style="common centroid", kit=kit),
        MosMirror("gw_nmirror_1x4", "nmos", ratio=(1, 4), kit=kit),
        MosMirror("gw_pmirror_1x2", "pmos", ratio=(1, 2), kit=kit),
        CrossPair("gw_ncross", "nmos", kit=kit),
        CrossPair("gw_pcross", "pmos", kit=kit),
        CapArray("gw_cmim_1x1", ratio=(1, 1), side=4, width=5.0, length=5.0, kit=kit),
        ResistorPair("gw_rppd_1x1", ratio=(1, 1), segments=2, width=1.0, length=4.0, kit=kit),
        ResistorPair("gw_rppd_1x4", ratio=(1, 4), segments=1, width=1.0, length=4.0, kit=kit),
        MosMirror("gw_nsink_1x1", "nmos", ratio=(1, 1), **sink, style="common centroid", apart=("D1", "D2"),
                  current=100e-6, kit=kit),
        MosMirror("gw_nsink_1x1_row", "nmos", ratio=(1, 1), **sink, apart=("D1", "D2"), current=100e-6, kit=kit),
    ]
