import re

import klayout.db as db
import pytest

from conftest import ROOT, run_ensweak
from ensweak import topology
from ensweak.checks import layout as layout_check
from ensweak.layout import magic, plan as plan_module, run_magic

HVI = (75, 20)


@pytest.fixture(scope="module")
def bias():
    return topology.load("nano_bias")


@pytest.fixture(scope="module")
def script(bias):
    return magic.script(plan_module.build(bias), "nano_bias.gds", "ensweak layout nano_bias")


@pytest.fixture(scope="module")
def bias_gds(script, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    (folder / "nano_bias.tcl").write_text(script)
    return run_magic(folder / "nano_bias.tcl", folder / "gds" / "nano_bias.gds")


def test_ota_views_are_the_committed_ones(tmp_path):
    for command in ("netlist", "layout"):
        extra = ["--no-magic"] if command == "layout" else []
        result = run_ensweak("--views", str(tmp_path), command, *extra, "ulgm_ota")
        assert result.returncode == 0, result.stderr
    for view in ("cells/ulgm_ota.spice", "layout/ulgm_ota.tcl"):
        assert (tmp_path / view).read_bytes() == (ROOT / view).read_bytes(), view


def _sections(script):
    """Lines of the script under each '# ...' heading."""
    sections, name = {}, None
    for line in script.splitlines():
        if line.startswith("# "):
            name = line[2:]
        elif name:
            sections.setdefault(name, []).append(line)
    return sections


def _region(lines, layer):
    region = db.Region()
    for line in lines:
        words = line.split()
        if words[:2] == ["rect", layer]:
            region.insert(db.DBox(*map(float, words[2:6])).to_itype(0.001))
    return region.merged()


def test_each_ring_closes_around_its_own_rows_in_the_script(bias, script):
    sections = _sections(script)
    places = {}
    for heading, lines in sections.items():
        found = re.fullmatch(r"(\w+) row \d+", heading)
        for line in lines if found else []:
            if line.startswith("place"):
                x, y = map(float, line.split()[-2:])
                places.setdefault(found[1], []).append(db.Point(round(x * 1000), round(y * 1000)))
    assert set(places) == {array["name"] for array in bias.arrays}

    for ring in bias.rings:
        lines = sections[f"{ring['name']} ring"]
        diffusion = "nsd" if ring["kind"] == "n" else "psd"
        for layer in (diffusion, "locali"):
            loops = list(_region(lines, layer).each())
            assert len(loops) == 1 and loops[0].holes() == 1, (ring["name"], layer)
            hole = db.Polygon(list(loops[0].each_point_hole(0)))
            for array, points in places.items():
                held = [hole.inside(point) for point in points]
                assert all(held) if array in ring["arrays"] else not any(held), (ring["name"], array)
        if ring["kind"] == "n":
            assert (_region(lines, "nsd") - _region(lines, "nwell")).is_empty()


def test_built_layout_holds_its_units_and_rings(bias, bias_gds):
    report = layout_check.check(bias, bias_gds)
    assert report.passed, report.text()
    assert [ring.name for ring in report.rings if ring.intact] == [ring["name"] for ring in bias.rings]


def test_thick_oxide_marker_covers_the_natives_and_crosses_no_device(bias, bias_gds):
    layout = db.Layout()
    layout.read(str(bias_gds))
    top = layout.top_cell()

    def flat(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    marker = flat(HVI)
    assert not marker.is_empty()
    for layer in (layout_check.DIFF, layout_check.TAP):
        shapes = flat(layer)
        assert (shapes.interacting(marker) - shapes.inside(marker)).is_empty()
    layout_plan = plan_module.build(bias)
    natives = [(slot, row) for row in layout_plan.rows if row.kind == "fet"
               and bias.units[row.unit].device == "nfet_03v3_nvt" for slot in row.slots]
    assert natives
    for slot, row in natives:
        channel = db.DBox(*layout_check.expected_channel(slot, row)).to_itype(layout.dbu)
        assert (db.Region(channel) - marker).is_empty(), slot.instance


@pytest.mark.parametrize("which", ["dummy", "segment"])
def test_a_missing_resistor_dummy_or_segment_fails(bias, bias_gds, tmp_path, which):
    row = next(row for row in plan_module.build(bias).rows if row.kind == "resistor")
    slot = row.slots[0] if which == "dummy" else row.slots[5]
    layout = db.Layout()
    layout.read(str(bias_gds))
    top = layout.top_cell()
    here = db.DPoint(slot.x, slot.y)
    hits = [inst for inst in top.each_inst() if inst.dbbox().contains(here) and "res_high_po" in inst.cell.name]
    assert len(hits) == 1
    hits[0].delete()
    broken = tmp_path / "nano_bias.gds"
    layout.write(str(broken))
    report = layout_check.check(bias, broken)
    assert not report.passed
    assert [missing.instance for missing in report.missing] == [slot.instance]
