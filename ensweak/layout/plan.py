from dataclasses import dataclass, field

from .. import EnsweakError
from .arrays import DUMMY, common_centroid, with_dummies
from .geometry import UnitShape, snap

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


def build(topo):
    """Place every unit of the topology and assign tracks and trunks."""
    rows = []
    dummy_counts = {}
    unit_counts = {}
    for array in topo.arrays:
        devices = [topo.devices[key] for key in array["devices"]]
        unit_key = devices[0].unit
        unit = topo.units[unit_key]
        shape = UnitShape(unit.polarity, unit.w, unit.l)
        counts = {device.name: device.units for device in devices}
        pattern = with_dummies(common_centroid(counts, array.get("rows", 1)), array.get("dummy_rows", False))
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
                    instance = f"{name}_{unit_counts.get(name, 0)}"
                    unit_counts[name] = unit_counts.get(name, 0) + 1
                    nets = dict(topo.devices[name].nets)
                row.slots.append(Slot(instance, name, array["name"], index, column, 0.0, 0.0, nets))
            bulks = {slot.nets["b"] for slot in row.slots}
            if len(bulks) != 1:
                raise EnsweakError(f"array '{array['name']}': row {index} has more than one bulk net "
                                   f"({', '.join(sorted(bulks))})")
            row.tap_net = bulks.pop()
            rows.append(row)

    # nets that need a vertical trunk: ports and nets on more than one track
    uses = {}
    for row in rows:
        for net in _sd_nets(row) + _gate_nets(row) + [row.tap_net]:
            uses[net] = uses.get(net, 0) + 1
    trunk_nets = list(topo.ports)
    trunk_nets += sorted(net for net, count in uses.items() if count > 1 and net not in trunk_nets)
    trunks = {net: snap(0.6 + index * TRACK_PITCH) for index, net in enumerate(trunk_nets)}
    x_start = snap(0.6 + len(trunk_nets) * TRACK_PITCH + CHANNEL_MARGIN)

    y = 0.6
    for row in rows:
        shape = row.shape
        pitch = snap(2 * shape.stripe_x + UNIT_GAP)
        row.base = snap(y)
        row.tap = (snap(y), snap(y + TAP_HEIGHT))
        # source and drain tracks run over the units and drop onto the stripes
        diff_bottom = y + TAP_HEIGHT + TAP_GAP
        row.center = snap(diff_bottom - shape.diff_bottom)
        nets = _sd_nets(row)
        room = int((shape.diff_top - shape.diff_bottom - VIA) / TRACK_PITCH + 1e-9) + 1
        if len(nets) > room:
            raise EnsweakError(f"array '{row.array}': row {row.index} needs {len(nets)} source and drain "
                               f"tracks, and a unit of W = {shape.w:g} um has room for {room}")
        for index, net in enumerate(nets):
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

    width = snap(max(row.x1 for row in rows) + 1.0)
    height = snap(y + 0.4)
    slots = [slot for row in rows for slot in row.slots]
    return Plan(topo.name, list(topo.ports), dict(topo.units), rows, slots, trunks, width, height)


def _sd_nets(row):
    nets = []
    for slot in row.slots:
        for terminal in ("s", "d"):
            if slot.nets[terminal] not in nets:
                nets.append(slot.nets[terminal])
    return nets


def _gate_nets(row):
    nets = []
    for slot in row.slots:
        if slot.nets["g"] not in nets:
            nets.append(slot.nets["g"])
    return nets
