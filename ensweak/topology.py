import importlib.util
from dataclasses import dataclass
from pathlib import Path

from . import EnsweakError, pdk

TOPOLOGY_DIR = Path(__file__).resolve().parent.parent / "topologies"
TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float

    @property
    def polarity(self):
        return pdk.device(self.device).polarity


@dataclass(frozen=True)
class Device:
    name: str
    unit: str
    units: int
    nets: dict
    role: str

    def net(self, terminal):
        return self.nets[terminal]


@dataclass
class Topology:
    name: str
    ports: list
    units: dict
    devices: dict
    arrays: list
    path: Path



def load(name, directory=TOPOLOGY_DIR):
    path = Path(directory) / f"{name}.py"
    if not path.is_file():
        raise EnsweakError(f"{path}: no topology named '{name}'")
    spec = importlib.util.spec_from_file_location(f"ensweak_topology_{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise EnsweakError(f"{path}: {type(error).__name__}: {error}") from None
    return from_module(module, path)


def from_module(module, path):
    def need(key):
        if not hasattr(module, key):
            raise EnsweakError(f"{path}: key '{key}' is missing")
        return getattr(module, key)

    name = need("NAME")
    try:
        pdk.check_kit(need("KIT"))
    except EnsweakError as error:
        raise EnsweakError(f"{path}: key 'KIT': {error}") from None
    ports = list(need("PORTS"))

    units = {}
    for key, unit in need("UNITS").items():
        try:
            units[key] = Unit(unit["device"], float(unit["w"]), float(unit["l"]))
        except (KeyError, TypeError, ValueError) as error:
            raise EnsweakError(f"{path}: unit '{key}': {error}") from None
        try:
            pdk.check_size(units[key].device, units[key].w, units[key].l)
        except EnsweakError as error:
            raise EnsweakError(f"{path}: unit '{key}': {error}") from None

    devices = {}
    for key, row in need("DEVICES").items():
        if len(row) != 7:
            raise EnsweakError(f"{path}: device '{key}': expected unit, units, d, g, s, b, role")
        unit, count, d, g, s, b, role = row
        if unit not in units:
            raise EnsweakError(f"{path}: device '{key}': unknown unit '{unit}'")
        if not isinstance(count, int) or count < 1:
            raise EnsweakError(f"{path}: device '{key}': unit count {count!r} is not a positive integer")
        devices[key] = Device(key, unit, count, dict(zip(TERMINALS, (d, g, s, b))), role)

    arrays = list(need("ARRAYS"))
    placed = []
    for array in arrays:
        for key in array["devices"]:
            if key not in devices:
                raise EnsweakError(f"{path}: array '{array['name']}': unknown device '{key}'")
            placed.append(key)
        kinds = {units[devices[key].unit] for key in array["devices"]}
        if len(kinds) != 1:
            raise EnsweakError(f"{path}: array '{array['name']}': devices of more than one unit")
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise EnsweakError(f"{path}: devices in no array: {', '.join(missing)}")
    twice = sorted({key for key in placed if placed.count(key) > 1})
    if twice:
        raise EnsweakError(f"{path}: devices in two arrays: {', '.join(twice)}")

    return Topology(name, ports, units, devices, arrays, Path(path))
