# =============================================================================
# nuthatch/measure.py    waveform reading and timing measurements
# =============================================================================

import math
from pathlib import Path

from nuthatch import SynthesisError


class MeasureError(SynthesisError):
    """A waveform is missing, garbled or never does what was measured."""


class Waveform:
    def __init__(self, times, values, name="waveform"):
        if len(times) != len(values) or len(times) < 2:
            raise MeasureError(f"{name}: needs at least two points with one value each")
        self.times = list(times)
        self.values = list(values)
        self.name = name

    def at(self, time):
        times, values = self.times, self.values
        if not times[0] <= time <= times[-1]:
            raise MeasureError(f"{self.name}: {time:.4g} s lies outside {times[0]:.4g} to {times[-1]:.4g} s")
        for index in range(1, len(times)):
            if times[index] >= time:
                t0, t1 = times[index - 1], times[index]
                v0, v1 = values[index - 1], values[index]
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return values[-1]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Waveforms from an ngspice wrdata file, one (time, value) pair of columns a name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {2 * len(names)} were expected")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if any(numbers[2 * index] != numbers[0] for index in range(len(names))):
            raise MeasureError(f"{path}:{number}: the time columns disagree")
        rows.append(numbers)
    if len(rows) < 2:
        raise MeasureError(f"{path}: holds {len(rows)} rows")

    # ngspice repeats its first few steps after it cuts the first time step,
    # so a row that does not move time forward is left out.
    kept = [rows[0]]
    for row in rows[1:]:
        if row[0] > kept[-1][0]:
            kept.append(row)
    times = [row[0] for row in kept]
    return {name: Waveform(times, [row[2 * index + 1] for row in kept], f"{path.name}:{name}")
            for index, name in enumerate(names)}


def read_operating_point(path, names):
    """Values from an ngspice wrdata file written after op: one row, a pair of columns a name."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error
    if len(lines) != 1:
        raise MeasureError(f"{path}: holds {len(lines)} rows where one was expected")
    fields = lines[0].split()
    if len(fields) != 2 * len(names):
        raise MeasureError(f"{path}: {len(fields)} columns where {2 * len(names)} were expected")
    try:
        values = [float(fields[2 * index + 1]) for index in range(len(names))]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def crossing(wave, level, rising, after=None):
    """First time after `after` that the waveform passes `level` in the given sense."""
    times, values = wave.times, wave.values
    start = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        v0, v1 = values[index - 1], values[index]
        passed = v0 < level <= v1 if rising else v0 > level >= v1
        if passed:
            t0, t1 = times[index - 1], times[index]
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if time >= start:
                return time
    sense = "rising" if rising else "falling"
    raise MeasureError(f"{wave.name}: never crosses {level:.4g} {sense} after {start:.4g} s")


def delay(stimulus, response, swing, input_rising, output_rising, after=None, threshold=0.5):
    """From the stimulus to the response, both at `threshold` of the swing.

    The response is searched from `after` on, not from the stimulus's own
    crossing, because a fast output can pass the threshold before a slow input.
    """
    start = crossing(stimulus, threshold * swing, input_rising)
    return crossing(response, threshold * swing, output_rising, after=after) - start


def transition(response, swing, rising, after=None, lower=0.2, upper=0.8):
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(response, first * swing, rising, after)
    return crossing(response, second * swing, rising, after=begin) - begin


def integral(wave, start, stop):
    """Trapezoidal integral of the waveform from start to stop."""
    if not wave.times[0] <= start < stop <= wave.times[-1]:
        raise MeasureError(f"{wave.name}: cannot integrate from {start:.4g} to {stop:.4g} s")
    points = [(start, wave.at(start))]
    points += [(time, value) for time, value in zip(wave.times, wave.values) if start < time < stop]
    points.append((stop, wave.at(stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def greatest(tables):
    """The greatest value at each point of several tables of one shape."""
    if not tables:
        raise MeasureError("no side state was measured")
    shape = [len(row) for row in tables[0]]
    if not shape or any([len(row) for row in table] != shape for table in tables):
        raise MeasureError("the side states' tables differ in shape")
    if not all(math.isfinite(value) for table in tables for row in table for value in row):
        raise MeasureError("a side state's table holds a value that is not a number")
    return [[max(table[row][column] for table in tables) for column in range(width)]
            for row, width in enumerate(shape)]
