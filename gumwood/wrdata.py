import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def finite(word):
    """A finite number, or None."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_table(path):
    """{name: [values]} in the file's column order, the scale first, from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform {path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"waveform {path} is empty")
    names = lines[0][1]
    if any(finite(name) is not None for name in names):
        raise WaveformError(f"waveform {path} has no header line; the bench needs set wr_vecnames")
    if len(set(names)) != len(names):
        raise WaveformError(f"waveform {path} names a column twice: {' '.join(names)}")
    if len(names) < 2:
        raise WaveformError(f"waveform {path} has a scale and no vector")
    if len(lines) == 1:
        raise WaveformError(f"waveform {path} has no data rows")

    columns = [[] for _ in names]
    for number, words in lines[1:]:
        row = [finite(word) for word in words]
        if len(row) != len(names) or None in row:
            raise WaveformError(f"waveform {path} line {number} is not {len(names)} numbers: {' '.join(words)[:80]}")
        if columns[0] and row[0] <= columns[0][-1]:
            raise WaveformError(f"waveform {path} line {number}: {names[0]} {row[0]:g} does not follow "
                                f"{columns[0][-1]:g}")
        for column, value in zip(columns, row):
            column.append(value)
    return dict(zip(names, columns))
