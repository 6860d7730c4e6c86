import dataclasses
import types

import pytest

from conftest import CASES
from ensweak import EnsweakError, topology
from ensweak.layout import magic, plan as plan_module
from ensweak.layout.plan import COLUMN_GAP, SEGMENT_PITCH, TAP_HEIGHT, TRACK_PITCH, VIA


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


def _in_columns(strip, columns, rings=None):
    """The strip cell with each array in its column, by name; arrays not named stay in column 0."""
    arrays = [dict(array, column=columns[array["name"]]) if array["name"] in columns else dict(array)
              for array in strip.arrays]
    return dataclasses.replace(strip, arrays=arrays, rings=strip.rings if rings is None else rings)


@pytest.fixture(scope="module")
def two_columns(strip):
    return plan_module.build(_in_columns(strip, {"mirror": 1, "degeneration": 1}))


def test_a_column_starts_right_of_the_one_before(two_columns):
    left = [row for row in two_columns.rows if row.column == 0]
    right = [row for row in two_columns.rows if row.column == 1]
    assert [row.array for row in left] == ["load", "start"]
    assert [row.array for row in right] == ["mirror", "degeneration"]
    edge = max([row.x1 for row in left] + [ring.outer[2] for ring in two_columns.rings if ring.column == 0])
    # the first trunk of column 1 sits the column gap and the channel's own 0.6 um past that edge
    assert min(two_columns.channels[1].values()) == pytest.approx(edge + COLUMN_GAP + 0.6)
    assert max(two_columns.channels[1].values()) < min(row.x0 for row in right)
    guard_p = next(ring for ring in two_columns.rings if ring.name == "guard_p")
    assert guard_p.column == 1 and guard_p.outer[0] > max(two_columns.channels[1].values())
    # each column is stacked from the bottom on its own, in list order
    for rows in (left, right):
        assert all(lower.top < upper.base for lower, upper in zip(rows, rows[1:]))
    assert right[0].base < left[1].base
    assert two_columns.width == pytest.approx(guard_p.outer[2] + 1.0)


def test_column_0_keeps_a_trunk_for_every_port_and_labels_them_there(strip, two_columns):
    assert two_columns.trunks is two_columns.channels[0]
    assert list(two_columns.trunks)[:len(strip.ports)] == strip.ports
    # column 1 gets the nets of its own rows that need a trunk, and no port it does not use
    assert list(two_columns.channels[1]) == ["vss", "a", "b", "nr"]
    script = magic.script(two_columns, "strip_cell.gds", "test")
    labels = [line.split() for line in script.splitlines() if line.startswith("port_label")]
    assert [words[1] for words in labels] == strip.ports
    for words in labels:
        assert float(words[3]) + 0.1 == pytest.approx(two_columns.trunks[words[1]])


def test_bridges_join_exactly_the_nets_of_two_columns(two_columns):
    shared = set(two_columns.channels[0]) & set(two_columns.channels[1])
    assert {bridge.net for bridge in two_columns.bridges} == shared == {"vss", "a", "b"}
    top = max(row.top for row in two_columns.rows)
    ys = [bridge.y for bridge in two_columns.bridges]
    assert min(ys) > top and all(b - a == pytest.approx(TRACK_PITCH) for a, b in zip(ys, ys[1:]))
    for bridge in two_columns.bridges:
        assert bridge.xs == [channel[bridge.net] for channel in two_columns.channels]
    assert two_columns.height == pytest.approx(max(ys) + TRACK_PITCH + 0.4)


def _rects(script, layer):
    return [tuple(map(float, line.split()[2:6])) for line in script.splitlines()
            if line.startswith(f"rect {layer} ")]


def test_metal3_is_drawn_in_the_bridges_only_and_only_their_trunks_reach_them(two_columns):
    script = magic.script(two_columns, "strip_cell.gds", "test")
    bridges = script.split("\n# bridges\n")[1].split("\n# trunks\n")[0]
    assert _rects(script, "metal3") == _rects(bridges, "metal3")
    assert len(_rects(script, "metal3")) == len(two_columns.bridges)
    assert len(_rects(script, "via2")) == sum(len(bridge.xs) for bridge in two_columns.bridges)
    band = min(bridge.y for bridge in two_columns.bridges) - 0.2
    trunks = script.split("\n# trunks\n")[1].split("\n# ports\n")[0]
    reaching = set()
    for x0, _, x1, y1 in _rects(trunks, "metal1"):
        if y1 > band:
            reaching.add((x0 + x1) / 2)
    joined = {round(x, 3) for bridge in two_columns.bridges for x in bridge.xs}
    assert {round(x, 3) for x in reaching} == joined


def test_a_single_column_has_no_bridge_and_no_metal3(strip):
    layout_plan = plan_module.build(strip)
    assert layout_plan.bridges == [] and layout_plan.channels == [layout_plan.trunks]
    assert "metal3" not in magic.script(layout_plan, "strip_cell.gds", "test")


def test_a_ring_tie_goes_to_the_trunk_of_its_own_column(two_columns):
    script = magic.script(two_columns, "strip_cell.gds", "test")
    guard_p = next(ring for ring in two_columns.rings if ring.name == "guard_p")
    y = guard_p.outer[1] + 0.3
    ties = [rect for rect in _rects(script, "metal2")
            if rect[1] == pytest.approx(y - 0.15) and rect[2] == pytest.approx(guard_p.outer[0] + 0.3 + VIA / 2)]
    assert [rect[0] for rect in ties] == pytest.approx([two_columns.channels[1]["vss"] - VIA / 2])


def test_a_well_merges_with_the_next_row_of_its_own_column_only(strip):
    # load split so that its two pfets end column 0 and start column 1, on one well net
    arrays = [dict(array) for array in strip.arrays if array["name"] != "load"]
    arrays = [dict(arrays[0], column=1), *arrays[1:],
              {"name": "load_a", "devices": ["m3"], "pattern": "sequence", "dummy": "vdd"},
              {"name": "load_b", "devices": ["m4"], "pattern": "sequence", "dummy": "vdd", "column": 1}]
    arrays = [arrays[-1], *arrays[:-1]]
    topo = dataclasses.replace(strip, arrays=arrays, rings=[])
    layout_plan = plan_module.build(topo)
    names = [(row.array, row.column) for row in layout_plan.rows]
    assert names.index(("load_a", 0)) + 1 == names.index(("load_b", 1))
    script = magic.script(layout_plan, "strip_cell.gds", "test")
    load_a = next(row for row in layout_plan.rows if row.array == "load_a")
    wells = [rect for rect in _rects(script, "nwell") if rect[1] == pytest.approx(load_a.tap[0] - 0.4)]
    assert len(wells) == 1 and wells[0][2] == pytest.approx(load_a.x1 + 0.4)
    assert wells[0][3] == pytest.approx(load_a.center + load_a.shape.top + 0.2)


def test_explicit_column_0_gives_the_plan_and_script_of_no_column(strip):
    plain = plan_module.build(strip)
    marked = plan_module.build(_in_columns(strip, {array["name"]: 0 for array in strip.arrays}))
    assert marked == plain
    assert magic.script(marked, "strip_cell.gds", "test") == magic.script(plain, "strip_cell.gds", "test")


def test_the_ota_plan_is_one_column_without_bridges():
    layout_plan = plan_module.build(topology.load("ulgm_ota"))
    assert {row.column for row in layout_plan.rows} == {0}
    assert layout_plan.bridges == [] and len(layout_plan.channels) == 1


def test_a_ring_over_two_columns_is_refused(strip):
    with pytest.raises(EnsweakError, match="ring 'guard_p': its arrays lie in columns 0, 1"):
        plan_module.build(_in_columns(strip, {"degeneration": 1}))


def test_a_ring_needs_its_arrays_next_to_each_other_within_the_column(strip):
    ring = [{"name": "g", "kind": "p", "net": "vss", "arrays": ["mirror", "start"]}]
    # the resistor sits between them in column 0, but not once it has a column of its own
    with pytest.raises(EnsweakError, match="must be next to each other"):
        plan_module.build(_in_columns(strip, {}, rings=ring))
    apart = plan_module.build(_in_columns(strip, {"degeneration": 1}, rings=ring))
    assert [ring.column for ring in apart.rings] == [0]
    with pytest.raises(EnsweakError, match="must be next to each other"):
        plan_module.build(_in_columns(strip, {"mirror": 1, "degeneration": 1, "start": 1}, rings=ring))


@pytest.mark.parametrize("column, reason", [
    (-1, "column -1 is not a whole number from 0 up"),
    ("1", "column '1' is not a whole number"),
    (1.0, "column 1.0 is not a whole number"),
    (True, "column True is not a whole number"),
    (None, "column None is not a whole number"),
    (2, "no array in column 1, while column 2 has some"),
])
def test_a_column_that_cannot_be_placed_is_refused(strip, column, reason):
    with pytest.raises(EnsweakError, match=reason):
        plan_module.build(_in_columns(strip, {"start": column}, rings=[]))


def test_the_highest_column_without_a_gap_is_placed(strip):
    layout_plan = plan_module.build(_in_columns(strip, {"mirror": 1, "start": 2}, rings=[]))
    assert len(layout_plan.channels) == 3
    assert [row.column for row in layout_plan.rows] == [0, 0, 1, 2]


def _strings(stack, pattern="centroid"):
    module = types.SimpleNamespace(
        NAME="strings", KIT="sky130", PORTS=["a", "b", "vdd"],
        UNITS={"p": {"device": "pfet_01v8_lvt", "w": 4.0, "l": 16.0, "stack": stack}},
        DEVICES={"m1": ("p", 2, "a", "a", "vdd", "vdd", "diode"),
                 "m2": ("p", 2, "b", "a", "vdd", "vdd", "mirror")},
        ARRAYS=[{"name": "one", "devices": ["m1", "m2"], "rows": 2, "dummy": "vdd", "pattern": pattern}])
    return topology.from_module(module, "tests/test_plan.py")


def test_a_stacked_device_is_placed_string_by_string_from_source_to_drain():
    layout_plan = plan_module.build(_strings(3))
    rows = [row for row in layout_plan.rows]
    units = [slot for row in rows for slot in row.slots if slot.device != "dummy"]
    # two strings of three units for each device
    assert sum(slot.device == "m1" for slot in units) == 6
    for row in rows:
        inner = [slot for slot in row.slots if slot.device != "dummy"]
        for start in range(0, len(inner), 3):
            string = inner[start:start + 3]
            assert len({slot.device for slot in string}) == 1
            assert string[0].nets["s"] == "vdd" and string[-1].nets["d"] in ("a", "b")
            # each joint is the drain of one unit and the source of the next
            for lower, upper in zip(string, string[1:]):
                assert lower.nets["d"] == upper.nets["s"] in row.joints


def test_joints_take_no_track_and_a_strap_joins_neighbours():
    layout_plan = plan_module.build(_strings(2))
    script = magic.script(layout_plan, "out.gds", "test")
    for row in layout_plan.rows:
        assert not set(row.sd_tracks) & row.joints
        assert set(row.sd_tracks) <= {"vdd", "a", "b"}
    straps = sum(len(row.joints) for row in layout_plan.rows)
    assert straps == 4
    # one metal1 strap a joint, between the drain stripe of a unit and the source stripe of the next
    row = next(row for row in layout_plan.rows if row.joints)
    left = next(slot for slot in row.slots if slot.nets["d"] in row.joints)
    right = row.slots[row.slots.index(left) + 1]
    x0 = left.x + row.shape.terminals()["d"][0]
    x1 = right.x + row.shape.terminals()["s"][2]
    assert any(line.startswith(f"rect metal1 {magic._f(x0)} ") and f" {magic._f(x1)} " in line
               for line in script.splitlines())


def test_a_string_of_one_is_the_plain_unit():
    single = plan_module.build(_strings(1))
    assert all(not row.joints for row in single.rows)
    assert [slot.nets for slot in single.slots] == [slot.nets for slot in plan_module.build(_mirror_p()).slots]


def _mirror_p():
    module = types.SimpleNamespace(
        NAME="strings", KIT="sky130", PORTS=["a", "b", "vdd"],
        UNITS={"p": {"device": "pfet_01v8_lvt", "w": 4.0, "l": 16.0}},
        DEVICES={"m1": ("p", 2, "a", "a", "vdd", "vdd", "diode"),
                 "m2": ("p", 2, "b", "a", "vdd", "vdd", "mirror")},
        ARRAYS=[{"name": "one", "devices": ["m1", "m2"], "rows": 2, "dummy": "vdd"}])
    return topology.from_module(module, "tests/test_plan.py")


@pytest.mark.parametrize("stack", [0, "2", 1.0])
def test_a_unit_stack_that_is_not_a_positive_integer_is_refused(stack):
    with pytest.raises(EnsweakError, match="stack"):
        _strings(stack)
