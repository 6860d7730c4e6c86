from dataclasses import dataclass, field
from pathlib import Path

from .. import EnsweakError
from ..layout import plan as plan_module
from ..layout.geometry import GENERATOR

POLY = (66, 20)
DIFF = (65, 20)
TOLERANCE_UM = 0.01


@dataclass
class Report:
    cell: str
    gds: Path
    checked: int = 0
    missing: list = field(default_factory=list)

    @property
    def passed(self):
        return self.checked > 0 and not self.missing

    def text(self):
        lines = [f"layout check {self.cell}: {self.checked} units of the matched arrays looked for in {self.gds}"]
        for slot in self.missing:
            kind = "dummy" if slot.dummy else "unit"
            lines.append(f"  missing {kind} {slot.instance} ({slot.array} row {slot.row}, column {slot.column}) "
                         f"at ({slot.x:.3f}, {slot.y:.3f})")
        lines.append("PASS" if self.passed else "FAIL")
        return "\n".join(lines)


def gates(gds):
    """Bounding boxes (um) of every channel, poly over diffusion, in the flattened top cell."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise EnsweakError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise EnsweakError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise EnsweakError(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    channels = (poly & diff).merged()
    return top.name, [polygon.bbox().to_dtype(layout.dbu) for polygon in channels.each()]


def expected_channel(slot, row):
    shape = row.shape
    dy = GENERATOR[shape.polarity]["diff_dy"]
    return (slot.x - shape.l / 2, slot.y + dy - shape.w / 2, slot.x + shape.l / 2, slot.y + dy + shape.w / 2)


def check(topo, gds):
    """Every unit and dummy of the matched arrays must be drawn where the plan puts it."""
    layout_plan = plan_module.build(topo)
    top, boxes = gates(gds)
    if top != topo.name:
        raise EnsweakError(f"{gds}: top cell is '{top}', expected '{topo.name}'")
    found = {(round(b.left, 2), round(b.bottom, 2), round(b.right, 2), round(b.top, 2)) for b in boxes}
    matched = [array["name"] for array in topo.arrays if array.get("matched")]
    if not matched:
        raise EnsweakError(f"{topo.path}: no array is marked matched, so the layout check has nothing to check")
    report = Report(topo.name, Path(gds))
    for row in layout_plan.rows:
        if row.array not in matched:
            continue
        for slot in row.slots:
            report.checked += 1
            want = expected_channel(slot, row)
            if not any(all(abs(a - b) <= TOLERANCE_UM for a, b in zip(want, box)) for box in found):
                report.missing.append(slot)
    return report
