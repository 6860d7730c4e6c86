"""Headroom and error of the copies that feed the OTA's tail gate line, as drawn and in two variants.

    python3 runs/tail-line-headroom.py [--jobs N]

The copy bench's deck runs on the committed schematics at every point of the grid, and on two variants
written here from them:
- uncascoded: mk2 and mk4 drain straight into ib2 and ib4, their cascodes shorted;
- sourced: ib2 and ib4 sourced by one string of ten 5/16 um pfet_01v8_lvt units on pl under one casc_p
  cascode on vbp, a quarter of mpl's two strings of five, into an nfet diode of ulgm_ota whose twin sinks
  the follower's current from the tail's gate line, now an inner net tg.
It prints the worst error of ib2 against its design ratio and the least VDS of the devices between the
pin and the rail at 1.0 V.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ensweak import ngspice  # noqa: E402
from ensweak.checks import wi  # noqa: E402

WORK = ROOT / "build" / "tail-line"
POINTS = [(corner, temperature, vdd) for corner in ("tt", "ss", "ff", "sf", "fs")
          for temperature in (-20, 27, 85) for vdd in (1.0, 1.2, 1.4)]
UNIT = re.compile(r"^(x\w+?)_(\d+) ")


def uncascoded(ota, bias):
    lines = []
    for line in bias.splitlines():
        for copy in ("2", "4"):
            line = line.replace(f"xmk{copy}c_0 ib{copy} vbn k{copy} ", f"xmk{copy}c_0 ib{copy} vbn ib{copy} ")
            line = re.sub(rf"^(xmk{copy}_\d+) k{copy} ", rf"\1 ib{copy} ", line)
        lines.append(line)
    return ota + "\n".join(lines) + "\n"


def _sourced(ota, bias, string, diode, sink):
    """ib2 and ib4 sourced by a string of units on pl under a cascode on vbp, into an nfet diode of the OTA whose
    twin sinks the follower's current from the tail's gate line, now an inner net tg."""
    lines = []
    for line in ota.splitlines():
        if line.startswith("x"):
            words = line.split()
            words[1:5] = ["tg" if net == "ib2" else net for net in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    mirror = [f"x{name}_{index} {drain} ib2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=16"
              for name, drain, count in (("mfd", "ib2", diode), ("mfs", "tg", sink)) for index in range(count)]
    ota = "\n".join(lines).replace(".ends ulgm_ota", "\n".join(mirror) + "\n.ends ulgm_ota")
    lines = [line for line in bias.splitlines() if not re.match(r"xmk[24]c?_\d+ ", line)]
    strings = []
    for copy in ("2", "4"):
        nodes = ["vdd", *(f"s{copy}_{index}" for index in range(1, string)), f"q{copy}"]
        strings += [f"xmq{copy}_{index} {nodes[index + 1]} pl {nodes[index]} vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=16"
                    for index in range(string)]
        strings.append(f"xmq{copy}c_0 ib{copy} vbp q{copy} vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4")
    bias = "\n".join(lines).replace(".ends nano_bias", "\n".join(strings) + "\n.ends nano_bias")
    return ota + "\n" + bias + "\n"


def sourced(ota, bias):
    """A string of ten units, a quarter of mpl, into a diode and twin of two units each."""
    return _sourced(ota, bias, 10, 2, 2)


def sourced_half(ota, bias):
    """A string of five units, half of mpl, into a diode of two units and a twin of one."""
    return _sourced(ota, bias, 5, 2, 1)


def drawn(ota, bias):
    return ota + bias


VARIANTS = {"drawn": drawn, "uncascoded": uncascoded, "sourced": sourced, "sourced_half": sourced_half}
# VDS of the devices between the ib2 pin and its rail, in each variant
HEADROOM = {
    "drawn": ["let head_casc = v(ib2) - v(xdut.k2)", "let head_copy = v(xdut.k2)"],
    "uncascoded": ["let head_casc = v(ib2)", "let head_copy = v(ib2)"],
    "sourced": ["let head_casc = v(xdut.q2) - v(ib2)", "let head_copy = v(vdd) - v(xdut.q2)"],
    "sourced_half": ["let head_casc = v(xdut.q2) - v(ib2)", "let head_copy = v(vdd) - v(xdut.q2)"],
}


def deck(variant, netlist):
    body = (ROOT / "benches" / "copy.sp").read_text().split("\n", 1)[1]
    if variant.startswith("sourced"):
        # a sourced copy pushes its current into the OTA, so it reads positive
        body = body.replace("let ib2_na = -i(vs2)", "let ib2_na = i(vs2)")
    if variant == "sourced_half":
        # twice the quarter of the drawn copy
        body = re.sub(r"let ib2_pct = 100 \* \(ib2_na / \((\S+) \* iref_na\) - 1\)",
                      lambda found: f"let ib2_pct = 100 * (ib2_na / ({2 * float(found[1]):.6g} * iref_na) - 1)", body)
    extra = [*HEADROOM[variant], "echo head_casc = $&head_casc", "echo head_copy = $&head_copy"]
    body = body.replace(".endc", "\n".join(extra) + "\n.endc")
    return f".include {netlist}\n{body}"


def run(job):
    variant, netlist, point = job
    corner, temperature, vdd = point
    text = "\n".join([f"* copy of ib2, {variant}", *wi.header(corner, temperature, vdd), deck(variant, netlist)])
    folder = WORK / variant / f"{corner}_{temperature}_{vdd}"
    log = ngspice.run(text, folder, "copy")
    return job, ngspice.values(log, ["ib2_pct", "head_casc", "head_copy"], folder / "copy.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    arguments = parser.parse_args()
    ota = (ROOT / "cells" / "ulgm_ota.spice").read_text()
    bias = (ROOT / "cells" / "nano_bias.spice").read_text()
    jobs = []
    for variant in arguments.variants:
        build = VARIANTS[variant]
        netlist = WORK / variant / "cells.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(build(ota, bias))
        jobs += [(variant, netlist, point) for point in POINTS]
    results = {}
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for (variant, _, point), values in pool.map(run, jobs):
            results.setdefault(variant, {})[point] = values
    print("| Variant | ib2 error, worst | at | least VDS of the cascode at 1.0 V | at | least VDS of the copy at 1.0 V | at |")
    print("|---|---|---|---|---|---|---|")
    for variant, found in results.items():
        worst = max(found, key=lambda point: abs(found[point]["ib2_pct"]))
        low = [point for point in found if point[2] == 1.0]
        casc = min(low, key=lambda point: found[point]["head_casc"])
        copy = min(low, key=lambda point: found[point]["head_copy"])
        where = ", ".join
        print(f"| {variant} | {found[worst]['ib2_pct']:+.2f} % | {where(map(str, worst))} "
              f"| {found[casc]['head_casc'] * 1e3:.1f} mV | {where(map(str, casc))} "
              f"| {found[copy]['head_copy'] * 1e3:.1f} mV | {where(map(str, copy))} |")


if __name__ == "__main__":
    main()
