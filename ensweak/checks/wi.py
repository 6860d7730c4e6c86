import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import EnsweakError, ngspice, pdk

PREFIX = "sky130_fd_pr__"
# the sweep runs in each device's own sense, and starts below zero because the plateau of an
# lvt device at ff and fs, 85 C lies at negative VGS
VGS_START = -0.6
VGS_STOP = 1.2
VGS_STEP = 0.005
GMIN = 1e-15
# probes are shared by devices whose VDS and VSB agree to 0.1 mV
DIGITS = 4
# under this the device carries leakage only and its gm/ID is no measure of its inversion
FLOOR_A = 1e-14
# a schematic unit, xmp1_3 being unit 3 of mp1
UNIT = re.compile(r"x(\w+?)_\d+")
SENSES = ("sink", "source")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


@dataclass(frozen=True)
class Transistor:
    name: str
    device: str
    w: float
    l: float
    nets: tuple
    parameters: str

    @property
    def dummy(self):
        """A dummy, or a capacitor, whose drain and source share a net and so carry no channel current."""
        return self.nets[0].lower() == self.nets[2].lower()

    @property
    def probe(self):
        """The device's own transistor inside the cell, for @m.xdut.NAME.INSTANCE[...] probes."""
        return f"@m.xdut.{self.name.lower()}.{pdk.device(self.device).instance}"


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    ports: tuple
    lines: tuple
    transistors: tuple


@dataclass(frozen=True)
class Fixture:
    held: dict
    bias: dict
    off: tuple = ()
    open: tuple = ()


@dataclass(frozen=True)
class Point:
    transistor: Transistor
    id: float
    gm: float
    vds: float
    vsb: float

    @property
    def condition(self):
        return (self.transistor.device, self.transistor.parameters, round(self.vds, DIGITS), round(self.vsb, DIGITS))


@dataclass
class Result:
    cell: str
    points: dict
    ratios: dict

    @property
    def least(self):
        return least(self.ratios)

    def summary(self):
        name, value = self.least
        point = self.points[name]
        transistor = point.transistor
        drain, gate, source, _ = transistor.nets
        # extraction renumbers the devices, so the nets name the device as well
        return (f"wi: least ratio {value:.4f} at {name} ({transistor.device} w={transistor.w:g} l={transistor.l:g}, "
                f"d {drain} g {gate} s {source}, vds {_volts(point.vds)} V, vsb {_volts(point.vsb)} V)")

    def table(self):
        lines = ["device model w l vds vsb id gm/id ratio"]
        for name, ratio in self.ratios.items():
            point = self.points[name]
            transistor = point.transistor
            lines.append(f"{name} {transistor.device} {transistor.w:g} {transistor.l:g} {point.vds:.4f} "
                         f"{point.vsb:.4f} {point.id:.4e} {point.gm / point.id:.3f} {ratio:.4f}")
        return "\n".join(lines) + "\n"


def _volts(value):
    return f"{round(value, 3) + 0.0:g}"


def _logical_lines(path):
    """Lines with their + continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise EnsweakError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def read_cell(path, cell):
    """The cell's subcircuit and its transistors; any line that is not a kit fet, C, R or comment fails."""
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"{path}: no such netlist")
    lines = _logical_lines(path)
    start = next((index for index, (_, text) in enumerate(lines)
                  if text.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise EnsweakError(f"{path}: no subcircuit {cell}")
    ports = tuple(lines[start][1].split()[2:])
    transistors = []
    names = set()
    for index in range(start + 1, len(lines)):
        number, text = lines[index]
        words = text.split()
        if not words or text.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            if not transistors:
                raise EnsweakError(f"{path}: subcircuit {cell} holds no transistor")
            body = tuple(text for _, text in lines[start:index + 1])
            return Cell(cell, path, ports, body, tuple(transistors))
        kind = words[0][0].lower()
        if kind in "cr":
            if len(words) < 4:
                raise EnsweakError(f"{path}:{number}: garbled {kind.upper()} line '{text[:60]}'")
            continue
        if kind != "x":
            raise EnsweakError(f"{path}:{number}: unexpected line in {cell}: '{text[:60]}'")
        # a kit resistor: two terminals and its body, then its subcircuit
        if len(words) >= 5 and words[4].lower().startswith(f"{PREFIX}res_"):
            continue
        transistor = _transistor(path, number, words)
        if transistor.name.lower() in names:
            raise EnsweakError(f"{path}:{number}: {transistor.name} appears twice in {cell}")
        names.add(transistor.name.lower())
        transistors.append(transistor)
    raise EnsweakError(f"{path}: subcircuit {cell} has no .ends")


def _transistor(path, number, words):
    if len(words) < 6:
        raise EnsweakError(f"{path}:{number}: garbled device line '{' '.join(words)[:60]}'")
    name, nets, model, parameters = words[0], tuple(words[1:5]), words[5], words[6:]
    if not model.lower().startswith(PREFIX):
        raise EnsweakError(f"{path}:{number}: {name} is an instance of {model}, not a transistor of the kit")
    try:
        device = pdk.device(model[len(PREFIX):].lower())
    except EnsweakError as error:
        raise EnsweakError(f"{path}:{number}: {error}") from None
    values = {}
    for word in parameters:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise EnsweakError(f"{path}:{number}: garbled parameter '{word}' of {name}")
        values[key.lower()] = value
    size = {}
    for key in ("w", "l"):
        if key not in values:
            raise EnsweakError(f"{path}:{number}: {name} has no {key}")
        found = NUMBER.match(values[key])
        if found is None:
            raise EnsweakError(f"{path}:{number}: {key}={values[key]} of {name} is not a number")
        size[key] = float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)
    return Transistor(name, device.name, size["w"], size["l"], nets, " ".join(parameters))


def read_design(path):
    """The test fixture of a design file: held pins, bias sources and devices meant to be off."""
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"{path}: no such design file")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise EnsweakError(f"{path}: unreadable TOML ({error})") from None
    for table in ("fixture", "bias"):
        if not isinstance(design.get(table), dict):
            raise EnsweakError(f"{path}: no [{table}] table")
    fixture = design["fixture"]
    held = fixture.get("held", {})
    off = fixture.get("off", [])
    if not isinstance(held, dict) or not all(_number(value) for value in held.values()):
        raise EnsweakError(f"{path}: [fixture] held must map pins to fractions of vdd")
    if not isinstance(off, list) or not all(isinstance(name, str) for name in off):
        raise EnsweakError(f"{path}: [fixture] off must be a list of device names")
    unused = fixture.get("open", [])
    if not isinstance(unused, list) or not all(isinstance(name, str) for name in unused):
        raise EnsweakError(f"{path}: [fixture] open must be a list of pins")
    bias = {}
    for pin, entry in design["bias"].items():
        if not isinstance(entry, dict):
            raise EnsweakError(f"{path}: [bias.{pin}] is not a table")
        current, sense = entry.get("current"), entry.get("sense")
        if not _number(current) or current <= 0:
            raise EnsweakError(f"{path}: [bias.{pin}] current must be a positive number of amperes")
        if sense not in SENSES:
            raise EnsweakError(f"{path}: [bias.{pin}] sense must be one of {', '.join(SENSES)}")
        bias[pin] = (float(current), sense)
    return Fixture({pin: float(value) for pin, value in held.items()}, bias, tuple(off), tuple(unused))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def header(corner, temperature, vdd):
    """Model cards of a corner with the temperature and supply, as signoff's header holds them."""
    return [*pdk.models(corner), f".temp {temperature:g}", f".param vdd={vdd:g}"]


def fixture_lines(cell, fixture, vdd):
    pins = {port.lower(): port for port in cell.ports}
    named = ["vdd", "vss", *fixture.held, *fixture.bias, *fixture.open]
    for pin in named:
        if named.count(pin) > 1:
            raise EnsweakError(f"fixture: pin {pin} is fed twice")
        if pin.lower() not in pins and pin not in ("vdd", "vss"):
            raise EnsweakError(f"fixture: {cell.name} has no pin {pin}")
    lowered = {pin.lower() for pin in named}
    for port in cell.ports:
        if port.lower() not in lowered:
            raise EnsweakError(f"fixture: pin {port} of {cell.name} is neither supply, held nor biased")
    lines = [f"vsupply vdd 0 {vdd:g}", "vground vss 0 0"]
    for pin, fraction in fixture.held.items():
        lines.append(f"vheld_{pin} {pin} 0 {fraction * vdd:g}")
    for pin, (current, sense) in fixture.bias.items():
        # a sink pulls the current out of the pin to vss, a source pushes it in from vdd
        nodes = f"{pin} vss" if sense == "sink" else f"vdd {pin}"
        lines.append(f"ibias_{pin} {nodes} {current:g}")
    for pin in fixture.open:
        # a pin the design leaves unused would float, so a large resistor holds it to ground
        lines.append(f"ropen_{pin} {pin} vss 1e12")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    return lines


def measured(cell, fixture, names=None):
    """Transistors of the measure: not dummies and not meant to be off.

    The off list names instances, or devices whose units are the instances xNAME_0, xNAME_1 and so on. An
    extraction loses the instance names, so there names maps each extracted instance to its device.
    """
    def owner(transistor):
        if names is not None:
            return names.get(transistor.name)
        found = UNIT.fullmatch(transistor.name.lower())
        return found[1] if found else None

    instances = {transistor.name.lower() for transistor in cell.transistors}
    devices = {owner(transistor) for transistor in cell.transistors}
    for name in fixture.off:
        if name.lower() not in instances and name.lower() not in devices:
            raise EnsweakError(f"fixture: device {name} of the off list is not in {cell.name} of {cell.path}")
    off = {name.lower() for name in fixture.off}
    return [transistor for transistor in cell.transistors if not transistor.dummy
            and transistor.name.lower() not in off and owner(transistor) not in off]


def operating_point(cell, header_lines, fixture, vdd, folder, names=None):
    """ID, gm, VDS and VSB of every measured transistor, in its own sense, from one op."""
    transistors = measured(cell, fixture, names)
    lines = [f"* wi operating point of {cell.name}", *header_lines, f".option gmin={GMIN:g}", *cell.lines,
             *fixture_lines(cell, fixture, vdd), ".control", "op"]
    for transistor in transistors:
        lines += [f"print {transistor.probe}[{quantity}]" for quantity in ("id", "gm", "vds", "vbs")]
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    text = ngspice.run("\n".join(lines), folder, "op")
    names = [f"{transistor.probe}[{quantity}]" for transistor in transistors for quantity in ("id", "gm", "vds", "vbs")]
    found = ngspice.values(text, names, folder / "op.log")
    points = {}
    for transistor in transistors:
        current = abs(found[f"{transistor.probe}[id]"])
        if current < FLOOR_A:
            continue
        vds = found[f"{transistor.probe}[vds]"]
        vsb = -found[f"{transistor.probe}[vbs]"]
        if vds < 0:
            # the device conducts from its source terminal, which acts as its drain
            vds, vsb = -vds, vsb + vds
        points[transistor.name] = Point(transistor, current, found[f"{transistor.probe}[gm]"], vds, vsb)
    return points


def plateaus(points, header_lines, folder):
    """The largest gm/ID over the VGS sweep of one probe for every distinct device and bias."""
    conditions = list(dict.fromkeys(point.condition for point in points.values()))
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    lines = ["* wi plateaus", *header_lines, f".option gmin={GMIN:g}", "vgate gn 0 0", "egate gp 0 gn 0 -1"]
    saves = []
    for index, (name, parameters, vds, vsb) in enumerate(conditions):
        device = pdk.device(name)
        sign = 1 if device.polarity == "n" else -1
        gate = "gn" if sign == 1 else "gp"
        lines += [f"vdrain{index} d{index} 0 {sign * vds:g}", f"vbulk{index} b{index} 0 {-sign * vsb:g}",
                  f"xprobe{index} d{index} {gate} 0 b{index} {device.model} {parameters}"]
        saves += [f"@m.xprobe{index}.{device.instance}[{quantity}]" for quantity in ("gm", "id")]
    lines += [f".save all {' '.join(saves)}", ".control", "set filetype=binary",
              f"dc vgate {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}", "write plateau.raw", ".endc", ".end", ""]
    folder = Path(folder)
    ngspice.run("\n".join(lines), folder, "plateau")
    vectors = ngspice.raw(folder / "plateau.raw")
    found = {}
    for index, condition in enumerate(conditions):
        instance = f"@m.xprobe{index}.{pdk.device(condition[0]).instance}"
        for quantity in ("gm", "id"):
            name = f"{instance}[{quantity}]"
            if name not in vectors or len(vectors[name]) != count:
                raise EnsweakError(f"ngspice: {folder / 'plateau.raw'} holds no {count} points of {name}")
        with np.errstate(divide="ignore", invalid="ignore"):
            gmid = vectors[f"{instance}[gm]"] / np.abs(vectors[f"{instance}[id]"])
        gmid = gmid[np.isfinite(gmid)]
        if gmid.size == 0:
            raise EnsweakError(f"ngspice: no finite gm/ID of {instance} in {folder / 'plateau.raw'}")
        found[condition] = float(gmid.max())
    return found


def ratios(points, plateau):
    """gm/ID of every device over its plateau."""
    return {name: point.gm / point.id / plateau[point.condition] for name, point in points.items()}


def least(values):
    """The least ratio and its device; of equal ones, the first."""
    if not values:
        raise EnsweakError("wi: no current-carrying device to measure")
    name = min(values, key=values.get)
    return name, values[name]


def measure(netlist, cell_name, header_lines, fixture, work, vdd, schematic=None):
    """Ratios of gm/ID to the plateau for every current-carrying device of a cell at its operating point.

    With devices meant to be off, an extracted netlist is matched to the schematic to find them."""
    cell = read_cell(netlist, cell_name)
    names = None
    unnamed = [transistor for transistor in cell.transistors
               if not transistor.dummy and not UNIT.fullmatch(transistor.name.lower())]
    if fixture.off and unnamed and schematic is not None:
        # predict imports this module
        from .. import predict
        names = predict.match(read_cell(schematic, cell_name), cell)
    work = Path(work)
    points = operating_point(cell, header_lines, fixture, vdd, work / "op", names)
    if not points:
        raise EnsweakError(f"wi: no device of {cell_name} carries current")
    plateau = plateaus(points, header_lines, work / "plateau")
    result = Result(cell_name, points, ratios(points, plateau))
    (work / "ratios.txt").write_text(result.table())
    return result


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise EnsweakError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.checks.wi",
                                     description="least gm/ID over its plateau of the devices of a cell, for signoff")
    parser.add_argument("cell")
    parser.add_argument("--design", help="design file with [fixture] and [bias] (default design/CELL.toml)")
    parser.add_argument("--schematic", help="schematic netlist that names the devices of an extraction "
                                            "(default cells/CELL.spice)")
    arguments = parser.parse_args(argv)
    try:
        netlist = Path(environment("SIGNOFF_NETLIST"))
        header_path = Path(environment("SIGNOFF_HEADER"))
        work = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise EnsweakError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']} is not a number") from None
        if not header_path.is_file():
            raise EnsweakError(f"{header_path}: no such header")
        fixture = read_design(arguments.design or Path("design") / f"{arguments.cell}.toml")
        schematic = Path(arguments.schematic or Path("cells") / f"{arguments.cell}.spice")
        result = measure(netlist, arguments.cell, [f".include {header_path.resolve()}"], fixture, work, vdd, schematic)
    except EnsweakError as error:
        print(f"wi: {error}", file=sys.stderr)
        return 1
    print(result.summary())
    print(f"gmid_ratio_min = {result.least[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
