import importlib.util
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from . import EnsweakError, pdk

TOPOLOGY_DIR = Path(__file__).resolve().parent.parent / "topologies"
DESIGN_DIR = TOPOLOGY_DIR.parent / "design"
TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    # units in series in each string of a device, joined drain to source
    stack: int = 1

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


@dataclass(frozen=True)
class Resistor:
    """A resistor drawn as equal segments in series, from ends[0] to ends[1], with a dummy at each end."""
    name: str
    device: str
    w: float
    l: float
    segments: int
    ends: tuple
    bulk: str

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}_{self.w:.2f}".replace(".", "p")

    def nets(self):
        """The net at each joint, ends included."""
        return [self.ends[0], *(f"{self.name}_{index}" for index in range(1, self.segments)), self.ends[1]]


@dataclass
class Topology:
    name: str
    ports: list
    units: dict
    devices: dict
    arrays: list
    path: Path
    resistors: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)



def module(name, directory=TOPOLOGY_DIR):
    path = Path(directory) / f"{name}.py"
    if not path.is_file():
        raise EnsweakError(f"{path}: no topology named '{name}'")
    spec = importlib.util.spec_from_file_location(f"ensweak_topology_{name}", path)
    loaded = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(loaded)
    except Exception as error:
        raise EnsweakError(f"{path}: {type(error).__name__}: {error}") from None
    loaded.PATH = path
    return loaded


def cell(loaded, options):
    """The structure, roles, ratios and equations of a sized topology under its options."""
    try:
        defined = loaded.define(options)
    except (KeyError, TypeError, ValueError) as error:
        raise EnsweakError(f"{loaded.PATH}: options {options}: {error}") from None
    polarity = {}
    for group_name, group in defined["groups"].items():
        kinds = {pdk.device(flavour).polarity for flavour in group["flavours"]}
        if len(kinds) != 1:
            raise EnsweakError(f"{loaded.PATH}: group '{group_name}' mixes nfets and pfets")
        for length in group["lengths"]:
            pdk.check_size(group["flavours"][0], pdk.device(group["flavours"][0]).w_min, length)
        polarity[group_name] = kinds.pop()
    for device_name, row in defined["devices"].items():
        if row[0] not in defined["groups"]:
            raise EnsweakError(f"{loaded.PATH}: device '{device_name}': unknown group '{row[0]}'")
    return dict(defined, polarity=polarity, path=loaded.PATH, name=loaded.NAME)


def design_file(name, design=None):
    return Path(design) if design else DESIGN_DIR / f"{name}.toml"


def load(name, directory=TOPOLOGY_DIR, design=None):
    loaded = module(name, directory)
    if not hasattr(loaded, "define"):
        return from_module(loaded, loaded.PATH)
    path = design_file(name, design)
    if not path.is_file():
        raise EnsweakError(f"{path}: no sizing of {name}; run `ensweak size {name}`")
    try:
        with open(path, "rb") as stream:
            sized = tomllib.load(stream)
        options = sized["options"]
        groups = sized["groups"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise EnsweakError(f"{path}: garbled sizing ({type(error).__name__}: {error})") from None
    defined = cell(loaded, options)

    shaped = SimpleNamespace(NAME=loaded.NAME, KIT=loaded.KIT, PORTS=loaded.PORTS)
    try:
        shaped.UNITS = {key: {"device": groups[key]["flavour"], "w": groups[key]["w"], "l": groups[key]["l"],
                              "stack": int(groups[key].get("stack", 1))}
                        for key in defined["groups"]}
        shaped.DEVICES = {key: (row[0], row[1] * int(groups[row[0]]["scale"]), *row[2:])
                          for key, row in defined["devices"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise EnsweakError(f"{path}: garbled sizing (group {error})") from None
    shaped.ARRAYS = defined["arrays"]
    if "resistor" in defined:
        drawn = defined["resistor"]
        try:
            sized_resistor = sized["resistor"]
            shaped.RESISTORS = {drawn["name"]: {"device": drawn["device"], "w": drawn["w"], "l": sized_resistor["l"],
                                                "segments": sized_resistor["segments"], "ends": drawn["ends"],
                                                "bulk": drawn["bulk"]}}
        except (KeyError, TypeError) as error:
            raise EnsweakError(f"{path}: garbled sizing (resistor {error})") from None
    shaped.RINGS = defined.get("rings", [])
    return from_module(shaped, loaded.PATH)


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
            units[key] = Unit(unit["device"], float(unit["w"]), float(unit["l"]), unit.get("stack", 1))
        except (KeyError, TypeError, ValueError) as error:
            raise EnsweakError(f"{path}: unit '{key}': {error}") from None
        if not isinstance(units[key].stack, int) or units[key].stack < 1:
            raise EnsweakError(f"{path}: unit '{key}': stack {units[key].stack!r} is not a positive integer")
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

    resistors = {}
    for key, entry in getattr(module, "RESISTORS", {}).items():
        try:
            resistor = Resistor(key, entry["device"], float(entry["w"]), float(entry["l"]), int(entry["segments"]),
                                tuple(entry["ends"]), entry["bulk"])
        except (KeyError, TypeError, ValueError) as error:
            raise EnsweakError(f"{path}: resistor '{key}': {error}") from None
        if resistor.segments < 1 or resistor.l <= 0 or len(resistor.ends) != 2:
            raise EnsweakError(f"{path}: resistor '{key}': needs one segment or more, a length and two ends")
        resistors[key] = resistor

    arrays = list(need("ARRAYS"))
    placed = []
    drawn = []
    for array in arrays:
        if "resistor" in array:
            if array["resistor"] not in resistors:
                raise EnsweakError(f"{path}: array '{array['name']}': unknown resistor '{array['resistor']}'")
            drawn.append(array["resistor"])
            continue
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
    if sorted(drawn) != sorted(resistors):
        raise EnsweakError(f"{path}: each resistor must be drawn in exactly one array")

    rings = list(getattr(module, "RINGS", []))
    names = {array["name"] for array in arrays}
    for ring in rings:
        unknown = sorted(set(ring["arrays"]) - names)
        if unknown or ring.get("kind") not in ("n", "p"):
            raise EnsweakError(f"{path}: ring '{ring.get('name')}': kind n or p around known arrays "
                               f"({', '.join(unknown) or ring.get('kind')})")

    return Topology(name, ports, units, devices, arrays, Path(path), resistors, rings)
