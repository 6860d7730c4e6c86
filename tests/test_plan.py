import types

import pytest

from ensweak import EnsweakError, topology
from ensweak.layout import plan as plan_module


def _mirror(width):
    module = types.SimpleNamespace(
        NAME="mirror", KIT="sky130", PORTS=["a", "b", "vss"],
        UNITS={"n": {"device": "nfet_01v8_lvt", "w": width, "l": 2.0}},
        DEVICES={"m1": ("n", 2, "a", "a", "vss", "vss", "mirror"),
                 "m2": ("n", 2, "b", "a", "vss", "vss", "mirror")},
        ARRAYS=[{"name": "one", "devices": ["m1", "m2"], "rows": 1, "dummy": "vss"}])
    return topology.from_module(module, "tests/test_plan.py")


def test_tracks_that_just_fit_over_the_units_pass():
    # vss, a and b need three tracks: 0.32 um of via and two pitches of 0.8 um
    layout_plan = plan_module.build(_mirror(1.92))
    row = layout_plan.rows[0]
    assert list(row.sd_tracks) == ["vss", "a", "b"]
    top = max(row.sd_tracks.values()) + 0.16
    assert top <= row.center + row.shape.diff_top + 1e-9


def test_one_track_too_many_is_refused():
    with pytest.raises(EnsweakError, match="needs 3 source and drain tracks, and a unit of W = 1.915 um has room for 2"):
        plan_module.build(_mirror(1.915))


def test_ota_plan_places_every_unit_once():
    ota = topology.load("ulgm_ota")
    layout_plan = plan_module.build(ota)
    names = [slot.instance for slot in layout_plan.slots]
    assert len(names) == len(set(names))
    real = [slot for slot in layout_plan.slots if not slot.dummy]
    assert len(real) == sum(device.units for device in ota.devices.values())
    assert set(layout_plan.trunks) >= set(ota.ports)
