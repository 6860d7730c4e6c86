import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .. import EnsweakError
from ..ngspice import VALUE
from . import wrdata

DATA = "startup.txt"
LOG = "run.log"
# The transient ends this long after the ramp, and a signal that is not settled by then is given all of it.
# Without the OTA's start-up aid, ib2 and ib4 at sf, -20 C, 1.0 V and a 1 ms ramp entered their band some
# 300 us after the ramp and left it at about 1600 us, when the OTAs' supply currents jumped, which a window
# of 1200 us would read as settled.
WINDOW_US = 2000.0
BAND = 0.02
# with the start-up net open the core sits at its leakage, which is also a settled value, so an on-state
# current at or below this share of the prediction marks the signal dead
HALF = 0.5
# each signal's zero-volt source and its sense, in the order of the data's columns; the copies sink, so
# they read negative
SIGNALS = {"ib1": ("vs1", -1), "ib2": ("vs2", -1), "ib3": ("vs3", -1), "ib4": ("vs4", -1),
           "ota1": ("vsa1", 1), "ota2": ("vsa2", 1), "core": ("vrref", 1)}
# the core's time is printed but only what the filter sees is counted
COUNTED = ("ib1", "ib2", "ib3", "ib4", "ota1", "ota2")
PREDICTIONS = tuple(f"{name}_pred_na" for name in SIGNALS)
VALUES = ("tramp_us", *(f"{name}_na" for name in SIGNALS), *PREDICTIONS)
POSITIVE = ("tramp_us", *PREDICTIONS)


def read(path):
    """Time and each signal's current, in its own sense, from the columns that wrdata writes, a time before each."""
    rows = []
    for number, values in wrdata.rows(path, 2 * len(SIGNALS), "time and current of " + ", ".join(SIGNALS)):
        times = values[0::2]
        if any(time != times[0] for time in times[1:]):
            raise EnsweakError(f"{path}:{number}: the time columns differ ({min(times):g} to {max(times):g} s)")
        # ngspice can repeat a time at a breakpoint, so only a falling time is refused
        if rows and times[0] < rows[-1][0]:
            raise EnsweakError(f"{path}:{number}: time {times[0]:g} s falls below the {rows[-1][0]:g} s "
                               f"of the line before")
        rows.append([times[0], *values[1::2]])
    if len(rows) < 2:
        raise EnsweakError(f"{path}: at least 2 points are needed, the data holds 1")
    data = np.array(rows)
    currents = {name: sign * data[:, column] for column, (name, (_, sign)) in enumerate(SIGNALS.items(), start=1)}
    return data[:, 0], currents


def read_log(path):
    """The last tramp_us and each signal's on-state and predicted current printed in the run log, in their
    printed units."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise EnsweakError(f"{path}: no such file") from None
    except OSError as error:
        raise EnsweakError(f"{path}: unreadable ({error})") from None
    printed = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    values = {}
    for name in VALUES:
        if name not in printed:
            raise EnsweakError(f"{path}: no {name} printed")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise EnsweakError(f"{path}: {name} = {printed[name]} is not a number")
        if name in POSITIVE and value <= 0:
            raise EnsweakError(f"{path}: {name} = {printed[name]} is not positive")
        values[name] = value
    return values


def settle_time(times, currents, tramp, ion, ipred):
    """Seconds from the ramp end to the last entry into the band around ion, or the window if none is kept."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if times.ndim != 1 or times.shape != currents.shape:
        raise EnsweakError(f"time and current differ in shape ({times.shape} and {currents.shape})")
    if times.size < 2:
        raise EnsweakError(f"at least 2 points are needed, the data holds {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(currents))):
        raise EnsweakError("time or current holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise EnsweakError("time falls from one point to the next")
    for name, value in (("tramp", tramp), ("ipred", ipred)):
        if not (math.isfinite(value) and value > 0):
            raise EnsweakError(f"{name} = {value:g} is not positive")
    if not math.isfinite(ion):
        raise EnsweakError(f"ion = {ion:g} is not a number")
    if times[-1] < tramp:
        raise EnsweakError(f"the data ends at {times[-1] * 1e6:g} us, before the ramp ends at {tramp * 1e6:g} us")

    # dead signal
    window = WINDOW_US * 1e-6
    if ion <= HALF * ipred:
        return window

    # last sample outside the band
    width = BAND * ion
    outside = np.flatnonzero(np.abs(currents - ion) > width)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        return window

    # entry at the edge that was crossed
    edge = ion + math.copysign(width, currents[last] - ion)
    fraction = (edge - currents[last]) / (currents[last + 1] - currents[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return max(0.0, float(entry - tramp))


def settle_times(times, currents, values):
    """Each signal's settle time in seconds from its column and its printed on-state and prediction."""
    tramp = values["tramp_us"] * 1e-6
    settled = {}
    for name in SIGNALS:
        try:
            settled[name] = settle_time(times, currents[name], tramp, values[f"{name}_na"] * 1e-9,
                                        values[f"{name}_pred_na"] * 1e-9)
        except EnsweakError as error:
            raise EnsweakError(f"{name}: {error}") from None
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.checks.startup",
                                     description=f"start-up time of the bias reference and both OTAs from "
                                                 f"$SIGNOFF_DIR/{DATA} and {LOG}, for signoff")
    parser.parse_args(argv)
    try:
        folder = wrdata.run_folder()
        path = folder / DATA
        times, currents = read(path)
        values = read_log(folder / LOG)
        try:
            settled = settle_times(times, currents, values)
        except EnsweakError as error:
            raise EnsweakError(f"{path}: {error}") from None
    except EnsweakError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, seconds in settled.items():
        print(f"t_{name}_us = {seconds * 1e6:.6g}")
    print(f"t_start_us = {max(settled[name] for name in COUNTED) * 1e6:.6g}")
    print(f"i_end_na = {currents['ib1'][-1] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
