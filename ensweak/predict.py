from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import EnsweakError, ngspice, reference, sizing, topology
from .checks import wi

QUANTITIES = ("id", "gm_id")
LIMIT_PCT = 10.0
PENDING = Path("signoff") / "pending"


def device_of(instance):
    """The topology's device of a netlist unit, xmp1_3 being unit 3 of mp1."""
    found = wi.UNIT.fullmatch(instance.lower())
    if found is None:
        raise EnsweakError(f"verify: instance {instance} is not a unit of a named device")
    return found[1]


def simulate(netlist, cell_name, design_path, point, work):
    """ngspice's ID, gm/ID of every device of the schematic netlist at a point of the grid."""
    corner, temperature, vdd = point
    cell = wi.read_cell(netlist, cell_name)
    names = {transistor.name: device_of(transistor.name) for transistor in cell.transistors}
    topo = topology.load(cell_name, design=design_path)
    ends = {name: device.nets["d"] for name, device in topo.devices.items() if topo.units[device.unit].stack > 1}
    return operating_point(cell, wi.read_design(design_path), wi.header(corner, temperature, vdd), vdd, names, work,
                           ends)


def operating_point(cell, fixture, header_lines, vdd, names, work, ends=None):
    """ID, gm/ID of every device (its units summed, each unit named to its device by names) and the inner node voltages.

    A device of strings of units in series, named in ends with its drain net, is read at the last unit of each
    string, which carries the string's current. Its gm/ID is left out, as no unit's gm is the string's."""
    ends = ends or {}
    transistors = wi.measured(cell, fixture, names)
    nets = sorted({net for transistor in transistors for net in transistor.nets} - set(cell.ports))
    probes = [f"{transistor.probe}[{quantity}]" for transistor in transistors for quantity in ("id", "gm")]
    probes += [f"v(xdut.{net})" for net in nets]
    lines = [f"* operating point of {cell.name} at {vdd:g} V", *header_lines, ".option gmin=1e-15", *cell.lines,
             *wi.fixture_lines(cell, fixture, vdd), ".control", "op", *[f"print {name}" for name in probes],
             ".endc", ".end", ""]
    work = Path(work)
    found = ngspice.values(ngspice.run("\n".join(lines), work, "op"), probes, work / "op.log")
    devices = {}
    for transistor in transistors:
        name = names[transistor.name]
        if name in ends and transistor.nets[0].lower() != ends[name].lower():
            continue
        entry = devices.setdefault(name, {"id": 0.0, "gm": 0.0})
        entry["id"] += abs(found[f"{transistor.probe}[id]"])
        entry["gm"] += found[f"{transistor.probe}[gm]"]
    return {"devices": {name: {"id": entry["id"], "gm_id": None if name in ends else entry["gm"] / entry["id"]}
                        for name, entry in devices.items() if entry["id"] >= wi.FLOOR_A},
            "nodes": {net: found[f"v(xdut.{net})"] for net in nets}}


def terminal_key(transistor):
    """Type, gate, bulk and the unordered drain and source of a transistor, which extraction keeps."""
    drain, gate, source, bulk = (net.lower() for net in transistor.nets)
    return transistor.device, gate, frozenset((drain, source)), bulk


def match(schematic, extracted):
    """The schematic device of every extracted transistor that is no dummy, found by its terminal nets and type."""
    devices = {}
    for transistor in schematic.transistors:
        if transistor.dummy:
            continue
        key, name = terminal_key(transistor), device_of(transistor.name)
        if devices.setdefault(key, name) != name:
            raise EnsweakError(f"predict: {devices[key]} and {name} of {schematic.path} share their terminal nets")
    names = {}
    for transistor in extracted.transistors:
        if transistor.dummy:
            continue
        name = devices.get(terminal_key(transistor))
        if name is None:
            drain, gate, source, bulk = transistor.nets
            raise EnsweakError(f"predict: {transistor.name} of {extracted.path} ({transistor.device}, d {drain} "
                               f"g {gate} s {source} b {bulk}) matches no device of {schematic.path}")
        names[transistor.name] = name
    missing = sorted(set(devices.values()) - set(names.values()))
    if missing:
        raise EnsweakError(f"predict: device {missing[0]} of {schematic.path} has no unit in {extracted.path}")
    return names


def prediction(cell_name, design_path, folder, point):
    """The sizing's operating point of every device at a point of the grid."""
    if cell_name == reference.NAME:
        return reference.prediction(design_path, folder, point)
    loaded = topology.module(cell_name)
    cell = topology.cell(loaded, sizing.read_options(design_path))
    result = sizing.evaluate(cell, sizing.read(cell, design_path), sizing.Tables(folder), *point)
    return {"devices": {name: {"id": entry["id"], "gm_id": entry["gm_id"]} for name, entry in result["devices"].items()},
            "nodes": result["nodes"]}


def errors(predicted, simulated):
    """Error in % of every predicted ID and gm/ID against ngspice's, by device and quantity."""
    return {(device, quantity): 100 * (entry[quantity] / simulated["devices"][device][quantity] - 1)
            for device, entry in predicted["devices"].items() if device in simulated["devices"]
            for quantity in QUANTITIES if simulated["devices"][device][quantity] is not None}


def largest(found):
    """The error of greatest size with its device and quantity; of equal sizes, the first in name order."""
    if not found:
        raise EnsweakError("predict: no device to compare")
    (device, quantity), error = max(sorted(found.items()), key=lambda item: abs(item[1]))
    return error, device, quantity


def misses(cell_name, point, predicted, simulated):
    """Every predicted ID and gm/ID more than LIMIT_PCT off ngspice's, as pending keys with the error in %."""
    unmatched = sorted(set(predicted["devices"]) ^ set(simulated["devices"]))
    if unmatched:
        raise EnsweakError(f"verify: {cell_name} at {', '.join(map(str, point))}: device {unmatched[0]} is "
                           f"{'predicted but not in the netlist' if unmatched[0] in predicted['devices'] else 'in the netlist but not predicted'}")
    return {key(cell_name, device, quantity, point): error
            for (device, quantity), error in sorted(errors(predicted, simulated).items()) if abs(error) > LIMIT_PCT}


def key(cell_name, device, quantity, point):
    corner, temperature, vdd = point
    return f"sizing:predict:{cell_name}/{device}/{quantity}/{corner}/{temperature}/{vdd:g}"


def pending_keys(cell_name, path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"{path}: no pending list")
    prefix = f"sizing:predict:{cell_name}/"
    return {line.split()[0] for line in path.read_text().splitlines() if line.startswith(prefix)}


def _point(arguments):
    netlist, cell_name, design_path, point, work, folder = arguments
    return point, prediction(cell_name, design_path, folder, point), simulate(netlist, cell_name, design_path, point, work)


def verify(cell_name, netlist, design_path, folder, work, jobs=None):
    """Predicted and simulated operating points at every point of the grid, and the misses."""
    tasks = [(netlist, cell_name, design_path, point, Path(work) / "_".join(map(str, point)), folder)
             for point in sizing.GRID]
    results = []
    with ProcessPoolExecutor(jobs) as pool:
        for point, predicted, simulated in pool.map(_point, tasks):
            results.append((point, predicted, simulated, misses(cell_name, point, predicted, simulated)))
    return results
