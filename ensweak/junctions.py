import json
import tempfile
from pathlib import Path

import numpy as np

from . import EnsweakError, ngspice, pdk
from .layout import write_whole
from .layout.geometry import STRIPE_OFFSET
from .luts import BUILD, json_current

FORMAT = 1
# the kit's generator draws a contacted diffusion of 0.29 um beyond the gate on either side of a unit
DIFFUSION_UM = 2 * STRIPE_OFFSET
WIDTHS = (4.0, 16.0)
REVERSE = (0.0, 1.4, 0.1)
# the benches run at this gmin, and ngspice's default of 1e-12 S across each junction would read as 1 pA/V
GMIN = 1e-15


def diffusion(w):
    """Area in um2 and perimeter in um of one drain or source of a unit of width w."""
    return DIFFUSION_UM * w, 2 * (w + DIFFUSION_UM)


def output(folder=BUILD):
    return Path(folder) / "junctions.json"


def reverse_grid():
    start, stop, step = REVERSE
    return np.round(np.arange(start, stop + step / 2, step), 6)


def header():
    return {"format": FORMAT, "ngspice": ngspice.version(), "devices": sorted(pdk.DEVICES), "widths": list(WIDTHS),
            "diffusion_um": DIFFUSION_UM, "gmin": GMIN, "reverse": reverse_grid().tolist(),
            "models_sha256": {corner: pdk.models_sha256(corner) for corner in pdk.CORNERS}}


def deck(corner, temperature):
    """Every device off, its drain diode reverse biased by the swept vr, its diffusion drawn as the generator does."""
    start, stop, step = REVERSE
    lines = [f"* drain junctions {corner} {temperature} C", *pdk.models(corner), f".temp {temperature}",
             f".option gmin={GMIN:g}", "vr rn 0 0", "er rp 0 rn 0 -1"]
    probes = []
    for index, (name, w) in enumerate((name, w) for name in sorted(pdk.DEVICES) for w in WIDTHS):
        device = pdk.device(name)
        area, perimeter = diffusion(w)
        drain = "rn" if device.polarity == "n" else "rp"
        lines.append(f"x{index} {drain} 0 0 0 {device.model} w={w:g} l={device.l_min:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        probes.append(f"@m.x{index}.{device.instance}[ibd]")
    lines += [f".save {' '.join(probes)}", ".control", "set filetype=binary", f"dc vr {start:g} {stop:g} {step:g}",
              "write junctions.raw", ".endc", ".end", ""]
    return "\n".join(lines), probes


def measure(corner, temperature, work):
    """Reverse current in A of one unit's drain, by device and width, at every point of the reverse grid."""
    text, probes = deck(corner, temperature)
    work = Path(work)
    ngspice.run(text, work, "junctions")
    vectors = ngspice.raw(work / "junctions.raw")
    count = len(reverse_grid())
    found = {}
    for probe, (name, w) in zip(probes, ((name, w) for name in sorted(pdk.DEVICES) for w in WIDTHS)):
        values = vectors.get(probe)
        if values is None or len(values) != count or not np.all(np.isfinite(values)):
            raise EnsweakError(f"ngspice: {work / 'junctions.raw'} holds no {count} points of {probe}")
        found.setdefault(name, {})[f"{w:g}"] = np.abs(values).tolist()
    return found


def build(folder=BUILD, force=False, log=print):
    info = header()
    target = output(folder)
    if not force and json_current(target, info):
        log(f"ensweak: {target} is current")
        return load(folder)
    Path(folder).mkdir(parents=True, exist_ok=True)
    table = {}
    with tempfile.TemporaryDirectory(prefix="junctions.", dir=folder) as work:
        for corner in pdk.CORNERS:
            for temperature in pdk.TEMPERATURES:
                measured = measure(corner, temperature, Path(work) / f"{corner}_{temperature}")
                for name, rows in measured.items():
                    table.setdefault(name, {}).setdefault(corner, {})[str(temperature)] = rows
            log(f"ensweak: drain junctions at {corner}")
    report = {"header": info, "junctions": table}
    write_whole(target, json.dumps(report))
    return report


def load(folder=BUILD):
    target = output(folder)
    if not target.is_file():
        raise EnsweakError(f"{target}: no junction table; run `ensweak luts`")
    count = len(reverse_grid())
    try:
        report = json.loads(target.read_text())
        stale = report.get("header") != header()
        rows = [report["junctions"][name][corner][str(temperature)][f"{w:g}"] for name in pdk.DEVICES
                for corner in pdk.CORNERS for temperature in pdk.TEMPERATURES for w in WIDTHS]
        if not all(len(row) == count and all(isinstance(value, float) for value in row) for row in rows):
            raise TypeError
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
        raise EnsweakError(f"{target}: garbled junction table") from None
    if stale:
        raise EnsweakError(f"{target}: stale junction table; run `ensweak luts`")
    return report


def curve(report, name, corner, temperature, w):
    """Reverse current in A of one drain or source diffusion of a unit of width w on the reverse grid.

    Area and perimeter both grow linearly with W, so the current does too, and two widths fix it.
    """
    try:
        rows = report["junctions"][name][corner][str(temperature)]
    except KeyError:
        raise EnsweakError(f"junction table: no {name} at {corner}, {temperature} C") from None
    narrow, wide = (np.array(rows[f"{width:g}"]) for width in WIDTHS)
    return narrow + (wide - narrow) * (w - WIDTHS[0]) / (WIDTHS[1] - WIDTHS[0])


def leakage(report, name, corner, temperature, w, reverse):
    """Reverse current in A of one drain or source diffusion at a reverse bias in V, held to the grid's ends."""
    return float(np.interp(reverse, reverse_grid(), curve(report, name, corner, temperature, w)))
