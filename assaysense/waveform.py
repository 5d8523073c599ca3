"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, names, data, source="waveform"):
        self.names = list(names)
        self.data = data
        self.source = str(source)

    @property
    def time(self):
        return self.data[:, 0]

    @property
    def end(self):
        return float(self.data[-1, 0])

    def __contains__(self, name):
        return self._column(name) is not None

    def __getitem__(self, name):
        index = self._column(name)
        if index is None:
            raise WaveformError(
                f"{self.source}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, index]

    def _column(self, name):
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            if candidate in self.names:
                return self.names.index(candidate)
        return None


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Check the header
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveformError(f"{path}: header starts with {lines[0][0]!r}, not time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in the header")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number ({error})") from error
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: nan or inf in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return Waveform(names, data, path)
