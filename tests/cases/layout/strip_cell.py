NAME = "strip_cell"
KIT = "sky130"
PORTS = ["vdd", "vss", "a", "b", "kick"]
UNITS = {
    "n": {"device": "nfet_01v8", "w": 2.0, "l": 1.0},
    "p": {"device": "pfet_01v8", "w": 2.0, "l": 1.0},
    "native": {"device": "nfet_03v3_nvt", "w": 0.42, "l": 0.9},
}
DEVICES = {
    "m1": ("n", 1, "a", "a", "vss", "vss", "diode"),
    "m2": ("n", 3, "b", "a", "nr", "vss", "mirror"),
    "m3": ("p", 1, "a", "b", "vdd", "vdd", "load"),
    "m4": ("p", 1, "b", "b", "vdd", "vdd", "load"),
    "ms1": ("native", 1, "s1", "kick", "a", "vss", "start-up"),
    "ms2": ("native", 1, "vdd", "kick", "s1", "vss", "start-up"),
}
RESISTORS = {"r": {"device": "res_high_po", "w": 0.35, "l": 20.0, "segments": 3, "ends": ("nr", "vss"),
                   "bulk": "vss"}}
ARRAYS = [
    {"name": "load", "devices": ["m3", "m4"], "pattern": "sequence", "dummy": "vdd"},
    {"name": "mirror", "devices": ["m1", "m2"], "pattern": "sequence", "dummy": "vss", "matched": True},
    {"name": "degeneration", "resistor": "r", "dummy": "vss"},
    {"name": "start", "devices": ["ms1", "ms2"], "pattern": "sequence", "dummy": "vss"},
]
RINGS = [
    {"name": "guard_n", "kind": "n", "net": "vdd", "arrays": ["load"]},
    {"name": "guard_p", "kind": "p", "net": "vss", "arrays": ["mirror", "degeneration"]},
]
