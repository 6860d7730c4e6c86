import pytest

from conftest import ROOT
from ensweak import EnsweakError, ngspice, pdk, reference, sizing
from ensweak.checks import wi

DESIGN = ROOT / "design" / "nano_bias.toml"


@pytest.fixture(scope="module")
def bias(lut_folder):
    defined = reference.defined_cell()
    return defined, reference.read(defined, DESIGN), reference.Tables(lut_folder)


def test_dac_line_follows_the_unit_counts(bias):
    defined, design, tables = bias
    lines = [reference.evaluate(defined, design, tables, *sizing.NOMINAL, code=code)["line"]
             for code in (0, 7, 8, 15)]
    # 20 fixed units and the code's units, over the 28 of code 8
    for code, line in zip((0, 7, 8, 15), lines):
        assert line / lines[2] == pytest.approx((20 + code) / 28, rel=0.005), code


def test_copy_error_refers_each_copy_to_a_quarter_of_the_line_diode(bias):
    defined, design, tables = bias
    result = reference.evaluate(defined, design, tables, *sizing.NOMINAL)
    currents = result["currents"]
    assert result["copy_error"]["ib1"] == pytest.approx(100 * (currents["mk1"] / (currents["mnl"] / 4) - 1))
    assert abs(result["copy_error"]["ib1"]) < 1.0


def test_the_core_branch_solves_the_beta_multiplier_loop(bias):
    defined, design, tables = bias
    result = reference.evaluate(defined, design, tables, *sizing.NOMINAL)
    nodes, iref = result["nodes"], result["currents"]["m2"]
    # the resistor's drop is the m2 branch current times the resistance at that corner and temperature
    assert nodes["nr"] == pytest.approx(iref * result["resistance"], rel=1e-6)
    assert nodes["nr"] > 0.05


def test_start_up_leakage_against_ngspice(bias, tmp_path):
    """The natives' leakage into ng at sf, 85 C, 1.4 V, where it is largest, against the schematic."""
    defined, design, tables = bias
    point = ("sf", 85, 1.4)
    predicted = reference.evaluate(defined, design, tables, *point)["leakage"]["mst"]
    cell = wi.read_cell(ROOT / "cells" / "nano_bias.spice", "nano_bias")
    fixture = wi.read_design(DESIGN)
    probe = f"@m.xdut.xmst_0.{pdk.device('nfet_03v3_nvt').instance}[id]"
    lines = ["* start-up leakage", *wi.header(*point), ".option gmin=1e-15", *cell.lines,
             *wi.fixture_lines(cell, fixture, point[2]), ".control", "op", f"print {probe}", ".endc", ".end", ""]
    simulated = abs(ngspice.values(ngspice.run("\n".join(lines), tmp_path, "leak"), [probe])[probe])
    # the tables hold no VDS under 50 mV, where the two lower natives sit, so a factor of 1.5 is allowed
    assert 1 / 1.5 < predicted / simulated < 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_is_the_smallest_in_either_order(order):
    notes = [("vds", 0.30, "m1 at ss"), ("vds", 0.05, "m2 at sf"), ("leakage", 0.4, "mst")][::order]
    least = reference.least_margins(notes)
    assert least["vds"] == (0.05, "m2 at sf")
    assert least["leakage"] == (0.4, "mst")


@pytest.mark.parametrize("target, passes", [("0.6 %", True), ("0.5 %", False)])
def test_start_up_leakage_just_either_side_of_its_target(bias, tmp_path, target, passes):
    """At sf, 85 C, 1.4 V the natives leak 0.55 % of Iref by the sizing; a target of 0.5 % is broken."""
    from ensweak import spec
    defined, design, tables = bias
    text = (ROOT / "specs" / "ensweak.toml").read_text().replace('startup_leakage = "1 %"',
                                                                 f'startup_leakage = "{target}"')
    (tmp_path / "spec.toml").write_text(text)
    targets = spec.load(tmp_path / "spec.toml")["nano_bias"]
    loads = reference.held(defined, 1.4)
    reference._CONTEXT["arguments"] = (defined, design, tables, targets, {("sf", 85, 1.4): loads})
    notes, _, _ = reference.judge(("sf", 85, 1.4))
    margin = reference.least_margins(notes)["leakage"][0]
    assert (margin >= 0) == passes


@pytest.mark.parametrize("text, reason", [
    ("[groups.core_n]\nflavour = 'nfet_01v8_lvt'\n", "garbled sizing"),
    ("not toml ==", "garbled sizing"),
])
def test_a_garbled_sizing_result_fails(bias, tmp_path, text, reason):
    defined, _, _ = bias
    path = tmp_path / "nano_bias.toml"
    path.write_text(text)
    with pytest.raises(EnsweakError, match=reason):
        reference.read(defined, path)


def test_a_missing_sizing_result_fails(bias, tmp_path):
    with pytest.raises(EnsweakError, match="no sizing"):
        reference.read(bias[0], tmp_path / "absent.toml")
