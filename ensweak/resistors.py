import json
import tempfile
from pathlib import Path

from . import EnsweakError, ngspice, pdk
from .layout import write_whole
from .luts import BUILD, json_current

FORMAT = 1
DEVICES = ("res_high_po", "res_xhigh_po")
WIDTHS = (0.35, 0.69, 1.41)
LENGTHS = (50.0, 100.0)
# small enough that the voltage coefficient of res_xhigh_po stays out of the reading
VOLTS = 0.1


def output(folder=BUILD):
    return Path(folder) / "resistors.json"


def header():
    return {"format": FORMAT, "ngspice": ngspice.version(), "devices": list(DEVICES), "widths": list(WIDTHS),
            "lengths": list(LENGTHS), "volts": VOLTS,
            "models_sha256": {corner: pdk.models_sha256(corner) for corner in pdk.CORNERS}}


def instances():
    return [(device, w, l) for device in DEVICES for w in WIDTHS for l in LENGTHS]


def deck(corner, temperature):
    lines = [f"* resistors {corner} {temperature} C", *pdk.models(corner), f".temp {temperature}"]
    for index, (device, w, l) in enumerate(instances()):
        lines += [f"v{index} a{index} 0 {VOLTS}", f"x{index} a{index} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g}"]
    lines += [".control", "op"]
    lines += [f"let r{index} = {VOLTS} / abs(i(v{index}))" for index in range(len(instances()))]
    lines += [f"echo resistance {index} $&r{index}" for index in range(len(instances()))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(corner, temperature, work):
    """R of every instance in ohm, read strictly from the echo lines."""
    text = ngspice.run(deck(corner, temperature), work, "resistors")
    found = {}
    for line in text.splitlines():
        if line.startswith("resistance "):
            words = line.split()
            try:
                found[int(words[1])] = float(words[2])
            except (IndexError, ValueError):
                raise EnsweakError(f"ngspice: unparsed line '{line.strip()}' (log in {Path(work) / 'resistors.log'})") from None
    if sorted(found) != list(range(len(instances()))):
        raise EnsweakError(f"ngspice: resistances missing (log in {Path(work) / 'resistors.log'})")
    return [found[index] for index in range(len(instances()))]


def build(folder=BUILD, force=False, log=print):
    info = header()
    target = output(folder)
    if not force and json_current(target, info):
        log(f"ensweak: {target} is current")
        return load(folder)
    Path(folder).mkdir(parents=True, exist_ok=True)
    table = {device: {} for device in DEVICES}
    with tempfile.TemporaryDirectory(prefix="resistors.", dir=folder) as work:
        for corner in pdk.CORNERS:
            for device in DEVICES:
                table[device][corner] = {}
            for temperature in pdk.TEMPERATURES:
                values = measure(corner, temperature, Path(work) / f"{corner}_{temperature}")
                by_key = dict(zip(instances(), values))
                for device in DEVICES:
                    rows = table[device][corner].setdefault(str(temperature), {})
                    for w in WIDTHS:
                        short, long = by_key[(device, w, LENGTHS[0])], by_key[(device, w, LENGTHS[1])]
                        per_um = (long - short) / (LENGTHS[1] - LENGTHS[0])
                        rows[f"{w:g}"] = {"ohm": {f"{l:g}": by_key[(device, w, l)] for l in LENGTHS},
                                          "per_um": per_um, "ends": short - per_um * LENGTHS[0]}
            log(f"ensweak: resistors at {corner}")
    report = {"header": info, "resistors": table}
    write_whole(target, json.dumps(report, indent=1))
    return report


def load(folder=BUILD):
    target = output(folder)
    if not target.is_file():
        raise EnsweakError(f"{target}: no resistor table; run `ensweak luts`")
    try:
        report = json.loads(target.read_text())
        stale = report.get("header") != header()
        rows = [report["resistors"][device][corner][str(temperature)][f"{w:g}"]
                for device in DEVICES for corner in pdk.CORNERS for temperature in pdk.TEMPERATURES for w in WIDTHS]
        if not all(isinstance(row["per_um"], float) and isinstance(row["ends"], float) for row in rows):
            raise TypeError
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
        raise EnsweakError(f"{target}: garbled resistor table") from None
    if stale:
        raise EnsweakError(f"{target}: stale resistor table; run `ensweak luts`")
    return report


def resistance(report, device, corner, temperature, w, l):
    """R in ohm of one resistor of a tabulated width and any length."""
    try:
        row = report["resistors"][device][corner][str(temperature)][f"{w:g}"]
    except KeyError:
        raise EnsweakError(f"resistor table: no {device} of W = {w:g} um at {corner}, {temperature} C") from None
    return row["ends"] + row["per_um"] * l
