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
of the lowest start-up native mst of nano_bias to the ng track and the via that
ties the drain of the pull-down mkn to the np track, and the netlist gives each
of those terminals a net of its own, so neither path starts the core once the
supply has ramped. Rows startup_time and startup_time_cold must fail; sign-off
tries the fault on startup_time_cold.

"""
COPY_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. The copy mk3 of nano_bias is two
strings of two units in series. It drops the via that ties the drain of unit
mk3_1, the end of the first string, to its k3 track, and the netlist gives that
drain a net of its own, so ib3 is built with one string of two and carries half
its current. Rows copy3_ratio and copy3_mean must fail.

"""
DIVISION_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. It halves the units of the wide diodes
mwa and mwb of the OTA's division mirror in the sizing result that the netlist
and layout writers read, so K falls from 6 to 3 and Gm doubles, past what code 0
of the trim can bring back. Row gm_trimmed must fail.

"""
AID_HEADER = """\
Deliberate test bug, not a fix: signoff applies it to a copy of the project.
Written by tests/faults/make_patches.py. It sets the OTA's option start from
release to none in the sizing result that the netlist and layout writers read,
so both OTAs are drawn without the inverter on ib1 and the two pull-downs on the
tail's gate line and on nx. The line then comes down on ib2 alone and nx on the
conversion current alone. Rows startup_time and startup_time_cold must fail;
sign-off tries the fault on startup_time_cold.

"""

OTA_DESIGN = "design/ulgm_ota.toml"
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


def _open_terminals(header, *cuts):
    """A bias-block fault: the via of each (unit, terminal, net) dropped from the layout script, and the netlist
    giving each of those terminals a net of its own."""
    bias = topology.load("nano_bias")
    layout_plan = plan_module.build(bias)
    before = (ROOT / BIAS_SCRIPT).read_text().splitlines()
    netlist_before = (ROOT / BIAS_NETLIST).read_text().splitlines()
    lines, netlist = list(before), list(netlist_before)
    for instance, terminal, net in cuts:
        row = next(r for r in layout_plan.rows for s in r.slots if s.instance == instance)
        slot = next(s for s in row.slots if s.instance == instance)
        x0, _, x1, _ = row.shape.terminals()[terminal]
        x = _f(slot.x + (x0 + x1) / 2)
        start = lines.index(f"place $unit({row.unit}) {instance} {_f(slot.x)} {_f(slot.y)}")
        via = next(index for index in range(start, len(lines)) if lines[index].startswith(f"via {x} "))
        lines = lines[:via] + lines[via + 1:]

        index = next(index for index, line in enumerate(netlist) if line.startswith(f"x{instance} "))
        words = netlist[index].split()
        position = {"d": 1, "s": 3}[terminal]
        assert words[position] == net, netlist[index]
        words[position] = f"{net}_open"
        netlist = netlist[:index] + [" ".join(words)] + netlist[index + 1:]
    return _patch(header, before, lines, BIAS_SCRIPT) + _patch("", netlist_before, netlist, BIAS_NETLIST)


def startup_open():
    """The fault of both start-up paths opened, in the layout script and the netlist alike."""
    return _open_terminals(STARTUP_HEADER, ("mst_0", "s", "ng"), ("mkn_0", "d", "np"))


def copy_units():
    """The fault of ib3 built with one string fewer: the drain of the copy's first string opened."""
    return _open_terminals(COPY_HEADER, ("mk3_1", "d", "k3"))


def division_width():
    """The fault of the wide division diode at half its W, in the OTA's sizing result."""
    lines = (ROOT / OTA_DESIGN).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("wide = "))
    wide = int(lines[index].split("=")[1])
    assert wide % 2 == 0, lines[index]
    halved = lines[:index] + [f"wide = {wide // 2}"] + lines[index + 1:]
    return _patch(DIVISION_HEADER, lines, halved, OTA_DESIGN)


def startup_aid():
    """The fault of both OTAs drawn without their start-up aid, in the OTA's sizing result."""
    lines = (ROOT / OTA_DESIGN).read_text().splitlines()
    index = lines.index('start = "release"')
    return _patch(AID_HEADER, lines, lines[:index] + ['start = "none"'] + lines[index + 1:], OTA_DESIGN)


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
            "startup_open.patch": startup_open(), "copy_units.patch": copy_units(),
            "division_width.patch": division_width(), "startup_aid.patch": startup_aid()}


if __name__ == "__main__":
    for name, text in patches().items():
        (ROOT / "tests" / "faults" / name).write_text(text)
        print(f"wrote tests/faults/{name}")
