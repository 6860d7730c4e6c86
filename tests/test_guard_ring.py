import dataclasses

import klayout.db as db
import pytest

from conftest import CASES
from ensweak import EnsweakError, topology
from ensweak.checks import layout as layout_check
from ensweak.layout import plan as plan_module

CLEARANCE = 0.1
WIDTH = 0.2


@pytest.fixture(scope="module")
def cell():
    return topology.load("guard_cell", CASES / "guard_ring")


def _frame(box, clearance, width):
    outer = box.enlarged(clearance + width, clearance + width)
    return db.Region(outer.to_itype(0.001)) - db.Region(box.enlarged(clearance, clearance).to_itype(0.001))


def _cut(region, box):
    """The region with a 0.5 um gap across the top side of the ring around box."""
    gap = db.DBox(box.center().x - 0.25, box.top - 0.05, box.center().x + 0.25, box.top + 1.0)
    return region - db.Region(gap.to_itype(0.001))


def draw(path, topo, fault=None, sink=0.0):
    """A GDS of the plan's matched channels, row taps and guard rings, with at most one fault in a ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(topo.name)

    def paint(layer, shape):
        top.shapes(layout.layer(*layer)).insert(shape)

    layout_plan = plan_module.build(topo)
    matched = [array["name"] for array in topo.arrays if array.get("matched")]
    for row in layout_plan.rows:
        if row.array in matched:
            for slot in row.slots:
                x0, y0, x1, y1 = layout_check.expected_channel(slot, row)
                paint(layout_check.POLY, db.DBox(x0, y0 - 0.2, x1, y1 + 0.2))
                paint(layout_check.DIFF, db.DBox(x0 - 0.3, y0, x1 + 0.3, y1))
        strip = db.DBox(row.x0, row.tap[0] + 0.1, row.x1, row.tap[1] - 0.1)
        implants = [layout_check.NSDM, layout_check.NWELL] if row.polarity == "p" else [layout_check.PSDM]
        for layer in [layout_check.TAP, layout_check.LI1, *implants]:
            paint(layer, strip)

    for ring in topo.rings:
        arrays = ring["arrays"][:1] if (ring["name"], fault) == ("guard_p", "part") else ring["arrays"]
        box = layout_check.ring_box(layout_plan, dict(ring, arrays=arrays))
        if ring["name"] == "guard_p":
            if fault == "removed":
                continue
            box.top -= sink
        tap = _frame(box, CLEARANCE, WIDTH)
        li1 = tap.dup()
        implant = _frame(box, CLEARANCE - 0.05, WIDTH + 0.1)
        implants = {"p": [layout_check.PSDM], "n": [layout_check.NSDM, layout_check.NWELL]}[ring["kind"]]
        if ring["name"] == "guard_p" and fault == "tap gap":
            tap = _cut(tap, box)
        if ring["name"] == "guard_p" and fault == "li1 gap":
            li1 = _cut(li1, box)
        if ring["name"] == "guard_p" and fault == "n implant":
            implants = [layout_check.NSDM]
        if ring["name"] == "guard_n" and fault == "no well":
            implants = [layout_check.NSDM]
        paint(layout_check.TAP, tap)
        paint(layout_check.LI1, li1)
        for layer in implants:
            paint(layer, implant)

    layout.write(str(path))
    return path


def _ring(report, name):
    return next(ring for ring in report.rings if ring.name == name)


def test_intact_rings_pass(cell, tmp_path):
    report = layout_check.check(cell, draw(tmp_path / "guard_cell.gds", cell))
    assert report.passed, report.text()
    assert "ring guard_p (p+ tap on vss around pair, tail): intact" in report.text()
    assert "ring guard_n (n+ tap on vdd around load): intact" in report.text()


@pytest.mark.parametrize("fault, name, status, fault_text", [
    ("removed", "guard_p", "missing", None),
    ("tap gap", "guard_p", "broken", "p+ tap loop has a gap"),
    ("li1 gap", "guard_p", "broken", "li1 loop has a gap"),
    ("part", "guard_p", "broken", "p+ tap loop leaves part of the rows outside"),
    ("n implant", "guard_p", "missing", None),
    ("no well", "guard_n", "missing", None),
])
def test_a_faulty_ring_fails(cell, tmp_path, fault, name, status, fault_text):
    report = layout_check.check(cell, draw(tmp_path / "guard_cell.gds", cell, fault))
    assert not report.passed
    assert not report.missing
    assert [ring.name for ring in report.rings if not ring.intact] == [name]
    assert _ring(report, name).status == status
    assert f"ring {name} " in report.text() and status in report.text()
    if fault_text:
        assert fault_text in _ring(report, name).faults


@pytest.mark.parametrize("sink, intact", [(0.005, True), (0.02, False)])
def test_ring_overlap_of_the_rows_within_tolerance(cell, tmp_path, sink, intact):
    report = layout_check.check(cell, draw(tmp_path / "guard_cell.gds", cell, sink=sink + CLEARANCE))
    assert _ring(report, "guard_p").intact == intact


def test_a_cell_without_rings_ignores_them(cell, tmp_path):
    # rings take room of their own in the plan, so the layout without them is drawn from a plan without them
    plain = dataclasses.replace(cell, rings=[])
    gds = draw(tmp_path / "guard_cell.gds", plain, "removed")
    assert layout_check.check(plain, gds).passed


def test_a_ring_around_an_unplaced_array_fails(cell, tmp_path):
    gds = draw(tmp_path / "guard_cell.gds", cell)
    ghost = dataclasses.replace(cell, rings=[dict(cell.rings[0], arrays=["pair", "ghost"])])
    with pytest.raises(EnsweakError, match="ring 'guard_p': the plan has no rows of ghost"):
        layout_check.check(ghost, gds)


@pytest.mark.parametrize("content, reason", [
    (None, "no such GDS"),
    (b"\x00\x06\x00\x02garbage" * 10, "unreadable GDS"),
    ("two tops", "2 top cells"),
])
def test_a_bad_gds_fails(cell, tmp_path, content, reason):
    gds = tmp_path / "guard_cell.gds"
    if content == "two tops":
        layout = db.Layout()
        layout.create_cell("guard_cell")
        layout.create_cell("stray")
        layout.write(str(gds))
    elif content is not None:
        gds.write_bytes(content)
    with pytest.raises(EnsweakError, match=reason):
        layout_check.check(cell, gds)
