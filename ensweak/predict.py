import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import EnsweakError, ngspice, sizing, topology
from .checks import wi

QUANTITIES = ("id", "gm_id")
LIMIT_PCT = 10.0
PENDING = Path("signoff") / "pending"


def device_of(instance):
    """The topology's device of a netlist unit, xmp1_3 being unit 3 of mp1."""
    found = re.fullmatch(r"x(\w+?)_\d+", instance.lower())
    if found is None:
        raise EnsweakError(f"verify: instance {instance} is not a unit of a named device")
    return found[1]


def simulate(netlist, cell_name, design_path, point, work):
    """ngspice's ID, gm/ID of every device (its units summed) and the cell's inner node voltages."""
    corner, temperature, vdd = point
    cell = wi.read_cell(netlist, cell_name)
    fixture = wi.read_design(design_path)
    transistors = wi.measured(cell, fixture)
    nets = sorted({net for transistor in transistors for net in transistor.nets} - set(cell.ports))
    names = [f"{transistor.probe}[{quantity}]" for transistor in transistors for quantity in ("id", "gm")]
    names += [f"v(xdut.{net})" for net in nets]
    lines = [f"* operating point of {cell_name} at {corner}, {temperature} C, {vdd} V",
             *wi.header(corner, temperature, vdd), ".option gmin=1e-15", *cell.lines,
             *wi.fixture_lines(cell, fixture, vdd), ".control", "op", *[f"print {name}" for name in names],
             ".endc", ".end", ""]
    work = Path(work)
    found = ngspice.values(ngspice.run("\n".join(lines), work, "op"), names, work / "op.log")
    devices = {}
    for transistor in transistors:
        entry = devices.setdefault(device_of(transistor.name), {"id": 0.0, "gm": 0.0})
        entry["id"] += abs(found[f"{transistor.probe}[id]"])
        entry["gm"] += found[f"{transistor.probe}[gm]"]
    return {"devices": {name: {"id": entry["id"], "gm_id": entry["gm"] / entry["id"]}
                        for name, entry in devices.items() if entry["id"] >= wi.FLOOR_A},
            "nodes": {net: found[f"v(xdut.{net})"] for net in nets}}


def errors(predicted, simulated):
    """Error in % of every predicted ID and gm/ID against ngspice's, by device and quantity."""
    return {(device, quantity): 100 * (entry[quantity] / simulated["devices"][device][quantity] - 1)
            for device, entry in predicted["devices"].items() if device in simulated["devices"]
            for quantity in QUANTITIES}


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
    loaded = topology.module(cell_name)
    cell = topology.cell(loaded, sizing.read_options(design_path))
    result = sizing.evaluate(cell, sizing.read(cell, design_path), sizing.Tables(folder), *point)
    predicted = {"devices": {name: {"id": entry["id"], "gm_id": entry["gm_id"]}
                             for name, entry in result["devices"].items()}, "nodes": result["nodes"]}
    return point, predicted, simulate(netlist, cell_name, design_path, point, work)


def verify(cell_name, netlist, design_path, folder, work, jobs=None):
    """Predicted and simulated operating points at every point of the grid, and the misses."""
    tasks = [(netlist, cell_name, design_path, point, Path(work) / "_".join(map(str, point)), folder)
             for point in sizing.GRID]
    results = []
    with ProcessPoolExecutor(jobs) as pool:
        for point, predicted, simulated in pool.map(_point, tasks):
            results.append((point, predicted, simulated, misses(cell_name, point, predicted, simulated)))
    return results
