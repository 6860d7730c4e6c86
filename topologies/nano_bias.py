"""Nanoamp bias reference with a 4-bit trim and four copies for ulgm_ota.

The core is a beta multiplier: the nfet diode m1 and the K = 8 times wider m2, whose source sits on
the res_high_po resistor r, share the gate line ng, and the pfet mirror m3, m4 forces equal branch
currents, so VGS(m1) - VGS(m2) = Iref R. Both mirrors carry low-voltage cascodes, whose gates vbn and
vbp come from two bias branches hanging off ng.

The trim line starts from mdd, a copy of the pfet diode m4, which sets the current of the wide nfet
diode nd. The DAC mirrors nd into the pfet diode pl: 19 fixed steps and binary groups of 1, 2, 4 and
8 steps switched by trim0 to trim3, so code 7 is the nominal line current, code 0 gives 19/26 of it
and code 15 gives 34/26, in steps of 1/26. A step is two units, so that every device of the DAC's
arrays has an even count. mlf copies pl into the line diode nl, and the four copies mirror nl, each
sinking a quarter of the line current from its ib pin. ib1 to ib4 sink current, as the inputs of
ulgm_ota need.

The pfet mirrors from m3 to mlf are strings of units in series, which keep the VGS of one unit of their
W/L while their gate area grows, so that the cascodes keep their headroom at fs, 85 C.

Three natives in series start the core from the kick node, which pfet capacitors couple up with the
supply; in series they leak a few times less than one once the core runs. A fourth native lifts vbn
and an nfet pulls vbp down while kick is high, so neither cascode bias can hold the core at zero. The
mirrors' strings put some 20 pF on np and 13 pF on pl (estimated from their gate area), which the
core's own current would take a millisecond to pull down at -20 C, so mkn and mkl pull np and pl down
while kick is high as well, and the line charges nl at once. Once the core runs, mkd pulls kick to vss,
the natives sit at VGS = -V(ng) and -V(vbn) and mkn and mkl at VGS = 0.
"""

import math

from ensweak import EnsweakError

NAME = "nano_bias"
KIT = "sky130"
PORTS = ["vdd", "vss", "trim0", "trim1", "trim2", "trim3", "ib1", "ib2", "ib3", "ib4"]
OPTIONS = {}

BITS = 4
# the range is centred on the corners by the arithmetic of the Ensweak reference manual, section Trim range
FIXED_STEPS = 19
NOMINAL_CODE = 7
STEP_UNITS = 2
COPIES = 4
# line diode and copy units; each copy is a quarter of the line current
LINE_UNITS = 8
COPY_UNITS = 2
# nd carries the mdd current over the steps of the nominal code, so a step passes 1/26 of it
REFERENCE_STEPS = FIXED_STEPS + NOMINAL_CODE


def unit(flavour, w, l):
    return {"flavours": [flavour], "lengths": [l], "fixed": (w, 1)}


def define(options):
    if options:
        raise ValueError(f"{NAME} takes no options ({', '.join(options)})")
    groups = {
        "core_n": unit("nfet_01v8_lvt", 4.0, 16.0),
        "casc_n": unit("nfet_01v8_lvt", 4.0, 2.0),
        "core_p": unit("pfet_01v8_lvt", 2.0, 16.0),
        "casc_p": unit("pfet_01v8_lvt", 4.0, 4.0),
        # the bias diodes are narrow, so that their gate voltages clear the cascodes' by 4 UT
        "bias_p": unit("pfet_01v8_lvt", 1.2, 16.0),
        "bias_n": unit("nfet_01v8", 4.0, 16.0),
        "dac": unit("nfet_01v8", 1.0, 16.0),
        "line": unit("nfet_01v8", 4.4, 16.0),
        "switch": unit("nfet_01v8", 4.0, 1.0),
        "pulldown": unit("nfet_01v8", 1.2, 4.0),
        "native": unit("nfet_03v3_nvt", 0.42, 0.9),
        "cap": unit("pfet_01v8_lvt", 10.0, 10.0),
    }

    # name: group, units, drain, gate, source, bulk, role
    devices = {
        "m1": ("core_n", 2, "n1", "ng", "vss", "vss", "diode"),
        "m1c": ("casc_n", 2, "ng", "vbn", "n1", "vss", "cascode"),
        "m2": ("core_n", 16, "n2", "ng", "nr", "vss", "K device"),
        "m2c": ("casc_n", 16, "np", "vbn", "n2", "vss", "cascode"),
        "m3": ("core_p", 1, "p3", "np", "vdd", "vdd", "mirror"),
        "m3c": ("casc_p", 3, "ng", "vbp", "p3", "vdd", "cascode"),
        "m4": ("core_p", 1, "p4", "np", "vdd", "vdd", "diode"),
        "m4c": ("casc_p", 3, "np", "vbp", "p4", "vdd", "cascode"),
        "mbp": ("core_n", 1, "vbp", "ng", "vss", "vss", "source"),
        "mbpd": ("bias_p", 1, "vbp", "vbp", "vdd", "vdd", "diode"),
        "mbn": ("bias_p", 1, "vbn", "vbp", "vdd", "vdd", "source"),
        "mbnd": ("bias_n", 1, "vbn", "vbn", "vss", "vss", "diode"),
        "mst": ("native", 1, "stm", "kick", "ng", "vss", "start-up"),
        "mstb": ("native", 1, "stm2", "kick", "stm", "vss", "start-up"),
        "mstc": ("native", 1, "vdd", "kick", "stm2", "vss", "start-up"),
        "msv": ("native", 1, "vdd", "kick", "vbn", "vss", "start-up"),
        "mkp": ("pulldown", 1, "vbp", "kick", "vss", "vss", "start-up"),
        "mkd": ("core_n", 1, "kick", "ng", "vss", "vss", "start-up"),
        # the pull-downs are switch units, which the layout draws from one generated cell
        "mkn": ("switch", 1, "np", "kick", "vss", "vss", "start-up"),
        "mkl": ("switch", 1, "pl", "kick", "vss", "vss", "start-up"),
        # eight units hold kick up through a supply ramp of 100 us, so that mkn and mkl conduct at -20 C
        "mkc": ("cap", 8, "vdd", "kick", "vdd", "vdd", "capacitor"),
        "mdd": ("core_p", 1, "dd", "np", "vdd", "vdd", "mirror"),
        "mddc": ("casc_p", 3, "nd", "vbp", "dd", "vdd", "cascode"),
        "mnd": ("dac", REFERENCE_STEPS * STEP_UNITS, "ndx", "nd", "vss", "vss", "diode"),
        "mndc": ("casc_n", 2, "nd", "vbn", "ndx", "vss", "cascode"),
        "mfx": ("dac", FIXED_STEPS * STEP_UNITS, "fx", "nd", "vss", "vss", "DAC unit"),
        "mfxc": ("casc_n", 2, "pl", "vbn", "fx", "vss", "cascode"),
        "mpl": ("core_p", 1, "plx", "pl", "vdd", "vdd", "diode"),
        "mplc": ("casc_p", 3, "pl", "vbp", "plx", "vdd", "cascode"),
        "mlf": ("core_p", 1, "lf", "pl", "vdd", "vdd", "mirror"),
        "mlfc": ("casc_p", 3, "nl", "vbp", "lf", "vdd", "cascode"),
        "mnl": ("line", LINE_UNITS, "nlx", "nl", "vss", "vss", "diode"),
        "mnlc": ("casc_n", 4, "nl", "vbn", "nlx", "vss", "cascode"),
    }
    for bit in range(BITS):
        devices[f"mu{bit}"] = ("dac", 2 ** bit * STEP_UNITS, f"u{bit}", "nd", "vss", "vss", "DAC unit")
        # the least bit's cascode is one unit, so that its VGS keeps the cascode's VDS over 4 UT at sf, -20 C
        devices[f"mu{bit}c"] = ("casc_n", 1 if bit == 0 else 2, f"w{bit}", "vbn", f"u{bit}", "vss", "cascode")
        devices[f"ms{bit}"] = ("switch", 1, "pl", f"trim{bit}", f"w{bit}", "vss", "switch")
    for copy in range(1, COPIES + 1):
        devices[f"mk{copy}"] = ("line", COPY_UNITS, f"k{copy}", "nl", "vss", "vss", "copy")
        # one cascode unit a copy runs at the density of mnlc, so copies and line diode share their VDS
        devices[f"mk{copy}c"] = ("casc_n", 1, f"ib{copy}", "vbn", f"k{copy}", "vss", "cascode")

    # rows from the bottom of each column; "sequence" places the units in the order listed, without a centroid.
    # the columns were chosen for the least bounding box of the plan
    arrays = [
        {"name": "cap", "devices": ["mkc"], "dummy": "vdd"},
        {"name": "copy_casc_a", "devices": ["mk1c", "mk2c"], "pattern": "sequence", "dummy": "vss"},
        {"name": "copy_casc_b", "devices": ["mk3c", "mk4c"], "pattern": "sequence", "dummy": "vss"},
        # every pfet mirror from the core to the line, in one array so that each pair shares a centroid
        {"name": "mirror_p", "devices": ["m3", "m4", "mdd", "mpl", "mlf"], "rows": 10, "dummy": "vdd",
         "dummy_rows": True, "matched": True},
        {"name": "mirror_pc", "devices": ["m3c", "m4c", "mddc", "mplc", "mlfc"], "pattern": "sequence", "dummy": "vdd"},
        {"name": "bias_pd", "devices": ["mbpd"], "dummy": "vdd"},
        {"name": "bias_pn", "devices": ["mbn"], "dummy": "vdd"},
        {"name": "top_casc", "devices": ["mu3c"], "dummy": "vss"},
        {"name": "switch", "devices": ["ms0", "ms1", "ms2", "ms3"], "pattern": "sequence", "dummy": "vss"},
        {"name": "bit_casc", "devices": ["mu1c", "mu2c"], "pattern": "sequence", "dummy": "vss"},
        {"name": "native", "devices": ["mst", "mstb", "mstc", "msv"], "pattern": "sequence", "dummy": "vss"},
        {"name": "pulldown", "devices": ["mkp"], "dummy": "vss"},
        {"name": "dac_high", "devices": ["mu2", "mu3"], "rows": 4, "dummy": "vss"},
        {"name": "pull", "devices": ["mkn", "mkl"], "pattern": "sequence", "dummy": "vss", "column": 1},
        {"name": "dac_low", "devices": ["mu0", "mu1"], "dummy": "vss", "column": 1},
        {"name": "line_casc", "devices": ["mnlc", "mndc"], "rows": 2, "dummy": "vss", "column": 1},
        {"name": "line", "devices": ["mnl", "mk1", "mk2", "mk3", "mk4"], "rows": 2, "dummy": "vss",
         "dummy_rows": True, "matched": True, "column": 1},
        {"name": "core", "devices": ["m1", "m2"], "rows": 2, "dummy": "vss", "dummy_rows": True, "matched": True,
         "column": 1},
        {"name": "core_casc", "devices": ["m1c", "m2c"], "rows": 2, "dummy": "vss", "column": 1},
        {"name": "aux_n", "devices": ["mbp", "mkd"], "pattern": "sequence", "dummy": "vss", "column": 1},
        {"name": "bias_nd", "devices": ["mbnd"], "dummy": "vss", "column": 1},
        {"name": "resistor", "resistor": "r", "dummy": "vss", "column": 1},
        {"name": "dac_casc", "devices": ["mfxc", "mu0c"], "pattern": "sequence", "dummy": "vss", "column": 1},
        {"name": "dac_ref", "devices": ["mnd", "mfx"], "rows": 10, "dummy": "vss", "dummy_rows": True, "matched": True,
         "column": 1},
    ]
    rings = [
        {"name": "reference_n", "kind": "n", "net": "vdd", "arrays": ["mirror_p", "mirror_pc", "bias_pd", "bias_pn"]},
        {"name": "reference_p", "kind": "p", "net": "vss",
         "arrays": ["core", "core_casc", "aux_n", "bias_nd", "resistor"]},
    ]
    resistor = {"name": "r", "device": "res_high_po", "w": 0.35, "ends": ("nr", "vss"), "bulk": "vss"}

    # pins held in the prediction and in `ensweak verify`, in fractions of vdd: the nominal code, and each copy's
    # drain at about the voltage that ulgm_ota gives it
    held = {f"trim{bit}": float(NOMINAL_CODE >> bit & 1) for bit in range(BITS)}
    held.update({"ib1": 0.5, "ib2": 0.25, "ib3": 0.5, "ib4": 0.25})
    # not predicted: the start-up devices and the capacitor carry no current once the core runs, an on
    # switch sits below the tables' least VDS, and the bits that the nominal code leaves off carry no current
    skipped = ["mst", "mstb", "mstc", "msv", "mkp", "mkn", "mkl", "mkd", "mkc"] + [f"ms{bit}" for bit in range(BITS)]
    skipped += [f"{name}{bit}{end}" for bit in range(BITS) if not NOMINAL_CODE >> bit & 1
                for name in ("mu",) for end in ("", "c")]
    return {
        "groups": groups,
        "devices": devices,
        "arrays": arrays,
        "rings": rings,
        "resistor": resistor,
        "held": held,
        "skipped": skipped,
        # the leakage of each start-up path, against the reference branch current
        "off": {"mst": "m1", "msv": "m1", "mkn": "m1", "mkl": "m1"},
        # each copy and its ratio to the line diode, which the copy errors are referred to
        "copies": {f"ib{copy}": (f"mk{copy}", COPY_UNITS / LINE_UNITS) for copy in range(1, COPIES + 1)},
        # the resistor's branch is the one the copies are matched to, as the system benches measure them
        "branches": {"reference": "m1", "resistor": "m2", "dac": "mpl", "line_diode": "mnl"},
        # rungs of (W, units in series, scale) that the sizer climbs for matching; W scale / stack stays, so the
        # mirrors keep their VGS and the low-voltage cascodes their headroom. the DAC and the line keep single
        # units: strings of nfets there, their joints coupled to the copies' nodes, held ngspice's start-up
        # transient to steps of nanoseconds at 85 C on the extracted block
        "matched": {"core_p": [(2.0, 1, 1), (2.0, 2, 2), (3.0, 3, 2), (4.0, 4, 2), (5.0, 5, 2)],
                    "dac": [(1.0, 1, 1)],
                    "line": [(4.4, 1, 1)]},
        "codes": 2 ** BITS,
        "nominal_code": NOMINAL_CODE,
        "solve": solve,
    }


def solve(point):
    """Node voltages and branch currents at a trim code with the ib pins held at point.loads."""
    vdd, code = point.vdd, point.code
    v = {"vdd": vdd, "vss": 0.0, "ng": 0.4, "np": vdd - 0.6, "n1": 0.15, "n2": 0.2, "nr": 0.06,
         "p3": vdd - 0.15, "p4": vdd - 0.15, "vbn": 0.5, "vbp": vdd - 0.7, "dd": vdd - 0.15, "nd": 0.4,
         "ndx": 0.15, "fx": 0.15, "pl": vdd - 0.6, "plx": vdd - 0.15, "lf": vdd - 0.15, "nl": 0.4, "nlx": 0.15,
         "kick": 0.0}
    for bit in range(BITS):
        v[f"u{bit}"], v[f"w{bit}"] = 0.15, 0.0
    for copy in range(1, COPIES + 1):
        v[f"k{copy}"] = 0.15
    v.update(getattr(point, "start", None) or {})
    v.update({pin: value for pin, value in point.loads.items()})
    resistance = point.resistance
    current = {}
    for _ in range(60):
        before = dict(v)
        current["mbp"] = point.current("mbp", v["ng"], v["vbp"], 0.0)
        v["vbp"] = vdd - point.vgs("mbpd", current["mbp"], vdd - v["vbp"], 0.0)
        current["mbpd"] = current["mbp"]
        current["mbn"] = point.current("mbn", vdd - v["vbp"], vdd - v["vbn"], 0.0)
        v["vbn"] = point.vgs("mbnd", current["mbn"], v["vbn"], 0.0)
        current["mbnd"] = current["mbn"]

        branch = core(point, v, resistance, current.get("m2"))
        v.update(branch["nodes"])
        current.update(branch["currents"])
        i1, i2 = current["m1"], current["m2"]
        v["p4"] = v["vbp"] + point.vgs("m4c", i2, v["p4"] - v["np"], vdd - v["p4"])
        v["p3"] = v["vbp"] + point.vgs("m3c", i1, v["p3"] - v["ng"], vdd - v["p3"])
        v["n1"] = v["vbn"] - point.vgs("m1c", i1, v["ng"] - v["n1"], v["n1"])
        v["n2"] = v["vbn"] - point.vgs("m2c", i2, v["np"] - v["n2"], v["n2"])

        # mirror of m4 into the DAC's reference diode, both cascoded
        reference = point.current("mdd", vdd - v["np"], vdd - v["dd"], 0.0)
        v["dd"] = v["vbp"] + point.vgs("mddc", reference, v["dd"] - v["nd"], vdd - v["dd"])
        v["nd"] = point.vgs("mnd", reference, v["ndx"], 0.0)
        v["ndx"] = v["vbn"] - point.vgs("mndc", reference, v["nd"] - v["ndx"], v["ndx"])
        for name in ("mdd", "mddc", "mnd", "mndc"):
            current[name] = reference

        line = cascoded(point, v, current, "mfx", "fx", "pl")
        for bit in range(BITS):
            if code >> bit & 1:
                line += cascoded(point, v, current, f"mu{bit}", f"u{bit}", f"w{bit}")
                # an on switch follows its gate at vdd down by its VGS, or sits at pl where that is lower
                follower = vdd - point.vgs(f"ms{bit}", current[f"mu{bit}"], v["pl"] - v[f"w{bit}"], v[f"w{bit}"])
                v[f"w{bit}"] = min(v["pl"], follower)
            else:
                v[f"u{bit}"] = v[f"w{bit}"] = 0.0
        v["pl"] = vdd - point.vgs("mpl", line, vdd - v["plx"], 0.0)
        v["plx"] = v["vbp"] + point.vgs("mplc", line, v["plx"] - v["pl"], vdd - v["plx"])
        current["mpl"] = current["mplc"] = line

        feed = point.current("mlf", vdd - v["pl"], vdd - v["lf"], 0.0)
        v["lf"] = v["vbp"] + point.vgs("mlfc", feed, v["lf"] - v["nl"], vdd - v["lf"])
        v["nl"] = point.vgs("mnl", feed, v["nlx"], 0.0)
        v["nlx"] = v["vbn"] - point.vgs("mnlc", feed, v["nl"] - v["nlx"], v["nlx"])
        for name in ("mlf", "mlfc", "mnl", "mnlc"):
            current[name] = feed
        for copy in range(1, COPIES + 1):
            name, node = f"mk{copy}", f"k{copy}"
            current[name] = current[f"{name}c"] = point.current(name, v["nl"], v[node], 0.0)
            v[node] = v["vbn"] - point.vgs(f"{name}c", current[name], v[f"ib{copy}"] - v[node], v[node])
        moved = max(abs(v[net] - before[net]) for net in v)
        if moved < 1e-6:
            break
    if moved > 1e-4:
        raise EnsweakError(f"{NAME}: no operating point at {point.corner}, {point.temperature} C, {point.vdd} V "
                           f"(a node still moves {moved * 1e3:.2f} mV after 60 steps)")
    v["stm"], v["stm2"] = stack_nodes(point, v)
    return v, current


def cascoded(point, v, current, name, node, drain):
    """Current of a DAC unit group under its cascode, whose source node is set here."""
    value = point.current(name, v["nd"], v[node], 0.0)
    v[node] = v["vbn"] - point.vgs(f"{name}c", value, v[drain] - v[node], v[node])
    current[name] = current[f"{name}c"] = value
    if name.startswith("mu"):
        current[f"ms{name[2:]}"] = value
    return value


def core(point, v, resistance, guess=None):
    """The beta multiplier's branch currents at the present cascode nodes, the non-zero solution."""
    vdd = point.vdd

    def branch(i2):
        np_ = vdd - point.vgs("m4", i2, vdd - v["p4"], 0.0)
        i1 = point.current("m3", vdd - np_, vdd - v["p3"], 0.0)
        ng = point.vgs("m1", i1, v["n1"], 0.0)
        nr = i2 * resistance
        return point.current("m2", ng - nr, v["n2"] - nr, nr) - i2, np_, i1, ng, nr

    low, high = 1e-11, 1e-7
    steps = 60
    # a wide mirror at a hot, fast corner passes more than the least current at VGS = 0, which no table holds
    while low < high:
        try:
            branch(low)
            break
        except EnsweakError:
            low *= 2
    # the last step's current brackets the next one closely
    if guess and branch(guess / 1.2)[0] > 0 > branch(guess * 1.2)[0]:
        low, high, steps = guess / 1.2, guess * 1.2, 30
    elif branch(low)[0] <= 0 or branch(high)[0] >= 0:
        raise EnsweakError(f"{NAME}: the core has no working point between {low:g} and {high:g} A at "
                           f"{point.corner}, {point.temperature} C, {point.vdd} V")
    for _ in range(steps):
        middle = (low * high) ** 0.5
        if branch(middle)[0] > 0:
            low = middle
        else:
            high = middle
    i2 = (low * high) ** 0.5
    _, np_, i1, ng, nr = branch(i2)
    return {"nodes": {"np": np_, "ng": ng, "nr": nr},
            "currents": {"m1": i1, "m1c": i1, "m3": i1, "m3c": i1, "m2": i2, "m2c": i2, "m4": i2, "m4c": i2}}


def off_current(point, name, vgs, vds, vsb):
    """Current of an off native at any VDS: below the tables' least VDS it follows 1 - exp(-VDS/UT)."""
    least = 0.05
    if vds >= least:
        return point.current(name, vgs, vds, vsb)
    return point.current(name, vgs, least, vsb) * -math.expm1(-vds / point.ut) / -math.expm1(-least / point.ut)


def stack_nodes(point, v):
    """Inner nodes of the three start-up natives in series, where the leakage of all three is equal."""
    vdd, ng = point.vdd, v["ng"]

    def lower(stm2):
        # the node between the two lower natives, where their currents are equal
        low, high = ng, stm2
        for _ in range(30):
            middle = (low + high) / 2
            if off_current(point, "mstb", -middle, stm2 - middle, middle) > off_current(point, "mst", -ng, middle - ng, ng):
                low = middle
            else:
                high = middle
        return (low + high) / 2

    low, high = ng, vdd
    for _ in range(30):
        stm2 = (low + high) / 2
        stm = lower(stm2)
        if off_current(point, "mstc", -stm2, vdd - stm2, stm2) > off_current(point, "mst", -ng, stm - ng, ng):
            low = stm2
        else:
            high = stm2
    stm2 = (low + high) / 2
    return lower(stm2), stm2


def leakage(point, v):
    """Current that the start-up devices push into ng and vbn and pull from np and pl once the core runs."""
    into_ng = off_current(point, "mst", -v["ng"], v["stm"] - v["ng"], v["ng"])
    into_vbn = off_current(point, "msv", -v["vbn"], point.vdd - v["vbn"], v["vbn"])
    from_np = off_current(point, "mkn", 0.0, v["np"], 0.0)
    from_pl = off_current(point, "mkl", 0.0, v["pl"], 0.0)
    return {"mst": into_ng, "msv": into_vbn, "mkn": from_np, "mkl": from_pl}
