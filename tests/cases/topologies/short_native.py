NAME = "short_native"
KIT = "sky130"
PORTS = ["a", "b", "vss"]
UNITS = {"n": {"device": "nfet_03v3_nvt", "w": 1.0, "l": 0.91}}
DEVICES = {"m1": ("n", 2, "a", "b", "vss", "vss", "start-up")}
ARRAYS = [{"name": "one", "devices": ["m1"], "rows": 1, "dummy": "vss"}]
