import pytest

from gumwood import fallback
from gumwood.blocks import bandgap
from gumwood.fallback import FallbackError
from gumwood.wrdata import WaveformError

NOMINAL = {"ptat": 0.05, "current": 2.5e-6}


def points(inputs, started):
    """Sweep points 1 mV of PTAT voltage apart, with IREF rising 0.05 uA a point."""
    return [(0.001 * index, {"inputs": value, "started": up, "current": 0.05e-6 * index})
            for index, (value, up) in enumerate(zip(inputs, started))]


@pytest.mark.parametrize("order", [1, -1])
def test_the_fall_back_point_is_the_first_input_past_the_offset(order):
    inputs = [0.0, -0.001, -0.004, -0.00601, -0.008, -0.002, 0.0]
    started = [0.1, 0.1, 0.1, 0.2, 1.0, 1.1, 1.1]
    swept = {"bare": points(inputs, started)[::order], "started": points(inputs, started)[::order]}
    found = fallback.figures(swept, NOMINAL, 0.006, 1.2)
    assert found["fallback_pct"] == pytest.approx(100 * 0.003 / 0.05)
    assert found["fallback_current_pct"] == pytest.approx(100 * 0.15 / 2.5)
    assert found["release_pct"] == pytest.approx(100 * 0.004 / 0.05)


def test_an_input_just_short_of_the_offset_is_not_a_fall_back_point():
    inputs = [0.0, -0.00599, -0.00601]
    swept = {"bare": points(inputs, [1.0] * 3), "started": points(inputs, [1.0] * 3)}
    assert fallback.figures(swept, NOMINAL, 0.006, 1.2)["fallback_pct"] == pytest.approx(4.0)


def test_a_sweep_that_never_reaches_the_offset_or_never_releases_fails():
    swept = {"bare": points([0.0, -0.001], [0.1, 0.1]), "started": points([0.0, -0.001], [0.1, 0.1])}
    with pytest.raises(FallbackError, match="inputs"):
        fallback.figures(swept, NOMINAL, 0.006, 1.2)
    swept["bare"] = points([0.0, -0.01], [0.1, 0.1])
    with pytest.raises(FallbackError, match="started"):
        fallback.figures(swept, NOMINAL, 0.006, 1.2)
    with pytest.raises(FallbackError, match="running PTAT"):
        fallback.figures(swept, {"ptat": 0.0, "current": 2.5e-6}, 0.006, 1.2)


def test_a_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        fallback.read_points(tmp_path / "core.txt")
    (tmp_path / "core.txt").write_text(" v-sweep ptat inputs\n 0.2 0.01 0.0\n")
    with pytest.raises(FallbackError, match="not the sweep"):
        fallback.read_points(tmp_path / "core.txt")


def test_the_copy_cuts_the_amplifier_from_pg_and_drops_only_the_injectors():
    text = bandgap.bandgap_spice()
    cut = fallback.opened(text)
    assert "XMA2 PGA A T" in cut and "XML2 PGA D1 VDD" in cut and "VPG VDD PG dc 0" in cut
    assert "XMIA A Y" in cut
    bare = fallback.opened(text, injectors=False)
    assert "XMIA" not in bare and "XMIN" not in bare and "XMSW" in bare
    with pytest.raises(FallbackError, match="no gw_bandgap"):
        fallback.opened(text.replace(".subckt gw_bandgap ", ".subckt other "))


def test_the_offset_is_three_sigma_of_the_pair_from_the_kit_coefficient():
    # 3 sqrt(2) 3.9 mV um / sqrt(4 um x 2 um)
    found = fallback.offset_3sigma({"w": 4, "l": 2}, {"nmos": {"delvto": 0.0039}})
    assert found == pytest.approx(3 * 2 ** 0.5 * 0.0039 / 8 ** 0.5)
    assert found == pytest.approx(0.00585, abs=1e-5)
