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
    codes = (0, 7, 8, 15)
    lines = [reference.evaluate(defined, design, tables, *sizing.NOMINAL, code=code)["line"] for code in codes]
    # 19 fixed steps and the code's steps, over the 26 of the nominal code 7
    assert defined["nominal_code"] == 7
    for code, line in zip(codes, lines):
        assert line / lines[1] == pytest.approx((19 + code) / 26, rel=0.005), code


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


# each copy's path from the reference branch at the nominal code: the mirror into the DAC, the DAC's on groups
# against its diode, the mirror into the line and the copy against the line diode
NOMINAL_BITS = tuple(f"mu{bit}" for bit in range(4) if reference.defined_cell()["nominal_code"] >> bit & 1)
DAC = ("mfx", *NOMINAL_BITS)
CHAIN = ("m4", "mdd", "mnd", *DAC, "mpl", "mlf", "mnl", "mk1")


@pytest.fixture(scope="module")
def nominal_spread(bias):
    from ensweak import mismatch
    defined, design, tables = bias
    fits = {flavour: entry["a_vt_mv_um"] for flavour, entry in mismatch.load(tables.folder)["devices"].items()}
    result = reference.evaluate(defined, design, tables, *sizing.NOMINAL)
    loads = reference.held(defined, sizing.NOMINAL[2])
    spreads = reference.spread(defined, design, tables, fits, sizing.NOMINAL, loads, result, jobs=2)
    return result, fits, spreads


def test_copy_spread_against_a_hand_sum_of_squares(bias, nominal_spread):
    """ib1 against the reference branch at tt, 27 C, 1.2 V: gm/ID times the threshold sigma of each device on the
    way, the DAC's groups weighted by their part of its current; the cascodes are left out of the hand sum."""
    defined, design, _ = bias
    result, fits, spreads = nominal_spread
    currents = result["currents"]
    dac = sum(currents[name] for name in DAC)
    weight = {name: currents[name] / dac for name in DAC}
    terms = {}
    for name in CHAIN:
        group = design.groups[defined["devices"][name][0]]
        area = defined["devices"][name][1] * group.scale * group.stack * group.w * group.l
        sigma_vt = fits[group.flavour] * 1e-3 / area ** 0.5
        terms[name] = (100 * result["devices"][name]["gm_id"] * sigma_vt * weight.get(name, 1.0)) ** 2
    total = sum(terms.values())
    printed = spreads["ib1"]
    assert printed["sigma"] == pytest.approx(total ** 0.5, rel=0.03)
    for name, term in terms.items():
        assert printed["shares"][name] == pytest.approx(term / total, abs=0.02), name
    assert sum(printed["shares"][name] for name in CHAIN) > 0.95


@pytest.mark.parametrize("device, sense", [("mdd", -1), ("m4", 1)])
def test_a_threshold_shift_moves_ib1_against_the_branch_in_its_sense(bias, device, sense):
    """A higher threshold in the DAC's feed lowers its copy; in the diode it raises the diode's VSG and so the copy."""
    defined, design, tables = bias
    ratio = []
    for step in (0.0, 1e-3):
        currents = reference.evaluate(defined, design, tables, *sizing.NOMINAL, offsets={device: step})["currents"]
        ratio.append(currents["mk1"] / currents["m2"])
    assert (ratio[1] - ratio[0]) * sense > 0
    assert 0.005 < abs(ratio[1] / ratio[0] - 1) < 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_copy_sigma_is_the_largest_copy_in_either_order(bias, order):
    defined = bias[0]
    values = dict(zip(("ib1", "ib2", "ib3", "ib4"), (1.2, 1.5, 1.1, 1.3)[::order]))
    spreads = {pin: {"sigma": value, "shares": {}} for pin, value in values.items()}
    spreads["reference"] = spreads[reference.ALONE] = {"sigma": 9.0, "shares": {}}
    assert reference.copy_sigma(defined, spreads) == 1.5


def _rungs(design, **rungs):
    from copy import deepcopy
    moved = deepcopy(design)
    for name, (w, stack, scale) in rungs.items():
        group = moved.groups[name]
        group.w, group.stack, group.scale = w, stack, scale
    return moved


@pytest.mark.parametrize("shares, chosen", [({"m4": 0.5, "mnl": 0.5}, "core_p"), ({"m4": 0.01, "mnl": 0.9}, "line")])
def test_next_rung_takes_the_most_variance_per_area(bias, shares, chosen):
    """Hand figures: the pfet mirrors' next rung quadruples 5 x 32 um2 of gate, the line's 16 x 70.4 um2, so the
    mirrors buy 0.75 of their variance for 480 um2 and the line 0.75 of its for 3379 um2."""
    defined, design, _ = bias
    ladders = dict(defined, matched={"core_p": [(2.0, 1, 1), (2.0, 2, 2)], "line": [(4.4, 1, 1), (4.4, 2, 2)]})
    start = _rungs(design, core_p=(2.0, 1, 1), line=(4.4, 1, 1))
    name, rung = reference.next_rung(ladders, start, {"sigma": 2.0, "shares": shares})
    assert name == chosen
    assert rung == ladders["matched"][chosen][1]


def test_next_rung_is_none_at_the_top_of_every_ladder(bias):
    defined, design, _ = bias
    top = _rungs(design, **{name: ladder[-1] for name, ladder in defined["matched"].items()})
    assert reference.next_rung(defined, top, {"sigma": 2.0, "shares": {"m4": 1.0}}) is None


@pytest.fixture(scope="module")
def rung_below(bias, nominal_spread):
    """The pfet mirrors one rung under the sizing's, and the largest copy sigma that the spread gives there."""
    defined, design, tables = bias
    below = _rungs(design, core_p=(4.0, 4, 2))
    loads = reference.held(defined, sizing.NOMINAL[2])
    result = reference.evaluate(defined, below, tables, *sizing.NOMINAL)
    spreads = reference.spread(defined, below, tables, nominal_spread[1], sizing.NOMINAL, loads, result, jobs=2)
    return below, reference.copy_sigma(defined, spreads)


@pytest.mark.parametrize("above, moves", [(0.01, False), (-0.01, True)])
def test_match_stops_at_its_target_and_climbs_just_past_it(bias, nominal_spread, rung_below, above, moves):
    from types import SimpleNamespace
    defined, _, tables = bias
    below, sigma = rung_below
    target = SimpleNamespace(copy_sigma=sigma + above)
    trial = _rungs(below)
    reference.match(defined, trial, tables, target, nominal_spread[1], reference.held(defined, sizing.NOMINAL[2]),
                    jobs=2, log=lambda line: None)
    rung = trial.groups["core_p"]
    assert ((rung.w, rung.stack, rung.scale) == (5.0, 5, 2)) == moves


def test_match_refuses_a_target_out_of_reach(bias, nominal_spread):
    from types import SimpleNamespace
    defined, design, tables = bias
    fits = nominal_spread[1]
    top = _rungs(design, **{name: ladder[-1] for name, ladder in defined["matched"].items()})
    with pytest.raises(EnsweakError, match="top of its ladder"):
        reference.match(defined, top, tables, SimpleNamespace(copy_sigma=0.1), fits,
                        reference.held(defined, sizing.NOMINAL[2]), jobs=2, log=lambda line: None)


def test_resistor_matching_is_the_kit_s_body_term():
    assert pdk.resistor_matching("sky130_fd_pr__res_high_po_0p35") == pytest.approx(0.0347)
    with pytest.raises(EnsweakError, match="no model file"):
        pdk.resistor_matching("nokit_res_high_po")


def test_a_string_conducts_as_one_unit_of_its_length_times_the_stack(bias):
    """Hand figures for the pfet mirrors, two strings of five 5/16 um units: 2 um of width at L = 16 um to the
    tables, and 800 um2 of gate each."""
    defined, design, tables = bias
    assert (design.groups["core_p"].w, design.groups["core_p"].stack, design.groups["core_p"].scale) == (5.0, 5, 2)
    point = reference.Point(defined, design, tables, *sizing.NOMINAL, 7, reference.held(defined, 1.2))
    assert point.width("m4") == pytest.approx(2.0)
    single = _rungs(design, core_p=(5.0, 1, 2))
    members = [name for name, row in defined["devices"].items() if row[0] == "core_p"]
    assert sorted(members) == ["m3", "m4", "mdd", "mlf", "mpl"]
    assert sizing.area(defined, design) - sizing.area(defined, single) == pytest.approx(5 * 2 * 5 * 16 * 4)
