import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .loop import unwrapped
from .noise import fixture
from .wrdata import WaveformError, read_table

# DC inputs of the sweep, in A; the clamps take over above the fold's 20 uA surplus
LEVELS = (0, 5e-6, 10e-6, 15e-6, 20e-6, 25e-6, 30e-6, 40e-6, 60e-6, 125e-6, 250e-6, 500e-6, 1.25e-3)
SWEEP = "dec 20 1e3 1e11"

# the detector conveyor's Q2 collector, broken between Q2 with its load and every gate on it
CELL = "gw_conveyor_detector"
NODE = "g"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ClampLoopError(ValueError):
    pass


def opened(netlist, cell=CELL, node=NODE):
    """The netlist with the loop broken at node of cell: every MOS gate on node moves to node l, a series source
    VZ joins the two sides and a current source IZ feeds the driven side, each with an AC magnitude of zero. A MOS
    diode on node (gate and drain there) is part of the node's load, so it stays on the driven side."""
    found = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", netlist, re.M | re.S)
    if not found:
        raise ClampLoopError(f"the netlist holds no {cell} subcircuit")
    lines, gates, others = [], [], []
    for line in found[0].splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and node in words[1:-1]:
            gate = len(words) > 5 and words[5] in MOS and words[2] == node
            if gate and node in (words[3], words[4]):
                terminals = "gate, drain" if words[1] == node else "gate"
                raise ClampLoopError(f"{words[0]} of {cell} has its {terminals} and another terminal on {node}")
            if gate and words[1] == node:
                others.append(words[0])
            elif gate:
                words[2] = f"{node}l"
                gates.append(words[0])
                line = " ".join(words)
            else:
                others.append(words[0])
        lines.append(line)
    if not gates:
        raise ClampLoopError(f"no MOS gate of {cell} is on {node}")
    if not others:
        raise ClampLoopError(f"nothing of {cell} drives {node}")
    added = [f"VZ {node}l {node} dc 0 ac 0", f"IZ VSS {node} dc 0 ac 0"]
    body = "\n".join(lines[:-1] + added + lines[-1:])
    return netlist.replace(found[0], body)


def control(levels=LEVELS, sweep=SWEEP, path="xdut.xcd", node=NODE):
    """Control lines: at each DC input of iin, a voltage injection through VZ, then a current injection through
    IZ, written to v_N.txt and i_N.txt as the voltage and current loop gains."""
    vz, iz = f"v.{path}.vz", f"i.{path}.iz"
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(levels):
        lines += [f"alter iin dc = {level:.6e}",
                  f"alter @{vz}[acmag] = 1", f"alter @{iz}[acmag] = 0", f"ac {sweep}",
                  f"let tv = -v({path}.{node}) / v({path}.{node}l)",
                  "let tv_re = real(tv)", "let tv_im = imag(tv)", f"wrdata v_{index}.txt tv_re tv_im",
                  f"alter @{vz}[acmag] = 0", f"alter @{iz}[acmag] = 1", f"ac {sweep}",
                  f"let ti = (1 + i({vz})) / (-i({vz}))",
                  "let ti_re = real(ti)", "let ti_im = imag(ti)", f"wrdata i_{index}.txt ti_re ti_im"]
    return lines + [".endc"]


def deck(header, cells, levels=LEVELS, sweep=SWEEP, benches="benches"):
    """The AC deck on the channel's own testbench fixture, with the detector current as iin."""
    lines = ["clamp loop: the detector conveyor's loop broken at Q2's collector", f".include {header}",
             f".include {cells}", fixture("Iin in 0 dc 0", benches)]
    return "\n".join(lines + control(levels, sweep) + [".end", ""])


def simulate(folder, text, levels):
    """Runs the deck text in folder; {level: ([(margin, crossover)], low-frequency gain in dB)}."""
    folder = Path(folder)
    for index in range(len(levels)):
        for kind in "vi":
            (folder / f"{kind}_{index}.txt").unlink(missing_ok=True)
    (folder / "clamp_loop.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "clamp_loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "clamp_loop.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ClampLoopError(f"ngspice exited with {done.returncode}; see {folder / 'clamp_loop.log'}")
    return {level: margins(*loop_gain(folder / f"v_{index}.txt", folder / f"i_{index}.txt"))
            for index, level in enumerate(levels)}


def combined(voltage, current):
    """Middlebrook's loop gain from the voltage and the current loop gains."""
    if voltage + current + 2 == 0:
        raise ClampLoopError("the voltage and current loop gains sum to -2, so the loop gain is undefined")
    return (voltage * current - 1) / (voltage + current + 2)


def read_gain(path, prefix):
    table = read_table(path)
    names = list(table)
    if names[1:] != [f"{prefix}_re", f"{prefix}_im"]:
        raise ClampLoopError(f"{path} has columns {', '.join(names)}, not frequency, {prefix}_re and {prefix}_im")
    return table[names[0]], [complex(real, imaginary)
                             for real, imaginary in zip(table[f"{prefix}_re"], table[f"{prefix}_im"])]


def loop_gain(voltage_path, current_path):
    """(frequencies, loop gains) from the two files of one DC input, which must share their frequencies."""
    frequencies, voltage = read_gain(voltage_path, "tv")
    again, current = read_gain(current_path, "ti")
    if len(frequencies) != len(again) or any(not math.isclose(one, two, rel_tol=1e-9)
                                             for one, two in zip(frequencies, again)):
        raise ClampLoopError(f"{voltage_path} and {current_path} hold different frequencies")
    return frequencies, [combined(one, two) for one, two in zip(voltage, current)]


def wrapped(degrees):
    """An angle in degrees brought into -180 to 180, -180 itself excluded."""
    return degrees - 360 * math.ceil((degrees - 180) / 360)


def margins(frequencies, gains):
    """[(phase margin in degrees, crossover in Hz)] at every fall of the loop gain through one, and the gain in dB
    at the lowest frequency; a loop whose gain stays below one has no crossover and returns none."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise ClampLoopError("the loop gain needs two or more frequencies, each with one value")
    points = sorted(zip(frequencies, gains))
    if any(low == high for (low, _), (high, _) in zip(points, points[1:])):
        raise ClampLoopError("a frequency is given twice")
    if any(gain == 0 or not math.isfinite(abs(gain)) for _, gain in points):
        raise ClampLoopError("the loop gain is zero or not finite at some frequency")
    if abs(points[-1][1]) >= 1:
        raise ClampLoopError(f"the loop gain is still {abs(points[-1][1]):.3g} at {points[-1][0]:g} Hz, "
                             f"the top of the sweep")
    phase = unwrapped([gain for _, gain in points])
    found = []
    for index, ((low, low_gain), (high, high_gain)) in enumerate(zip(points, points[1:])):
        if abs(high_gain) <= 1 < abs(low_gain):
            share = math.log(abs(low_gain)) / (math.log(abs(low_gain)) - math.log(abs(high_gain)))
            crossover = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((wrapped(180 + angle), crossover))
    return found, 20 * math.log10(abs(points[0][1]))


def least(results):
    """(level, phase margin, crossover) of the least margin over {level: [(margin, crossover)]}; None where no
    level has a crossover. The first level wins a tie."""
    chosen = None
    for level, found in results.items():
        for margin, crossover in found:
            if chosen is None or margin < chosen[1]:
                chosen = (level, margin, crossover)
    return chosen


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise ClampLoopError(f"SIGNOFF_{name.upper()} is not set")
    return value


def run(folder, header, netlist, levels=LEVELS):
    """The opened loop of the netlist, run in folder."""
    folder = Path(folder)
    (folder / "opened.spice").write_text(opened(Path(netlist).read_text()))
    return simulate(folder, deck(Path(header).resolve(), (folder / "opened.spice").resolve(), levels), levels)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.clamp_loop",
                                     description="Phase margin of gw_channel's detector conveyor loop, broken at "
                                                 "Q2's collector, over DC inputs from 0 to 1.25 mA.")
    parser.parse_args(argv)
    try:
        results = run(setting("dir"), setting("header"), setting("netlist"))
    except (ClampLoopError, WaveformError, OSError) as error:
        print(f"clamp_loop: {error}", file=sys.stderr)
        return 2
    for level, (found, gain) in results.items():
        text = ", ".join(f"{margin:.1f} deg at {crossover / 1e9:.3g} GHz" for margin, crossover in found)
        print(f"{level * 1e6:g} uA: {gain:.1f} dB, {text or 'no crossover'}")
    chosen = least({level: found for level, (found, _) in results.items()})
    if chosen is None:
        print("clamp_loop: the loop gain is below one at every input, so there is no margin to print",
              file=sys.stderr)
        return 2
    level, margin, crossover = chosen
    print(f"phase_margin_deg = {margin:.6g}")
    print(f"crossover_hz = {crossover:.6g}")
    print(f"level_ua = {level * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
