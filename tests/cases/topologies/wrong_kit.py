NAME = "wrong_kit"
KIT = "nokit"
PORTS = ["a", "b", "vss"]
UNITS = {"n": {"device": "nfet_01v8_lvt", "w": 4.0, "l": 16.0}}
DEVICES = {"m1": ("n", 2, "a", "b", "vss", "vss", "mirror")}
ARRAYS = [{"name": "one", "devices": ["m1"], "rows": 1, "dummy": "vss"}]
