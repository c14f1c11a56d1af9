import csv
import math
from dataclasses import dataclass
from pathlib import Path

REFERENCE = 2.5e-6
FWHM = 300e-12
SIGMA = FWHM / (2 * math.sqrt(2 * math.log(2)))
QUIET = 20e-9
SPACING = 2e-9
PULSES = 16
STEP = 10e-12
REACH = 5
POINTS_PER_LINE = 5
HEADER = ["peak_s", "amplitude_a", "crossing_s"]


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    peak: float
    amplitude: float

    def crossing(self, reference=REFERENCE):
        """The time the rising edge passes the reference current."""
        if self.amplitude <= reference:
            raise StimulusError(f"a {self.amplitude * 1e6:g} uA pulse never rises above {reference * 1e6:g} uA")
        return self.peak - SIGMA * math.sqrt(2 * math.log(self.amplitude / reference))

    def current(self, time):
        """The pulse at time, cut to zero beyond REACH sigma of its peak."""
        if abs(time - self.peak) > REACH * SIGMA:
            return 0.0
        return self.amplitude * math.exp(-((time - self.peak) / SIGMA) ** 2 / 2)


@dataclass(frozen=True)
class Train:
    name: str
    amplitudes: tuple
    quiet: float = QUIET
    spacing: float = SPACING
    reference: float = REFERENCE

    def pulses(self):
        return [Pulse(self.quiet + (index + 0.5) * self.spacing, amplitude)
                for index, amplitude in enumerate(self.amplitudes)]

    def listed(self):
        """(pulse, crossing) for every pulse, as the stimulus list holds them."""
        return [(pulse, pulse.crossing(self.reference)) for pulse in self.pulses()]

    def stop(self):
        return self.pulses()[-1].peak + self.spacing

    def pwl(self, node="IN", name="Iin"):
        """A current source drawing the train out of node, sampled every STEP within REACH sigma of each peak."""
        pulses = self.pulses()
        steps = math.floor(REACH * SIGMA / STEP)

        # one step past the reach on each side is a point at zero, so the source is zero between pulses
        times = {0.0}
        for pulse in pulses:
            times.update(round(pulse.peak + index * STEP, 14) for index in range(-steps - 1, steps + 2))
        points = [(time, sum(pulse.current(time) for pulse in pulses)) for time in sorted(times) if time >= 0]

        words = [f"{time:.10g} {current:.6g}" for time, current in points]
        lines = [" ".join(words[start:start + POINTS_PER_LINE]) for start in range(0, len(words), POINTS_PER_LINE)]
        return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.stimulus.csv"
        with path.open("w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(HEADER)
            for pulse, crossing in self.listed():
                writer.writerow([repr(pulse.peak), repr(pulse.amplitude), repr(crossing)])
        return path


def read_list(path):
    """[(pulse, crossing)] from a stimulus list, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise StimulusError(f"stimulus list {path} is missing")
    with path.open(newline="", errors="replace") as file:
        rows = [row for row in csv.reader(file) if row]
    if not rows or [word.strip() for word in rows[0]] != HEADER:
        raise StimulusError(f"stimulus list {path} does not begin with the header {','.join(HEADER)}")
    if len(rows) == 1:
        raise StimulusError(f"stimulus list {path} has no pulses")

    listed = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise StimulusError(f"stimulus list {path} line {line} has {len(row)} fields, not {len(HEADER)}")
        try:
            peak, amplitude, crossing = (float(word) for word in row)
        except ValueError as error:
            raise StimulusError(f"stimulus list {path} line {line}: {error}") from error
        if not all(math.isfinite(value) for value in (peak, amplitude, crossing)):
            raise StimulusError(f"stimulus list {path} line {line} has a value that is not a finite number")
        listed.append((Pulse(peak, amplitude), crossing))

    crossings = [crossing for _, crossing in listed]
    if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
        raise StimulusError(f"stimulus list {path} has crossings out of order")
    return listed


pulse5u = Train("pulse5u", (5e-6,) * PULSES)
alt125 = Train("alt125", (125e-6, 5e-6) * (PULSES // 2))
alt1m25 = Train("alt1m25", (1.25e-3, 50e-6) * (PULSES // 2))
TRAINS = {train.name: train for train in (pulse5u, alt125, alt1m25)}
