import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import EnsweakError
from ..benches import LINRANGE_DATA as DATA
from . import wrdata

# the edge is where dIout/dVid leaves this fraction of its value at the offset
TOLERANCE = 0.10
# central differences and a walk on both sides of the crossing need this many points
MINIMUM_POINTS = 3


@dataclass(frozen=True)
class Result:
    offset: float
    slope: float
    low: float
    high: float

    @property
    def span(self):
        return self.high - self.low

    def figures(self):
        return [("vos_mv", f"{self.offset * 1e3:.3f}"), ("gm_nav", f"{self.slope * 1e9:.4g}"),
                ("vin_low_mv", f"{self.low * 1e3:.3f}"), ("vin_high_mv", f"{self.high * 1e3:.3f}"),
                ("vin_mvpp", f"{self.span * 1e3:.3f}")]


def read(path):
    """Vid and Iout from the two columns that wrdata writes."""
    rows = [values for _, values in wrdata.pairs(path, "Vid and Iout")]
    if len(rows) < MINIMUM_POINTS:
        raise EnsweakError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} are needed")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def _check(vid, iout):
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vid.ndim != 1 or vid.shape != iout.shape:
        raise EnsweakError(f"Vid and Iout differ in shape ({vid.shape} and {iout.shape})")
    if vid.size < MINIMUM_POINTS:
        raise EnsweakError(f"{vid.size} points, at least {MINIMUM_POINTS} are needed")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(iout))):
        raise EnsweakError("Vid or Iout holds a value that is not finite")
    if not np.all(np.diff(vid) > 0):
        raise EnsweakError("Vid does not rise from point to point")
    return vid, iout


def offset(vid, iout):
    """Vid of the one zero crossing of Iout, interpolated linearly between the samples around it."""
    vid, iout = _check(vid, iout)
    signed = np.flatnonzero(iout != 0)
    changes = np.flatnonzero(np.sign(iout[signed[:-1]]) != np.sign(iout[signed[1:]]))
    if changes.size == 0:
        raise EnsweakError(f"Iout does not cross zero from {vid[0] * 1e3:g} to {vid[-1] * 1e3:g} mV")
    if changes.size > 1:
        places = ", ".join(f"{vid[signed[change]] * 1e3:g}" for change in changes[:4])
        raise EnsweakError(f"Iout crosses zero {changes.size} times (near {places} mV), so the offset is ambiguous")
    before, after = signed[changes[0]], signed[changes[0] + 1]
    if after > before + 1:
        # samples of exactly zero current lie between the two signs
        return float(vid[before + 1:after].mean())
    fraction = iout[before] / (iout[before] - iout[after])
    return float(vid[before] + fraction * (vid[after] - vid[before]))


def slopes(vid, iout):
    """dIout/dVid at every point, by central differences inside the sweep."""
    vid, iout = _check(vid, iout)
    with np.errstate(over="ignore", invalid="ignore"):
        slope = np.gradient(iout, vid)
    bad = np.flatnonzero(~np.isfinite(slope))
    if bad.size:
        raise EnsweakError(f"dIout/dVid is not finite at {vid[bad[0]] * 1e3:g} mV")
    return slope


def _interval(vid, position):
    return int(np.clip(np.searchsorted(vid, position, side="right") - 1, 0, vid.size - 2))


def slope_at(vid, iout, position):
    vid, iout = _check(vid, iout)
    slope = slopes(vid, iout)
    index = _interval(vid, position)
    value = float(np.interp(position, vid[index:index + 2], slope[index:index + 2]))
    if value == 0:
        raise EnsweakError(f"dIout/dVid at the offset {position * 1e3:g} mV is {value:g} A/V")
    return value


def _edge(vid, deviation, position, indices):
    """First Vid from the offset on where the deviation passes the tolerance, interpolated from the point before."""
    previous_vid, previous = position, 0.0
    for index in indices:
        if abs(deviation[index]) > TOLERANCE:
            # the signed deviation is interpolated, so a crossing of zero between the two points is kept
            target = math.copysign(TOLERANCE, deviation[index])
            fraction = (target - previous) / (deviation[index] - previous)
            return float(previous_vid + fraction * (vid[index] - previous_vid))
        previous_vid, previous = vid[index], deviation[index]
    return None


def edges(vid, iout, position, slope):
    """Low and high Vid where dIout/dVid leaves the tolerance around its value at the offset."""
    vid, iout = _check(vid, iout)
    deviation = slopes(vid, iout) / slope - 1
    index = _interval(vid, position)
    high = _edge(vid, deviation, position, range(index + 1, vid.size))
    low = _edge(vid, deviation, position, range(index, -1, -1))
    for name, value, end in (("low", low, vid[0]), ("high", high, vid[-1])):
        if value is None:
            raise EnsweakError(f"the {name} edge lies beyond the sweep end at {end * 1e3:g} mV, "
                               f"so the range is only a lower bound")
    return low, high


def measure(vid, iout):
    position = offset(vid, iout)
    slope = slope_at(vid, iout, position)
    low, high = edges(vid, iout, position, slope)
    return Result(position, slope, low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.checks.linrange",
                                     description=f"linear input range of the OTA from $SIGNOFF_DIR/{DATA}, "
                                                 f"for signoff")
    parser.parse_args(argv)
    try:
        folder = wrdata.run_folder()
        path = folder / DATA
        try:
            result = measure(*read(path))
        except EnsweakError as error:
            message = str(error)
            raise EnsweakError(message if message.startswith(str(path)) else f"{path}: {message}") from None
    except EnsweakError as error:
        print(f"linrange: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
