"""Waveform files written by ngspice's wrdata, and the crossings we time on them."""

import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """{vector name: samples} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name time and the vectors")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a sample line is not {len(names)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: the sample lines do not all hold {len(names)} numbers")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform file") from None


def crossings(time, values, level, edge="either"):
    """Times at which values cross level, by linear interpolation; edge is rise, fall or either."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "either":
        raise ValueError(f"edge is rise, fall or either, not {edge}")
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def first_crossing(time, values, level, edge, after, before=np.inf):
    """The first crossing in (after, before), or None."""
    found = crossings(time, values, level, edge)
    found = found[(found > after) & (found < before)]
    return found[0] if found.size else None
