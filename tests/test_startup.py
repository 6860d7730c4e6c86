import math
import re

import numpy as np
import pytest

from conftest import figures, run_post
from ensweak import EnsweakError
from ensweak.checks import startup
from ensweak.checks.startup import BAND, DATA, LOG, WINDOW_US

TRAMP = 100e-6
ION = 20e-9
IPRED = 20e-9
# a 1 us grid over the ramp and the window, so piecewise linear knots on whole microseconds are sampled exactly
GRID_US = np.arange(0.0, TRAMP * 1e6 + WINDOW_US + 1)
TIMES = GRID_US * 1e-6


def wave(*knots, ion=ION):
    """Current through (us, fraction of ion) knots, joined by straight lines."""
    places, fractions = zip(*knots)
    return ion * np.interp(GRID_US, places, fractions)


def settle_us(currents, ion=ION, times=TIMES):
    return startup.settle_time(times, currents, TRAMP, ion, IPRED) * 1e6


def log_text(tramp_us=TRAMP * 1e6, ion_na=ION * 1e9, ipred_na=IPRED * 1e9):
    return ("Circuit: * nano_bias start-up\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"tramp_us = {tramp_us:.4e}\nion_na = {ion_na:.4e}\nipred_na = {ipred_na:.4e}\n"
            "No. of Data Rows : 2101\n")


def write(folder, times, currents, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f" {time:.10e}  {current:.10e}\n" for time, current in zip(times, currents)]
    (folder / DATA).write_text("".join(lines))
    (folder / LOG).write_text(log_text() if log is None else log)
    return folder


def run_command(folder):
    return run_post("ensweak.checks.startup", folder)


# waveforms against hand values
def test_flat_leakage(tmp_path):
    found = figures(run_command(write(tmp_path, TIMES, np.full(TIMES.size, 1e-12))))
    assert found == {"t_start_us": 2000.0, "i_end_na": pytest.approx(1e-3)}


def test_settled_during_ramp():
    assert settle_us(wave((0, 0), (50, 1), (2100, 1))) == 0.0


def test_exponential():
    tau = 100e-6
    times = np.linspace(0.0, TRAMP + WINDOW_US * 1e-6, 21001)
    currents = -ION * np.expm1(-np.clip(times - TRAMP, 0.0, None) / tau)
    found = startup.settle_time(times, currents, TRAMP, ION, IPRED)
    assert found == pytest.approx(tau * math.log(1 / BAND), rel=0.005)


def test_overshoot_counts_last_entry():
    # enters at 0.98 near 275 us on the rise, leaves above 1.02 and comes back through 1.02 on the fall
    currents = wave((0, 0), (100, 0), (300, 1.12), (500, 1.0), (2100, 1.0))
    assert settle_us(currents) == pytest.approx(300 + 200 * 0.10 / 0.12 - 100, rel=1e-9)


@pytest.mark.parametrize("deficit, expected", [(0.019, 0.0), (0.021, 50 * 0.001 / 0.021)])
def test_band_edge_at_ramp_end(deficit, expected):
    currents = wave((0, 0), (100, 1 - deficit), (150, 1), (2100, 1))
    assert settle_us(currents) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("share, expected", [(0.499, WINDOW_US), (0.501, 0.0)])
def test_half_of_prediction(share, expected):
    ion = share * IPRED
    assert settle_us(wave((0, 0), (50, 1), (2100, 1), ion=ion), ion=ion) == expected


def test_leaves_band_before_end():
    assert settle_us(wave((0, 0), (50, 1), (1000, 1), (2100, 0.9))) == WINDOW_US


def test_repeated_time():
    currents = wave((0, 0), (100, 0), (300, 1), (2100, 1))
    times = np.insert(TIMES, 150, TIMES[150])
    assert settle_us(np.insert(currents, 150, currents[150]), times=times) == pytest.approx(settle_us(currents))


def test_last_value_counts(tmp_path):
    path = tmp_path / LOG
    path.write_text("ion_na = 5.0\nvdd = 1.2\n" + log_text(ion_na=19.876) + "ion_na = 1.9876e+01\n")
    assert startup.read_log(path) == {"tramp_us": 100.0, "ion_na": 19.876, "ipred_na": 20.0}


def test_command(tmp_path):
    times = np.linspace(0.0, TRAMP + WINDOW_US * 1e-6, 4201)
    currents = -ION * np.expm1(-np.clip(times - TRAMP, 0.0, None) / 50e-6)
    found = figures(run_command(write(tmp_path, times, currents)))
    assert list(found) == ["t_start_us", "i_end_na"]
    assert found["t_start_us"] == pytest.approx(50 * math.log(1 / BAND), rel=0.005)
    assert found["i_end_na"] == pytest.approx(20.0)


# inputs that leave the start-up time undecided
def append(path, text):
    path.write_text(path.read_text() + text)


FAILURES = {
    "no_data": (lambda folder: (folder / DATA).unlink(), DATA, "no such file"),
    "no_log": (lambda folder: (folder / LOG).unlink(), LOG, "no such file"),
    "garbled": (lambda folder: append(folder / DATA, "2.101e-03 2e-8 3e-8\n"), DATA, ":2102: garbled line"),
    "falling": (lambda folder: append(folder / DATA, "1e-03 2e-8\n"), DATA, ":2102: time 0.001 s falls"),
    "one_point": (lambda folder: (folder / DATA).write_text("0 0\n"), DATA, "the data holds 1"),
    "short": (lambda folder: (folder / DATA).write_text("0 0\n5e-05 1e-08\n"), DATA, "before the ramp ends"),
    "no_ion": (lambda folder: (folder / LOG).write_text("tramp_us = 100\nipred_na = 20\n"), LOG, "no ion_na"),
    "garbled_ipred": (lambda folder: append(folder / LOG, "ipred_na = 2O\n"), LOG, "ipred_na = 2O is not a number"),
    "tramp_zero": (lambda folder: (folder / LOG).write_text(log_text(tramp_us=0)), LOG, "not positive"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_command_fails(tmp_path, case):
    spoil, name, words = FAILURES[case]
    spoil(write(tmp_path, TIMES, wave((0, 0), (50, 1), (2100, 1))))
    result = run_command(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"startup: {tmp_path / name}") and words in lines[0]


def test_no_directory():
    result = run_command(None)
    assert result.returncode != 0 and result.stderr.strip() == "startup: SIGNOFF_DIR is not set"


@pytest.mark.parametrize("times, currents, words", [
    (TIMES[::-1], np.zeros(TIMES.size), "time falls"),
    (TIMES[:2], np.zeros(2), "before the ramp ends"),
    (TIMES[:1], np.zeros(1), "the data holds 1"),
    (TIMES, np.full(TIMES.size, np.nan), "not finite"),
])
def test_arrays_fail(times, currents, words):
    with pytest.raises(EnsweakError, match=re.escape(words)):
        startup.settle_time(times, currents, TRAMP, ION, IPRED)
