import json
import math
import multiprocessing
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import EnsweakError, luts, mismatch, pdk, resistors, sizing, spec, topology
from .layout import write_whole

NAME = "nano_bias"
SEGMENTS = 24
NODESET = ("ng", "np", "vbn", "vbp", "nd", "pl", "nl", "kick")
# total resistor length searched, in um
LENGTHS = (300.0, 30000.0)
LENGTH_STEP = 0.01


@dataclass
class Design:
    groups: dict
    segments: int
    length: float
    bias: dict = field(default_factory=dict)

    @property
    def segment(self):
        return self.length / self.segments


class Point(sizing.Point):
    """A point of the grid at one trim code, with the ib pins held at loads."""

    def __init__(self, cell, design, tables, corner, temperature, vdd, code, loads):
        super().__init__(cell, design, tables, corner, temperature, vdd)
        self.code = code
        self.loads = loads
        resistor = cell["resistor"]
        self.resistance = tables.resistance(resistor["device"], resistor["w"], corner, temperature, design)


class Tables(sizing.Tables):
    def __init__(self, folder):
        super().__init__(folder)
        self.resistor_table = None

    def resistance(self, device, w, corner, temperature, design):
        """R of the whole resistor, its segments in series."""
        if self.resistor_table is None:
            self.resistor_table = resistors.load(self.folder)
        return design.segments * resistors.resistance(self.resistor_table, device, corner, temperature, w,
                                                      design.segment)


def defined_cell():
    """The bias block's structure and equations, with its module for the start-up leakage."""
    module = topology.module(NAME)
    return dict(topology.cell(module, {}), module=module)


def fixed_groups(defined):
    return {name: sizing.Group(group["flavours"][0], group["lengths"][0], 0.0, group["fixed"][0], group["fixed"][1])
            for name, group in defined["groups"].items()}


def held(defined, vdd):
    return {pin: fraction * vdd for pin, fraction in defined["held"].items() if pin.startswith("ib")}


def evaluate(defined, design, tables, corner, temperature, vdd, code=None, loads=None, start=None):
    """Predicted operating point of every predicted device at one point and code."""
    code = defined["nominal_code"] if code is None else code
    loads = held(defined, vdd) if loads is None else loads
    point = Point(defined, design, tables, corner, temperature, vdd, code, loads)
    point.start = start
    nodes, currents = defined["solve"](point)
    devices = {}
    for name in defined["devices"]:
        if name not in currents or name in defined["skipped"]:
            continue
        vgs, vds, vsb = sizing.terminals(defined, name, nodes)
        devices[name] = {"id": currents[name], "vgs": vgs, "vds": vds, "vsb": vsb,
                         "gm_id": point.gm_id(name, vgs, vds, vsb)}
    supply = sum(currents[name] for name, row in defined["devices"].items()
                 if row[4] == "vdd" and name in currents and name not in defined["skipped"])
    leak = defined["module"].leakage(point, nodes)
    roles = defined["branches"]
    copies = {pin: 100 * (currents[device] / (ratio * currents[roles["line_diode"]]) - 1)
              for pin, (device, ratio) in defined["copies"].items()}
    return {"point": (corner, temperature, vdd), "code": code, "nodes": nodes, "devices": devices,
            "currents": currents, "iref": currents[roles["reference"]], "line": currents[roles["dac"]],
            "supply": supply,
            "leakage": leak, "copy_error": copies, "ut": point.ut, "resistance": point.resistance}


def copy_sigma(defined, design, fits, result):
    """sigma in % of each copy's current against the line diode's, from the fitted A_VT of both."""
    out = {}
    for pin, (device, _) in defined["copies"].items():
        terms = []
        for name in (device, defined["branches"]["line_diode"]):
            group = design.groups[defined["devices"][name][0]]
            area = defined["devices"][name][1] * group.w * group.l
            terms.append(result["devices"][name]["gm_id"] * fits[group.flavour] * 1e-3 / math.sqrt(area))
        out[pin] = 100 * math.sqrt(sum(term ** 2 for term in terms))
    return out


def ota_pins(tables, design_path):
    """The ib1 and ib2 pin voltages that ulgm_ota gives the copies at every point of the grid."""
    ota = topology.cell(topology.module("ulgm_ota"), sizing.read_options(design_path))
    ota_design = sizing.read(ota, design_path)
    pins = {}
    for key in sizing.GRID:
        nodes = sizing.evaluate(ota, ota_design, tables, *key)["nodes"]
        pins[key] = {"ib1": nodes["ib1"], "ib2": nodes["ib2"], "ib3": nodes["ib1"], "ib4": nodes["ib2"]}
    return pins, ota_design.bias["ib1"]


def tune(defined, design, tables, target, loads):
    """Resistor length at which copy ib1 carries the target current at tt, 27 C, 1.2 V and code 8."""
    low, high = LENGTHS
    for _ in range(40):
        design.length = math.sqrt(low * high)
        copy = defined["copies"]["ib1"][0]
        current = evaluate(defined, design, tables, *sizing.NOMINAL, loads=loads)["currents"][copy]
        if current > target:
            low = design.length
        else:
            high = design.length
    step = LENGTH_STEP * design.segments
    design.length = round(math.sqrt(low * high) / step) * step
    return design


# the workers read these, set before they fork
_CONTEXT = {}


def judge(key):
    """Every check at one point of the grid: the notes, the result at code 8 and the line at each code."""
    defined, design, tables, targets, pins = _CONTEXT["arguments"]
    loads = pins[key]
    corner, temperature, vdd = key
    where = f"{corner}, {temperature} C, {vdd} V"
    try:
        result = evaluate(defined, design, tables, *key, loads=loads)
    except EnsweakError as error:
        return [("solve", -1.0, f"{where}: {error}")], None, None
    notes = []
    if vdd == min(sizing.SUPPLIES):
        limit = targets.vds_margin * result["ut"]
        for name, entry in result["devices"].items():
            # a copy's cascode sees the voltage that the OTA gives its pin
            check = "load" if defined["devices"][name][2].startswith("ib") else "vds"
            notes.append((check, entry["vds"] / limit - 1, f"{name} at {where}: {entry['vds'] * 1e3:.1f} mV"))
    for name, current in result["leakage"].items():
        share = current / result["iref"]
        notes.append(("leakage", 1 - 100 * share / targets.startup_leakage,
                      f"{name} at {where}: {100 * share:.3f} % of Iref"))
    for pin, error in result["copy_error"].items():
        notes.append(("copy_error", 1 - abs(error) / targets.copy_error, f"{pin} at {where}: {error:+.2f} %"))
    line, supply = [], result["supply"]
    for code in range(defined["codes"]):
        if code == result["code"]:
            line.append(result["line"])
            continue
        other = evaluate(defined, design, tables, *key, code=code, loads=loads, start=result["nodes"])
        line.append(other["line"])
        supply = max(supply, other["supply"])
    nominal = line[defined["nominal_code"]]
    notes.append(("trim_low", 1 - (line[0] / nominal) / targets.trim_low, f"{where}: {line[0] / nominal:.3f}"))
    notes.append(("trim_high", (line[-1] / nominal) / targets.trim_high - 1, f"{where}: {line[-1] / nominal:.3f}"))
    steps = [(after - before) / nominal for before, after in zip(line, line[1:])]
    notes.append(("trim_step", 1 - 100 * max(steps) / targets.trim_step, f"{where}: {100 * max(steps):.2f} %"))
    notes.append(("monotonic", min(steps) * len(line), f"{where}: least step {100 * min(steps):.2f} %"))
    notes.append(("current", 1 - supply / targets.supply_share, f"{supply * 1e9:.1f} nA at {where}"))
    return notes, result, line


def margins(defined, design, tables, targets, pins, fits, jobs=None):
    """Least margin of every check over the grid, the results at code 8 and the trim's line currents."""
    _CONTEXT["arguments"] = (defined, design, tables, targets, pins)
    jobs = jobs or len(os.sched_getaffinity(0))
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        judged = pool.map(judge, sizing.GRID)
    notes, results, lines = [], {}, {}
    for key, (found, result, line) in zip(sizing.GRID, judged):
        notes += found
        if result is not None:
            results[key], lines[key] = result, line
    for corner in pdk.CORNERS:
        for temperature in pdk.TEMPERATURES:
            keys = [(corner, temperature, vdd) for vdd in sizing.SUPPLIES]
            if all(key in results for key in keys):
                values = [results[key]["currents"][defined["copies"]["ib1"][0]] for key in keys]
                sensitivity = 100 * (max(values) - min(values)) / values[1] / (sizing.SUPPLIES[-1] - sizing.SUPPLIES[0])
                notes.append(("line", 1 - sensitivity / targets.line_sensitivity,
                              f"{corner}, {temperature} C: {sensitivity:.2f} %/V"))
    if sizing.NOMINAL in results:
        sigma = max(copy_sigma(defined, design, fits, results[sizing.NOMINAL]).values())
        notes.append(("sigma", 1 - sigma / targets.copy_sigma, f"{sigma:.2f} % at tt, 27 C, 1.2 V"))
    return least_margins(notes), results, lines


def least_margins(notes):
    """The least margin of each check and where it lies; of equal margins, the first noted."""
    least = {}
    for check, value, where in notes:
        if check not in least or value < least[check][0]:
            least[check] = (value, where)
    return least


CHECKS = {
    "solve": "operating point",
    "vds": "VDS over 4 UT at 1.0 V",
    "load": "VDS of a copy's cascode at the OTA's pin voltage, over 4 UT at 1.0 V",
    "leakage": "start-up leakage against Iref",
    "trim_low": "trim range at code 0",
    "trim_high": "trim range at code 15",
    "trim_step": "largest trim step",
    "monotonic": "least trim step",
    "copy_error": "copy mean error",
    "line": "line sensitivity of ib1",
    "sigma": "predicted copy sigma",
    "current": "largest supply current over the codes",
}
HARD = ("solve", "vds", "leakage", "trim_low", "trim_high", "trim_step", "monotonic")


def size(folder=luts.BUILD, spec_path=spec.SPEC_FILE, out=topology.DESIGN_DIR, grid=None, ota_design=None, jobs=None,
         log=print):
    """Size the bias block, check it over the whole grid and write its design file."""
    targets = spec.load(spec_path).get(spec.BIAS)
    if targets is None:
        raise EnsweakError(f"{spec_path}: no [{spec.BIAS}] table of targets")
    defined = defined_cell()
    tables = Tables(folder)
    fits = {flavour: entry["a_vt_mv_um"] for flavour, entry in mismatch.load(folder)["devices"].items()}
    ota_design = Path(ota_design or topology.design_file("ulgm_ota"))
    pins, target = ota_pins(tables, ota_design)
    design = Design(fixed_groups(defined), SEGMENTS, 0.0)
    tune(defined, design, tables, target, pins[sizing.NOMINAL])
    least, results, lines = margins(defined, design, tables, targets, pins, fits, jobs)
    for check, (value, where) in sorted(least.items(), key=lambda item: item[1][0]):
        log(f"ensweak: least margin of {CHECKS[check]}: {value:+.1%} ({where})")
    failed = [(value, check, where) for check, (value, where) in least.items() if check in HARD and value < 0]
    if failed:
        value, check, where = min(failed)
        raise EnsweakError(f"{NAME}: refused, {CHECKS[check]} fails by {-value:.1%} at {where}")
    nominal = results[sizing.NOMINAL]
    copy = defined["copies"]["ib1"][0]
    summary = {"iref": nominal["iref"], "copy": nominal["currents"][copy], "line": nominal["line"],
               "supply": nominal["supply"], "resistance": nominal["resistance"],
               "sigma": max(copy_sigma(defined, design, fits, nominal).values()),
               "area": sizing.area(defined, design), "target": target, "nodes": nominal["nodes"]}
    path = write(defined, design, least, summary, out)
    write_grid(results, lines, grid or Path(folder).parent / "design" / f"{NAME}.json")
    return path, design, summary, least


def write(defined, design, least, summary, out=topology.DESIGN_DIR):
    lines = [f"# generated by `ensweak size {NAME}`; edit the spec or the topology, not this file", "",
             "[options]", "", "[fixture]",
             "held = {" + ", ".join(f"{pin} = {value:g}" for pin, value in defined["held"].items()) + "}",
             f"off = {json.dumps(defined['skipped'])}", "open = []", "", "[bias]"]
    for name, group in design.groups.items():
        lines += ["", f"[groups.{name}]", f'flavour = "{group.flavour}"', f"w = {group.w:g}", f"l = {group.l:g}",
                  f"scale = {group.scale}"]
    lines += ["", "[resistor]", f"segments = {design.segments}", f"l = {design.segment:g}"]
    lines += ["", "[predicted]", f"iref = {summary['iref']:.4e}", f"copy = {summary['copy']:.4e}",
              f"copy_target = {summary['target']:.4e}", f"line = {summary['line']:.4e}",
              f"current = {summary['supply']:.4e}", f"resistance = {summary['resistance']:.4e}",
              f"copy_sigma_pct = {summary['sigma']:.3f}", f"gate_area_um2 = {summary['area']:.1f}",
              f"code = {defined['nominal_code']}"]
    # the working point at tt, 27 C, 1.2 V that the start-up and line benches take as their nodeset
    lines += ["", "[predicted.nodes]"]
    lines += [f"{net} = {summary['nodes'][net]:.4f}" for net in NODESET]
    lines += ["", "[least_margin]"]
    lines += [f'{check} = {{margin = {value:.4f}, at = "{where}"}}' for check, (value, where) in sorted(least.items())]
    path = Path(out) / f"{NAME}.toml"
    write_whole(path, "\n".join(lines) + "\n")
    return path


def write_grid(results, lines, path):
    rows = {"|".join(map(str, key)): {"nodes": result["nodes"], "devices": result["devices"],
                                     "leakage": result["leakage"], "copy_error": result["copy_error"],
                                     "line": lines.get(key)}
            for key, result in results.items()}
    write_whole(Path(path), json.dumps(rows, indent=1))


def read(defined, path):
    """The design of a sizing result of the bias block."""
    sized = sizing.read_file(path)
    try:
        groups = {name: sizing.Group(entry["flavour"], float(entry["l"]), 0.0, float(entry["w"]), int(entry["scale"]))
                  for name, entry in sized["groups"].items()}
        if set(groups) != set(defined["groups"]):
            raise ValueError(f"groups {', '.join(sorted(groups))} do not match the topology's")
        segments = int(sized["resistor"]["segments"])
        length = float(sized["resistor"]["l"]) * segments
    except (KeyError, TypeError, ValueError) as error:
        raise EnsweakError(f"{path}: garbled sizing ({type(error).__name__}: {error})") from None
    return Design(groups, segments, length)


def prediction(design_path, folder, point):
    """The sizing's operating point of every predicted device at a point of the grid, pins held as in verify."""
    defined = defined_cell()
    result = evaluate(defined, read(defined, design_path), Tables(folder), *point)
    return {"devices": {name: {"id": entry["id"], "gm_id": entry["gm_id"]} for name, entry in result["devices"].items()},
            "nodes": result["nodes"]}
