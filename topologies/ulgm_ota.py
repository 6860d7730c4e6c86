"""Ultra-low-gm OTA: current division and current cancellation in weak inversion.

An lvt pfet input pair (inp, inn) and a replica pair at 1/8 of its current,
with its inputs crossed, feed the nodes na and nb, so the replica cancels a
fraction c = 1/8 of the signal current. Each node is loaded by a wide nfet
diode, and a narrow nfet of 1/K of its width (K = 6) mirrors its current. An
hvt pfet mirror turns the two narrow currents into one output current, so
Gm = gm(input device) (1 - c) / K.

The tail and the ib1 reference device share a gate line, which is the ib2
pin. A follower on ib1 drives the line and ib2 sinks its current, so the
reference device carries exactly ib1 whatever ib2 is. Both bias pins sink
current. The pair's wells sit on vdd.

At power-up the gate line and the conversion mirror's gate nx start near vdd, and the bias currents
alone would take milliseconds to pull them down. An inverter of hvt pfet and lvt nfet reads ib1, which
stays near vss until the reference device conducts, and while its output y is high two small nfets
pull the line and nx down. Once the reference device carries ib1, ib1 sits one follower VGS over the
line and one tail VSG less that VGS under vdd, so the pfet of the inverter is off by the follower's VGS
and y rests at vss.
"""

from ensweak import EnsweakError

NAME = "ulgm_ota"
KIT = "sky130"
PORTS = ["inp", "inn", "out", "ib1", "ib2", "vdd", "vss"]

# drive: "follower" (gate line on ib2) or "diode" (reference device diode-connected on ib1, ib2 unused)
# replica: replica units per 8 pair units, so c = replica / 8
# wide: wide diode units per narrow unit, which is K
# tail, division, conversion: one flavour for the group, or "any" of those listed below
# start: "release" (pull-downs on the gate line and nx while ib1 is low, with the follower) or "none"
OPTIONS = {"drive": "follower", "replica": 1, "wide": 6, "tail": "any", "division": "any", "conversion": "any",
           "start": "release"}


def define(options):
    drive, replica, wide = options["drive"], int(options["replica"]), int(options["wide"])
    start = options.get("start", "none")
    if drive not in ("follower", "diode"):
        raise ValueError(f"drive '{drive}': follower or diode")
    if start not in ("release", "none"):
        raise ValueError(f"start '{start}': release or none")
    if not 0 < replica < 8 or wide < 1:
        raise ValueError("replica must lie in 1 to 7 and wide must be 1 or more")
    line = "ib2" if drive == "follower" else "ib1"

    # the sizer picks flavour, L and current density of each group from these, starting from
    # the sizes of the feasibility study (flavour, L in um, A per square)
    groups = {
        "pair": {"flavours": ["pfet_01v8_lvt"], "lengths": [0.5, 1.0, 2.0],
                 "start": ("pfet_01v8_lvt", 1.0, 0.01e-9)},
        # the tail's gates load the follower's gate line, so L stops at 2 um to keep its capacitance and
        # the compensation capacitor small
        "tail": {"flavours": ["pfet_01v8_hvt", "pfet_01v8_lvt", "pfet_01v8"], "lengths": [1.0, 2.0],
                 "start": ("pfet_01v8_hvt", 2.0, 0.025e-9)},
        "division": {"flavours": ["nfet_01v8", "nfet_01v8_lvt"], "lengths": [8.0, 16.0],
                     "start": ("nfet_01v8", 16.0, 0.36e-9)},
        "conversion": {"flavours": ["pfet_01v8_hvt", "pfet_01v8_lvt"], "lengths": [2.0, 4.0],
                       "start": ("pfet_01v8_hvt", 4.0, 0.008e-9)},
    }
    for name in ("tail", "division", "conversion"):
        chosen = options[name]
        if chosen != "any":
            if chosen not in groups[name]["flavours"]:
                raise ValueError(f"{name} '{chosen}': one of {', '.join(groups[name]['flavours'])} or any")
            groups[name]["flavours"] = [chosen]
            groups[name]["start"] = (chosen, *groups[name]["start"][1:])

    # name: group, share of the group's scale, drain, gate, source, bulk, role
    devices = {
        "mp1": ("pair", 8, "na", "inp", "s1", "vdd", "input pair"),
        "mp2": ("pair", 8, "nb", "inn", "s1", "vdd", "input pair"),
        "mr1": ("pair", replica, "na", "inn", "s2", "vdd", "replica"),
        "mr2": ("pair", replica, "nb", "inp", "s2", "vdd", "replica"),
        "mb1": ("tail", 8, "ib1", line, "vdd", "vdd", "mirror"),
        "mt1": ("tail", 8, "s1", line, "vdd", "vdd", "tail"),
        "mt2": ("tail", replica, "s2", line, "vdd", "vdd", "tail"),
        "mwa": ("division", wide, "na", "na", "vss", "vss", "wide diode"),
        "mna": ("division", 1, "out", "na", "vss", "vss", "narrow output"),
        "mwb": ("division", wide, "nb", "nb", "vss", "vss", "wide diode"),
        "mnb": ("division", 1, "nx", "nb", "vss", "vss", "narrow output"),
        "mcd": ("conversion", 1, "nx", "nx", "vdd", "vdd", "mirror"),
        "mco": ("conversion", 1, "out", "nx", "vdd", "vdd", "mirror"),
    }
    arrays = [
        {"name": "division", "devices": ["mwa", "mna", "mwb", "mnb"], "rows": 2,
         "dummy": "vss", "dummy_rows": True, "matched": True},
        {"name": "conversion", "devices": ["mcd", "mco"], "rows": 2, "dummy": "vdd"},
        {"name": "tail", "devices": ["mb1", "mt1", "mt2"], "rows": 1, "dummy": "vdd"},
        {"name": "pair", "devices": ["mp1", "mp2", "mr1", "mr2"], "rows": 2, "dummy": "vdd",
         "dummy_rows": True, "matched": True},
    ]
    bias = {"ib1": "sink"}
    off = {}
    # start-up aid; its groups stay in every arrangement, so that a design file reads the same without it
    groups["start_p"] = {"flavours": ["pfet_01v8_hvt"], "lengths": [2.0], "fixed": (1.0, 1)}
    groups["start_n"] = {"flavours": ["nfet_01v8_lvt"], "lengths": [2.0], "fixed": (1.0, 1)}
    groups["start_pd"] = {"flavours": ["nfet_01v8"], "lengths": [8.0], "fixed": (1.0, 1)}
    if drive == "follower" and start == "release":
        devices["mip"] = ("start_p", 1, "y", "ib1", "vdd", "vdd", "start-up sense")
        devices["min"] = ("start_n", 1, "y", "ib1", "vss", "vss", "start-up sense")
        devices["mpd"] = ("start_pd", 1, "ib2", "y", "vss", "vss", "start-up pull-down")
        devices["mpx"] = ("start_pd", 1, "nx", "y", "vss", "vss", "start-up pull-down")
        arrays += [{"name": "start_p", "devices": ["mip"], "rows": 1, "dummy": "vdd"},
                   {"name": "start_n", "devices": ["min"], "rows": 1, "dummy": "vss"},
                   {"name": "start_pd", "devices": ["mpd", "mpx"], "pattern": "sequence", "dummy": "vss"}]
        # once the line has settled the aid carries only leakage, which must not disturb the follower and nx
        off = {"mip": "mf", "min": "mf", "mpd": "mf", "mpx": "mcd"}
    if drive == "follower":
        groups["follower"] = {"flavours": ["nfet_01v8_lvt"], "lengths": [2.0],
                              "start": ("nfet_01v8_lvt", 2.0, 0.31e-9)}
        devices["mf"] = ("follower", 1, "vdd", "ib1", "ib2", "vss", "follower")
        # the gate line carries some 1,600 um2 of tail gates, so without a capacitor on ib1 the loop
        # overshoots a step by some 80 %; 12 units of 10/10 um give 6.5 pF or more (5.4 fF/um2 at 0.45 V)
        groups["compensation"] = {"flavours": ["nfet_01v8_lvt"], "lengths": [10.0], "fixed": (10.0, 12)}
        devices["mc"] = ("compensation", 1, "vss", "ib1", "vss", "vss", "capacitor")
        arrays.insert(3, {"name": "follower", "devices": ["mf"], "rows": 1, "dummy": "vss"})
        arrays.insert(4, {"name": "compensation", "devices": ["mc"], "rows": 1, "dummy": "vss"})
        bias["ib2"] = "sink"
    else:
        bias["ib2"] = "open"
    c, k = replica / 8, wide

    def shares(tail):
        node = tail / 2 * (1 + c)
        current = {"pair": tail / 16, "tail": tail / 8, "division": node / wide, "conversion": node / wide}
        if drive == "follower":
            current["follower"] = tail
        return current

    def transconductance(gm):
        return (gm["mp1"] - gm["mr1"]) / 2 * (gm["mna"] / gm["mwa"] + gm["mnb"] / gm["mwb"] * gm["mco"] / gm["mcd"])

    def gains(gm, total):
        """Gain from each signal-path device's threshold to the input."""
        return {"mp1": gm["mp1"] / (gm["mp1"] - gm["mr1"]), "mp2": gm["mp2"] / (gm["mp2"] - gm["mr2"]),
                "mr1": gm["mr1"] / (gm["mp1"] - gm["mr1"]), "mr2": gm["mr2"] / (gm["mp2"] - gm["mr2"]),
                "mna": gm["mna"] / total, "mwa": gm["mna"] / total, "mnb": gm["mnb"] / total,
                "mwb": gm["mnb"] / total, "mcd": gm["mcd"] / total, "mco": gm["mco"] / total}

    return {
        "groups": groups,
        "devices": devices,
        "arrays": arrays,
        "bias": bias,
        # ib1 is the tail current, and ib2 sinks as much through the follower
        "currents": lambda tail: {"ib1": tail, "ib2": tail if drive == "follower" else 0.0},
        "shares": shares,
        "mirrors": {"mb1": ("ib1", ["mt1", "mt2"])},
        "transconductance": transconductance,
        # current into the output node at Vid = 0, junction leakage of its diffusions included
        "output": lambda current, junction: current["mco"] - current["mna"] + junction("out"),
        "gains": gains,
        "held": {"inp": 0.5, "inn": 0.5, "out": 0.5},
        # devices meant to be off, each with the device whose current its leakage must not disturb
        "off": off,
        "c": c,
        "k": k,
        "solve": lambda point: solve(point, drive),
    }


def solve(point, drive):
    """Node voltages and branch currents at Vid = 0 with inp, inn and out at VDD/2."""
    vdd = point.vdd
    ib1, ib2 = point.bias["ib1"], point.bias.get("ib2", 0.0)
    v = {"vdd": vdd, "vss": 0.0, "inp": vdd / 2, "inn": vdd / 2, "out": vdd / 2,
         "ib1": vdd / 2, "ib2": vdd / 2, "s1": vdd - 0.1, "s2": vdd - 0.1, "na": 0.3, "nb": 0.3, "nx": vdd / 2,
         "y": 0.0}
    current = {}
    for _ in range(40):
        before = dict(v)
        # at 85 C the drain diffusions on each node leak a share of its current, up to a quarter on nx
        current["mb1"] = ib1 - point.junction("ib1", v)
        vsg = point.vgs("mb1", current["mb1"], vdd - v["ib1"], 0.0)
        if drive == "follower":
            v["ib2"] = vdd - vsg
            current["mf"] = ib2 - point.junction("ib2", v)
            v["ib1"] = v["ib2"] + point.vgs("mf", current["mf"], vdd - v["ib2"], v["ib2"])
        else:
            v["ib1"] = vdd - vsg
        current["mt1"] = point.current("mt1", vsg, vdd - v["s1"], 0.0)
        current["mt2"] = point.current("mt2", vsg, vdd - v["s2"], 0.0)
        for side, tail, pair in (("s1", "mt1", ("mp1", "mp2")), ("s2", "mt2", ("mr1", "mr2"))):
            half = (current[tail] + point.junction(side, v)) / 2
            current[pair[0]] = current[pair[1]] = half
            v[side] = vdd / 2 + point.vgs(pair[0], half, v[side] - v["na"], vdd - v[side])
        for diode, narrow, net, drain in (("mwa", "mna", "na", "out"), ("mwb", "mnb", "nb", "nx")):
            current[diode] = current["mp1"] + current["mr1"] + point.junction(net, v)
            v[net] = point.vgs(diode, current[diode], v[net], 0.0)
            current[narrow] = point.current(narrow, v[net], v[drain], 0.0)
        current["mcd"] = current["mnb"] - point.junction("nx", v)
        vsg_conversion = point.vgs("mcd", current["mcd"], vdd - v["nx"], 0.0)
        v["nx"] = vdd - vsg_conversion
        current["mco"] = point.current("mco", vsg_conversion, vdd / 2, 0.0)
    moved = max(abs(v[net] - before[net]) for net in v)
    if moved > 1e-4:
        raise EnsweakError(f"ulgm_ota: no operating point at {point.corner}, {point.temperature} C, {point.vdd} V "
                           f"(a node still moves {moved * 1e3:.2f} mV after 40 steps)")
    return v, current
