import argparse
import bisect
import cmath
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import numpy
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .counting import CountingError, figures, listing, rising, supply
from .stimulus import POINTS_PER_LINE, STIMULI, StimulusError, read_list
from .wrdata import WaveformError, read_table

# the threshold bench's DC sweep, and the noise sweep
DC_SWEEP = "dc Iin 0 12u 0.02u"
SWEEP = "dec 20 1e6 1e10"

# input-referred density printed at these frequencies
SPOTS = {"density_10mhz_pa": 10e6, "density_300mhz_pa": 300e6, "density_1ghz_pa": 1e9, "density_3ghz_pa": 3e9}

# the added current: a sample every 10 ps, tones up to 4 GHz
STEP = 10e-12
BAND = 4e9

# the added current fades in over its first 1 ns; DD - DR is read from 2 ns on to the first pulse's start
FADE = 1e-9
SETTLE = 2e-9

SPECTRUM = ("onoise_spectrum", "inoise_spectrum")


class NoiseError(ValueError):
    pass


# decks

def fixture(source, benches="benches"):
    environment = Environment(loader=FileSystemLoader(benches), undefined=StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True)
    return environment.from_string('{% import "channel.j2" as channel %}'
                                   '{{ channel.fixture(input=source) }}').render(source=source)


def sweep_control():
    """The threshold bench's DC sweep, with OUT and DD - DR written to sweep.txt."""
    return [".control", DC_SWEEP, "set wr_singlescale", "set wr_vecnames", "let difference = v(xdut.dd) - v(xdut.dr)",
            "wrdata sweep.txt v(out) difference", ".endc"]


def noise_control(sweep=SWEEP):
    """.noise of DD - DR with Iin as the input, the output density in V/rtHz and the input-referred density in
    A/rtHz written to noise.txt."""
    return [".control", f"noise v(xdut.dd, xdut.dr) iin {sweep}", "setplot noise1", "set wr_singlescale",
            "set wr_vecnames", f"wrdata noise.txt {' '.join(SPECTRUM)}", ".endc"]


def train_control(train):
    """The train's transient, OUT written to out.txt and DD - DR to difference.txt."""
    return [".control", "save v(out) v(xdut.dd) v(xdut.dr)", f"tran 10p {train.stop():.4g} 0 2p",
            "set wr_singlescale", "set wr_vecnames", "wrdata out.txt v(out)", "let difference = v(xdut.dd) - v(xdut.dr)",
            "wrdata difference.txt difference", ".endc"]


def deck(title, header, cells, source, control, benches="benches"):
    """A deck on the channel's testbench fixture with source as its input."""
    return "\n".join([title, f".include {header}", f".include {cells}", fixture(source, benches)] + control
                     + [".end", ""])


def simulate(folder, name, text, outputs):
    """Runs the deck text as NAME.sp in folder on one thread; the outputs are removed first, so that a run which
    writes none of them leaves nothing behind to be read."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise NoiseError(f"ngspice exited with {done.returncode}; see {folder / f'{name}.log'}")


# the switching point

def switching(currents, out, vdd):
    """The detector current at which OUT first rises through half the supply, as the threshold bench reads it."""
    rises = rising(currents, out, 0.5 * vdd)
    if not rises:
        raise NoiseError(f"OUT never rises through half the supply from {currents[0] * 1e6:g} to "
                         f"{currents[-1] * 1e6:g} uA")
    return rises[0]


def transimpedance(currents, difference, current):
    """The size of the slope of DD - DR against the detector current between the sweep points either side of
    current, in ohm."""
    index = bisect.bisect_left(currents, current)
    if not 0 < index < len(currents):
        raise NoiseError(f"{current * 1e6:g} uA is not within the sweep from {currents[0] * 1e6:g} to "
                         f"{currents[-1] * 1e6:g} uA")
    slope = (difference[index] - difference[index - 1]) / (currents[index] - currents[index - 1])
    if slope == 0:
        raise NoiseError(f"DD - DR does not move with the detector current at {current * 1e6:g} uA")
    return abs(slope)


def read_sweep(path):
    table = read_table(path)
    names = list(table)
    if names[1:] != ["v(out)", "difference"]:
        raise NoiseError(f"{path} has columns {', '.join(names)}, not the current, v(out) and difference")
    return table[names[0]], table["v(out)"], table["difference"]


# densities

def read_spectrum(path):
    """(frequencies, output density, input-referred density) from the wrdata file of the noise deck."""
    table = read_table(path)
    names = list(table)
    if names[1:] != list(SPECTRUM):
        raise NoiseError(f"{path} has columns {', '.join(names)}, not frequency, {', '.join(SPECTRUM)}")
    frequencies = table[names[0]]
    if len(frequencies) < 2:
        raise NoiseError(f"{path} holds a single frequency")
    if frequencies[0] <= 0:
        raise NoiseError(f"{path} begins at {frequencies[0]:g} Hz, not above zero")
    for name in SPECTRUM:
        if any(value <= 0 for value in table[name]):
            raise NoiseError(f"{path} has an {name} at or below zero")
    return frequencies, table[SPECTRUM[0]], table[SPECTRUM[1]]


def integrated(frequencies, density):
    """rms of a density given at ascending frequencies over the whole sweep, its power a power law of frequency
    between points, as ngspice integrates it."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise NoiseError("a density needs two or more frequencies, each with one value")
    if any(value <= 0 for value in density):
        raise NoiseError("a density is at or below zero")
    total = 0.0
    for low, high, below, above in zip(frequencies, frequencies[1:], density, density[1:]):
        if not 0 < low < high:
            raise NoiseError(f"frequencies {low:g} and {high:g} Hz are not ascending and above zero")
        exponent = 2 * math.log(above / below) / math.log(high / low)
        ratio = high / low
        if abs(exponent + 1) < 1e-9:
            total += below ** 2 * low * math.log(ratio)
        else:
            total += below ** 2 * low * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


def interpolated(frequencies, density, at):
    """The density at the frequencies at, straight lines between points on log scales."""
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if at.min() < frequencies[0] or at.max() > frequencies[-1]:
        raise NoiseError(f"the density is given from {frequencies[0]:g} to {frequencies[-1]:g} Hz, not at "
                         f"{at.min() if at.min() < frequencies[0] else at.max():.10g} Hz")
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequencies), numpy.log(density)))


# the added current

def tones(count, step=STEP, band=BAND):
    """The frequencies of a periodic record of count samples step apart, from its lowest up to band."""
    if not band < 0.5 / step:
        raise NoiseError(f"a band to {band:g} Hz is not below {0.5 / step:g} Hz, half the rate of a {step:g} s step")
    spacing = 1 / (count * step)
    number = math.floor(band / spacing + 1e-9)
    if number < 1:
        raise NoiseError(f"a record of {count * step:g} s has no tone up to {band:g} Hz")
    return spacing * numpy.arange(1, number + 1)


def tone_rms(frequencies, density, count, step=STEP, band=BAND):
    """The rms that the density carries over the tones of the record, each tone standing for its spacing."""
    found = tones(count, step, band)
    return math.sqrt(float(numpy.sum(interpolated(frequencies, density, found) ** 2)) * found[0])


def synthesised(frequencies, density, count, seed, step=STEP, band=BAND):
    """count samples, step apart, of a periodic current whose every tone up to band has a Gaussian amplitude of the
    density's power over the tone's spacing. The draws are random.Random(seed).random() alone, whose sequence for a
    seed Python keeps from release to release."""
    found = tones(count, step, band)
    levels = interpolated(frequencies, density, found) * math.sqrt(found[0])
    draw = random.Random(seed)
    coefficients = numpy.zeros(count // 2 + 1, dtype=complex)
    for index, level in enumerate(levels, 1):
        # Box-Muller: a Rayleigh radius and a uniform phase make a complex Gaussian of unit power
        radius = math.sqrt(-2 * math.log(1.0 - draw.random()))
        coefficients[index] = 0.5 * count * level * radius * cmath.exp(-2j * math.pi * draw.random())
    return numpy.fft.irfft(coefficients, count)


def faded(samples, step=STEP, fade=FADE):
    """The samples raised from zero over fade on half a cosine. The operating point at the start of a transient
    takes the source's first value as a DC input, so an unfaded first sample, most of it from the GHz tones, would
    set the channel off from rest as though it were a DC current."""
    times = step * numpy.arange(len(samples))
    return numpy.where(times < fade, 0.5 - 0.5 * numpy.cos(math.pi * times / fade), 1.0) * samples


def source(samples, step=STEP, node="in", name="Inoise"):
    """A current source drawing the samples out of node."""
    words = [f"{index * step:.10g} {value:.6g}" for index, value in enumerate(samples)]
    lines = [" ".join(words[start:start + POINTS_PER_LINE]) for start in range(0, len(words), POINTS_PER_LINE)]
    return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"


# the noisy train

def window_rms(times, values, start, stop):
    """rms about the mean of a waveform from start to stop, each sample weighted by the time it stands for."""
    chosen = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(chosen) < 2:
        raise NoiseError(f"fewer than two samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    spans = [(later - earlier, low, high) for (earlier, low), (later, high) in zip(chosen, chosen[1:])]
    length = chosen[-1][0] - chosen[0][0]
    mean = sum(span * (low + high) / 2 for span, low, high in spans) / length
    power = sum(span * ((low - mean) ** 2 + (high - mean) ** 2) / 2 for span, low, high in spans) / length
    return math.sqrt(power)


def listed_train(path):
    """The train of a stimulus list NAME.stimulus.csv, and the list, which must hold the train's own pulses."""
    path = Path(path)
    name = path.name.removesuffix(".stimulus.csv")
    if name not in STIMULI:
        raise NoiseError(f"{path} names no stimulus of gumwood.stimulus")
    train = STIMULI[name]
    listed = read_list(path)
    pulses = train.pulses()
    if len(listed) != len(pulses) or any(not math.isclose(pulse.peak, given.peak, rel_tol=1e-9)
                                         or not math.isclose(pulse.amplitude, given.amplitude, rel_tol=1e-9)
                                         for pulse, (given, _) in zip(pulses, listed)):
        raise NoiseError(f"{path} does not hold the pulses of {name}; run make benches")
    return train, listed


# runs

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise NoiseError(f"SIGNOFF_{name.upper()} is not set")
    return value


def seed_setting():
    value = setting("noise_seed")
    try:
        seed = int(value)
    except ValueError as error:
        raise NoiseError(f"SIGNOFF_NOISE_SEED={value!r} is not a whole number") from error
    if seed < 0:
        raise NoiseError(f"SIGNOFF_NOISE_SEED={seed} is below zero")
    return seed


def measure(folder, header, netlist, vdd, benches="benches"):
    """The switching point and .noise there: {figure: value} and (frequencies, output, input-referred density)."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    simulate(folder, "sweep", deck("noise: DC sweep of the detector current through the switching point", header,
                                   netlist, "Iin in 0 dc 0", sweep_control(), benches), ["sweep.txt"])
    currents, out, difference = read_sweep(folder / "sweep.txt")
    current = switching(currents, out, vdd)
    resistance = transimpedance(currents, difference, current)

    simulate(folder, "noise", deck("noise: DD - DR at the switching point", header, netlist,
                                   f"Iin in 0 dc {current:.6e} ac 1", noise_control(), benches), ["noise.txt"])
    spectrum = read_spectrum(folder / "noise.txt")
    frequencies, output, referred = spectrum
    rms = integrated(frequencies, output)
    found = {"switch_ua": current * 1e6, "transimpedance_kohm": resistance * 1e-3, "dd_dr_rms_mv": rms * 1e3}
    found |= {name: float(interpolated(frequencies, referred, frequency)[0]) * 1e12
              for name, frequency in SPOTS.items()}
    found["input_rms_ua"] = rms / resistance * 1e6
    return found, spectrum


def run_train(folder, header, netlist, vdd, stimulus, seed, band=BAND, benches="benches"):
    """The train with the corner's own input-referred density added at IN: its counts, DD - DR over the quiet
    input against .noise over the same tones, and the noise figures; with the lines of the pulses' counts."""
    folder = Path(folder)
    train, listed = listed_train(stimulus)
    found, (frequencies, output, referred) = measure(folder, header, netlist, vdd, benches)

    count = math.ceil(train.stop() / STEP - 1e-9) + 1
    samples = synthesised(frequencies, referred, count, seed, band=band)
    added = folder.resolve() / "added.spice"
    added.write_text(source(faded(samples)))
    simulate(folder, "train", deck(f"noise: {train.name} with the channel's own input-referred noise added at IN",
                                   Path(header).resolve(), Path(netlist).resolve(),
                                   train.pwl("in") + f".include {added}", train_control(train), benches),
             ["out.txt", "difference.txt"])

    table = read_table(folder / "out.txt")
    if list(table)[1:] != ["v(out)"]:
        raise NoiseError(f"{folder / 'out.txt'} has columns {', '.join(table)}, not time and v(out)")
    times, values = table[list(table)[0]], table["v(out)"]
    counted = figures(listed, times, values, vdd)
    lines = listing(listed, rising(times, values, 0.5 * vdd))

    table = read_table(folder / "difference.txt")
    if list(table)[1:] != ["difference"]:
        raise NoiseError(f"{folder / 'difference.txt'} has columns {', '.join(table)}, not time and difference")
    quiet = window_rms(table[list(table)[0]], table["difference"], SETTLE, train.pulses()[0].start())
    expected = tone_rms(frequencies, output, count, band=band)

    result = {name: counted[name] for name in ("missed", "extra", "quiet_counts", "delay_ps") if name in counted}
    result |= {"dd_dr_quiet_mv": quiet * 1e3, "dd_dr_band_mv": expected * 1e3, "noise_ratio": quiet / expected,
               "injected_rms_ua": float(numpy.sqrt(numpy.mean(samples ** 2))) * 1e6}
    return result | found, lines


def printed(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.1f}" if name == "delay_ps" else f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.noise",
                                     description="gw_channel's own noise: .noise of DD - DR at the switching point, "
                                                 "and a train with that noise added at IN.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("density", help="the switching point, .noise of DD - DR there and its density referred to IN")
    command = commands.add_parser("train", help="a train with the corner's input-referred density added at IN, "
                                                "seeded by SIGNOFF_NOISE_SEED")
    command.add_argument("stimulus", type=Path, help="the train's stimulus list, <train>.stimulus.csv")
    command.add_argument("--band", type=float, default=BAND, help="highest tone of the added current, in Hz")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = setting("dir"), setting("header"), setting("netlist")
        vdd = supply(None)
        if args.command == "density":
            found, _ = measure(folder, header, netlist, vdd)
            lines = []
        else:
            found, lines = run_train(folder, header, netlist, vdd, args.stimulus, seed_setting(), args.band)
    except (NoiseError, WaveformError, CountingError, StimulusError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    for name, value in found.items():
        print(printed(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
