import argparse
import sys
from pathlib import Path

from . import EnsweakError, benches, junctions, luts, mismatch, netlist, predict, reference, resistors, sizing, topology
from .checks import layout as layout_check
from .layout import run_magic, write_script, write_whole

CELLS = ["ulgm_ota", "nano_bias"]


def _views(args):
    return Path(args.views)


def _topology(args, cell):
    design = Path(args.designs) / f"{cell}.toml" if args.designs else None
    return topology.load(cell, args.topologies or topology.TOPOLOGY_DIR, design)


def write_netlist(args, cell):
    topo = _topology(args, cell)
    path = _views(args) / "cells" / f"{cell}.spice"
    write_whole(path, netlist.subcircuit(topo, f"ensweak netlist {cell}"))
    print(f"ensweak: wrote {path}")


def write_layout(args, cell):
    topo = _topology(args, cell)
    script = _views(args) / "layout" / f"{cell}.tcl"
    write_script(topo, script, f"ensweak layout {cell}")
    print(f"ensweak: wrote {script}")
    if not args.no_magic:
        build_gds(args, cell, script)


def build_gds(args, cell, script=None):
    script = Path(script or _views(args) / "layout" / f"{cell}.tcl")
    if not script.is_file():
        raise EnsweakError(f"{script}: no layout script; run `ensweak layout {cell}` first")
    gds = Path(args.build) / "layout" / f"{cell}.gds"
    run_magic(script, gds)
    print(f"ensweak: wrote {gds}")


def command_netlist(args):
    for cell in args.cells:
        write_netlist(args, cell)


def command_layout(args):
    for cell in args.cells:
        write_layout(args, cell)


def command_gds(args):
    for cell in args.cells:
        build_gds(args, cell)


def write_benches(args, cell):
    topo = _topology(args, cell)
    design = topology.design_file(cell, Path(args.designs) / f"{cell}.toml" if args.designs else None)
    decks = benches.BIAS_BENCHES if cell == reference.NAME else benches.BENCHES
    for name, deck in decks.items():
        path = _views(args) / "benches" / f"{name}.sp"
        write_whole(path, deck(cell, topo.ports, design, "ensweak design"))
        print(f"ensweak: wrote {path}")


def command_design(args):
    for cell in CELLS:
        write_netlist(args, cell)
        write_layout(args, cell)
        write_benches(args, cell)


def command_luts(args):
    folder = Path(args.build) / "luts"
    luts.build(args.devices, args.corners, args.temperatures, folder, args.jobs, args.force)
    resistors.build(folder, args.force)
    junctions.build(folder, args.force)


def command_mismatch(args):
    report = mismatch.build(args.devices, Path(args.build) / "luts", args.jobs, args.force)
    print(f"{'device':16} {'A_VT mV um':>11} {'kit':>7} {'A_beta % um':>12}  worst geometry")
    for name, fit in report["devices"].items():
        verdict = "agrees" if fit["agrees"] else f"misses by more than {mismatch.TOLERANCE:.0%}"
        print(f"{name:16} {fit['a_vt_mv_um']:11.3f} {fit['kit_a_vt_mv_um']:7.3f} {fit['a_beta_pct_um']:12.3f}  "
              f"{fit['worst_geometry_error']:+.1%} ({verdict})")


def command_size(args):
    options = {}
    for item in args.option or []:
        key, equals, value = item.partition("=")
        if not equals:
            raise EnsweakError(f"option '{item}': write it as KEY=VALUE")
        options[key] = int(value) if value.isdigit() else value
    out = Path(args.designs) if args.designs else topology.DESIGN_DIR
    grid = out / f"{args.cell}.grid.json" if args.designs else Path(args.build) / "design" / f"{args.cell}.json"
    if args.cell == reference.NAME:
        if options:
            raise EnsweakError(f"{args.cell} takes no options")
        size_reference(args, out, grid)
        return
    path, design, summary, least = sizing.size(args.cell, options, Path(args.build) / "luts", out=out,
                                               jobs=args.jobs, grid=grid)
    for name, group in design.groups.items():
        density = f", {group.realized * 1e9:.3g} nA per square" if group.realized else ""
        print(f"ensweak: {name:12} {group.flavour:14} {group.scale:3d} x W {group.w:g} / L {group.l:g} um{density}")
    print(f"ensweak: Gm {summary['gm'] * 1e9:.2f} nA/V, {summary['current'] * 1e9:.1f} nA, offset sigma "
          f"{summary['sigma'] * 1e3:.2f} mV, gate area {summary['area']:.0f} um2 at tt, 27 C, 1.2 V")
    print(f"ensweak: wrote {path}")


def size_reference(args, out, grid):
    ota = Path(args.designs) / "ulgm_ota.toml" if args.designs else None
    path, design, summary, _ = reference.size(Path(args.build) / "luts", out=out, grid=grid, ota_design=ota,
                                              jobs=args.jobs)
    print(f"ensweak: resistor {design.segments} x {design.segment:g} um of res_high_po at W 0.35 um, "
          f"{summary['resistance'] * 1e-6:.3f} Mohm at tt, 27 C")
    print(f"ensweak: Iref {summary['iref'] * 1e9:.3f} nA, line {summary['line'] * 1e9:.3f} nA, ib1 "
          f"{summary['copy'] * 1e9:.4f} nA (the OTA takes {summary['target'] * 1e9:.4f} nA), block "
          f"{summary['supply'] * 1e9:.1f} nA, copy sigma {summary['sigma']:.2f} %, gate area {summary['area']:.0f} um2 "
          f"at tt, 27 C, 1.2 V, code {reference.defined_cell()['nominal_code']}")
    print(f"ensweak: wrote {path}")


def command_verify(args):
    cell = args.cell
    design = topology.design_file(cell, Path(args.designs) / f"{cell}.toml" if args.designs else None)
    netlist_path = _views(args) / "cells" / f"{cell}.spice"
    results = predict.verify(cell, netlist_path, design, Path(args.build) / "luts", Path(args.build) / "verify",
                             args.jobs)
    found = {}
    for point, predicted, simulated, missed in results:
        print(f"{cell} at {point[0]}, {point[1]} C, {point[2]} V")
        print(f"  {'device':8} {'ID predicted':>13} {'simulated':>11} {'gm/ID predicted':>16} {'simulated':>10}")
        for device, entry in sorted(predicted["devices"].items()):
            other = simulated["devices"][device]
            # a string's gm/ID is not read, as no unit's gm is the string's
            simulated_gm_id = "-" if other["gm_id"] is None else f"{other['gm_id']:.2f}"
            print(f"  {device:8} {entry['id'] * 1e9:10.4f} nA {other['id'] * 1e9:8.4f} nA "
                  f"{entry['gm_id']:13.2f} /V {simulated_gm_id:>7} /V")
        # the resistor's joints are not predicted
        print("  nodes   " + ", ".join(f"{net} {predicted['nodes'][net]:.3f}/{simulated['nodes'][net]:.3f} V"
                                       for net in sorted(simulated["nodes"]) if net in predicted["nodes"]))
        found.update(missed)
    listed = predict.pending_keys(cell)
    for row, error in sorted(found.items()):
        print(f"ensweak: miss {row} {error:+.1f} %{'' if row in listed else ' (no pending row)'}")
    unlisted = sorted(set(found) - listed)
    stale = sorted(listed - set(found))
    error, device, quantity, point = max(((*predict.largest(predict.errors(predicted, simulated)), point)
                                          for point, predicted, simulated, _ in results), key=lambda item: abs(item[0]))
    print(f"ensweak: largest error {error:+.2f} % ({device} {quantity} at {point[0]}, {point[1]} C, {point[2]} V); "
          f"{len(found)} misses over {predict.LIMIT_PCT:g} % at {len(results)} points")
    if unlisted or stale:
        raise EnsweakError(f"verify: {len(unlisted)} misses without a row in {predict.PENDING} and "
                           f"{len(stale)} rows without a miss ({(unlisted + stale)[0]})")


def command_check_layout(args):
    for cell in args.cells:
        topo = _topology(args, cell)
        gds = Path(args.gds) if args.gds else Path(args.build) / "layout" / f"{cell}.gds"
        report = layout_check.check(topo, gds)
        print(report.text())
        if not report.passed:
            broken = [ring.name for ring in report.rings if not ring.intact]
            raise EnsweakError(f"layout check: {cell}: {len(report.missing)} planned units missing and "
                               f"{len(broken)} guard rings missing or broken in {gds}")


def parser():
    top = argparse.ArgumentParser(prog="ensweak", description="gm/ID sizing of weak-inversion circuits on SKY130")
    top.add_argument("--topologies", help="folder of topology files (default: topologies/)")
    top.add_argument("--views", default=".", help="folder that receives cells/ and layout/ (default: .)")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("--designs", help="folder of sizing results (default: design/)")
    sub = top.add_subparsers(dest="command", required=True)

    design = sub.add_parser("design", help="write the netlist and layout of every cell")
    design.add_argument("--no-magic", action="store_true", help="write the layout scripts only")
    design.set_defaults(run=command_design)

    tables = sub.add_parser("luts", help="build the device and resistor tables in BUILD/luts")
    tables.add_argument("--devices", nargs="+", help="devices (default: every device of the kit file)")
    tables.add_argument("--corners", nargs="+", help="corners (default: tt ss ff sf fs)")
    tables.add_argument("--temperatures", nargs="+", type=int, help="temperatures in C (default: -20 27 85)")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    tables.add_argument("--force", action="store_true", help="rebuild tables that are current")
    tables.set_defaults(run=command_luts)

    fits = sub.add_parser("mismatch", help="fit the Pelgrom coefficients into BUILD/luts/mismatch.json")
    fits.add_argument("--devices", nargs="+", help="devices (default: every device of the kit file)")
    fits.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    fits.add_argument("--force", action="store_true", help="refit when the inputs are unchanged")
    fits.set_defaults(run=command_mismatch)

    sizer = sub.add_parser("size", help="size a cell from the spec file and the tables into design/CELL.toml")
    sizer.add_argument("cell")
    sizer.add_argument("--option", action="append", help="topology option as KEY=VALUE")
    sizer.add_argument("--jobs", type=int, help="sizing candidates judged at once (default: one per core)")
    sizer.set_defaults(run=command_size)

    check = sub.add_parser("verify", help="predicted operating point beside ngspice's at every point of the grid")
    check.add_argument("cell")
    check.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    check.set_defaults(run=command_verify)

    for name, function, about in (("netlist", command_netlist, "write cells/CELL.spice"),
                                  ("layout", command_layout, "write layout/CELL.tcl and build its GDS"),
                                  ("gds", command_gds, "build the GDS from the layout script as it stands"),
                                  ("check-layout", command_check_layout, "check the GDS against the array plan")):
        command = sub.add_parser(name, help=about)
        command.add_argument("cells", nargs="+")
        if name == "layout":
            command.add_argument("--no-magic", action="store_true", help="write the script only")
        if name == "check-layout":
            command.add_argument("--gds", help="GDS to check (default: build/layout/CELL.gds)")
        command.set_defaults(run=function)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except EnsweakError as error:
        print(f"ensweak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
