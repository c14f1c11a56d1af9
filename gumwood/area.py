"""The drawn area of a netlist's devices: MOS gate area (total width times length), rppd and cap_cmim body area, and
the number of npn13G2 instances, counted through the subcircuit hierarchy under one top cell."""
import re
from dataclasses import dataclass

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
BODIES = {"rppd": "rppd", "rhigh": "rppd", "rsil": "rppd", "cap_cmim": "cmim"}
NPN = ("npn13G2",)
UNIT = {"u": 1.0, "n": 1e-3, "": 1e6}


class AreaError(ValueError):
    pass


@dataclass
class Area:
    """Areas in um2 and the npn13G2 instance count."""
    mos: float = 0.0
    rppd: float = 0.0
    cmim: float = 0.0
    npn: int = 0

    def add(self, other, times=1):
        self.mos += times * other.mos
        self.rppd += times * other.rppd
        self.cmim += times * other.cmim
        self.npn += times * other.npn

    @property
    def total(self):
        return self.mos + self.rppd + self.cmim


def _lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AreaError("a continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _length(word, line):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?", word, re.I)
    if not found:
        raise AreaError(f"{word!r} is not a length, in: {line}")
    return float(found.group(1)) * UNIT[(found.group(2) or "").lower()]


def _parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def device_area(text, top):
    """Area of every device under top, each subcircuit counted as often as it is placed."""
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1], [])
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is not None and keyword.startswith("x"):
            current.append(words)
    if top not in cells:
        raise AreaError(f"no subcircuit {top}")

    done = {}

    def area(name, path):
        if name in path:
            raise AreaError(f"{name} places itself: {' > '.join(path + (name,))}")
        if name in done:
            return done[name]
        found = Area()
        for words in cells[name]:
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise AreaError(f"instance {words[0]} in {name} names no cell")
            model, parameters, line = positional[-1], _parameters(words[1:]), " ".join(words)
            if model in MOS:
                if "w" not in parameters or "l" not in parameters:
                    raise AreaError(f"a MOS device without w or l: {line}")
                found.mos += _length(parameters["w"], line) * _length(parameters["l"], line)
            elif model in BODIES:
                if "w" not in parameters or "l" not in parameters:
                    raise AreaError(f"a {model} without w or l: {line}")
                size = _length(parameters["w"], line) * _length(parameters["l"], line)
                if BODIES[model] == "rppd":
                    found.rppd += size
                else:
                    found.cmim += size
            elif model in NPN:
                found.npn += 1
            elif model in cells:
                found.add(area(model, path + (name,)))
            else:
                raise AreaError(f"instance {words[0]} in {name} places {model}, which is neither a device nor a "
                                "subcircuit of the netlist")
        done[name] = found
        return found

    return area(top, ())
