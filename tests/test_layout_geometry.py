import shutil
import subprocess

import klayout.db as db
import pytest

from ensweak import pdk, topology
from ensweak.layout.geometry import UnitShape
from ensweak.layout.magic import PROCS

METAL1 = (68, 20)


def _metal1_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*METAL1))).merged()
    return [tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox().to_dtype(layout.dbu) for p in region.each())]


@pytest.mark.parametrize("key", ["pair", "tail", "conversion", "division", "follower"])
def test_generator_terminals_are_where_the_model_puts_them(key, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    unit = topology.load("ulgm_ota").units[key]
    script = tmp_path / "unit.tcl"
    script.write_text("drc off\nsnap internal\n" + PROCS + f"""
load scratch
set cell [unit {key} {pdk.device(unit.device).model} {unit.w:g} {unit.l:g}]
load probe
place $cell u0 0 0
gds write probe.gds
quit -noprompt
""")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)],
                   cwd=tmp_path, capture_output=True, check=True, stdin=subprocess.DEVNULL)
    found = sorted(_metal1_boxes(tmp_path / "probe.gds"))
    shape = UnitShape(unit.polarity, unit.w, unit.l)
    want = sorted(tuple(round(v, 3) for v in box) for box in shape.terminals().values())
    assert found == want
