import argparse
import sys
from pathlib import Path

from .. import EnsweakError, luts, pdk, predict, topology
from . import wi


def point_of_environment():
    """Corner, temperature and supply of the run, as signoff sets them."""
    corner = wi.environment("SIGNOFF_CORNER")
    if corner not in pdk.CORNERS:
        raise EnsweakError(f"SIGNOFF_CORNER={corner} is no corner of the tables ({', '.join(pdk.CORNERS)})")
    values = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        text = wi.environment(name)
        try:
            values[name] = float(text)
        except ValueError:
            raise EnsweakError(f"{name}={text} is not a number") from None
    temperature = values["SIGNOFF_TEMP"]
    if temperature not in pdk.TEMPERATURES:
        raise EnsweakError(f"SIGNOFF_TEMP={temperature:g} C has no table ({', '.join(map(str, pdk.TEMPERATURES))} C)")
    return corner, int(temperature), values["SIGNOFF_VDD"]


def compare(schematic_path, netlist_path, cell_name, design_path, header_lines, point, folder, work):
    """Predicted and simulated operating points of the netlist's devices, matched to the schematic's by their nets."""
    schematic = wi.read_cell(schematic_path, cell_name)
    extracted = wi.read_cell(netlist_path, cell_name)
    names = predict.match(schematic, extracted)
    simulated = predict.operating_point(extracted, wi.read_design(design_path), header_lines, point[2], names, work)
    expected = predict.prediction(cell_name, design_path, folder, point)
    # fails when the two sides do not hold the same devices
    predict.misses(cell_name, point, expected, simulated)
    return expected, simulated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.checks.predict",
                                     description="largest error of the sizing's predicted ID and gm/ID against "
                                                 "ngspice on a netlist, for signoff")
    parser.add_argument("cell")
    parser.add_argument("--design", help="design file (default design/CELL.toml)")
    parser.add_argument("--schematic", help="schematic netlist that names the devices (default cells/CELL.spice)")
    parser.add_argument("--luts", default=str(luts.BUILD), help="lookup tables (default build/luts)")
    arguments = parser.parse_args(argv)
    try:
        netlist = Path(wi.environment("SIGNOFF_NETLIST"))
        header_path = Path(wi.environment("SIGNOFF_HEADER"))
        work = Path(wi.environment("SIGNOFF_DIR"))
        if not header_path.is_file():
            raise EnsweakError(f"{header_path}: no such header")
        point = point_of_environment()
        design = Path(arguments.design) if arguments.design else topology.design_file(arguments.cell)
        schematic = Path(arguments.schematic or Path("cells") / f"{arguments.cell}.spice")
        expected, simulated = compare(schematic, netlist, arguments.cell, design,
                                      [f".include {header_path.resolve()}"], point, Path(arguments.luts), work)
        found = predict.errors(expected, simulated)
        error, device, quantity = predict.largest(found)
    except EnsweakError as failure:
        print(f"predict: {failure}", file=sys.stderr)
        return 1
    lines = ["device quantity predicted simulated error_pct"]
    for (name, kind), value in sorted(found.items()):
        lines.append(f"{name} {kind} {expected['devices'][name][kind]:.5g} {simulated['devices'][name][kind]:.5g} "
                     f"{value:+.3f}")
    (work / "predict.txt").write_text("\n".join(lines) + "\n")
    corner, temperature, vdd = point
    print(f"predict: largest error {error:+.2f} % at {device} {quantity}, {corner}, {temperature} C, {vdd:g} V, "
          f"over {len(found)} figures of {len({name for name, _ in found})} devices")
    print(f"err_max_pct = {abs(error):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
