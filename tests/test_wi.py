import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, ngspice, pdk
from ensweak.checks import wi

LIMIT = 0.916
DIODE = CASES / "wi" / "diode.spice"
INSTANCE = pdk.device("nfet_01v8_lvt").instance
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+\s*$")

# target ratio, tolerance
TARGETS = {
    "below_limit": (0.85, 0.01),
    "inversion_1": (2 / (1 + math.sqrt(5)), 0.01),
    "inversion_0.05": (2 / (1 + math.sqrt(1.2)), 0.01),
    "just_below": (0.906, 0.005),
    "just_above": (0.926, 0.005),
}


@pytest.fixture(scope="module")
def diode_curve(tmp_path_factory):
    """Ratio and current along the diode's own curve, from a sweep of VGS at every VDS on the same grid."""
    folder = tmp_path_factory.mktemp("diode_curve")
    step, gates, drains = 0.005, (-0.8, 1.0), (0.05, 0.7)
    lines = ["* diode curve", *pdk.models("tt"), ".temp 27", ".option gmin=1e-15", "vg g 0 0", "vd d 0 0.1",
             "x0 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1",
             f".save @m.x0.{INSTANCE}[id] @m.x0.{INSTANCE}[gm]", ".control", "set filetype=binary",
             f"dc vg {gates[0]} {gates[1]} {step} vd {drains[0]} {drains[1]} {step}", "write curve.raw",
             ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "curve")
    vectors = ngspice.raw(folder / "curve.raw")
    gate = np.round(np.arange(gates[0], gates[1] + step / 2, step), 6)
    drain = np.round(np.arange(drains[0], drains[1] + step / 2, step), 6)
    current = vectors[f"@m.x0.{INSTANCE}[id]"].reshape(len(drain), len(gate))
    gmid = vectors[f"@m.x0.{INSTANCE}[gm]"].reshape(len(drain), len(gate)) / np.abs(current)
    plateau = gmid.max(axis=1)
    on_diode = np.searchsorted(gate, drain)
    assert np.allclose(gate[on_diode], drain)
    rows = np.arange(len(drain))
    return gmid[rows, on_diode] / plateau, current[rows, on_diode]


def current_at(curve, target):
    ratio, current = curve
    # the ratio falls as the diode's current rises, so both are reversed for np.interp
    assert ratio[0] > target > ratio[-1]
    return float(np.exp(np.interp(target, ratio[::-1], np.log(current[::-1]))))


def diode_fixture(current):
    return wi.Fixture(held={}, bias={"bias": (current, "source")})


@pytest.mark.parametrize("case", TARGETS)
def test_diode_ratio(case, diode_curve, tmp_path):
    target, tolerance = TARGETS[case]
    current = current_at(diode_curve, target)
    result = wi.measure(DIODE, "diode", wi.header("tt", 27, 1.2), diode_fixture(current), tmp_path, 1.2)
    name, value = result.least
    assert name == "x0"
    assert value == pytest.approx(target, abs=tolerance)
    assert (value >= LIMIT) == (target >= LIMIT)


def test_reversed_terminals(diode_curve, tmp_path):
    fixture = diode_fixture(current_at(diode_curve, 0.85))
    header = wi.header("tt", 27, 1.2)
    plain = wi.measure(DIODE, "diode", header, fixture, tmp_path / "plain", 1.2)
    reversed_ = wi.measure(DIODE, "diode_reversed", header, fixture, tmp_path / "reversed", 1.2)
    assert reversed_.least[1] == pytest.approx(plain.least[1], abs=0.002)
    assert reversed_.points["x0"].vds == pytest.approx(plain.points["x0"].vds, abs=1e-3)


def test_extracted_netlist(tmp_path):
    cell = wi.read_cell(CASES / "wi" / "extracted.spice", "pair")
    assert cell.ports == ("bn", "bp", "vdd", "vss")
    assert [transistor.name for transistor in cell.transistors] == ["X0", "X1", "X2", "X3"]
    assert [transistor.dummy for transistor in cell.transistors] == [False, True, False, True]
    assert (cell.transistors[2].device, cell.transistors[2].w, cell.transistors[2].l) == ("pfet_01v8_lvt", 8, 8)

    fixture = wi.Fixture(held={}, bias={"bn": (1e-9, "source"), "bp": (1e-9, "sink")})
    result = wi.measure(cell.path, "pair", wi.header("tt", 27, 1.2), fixture, tmp_path, 1.2)
    assert set(result.ratios) == {"X0", "X2"}
    assert all(0.5 < value <= 1.0 for value in result.ratios.values())
    assert result.points["X2"].vds == pytest.approx(result.points["X0"].vds, abs=0.15)

    skipped = wi.Fixture(held={}, bias=fixture.bias, off=("x2",))
    assert set(wi.measure(cell.path, "pair", wi.header("tt", 27, 1.2), skipped, tmp_path / "off", 1.2).ratios) == {"X0"}


@pytest.mark.parametrize("values, name", [
    ({"a": 0.95, "b": 0.91}, "b"),
    ({"b": 0.91, "a": 0.95}, "b"),
    ({"a": 0.93, "b": 0.93}, "a"),
    ({"b": 0.93, "a": 0.93}, "b"),
])
def test_least(values, name):
    assert wi.least(values) == (name, values[name])


def test_ratios():
    transistor = wi.Transistor("x0", "nfet_01v8_lvt", 4, 4, ("d", "g", "s", "b"), "w=4 l=4")
    points = {"x0": wi.Point(transistor, 1e-9, 25e-9, 0.3, 0.0), "x1": wi.Point(transistor, 2e-9, 40e-9, 0.30004, 0.0)}
    plateau = {points["x0"].condition: 30.0}
    assert points["x1"].condition == points["x0"].condition
    assert wi.ratios(points, plateau) == pytest.approx({"x0": 25 / 30, "x1": 20 / 30})


def test_least_of_nothing():
    with pytest.raises(EnsweakError):
        wi.least({})


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


@pytest.mark.parametrize("cell, words", [
    ("unexpected", ["broken.spice:4", "unexpected line"]),
    ("short", ["broken.spice:8", "garbled device line"]),
    ("parameter", ["broken.spice:12", "garbled parameter"]),
    ("width", ["broken.spice:16", "not a number"]),
    ("high_voltage", ["broken.spice:20", "nfet_g5v0d10v5"]),
    ("hierarchy", ["broken.spice:24", "not a transistor of the kit"]),
    ("twice", ["broken.spice:29", "appears twice"]),
    ("open", ["broken.spice", "no .ends"]),
    ("absent", ["broken.spice", "no subcircuit absent"]),
])
def test_broken_netlist(cell, words):
    with pytest.raises(EnsweakError) as error:
        wi.read_cell(CASES / "wi" / "broken.spice", cell)
    message = one_line(error)
    for word in words:
        assert word in message


def test_missing_netlist(tmp_path):
    with pytest.raises(EnsweakError) as error:
        wi.read_cell(tmp_path / "none.spice", "diode")
    assert "no such netlist" in one_line(error)


def test_design_file():
    fixture = wi.read_design(CASES / "wi" / "ulgm_ota.toml")
    assert fixture.held == {"inp": 0.5, "inn": 0.5, "out": 0.5}
    assert fixture.bias == {"ib1": (5e-9, "sink"), "ib2": (5e-9, "sink")}
    assert fixture.off == ()


@pytest.mark.parametrize("text, words", [
    (None, "no such design file"),
    ("[fixture]\nheld = {}\n", "no [bias] table"),
    ("[bias.ib1]\ncurrent = 5e-9\nsense = 'sink'\n", "no [fixture] table"),
    ("[fixture]\n[bias.ib1]\ncurrent = 5e-9\nsense = 'pull'\n", "sense must be"),
    ("[fixture]\n[bias.ib1]\ncurrent = -5e-9\nsense = 'sink'\n", "positive number"),
    ("[fixture\n", "unreadable TOML"),
])
def test_bad_design(tmp_path, text, words):
    path = tmp_path / "cell.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(EnsweakError) as error:
        wi.read_design(path)
    assert words in one_line(error)


@pytest.mark.parametrize("fixture, words", [
    (wi.Fixture(held={}, bias={}), "neither supply, held nor biased"),
    (wi.Fixture(held={"out": 0.5}, bias={"bias": (1e-9, "source")}), "has no pin out"),
    (wi.Fixture(held={}, bias={"bias": (1e-9, "source")}, off=("x9",)), "x9 of the off list"),
])
def test_bad_fixture(tmp_path, fixture, words):
    with pytest.raises(EnsweakError) as error:
        wi.measure(DIODE, "diode", wi.header("tt", 27, 1.2), fixture, tmp_path, 1.2)
    assert words in one_line(error)


def signoff_environment(tmp_path, netlist=DIODE):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt temp=27 vdd=1.2", *wi.header("tt", 27, 1.2)]) + "\n")
    return dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_VDD="1.2", OMP_NUM_THREADS="1")


def run_command(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "ensweak.checks.wi", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_command(tmp_path):
    result = run_command(signoff_environment(tmp_path), "diode", "--design", str(CASES / "wi" / "diode.toml"))
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert len(figures) == 1 and figures[0].startswith("gmid_ratio_min = ")
    assert 0.5 < float(figures[0].split("=")[1]) <= 1.0
    assert re.search(r"^wi: least ratio [0-9.]+ at x0 \(nfet_01v8_lvt w=4 l=4, ", result.stdout, re.M)
    assert (tmp_path / "work" / "ratios.txt").is_file()


@pytest.mark.parametrize("change, words", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_VDD": "high"}, "is not a number"),
    ({"SIGNOFF_NETLIST": str(CASES / "wi" / "broken.spice")}, "no subcircuit diode"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no such netlist"),
    ({"design": CASES / "wi" / "no_bias.toml"}, "no [bias] table"),
    ({"design": CASES / "wi" / "absent.toml"}, "no such design file"),
    ({"header": ".include /nonexistent/models.spice"}, "ngspice:"),
])
def test_command_fails(tmp_path, change, words):
    environment = signoff_environment(tmp_path)
    design = change.pop("design", CASES / "wi" / "diode.toml")
    if "header" in change:
        (tmp_path / "header.spice").write_text(change.pop("header") + "\n")
    for name, value in change.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    result = run_command(environment, "diode", "--design", str(design))
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and words in lines[0]
