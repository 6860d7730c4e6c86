from dataclasses import dataclass, field
from pathlib import Path

from .. import EnsweakError
from ..layout import plan as plan_module
from ..layout.geometry import GENERATOR

POLY = (66, 20)
DIFF = (65, 20)
# the high-resistance poly that marks a res_high_po body
RESISTOR_BODY = (66, 13)
TAP = (65, 44)
LI1 = (67, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
TOLERANCE_UM = 0.01

# layers whose overlap makes the tap of each kind of ring
RING_TAP = {"p": (TAP, PSDM), "n": (TAP, NSDM, NWELL)}


@dataclass
class RingResult:
    name: str
    kind: str
    net: str
    arrays: list
    status: str
    faults: list = field(default_factory=list)

    @property
    def intact(self):
        return self.status == "intact"

    def text(self):
        line = (f"  ring {self.name} ({self.kind}+ tap on {self.net} around {', '.join(self.arrays)}): "
                f"{self.status}")
        return f"{line} ({'; '.join(self.faults)})" if self.faults else line


@dataclass
class Report:
    cell: str
    gds: Path
    checked: int = 0
    missing: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    @property
    def passed(self):
        return self.checked > 0 and not self.missing and all(ring.intact for ring in self.rings)

    def text(self):
        lines = [f"layout check {self.cell}: {self.checked} units of the matched arrays and resistor segments "
                 f"looked for in {self.gds}"]
        for slot in self.missing:
            kind = "dummy" if slot.dummy else "unit"
            lines.append(f"  missing {kind} {slot.instance} ({slot.array} row {slot.row}, column {slot.column}) "
                         f"at ({slot.x:.3f}, {slot.y:.3f})")
        lines += [ring.text() for ring in self.rings]
        lines.append("PASS" if self.passed else "FAIL")
        return "\n".join(lines)


def open_gds(gds):
    """The layout of a GDS and its one top cell."""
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
    return layout, tops[0]


def _flat(layout, top, layer):
    import klayout.db as db

    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def _channels(layout, top):
    channels = (_flat(layout, top, POLY) & _flat(layout, top, DIFF)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in channels.each()]


def gates(gds):
    """Bounding boxes (um) of every channel, poly over diffusion, in the flattened top cell."""
    layout, top = open_gds(gds)
    return top.name, _channels(layout, top)


def expected_channel(slot, row):
    shape = row.shape
    dy = GENERATOR[shape.polarity]["diff_dy"]
    return (slot.x - shape.l / 2, slot.y + dy - shape.w / 2, slot.x + shape.l / 2, slot.y + dy + shape.w / 2)


def expected_body(slot, row):
    """The resistor body of a segment lying along x, as the plan places it."""
    shape = row.shape
    return (slot.x - shape.l / 2, slot.y - shape.w / 2, slot.x + shape.l / 2, slot.y + shape.w / 2)


def _boxes(layout, top, layer):
    import klayout.db as db

    region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return [tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())]


def ring_box(layout_plan, ring):
    """Bounding box (um) of every row of the ring's arrays."""
    import klayout.db as db

    rows = [row for row in layout_plan.rows if row.array in ring["arrays"]]
    unplaced = [name for name in ring["arrays"] if not any(row.array == name for row in rows)]
    if unplaced:
        raise EnsweakError(f"ring '{ring['name']}': the plan has no rows of {', '.join(unplaced)}")
    return db.DBox(min(row.x0 for row in rows), min(row.base for row in rows),
                   max(row.x1 for row in rows), max(row.top for row in rows))


def _loop(polygons, box, dbu):
    """How the merged polygons close around the box: closed, short, open or absent."""
    import klayout.db as db

    inner = db.Region(box.enlarged(-TOLERANCE_UM, -TOLERANCE_UM).to_itype(dbu))
    status = "absent"
    for polygon in polygons.each():
        enclosed = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
        if (inner - enclosed).is_empty():
            return "closed"
        if polygon.holes():
            status = "short"
        elif status == "absent":
            status = "open"
    return status


def check_ring(layout, top, ring, box):
    """One ring of tap and li1, each a closed loop around the box (um)."""
    import klayout.db as db

    tap = _flat(layout, top, RING_TAP[ring["kind"]][0])
    for layer in RING_TAP[ring["kind"]][1:]:
        tap &= _flat(layout, top, layer)

    # shapes inside the box are the rows' own taps and wiring, not the ring
    inside = box.enlarged(TOLERANCE_UM, TOLERANCE_UM).to_itype(layout.dbu)
    near = box.to_itype(layout.dbu)

    def around(region):
        kept = [polygon for polygon in region.merged().each()
                if polygon.bbox().overlaps(near) and not polygon.bbox().inside(inside)]
        return db.Region(kept)

    tap_loop = around(tap)
    li1_loop = around(_flat(layout, top, LI1).merged().interacting(tap_loop))
    loops = {f"{ring['kind']}+ tap": _loop(tap_loop, box, layout.dbu), "li1": _loop(li1_loop, box, layout.dbu)}

    result = RingResult(ring["name"], ring["kind"], ring["net"], list(ring["arrays"]), "broken")
    if all(status == "closed" for status in loops.values()):
        result.status = "intact"
    elif tap_loop.is_empty():
        result.status = "missing"
    else:
        words = {"open": "{} loop has a gap", "short": "{} loop leaves part of the rows outside",
                 "absent": "no {} loop over the tap"}
        result.faults = [words[status].format(name) for name, status in loops.items() if status != "closed"]
    return result


def check(topo, gds):
    """Every unit and dummy of the matched arrays must be drawn where the plan puts it, inside its rings."""
    layout_plan = plan_module.build(topo)
    layout, top = open_gds(gds)
    if top.name != topo.name:
        raise EnsweakError(f"{gds}: top cell is '{top.name}', expected '{topo.name}'")
    boxes = _channels(layout, top)
    # to the database unit, as a rounding to 10 nm would let a 15 nm shift pass the 10 nm tolerance
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) for b in boxes}
    matched = [array["name"] for array in topo.arrays if array.get("matched")]
    if not matched:
        raise EnsweakError(f"{topo.path}: no array is marked matched, so the layout check has nothing to check")
    ring_boxes = [(ring, ring_box(layout_plan, ring)) for ring in topo.rings]

    bodies = None
    report = Report(topo.name, Path(gds))
    for row in layout_plan.rows:
        if getattr(row, "kind", "fet") == "resistor":
            # every segment and both dummies of a resistor, by its body of high-resistance poly
            if bodies is None:
                bodies = _boxes(layout, top, RESISTOR_BODY)
            for slot in row.slots:
                report.checked += 1
                want = expected_body(slot, row)
                if not any(all(abs(a - b) <= TOLERANCE_UM + 1e-6 for a, b in zip(want, box)) for box in bodies):
                    report.missing.append(slot)
            continue
        if row.array not in matched:
            continue
        for slot in row.slots:
            report.checked += 1
            want = expected_channel(slot, row)
            if not any(all(abs(a - b) <= TOLERANCE_UM + 1e-6 for a, b in zip(want, box)) for box in found):
                report.missing.append(slot)
    report.rings = [check_ring(layout, top, ring, box) for ring, box in ring_boxes]
    return report
