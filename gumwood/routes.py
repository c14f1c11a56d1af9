import math
from dataclasses import dataclass, replace

from .sizing import FWHM, attenuated_peak, thermal_voltage

# kit mismatch of a device's threshold in V um, and the gate capacitance in F/um2
PELGROM = {"pmos": 2.2e-3, "nmos": 3.9e-3}
OXIDE = 8.3e-15
SUPPLY = 1.14
COLD = -40.0
PULSE = 5e-6


@dataclass(frozen=True)
class Today:
    """The channel as measured at one corner.

    rin, pole and peak are the input node and the 5 uA peak at Q1's collector at ss_hot; vref_cold is VREF at
    ss_cold; stages holds each stage's threshold sigma in A from the sensitivity budget, in signal order, and
    later is the sigma of every stage after the first comparing node together. transimpedance is what turns an
    input current into the voltage that the first stage after the comparing node sees, in ohm. Areas are the
    drawn primitives' in um2.
    """

    rin: float
    pole: float
    peak: float
    sink_capacitance: float
    sink_area: float
    fold_area: float
    vref_cold: float
    ahead: float
    comparing: float
    later: float
    transimpedance: float
    strip: float = 130.0 * 245.0


@dataclass(frozen=True)
class Route:
    name: str
    pole: float
    peak: float
    area: float
    dropout: float
    sigma: float
    parts: dict
    note: str = ""
    k: float | None = None
    k_sigma: float | None = None
    dropped: str = ""

    @property
    def k_bound(self):
        """k (1 + 3 sigma of k); below one, no sample latches at rest."""
        return None if self.k is None else self.k * (1 + 3 * self.k_sigma)


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


def floor(kind, capacitance, time, pair=True):
    """Least current in A that a device (or a pair) of the best gate area refers on a node of its own capacitance
    and time constant: 2 A sqrt(Cox Cpar) / tau, reached at Cox W L = Cpar."""
    if capacitance <= 0 or time <= 0:
        raise ValueError("a node needs a capacitance and a time constant above zero")
    single = 2 * PELGROM[kind] * math.sqrt(OXIDE * capacitance) / time
    return single * math.sqrt(2) if pair else single


def ratio_sigma(kind, diode, cross, overdrive):
    """Relative sigma of k, the cross device's current over the diode's, each (w, l) in um in strong inversion."""
    def device(size):
        return 2 * PELGROM[kind] / math.sqrt(size[0] * size[1]) / overdrive
    return math.hypot(device(diode), device(cross))


def largest_k(sigma):
    """The largest k whose 3 sigma sample stays below one."""
    if sigma < 0:
        raise ValueError("a sigma below zero")
    return 1 / (1 + 3 * sigma)


def today_route(today):
    parts = {"ahead": today.ahead, "comparing": today.comparing, "later": today.later}
    return Route("today", today.pole, today.peak, 0.0, SUPPLY - today.vref_cold, root_sum_square(parts.values()),
                 parts, note="as measured")


def higher_bias(today, scale):
    """The conveyors at scale times the bias, sinks and folds grown as the square of the current to hold their share
    of the threshold, their drain capacitance with their width at the same length."""
    capacitance = today.pole / today.rin
    grown = capacitance + today.sink_capacitance * (scale ** 2 - 1)
    pole = today.rin / scale * grown
    vref = today.vref_cold + thermal_voltage(COLD) * math.log(scale)
    route = replace(today_route(today), name=f"bias x{scale:g}", pole=pole, peak=attenuated_peak(PULSE, FWHM, pole),
                    area=(today.sink_area + today.fold_area) * (scale ** 2 - 1), dropout=SUPPLY - vref,
                    note=f"{100 * scale:g} uA a conveyor")
    return judged(route, today)


def cascoded_sinks(today, cascode_capacitance, headroom):
    """The sinks behind an NMOS cascode: the emitter sees the cascode's source, and sits headroom higher."""
    pole = today.rin * (today.pole / today.rin - today.sink_capacitance + cascode_capacitance)
    route = replace(today_route(today), name="cascoded sinks", pole=pole, peak=attenuated_peak(PULSE, FWHM, pole),
                    dropout=SUPPLY - today.vref_cold - headroom,
                    note=f"{cascode_capacitance * 1e15:g} fF of cascode source, {headroom * 1e3:g} mV more emitter")
    return judged(route, today)


def comparing_node(today, name, comparing, transimpedance, gain=1.0, area=0.0, note="", k=None, k_sigma=None,
                   added=None):
    """A route that replaces the first comparing node: its own sigma at the input, the stages after it referred
    through the new transimpedance, a current gain ahead of the node that divides both, and any parts it adds."""
    parts = {"ahead": today.ahead, **(added or {}), "comparing": comparing / gain,
             "later": today.later * today.transimpedance / (transimpedance * gain)}
    route = Route(name, today.pole, today.peak, area, SUPPLY - today.vref_cold, root_sum_square(parts.values()),
                  parts, note=note, k=k, k_sigma=k_sigma)
    if route.k is not None and route.k_bound >= 1:
        return replace(route, dropped=f"k (1 + 3 sigma) is {route.k_bound:.3f}, so a 3 sigma sample latches at rest")
    return judged(route, today)


def diode_loaded(today, kind, capacitance, time, k, k_sigma, area=0.0):
    """The compared currents into diode loads beside a cross-coupled pair of ratio k, on a node of capacitance and
    time constant. The node's resistance is time / capacitance whatever k is, so the diodes' transconductance, and
    with it their mismatch current, grows as 1 / (1 - k); the cross devices add theirs at k times the current."""
    comparing = floor(kind, capacitance, time) * math.sqrt(1 + k) / (1 - k)
    return comparing_node(today, f"{kind} diode loads, k {k:.2f}, {time * 1e12:g} ps", comparing, time / capacitance,
                          area=area, note=f"{kind} loads on {capacitance * 1e15:g} fF and {time * 1e12:g} ps", k=k,
                          k_sigma=k_sigma)


def current_gain(today, gain, kind, capacitance, time, area=0.0):
    """The compared difference mirrored gain times into the decision stage: the mirror's input node sits at the
    floor of its own capacitance and time constant, and what follows divides by gain."""
    mirror = floor(kind, capacitance, time)
    return comparing_node(today, f"current gain x{gain:g}", today.comparing, today.transimpedance, gain=gain,
                          area=area, added={"mirror": mirror},
                          note=f"{kind} mirror input on {capacitance * 1e15:g} fF and {time * 1e12:g} ps")


def judged(route, today):
    """Dropped on paper when the input is slower or the 5 uA peak lower than today's, VREF has no dropout left, or
    the sinks and folds with what the route adds no longer fit the strip."""
    reasons = []
    if route.pole > today.pole * 1.001:
        reasons.append(f"input pole {route.pole * 1e12:.0f} ps against {today.pole * 1e12:.0f} ps")
    if route.peak < today.peak * 0.999:
        reasons.append(f"5 uA peak {route.peak * 1e6:.2f} uA against {today.peak * 1e6:.2f} uA")
    if route.dropout <= 0:
        reasons.append(f"VREF {-route.dropout * 1e3:.0f} mV above the 1.14 V supply at ss_cold")
    drawn = today.sink_area + today.fold_area + route.area
    if drawn > today.strip:
        reasons.append(f"sinks and folds {drawn:.0f} um2 against the strip's {today.strip:.0f} um2")
    return replace(route, dropped="; ".join(reasons)) if reasons else route
