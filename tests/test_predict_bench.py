import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from ensweak import EnsweakError, predict
from ensweak.checks import predict as bench
from ensweak.checks import wi

SCHEMATIC = ROOT / "cells" / "ulgm_ota.spice"
EXTRACTED = ROOT / "tests" / "fixtures" / "predict" / "ulgm_ota_extracted.spice"
DESIGN = ROOT / "design" / "ulgm_ota.toml"
# the hottest corner, where the drain diffusions leak a quarter of the conversion mirror's current
POINT = ("sf", 85, 1.0)


def environment(tmp_path, point=POINT, netlist=EXTRACTED):
    corner, temperature, vdd = point
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {corner} temp={temperature} vdd={vdd}", *wi.header(corner, temperature, vdd)])
                      + "\n")
    (tmp_path / "work").mkdir(exist_ok=True)
    return dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temperature),
                SIGNOFF_VDD=str(vdd), OMP_NUM_THREADS="1")


def run_command(env):
    return subprocess.run([sys.executable, "-m", "ensweak.checks.predict", "ulgm_ota"], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def netlist_with(tmp_path, old, new, count=1):
    text = EXTRACTED.read_text()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new, count))
    return path


def test_every_extracted_unit_finds_its_device():
    schematic = wi.read_cell(SCHEMATIC, "ulgm_ota")
    extracted = wi.read_cell(EXTRACTED, "ulgm_ota")
    names = predict.match(schematic, extracted)
    counted = {}
    for name in names.values():
        counted[name] = counted.get(name, 0) + 1
    expected = {}
    for transistor in schematic.transistors:
        if not transistor.dummy:
            name = predict.device_of(transistor.name)
            expected[name] = expected.get(name, 0) + 1
    assert counted == expected


def test_drain_and_source_may_swap_in_extraction(tmp_path):
    path = netlist_with(tmp_path, "X168 nb inp s2 vdd", "X168 s2 inp nb vdd")
    names = predict.match(wi.read_cell(SCHEMATIC, "ulgm_ota"), wi.read_cell(path, "ulgm_ota"))
    assert names["X168"] == "mr2"


@pytest.mark.parametrize("old, new, words", [
    ("X168 nb inp s2 vdd", "X168 nb inp s9 vdd", "X168 of"),
    ("X168 nb inp s2 vdd sky130_fd_pr__pfet_01v8_lvt", "X168 nb inp s2 vdd sky130_fd_pr__pfet_01v8_hvt", "X168 of"),
])
def test_a_unit_on_other_nets_or_of_another_type_fails(tmp_path, old, new, words):
    path = netlist_with(tmp_path, old, new)
    with pytest.raises(EnsweakError, match=words) as error:
        predict.match(wi.read_cell(SCHEMATIC, "ulgm_ota"), wi.read_cell(path, "ulgm_ota"))
    assert "\n" not in str(error.value)


def test_a_device_without_units_in_the_extraction_fails(tmp_path):
    lines = [line for line in EXTRACTED.read_text().splitlines() if not re.match(r"X\d+ out nx vdd vdd ", line)]
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(EnsweakError, match="device mco of .* has no unit"):
        predict.match(wi.read_cell(SCHEMATIC, "ulgm_ota"), wi.read_cell(path, "ulgm_ota"))


def test_two_schematic_devices_on_the_same_nets_fail(tmp_path):
    text = SCHEMATIC.read_text().replace("xmco_0 out nx vdd vdd", "xmco_0 nx nx vdd vdd")
    path = tmp_path / "schematic.spice"
    path.write_text(text)
    with pytest.raises(EnsweakError, match="mcd and mco .* share their terminal nets"):
        predict.match(wi.read_cell(path, "ulgm_ota"), wi.read_cell(EXTRACTED, "ulgm_ota"))


@pytest.mark.parametrize("found, expected", [
    ({("mcd", "id"): 10.1, ("mnb", "id"): -9.9}, (10.1, "mcd", "id")),
    ({("mcd", "id"): -9.9, ("mnb", "id"): 10.1}, (10.1, "mnb", "id")),
    ({("mcd", "id"): 9.9, ("mnb", "id"): -10.1}, (-10.1, "mnb", "id")),
    ({("mcd", "id"): -10.1, ("mnb", "id"): 9.9}, (-10.1, "mcd", "id")),
    ({("mnb", "id"): 2.0, ("mcd", "id"): -2.0}, (-2.0, "mcd", "id")),
])
def test_the_largest_error_by_size_in_either_order(found, expected):
    assert predict.largest(found) == expected
    assert predict.largest(dict(reversed(list(found.items())))) == expected


def test_no_figure_to_compare_fails():
    with pytest.raises(EnsweakError, match="no device to compare"):
        predict.largest({})


@pytest.fixture(scope="module")
def command_run(lut_folder, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("predict_bench")
    result = run_command(environment(tmp_path))
    assert result.returncode == 0, result.stderr
    return tmp_path / "work", result.stdout


def test_the_command_prints_the_largest_error(command_run):
    work, stdout = command_run
    figures = re.findall(r"^err_max_pct = ([0-9.]+)$", stdout, re.M)
    assert len(figures) == 1
    assert re.search(r"^predict: largest error [-+][0-9.]+ % at m\w+ (id|gm_id), sf, 85 C, 1 V, over 28 figures "
                     r"of 14 devices$", stdout, re.M)
    # the figure recomputed from the table that the command writes: the largest |predicted / simulated - 1|
    rows = [line.split() for line in (work / "predict.txt").read_text().splitlines()[1:]]
    by_hand = max(abs(100 * (float(predicted) / float(simulated) - 1)) for _, _, predicted, simulated, _ in rows)
    assert float(figures[0]) == pytest.approx(by_hand, abs=2e-3)


def test_the_extracted_currents_agree_with_a_schematic_simulation(command_run, tmp_path):
    # the schematic carries the same diffusions, so its operating point is a second simulation of the same circuit
    work, _ = command_run
    extracted = {(line.split()[0], line.split()[1]): float(line.split()[3])
                 for line in (work / "predict.txt").read_text().splitlines()[1:]}
    schematic = predict.simulate(SCHEMATIC, "ulgm_ota", DESIGN, POINT, tmp_path)
    for (name, quantity), value in extracted.items():
        assert value == pytest.approx(schematic["devices"][name][quantity], rel=0.01), (name, quantity)
    # the conversion mirror loses about a quarter of its current to its drain diffusions at 85 C
    assert extracted[("mcd", "id")] < 0.8 * extracted[("mnb", "id")]


@pytest.mark.parametrize("change, words", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_CORNER": "nokit"}, "SIGNOFF_CORNER=nokit is no corner"),
    ({"SIGNOFF_TEMP": "30"}, "SIGNOFF_TEMP=30 C has no table"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD=high is not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no such netlist"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "no such header"),
])
def test_the_command_fails_on_bad_input(tmp_path, change, words):
    env = environment(tmp_path)
    for name, value in change.items():
        if value is None:
            env.pop(name)
        else:
            env[name] = value
    result = run_command(env)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and words in lines[0]


def test_a_garbled_extraction_fails(tmp_path):
    path = netlist_with(tmp_path, "X168 nb inp s2 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.5984",
                        "X168 nb inp s2 vdd sky130_fd_pr__pfet_01v8_lvt ad=")
    result = run_command(environment(tmp_path, netlist=path))
    assert result.returncode != 0 and "garbled parameter" in result.stderr


def test_point_of_environment_reads_whole_degrees(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    assert bench.point_of_environment() == ("ff", -20, 1.4)


# devices meant to be off in an extraction, which keeps no instance names
def test_off_devices_of_an_extraction_are_found_through_the_schematic():
    fixture = wi.read_design(DESIGN)
    assert fixture.off
    extracted = wi.read_cell(EXTRACTED, "ulgm_ota")
    names = predict.match(wi.read_cell(SCHEMATIC, "ulgm_ota"), extracted)
    kept = wi.measured(extracted, fixture, names)
    left = [transistor for transistor in extracted.transistors if not transistor.dummy and transistor not in kept]
    assert sorted(names[transistor.name] for transistor in left) == sorted(fixture.off)


def test_an_off_device_missing_from_the_extraction_fails():
    fixture = wi.read_design(DESIGN)
    extracted = wi.read_cell(EXTRACTED, "ulgm_ota")
    names = predict.match(wi.read_cell(SCHEMATIC, "ulgm_ota"), extracted)
    with pytest.raises(EnsweakError, match="device mzz of the off list is not in ulgm_ota"):
        wi.measured(extracted, wi.Fixture(fixture.held, fixture.bias, (*fixture.off, "mzz")), names)


def test_off_devices_of_an_extraction_without_the_schematic_fail():
    with pytest.raises(EnsweakError, match="of the off list is not in ulgm_ota"):
        wi.measured(wi.read_cell(EXTRACTED, "ulgm_ota"), wi.read_design(DESIGN))
