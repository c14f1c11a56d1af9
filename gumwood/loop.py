import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .wrdata import WaveformError, read_table

# the VREF amplifier's input from the replica's emitter, where the loop is opened
INPUT = re.compile(r"^(XMV2 O1 )ER( VT .*)$", re.M)


class LoopError(ValueError):
    pass


def opened(netlist, method="inductor"):
    """gw_bandgap with its VREF loop opened at the amplifier's input IN1: a 1 GH choke from the replica's emitter
    and a 1 F injection (method "inductor"), or a series AC source from ER to IN1 (method "series")."""
    cell = re.search(r"^\.subckt gw_bandgap .*?^\.ends gw_bandgap$", netlist, re.M | re.S)
    if not cell:
        raise LoopError("the netlist holds no gw_bandgap subcircuit")
    body, count = INPUT.subn(r"\1IN1\2", cell[0])
    if count != 1:
        raise LoopError(f"gw_bandgap has {count} VREF amplifier inputs on ER, not one")
    added = {"inductor": ["LBREAK IN1 ER 1G", "CINJ IN1 INJ 1", "VINJ INJ VSS dc 0 ac 1"],
             "series": ["VINJ IN1 ER dc 0 ac 1"]}[method]
    body = body.replace(".ends gw_bandgap", "\n".join(added) + "\n.ends gw_bandgap")
    return netlist.replace(cell[0], body)


def deck(header, cells, vdd, cvref, iload):
    """The loop's AC deck; the loop gain is the return at ER over the drive at IN1 with either opening, and the deck
    writes its real and imaginary parts to loop.txt."""
    return "\n".join([
        "loop: VREF loop of gw_bandgap opened at its amplifier's input", f".include {header}", f".include {cells}",
        f"Vdd vdd 0 {vdd}", "XDUT vdd 0 vref iref ibias vbg gw_bandgap", "Viref iref 0 0.3", "Vibias ibias 0 0.6",
        f"Cvref vref 0 {cvref}", f"Iload vref 0 {iload}",
        ".control", "ac dec 40 1 1G", "set wr_singlescale", "set wr_vecnames",
        "let loop = -v(xdut.er) / v(xdut.in1)",
        "let loop_re = real(loop)", "let loop_im = imag(loop)", "wrdata loop.txt loop_re loop_im", ".endc", ".end", ""])


def margin(frequencies, gains):
    """(phase margin in degrees, crossover in Hz, gain in dB at the lowest frequency) of a loop gain given as
    complex values, the frequencies in either order; the loop must have gain above one at its lowest frequency and
    fall through one once above it."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError("the loop gain needs two or more frequencies, each with one value")
    points = sorted(zip(frequencies, gains))
    if any(low == high for (low, _), (high, _) in zip(points, points[1:])):
        raise LoopError("a frequency is given twice")
    first = abs(points[0][1])
    if not first > 1:
        raise LoopError(f"the loop gain is {first:.3g} at {points[0][0]:g} Hz, so it has no crossover above it")
    phase = unwrapped([gain for _, gain in points])
    for index, ((low, low_gain), (high, high_gain)) in enumerate(zip(points, points[1:])):
        if abs(high_gain) <= 1 < abs(low_gain):
            share = math.log(abs(low_gain)) / (math.log(abs(low_gain)) - math.log(abs(high_gain)))
            crossover = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return 180 + angle, crossover, 20 * math.log10(first)
    raise LoopError(f"the loop gain stays above one up to {points[-1][0]:g} Hz")


def unwrapped(gains):
    """Phase in degrees, starting within -180 to 180 and continued without jumps."""
    found = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - found[-1]
        found.append(found[-1] + step - 360 * round(step / 360))
    return found


def read_loop(path):
    """(frequencies, complex gains) from the wrdata file of the loop deck."""
    table = read_table(path)
    names = list(table)
    if names[1:] != ["loop_re", "loop_im"]:
        raise LoopError(f"{path} has columns {', '.join(names)}, not frequency, loop_re and loop_im")
    return table[names[0]], [complex(real, imaginary) for real, imaginary in zip(table["loop_re"], table["loop_im"])]


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise LoopError(f"SIGNOFF_{name.upper()} is not set; the row's at sets {name}")
    return value


def run(folder, header, netlist, vdd, cvref, iload, method="inductor"):
    """Runs the opened loop in folder and returns its (phase margin, crossover, low-frequency gain in dB)."""
    folder = Path(folder)
    (folder / "opened.spice").write_text(opened(Path(netlist).read_text(), method))
    (folder / "loop.sp").write_text(deck(Path(header).resolve(), (folder / "opened.spice").resolve(), vdd, cvref,
                                         iload))
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LoopError(f"ngspice exited with {done.returncode}; see {folder / 'loop.log'}")
    return margin(*read_loop(folder / "loop.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.loop",
                                     description="Phase margin of gw_bandgap's VREF loop, opened at its amplifier.")
    parser.add_argument("--method", choices=("inductor", "series"), default="inductor")
    args = parser.parse_args(argv)
    try:
        found = run(setting("dir"), setting("header"), setting("netlist"), setting("vdd"), setting("cvref"),
                    setting("iload"), args.method)
    except (LoopError, WaveformError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    for name, value in zip(("phase_margin_deg", "crossover_hz", "loop_gain_db"), found):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
