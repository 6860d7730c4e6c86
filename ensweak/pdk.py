import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import EnsweakError

KIT = "sky130"
GRID_UM = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    l_min: float
    l_max: float
    w_min: float = 0.42

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def instance(self):
        """The transistor inside the kit's subcircuit, for @m.x1.NAME[...] probes."""
        return f"m{self.model}"


# the combined library's 1.8 V bins stop at L = 20.2 um, and the native's at 0.908 um
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, 20.0),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, 20.0),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", 0.5, 0.9),
    "nfet_01v8": Device("nfet_01v8", "n", 0.15, 20.0),
    "pfet_01v8": Device("pfet_01v8", "p", 0.15, 20.0),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p", 0.15, 20.0),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str


# process section with the corner's passive files, as the specification defines the corners
CORNERS = {
    "tt": Corner("tt", "tt", "typ", "typ"),
    "ss": Corner("ss", "ss", "high", "high"),
    "ff": Corner("ff", "ff", "low", "low"),
    "sf": Corner("sf", "sf", "high", "high"),
    "fs": Corner("fs", "fs", "low", "low"),
}
TEMPERATURES = (-20, 27, 85)

# name in models_global.spice of each device's threshold matching constant
MATCHING = {
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "nfet_03v3_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
    "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt",
}


def check_kit(kit):
    if kit != KIT:
        raise EnsweakError(f"kit '{kit}': only {KIT} is supported")


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise EnsweakError(f"device '{name}': not a device of {KIT} known to ensweak "
                           f"({', '.join(sorted(DEVICES))})") from None


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise EnsweakError(f"corner '{name}': not a corner of the specification "
                           f"({', '.join(CORNERS)})") from None


def check_size(name, w, l):
    dev = device(name)
    if not dev.l_min <= l <= dev.l_max:
        raise EnsweakError(f"device '{name}': L = {l} um is outside {dev.l_min} to {dev.l_max} um")
    if w < dev.w_min:
        raise EnsweakError(f"device '{name}': W = {w} um is under {dev.w_min} um")
    for what, value in (("W", w), ("L", l)):
        if abs(round(value / GRID_UM) * GRID_UM - value) > 1e-9:
            raise EnsweakError(f"device '{name}': {what} = {value} um is off the {GRID_UM} um grid")
    return dev


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EnsweakError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise EnsweakError(f"PDK_ROOT: {path} does not exist")
    return path


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise EnsweakError(f"magic: {path} does not exist")
    return path


def model_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def _section(path, name):
    if not path.is_file():
        raise EnsweakError(f"{path}: no such model library")
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if found is None:
        raise EnsweakError(f"{path}: no section '{name}'")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner_name, mismatch=False):
    """Model cards of a corner: the process section with the corner's resistor and capacitor files."""
    spec = corner(corner_name)
    section = spec.process + ("_mm" if mismatch else "")
    lines = list(_section(model_library(), section))
    if spec.res != "typ":
        # the kit's process sections load nominal passives, so they are replaced here
        text = "\n".join(lines)
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise EnsweakError(f"{model_library()}: section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{spec.res}").replace("cap_nom", f"cap_{spec.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{spec.res}__cap_{spec.cap}")
        lines = text.split("\n")
    return lines


def model_files(corner_name, mismatch=False):
    paths = []
    for line in models(corner_name, mismatch):
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise EnsweakError(f"{path}: model file is missing")
            paths.append(path)
    return paths


def models_sha256(corner_name, mismatch=False):
    digest = hashlib.sha256()
    for path in model_files(corner_name, mismatch):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def matching_constant(name):
    """A_VT of the kit in V um, read from models_global.spice."""
    key = MATCHING[device(name).name]
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    found = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if found is None:
        raise EnsweakError(f"{path}: no matching constant {key}")
    return float(found[1])


def resistor_matching(model):
    """Relative sigma of a resistor body of 1 um2, the body_pelgrom of the kit's subcircuit."""
    path = pdk_root() / "libs.ref" / "sky130_fd_pr" / "spice" / f"{model}.model.spice"
    if not path.is_file():
        raise EnsweakError(f"{path}: no model file of {model}")
    found = re.search(r"^\+\s*body_pelgrom\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if found is None:
        raise EnsweakError(f"{path}: no body_pelgrom")
    return float(found[1])


def kit_sigma_vt(name, w, l):
    """sigma of the threshold shift in V by the kit's own expression for one device of W, L in um."""
    area = w * l
    scale = {
        # these two subcircuits scale their mismatch term with the device's geometry
        "nfet_01v8": (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / area + 0.999),
        "nfet_03v3_nvt": 1.37 * (0.026 * 10 / w + 0.974),
    }.get(device(name).name, 1.0)
    return matching_constant(name) * scale / area ** 0.5
