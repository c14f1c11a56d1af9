import pytest

from gumwood import area

CELL = """
* a pair placed twice, an rppd, a cap_cmim and an npn13G2
.subckt pair A B VSS
XM1 A A VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2 B A VSS VSS sg13_lv_nmos w=4u
+ l=0.5u ng=2
.ends pair
.subckt top A B C VSS
XP1 A B VSS pair
XP2 B C VSS pair
XR A B VSS rppd w=0.5u l=10u
XC A B cap_cmim w=5u l=5u
XQ C A VSS VSS npn13G2 Nx=4
.ends top
"""


def test_every_placement_counts_its_devices():
    # worked out from the sizes: (2 x 0.5 + 4 x 0.5) um2 a pair, placed twice; 5 um2 of rppd; 25 um2 of cap_cmim
    found = area.device_area(CELL, "top")
    assert (found.mos, found.rppd, found.cmim, found.npn) == (pytest.approx(6.0), pytest.approx(5.0),
                                                               pytest.approx(25.0), 1)
    assert found.total == pytest.approx(36.0)
    assert area.device_area(CELL, "pair").mos == pytest.approx(3.0)


@pytest.mark.parametrize("text, message", [
    (CELL.replace("w=4u", "w=x4u"), "is not a length"),
    (CELL.replace(" w=4u", ""), "without w or l"),
    (CELL.replace("XP2 B C VSS pair", "XP2 B C VSS nokit_cell"), "neither a device nor a subcircuit"),
    (CELL.replace("XM1 A A VSS VSS", "XM1 A A VSS VSS pair\nXM0 A A VSS VSS"), "pair places itself"),
    ("+ w=1u\n", "continuation line with nothing before it"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(area.AreaError, match=message):
        area.device_area(text, "top" if ".subckt" in text else "pair")


def test_a_missing_top_cell_fails():
    with pytest.raises(area.AreaError, match="no subcircuit gw_channel"):
        area.device_area(CELL, "gw_channel")
