import json

import pytest

from ensweak import EnsweakError, junctions, ngspice, pdk
from ensweak.checks import wi

DEVICE = "pfet_01v8_hvt"
INSTANCE = pdk.device(DEVICE).instance


def unit_leakage(tmp_path, w, reverse, corner="sf", temperature=85):
    """ibd of one off unit of width w with its diffusion drawn as the netlist writer gives it."""
    area, perimeter = junctions.diffusion(w)
    lines = ["* one unit", *wi.header(corner, temperature, 1.2), f".option gmin={junctions.GMIN:g}",
             f"vd d 0 {-reverse:g}", f"x1 d 0 0 0 {pdk.device(DEVICE).model} w={w:g} l=2 nf=1 ad={area:g} as={area:g} "
             f"pd={perimeter:g} ps={perimeter:g}", ".control", "op", f"print @m.x1.{INSTANCE}[ibd]", ".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), tmp_path, "unit")
    return abs(ngspice.values(text, [f"@m.x1.{INSTANCE}[ibd]"], tmp_path / "unit.log")[f"@m.x1.{INSTANCE}[ibd]"])


@pytest.fixture(scope="module")
def report(lut_folder):
    return junctions.load(lut_folder)


@pytest.mark.parametrize("w, reverse", [(13.98, 0.55), (8.96, 0.9), (4.0, 0.05)])
def test_a_unit_between_the_tabulated_widths_and_biases(report, tmp_path, w, reverse):
    # second simulation: the unit itself at a W and a reverse bias off the table's nodes
    simulated = unit_leakage(tmp_path, w, reverse)
    assert junctions.leakage(report, DEVICE, "sf", 85, w, reverse) == pytest.approx(simulated, rel=0.02)


def test_diffusion_of_a_unit_is_what_extraction_reports():
    # the extracted conversion unit reads ad=4.0542 pd=28.54
    assert junctions.diffusion(13.98) == pytest.approx((4.0542, 28.54))


def test_leakage_grows_with_temperature_and_reverse_bias(report):
    cold, hot = (junctions.leakage(report, DEVICE, "tt", temperature, 13.98, 0.6) for temperature in (27, 85))
    assert hot > 100 * cold
    low, high = (junctions.leakage(report, DEVICE, "tt", 85, 13.98, reverse) for reverse in (0.2, 1.0))
    assert high > low
    assert junctions.leakage(report, DEVICE, "tt", 85, 13.98, 0.0) == pytest.approx(0.0, abs=1e-16)


def test_a_forward_bias_reads_as_none_and_a_larger_one_as_the_last_node(report):
    assert junctions.leakage(report, DEVICE, "tt", 85, 4.0, -0.3) == junctions.leakage(report, DEVICE, "tt", 85, 4.0, 0.0)
    assert junctions.leakage(report, DEVICE, "tt", 85, 4.0, 2.0) == junctions.leakage(report, DEVICE, "tt", 85, 4.0, 1.4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(EnsweakError, match="no junction table; run `ensweak luts`"):
        junctions.load(tmp_path)


def test_garbled_and_stale_tables_fail(report, tmp_path):
    path = junctions.output(tmp_path)
    path.write_text("{not json")
    with pytest.raises(EnsweakError, match="garbled junction table"):
        junctions.load(tmp_path)
    broken = json.loads(json.dumps(report))
    broken["junctions"][DEVICE]["tt"]["85"]["4"] = broken["junctions"][DEVICE]["tt"]["85"]["4"][:-1]
    path.write_text(json.dumps(broken))
    with pytest.raises(EnsweakError, match="garbled junction table"):
        junctions.load(tmp_path)
    stale = dict(report, header=dict(report["header"], gmin=1e-12))
    path.write_text(json.dumps(stale))
    with pytest.raises(EnsweakError, match="stale junction table"):
        junctions.load(tmp_path)


def test_an_unknown_point_fails(report):
    with pytest.raises(EnsweakError, match="no pfet_01v8_hvt at tt, 30 C"):
        junctions.leakage(report, DEVICE, "tt", 30, 4.0, 0.5)
