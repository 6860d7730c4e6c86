"""Closed-form figures of the OTA's start-up and follower loop from the tables, beside ngspice.

    python3 runs/ota-startup-closed-form.py

Loop: at ss and ff, -20 and 85 C, 1.0 V the two closed-loop poles of the follower loop follow from
gm and cgg of the tables at the sizer's operating point, with ib1 and ib2 at the sizing's currents,
and the 1 % settling time of a step of ib1 is read from them. The step of the loop bench in
runs/ota-follower-loop.py is simulated beside it.

Line: at sf, -20 C, 1.0 V and code 0, the charge that ib2 must take off the gate line is the sum
over the tail's gates of cgg integrated from VSG = 0 to the operating VSG, and the time is that
charge over ib2. The start-up bench is simulated beside it with the OTA drawn without its start-up
aid (option start = "none"), and the bench's time from ib2 settling to the later OTA supply current
settling is the line's share.
"""
import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ensweak import benches, luts, ngspice, sizing, topology  # noqa: E402
from ensweak.checks import startup, wi  # noqa: E402

LOOP_POINTS = [("ss", -20, 1.0), ("ss", 85, 1.0), ("ff", -20, 1.0), ("ff", 85, 1.0)]
LEAK_POINTS = [("ff", 85, 1.0), ("ff", 85, 1.4), ("fs", 85, 1.0), ("fs", 85, 1.4)]
# each pull-down of the aid and the follower-side device whose current its leakage joins
PULL_DOWNS = {"mpd": ("ib2", "mf"), "mpx": ("nx", "mcd")}
LINE_POINT = ("sf", -20, 1.0)
SETTLE = 0.01
LINE_GATES = ("mb1", "mt1", "mt2")
LINE_RAMP = 1e-3
# the supply's VGS steps over which a gate's cgg is summed into its charge
CHARGE_STEPS = 60
WORK = ROOT / "build" / "startup-closed-form"


def load_design():
    module = topology.module("ulgm_ota")
    path = ROOT / "design" / "ulgm_ota.toml"
    cell = topology.cell(module, sizing.read_options(path))
    return cell, sizing.read(cell, path)


class Caps:
    """cgg, gm and gmbs of a device from its flavour's table, per um of W times its width."""

    def __init__(self, cell, design, corner, temperature):
        self.cell, self.design, self.corner, self.temperature = cell, design, corner, temperature
        self.tables = {}

    def _table(self, flavour):
        if flavour not in self.tables:
            self.tables[flavour] = luts.Table.load(flavour, self.corner, self.temperature, luts.BUILD,
                                                   ("id", "gm", "gmbs", "cgg"))
        return self.tables[flavour]

    def value(self, name, quantity, vgs, vds, vsb):
        group_name, share = self.cell["devices"][name][:2]
        group = self.design.groups[group_name]
        width = share * group.scale * group.w
        table = self._table(group.flavour)
        # the tables start at VDS = 50 mV, where a weak-inversion cgg is that of VDS = 0 within a few %
        vds, vsb = np.clip(vds, *sizing.VDS_RANGE), np.clip(vsb, *sizing.VSB_RANGE)
        return float(table.per_width(quantity, vgs, group.l, vds, vsb, group.w)) * width


def step_settling(poles, level=SETTLE):
    """Time after which the unit step response of two poles and no zero stays within level of its end."""
    first, second = poles
    times = np.linspace(0.0, 40.0 / min(abs(first.real), abs(second.real)), 200001)
    if abs(first - second) < 1e-9 * abs(first):
        response = 1 - (1 - first.real * times) * np.exp(first.real * times)
    else:
        response = 1 + (second * np.exp(first * times) - first * np.exp(second * times)) / (first - second)
    outside = np.flatnonzero(np.abs(response.real - 1) > level)
    return float(times[outside[-1]]) if outside.size else 0.0


def formula_loop(cell, design, corner, temperature, vdd):
    """Closed-loop poles of the follower loop and the 1 % settling of a step of ib1."""
    result = sizing.evaluate(cell, design, sizing_tables(), corner, temperature, vdd)
    devices = result["devices"]
    caps = Caps(cell, design, corner, temperature)

    def at(name, quantity):
        entry = devices[name]
        return caps.value(name, quantity, entry["vgs"], entry["vds"], entry["vsb"])

    gm_reference = at("mb1", "gm")
    gm_follower, gmbs_follower = at("mf", "gm"), at("mf", "gmbs")
    # the capacitor's gate sits on ib1 with drain, source and bulk on vss
    node_ib1 = caps.value("mc", "cgg", result["nodes"]["ib1"], 0.0, 0.0)
    line = sum(at(name, "cgg") for name in LINE_GATES)

    # (s C1)(s Cl + gm + gmbs) + gm(mb1) gm(mf) = 0
    a, b, c = node_ib1 * line, node_ib1 * (gm_follower + gmbs_follower), gm_reference * gm_follower
    root = np.sqrt(complex(b * b - 4 * a * c))
    poles = ((-b + root) / (2 * a), (-b - root) / (2 * a))
    damping = b / (2 * math.sqrt(a * c))
    return {"c_ib1": node_ib1, "c_line": line, "gm_mb1": gm_reference, "gm_mf": gm_follower,
            "poles": poles, "damping": damping, "settle_us": step_settling(poles) * 1e6}


_TABLES = []


def sizing_tables():
    if not _TABLES:
        _TABLES.append(sizing.Tables(luts.BUILD))
    return _TABLES[0]


def bench_loop(point):
    """The loop bench's step of ib1 at one point: overshoot and 1 % settling of the line."""
    spec = importlib.util.spec_from_file_location("loop", ROOT / "runs" / "ota-follower-loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    corner, temperature, vdd = point
    folder = WORK / "loop" / f"{corner}_{temperature}_{vdd}"
    ngspice.run(loop.deck(*point), folder, "loop")
    overshoot, settle, _ = loop.settling(folder / "line.txt")
    return overshoot, settle


def code_ratio():
    """Line current at the start-up bench's code over that at the nominal code."""
    nominal = tomllib.loads((ROOT / "design" / "nano_bias.toml").read_text())["predicted"]["code"]
    return (benches.copy_ratios("nano_bias", benches.STARTUP_CODE)["ib1"]
            / benches.copy_ratios("nano_bias", nominal)["ib1"])


def formula_line(cell, design, corner, temperature, vdd, current):
    """Charge on the gate line between vdd and its working point, from cgg of the tables, and its time at current."""
    design.bias = {pin: value * code_ratio() for pin, value in design.bias.items()}
    result = sizing.evaluate(cell, design, sizing_tables(), corner, temperature, vdd)
    caps = Caps(cell, design, corner, temperature)
    vsg = result["devices"]["mb1"]["vgs"]
    steps = np.linspace(0.0, vsg, CHARGE_STEPS + 1)
    charge = 0.0
    for name in LINE_GATES:
        entry = result["devices"][name]
        values = [caps.value(name, "cgg", step, entry["vds"], entry["vsb"]) for step in steps]
        charge += float(np.sum((np.array(values[1:]) + np.array(values[:-1])) / 2 * np.diff(steps)))
    return {"vsg": vsg, "charge": charge, "c_mean": charge / vsg, "time_us": charge / current * 1e6}


def bench_line(corner, temperature, vdd):
    """The start-up bench at one point on both schematics, the OTA drawn without its start-up aid."""
    folder = WORK / "line"
    designs = folder / "design"
    designs.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "design" / "ulgm_ota.toml").read_text()
    if 'start = "release"' not in text:
        raise SystemExit("design/ulgm_ota.toml holds no start-up aid to remove")
    (designs / "ulgm_ota.toml").write_text(text.replace('start = "release"', 'start = "none"'))
    shutil.copy(ROOT / "design" / "nano_bias.toml", designs / "nano_bias.toml")
    for cell in ("ulgm_ota", "nano_bias"):
        subprocess.run([sys.executable, "-m", "ensweak", "--designs", str(designs), "--views", str(folder), "netlist",
                        cell], cwd=ROOT, check=True, capture_output=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((folder / "cells" / f"{cell}.spice").read_text() for cell in ("ulgm_ota", "nano_bias")))
    ports = topology.load("nano_bias").ports
    deck = benches.startup("nano_bias", ports, designs / "nano_bias.toml", "runs/ota-startup-closed-form.py")
    title, body = deck.split("\n", 1)
    # the line of the first OTA beside the bench's own columns, and its on-state after the op
    body = body.replace(f"wrdata {startup.DATA} ", f"wrdata line.txt v(ib2)\nwrdata {startup.DATA} ")
    body = body.replace(".endc", "print v(ib2)\n.endc")
    run = folder / "run"
    text = ngspice.run("\n".join([title, *wi.header(corner, temperature, vdd), f".param tramp={LINE_RAMP:g}",
                                   f".include {netlist}", body]), run, "run")
    done = subprocess.run([sys.executable, "-m", "ensweak.checks.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(run)))
    if done.returncode:
        raise SystemExit(done.stderr)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    values = startup.read_log(run / startup.LOG)
    values["line_v"] = ngspice.values(text, ["v(ib2)"], run / "run.log")["v(ib2)"]
    times, currents = startup.read(run / startup.DATA)
    line = np.loadtxt(run / "line.txt")
    return figures, values, times, currents, line


def formula_leakage(cell, design, corner, temperature, vdd):
    """Each pull-down's current at VGS = 0 from the tables, against its reference device's current."""
    result = sizing.evaluate(cell, design, sizing_tables(), corner, temperature, vdd)
    point = sizing.Point(cell, design, sizing_tables(), corner, temperature, vdd)
    shares = {}
    for name, (_, reference) in PULL_DOWNS.items():
        _, vds, vsb = sizing.terminals(cell, name, result["nodes"])
        shares[name] = sizing.leakage(point, name, vds, vsb) / result["currents"][reference]
    return shares, result["currents"]


def bench_leakage(corner, temperature, vdd):
    """Each pull-down's current in ngspice, through a zero-volt source in its drain, with ib1 and ib2 ideal sinks."""
    design = tomllib.loads((ROOT / "design" / "ulgm_ota.toml").read_text())
    ib1, ib2 = (design["bias"][pin]["current"] for pin in ("ib1", "ib2"))
    netlist = (ROOT / "cells" / "ulgm_ota.spice").read_text()
    for name, (net, _) in PULL_DOWNS.items():
        old = f"x{name}_0 {net} y "
        if old not in netlist:
            raise SystemExit(f"cells/ulgm_ota.spice holds no {old.strip()}")
        netlist = netlist.replace(old, f"v{name} {net} {name}d 0\nx{name}_0 {name}d y ")
    folder = WORK / "leak" / f"{corner}_{temperature}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ulgm_ota.spice").write_text(netlist)
    probes = [f"i(v.xdut.v{name})" for name in PULL_DOWNS]
    text = ngspice.run("\n".join([
        f"* leakage of the start-up aid at {corner}, {temperature} C, {vdd} V", *wi.header(corner, temperature, vdd),
        f".include {folder / 'ulgm_ota.spice'}", "xdut inp inn out ib1 ib2 vdd 0 ulgm_ota", f"vdd vdd 0 {vdd}",
        f"vinp inp 0 {vdd / 2}", f"vinn inn 0 {vdd / 2}", f"vout out 0 {vdd / 2}", f"iib1 ib1 0 {ib1:.4e}",
        f"iib2 ib2 0 {ib2:.4e}", ".option gmin=1e-15", ".control", "op", *(f"print {probe}" for probe in probes),
        ".endc", ".end", ""]), folder, "leak")
    found = ngspice.values(text, probes, folder / "leak.log")
    return {name: abs(found[f"i(v.xdut.v{name})"]) for name in PULL_DOWNS}, ib2


def main():
    cell, design = load_design()
    print("Leakage of the start-up aid's pull-downs once the OTA runs, ib1 and ib2 at the sizing's currents:")
    print()
    print("| Corner | Temperature | Supply | mpd, tables | mpd, ngspice | of ib2, ngspice | mpx, tables "
          "| mpx, ngspice |")
    print("|---|---|---|---|---|---|---|---|")
    for point in LEAK_POINTS:
        shares, currents = formula_leakage(cell, design, *point)
        leaks, ib2 = bench_leakage(*point)
        corner, temperature, vdd = point
        print(f"| {corner} | {temperature} C | {vdd} V | {shares['mpd'] * 100:.3f} % of mf "
              f"| {leaks['mpd'] * 1e12:.2f} pA | {leaks['mpd'] / ib2 * 100:.3f} % "
              f"| {shares['mpx'] * 100:.3f} % of mcd | {leaks['mpx'] * 1e12:.2f} pA |")
    print()
    point = LINE_POINT
    figures, values, times, currents, line = bench_line(*point)
    current = values["ib2_na"] * 1e-9
    formula = formula_line(cell, sizing.read(cell, ROOT / "design" / "ulgm_ota.toml"), *point, current)
    # from the copy's rise through half its on-state to the line's entry within 2 % of its swing of its working point
    rise = times[np.argmax(currents["ib2"] >= 0.5 * current)]
    near = values["line_v"] + 0.02 * formula["vsg"]
    late = line[:, 0] > rise
    arrival = line[late, 0][np.argmax(line[late, 1] <= near)]
    measured = (arrival - rise) * 1e6
    corner, temperature, vdd = point
    print(f"Line at {corner}, {temperature} C, {vdd} V, code {benches.STARTUP_CODE}, ramp of {LINE_RAMP * 1e6:g} us, "
          f"without the start-up aid:")
    print()
    print("| VSG of the tail | Charge on the line | Mean C | ib2 | Time, closed form | ib2 at half | Line within 2 % "
          "| Time, ngspice | Ratio | Start-up time, ngspice |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    print(f"| {formula['vsg'] * 1e3:.0f} mV | {formula['charge'] * 1e12:.2f} pC | {formula['c_mean'] * 1e12:.2f} pF "
          f"| {current * 1e9:.3f} nA | {formula['time_us']:.0f} us | {(rise - LINE_RAMP) * 1e6:.0f} us "
          f"| {(arrival - LINE_RAMP) * 1e6:.0f} us | {measured:.0f} us | {measured / formula['time_us']:.2f} "
          f"| {figures['t_start_us']:.0f} us |")
    print()
    print("| Corner | Temperature | Supply | C(ib1) | C(line) | gm(mb1) | gm(mf) | Damping | Poles, closed form "
          "| Settling to 1 %, closed form | Settling to 1 %, ngspice | Overshoot, ngspice | Ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for point in LOOP_POINTS:
        formula = formula_loop(cell, design, *point)
        overshoot, settle = bench_loop(point)
        poles = ", ".join(f"{pole.real / (2 * math.pi):.0f}{pole.imag / (2 * math.pi):+.0f}j Hz"
                          for pole in formula["poles"])
        corner, temperature, vdd = point
        print(f"| {corner} | {temperature} C | {vdd} V | {formula['c_ib1'] * 1e12:.2f} pF | {formula['c_line'] * 1e12:.2f} pF "
              f"| {formula['gm_mb1'] * 1e9:.1f} nS | {formula['gm_mf'] * 1e9:.1f} nS | {formula['damping']:.2f} | {poles} "
              f"| {formula['settle_us']:.0f} us | {settle:.0f} us | {overshoot:.1f} % | {settle / formula['settle_us']:.2f} |")


if __name__ == "__main__":
    main()
