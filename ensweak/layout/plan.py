from dataclasses import dataclass, field

from .. import EnsweakError
from .arrays import DUMMY, pattern_of, with_dummies
from .geometry import RESISTOR, SegmentShape, UnitShape, snap

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
VIA = 0.32
UNIT_GAP = 0.8
TAP_HEIGHT = 0.8
TAP_GAP = 0.7
DEVICE_GAP = 0.9
ROW_GAP = 0.8
CHANNEL_MARGIN = 1.5
WELL_MARGIN = 0.4
SEGMENT_PITCH = 0.83
RING_WIDTH = 0.6
RING_MARGIN = 1.0
RING_CLEARANCE = 1.2
RING_WELL = 0.3
COLUMN_GAP = 1.0
BRIDGE_WIDTH = 0.4


@dataclass
class Slot:
    instance: str
    device: str
    array: str
    row: int
    column: int
    x: float
    y: float
    nets: dict

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class Row:
    array: str
    index: int
    unit: str
    polarity: str
    shape: UnitShape
    dummy_row: bool
    base: float = 0.0
    center: float = 0.0
    slots: list = field(default_factory=list)
    sd_tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)
    tap: tuple = ()
    tap_net: str = ""
    x0: float = 0.0
    x1: float = 0.0
    top: float = 0.0
    # "fet", or "resistor" for the segments of one resistor, which keep a p+ tap like an nfet row
    kind: str = "fet"
    resistor: object = None
    # the joints inside strings of stacked units, each joined by a strap between neighbours and given no track
    joints: set = field(default_factory=set)
    column: int = 0


@dataclass
class Ring:
    """A closed band of tap around the rows of some arrays, whose outside edge is outer (x0, y0, x1, y1)."""

    name: str
    kind: str
    net: str
    arrays: list
    first: int
    last: int
    outer: tuple = ()
    column: int = 0

    @property
    def inner(self):
        x0, y0, x1, y1 = self.outer
        return (snap(x0 + RING_WIDTH), snap(y0 + RING_WIDTH), snap(x1 - RING_WIDTH), snap(y1 - RING_WIDTH))


@dataclass
class Bridge:
    """A metal3 track at y that joins the trunks of one net at xs, one in each column that has the net."""

    net: str
    y: float
    xs: list


@dataclass
class Plan:
    cell: str
    ports: list
    units: dict
    rows: list
    slots: list
    trunks: dict
    width: float
    height: float
    resistors: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)
    # the trunks of each column by net; the first is trunks, where the ports are labelled
    channels: list = field(default_factory=list)
    bridges: list = field(default_factory=list)


def build(topo):
    """Place every unit of the topology and assign tracks and trunks."""
    rows = []
    dummy_counts = {}
    unit_counts = {}
    for array in topo.arrays:
        if "resistor" in array:
            rows.append(_segment_row(array, topo.resistors[array["resistor"]]))
            continue
        devices = [topo.devices[key] for key in array["devices"]]
        unit_key = devices[0].unit
        unit = topo.units[unit_key]
        shape = UnitShape(unit.polarity, unit.w, unit.l, unit.device)
        counts = {device.name: device.units for device in devices}
        # a stacked device is placed string by string, its units side by side from source to drain
        strings = [[name for name in names for _ in range(unit.stack)] for names in pattern_of(array, counts)]
        pattern = with_dummies(strings, array.get("dummy_rows", False))
        dummy_net = array["dummy"]
        dummy_counts[array["name"]] = 0
        for index, names in enumerate(pattern):
            row = Row(array["name"], index, unit_key, unit.polarity, shape,
                      dummy_row=all(name == DUMMY for name in names))
            for column, name in enumerate(names):
                if name == DUMMY:
                    instance = f"dummy_{array['name']}_{dummy_counts[array['name']]}"
                    dummy_counts[array["name"]] += 1
                    nets = {"d": dummy_net, "g": dummy_net, "s": dummy_net,
                            "b": dummy_net if unit.polarity == "p" else "vss"}
                else:
                    number = unit_counts.get(name, 0)
                    instance = f"{name}_{number}"
                    unit_counts[name] = number + 1
                    nets = dict(topo.devices[name].nets)
                    string, place = divmod(number, unit.stack)
                    if place:
                        nets["s"] = f"{name}_{string}_{place}"
                        row.joints.add(nets["s"])
                    if place < unit.stack - 1:
                        nets["d"] = f"{name}_{string}_{place + 1}"
                row.slots.append(Slot(instance, name, array["name"], index, column, 0.0, 0.0, nets))
            bulks = {slot.nets["b"] for slot in row.slots}
            if len(bulks) != 1:
                raise EnsweakError(f"array '{array['name']}': row {index} has more than one bulk net "
                                   f"({', '.join(sorted(bulks))})")
            row.tap_net = bulks.pop()
            rows.append(row)
    columns = _columns(topo.arrays)
    for row in rows:
        row.column = columns[row.array]
    # column by column, each in list order
    rows.sort(key=lambda row: row.column)
    rings = [_ring(ring, rows) for ring in topo.rings]
    ordered = sorted(rings, key=lambda ring: ring.first)
    for lower, upper in zip(ordered, ordered[1:]):
        if upper.first <= lower.last:
            raise EnsweakError(f"rings '{lower.name}' and '{upper.name}' share rows")

    uses = {}
    for row in rows:
        for net in _track_nets(row):
            uses[net] = uses.get(net, 0) + 1
    channels = []
    tops = []
    origin = 0.0
    bottoms = {}
    for column in range(max(columns.values()) + 1):
        members = [number for number, row in enumerate(rows) if row.column == column]
        nets = {net for number in members for net in _track_nets(rows[number])}
        own_rings = [ring for ring in rings if ring.column == column]

        # nets that need a vertical trunk: ports, nets on more than one track and the nets of the rings;
        # the first column carries every port, as its trunks hold the labels
        trunk_nets = [net for net in topo.ports if column == 0 or net in nets]
        trunk_nets += sorted(net for net, count in uses.items()
                             if count > 1 and net in nets and net not in trunk_nets)
        trunk_nets += sorted({ring.net for ring in own_rings} - set(trunk_nets))
        channels.append({net: snap(origin + 0.6 + index * TRACK_PITCH) for index, net in enumerate(trunk_nets)})
        # a ring's left side fits in the channel beside the trunks, as it has no metal but its tie
        x_start = snap(origin + 0.6 + len(trunk_nets) * TRACK_PITCH + CHANNEL_MARGIN)

        y = 0.6
        for number in members:
            row = rows[number]
            for ring in own_rings:
                if ring.first == number:
                    bottoms[ring.name] = snap(y + RING_CLEARANCE)
                    y = bottoms[ring.name] + RING_WIDTH + RING_MARGIN
            if row.kind == "resistor":
                y = _place_segments(row, y, x_start)
            else:
                y = _place_units(row, y, x_start)
            for ring in own_rings:
                if ring.last == number:
                    inside = rows[ring.first:ring.last + 1]
                    ring.outer = (snap(min(r.x0 for r in inside) - RING_MARGIN - RING_WIDTH), bottoms[ring.name],
                                  snap(max(r.x1 for r in inside) + RING_MARGIN + RING_WIDTH),
                                  snap(row.top + RING_MARGIN + RING_WIDTH))
                    y = ring.outer[3] + RING_CLEARANCE + ROW_GAP
        tops.append(y)
        right = max([rows[number].x1 for number in members] + [ring.outer[2] for ring in own_rings])
        origin = snap(right + COLUMN_GAP)

    # nets with trunks in two columns or more meet on metal3 above every column
    top = max(tops)
    names = dict.fromkeys(net for channel in channels for net in channel)
    joined = [net for net in names if sum(net in channel for channel in channels) > 1]
    bridges = [Bridge(net, snap(top + index * TRACK_PITCH), [channel[net] for channel in channels if net in channel])
               for index, net in enumerate(joined)]

    width = snap(max([row.x1 for row in rows] + [ring.outer[2] for ring in rings]) + 1.0)
    height = snap(top + len(bridges) * TRACK_PITCH + 0.4)
    slots = [slot for row in rows for slot in row.slots]
    return Plan(topo.name, list(topo.ports), dict(topo.units), rows, slots, channels[0], width, height,
                dict(topo.resistors), rings, channels, bridges)


def _columns(arrays):
    """The column of each array by name, numbered from 0 with none left empty."""
    columns = {}
    for array in arrays:
        column = array.get("column", 0)
        if isinstance(column, bool) or not isinstance(column, int) or column < 0:
            raise EnsweakError(f"array '{array['name']}': column {column!r} is not a whole number from 0 up")
        columns[array["name"]] = column
    empty = sorted(set(range(max(columns.values(), default=0) + 1)) - set(columns.values()))
    if empty:
        raise EnsweakError(f"no array in column {empty[0]}, while column {max(columns.values())} has some")
    return columns


def _place_units(row, y, x_start):
    """Tap, units, source and drain tracks and gate tracks of a row of transistors from y up; the next free y."""
    shape = row.shape
    pitch = snap(2 * shape.stripe_x + UNIT_GAP)
    row.base = snap(y)
    row.tap = (snap(y), snap(y + TAP_HEIGHT))
    nets = _sd_nets(row)
    room = int((shape.diff_top - shape.diff_bottom - VIA) / TRACK_PITCH + 1e-9) + 1
    if len(nets) <= room:
        # source and drain tracks run over the units and drop onto the stripes
        diff_bottom = y + TAP_HEIGHT + TAP_GAP
        over = nets
    else:
        # the nets that reach fewest stripes get tracks under the units instead, each stripe strapped down to its own
        stripes = [slot.nets[terminal] for slot in row.slots for terminal in ("s", "d")]
        ranked = sorted(nets, key=lambda net: -stripes.count(net))
        over, under = ranked[:room], ranked[room:]
        for index, net in enumerate(under):
            row.sd_tracks[net] = snap(y + TAP_HEIGHT + TAP_GAP + VIA / 2 + index * TRACK_PITCH)
        diff_bottom = y + TAP_HEIGHT + TAP_GAP + len(under) * TRACK_PITCH
    row.center = snap(diff_bottom - shape.diff_bottom)
    for index, net in enumerate(over):
        row.sd_tracks[net] = snap(diff_bottom + VIA / 2 + index * TRACK_PITCH)
    y = row.center + shape.gate_bar[3] + DEVICE_GAP
    for net in _gate_nets(row):
        row.gate_tracks[net] = snap(y)
        y += TRACK_PITCH
    row.top = snap(y - TRACK_PITCH + TRACK_WIDTH / 2)
    y = row.top + ROW_GAP
    x = x_start + shape.half_width
    for slot in row.slots:
        slot.x = snap(x)
        slot.y = row.center
        x += pitch
    row.x0 = snap(x_start)
    row.x1 = snap(row.slots[-1].x + shape.half_width)
    return y


def _segment_row(array, resistor):
    """A resistor as one stack of segments lying along x, with a dummy segment under and over it."""
    if resistor.segments < 2:
        raise EnsweakError(f"array '{array['name']}': resistor '{resistor.name}' needs two segments or more")
    if resistor.device != "res_high_po" or resistor.w != RESISTOR["w"]:
        raise EnsweakError(f"array '{array['name']}': resistor '{resistor.name}': only res_high_po of "
                           f"W = {RESISTOR['w']} um is drawn")
    row = Row(array["name"], 0, resistor.name, "n", SegmentShape(resistor.w, resistor.l), dummy_row=False,
              kind="resistor", resistor=resistor)
    nets = resistor.nets()
    bulk = resistor.bulk
    dummies = [Slot(f"dummy_{array['name']}_{index}", DUMMY, array["name"], 0, column, 0.0, 0.0,
                    {"a": bulk, "b": bulk}) for index, column in enumerate((0, resistor.segments + 1))]
    segments = [Slot(f"{resistor.name}_{index}", resistor.name, array["name"], 0, index + 1, 0.0, 0.0,
                     {"a": nets[index], "b": nets[index + 1]}) for index in range(resistor.segments)]
    row.slots = [dummies[0], *segments, dummies[1]]
    row.tap_net = bulk
    # the chain's ends get tracks unless they are on the bulk net, which the upper dummy's track carries
    for net in dict.fromkeys(resistor.ends):
        if net != bulk:
            row.sd_tracks[net] = 0.0
    row.sd_tracks[bulk] = 0.0
    return row


def _place_segments(row, y, x_start):
    """Tap and segments of a resistor row from y up, the ends' tracks on their segments; the next free y."""
    shape = row.shape
    row.base = snap(y)
    row.tap = (snap(y), snap(y + TAP_HEIGHT))
    first = snap(y + TAP_HEIGHT + TAP_GAP + shape.half_width)
    x = snap(x_start + shape.half_length)
    for index, slot in enumerate(row.slots):
        slot.x = x
        slot.y = snap(first + index * SEGMENT_PITCH)
    row.center = first
    for net in row.sd_tracks:
        if net == row.resistor.bulk:
            row.sd_tracks[net] = row.slots[-1].y
        else:
            row.sd_tracks[net] = row.slots[1].y if net == row.resistor.ends[0] else row.slots[-2].y
    row.top = snap(row.slots[-1].y + shape.half_width)
    row.x0 = snap(x_start)
    row.x1 = snap(x + shape.half_length)
    return row.top + ROW_GAP


def ends(slot):
    """Nets at the left and right end of a resistor segment; the chain turns back at every segment."""
    a, b = slot.nets["a"], slot.nets["b"]
    return (a, b) if slot.column % 2 else (b, a)


def _ring(ring, rows):
    inside = [number for number, row in enumerate(rows) if row.array in ring["arrays"]]
    if not inside:
        raise EnsweakError(f"ring '{ring['name']}': no rows of {', '.join(ring['arrays'])}")
    columns = sorted({rows[number].column for number in inside})
    if len(columns) > 1:
        raise EnsweakError(f"ring '{ring['name']}': its arrays lie in columns {', '.join(map(str, columns))}, "
                           f"and a ring holds rows of one column")
    first, last = inside[0], inside[-1]
    if inside != list(range(first, last + 1)):
        raise EnsweakError(f"ring '{ring['name']}': its arrays must be next to each other")
    for row in rows[first:last + 1]:
        well = row.polarity == "p"
        if well != (ring["kind"] == "n") or row.tap_net != ring["net"]:
            raise EnsweakError(f"ring '{ring['name']}': array '{row.array}' is not on the ring's own "
                               f"{'well' if ring['kind'] == 'n' else 'substrate'} net {ring['net']}")
    return Ring(ring["name"], ring["kind"], ring["net"], list(ring["arrays"]), first, last, column=columns[0])


def ring_of(plan, number):
    """The ring around row number, or None."""
    return next((ring for ring in plan.rings if ring.first <= number <= ring.last), None)


def _track_nets(row):
    if row.kind == "resistor":
        return list(row.sd_tracks) + [row.tap_net]
    return _sd_nets(row) + _gate_nets(row) + [row.tap_net]


def _sd_nets(row):
    nets = []
    for slot in row.slots:
        for terminal in ("s", "d"):
            if slot.nets[terminal] not in nets and slot.nets[terminal] not in row.joints:
                nets.append(slot.nets[terminal])
    return nets


def _gate_nets(row):
    nets = []
    for slot in row.slots:
        if slot.nets["g"] not in nets:
            nets.append(slot.nets["g"])
    return nets
