import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, run_post
from ensweak import EnsweakError
from ensweak.benches import LINRANGE_DATA, LINRANGE_SWEEP
from ensweak.checks import linrange

FIXTURE = ROOT / "tests" / "fixtures" / "linrange" / "tt_temp_27"
START, STOP, STEP = LINRANGE_SWEEP
VID = np.linspace(START, STOP, int(round((STOP - START) / STEP)) + 1)
# x / (2 n UT) at the edge of a tanh pair, where 1 - tanh^2 = 0.9
EDGE = math.atanh(math.sqrt(0.1))
UT = 1.380649e-23 * 300.15 / 1.602176634e-19


def pair(vid, offset, scale, current=2e-9):
    return current * np.tanh((vid - offset) / scale)


def write(folder, vid, iout):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f" {voltage: .10e} {current: .10e} \n" for voltage, current in zip(vid, iout)]
    (folder / LINRANGE_DATA).write_text("".join(lines))
    return folder


def run_command(folder):
    return run_post("ensweak.checks.linrange", folder)


# hand calculation
@pytest.mark.parametrize("offset", [0.0, 3.2e-3, -7.7e-3])
def test_hand_calculation(tmp_path, offset):
    n = 1.35
    scale = 2 * n * UT
    expected = 2 * scale * EDGE
    result = linrange.measure(*linrange.read(write(tmp_path, VID, pair(VID, offset, scale)) / LINRANGE_DATA))
    assert expected == pytest.approx(45.735e-3, abs=0.005e-3)
    assert result.span == pytest.approx(expected, rel=0.01)
    assert result.low == pytest.approx(offset - scale * EDGE, rel=0.01)
    assert result.high == pytest.approx(offset + scale * EDGE, rel=0.01)
    assert result.offset == pytest.approx(offset, abs=1e-6)
    assert result.slope == pytest.approx(2e-9 / scale, rel=0.001)


# asymmetric curves
def piecewise(vid, offset):
    """A tanh pair of 40 mV scale below the offset and 90 mV above it, with one slope at the offset."""
    low, high = 0.04, 0.09
    x = vid - offset
    scale = np.where(x < 0, low, high)
    return 1e-9 * scale / low * np.tanh(x / scale), (offset - low * EDGE, offset + high * EDGE)


def exponential(vid, offset):
    """A slope that grows as exp(x / 150 mV), so it leaves 10 % at ln 0.9 and ln 1.1 of the scale."""
    scale = 0.15
    return 1e-9 * np.expm1((vid - offset) / scale), (offset + scale * math.log(0.9), offset + scale * math.log(1.1))


@pytest.mark.parametrize("mirrored", [False, True], ids=["plain", "mirrored"])
@pytest.mark.parametrize("curve", [piecewise, exponential])
def test_asymmetric(curve, mirrored):
    offset = 2.1e-3
    if mirrored:
        iout, (low, high) = curve(-VID, offset)
        iout, low, high = -iout, -high, -low
        offset = -offset
    else:
        iout, (low, high) = curve(VID, offset)
    result = linrange.measure(VID, iout)
    assert result.offset == pytest.approx(offset, abs=1e-6)
    assert result.offset - result.low == pytest.approx(offset - low, rel=0.01)
    assert result.high - result.offset == pytest.approx(high - offset, rel=0.01)
    assert result.span == pytest.approx(high - low, rel=0.01)


# the 100 mVpp limit of the specification
@pytest.mark.parametrize("span", [99e-3, 101e-3])
def test_near_limit(span):
    result = linrange.measure(VID, pair(VID, 1.5e-3, span / (2 * EDGE)))
    assert result.span == pytest.approx(span, abs=0.1e-3)
    assert (result.span >= 100e-3) == (span >= 100e-3)


def test_negative_going():
    iout = pair(VID, -4e-3, 0.05)
    rising = linrange.measure(VID, iout)
    falling = linrange.measure(VID, -iout)
    assert falling.slope == pytest.approx(-rising.slope)
    assert (falling.low, falling.high, falling.offset) == pytest.approx((rising.low, rising.high, rising.offset))


def test_fixture():
    vid, iout = linrange.read(FIXTURE / LINRANGE_DATA)
    assert vid.size == round((STOP - START) / STEP) + 1 and vid[0] == START and vid[-1] == STOP
    result = linrange.measure(vid, iout)
    assert math.isfinite(result.span) and result.low < result.offset < result.high
    assert np.all(np.diff(iout) > 0)
    assert result.offset == pytest.approx(np.interp(0.0, iout, vid), abs=1e-9)
    crossing = np.searchsorted(vid, result.offset)
    assert iout[crossing - 1] < 0 < iout[crossing]
    assert result.slope > 0


def test_command():
    found = figures(run_command(FIXTURE))
    assert list(found) == ["vos_mv", "gm_nav", "vin_low_mv", "vin_high_mv", "vin_mvpp"]
    result = linrange.measure(*linrange.read(FIXTURE / LINRANGE_DATA))
    assert found["vin_mvpp"] == pytest.approx(result.span * 1e3, abs=1e-3)
    assert found["vin_high_mv"] - found["vin_low_mv"] == pytest.approx(found["vin_mvpp"], abs=2e-3)


# inputs that leave the measure undecided
FAILURES = {
    "missing": "no such file",
    "garbled": "linrange.txt:6: garbled line",
    "empty": "no data",
    "too_few": "2 points",
    "no_crossing": "does not cross zero",
    "flat": "at the offset 0 mV is 0",
    "beyond": "high edge lies beyond the sweep",
}


@pytest.mark.parametrize("case", FAILURES)
def test_command_fails(case):
    result = run_command(CASES / "linrange" / case)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("linrange: ") and FAILURES[case] in lines[0]


@pytest.mark.parametrize("case", FAILURES)
def test_measure_fails(case):
    with pytest.raises(EnsweakError) as error:
        linrange.measure(*linrange.read(CASES / "linrange" / case / LINRANGE_DATA))
    assert FAILURES[case] in str(error.value) and "\n" not in str(error.value)


def test_no_directory():
    result = run_command(None)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("line", ["0.001 2e-10 3e-10", "0.001 2e-1O", "0.001 nan", "vid iout"])
def test_garbled_lines(tmp_path, line):
    path = write(tmp_path, VID[:5], pair(VID[:5], -0.199, 0.05)) / LINRANGE_DATA
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(EnsweakError, match=r"linrange.txt:6: garbled line"):
        linrange.read(path)


def spiked(index, value):
    iout = pair(VID, 0.0, 0.05)
    iout[index] = value
    return VID, iout


@pytest.mark.parametrize("vid, iout, words", [
    (VID, np.cos(VID / 0.05) - 0.9, "crosses zero 2 times"),
    (VID, pair(VID, 0.0, 0.05) + 3e-9, "does not cross zero"),
    (VID, -pair(VID, 0.0, 1.0), "beyond the sweep"),
    (VID, np.where(VID < 0, pair(VID, 0.0, 1.0, 40e-9), pair(VID, 0.0, 0.05)), "low edge lies beyond"),
    (*spiked(VID.size * 5 // 8, np.inf), "not finite"),
    (*spiked(VID.size // 2 - 1, -1.5e308), "not finite at"),
    (VID[::-1], pair(VID, 0.0, 0.05), "does not rise"),
    (VID[:2], pair(VID[:2], -0.1998, 0.05), "2 points"),
])
def test_arrays_fail(vid, iout, words):
    with pytest.raises(EnsweakError, match=re.escape(words)):
        linrange.measure(vid, iout)


def test_zero_slope():
    vid = np.linspace(-0.003, 0.003, 7)
    with pytest.raises(EnsweakError, match="is 0 A/V"):
        linrange.slope_at(vid, np.array([-2, -1, 0, 0, 0, 1, 2]) * 1e-9, 0.0)
