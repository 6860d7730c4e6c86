import dataclasses
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import CASES
from ensweak import pdk, topology
from ensweak.layout import magic, plan as plan_module, run_magic
from ensweak.layout.geometry import SegmentShape, UnitShape
from ensweak.layout.magic import PROCS, SEGMENT_PROCS
from ensweak.layout.plan import BRIDGE_WIDTH

METAL1 = (68, 20)
RPM = (86, 20)


def _boxes(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return [tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox().to_dtype(layout.dbu) for p in region.each())]


def _extent(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return round(box.left, 3), round(box.right, 3)


def _probe(tmp_path, make, place):
    """A GDS of one generated cell placed at the origin of the cell probe."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    script = tmp_path / "unit.tcl"
    script.write_text("drc off\nsnap internal\n" + PROCS + SEGMENT_PROCS + f"""
load scratch
set cell [{make}]
load probe
{place} $cell u0 0 0
gds write probe.gds
quit -noprompt
""")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)],
                   cwd=tmp_path, capture_output=True, check=True, stdin=subprocess.DEVNULL)
    return tmp_path / "probe.gds"


@pytest.mark.parametrize("cell, key", [("ulgm_ota", "pair"), ("ulgm_ota", "tail"), ("ulgm_ota", "conversion"),
                                       ("ulgm_ota", "division"), ("ulgm_ota", "follower"),
                                       ("nano_bias", "native")])
def test_generator_terminals_are_where_the_model_puts_them(cell, key, tmp_path):
    unit = topology.load(cell).units[key]
    gds = _probe(tmp_path, f"unit {key} {pdk.device(unit.device).model} {unit.w:g} {unit.l:g}", "place")
    shape = UnitShape(unit.polarity, unit.w, unit.l, unit.device)
    want = sorted(tuple(round(v, 3) for v in box) for box in shape.terminals().values())
    assert sorted(_boxes(gds, METAL1)) == want
    assert _extent(gds) == (-shape.half_width, shape.half_width)


def test_segment_ends_are_where_the_model_puts_them(tmp_path):
    resistor = topology.load("nano_bias").resistors["r"]
    gds = _probe(tmp_path, f"segment r {resistor.model} {resistor.w:g} {resistor.l:g}", "place_turned")
    shape = SegmentShape(resistor.w, resistor.l)
    want = sorted(tuple(round(v, 3) for v in shape.end(side)) for side in (-1, 1))
    assert sorted(_boxes(gds, METAL1)) == want
    assert _boxes(gds, RPM) == [(-shape.half_length, -shape.half_width, shape.half_length, shape.half_width)]


METAL3 = (70, 20)


def _region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def _bridge_region(layout_plan):
    region = db.Region()
    half = BRIDGE_WIDTH / 2
    for bridge in layout_plan.bridges:
        box = db.DBox(min(bridge.xs) - half, bridge.y - half, max(bridge.xs) + half, bridge.y + half)
        region.insert(box.to_itype(0.001))
    return region.merged()


def test_metal3_of_a_built_two_column_cell_is_its_bridges(tmp_path):
    strip = topology.load("strip_cell", CASES / "layout")
    arrays = [dict(array, column=1) if array["name"] in ("mirror", "degeneration") else array
              for array in strip.arrays]
    layout_plan = plan_module.build(dataclasses.replace(strip, arrays=arrays))
    script = tmp_path / "strip_cell.tcl"
    script.write_text(magic.script(layout_plan, "strip_cell.gds", "test"))
    gds = run_magic(script, tmp_path / "gds" / "strip_cell.gds")
    bridges = _bridge_region(layout_plan)
    assert not bridges.is_empty()
    assert (_region(gds, METAL3) ^ bridges).is_empty()


def test_the_one_column_ota_has_no_metal3(ota_gds):
    assert _region(ota_gds, METAL3).is_empty()
