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

    def __init__(self, cell, design, tables, corner, temperature, vdd, code, loads, offsets=None):
        super().__init__(cell, design, tables, corner, temperature, vdd)
        self.code = code
        self.loads = loads
        resistor = cell["resistor"]
        self.resistance = tables.resistance(resistor["device"], resistor["w"], corner, temperature, design)
        # threshold shifts in V, in each device's own sense: a positive one lowers its current
        self.offsets = offsets or {}

    def vgs(self, name, current, vds, vsb):
        return super().vgs(name, current, vds, vsb) + self.offsets.get(name, 0.0)

    def current(self, name, vgs, vds, vsb):
        return super().current(name, vgs - self.offsets.get(name, 0.0), vds, vsb)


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


def evaluate(defined, design, tables, corner, temperature, vdd, code=None, loads=None, start=None, offsets=None):
    """Predicted operating point of every predicted device at one point and code."""
    code = defined["nominal_code"] if code is None else code
    loads = held(defined, vdd) if loads is None else loads
    point = Point(defined, design, tables, corner, temperature, vdd, code, loads, offsets)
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


# threshold step of the sensitivities, each taken both ways, in V
STEP = 1e-3
# the spread figure of ib1 itself, beside the copies against the reference branch
ALONE = "ib1_alone"


def threshold_sigmas(defined, design, fits, names):
    """sigma of each device's threshold in V from the fitted A_VT and its whole gate area, and of the resistor's
    value as a fraction, from the kit's body matching over all its segments."""
    out = {}
    for name in names:
        group = design.groups[defined["devices"][name][0]]
        area = defined["devices"][name][1] * group.scale * group.stack * group.w * group.l
        out[name] = fits[group.flavour] * 1e-3 / math.sqrt(area)
    resistor = defined["resistor"]
    model = topology.Resistor(resistor["name"], resistor["device"], resistor["w"], 0.0, 1, (), "").model
    out[resistor["name"]] = pdk.resistor_matching(model) / math.sqrt(resistor["w"] * design.length)
    return out


def spread_figures(defined, currents):
    """The currents whose mismatch spread is predicted: the reference branch, which the resistor sets, each copy
    against it, and ib1 itself."""
    branch = currents[defined["branches"]["resistor"]]
    out = {"reference": branch}
    out.update({pin: currents[device] / branch for pin, (device, _) in defined["copies"].items()})
    out[ALONE] = currents[defined["copies"]["ib1"][0]]
    return out


def _shifted(job):
    """The spread figures with one device's threshold, or the resistor's value, moved by step."""
    name, step = job
    defined, design, tables, key, loads, start = _CONTEXT["spread"]
    if name == defined["resistor"]["name"]:
        scaled = Design(design.groups, design.segments, design.length * (1 + step), design.bias)
        result = evaluate(defined, scaled, tables, *key, loads=loads, start=start)
    else:
        result = evaluate(defined, design, tables, *key, loads=loads, start=start, offsets={name: step})
    return spread_figures(defined, result["currents"])


def spread(defined, design, tables, fits, key, loads, result, jobs=None):
    """Predicted sigma in % of each spread figure at one point, and each device's share of its variance.

    Each device's sensitivity comes from the whole operating point solved with its threshold moved by STEP
    both ways, so the core's loop and every mirror on the way to a copy are counted."""
    sigmas = threshold_sigmas(defined, design, fits, result["devices"])
    base = spread_figures(defined, result["currents"])
    _CONTEXT["spread"] = (defined, design, tables, key, loads, result["nodes"])
    work = [(name, sign * (STEP if name in result["devices"] else sigmas[name])) for name in sigmas for sign in (1, -1)]
    jobs = jobs or len(os.sched_getaffinity(0))
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        moved = pool.map(_shifted, work)
    terms = {figure: {} for figure in base}
    for index, name in enumerate(sigmas):
        up, down = moved[2 * index], moved[2 * index + 1]
        step = abs(work[2 * index][1])
        for figure, value in base.items():
            slope = (up[figure] - down[figure]) / (2 * step * value)
            terms[figure][name] = (100 * slope * sigmas[name]) ** 2
    out = {}
    for figure, variances in terms.items():
        total = sum(variances.values())
        out[figure] = {"sigma": math.sqrt(total), "shares": {name: part / total for name, part in variances.items()}}
    return out


def copy_sigma(defined, spreads):
    """The largest predicted sigma of a copy against the reference branch."""
    return max(spreads[pin]["sigma"] for pin in defined["copies"])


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
    """Resistor length at which copy ib1 carries the target current at tt, 27 C, 1.2 V and the nominal code."""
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
    """Every check at one point of the grid: the notes, the result at the nominal code and the line at each code."""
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
    """Least margin of every check over the grid, the results at the nominal code and the trim's line currents."""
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
    spreads = None
    if sizing.NOMINAL in results:
        spreads = spread(defined, design, tables, fits, sizing.NOMINAL, pins[sizing.NOMINAL], results[sizing.NOMINAL],
                         jobs)
        sigma = copy_sigma(defined, spreads)
        notes.append(("sigma", 1 - sigma / targets.copy_sigma, f"{sigma:.2f} % at tt, 27 C, 1.2 V"))
    return least_margins(notes), results, lines, spreads


SPREADS = {"reference": "reference branch", ALONE: "ib1"}
# shares under this are left out of the log line
LEAST_SHOWN = 0.005


def shown_shares(shares):
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    return ", ".join(f"{name} {100 * share:.1f} %" for name, share in ranked if share >= LEAST_SHOWN)


def match(defined, design, tables, targets, fits, loads, jobs=None, log=print):
    """Enlarge the matched groups until every copy's predicted sigma against the reference branch meets the target.

    Each group climbs its own ladder of (W, stack, scale), whose steps keep W scale / stack, and so the current
    density and every VGS, while the gate area grows. Each step takes the group whose next rung buys the most
    variance per um2 of gate, judged from the devices' present shares, and the spread is solved again after it."""
    while True:
        result = evaluate(defined, design, tables, *sizing.NOMINAL, loads=loads)
        spreads = spread(defined, design, tables, fits, sizing.NOMINAL, loads, result, jobs)
        worst = max(defined["copies"], key=lambda pin: spreads[pin]["sigma"])
        sigma = spreads[worst]["sigma"]
        if sigma <= targets.copy_sigma:
            return design
        best = next_rung(defined, design, spreads[worst])
        if best is None:
            raise EnsweakError(f"{NAME}: refused, copy {worst} keeps a predicted sigma of {sigma:.2f} % against the "
                               f"reference branch with every matched group at the top of its ladder")
        name, (w, stack, scale) = best
        log(f"ensweak: {worst} at {sigma:.2f} % against the reference branch; group {name} to W = {w:g} um, "
            f"{stack} in series, scale {scale}")
        group = design.groups[name]
        group.w, group.stack, group.scale = w, stack, scale


def next_rung(defined, design, entry):
    """The matched group whose next rung buys the most of a figure's variance per um2 of gate, and that rung."""
    best = None
    for name, ladder in defined["matched"].items():
        group = design.groups[name]
        rung = (group.w, group.stack, group.scale)
        if rung not in ladder or rung == ladder[-1]:
            continue
        w, stack, scale = ladder[ladder.index(rung) + 1]
        members = [device for device, row in defined["devices"].items() if row[0] == name]
        share = sum(entry["shares"].get(device, 0.0) for device in members)
        before, after = group.w * group.stack * group.scale, w * stack * scale
        gained = entry["sigma"] ** 2 * share * (1 - before / after)
        cost = sum(defined["devices"][device][1] for device in members) * group.l * (after - before)
        if best is None or gained / cost > best[0]:
            best = (gained / cost, name, (w, stack, scale))
    return best and best[1:]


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
    match(defined, design, tables, targets, fits, pins[sizing.NOMINAL], jobs, log)
    tune(defined, design, tables, target, pins[sizing.NOMINAL])
    least, results, lines, spreads = margins(defined, design, tables, targets, pins, fits, jobs)
    for figure, entry in spreads.items():
        log(f"ensweak: {SPREADS.get(figure, f'{figure} against the reference branch')}: sigma {entry['sigma']:.2f} % "
            f"at tt, 27 C, 1.2 V; shares {shown_shares(entry['shares'])}")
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
               "sigma": copy_sigma(defined, spreads), "spreads": spreads,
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
                  f"scale = {group.scale}", f"stack = {group.stack}"]
    lines += ["", "[resistor]", f"segments = {design.segments}", f"l = {design.segment:g}"]
    lines += ["", "[predicted]", f"iref = {summary['iref']:.4e}", f"copy = {summary['copy']:.4e}",
              f"copy_target = {summary['target']:.4e}", f"line = {summary['line']:.4e}",
              f"current = {summary['supply']:.4e}", f"resistance = {summary['resistance']:.4e}",
              f"copy_sigma_pct = {summary['sigma']:.3f}",
              f"core_sigma_pct = {summary['spreads']['reference']['sigma']:.3f}",
              f"ib1_sigma_pct = {summary['spreads'][ALONE]['sigma']:.3f}",
              f"gate_area_um2 = {summary['area']:.1f}", f"code = {defined['nominal_code']}"]
    # each device's share of the variance of copy ib1 against the reference branch, the largest first
    shares = sorted(summary["spreads"]["ib1"]["shares"].items(), key=lambda item: -item[1])
    lines += ["", "[predicted.ib1_shares]"] + [f"{name} = {share:.4f}" for name, share in shares]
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
        groups = {name: sizing.Group(entry["flavour"], float(entry["l"]), 0.0, float(entry["w"]), int(entry["scale"]),
                                     stack=int(entry["stack"]))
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
