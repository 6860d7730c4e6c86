import json
import math
import multiprocessing
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import EnsweakError, junctions, luts, mismatch, pdk, spec, topology
from .layout import write_whole
from .layout.arrays import common_centroid

BOLTZMANN = 8.617333e-5
SUPPLIES = (1.0, 1.2, 1.4)
GRID = [(corner, temperature, vdd) for corner in pdk.CORNERS for temperature in pdk.TEMPERATURES for vdd in SUPPLIES]
NOMINAL = ("tt", 27, 1.2)
# points where a margin is least in practice; the whole grid is checked before anything is written
SEARCH = [point for point in GRID if point[1] != 27] + [NOMINAL]
FRACTIONS = (1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 0.7)
# share of a target's margin that doubling the gate area must buy
AREA_WEIGHT = 0.02
# largest current at VGS = 0 of a device meant to be off, as a share of the current it must not disturb
LEAKAGE = 0.01
# a pfet's diffusion must end within 15 um of its row's n-tap (LU.3)
MAX_UNIT_W = 14.0
# a unit under 4 um has no room for the five source and drain tracks of the division row
MIN_UNIT_W = 4.0
VDS_RANGE = (luts.VDS[0], luts.VDS[-1])
VSB_RANGE = (luts.VSB[0], luts.VSB[-1])
DESIGN_DIR = Path("design")


def thermal_voltage(temperature):
    return BOLTZMANN * (273.15 + temperature)


class Tables:
    """Slices of the lookup tables, loaded once per flavour, corner and temperature."""

    def __init__(self, folder):
        self.folder = folder
        self.tables = {}
        self.slices = {}
        self.junctions = None
        self.curves = {}
        self.reverse = junctions.reverse_grid()

    def slice(self, flavour, corner, temperature, w, l):
        key = (flavour, corner, temperature, w, l)
        if key not in self.slices:
            table_key = (flavour, corner, temperature)
            if table_key not in self.tables:
                self.tables[table_key] = luts.Table.load(flavour, corner, temperature, self.folder, ("id", "gm"))
            self.slices[key] = self.tables[table_key].slice(w, l)
        return self.slices[key]

    def junction(self, flavour, corner, temperature, w, reverse):
        key = (flavour, corner, temperature, w)
        if key not in self.curves:
            if self.junctions is None:
                self.junctions = junctions.load(self.folder)
            self.curves[key] = junctions.curve(self.junctions, flavour, corner, temperature, w)
        return float(np.interp(reverse, self.reverse, self.curves[key]))


@dataclass
class Group:
    flavour: str
    l: float
    density: float
    w: float = 0.0
    scale: int = 1
    realized: float = 0.0
    # units in series in each string; a string conducts as one unit of L times stack
    stack: int = 1


@dataclass
class Design:
    options: dict
    groups: dict
    tail: float
    bias: dict = field(default_factory=dict)


class Point:
    """One corner, temperature and supply, offering the tables to the topology's equations."""

    def __init__(self, cell, design, tables, corner, temperature, vdd):
        self.cell, self.design, self.tables = cell, design, tables
        self.corner, self.temperature, self.vdd = corner, temperature, vdd
        self.ut = thermal_voltage(temperature)
        self.bias = design.bias

    def _slice(self, name):
        group = self.design.groups[self.cell["devices"][name][0]]
        return self.tables.slice(group.flavour, self.corner, self.temperature, group.w, group.l)

    def width(self, name):
        group_name, share = self.cell["devices"][name][:2]
        group = self.design.groups[group_name]
        return share * group.scale * group.w / group.stack

    def vgs(self, name, current, vds, vsb):
        vds, vsb = np.clip(vds, *VDS_RANGE), np.clip(vsb, *VSB_RANGE)
        return self._slice(name).vgs_for(max(current, 1e-18) / self.width(name), vds, vsb)

    def current(self, name, vgs, vds, vsb):
        vds, vsb = np.clip(vds, *VDS_RANGE), np.clip(vsb, *VSB_RANGE)
        return self._slice(name).density(vgs, vds, vsb) * self.width(name)

    def junction(self, node, nodes):
        """Net reverse current in A that the drain and source diffusions on a node push into it."""
        total = 0.0
        for group_name, share, drain, _, source, bulk, _ in self.cell["devices"].values():
            count = (drain == node) + (source == node)
            if not count or drain == source:
                continue
            group = self.design.groups[group_name]
            # a pfet's p+ diffusion leaks in from its n-well, an nfet's n+ diffusion out to its p-well
            sign = 1 if self.cell["polarity"][group_name] == "p" else -1
            reverse = sign * (nodes[bulk] - nodes[node])
            total += sign * count * share * group.scale * self.tables.junction(
                group.flavour, self.corner, self.temperature, group.w, reverse)
        return total

    def gm_id(self, name, vgs, vds, vsb):
        vds, vsb = np.clip(vds, *VDS_RANGE), np.clip(vsb, *VSB_RANGE)
        table_slice = self._slice(name)
        return float(np.interp(vgs, table_slice.vgs, table_slice.gm_id(vds, vsb)))

    def ratio(self, name, vgs, vds, vsb):
        vds, vsb = np.clip(vds, *VDS_RANGE), np.clip(vsb, *VSB_RANGE)
        return self._slice(name).ratio(vgs, vds, vsb)


def terminals(cell, name, nodes):
    """VGS, VDS and VSB of a device in its own sense from the node voltages."""
    group, share, drain, gate, source, bulk, role = cell["devices"][name]
    sign = 1 if cell["polarity"][group] == "n" else -1
    return (sign * (nodes[gate] - nodes[source]), sign * (nodes[drain] - nodes[source]),
            sign * (nodes[source] - nodes[bulk]))


def evaluate(cell, design, tables, corner, temperature, vdd):
    """Predicted operating point at one point of the grid."""
    point = Point(cell, design, tables, corner, temperature, vdd)
    nodes, currents = cell["solve"](point)
    devices = {}
    for name, row in cell["devices"].items():
        if name not in currents or name in cell["off"]:
            continue
        vgs, vds, vsb = terminals(cell, name, nodes)
        devices[name] = {"id": currents[name], "vgs": vgs, "vds": vds, "vsb": vsb,
                         "gm_id": point.gm_id(name, vgs, vds, vsb), "ratio": point.ratio(name, vgs, vds, vsb)}
    gm = {name: entry["gm_id"] * entry["id"] for name, entry in devices.items()}
    transconductance = cell["transconductance"](gm)
    output = cell["output"](currents, lambda node: point.junction(node, nodes))
    # every current the cell draws from vdd, ib1 and ib2 included, passes a device on vdd
    supply = sum(currents[name] for name, row in cell["devices"].items()
                 if "vdd" in (row[2], row[4]) and name in currents)
    return {"point": (corner, temperature, vdd), "nodes": nodes, "devices": devices, "gm": transconductance,
            "offset": -output / transconductance, "supply": supply, "ut": point.ut, "device_gm": gm,
            "currents": currents}


def offset_sigma(cell, design, fits, result):
    """Input-referred sigma of the offset from the fitted A_VT of each signal-path device."""
    terms = {}
    for name, gain in cell["gains"](result["device_gm"], result["gm"]).items():
        group_name, share = cell["devices"][name][:2]
        group = design.groups[group_name]
        area = share * group.scale * group.w * group.l
        terms[name] = fits[group.flavour] * 1e-3 / math.sqrt(area) * gain
    return math.sqrt(sum(term ** 2 for term in terms.values())), terms


def size_groups(cell, design, tables):
    """Unit W and scale of every group from its current, density and L, placeable in its arrays."""
    currents = cell["currents"](design.tail)
    design.bias = {pin: currents[pin] for pin, sense in cell["bias"].items() if sense != "open"}
    per_share = cell["shares"](design.tail)
    for name, group in design.groups.items():
        if "fixed" in cell["groups"][name]:
            group.w, group.scale = cell["groups"][name]["fixed"]
            pdk.check_size(group.flavour, group.w, group.l)
            continue
        width = per_share[name] * group.l / group.density
        scale = max(1, math.ceil(width / MAX_UNIT_W - 1e-9))
        while not placeable(cell, name, scale):
            scale += 1
        unit = min(MAX_UNIT_W, max(MIN_UNIT_W, width / scale))
        group.scale = scale
        # a unit is drawn about its centre, so W / 2 must lie on the grid
        group.w = round(round(unit / (2 * pdk.GRID_UM)) * 2 * pdk.GRID_UM, 3)
        group.realized = per_share[name] * group.l / (group.w * scale)
        pdk.check_size(group.flavour, group.w, group.l)


def placeable(cell, group, scale):
    """Whether every array of the group's devices takes their unit counts at this scale."""
    for array in cell["arrays"]:
        counts = {name: cell["devices"][name][1] * scale for name in array["devices"]
                  if cell["devices"][name][0] == group}
        if counts:
            try:
                common_centroid(counts, array.get("rows", 1))
            except EnsweakError:
                return False
    return True


def margins(cell, design, tables, targets, fits, points):
    """Every check at the given points: the least margin of each and where it lies."""
    least = {}

    def note(check, value, where):
        if check not in least or value < least[check][0]:
            least[check] = (value, where)

    results = {}
    for corner, temperature, vdd in points:
        try:
            result = evaluate(cell, design, tables, corner, temperature, vdd)
        except EnsweakError as error:
            note("solve", -1.0, f"{corner}, {temperature} C, {vdd} V: {error}")
            continue
        results[(corner, temperature, vdd)] = result
        where = f"{corner}, {temperature} C, {vdd} V"
        for name, entry in result["devices"].items():
            note("gmid_ratio", entry["ratio"] / targets.gmid_ratio - 1, f"{name} at {where}: {entry['ratio']:.3f}")
            if vdd == min(SUPPLIES):
                limit = targets.vds_margin * result["ut"]
                note("vds", entry["vds"] / limit - 1, f"{name} at {where}: {entry['vds'] * 1e3:.1f} mV")
        if temperature == max(pdk.TEMPERATURES):
            for reference, (pin, copies) in cell["mirrors"].items():
                for name in copies:
                    ratio = cell["devices"][name][1] / cell["devices"][reference][1]
                    error = 100 * (result["devices"][name]["id"] / (design.bias[pin] * ratio) - 1)
                    note("mirror", 1 - abs(error) / targets.mirror_error, f"{name} at {where}: {error:+.2f} %")
        note("offset", 1 - abs(result["offset"]) / targets.offset_systematic,
             f"{where}: {result['offset'] * 1e3:+.2f} mV")
    for corner in pdk.CORNERS:
        for temperature in pdk.TEMPERATURES:
            keys = [(corner, temperature, vdd) for vdd in SUPPLIES]
            if all(key in results for key in keys):
                low, middle, high = (results[key]["gm"] for key in keys)
                sensitivity = 100 * (high - low) / (middle * (SUPPLIES[-1] - SUPPLIES[0]))
                note("supply", 1 - abs(sensitivity) / targets.gm_supply_sensitivity,
                     f"{corner}, {temperature} C: {sensitivity:.1f} %/V")
    if NOMINAL in results:
        sigma, _ = offset_sigma(cell, design, fits, results[NOMINAL])
        note("sigma", 1 - sigma / targets.offset_sigma_target, f"{sigma * 1e3:.2f} mV at tt, 27 C, 1.2 V")
    for key, result in results.items():
        note("current", 1 - result["supply"] / targets.supply_share,
             f"{result['supply'] * 1e9:.1f} nA at {key[0]}, {key[1]} C, {key[2]} V")
    for key, result in results.items():
        point = Point(cell, design, tables, *key)
        for name, reference in cell["off"].items():
            _, vds, vsb = terminals(cell, name, result["nodes"])
            share = leakage(point, name, vds, vsb) / result["currents"][reference]
            note("leakage", 1 - share / LEAKAGE, f"{name} at {key[0]}, {key[1]} C, {key[2]} V: {100 * share:.2f} % "
                                                 f"of {reference}")
    return least, results


def leakage(point, name, vds, vsb):
    """Current of a device meant to be off at VGS = 0."""
    return point.current(name, 0.0, abs(vds), vsb)


def score(least, checks):
    return min((value for check, (value, _) in least.items() if check in checks), default=math.inf)


def area(cell, design):
    return sum(row[1] * design.groups[row[0]].scale * design.groups[row[0]].stack * design.groups[row[0]].w
               * design.groups[row[0]].l for row in cell["devices"].values())


def edge(tables, flavour, l, target, w=4.0):
    """Largest ID per square at which gm/ID stays at the target share of the plateau at every corner, cold."""
    least = math.inf
    for corner in pdk.CORNERS:
        table_slice = tables.slice(flavour, corner, min(pdk.TEMPERATURES), w, l)
        vds = 0.2
        ratio = table_slice.gm_id(vds, 0.0)
        peak = int(np.argmax(ratio))
        branch = ratio[peak:] / ratio.max()
        below = np.nonzero(branch < target)[0]
        index = peak + (below[0] if below.size else len(branch) - 1)
        vgs = table_slice.vgs[index]
        least = min(least, table_slice.density(vgs, vds, 0.0) * l)
    return least


def tune_tail(cell, design, tables, targets):
    """Tail current that gives the target Gm at tt, 27 C, 1.2 V."""
    for _ in range(6):
        size_groups(cell, design, tables)
        result = evaluate(cell, design, tables, *NOMINAL)
        ratio = targets.gm / result["gm"]
        design.tail *= ratio
        if abs(ratio - 1) < 1e-4:
            break
    size_groups(cell, design, tables)


# the search's workers read these, set before they fork
_CONTEXT = {}


def _judge(candidate):
    cell, tables, targets, fits = _CONTEXT["arguments"]
    try:
        tune_tail(cell, candidate, tables, targets)
        least, _ = margins(cell, candidate, tables, targets, fits, SEARCH)
    except EnsweakError:
        return (-math.inf, -math.inf), candidate, (-math.inf, -math.inf)
    hard, soft = score(least, HARD), score(least, SOFT)
    # the checks come first; then a missed target's margin is worth its gate area at AREA_WEIGHT a doubling
    value = min(soft, 0.0) - AREA_WEIGHT * math.log2(area(cell, candidate))
    return (min(hard, 0.0), value), candidate, (hard, soft)


def search(cell, tables, targets, fits, options, jobs=None, log=print, passes=4):
    """Coordinate search over flavour, L and density of each group: checks first, then targets against area."""
    for group in cell["groups"].values():
        for flavour in group["flavours"]:
            for corner in pdk.CORNERS:
                for temperature in pdk.TEMPERATURES:
                    tables.slice(flavour, corner, temperature, 4.0, group["lengths"][0])
    groups = {name: Group(*group["start"]) if "fixed" not in group else Group(group["flavours"][0], group["lengths"][0], 0.0)
              for name, group in cell["groups"].items()}
    design = Design(dict(options), groups, 5e-9)
    _CONTEXT["arguments"] = (cell, tables, targets, fits)
    jobs = jobs or len(os.sched_getaffinity(0))
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        best, design, least = _judge(design)
        if best[0] == -math.inf:
            raise EnsweakError(f"{cell['path']}: the starting sizes have no operating point at some point of the grid")
        for number in range(passes):
            moved = False
            for name, group in cell["groups"].items():
                if "fixed" in group:
                    continue
                candidates = []
                for flavour in group["flavours"]:
                    for l in group["lengths"]:
                        top = edge(tables, flavour, l, targets.gmid_ratio)
                        for fraction in FRACTIONS:
                            candidate = copy_design(design)
                            candidate.groups[name] = Group(flavour, l, top * fraction)
                            candidates.append(candidate)
                for rank, candidate, found in pool.map(_judge, candidates):
                    if rank > best:
                        best, design, least, moved = rank, candidate, found, True
                chosen = design.groups[name]
                log(f"ensweak: pass {number + 1}, {name}: {chosen.flavour} L = {chosen.l:g} um, "
                    f"{chosen.realized * 1e9:.3g} nA per square, least margin of the checks {least[0]:+.1%}, "
                    f"of the targets {least[1]:+.1%}")
            if not moved:
                break
    tune_tail(cell, design, tables, targets)
    return design


def copy_design(design):
    return Design(dict(design.options), {name: Group(g.flavour, g.l, g.density, g.w, g.scale, g.realized)
                                         for name, g in design.groups.items()}, design.tail, dict(design.bias))


CHECKS = {
    "gmid_ratio": "gm/ID over plateau",
    "vds": "VDS over its least at 1.0 V",
    "mirror": "bias mirror error at 85 C",
    "solve": "operating point",
    "leakage": "leakage at VGS = 0 of a device meant to be off",
    "offset": "systematic offset",
    "supply": "supply sensitivity of Gm",
    "sigma": "offset sigma",
    "current": "supply current",
}
# a design that breaks a check is refused; a missed target is written with its margin
HARD = ("gmid_ratio", "vds", "mirror", "solve", "leakage")
SOFT = ("offset", "supply", "sigma", "current")


def size(name, options=None, folder=luts.BUILD, spec_path=spec.SPEC_FILE, out=DESIGN_DIR, jobs=None, grid=None,
         log=print):
    """Size a cell, check it over the whole grid and write its design file, or refuse with the failing check."""
    targets = spec.load(spec_path)[spec.CELL]
    if name != spec.CELL:
        raise EnsweakError(f"cell '{name}': the spec file holds targets of {spec.CELL} only")
    module = topology.module(name)
    chosen = dict(module.OPTIONS)
    for key, value in (options or {}).items():
        if key not in chosen:
            raise EnsweakError(f"option '{key}': {name} has options {', '.join(chosen)}")
        chosen[key] = value
    cell = topology.cell(module, chosen)
    fits = {flavour: device["a_vt_mv_um"] for flavour, device in mismatch.load(folder)["devices"].items()}
    tables = Tables(folder)
    design = search(cell, tables, targets, fits, chosen, jobs, log)
    least, results = margins(cell, design, tables, targets, fits, GRID)
    for check, (value, where) in sorted(least.items(), key=lambda item: item[1][0]):
        log(f"ensweak: least margin of {CHECKS[check]}: {value:+.1%} ({where})")
    verdict(name, least)
    nominal = results[NOMINAL]
    sigma, _ = offset_sigma(cell, design, fits, nominal)
    summary = {"gm": nominal["gm"], "current": nominal["supply"], "sigma": sigma, "area": area(cell, design)}
    path = write(name, cell, design, least, summary, out)
    write_grid(results, grid or Path(folder).parent / "design" / f"{name}.json")
    return path, design, summary, least


def verdict(name, least):
    """Refuse a design whose least margin of any check is negative, naming the worst."""
    failed = [(value, check, where) for check, (value, where) in least.items() if check in HARD and value < 0]
    if failed:
        value, check, where = min(failed)
        raise EnsweakError(f"{name}: refused, {CHECKS[check]} fails by {-value:.1%} at {where}")


def read_file(path):
    """The TOML of a sizing result; a missing or garbled file stops with one line."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise EnsweakError(f"{path}: no sizing; run `ensweak size`") from None
    except tomllib.TOMLDecodeError as error:
        raise EnsweakError(f"{path}: garbled sizing (TOMLDecodeError: {error})") from None


def read_options(path):
    sized = read_file(path)
    if not isinstance(sized.get("options"), dict):
        raise EnsweakError(f"{path}: garbled sizing (no [options])")
    return sized["options"]


def read(cell, path):
    """The design of a sizing result, to predict and check it again."""
    sized = read_file(path)
    try:
        groups = {name: Group(entry["flavour"], float(entry["l"]), float(entry["density"]), float(entry["w"]),
                              int(entry["scale"]), float(entry["density"]))
                  for name, entry in sized["groups"].items()}
        bias = {pin: float(entry["current"]) for pin, entry in sized["bias"].items()}
        if set(groups) != set(cell["groups"]):
            raise ValueError(f"groups {', '.join(sorted(groups))} do not match the topology's")
        tail = float(sized["predicted"]["tail"])
        options = dict(sized["options"])
    except (KeyError, TypeError, ValueError) as error:
        raise EnsweakError(f"{path}: garbled sizing ({type(error).__name__}: {error})") from None
    return Design(options, groups, tail, bias)


def write(name, cell, design, least, summary, out=DESIGN_DIR):
    lines = [f"# generated by `ensweak size {name}`; edit the spec or the topology, not this file", "",
             "[options]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in design.options.items()]
    lines += ["", "[fixture]",
              "held = {" + ", ".join(f"{pin} = {value:g}" for pin, value in cell["held"].items()) + "}",
              f"off = {json.dumps(list(cell['off']))}",
              f"open = {json.dumps([pin for pin, sense in cell['bias'].items() if sense == 'open'])}"]
    for pin, sense in cell["bias"].items():
        if sense == "open":
            continue
        lines += ["", f"[bias.{pin}]", f"current = {design.bias[pin]:.4e}", f'sense = "{sense}"']
    for group_name, group in design.groups.items():
        lines += ["", f"[groups.{group_name}]", f'flavour = "{group.flavour}"', f"w = {group.w:g}",
                  f"l = {group.l:g}", f"scale = {group.scale}", f"density = {group.realized:.4e}"]
    lines += ["", "[predicted]", f"tail = {design.tail:.6e}", f"gm = {summary['gm']:.4e}",
              f"current = {summary['current']:.4e}",
              f"offset_sigma = {summary['sigma']:.4e}", f"gate_area_um2 = {summary['area']:.1f}"]
    lines += ["", "[least_margin]"]
    lines += [f'{check} = {{margin = {value:.4f}, at = "{where}"}}' for check, (value, where) in sorted(least.items())]
    path = Path(out) / f"{name}.toml"
    write_whole(path, "\n".join(lines) + "\n")
    return path


def write_grid(results, path):
    rows = {"|".join(map(str, key)): {"gm": result["gm"], "offset": result["offset"], "nodes": result["nodes"],
                                     "devices": result["devices"]}
            for key, result in results.items()}
    write_whole(Path(path), json.dumps(rows, indent=1))
