import pytest

from ensweak import EnsweakError, topology
from ensweak.layout.arrays import DUMMY, centroid, common_centroid, in_order, interleave, pattern_of, with_dummies


@pytest.mark.parametrize("counts, rows", [
    ({"a": 8, "b": 8}, 2),
    ({"a": 6, "b": 2}, 2),
    ({"b": 2, "a": 6}, 2),
    ({"a": 10, "n": 2, "b": 10, "m": 2}, 4),
    ({"m": 2, "b": 10, "n": 2, "a": 10}, 4),
    ({"a": 2, "b": 2, "c": 4, "d": 1}, 1),
    ({"d": 1, "c": 4, "b": 2, "a": 2}, 1),
])
def test_every_device_shares_the_array_centre(counts, rows):
    pattern = common_centroid(counts, rows)
    assert len(pattern) == rows
    assert len({len(row) for row in pattern}) == 1
    centre = ((len(pattern[0]) - 1) / 2, (rows - 1) / 2)
    for key, count in counts.items():
        assert sum(row.count(key) for row in pattern) == count
        assert centroid(pattern, key) == pytest.approx(centre)


def test_interleave_spreads_the_larger_device_evenly_in_either_order():
    for counts in ({"a": 6, "b": 2}, {"b": 2, "a": 6}):
        sequence = interleave(counts)
        positions = [i for i, key in enumerate(sequence) if key == "b"]
        assert len(positions) == 2 and positions[1] - positions[0] >= 3


def test_odd_counts_are_refused():
    with pytest.raises(EnsweakError, match="odd unit count"):
        common_centroid({"a": 3, "b": 4}, 2)
    with pytest.raises(EnsweakError, match="more than one device with an odd unit count"):
        common_centroid({"a": 3, "b": 1}, 1)
    with pytest.raises(EnsweakError, match="equal rows"):
        common_centroid({"a": 2, "b": 4}, 4)
    with pytest.raises(EnsweakError, match="one row or an even number"):
        common_centroid({"a": 2, "b": 4}, 3)


def test_dummies_frame_the_array():
    rows = with_dummies([["a", "b"], ["b", "a"]], dummy_rows=True)
    assert rows[0] == rows[-1] == [DUMMY] * 4
    assert all(row[0] == row[-1] == DUMMY for row in rows)
    assert with_dummies([["a", "b"]], dummy_rows=False) == [[DUMMY, "a", "b", DUMMY]]


def test_ota_matched_arrays_have_dummy_rows_and_row_end_dummies():
    ota = topology.load("ulgm_ota")
    matched = [array for array in ota.arrays if array.get("matched")]
    assert {array["name"] for array in matched} == {"pair", "division"}
    assert all(array.get("dummy_rows") for array in matched)


def test_a_sequence_keeps_the_listed_order_and_allows_odd_counts():
    assert in_order({"m3c": 3, "m4c": 3}) == [["m3c"] * 3 + ["m4c"] * 3]
    assert in_order({"b": 1, "a": 1}) == [["b", "a"]]
    array = {"name": "core_p", "pattern": "sequence"}
    assert with_dummies(pattern_of(array, {"m3": 1, "m4": 1}), False) == [[DUMMY, "m3", "m4", DUMMY]]


def test_pattern_of_refuses_a_sequence_of_rows_and_unknown_patterns():
    with pytest.raises(EnsweakError, match="a sequence is one row"):
        pattern_of({"name": "x", "pattern": "sequence", "rows": 2}, {"a": 2})
    with pytest.raises(EnsweakError, match="unknown pattern 'spiral'"):
        pattern_of({"name": "x", "pattern": "spiral"}, {"a": 2})
    assert pattern_of({"name": "x", "rows": 2}, {"a": 2, "b": 2}) == common_centroid({"a": 2, "b": 2}, 2)
