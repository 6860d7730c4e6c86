NAME = "guard_cell"
KIT = "sky130"
PORTS = ["vdd", "vss", "a", "b", "out"]
UNITS = {
    "n": {"device": "nfet_01v8", "w": 2.0, "l": 1.0},
    "p": {"device": "pfet_01v8", "w": 2.0, "l": 1.0},
}
DEVICES = {
    "m1": ("n", 2, "a", "a", "vss", "vss", "diode"),
    "m2": ("n", 2, "b", "a", "vss", "vss", "mirror"),
    "m3": ("n", 2, "out", "b", "vss", "vss", "source"),
    "m4": ("p", 2, "out", "out", "vdd", "vdd", "load"),
}
ARRAYS = [
    {"name": "pair", "devices": ["m1", "m2"], "dummy": "vss", "matched": True},
    {"name": "tail", "devices": ["m3"], "dummy": "vss"},
    {"name": "load", "devices": ["m4"], "dummy": "vdd"},
]
RINGS = [
    {"name": "guard_p", "kind": "p", "net": "vss", "arrays": ["pair", "tail"]},
    {"name": "guard_n", "kind": "n", "net": "vdd", "arrays": ["load"]},
]
