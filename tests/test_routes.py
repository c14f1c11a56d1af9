import math

import pytest

from gumwood import routes
from gumwood.sizing import thermal_voltage

TODAY = routes.Today(rin=350.0, pole=182e-12, peak=3.46e-6, sink_capacitance=110e-15, sink_area=6886.0,
                     fold_area=2554.0, vref_cold=1.099, ahead=0.1e-6, comparing=0.3e-6, later=0.6e-6,
                     transimpedance=9e3)


def test_floor_against_the_plan():
    # one sg13_lv_pmos on 20 fF and 100 ps: 2 x 2.2 mV um x sqrt(8.3 fF/um2 x 20 fF) / 100 ps
    single = 2 * 2.2e-3 * math.sqrt(8.3e-15 * 20e-15) / 100e-12
    assert routes.floor("pmos", 20e-15, 100e-12, pair=False) == pytest.approx(single)
    assert single == pytest.approx(0.567e-6, rel=1e-3)
    assert routes.floor("pmos", 20e-15, 100e-12) == pytest.approx(0.80e-6, rel=0.01)
    with pytest.raises(ValueError):
        routes.floor("pmos", 0, 100e-12)


def test_k_sigma_and_its_bound():
    # a 0.3/1 diode against a 0.15/1 cross device at 0.3 V of overdrive
    sigma = routes.ratio_sigma("nmos", (0.3, 1), (0.15, 1), 0.3)
    assert sigma == pytest.approx(math.hypot(2 * 3.9e-3 / math.sqrt(0.3) / 0.3, 2 * 3.9e-3 / math.sqrt(0.15) / 0.3))
    assert 0.08 < sigma < 0.09
    assert routes.largest_k(0.085) == pytest.approx(1 / 1.255)


@pytest.mark.parametrize("k, dropped", [(0.79, False), (0.80, True)])
def test_a_k_just_past_its_bound_is_dropped(k, dropped):
    route = routes.diode_loaded(TODAY, "pmos", 20e-15, 100e-12, k, 0.085)
    assert bool(route.dropped) == dropped
    if dropped:
        assert "latches at rest" in route.dropped


def test_today_is_the_root_sum_square_of_its_parts():
    route = routes.today_route(TODAY)
    assert route.sigma == pytest.approx(math.sqrt(0.1 ** 2 + 0.3 ** 2 + 0.6 ** 2) * 1e-6)
    assert route.dropout == pytest.approx(1.14 - 1.099)
    assert not routes.judged(route, TODAY).dropped


def test_higher_bias_by_hand():
    route = routes.higher_bias(TODAY, 2)
    capacitance = 182e-12 / 350 + 110e-15 * 3
    assert route.pole == pytest.approx(175 * capacitance)
    assert route.dropout == pytest.approx(1.14 - 1.099 - thermal_voltage(-40) * math.log(2))
    assert route.area == pytest.approx(9440 * 3)
    assert "input pole" not in route.dropped and "sinks and folds 37760 um2" in route.dropped
    fourfold = routes.higher_bias(TODAY, 4)
    assert "input pole" in fourfold.dropped and "5 uA peak" in fourfold.dropped
    assert not routes.higher_bias(TODAY, 1).dropped


def test_cascode_without_headroom_is_dropped():
    kept = routes.cascoded_sinks(TODAY, 20e-15, 0.0)
    assert kept.pole < TODAY.pole and kept.peak > TODAY.peak and not kept.dropped
    dropped = routes.cascoded_sinks(TODAY, 20e-15, 0.15)
    assert "above the 1.14 V supply" in dropped.dropped


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_current_gain_divides_the_comparing_and_later_parts(first, second):
    one, other = (routes.comparing_node(TODAY, "gain", 0.3e-6, 9e3, gain=gain) for gain in (first, second))
    larger, smaller = (one, other) if first > second else (other, one)
    assert larger.parts["comparing"] == pytest.approx(smaller.parts["comparing"] / 4)
    assert larger.parts["later"] == pytest.approx(smaller.parts["later"] / 4)
    assert larger.parts["ahead"] == smaller.parts["ahead"]
    assert larger.sigma < smaller.sigma


def test_judged_just_past_each_limit():
    route = routes.today_route(TODAY)
    assert not routes.judged(route, TODAY).dropped
    assert "input pole" in routes.judged(routes.replace(route, pole=TODAY.pole * 1.002), TODAY).dropped
    assert "5 uA peak" in routes.judged(routes.replace(route, peak=TODAY.peak * 0.998), TODAY).dropped
    assert "supply" in routes.judged(routes.replace(route, dropout=0.0), TODAY).dropped
    room = TODAY.strip - TODAY.sink_area - TODAY.fold_area
    assert not routes.judged(routes.replace(route, area=room), TODAY).dropped
    assert "strip" in routes.judged(routes.replace(route, area=room + 1), TODAY).dropped


def test_diode_loads_refer_more_as_k_rises():
    alone = routes.diode_loaded(TODAY, "pmos", 20e-15, 100e-12, 0.0, 0.085)
    fed_back = routes.diode_loaded(TODAY, "pmos", 20e-15, 100e-12, 0.5, 0.085)
    assert alone.parts["comparing"] == pytest.approx(routes.floor("pmos", 20e-15, 100e-12))
    assert fed_back.parts["comparing"] == pytest.approx(alone.parts["comparing"] * math.sqrt(1.5) / 0.5)
    assert alone.parts["later"] == pytest.approx(0.6e-6 * 9e3 / (100e-12 / 20e-15))


def test_current_gain_keeps_the_mirror_floor():
    route = routes.current_gain(TODAY, 4, "nmos", 20e-15, 50e-12)
    assert route.parts["mirror"] == pytest.approx(routes.floor("nmos", 20e-15, 50e-12))
    assert route.sigma > route.parts["mirror"]
