# ---------------------------------------------------------------------------
# codemap.py    code-to-temperature map and one-point correction
# ---------------------------------------------------------------------------
"""Second-order code map, T = a0 + a1 c + a2 c^2, fitted at typical.

The one-point correction is applied to the code before the map:
c = code - code27(corner) + code27(typical), T = map(c).
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

MAP_FILE = Path(__file__).with_name("code_map.json")


class MapError(ValueError):
    """A map or a set of codes that cannot be used."""


@dataclass(frozen=True)
class CodeMap:
    a0: float
    a1: float
    a2: float
    code27: float

    def temperature(self, code):
        return self.a0 + self.a1 * code + self.a2 * code * code

    def corrected(self, code, corner_code27):
        return self.temperature(code - corner_code27 + self.code27)


def _finite(values, what):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MapError(f"{what} must be numbers: {error}") from error
    if not values or not all(math.isfinite(value) for value in values):
        raise MapError(f"{what} must be finite numbers")
    return values


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit(points, code27=None):
    """Least-squares map through (temperature, code) points.

    The typical code at 27 C is given, or else taken from a point at 27 C.
    """
    temperatures = _finite([point[0] for point in points], "temperatures")
    codes = _finite([point[1] for point in points], "codes")
    if len(set(codes)) < 3:
        raise MapError("a second-order map needs at least three distinct codes")
    if code27 is None:
        if 27.0 not in temperatures:
            raise MapError("the points hold no code at 27 C")
        code27 = codes[temperatures.index(27.0)]
    code27 = _finite([code27], "the code at 27 C")[0]
    a2, a1, a0 = numpy.polyfit(codes, temperatures, 2)
    return CodeMap(float(a0), float(a1), float(a2), code27)


def save(code_map, points, path, generator, run):
    record = {
        "generated": f"by {generator}; do not edit",
        "run": run,
        "a0": code_map.a0,
        "a1": code_map.a1,
        "a2": code_map.a2,
        "code27_typical": code_map.code27,
        "points": [[float(t), float(c)] for t, c in points],
    }
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def load(path=MAP_FILE):
    try:
        record = json.loads(Path(path).read_text())
        values = _finite([record[key] for key in ("a0", "a1", "a2", "code27_typical")], "map")
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise MapError(f"cannot read the code map {path}: {error}") from error
    return CodeMap(*values)


# ---------------------------------------------------------------------------
# Figures of one corner
# ---------------------------------------------------------------------------

def _codes_at(codes):
    """Check a {temperature: code} table that holds 27 C and both ends."""
    if not isinstance(codes, dict) or len(codes) < 3:
        raise MapError("need codes at three temperatures or more")
    table = dict(zip(_finite(codes.keys(), "temperatures"), _finite(codes.values(), "codes")))
    if 27.0 not in table:
        raise MapError("no code at 27 C")
    return table


def temperature_errors(code_map, codes):
    """Corrected and raw error at each temperature, in C."""
    table = _codes_at(codes)
    corner_code27 = table[27.0]
    corrected = {t: code_map.corrected(c, corner_code27) - t for t, c in table.items()}
    raw = {t: code_map.temperature(c) - t for t, c in table.items()}
    return corrected, raw


def worst(errors):
    """Largest magnitude of a {key: error} table."""
    values = _finite(errors.values(), "errors")
    return max(abs(value) for value in values)


def least_slope(codes):
    """Smallest code slope between neighbouring temperatures, LSB/C."""
    table = _codes_at(codes)
    temperatures = sorted(table)
    return min((table[high] - table[low]) / (high - low)
               for low, high in zip(temperatures, temperatures[1:]))


def least_end_slope(codes):
    """Smaller end slope of the quadratic through three codes, LSB/C."""
    if not isinstance(codes, dict) or len(codes) != 3:
        raise MapError("need codes at exactly three temperatures")
    table = dict(zip(_finite(codes.keys(), "temperatures"), _finite(codes.values(), "codes")))
    if len(table) != 3:
        raise MapError("need three distinct temperatures")
    low, middle, high = sorted(table)

    # divided differences
    first = (table[middle] - table[low]) / (middle - low)
    second = (table[high] - table[middle]) / (high - middle)
    curvature = (second - first) / (high - low)

    slope_low = first + curvature * (low - middle)
    slope_high = first + curvature * (2 * high - low - middle)
    return min(slope_low, slope_high)
