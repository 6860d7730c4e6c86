"""Sizes each arrangement of the OTA design study with `ensweak size` and checks it in ngspice.

    python3 runs/ota-design-study.py [KEY ...] [--jobs N]

Each arrangement is sized into build/study/KEY and its schematic is simulated at
every corner, temperature and supply of the grid: the weak-inversion measure of
the wi bench, and the offset deck of the offset bench with Gm and the supply
current added. It prints one markdown table of predicted and simulated figures.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ensweak import EnsweakError, benches, ngspice, pdk, sizing  # noqa: E402
from ensweak.checks import wi  # noqa: E402

ARRANGEMENTS = {
    "A": {},
    "B": {"drive": "diode"},
    "C": {"replica": 2, "wide": 5},
    "D": {"division": "nfet_01v8_lvt"},
    "E": {"tail": "pfet_01v8_lvt", "conversion": "pfet_01v8_lvt"},
}
STUDY = ROOT / "build" / "study"


def size(key):
    folder = STUDY / key
    options = [item for name, value in ARRANGEMENTS[key].items() for item in ("--option", f"{name}={value}")]
    command = [sys.executable, "-m", "ensweak", "--designs", str(folder), "--views", str(folder), "size", "ulgm_ota",
               *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "size.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return result.stderr.strip().splitlines()[-1]
    subprocess.run([sys.executable, "-m", "ensweak", "--designs", str(folder), "--views", str(folder), "netlist",
                    "ulgm_ota"], cwd=ROOT, check=True, capture_output=True)
    return None


def simulate(job):
    key, corner, temperature, vdd = job
    folder = STUDY / key
    work = folder / "sim" / f"{corner}_{temperature}_{vdd}"
    header = wi.header(corner, temperature, vdd)
    netlist = folder / "cells" / "ulgm_ota.spice"
    fixture = wi.read_design(folder / "ulgm_ota.toml")
    result = wi.measure(netlist, "ulgm_ota", header, fixture, work / "wi", vdd)
    deck = benches.offset("ulgm_ota", ["inp", "inn", "out", "ib1", "ib2", "vdd", "vss"], folder / "ulgm_ota.toml",
                          "runs/ota-design-study.py")
    extra = ["let gm = deriv(i(vout))", "meas dc gm_nav find gm at=0", "let gm_nav = abs(gm_nav) * 1e9",
             "echo gm_nav = $&gm_nav", "op", "let supply_na = abs(i(vdd)) * 1e9", "echo supply_na = $&supply_na"]
    deck = deck.replace(".endc", "\n".join(extra) + "\n.endc")
    lines = [deck.splitlines()[0], *header, f".include {netlist.resolve()}", *deck.splitlines()[1:]]
    text = ngspice.run("\n".join(lines), work / "offset", "offset")
    values = ngspice.values(text, ["vos_mv", "gm_nav", "supply_na"], work / "offset" / "offset.log")
    devices = {}
    for name, point in result.points.items():
        device = re.sub(r"^x(.*)_\d+$", r"\1", name)
        entry = devices.setdefault(device, {"id": 0.0, "vds": point.vds, "ratio": 1.0})
        entry["id"] += point.id
        entry["ratio"] = min(entry["ratio"], result.ratios[name])
    return job, {"devices": devices, **values}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("keys", nargs="*", default=list(ARRANGEMENTS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()
    refused = {key: size(key) for key in arguments.keys}
    jobs = [(key, *point) for key in arguments.keys if refused[key] is None for point in sizing.GRID]
    results = {}
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for job, values in pool.map(simulate, jobs):
            results[job] = values
    print("| Key | Options | Least gm/ID ratio, predicted | simulated | Least VDS margin at 1.0 V, simulated "
          "| Tail mirror error at 85 C, simulated | Offset sigma, predicted | Systematic offset, predicted | simulated "
          "| Gm supply sensitivity, predicted | simulated | Gm, tt 27 C 1.2 V, simulated | Supply current, simulated "
          "| Gate area |")
    print("|" + "---|" * 14)
    for key in arguments.keys:
        options = ", ".join(f"{name} = {value}" for name, value in ARRANGEMENTS[key].items()) or "as committed"
        if refused[key]:
            print(f"| {key} | {options} | refused: {refused[key]} |" + " |" * 12)
            continue
        design = tomllib.loads((STUDY / key / "ulgm_ota.toml").read_text())
        margins = design["least_margin"]
        mine = {job[1:]: values for job, values in results.items() if job[0] == key}
        ratio = min((entry["ratio"], name, point) for point, values in mine.items()
                    for name, entry in values["devices"].items())
        vds = min((entry["vds"] - 4 * sizing.thermal_voltage(point[1]), name, point) for point, values in mine.items()
                  if point[2] == 1.0 for name, entry in values["devices"].items())
        ib1 = design["bias"]["ib1"]["current"]
        mirror = max((abs(values["devices"]["mt1"]["id"] / ib1 - 1), point) for point, values in mine.items()
                     if point[1] == 85)
        offset = max((abs(values["vos_mv"]), values["vos_mv"], point) for point, values in mine.items())
        sensitivity = max((100 * (mine[(c, t, 1.4)]["gm_nav"] - mine[(c, t, 1.0)]["gm_nav"])
                           / (mine[(c, t, 1.2)]["gm_nav"] * 0.4), c, t)
                          for c in pdk.CORNERS for t in pdk.TEMPERATURES)
        current = max((values["supply_na"], point)
                      for point, values in mine.items())

        def where(point):
            return f"{point[0]}, {point[1]} C, {point[2]} V"

        print(f"| {key} | {options} | {margins['gmid_ratio']['at']} | {ratio[0]:.3f} ({ratio[1]}, {where(ratio[2])}) "
              f"| {vds[0] * 1e3:+.0f} mV ({vds[1]}, {where(vds[2])}) | {100 * mirror[0]:.2f} % ({where(mirror[1])}) "
              f"| {design['predicted']['offset_sigma'] * 1e3:.2f} mV | {margins['offset']['at']} "
              f"| {offset[1]:+.2f} mV ({where(offset[2])}) | {margins['supply']['at']} "
              f"| {sensitivity[0]:.1f} %/V ({sensitivity[1]}, {sensitivity[2]} C) "
              f"| {mine[sizing.NOMINAL]['gm_nav']:.2f} nA/V | {current[0]:.1f} nA ({where(current[1])}) "
              f"| {design['predicted']['gate_area_um2']:.0f} um2 |")
    json.dump({"|".join(map(str, job)): values for job, values in results.items()},
              open(STUDY / "results.json", "w"), indent=1)


if __name__ == "__main__":
    main()
