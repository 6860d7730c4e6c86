import math
import re

import numpy as np
import pytest

from conftest import ROOT, figures, run_post
from ensweak import EnsweakError, ngspice
from ensweak.checks import startup
from ensweak.checks.startup import BAND, COUNTED, DATA, LOG, SIGNALS, WINDOW_US
from test_bias_benches import deck

TRAMP = 100e-6
# on-state and prediction of each signal in nA, the copies as the current they sink
PREDICTED = {"ib1": 3.4, "ib2": 3.4, "ib3": 3.4, "ib4": 3.4, "ota1": 11.4, "ota2": 11.4, "core": 18.6}
ION = 20e-9
IPRED = 20e-9
# a 1 us grid over the ramp and the window, so piecewise linear knots on whole microseconds are sampled exactly
GRID_US = np.arange(0.0, TRAMP * 1e6 + WINDOW_US + 1)
TIMES = GRID_US * 1e-6
FIGURES = [*(f"t_{name}_us" for name in SIGNALS), "t_start_us", "i_end_na"]


def wave(*knots, ion=ION):
    """Current through (us, fraction of ion) knots, joined by straight lines."""
    places, fractions = zip(*knots)
    return ion * np.interp(GRID_US, places, fractions)


def settle_us(currents, ion=ION, times=TIMES):
    return startup.settle_time(times, currents, TRAMP, ion, IPRED) * 1e6


def log_text(tramp_us=TRAMP * 1e6, on=None, predicted=None, skip=()):
    on = dict(PREDICTED, **(on or {}))
    predicted = dict(PREDICTED, **(predicted or {}))
    lines = ["Circuit: * nano_bias and two ulgm_ota start-up",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"tramp_us = {tramp_us:.4e}"]
    for name in SIGNALS:
        lines += [f"{name}_na = {on[name]:.4e}", f"{name}_pred_na = {predicted[name]:.4e}"]
    lines = [line for line in lines if line.split(" = ")[0] not in skip]
    return "\n".join([*lines, "No. of Data Rows : 1", ""])


def settling(knots=((0, 0), (50, 1), (2100, 1)), **late):
    """Every signal in its own sense through the same knots of its on-state, or through its own knots in late."""
    return {name: PREDICTED[name] * 1e-9 * np.interp(GRID_US, *zip(*late.get(name, knots)))
            for name in SIGNALS}


def write(folder, currents=None, times=TIMES, log=None):
    """The data file as wrdata writes it, a time column before each column of ngspice's sense, and the log."""
    currents = settling() if currents is None else currents
    folder.mkdir(parents=True, exist_ok=True)
    columns = [column for name, (_, sign) in SIGNALS.items() for column in (times, sign * currents[name])]
    lines = [" ".join(f"{value:.10e}" for value in row) + "\n" for row in zip(*columns)]
    (folder / DATA).write_text("".join(lines))
    (folder / LOG).write_text(log_text() if log is None else log)
    return folder


def run_command(folder):
    return run_post("ensweak.checks.startup", folder)


# waveforms against hand values
def test_flat_leakage(tmp_path):
    leakage = {name: np.full(TIMES.size, 1e-12) for name in SIGNALS}
    found = figures(run_command(write(tmp_path, leakage)))
    assert found == dict({name: WINDOW_US for name in FIGURES[:-1]}, i_end_na=pytest.approx(1e-3))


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
    path.write_text("ib1_na = 5.0\nvdd = 1.2\n" + log_text(on={"ib1": 3.3876}) + "ib1_na = 3.3876e+00\n")
    values = startup.read_log(path)
    assert values["ib1_na"] == 3.3876 and values["tramp_us"] == 100.0 and values["core_pred_na"] == 18.6


def test_copies_read_in_their_own_sense(tmp_path):
    # wrdata holds the copies negative, as they sink through vsK, and the supplies and the core positive
    write(tmp_path)
    raw = np.loadtxt(tmp_path / DATA)
    _, currents = startup.read(tmp_path / DATA)
    assert raw[-1, 1] < 0 and raw[-1, 9] > 0
    assert {name: currents[name][-1] * 1e9 for name in SIGNALS} == pytest.approx(PREDICTED)


def test_command(tmp_path):
    times_us = np.linspace(0.0, TRAMP * 1e6 + WINDOW_US, 4201)
    taus = dict(zip(SIGNALS, (20, 25, 30, 35, 50, 45, 80)))
    currents = {name: -PREDICTED[name] * 1e-9 * np.expm1(-np.clip(times_us - TRAMP * 1e6, 0.0, None) / taus[name])
                for name in SIGNALS}
    found = figures(run_command(write(tmp_path, currents, times_us * 1e-6)))
    assert list(found) == FIGURES
    for name in SIGNALS:
        assert found[f"t_{name}_us"] == pytest.approx(taus[name] * math.log(1 / BAND), rel=0.005), name
    assert found["t_start_us"] == found["t_ota1_us"]
    assert found["i_end_na"] == pytest.approx(3.4)


# the latest signal
@pytest.mark.parametrize("late, early", [("ib2", "ota1"), ("ota1", "ib2")])
def test_latest_of_two_in_either_order(tmp_path, late, early):
    # the late one enters its band at 600 us after the ramp, the early one at 300 us, the rest at 0
    currents = settling(**{late: ((0, 0), (700, 0.98), (2100, 1)), early: ((0, 0), (400, 0.98), (2100, 1))})
    found = figures(run_command(write(tmp_path, currents)))
    assert found[f"t_{late}_us"] == pytest.approx(600) and found[f"t_{early}_us"] == pytest.approx(300)
    assert found["t_start_us"] == pytest.approx(600)


@pytest.mark.parametrize("excess, expected", [(0.019, 0.0), (0.021, WINDOW_US)])
def test_band_edge_at_window_end(tmp_path, excess, expected):
    currents = settling(ib3=((0, 0), (50, 1), (1500, 1), (2100, 1 + excess)))
    found = figures(run_command(write(tmp_path, currents)))
    assert found["t_ib3_us"] == expected and found["t_start_us"] == expected


@pytest.mark.parametrize("share, expected", [(0.49, WINDOW_US), (0.51, 0.0)])
def test_dead_ota_supply(tmp_path, share, expected):
    # the second OTA settles early on an on-state that is a share of its prediction
    on = share * PREDICTED["ota2"]
    currents = settling()
    currents["ota2"] = currents["ota2"] * share
    found = figures(run_command(write(tmp_path, currents, log=log_text(on={"ota2": on}))))
    assert found["t_ota2_us"] == expected and found["t_start_us"] == expected


def test_the_core_is_printed_and_not_counted(tmp_path):
    currents = settling(core=((0, 0), (1600, 0.98), (2100, 1)), ib4=((0, 0), (150, 0.98), (2100, 1)))
    found = figures(run_command(write(tmp_path, currents)))
    assert found["t_core_us"] == pytest.approx(1500)
    assert found["t_start_us"] == pytest.approx(50) == found["t_ib4_us"]
    assert max(found[f"t_{name}_us"] for name in COUNTED) == found["t_start_us"]


# inputs that leave the start-up time undecided
def append(path, text):
    path.write_text(path.read_text() + text)


def replace_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number - 1] = change(lines[number - 1])
    path.write_text("".join(lines))


def shifted_time(line):
    words = line.split()
    words[4] = f"{float(words[4]) + 1e-7:.10e}"
    return " ".join(words) + "\n"


def drop_column(folder):
    lines = (folder / DATA).read_text().splitlines()
    (folder / DATA).write_text("".join(" ".join(line.split()[:-2]) + "\n" for line in lines))


FAILURES = {
    "no_data": (lambda folder: (folder / DATA).unlink(), DATA, "no such file"),
    "no_log": (lambda folder: (folder / LOG).unlink(), LOG, "no such file"),
    "garbled": (lambda folder: replace_line(folder / DATA, 200, lambda line: line.replace("e", "x", 3)),
                DATA, ":200: garbled line"),
    "times_differ": (lambda folder: replace_line(folder / DATA, 300, shifted_time), DATA,
                     ":300: the time columns differ"),
    "missing_column": (drop_column, DATA, ":1: garbled line"),
    "falling": (lambda folder: append(folder / DATA, " ".join(["1e-03 2e-8"] * 7) + "\n"), DATA,
                ":2102: time 0.001 s falls"),
    "one_point": (lambda folder: (folder / DATA).write_text(" ".join(["0 0"] * 7) + "\n"), DATA, "the data holds 1"),
    "short": (lambda folder: (folder / DATA).write_text(" ".join(["0 0"] * 7) + "\n" + " ".join(["5e-05 1e-08"] * 7)
                                                        + "\n"), DATA, "before the ramp ends"),
    "no_ota2_prediction": (lambda folder: (folder / LOG).write_text(log_text(skip=("ota2_pred_na",))), LOG,
                           "no ota2_pred_na printed"),
    "no_core": (lambda folder: (folder / LOG).write_text(log_text(skip=("core_na",))), LOG, "no core_na printed"),
    "garbled_prediction": (lambda folder: append(folder / LOG, "ib3_pred_na = 3.4O\n"), LOG,
                           "ib3_pred_na = 3.4O is not a number"),
    "tramp_zero": (lambda folder: (folder / LOG).write_text(log_text(tramp_us=0)), LOG, "not positive"),
    "prediction_zero": (lambda folder: (folder / LOG).write_text(log_text(predicted={"ota1": 0})), LOG,
                        "ota1_pred_na = 0.0000e+00 is not positive"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_command_fails(tmp_path, case):
    spoil, name, words = FAILURES[case]
    spoil(write(tmp_path))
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


# the deck on the schematics
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    text = ngspice.run(deck("startup", ("tt", 27, 1.2), ".param tramp=1e-05"), folder, "startup")
    (folder / LOG).write_text(text)
    return folder


def test_the_supply_ramps_from_0_v():
    # with no DC value the supply of the on-state op would be the ramp's value at time 0
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    assert "vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd})" in lines and "alter vdd dc = supply" in lines


def test_the_deck_starts_at_0_and_ends_at_the_on_state(schematic_run):
    times, currents = startup.read(schematic_run / DATA)
    values = startup.read_log(schematic_run / LOG)
    assert times[0] == 0 and max(abs(current[0]) for current in currents.values()) < 1e-12
    assert times[-1] == pytest.approx(10e-6 + WINDOW_US * 1e-6)
    for name in SIGNALS:
        assert currents[name][-1] * 1e9 == pytest.approx(values[f"{name}_na"], rel=BAND), name
        assert values[f"{name}_na"] > startup.HALF * values[f"{name}_pred_na"], name


def test_the_copies_and_the_core_end_at_the_on_state(schematic_run):
    # each column in its own sense against the op at the full supply, and near its prediction
    times, currents = startup.read(schematic_run / DATA)
    values = startup.read_log(schematic_run / LOG)
    assert times[0] == 0 and max(abs(current[0]) for current in currents.values()) < 1e-12
    for name in ("ib1", "ib2", "ib3", "ib4", "core"):
        assert currents[name][-1] * 1e9 == pytest.approx(values[f"{name}_na"], rel=1e-3), name
        assert values[f"{name}_na"] == pytest.approx(values[f"{name}_pred_na"], rel=0.05), name


def test_the_deck_gives_every_figure(schematic_run):
    found = figures(run_command(schematic_run))
    assert list(found) == FIGURES
