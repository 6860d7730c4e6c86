import math
import tomllib

import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, sizing, spec, topology

DESIGN = ROOT / "design" / "ulgm_ota.toml"
# slope factors of the pair and the division, from their gm/ID plateaus at tt, 27 C (28.3 /V at W 7.56,
# L 2 um, VDS 0.5 V, VSB 0.2 V, and 27.1 /V at W 4, L 8 um, VDS 0.3 V), as in the hand calculation in runs/
N_PAIR = 1.37
N_DIVISION = 1.43
UT = sizing.thermal_voltage(27)


@pytest.fixture(scope="module")
def cell():
    module = topology.module("ulgm_ota")
    sized = tomllib.loads(DESIGN.read_text())
    return topology.cell(module, sized["options"])


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(DESIGN.read_text())


def test_gm_current_and_sigma_against_the_hand_calculation(cell, committed):
    """Gm = gm_in (1 - c) / K, the supply current and the offset sigma of the hand calculation in runs/."""
    c, k = cell["c"], cell["k"]
    groups = committed["groups"]
    tail = committed["predicted"]["tail"]
    ib2 = committed["bias"]["ib2"]["current"]

    pair = tail / 2 / (N_PAIR * UT)
    gm = pair * (1 - c) / k
    node = tail / 2 * (1 + c)
    current = tail + tail * (1 + c) + ib2 + 2 * node / k

    def sigma_vt(group, shares, a_vt):
        entry = groups[group]
        return a_vt * 1e-3 / math.sqrt(shares * entry["scale"] * entry["w"] * entry["l"])

    # fitted A_VT of runs/ mismatch fit report, mV um
    narrow_gm = node / k / (N_DIVISION * UT)
    terms = [sigma_vt("pair", 8, 9.961) / (1 - c)] * 2
    terms += [sigma_vt("pair", cell["devices"]["mr1"][1], 9.961) * c / (1 - c)] * 2
    terms += [sigma_vt("division", 1, 3.967) * narrow_gm / gm] * 2
    terms += [sigma_vt("division", cell["devices"]["mwa"][1], 3.967) * narrow_gm / gm] * 2
    terms += [sigma_vt("conversion", 1, 5.503) * narrow_gm / gm] * 2
    sigma = math.sqrt(sum(term ** 2 for term in terms))

    predicted = committed["predicted"]
    assert predicted["gm"] == pytest.approx(gm, rel=0.15)
    assert predicted["current"] == pytest.approx(current, rel=0.05)
    assert predicted["offset_sigma"] == pytest.approx(sigma, rel=0.15)


def test_committed_design_predicts_its_own_figures(cell, committed, lut_folder):
    design = sizing.read(cell, DESIGN)
    result = sizing.evaluate(cell, design, sizing.Tables(lut_folder), *sizing.NOMINAL)
    assert result["gm"] == pytest.approx(committed["predicted"]["gm"], rel=1e-3)
    assert result["supply"] == pytest.approx(committed["predicted"]["current"], rel=1e-3)


def test_an_lvt_tail_is_refused_naming_device_and_point(cell, lut_folder):
    design = sizing.read(cell, DESIGN)
    design.groups["tail"].flavour = "pfet_01v8_lvt"
    targets = spec.load()[spec.CELL]
    points = [("fs", 85, 1.4), ("sf", -20, 1.0)]
    fits = {name: 10.0 for name in ("pfet_01v8_lvt", "pfet_01v8_hvt", "nfet_01v8", "nfet_01v8_lvt")}
    least, _ = sizing.margins(cell, design, sizing.Tables(lut_folder), targets, fits, points)
    with pytest.raises(EnsweakError, match=r"ulgm_ota: refused, .* fails by [0-9.]+% at m\w+ at (fs, 85|sf, -20) C"):
        sizing.verdict("ulgm_ota", least)


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_names_the_worst_check_in_either_order(order):
    least = dict(list({"vds": (-0.02, "mt1 at sf, -20 C, 1.0 V: 85.0 mV"),
                       "gmid_ratio": (-0.10, "mp1 at fs, -20 C, 1.4 V: 0.842"),
                       "supply": (-0.50, "sf, -20 C: 30.0 %/V")}.items())[::order])
    with pytest.raises(EnsweakError, match=r"gm/ID over plateau fails by 10.0% at mp1 at fs, -20 C"):
        sizing.verdict("ulgm_ota", least)


def test_verdict_passes_a_margin_of_zero_and_a_missed_target():
    sizing.verdict("ulgm_ota", {"vds": (0.0, "mt1"), "supply": (-0.3, "sf, -20 C")})


def test_a_missing_table_fails_with_one_line(tmp_path):
    with pytest.raises(EnsweakError, match=r"no such table; run `ensweak luts`") as error:
        sizing.Tables(tmp_path).slice("pfet_01v8_hvt", "tt", 27, 4.0, 2.0)
    assert "\n" not in str(error.value)


def test_a_bad_spec_stops_the_sizer_before_it_writes(tmp_path):
    with pytest.raises(EnsweakError, match=r"gm_high.toml: ulgm_ota.gm: .* outside row gm_trimmed"):
        sizing.size("ulgm_ota", spec_path=CASES / "specs" / "gm_high.toml", folder=tmp_path / "luts",
                    out=tmp_path / "design")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("options, message", [
    ({"colour": "red"}, r"option 'colour': ulgm_ota has options drive, replica"),
    ({"drive": "mirror"}, r"drive 'mirror': follower or diode"),
    ({"tail": "nfet_01v8"}, r"tail 'nfet_01v8': one of pfet_01v8_hvt"),
])
def test_a_bad_option_stops_the_sizer(options, message, tmp_path):
    with pytest.raises(EnsweakError, match=message):
        sizing.size("ulgm_ota", options, folder=tmp_path / "luts", out=tmp_path / "design")


def test_a_garbled_design_file_fails_with_one_line(cell, tmp_path):
    path = tmp_path / "ulgm_ota.toml"
    path.write_text(DESIGN.read_text().replace("[groups.tail]", "[groups.tails]"))
    with pytest.raises(EnsweakError, match=r"garbled sizing"):
        sizing.read(cell, path)


@pytest.mark.parametrize("share, refused", [(0.0101, True), (0.0099, False)])
def test_an_off_device_just_over_one_percent_is_refused(share, refused, cell, lut_folder, monkeypatch):
    design = sizing.read(cell, DESIGN)
    off = dict(cell, off={"mc": "mt2"})
    tables = sizing.Tables(lut_folder)
    point = ("ff", 85, 1.4)
    reference = sizing.evaluate(off, design, tables, *point)["currents"]["mt2"]
    monkeypatch.setattr(sizing, "leakage", lambda *arguments: share * reference)
    least, _ = sizing.margins(off, design, tables, spec.load()[spec.CELL], {}, [point])
    assert least["leakage"][1].startswith(f"mc at ff, 85 C, 1.4 V: {100 * share:.2f} % of mt2")
    if refused:
        with pytest.raises(EnsweakError, match=r"leakage at VGS = 0 of a device meant to be off fails by 1.0%"):
            sizing.verdict("ulgm_ota", {"leakage": least["leakage"]})
    else:
        sizing.verdict("ulgm_ota", {"leakage": least["leakage"]})


def test_bias_devices_are_not_judged_by_leakage(cell, lut_folder):
    design = sizing.read(cell, DESIGN)
    design.groups["tail"].flavour = "pfet_01v8_lvt"
    # the start-up aid is judged by its leakage, so the tail's is seen only without it
    least, _ = sizing.margins(dict(cell, off={}), design, sizing.Tables(lut_folder), spec.load()[spec.CELL], {},
                              [("ff", 85, 1.4)])
    assert "leakage" not in least
    least, _ = sizing.margins(cell, design, sizing.Tables(lut_folder), spec.load()[spec.CELL], {}, [("ff", 85, 1.4)])
    assert least["leakage"][1].split()[0] in cell["off"]


def test_leakage_is_the_current_at_zero_gate_voltage(cell, lut_folder):
    design = sizing.read(cell, DESIGN)
    point = sizing.Point(cell, design, sizing.Tables(lut_folder), "fs", 85, 1.0)
    assert sizing.leakage(point, "mt1", 0.4, 0.0) == pytest.approx(point.current("mt1", 0.0, 0.4, 0.0))
    assert sizing.leakage(point, "mt1", 0.4, 0.0) < point.current("mt1", 0.3, 0.4, 0.0)
