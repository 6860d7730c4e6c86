"""Ultra-low-gm OTA: current division and current cancellation in weak inversion.

A pfet input pair (inp, inn) and a replica pair of a quarter of its current with
its inputs crossed feed the nodes na and nb, so the replica cancels a fraction
c = 1/4 of the signal. Each node is loaded by an nfet diode split into a wide
part and a narrow part of ratio K = 5, and only the narrow current goes on.
A pfet mirror turns the two narrow currents into one output current, so
Gm = gm(input device) (1 - c) / K.
"""

NAME = "ulgm_ota"
KIT = "sky130"
PORTS = ["inp", "inn", "out", "ib1", "ib2", "vdd", "vss"]

# the long units keep the sub-nA diodes off zero VGS at 85 C
UNITS = {
    "p": {"device": "pfet_01v8_lvt", "w": 8.0, "l": 4.0},
    "pl": {"device": "pfet_01v8_lvt", "w": 4.0, "l": 16.0},
    "nl": {"device": "nfet_01v8_lvt", "w": 4.0, "l": 16.0},
}

# name: unit, units, drain, gate, source, bulk, role
DEVICES = {
    "mp1": ("p", 8, "na", "inp", "s1", "s1", "input pair"),
    "mp2": ("p", 8, "nb", "inn", "s1", "s1", "input pair"),
    "mr1": ("p", 2, "na", "inn", "s2", "s2", "replica"),
    "mr2": ("p", 2, "nb", "inp", "s2", "s2", "replica"),
    "mb1": ("p", 2, "ib1", "ib1", "vdd", "vdd", "mirror"),
    "mt1": ("p", 2, "s1", "ib1", "vdd", "vdd", "tail"),
    "mb2": ("p", 4, "ib2", "ib2", "vdd", "vdd", "mirror"),
    "mt2": ("p", 1, "s2", "ib2", "vdd", "vdd", "tail"),
    "mwa": ("nl", 10, "na", "na", "vss", "vss", "wide diode"),
    "mna": ("nl", 2, "out", "na", "vss", "vss", "narrow output"),
    "mwb": ("nl", 10, "nb", "nb", "vss", "vss", "wide diode"),
    "mnb": ("nl", 2, "nx", "nb", "vss", "vss", "narrow output"),
    "mcd": ("pl", 8, "nx", "nx", "vdd", "vdd", "mirror"),
    "mco": ("pl", 8, "out", "nx", "vdd", "vdd", "mirror"),
}

# arrays from the bottom of the cell up; a dummy ties all four terminals to its net
ARRAYS = [
    {"name": "division", "devices": ["mwa", "mna", "mwb", "mnb"], "rows": 4,
     "dummy": "vss", "dummy_rows": True, "matched": True},
    {"name": "conversion", "devices": ["mcd", "mco"], "rows": 4, "dummy": "vdd"},
    {"name": "bias", "devices": ["mb1", "mt1", "mb2", "mt2"], "rows": 1, "dummy": "vdd"},
    {"name": "replica", "devices": ["mr1", "mr2"], "rows": 1, "dummy": "s2"},
    {"name": "pair", "devices": ["mp1", "mp2"], "rows": 2, "dummy": "s1",
     "dummy_rows": True, "matched": True},
]
