import os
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


# the combined library's lvt bins stop at L = 20.2 um
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, 20.0),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, 20.0),
    # the native models stop at 0.908 um
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", 0.5, 0.9),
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
