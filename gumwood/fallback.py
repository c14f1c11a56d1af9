import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .loop import LoopError, setting
from .sizing import kit_mismatch
from .wrdata import WaveformError, read_table

CELL = re.compile(r"^\.subckt gw_bandgap .*?^\.ends gw_bandgap$", re.M | re.S)


class FallbackError(ValueError):
    pass


def opened(netlist, injectors=True):
    """gw_bandgap with the core amplifier's output cut from PG, which the source VPG from VDD then sets, and with or
    without the start-up's injectors."""
    cell = CELL.search(netlist)
    if not cell:
        raise FallbackError("the netlist holds no gw_bandgap subcircuit")
    body = cell[0]
    for pattern in (r"^(XMA2 )PG( A T .*)$", r"^(XML2 )PG( D1 VDD .*)$"):
        body, count = re.subn(pattern, r"\1PGA\2", body, flags=re.M)
        if count != 1:
            raise FallbackError(f"gw_bandgap has {count} lines like {pattern}, not one")
    if not injectors:
        body, count = re.subn(r"^XMI[AN] .*\n", "", body, flags=re.M)
        if count != 2:
            raise FallbackError(f"gw_bandgap has {count} injectors, not two")
    body = body.replace(".ends gw_bandgap", "VPG VDD PG dc 0\n.ends gw_bandgap")
    return netlist.replace(cell[0], body)


def deck(header, cells, vdd, sweep, written="core.txt"):
    """The core's current swept up from zero by PG; with sweep False, the operating point of the closed loop."""
    lines = ["fallback: gw_bandgap's core, its amplifier cut from PG", f".include {header}", f".include {cells}",
             f"Vdd vdd 0 {vdd}", "XDUT vdd 0 vref iref ibias vbg gw_bandgap", "Viref iref 0 0.3", "Vibias ibias 0 0.6",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    if sweep:
        lines += ["dc v.xdut.vpg 0.2 0.8 0.002"]
    else:
        lines += ["op"]
    lines += ["let ptat = v(xdut.b) - v(xdut.c)", "let inputs = v(xdut.b) - v(xdut.a)", "let started = v(xdut.y)",
              "let current = -i(viref)",
              f"wrdata {written} ptat inputs started current" if sweep else "print ptat current", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_3sigma(pair, mismatch=None):
    """3 sigma of the core amplifier's input offset from its NMOS pair alone, in V."""
    mismatch = mismatch or kit_mismatch()
    return 3 * math.sqrt(2) * mismatch["nmos"]["delvto"] / math.sqrt(pair["w"] * pair["l"])


def first_at(points, name, test):
    """(PTAT voltage, values) of the first point, in rising PTAT voltage, at which test(value) holds."""
    for ptat, values in sorted(points, key=lambda point: point[0]):
        if test(values[name]):
            return ptat, values
    raise FallbackError(f"no point of the sweep has {name} as asked")


def figures(points, nominal, offset, vdd):
    """The fall-back and release points in percent of the running PTAT voltage and of the running IREF: the core
    falls back below the first point whose amplifier input reaches -offset, and the start-up lets go at the first
    whose Y passes half the supply."""
    if not (nominal["ptat"] > 0 and nominal["current"] > 0):
        raise FallbackError(f"the running PTAT voltage and IREF are {nominal['ptat']:g} V and {nominal['current']:g} A")
    fallback = first_at(points["bare"], "inputs", lambda value: value <= -offset)
    release = first_at(points["started"], "started", lambda value: value >= vdd / 2)
    return {"fallback_pct": 100 * fallback[0] / nominal["ptat"],
            "fallback_current_pct": 100 * fallback[1]["current"] / nominal["current"],
            "release_pct": 100 * release[0] / nominal["ptat"],
            "release_current_pct": 100 * release[1]["current"] / nominal["current"]}


def read_points(path):
    table = read_table(path)
    names = ["ptat", "inputs", "started", "current"]
    if list(table)[1:] != names:
        raise FallbackError(f"{path} has columns {', '.join(table)}, not the sweep and {', '.join(names)}")
    return [(ptat, {"inputs": inputs, "started": started, "current": current})
            for ptat, inputs, started, current in zip(*(table[name] for name in names))]


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FallbackError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return done.stdout


def run(folder, header, netlist, vdd, pair):
    folder, header = Path(folder), Path(header).resolve()
    text = Path(netlist).read_text()
    (folder / "closed.spice").write_text(text)
    printed = simulate(folder, "closed", deck(header, folder.resolve() / "closed.spice", vdd, False))
    nominal = {name: re.search(rf"^{name}\s*=\s*(\S+)$", printed, re.M) for name in ("ptat", "current")}
    if not all(nominal.values()):
        raise FallbackError("the closed loop printed no PTAT voltage or IREF")
    nominal = {name: float(found[1]) for name, found in nominal.items()}
    points = {}
    for name, injectors in (("bare", False), ("started", True)):
        cells = folder.resolve() / f"{name}.spice"
        cells.write_text(opened(text, injectors))
        simulate(folder, name, deck(header, cells, vdd, True, f"core_{name}.txt"))
        points[name] = read_points(folder / f"core_{name}.txt")
    offset = offset_3sigma(pair)
    return nominal, offset, figures(points, nominal, offset, float(vdd))


def main(argv=None):
    from .blocks.bandgap import SIZES

    parser = argparse.ArgumentParser(prog="python -m gumwood.fallback",
                                     description="Fall-back and start-up release points of gw_bandgap's core.")
    parser.parse_args(argv)
    try:
        nominal, offset, found = run(setting("dir"), setting("header"), setting("netlist"), setting("vdd"),
                                     SIZES["core_pair"])
    except (FallbackError, LoopError, WaveformError, OSError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        return 2
    print(f"ptat_nominal_mv = {nominal['ptat'] * 1e3:.4f}")
    print(f"offset_3sigma_mv = {offset * 1e3:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
