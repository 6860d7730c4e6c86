"""Writes the layout fault patches of tests/faults from the current layout plan.

Run it from the project root after the layout of either cell changes:
    python3 tests/faults/make_patches.py
"""
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ensweak import topology  # noqa: E402
from ensweak.layout import plan as plan_module  # noqa: E402
from ensweak.layout.geometry import snap  # noqa: E402
from ensweak.layout.plan import TRACK_WIDTH  # noqa: E402

SCRIPT = "layout/ulgm_ota.tcl"

SHORT_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. It paints a metal1 bar across one unit
of the wide diode mwa in the division mirror, which shorts that unit's drain
(na) to its source (vss). LVS must fail.

"""

SPACING_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. It adds a floating metal2 square 0.1 um
above the top track of the input pair, under the 0.14 um metal2 spacing.
DRC must fail.

"""


STARTUP_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. It drops the via that ties the source
of the lowest start-up native mst of nano_bias to the ng track, and the netlist
gives that source a net of its own, so nothing starts the core once the supply
has ramped. Row startup_time must fail.

"""
BIAS_SCRIPT = "layout/nano_bias.tcl"
BIAS_NETLIST = "cells/nano_bias.spice"


def _f(value):
    return f"{snap(value):g}"


def _insert_after(lines, anchor, new):
    index = lines.index(anchor)
    return lines[:index + 1] + [new] + lines[index + 1:]


def _patch(header, before, after, script=SCRIPT):
    diff = difflib.unified_diff(before, after, f"a/{script}", f"b/{script}", lineterm="")
    return header + "\n".join(diff) + "\n"


def startup_open():
    """The fault of the start-up native's source opened, in the layout script and the netlist alike."""
    bias = topology.load("nano_bias")
    layout_plan = plan_module.build(bias)
    row = next(r for r in layout_plan.rows for s in r.slots if s.instance == "mst_0")
    slot = next(s for s in row.slots if s.instance == "mst_0")
    x0, _, x1, _ = row.shape.terminals()["s"]
    x = _f(slot.x + (x0 + x1) / 2)
    lines = (ROOT / BIAS_SCRIPT).read_text().splitlines()
    start = lines.index(f"place $unit({row.unit}) mst_0 {_f(slot.x)} {_f(slot.y)}")
    via = next(index for index in range(start, len(lines)) if lines[index].startswith(f"via {x} "))
    layout = _patch(STARTUP_HEADER, lines, lines[:via] + lines[via + 1:], BIAS_SCRIPT)

    netlist = (ROOT / BIAS_NETLIST).read_text().splitlines()
    index = next(index for index, line in enumerate(netlist) if line.startswith("xmst_0 "))
    words = netlist[index].split()
    assert words[3] == "ng", netlist[index]
    words[3] = "ng_open"
    opened = netlist[:index] + [" ".join(words)] + netlist[index + 1:]
    return layout + _patch("", netlist, opened, BIAS_NETLIST)


def patches():
    ota = topology.load("ulgm_ota")
    layout_plan = plan_module.build(ota)
    lines = (ROOT / SCRIPT).read_text().splitlines()

    row = next(r for r in layout_plan.rows for s in r.slots if s.instance == "mwa_0")
    slot = next(s for s in row.slots if s.instance == "mwa_0")
    middle = slot.y + (row.shape.diff_bottom + row.shape.diff_top) / 2
    reach = row.shape.stripe_x + 0.115
    anchor = f"place $unit({row.unit}) mwa_0 {_f(slot.x)} {_f(slot.y)}"
    bar = f"rect metal1 {_f(slot.x - reach)} {_f(middle - 0.15)} {_f(slot.x + reach)} {_f(middle + 0.15)}"
    short = _patch(SHORT_HEADER, lines, _insert_after(lines, anchor, bar))

    top = layout_plan.rows[-1]
    net, y = max(top.gate_tracks.items(), key=lambda item: item[1])
    track = next(line for line in lines if line.startswith("rect metal2 ")
                 and line.split()[3] == _f(y - TRACK_WIDTH / 2))
    x = snap(top.x0 + 10)
    edge = y + TRACK_WIDTH / 2 + 0.1
    square = f"rect metal2 {_f(x)} {_f(edge)} {_f(x + 0.3)} {_f(edge + 0.3)}"
    spacing = _patch(SPACING_HEADER, lines, _insert_after(lines, track, square))
    return {"mirror_finger_short.patch": short, "metal_spacing_cut.patch": spacing,
            "startup_open.patch": startup_open()}


if __name__ == "__main__":
    for name, text in patches().items():
        (ROOT / "tests" / "faults" / name).write_text(text)
        print(f"wrote tests/faults/{name}")
