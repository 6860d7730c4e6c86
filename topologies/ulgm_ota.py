"""Ultra-low-gm OTA: current division and current cancellation in weak inversion.

A pfet input pair (inp, inn) and a replica pair at a quarter of its current,
with its inputs crossed, feed the nodes na and nb, so the replica cancels a
fraction c = 1/4 of the signal current. Each node is loaded by an nfet diode,
and a narrow nfet of 1/K of its width (K = 5) carries the divided current on.
A pfet mirror turns the two narrow currents into one output current, so
Gm = gm(input device) (1 - c) / K. The sizes are the hand-sized first
cut of the report ulgm_ota first-cut sizing in runs/.
"""

NAME = "ulgm_ota"
KIT = "sky130"
PORTS = ["inp", "inn", "out", "ib1", "ib2", "vdd", "vss"]

UNITS = {
    "pair": {"device": "pfet_01v8_lvt", "w": 8.0, "l": 4.0},
    "bias": {"device": "pfet_01v8_lvt", "w": 8.0, "l": 8.0},
    # a narrow, long pfet keeps the sub-nA diode nx off zero VSG when hot
    "conversion": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 20.0},
    "division": {"device": "nfet_01v8_lvt", "w": 4.0, "l": 16.0},
}

# name: unit, units, drain, gate, source, bulk, role
DEVICES = {
    "mp1": ("pair", 8, "na", "inp", "s1", "s1", "input pair"),
    "mp2": ("pair", 8, "nb", "inn", "s1", "s1", "input pair"),
    "mr1": ("pair", 2, "na", "inn", "s2", "s2", "replica"),
    "mr2": ("pair", 2, "nb", "inp", "s2", "s2", "replica"),
    "mb1": ("bias", 2, "ib1", "ib1", "vdd", "vdd", "mirror"),
    "mt1": ("bias", 2, "s1", "ib1", "vdd", "vdd", "tail"),
    "mb2": ("bias", 4, "ib2", "ib2", "vdd", "vdd", "mirror"),
    "mt2": ("bias", 1, "s2", "ib2", "vdd", "vdd", "tail"),
    "mwa": ("division", 10, "na", "na", "vss", "vss", "wide diode"),
    "mna": ("division", 2, "out", "na", "vss", "vss", "narrow output"),
    "mwb": ("division", 10, "nb", "nb", "vss", "vss", "wide diode"),
    "mnb": ("division", 2, "nx", "nb", "vss", "vss", "narrow output"),
    "mcd": ("conversion", 4, "nx", "nx", "vdd", "vdd", "mirror"),
    "mco": ("conversion", 4, "out", "nx", "vdd", "vdd", "mirror"),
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
