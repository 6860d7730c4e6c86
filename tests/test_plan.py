import dataclasses
import types

import pytest

from conftest import CASES
from ensweak import EnsweakError, topology
from ensweak.layout import plan as plan_module
from ensweak.layout.plan import SEGMENT_PITCH, TAP_HEIGHT, TRACK_PITCH, VIA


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


def test_a_track_that_does_not_fit_runs_under_the_units():
    row = plan_module.build(_mirror(1.915)).rows[0]
    bottom = row.center + row.shape.diff_bottom
    assert list(row.sd_tracks) == ["b", "vss", "a"]
    assert row.tap[1] + VIA / 2 < row.sd_tracks["b"] < bottom - VIA / 2
    assert row.sd_tracks["vss"] == pytest.approx(bottom + VIA / 2)
    assert max(row.sd_tracks.values()) + VIA / 2 <= row.center + row.shape.diff_top + 1e-9
    # the units rise by one pitch over those of a row whose tracks all fit
    fits = plan_module.build(_mirror(1.92)).rows[0]
    assert bottom - (fits.center + fits.shape.diff_bottom) == pytest.approx(TRACK_PITCH)


@pytest.fixture(scope="module")
def strip():
    return topology.load("strip_cell", CASES / "layout")


def test_a_native_row_keeps_one_track_over_its_diffusion(strip):
    row = next(row for row in plan_module.build(strip).rows if row.array == "start")
    assert row.shape.w == 0.42 and row.shape.half_width == pytest.approx(0.45 + 0.475)
    bottom = row.center + row.shape.diff_bottom
    over = [net for net, y in row.sd_tracks.items() if y > bottom]
    assert over == ["vss"]
    ys = sorted(row.sd_tracks.values())
    assert ys[0] > row.tap[0] + TAP_HEIGHT
    assert all(upper - lower >= TRACK_PITCH - 1e-9 for lower, upper in zip(ys, ys[1:]))


def test_a_resistor_is_one_stack_of_segments_between_two_dummies(strip):
    row = next(row for row in plan_module.build(strip).rows if row.kind == "resistor")
    names = [slot.instance for slot in row.slots]
    assert names == ["dummy_degeneration_0", "r_0", "r_1", "r_2", "dummy_degeneration_1"]
    assert len({slot.x for slot in row.slots}) == 1
    assert [b.y - a.y for a, b in zip(row.slots, row.slots[1:])] == pytest.approx([SEGMENT_PITCH] * 4)
    # neighbouring segments meet on one side only, so the chain turns back at each
    segments = row.slots[1:-1]
    for lower, upper in zip(segments, segments[1:]):
        shared = [side for side in (0, 1) if plan_module.ends(lower)[side] == plan_module.ends(upper)[side]]
        assert len(shared) == 1
    assert row.sd_tracks == {"nr": segments[0].y, "vss": row.slots[-1].y}


def test_rings_hold_their_own_rows_and_no_others(strip):
    layout_plan = plan_module.build(strip)
    for ring in layout_plan.rings:
        x0, y0, x1, y1 = ring.inner
        for row in layout_plan.rows:
            inside = x0 < row.x0 and row.x1 < x1 and y0 < row.base and row.top < y1
            apart = row.top < ring.outer[1] or row.base > ring.outer[3]
            assert inside if row.array in ring.arrays else apart, (ring.name, row.array)


@pytest.mark.parametrize("rings, reason", [
    ([{"name": "g", "kind": "p", "net": "vss", "arrays": ["mirror", "start"]}], "must be next to each other"),
    ([{"name": "g", "kind": "p", "net": "vss", "arrays": ["load"]}], "not on the ring's own substrate net vss"),
    ([{"name": "g", "kind": "n", "net": "vdd", "arrays": ["mirror"]}], "not on the ring's own well net vdd"),
    ([{"name": "g", "kind": "p", "net": "vss", "arrays": ["mirror"]},
      {"name": "h", "kind": "p", "net": "vss", "arrays": ["mirror", "degeneration"]}], "share rows"),
])
def test_a_ring_that_cannot_be_drawn_is_refused(strip, rings, reason):
    with pytest.raises(EnsweakError, match=reason):
        plan_module.build(dataclasses.replace(strip, rings=rings))


def test_ota_plan_places_every_unit_once():
    ota = topology.load("ulgm_ota")
    layout_plan = plan_module.build(ota)
    names = [slot.instance for slot in layout_plan.slots]
    assert len(names) == len(set(names))
    real = [slot for slot in layout_plan.slots if not slot.dummy]
    assert len(real) == sum(device.units for device in ota.devices.values())
    assert set(layout_plan.trunks) >= set(ota.ports)


@pytest.mark.parametrize("change, reason", [
    ({"w": 0.69}, "only res_high_po of W = 0.35 um is drawn"),
    ({"segments": 1}, "needs two segments or more"),
])
def test_a_resistor_that_cannot_be_drawn_is_refused(strip, change, reason):
    resistors = {"r": dataclasses.replace(strip.resistors["r"], **change)}
    with pytest.raises(EnsweakError, match=reason):
        plan_module.build(dataclasses.replace(strip, resistors=resistors))
