import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import EnsweakError

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "specs" / "ensweak.toml"
LIMITS_FILE = ROOT / "signoff" / "ensweak.limits.toml"
OWN_FILE = ROOT / "signoff" / "ensweak.toml"

CELL = "ulgm_ota"
BIAS = "nano_bias"
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "\u00b5": 1e-6, "\u03bc": 1e-6, "m": 1e-3, "k": 1e3}
UNPREFIXED = {"%/V", "%", "UT"}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VDS_MARGIN_LEAST = 4.0
# the trim must span 0.80 to 1.25 of the nominal current in steps of 4 % or less (design review S2)
TRIM_LOW = 0.80
TRIM_HIGH = 1.25
TRIM_STEP = 4.0

# key and unit of each target, None for a plain number
KEYS = {
    "gm": "A/V",
    "supply_share": "A",
    "offset_sigma": None,
    "offset_systematic": "V",
    "gm_supply_sensitivity": "%/V",
    "gmid_ratio": None,
    "vds_margin": "UT",
    "mirror_error": "%",
}


@dataclass(frozen=True)
class Targets:
    gm: float
    supply_share: float
    offset_sigma: float
    offset_sigma_target: float
    offset_systematic: float
    gm_supply_sensitivity: float
    gmid_ratio: float
    vds_margin: float
    mirror_error: float


# targets of the bias block
BIAS_KEYS = {
    "supply_share": "A",
    "copy_sigma": "%",
    "copy_error": "%",
    "line_sensitivity": "%/V",
    "vds_margin": "UT",
    "startup_leakage": "%",
    "trim_low": None,
    "trim_high": None,
    "trim_step": "%",
}


@dataclass(frozen=True)
class BiasTargets:
    supply_share: float
    copy_sigma: float
    copy_error: float
    line_sensitivity: float
    vds_margin: float
    startup_leakage: float
    trim_low: float
    trim_high: float
    trim_step: float


@dataclass(frozen=True)
class Limit:
    name: str
    low: float
    high: float
    text: str


def quantity(text, unit):
    """Value of text such as '10 nA/V' in unit, scaled by its SI prefix."""
    prefix = "" if unit in UNPREFIXED else f"[{''.join(PREFIXES)}]?"
    found = re.fullmatch(rf"\s*({NUMBER})\s*({prefix}){re.escape(unit)}\s*", text)
    if found is None:
        raise ValueError(f"'{text}' does not parse as a number in {unit}")
    return float(found.group(1)) * PREFIXES.get(found.group(2), 1.0)


def read(path, key):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise EnsweakError(f"{path}: {key}: no such file") from None
    except OSError as error:
        raise EnsweakError(f"{path}: {key}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        message = " ".join(str(error).split())
        raise EnsweakError(f"{path}: {key}: TOML does not parse ({message})") from None


class Rows:
    def __init__(self, limits, own):
        self.paths = {"limits": Path(limits), "own": Path(own)}
        self.documents = {}

    def find(self, source, name, key, unit, bounds):
        path = self.paths[source]
        if path not in self.documents:
            self.documents[path] = read(path, key)
        rows = self.documents[path].get("spec", [])
        rows = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if not rows:
            raise EnsweakError(f"{path}: {key}: no [[spec]] row named '{name}'")
        row = rows[0]

        label = row.get("unit", "")
        try:
            scale = quantity(f"1 {label}", unit) if unit else 1.0
        except ValueError:
            scale = None
        if scale is None or (not unit and label):
            raise EnsweakError(f"{path}: {key}: row {name} is in '{label}', not in '{unit}'")
        for bound in ("min", "max"):
            if bound not in bounds and bound not in row:
                continue
            if isinstance(row.get(bound), bool) or not isinstance(row.get(bound), (int, float)):
                raise EnsweakError(f"{path}: {key}: row {name} has no number for {bound}")

        suffix = f" {label}" if label else ""
        if "min" in row and "max" in row:
            text = f"{row['min']} to {row['max']}{suffix}"
        elif "max" in row:
            text = f"max {row['max']}{suffix}"
        else:
            text = f"min {row['min']}{suffix}"
        low = row["min"] * scale if "min" in row else -math.inf
        high = row["max"] * scale if "max" in row else math.inf
        return Limit(name, low, high, text)


# prefixes can round in the last bit, so inclusive limits allow one part in 1e9
def at_most(value, bound):
    return value <= bound + abs(bound) * 1e-9


def at_least(value, bound):
    return value >= bound - abs(bound) * 1e-9


def load(path=SPEC_FILE, limits=LIMITS_FILE, own=OWN_FILE):
    """Targets of each cell in SI units, checked against the signoff rows."""
    path = Path(path)
    document = read(path, CELL)

    for name, body in document.items():
        if name not in (CELL, BIAS) and isinstance(body, dict):
            raise EnsweakError(f"{path}: {name}: unknown table, the cells are {CELL} and {BIAS}")
        if not isinstance(body, dict):
            raise EnsweakError(f"{path}: {name}: unknown key, targets go in [{CELL}] or [{BIAS}]")
    if not isinstance(document.get(CELL), dict):
        raise EnsweakError(f"{path}: {CELL}: table missing")

    rows = Rows(limits, own)
    loaded = {CELL: targets(path, document[CELL], rows)}
    if BIAS in document:
        loaded[BIAS] = bias_targets(path, document[BIAS], rows, loaded[CELL])
    return loaded


def values_of(path, cell, table, keys):
    """Each key of a cell's table in SI units, or in its unit where SI has none; unknown and missing keys stop."""
    for key in table:
        if key not in keys:
            raise EnsweakError(f"{path}: {cell}.{key}: unknown key, expected one of {', '.join(keys)}")
    for key in keys:
        if key not in table:
            raise EnsweakError(f"{path}: {cell}.{key}: missing")
    values = {}
    for key, unit in keys.items():
        raw = table[key]
        if unit is None:
            if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
                raise EnsweakError(f"{path}: {cell}.{key}: {raw!r} is not a plain number")
            values[key] = float(raw)
            continue
        if not isinstance(raw, str):
            raise EnsweakError(f"{path}: {cell}.{key}: {raw!r} has no unit, write it as a string in {unit}")
        try:
            values[key] = quantity(raw, unit)
        except ValueError as error:
            raise EnsweakError(f"{path}: {cell}.{key}: {error}") from None
    return values


def bias_targets(path, table, rows, ota):
    values = values_of(path, BIAS, table, BIAS_KEYS)

    def fail(key, reason):
        raise EnsweakError(f"{path}: {BIAS}.{key}: {table[key]!r} {reason}")

    row = rows.find("limits", "supply_current", f"{BIAS}.supply_share", "A", ("max",))
    if values["supply_share"] <= 0:
        fail("supply_share", "is not above 0")
    if not at_most(values["supply_share"] + ota.supply_share, row.high):
        fail("supply_share", f"and the OTA's {ota.supply_share * 1e9:g} nA are above row {row.name} ({row.text})")

    row = rows.find("limits", "copy1_match", f"{BIAS}.copy_sigma", "%", ("max",))
    if not 0 < values["copy_sigma"] < row.high:
        fail("copy_sigma", f"is not above 0 and under row {row.name} ({row.text})")
    if not 0 < values["copy_error"] < row.high:
        fail("copy_error", f"is not above 0 and under the {row.high:g} % that a copy's mean error may take")

    row = rows.find("limits", "line_sensitivity", f"{BIAS}.line_sensitivity", "%/V", ("max",))
    if not 0 < values["line_sensitivity"] < row.high:
        fail("line_sensitivity", f"is not above 0 and under row {row.name} ({row.text})")

    if values["vds_margin"] < VDS_MARGIN_LEAST:
        fail("vds_margin", f"is under the least drain margin of {VDS_MARGIN_LEAST:g} UT")
    if not 0 < values["startup_leakage"] <= 1:
        fail("startup_leakage", "is not above 0 and at most 1 % of Iref")
    if not 0 < values["trim_low"] <= TRIM_LOW:
        fail("trim_low", f"is not above 0 and at most {TRIM_LOW:g} of the nominal current")
    if values["trim_high"] < TRIM_HIGH:
        fail("trim_high", f"is under {TRIM_HIGH:g} of the nominal current")
    if not (values["trim_step"] > 0 and at_most(values["trim_step"], TRIM_STEP)):
        fail("trim_step", f"is not above 0 and at most {TRIM_STEP:g} %")
    return BiasTargets(**values)


def targets(path, table, rows):
    values = values_of(path, CELL, table, KEYS)

    def fail(key, reason):
        raise EnsweakError(f"{path}: {CELL}.{key}: {table[key]!r} {reason}")

    # limits
    row = rows.find("limits", "gm_trimmed", f"{CELL}.gm", "A/V", ("min", "max"))
    if not (at_least(values["gm"], row.low) and at_most(values["gm"], row.high)):
        fail("gm", f"is outside row {row.name} ({row.text})")

    row = rows.find("limits", "supply_current", f"{CELL}.supply_share", "A", ("max",))
    if values["supply_share"] <= 0:
        fail("supply_share", "is not above 0")
    if not at_most(values["supply_share"], row.high):
        fail("supply_share", f"is above row {row.name} ({row.text})")

    row = rows.find("limits", "offset_sigma", f"{CELL}.offset_sigma", "V", ("max",))
    if not 0 < values["offset_sigma"] <= 1:
        fail("offset_sigma", f"is not a fraction above 0 and at most 1 of row {row.name} ({row.text})")
    offset_sigma_target = values["offset_sigma"] * row.high

    row = rows.find("own", "offset_systematic", f"{CELL}.offset_systematic", "V", ("max",))
    bound = min(row.high, -row.low)
    if values["offset_systematic"] <= 0:
        fail("offset_systematic", "is not above 0")
    if not at_most(values["offset_systematic"], bound):
        fail("offset_systematic", f"is above the bound of row {row.name} ({row.text})")

    if values["gm_supply_sensitivity"] <= 0:
        fail("gm_supply_sensitivity", "is not above 0")

    row = rows.find("limits", "weak_inversion", f"{CELL}.gmid_ratio", "", ("min",))
    if not row.low < values["gmid_ratio"] < 1:
        fail("gmid_ratio", f"is not above row {row.name} ({row.text}) and below 1")

    if values["vds_margin"] < VDS_MARGIN_LEAST:
        fail("vds_margin", f"is under the least drain margin of {VDS_MARGIN_LEAST:g} UT")

    if not 0 < values["mirror_error"] < 10:
        fail("mirror_error", "is not above 0 and below 10 %")

    return Targets(offset_sigma_target=offset_sigma_target, **values)
