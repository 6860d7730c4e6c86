import shutil
import subprocess

import klayout.db as db
import pytest

from ensweak import pdk, topology
from ensweak.layout.geometry import SegmentShape, UnitShape
from ensweak.layout.magic import PROCS, SEGMENT_PROCS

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
