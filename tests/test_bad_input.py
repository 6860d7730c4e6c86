import pytest

from conftest import CASES, run_ensweak
from ensweak import EnsweakError, pdk

TOPOLOGIES = str(CASES / "topologies")


@pytest.mark.parametrize("case, reason", [
    ("bad_device", "device 'nfet_01v8_bogus': not a device of sky130"),
    ("wrong_kit", "kit 'nokit': only sky130 is supported"),
    ("short_native", "device 'nfet_03v3_nvt': L = 0.91 um is outside 0.5 to 0.9 um"),
    ("absent", "no topology named 'absent'"),
])
def test_layout_writer_stops_with_one_line(case, reason, tmp_path):
    result = run_ensweak("--topologies", TOPOLOGIES, "--views", str(tmp_path), "layout", case, "--no-magic")
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ensweak: ") and reason in lines[0]
    assert case in lines[0]
    assert not (tmp_path / "layout").exists()


@pytest.mark.parametrize("device, low, high", [
    ("nfet_01v8_lvt", 0.145, 20.005),
    ("pfet_01v8_lvt", 0.345, 20.005),
    ("nfet_03v3_nvt", 0.495, 0.905),
    ("nfet_01v8", 0.145, 20.005),
    ("pfet_01v8", 0.145, 20.005),
    ("pfet_01v8_hvt", 0.145, 20.005),
])
def test_length_just_past_each_end_is_refused(device, low, high):
    dev = pdk.device(device)
    pdk.check_size(device, 1.0, dev.l_min)
    with pytest.raises(EnsweakError, match="outside"):
        pdk.check_size(device, 1.0, low)
    pdk.check_size(device, 1.0, dev.l_max)
    with pytest.raises(EnsweakError, match="outside"):
        pdk.check_size(device, 1.0, high)


def test_width_under_minimum_and_off_grid_are_refused():
    with pytest.raises(EnsweakError, match="under 0.42"):
        pdk.check_size("nfet_01v8_lvt", 0.415, 1.0)
    with pytest.raises(EnsweakError, match="off the 0.005 um grid"):
        pdk.check_size("nfet_01v8_lvt", 1.002, 1.0)


def test_made_up_kit_is_refused():
    with pytest.raises(EnsweakError, match="kit 'nokit'"):
        pdk.check_kit("nokit")
