import klayout.db as db
import pytest

from conftest import run_ensweak
from ensweak import EnsweakError, topology
from ensweak.checks import layout as layout_check
from ensweak.layout import plan as plan_module


@pytest.fixture(scope="module")
def ota():
    return topology.load("ulgm_ota")


def _slot(ota, array, dummy=True):
    layout_plan = plan_module.build(ota)
    return next(slot for slot in layout_plan.slots if slot.array == array and slot.dummy == dummy)


def _move_instance(gds, out, slot, dx=None):
    """Copy the GDS without the unit placed at the slot, or with it moved by dx um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    here = db.DVector(slot.x, slot.y)
    hits = [inst for inst in top.each_inst() if (inst.dcplx_trans.disp - here).length() < 1e-3]
    assert len(hits) == 1
    if dx is None:
        hits[0].delete()
    else:
        hits[0].transform(db.DTrans(dx, 0.0))
    layout.write(str(out))
    return out


def test_intact_layout_passes(ota, ota_gds):
    report = layout_check.check(ota, ota_gds)
    assert report.passed, report.text()
    # pair: 4 rows of 36 + 2; division: 4 rows of 14 + 2
    assert report.checked == 4 * 38 + 4 * 16


@pytest.mark.parametrize("array", ["pair", "division"])
def test_missing_dummy_fails(ota, ota_gds, tmp_path, array):
    slot = _slot(ota, array)
    broken = _move_instance(ota_gds, tmp_path / "ulgm_ota.gds", slot)
    report = layout_check.check(ota, broken)
    assert not report.passed
    assert [s.instance for s in report.missing] == [slot.instance]
    assert "missing dummy" in report.text()


def test_dummy_just_past_tolerance_fails(ota, ota_gds, tmp_path):
    slot = _slot(ota, "pair")
    moved = _move_instance(ota_gds, tmp_path / "ulgm_ota.gds", slot, dx=0.015)
    assert [s.instance for s in layout_check.check(ota, moved).missing] == [slot.instance]


@pytest.mark.parametrize("dx", [0.005, 0.01])
def test_dummy_inside_tolerance_passes(ota, ota_gds, tmp_path, dx):
    slot = _slot(ota, "pair")
    moved = _move_instance(ota_gds, tmp_path / "ulgm_ota.gds", slot, dx=dx)
    assert layout_check.check(ota, moved).passed


def test_missing_unit_of_the_pair_fails(ota, ota_gds, tmp_path):
    slot = _slot(ota, "pair", dummy=False)
    broken = _move_instance(ota_gds, tmp_path / "ulgm_ota.gds", slot)
    assert "missing unit" in layout_check.check(ota, broken).text()


def test_missing_gds_fails(ota, tmp_path):
    with pytest.raises(EnsweakError, match="no such GDS"):
        layout_check.check(ota, tmp_path / "absent.gds")


def test_garbled_gds_fails(ota, tmp_path):
    garbled = tmp_path / "ulgm_ota.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(EnsweakError, match="unreadable GDS"):
        layout_check.check(ota, garbled)


def test_wrong_top_cell_fails(ota, tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(EnsweakError, match="top cell is 'other'"):
        layout_check.check(ota, path)


def test_command_fails_on_a_missing_dummy(ota, ota_gds, tmp_path):
    broken = _move_instance(ota_gds, tmp_path / "ulgm_ota.gds", _slot(ota, "division"))
    result = run_ensweak("check-layout", "ulgm_ota", "--gds", str(broken))
    assert result.returncode == 1
    assert "FAIL" in result.stdout
    assert result.stderr.count("\n") == 1 and "planned units missing" in result.stderr


@pytest.mark.parametrize("line, reason", [
    ("paint bogus_layer", "Unrecognized layer"),
    ("bogus_command 1 2", "Error parsing"),
])
def test_a_magic_complaint_fails_the_build(line, reason, tmp_path):
    from conftest import ROOT
    from ensweak.layout import run_magic
    script = tmp_path / "broken.tcl"
    text = (ROOT / "layout" / "ulgm_ota.tcl").read_text()
    script.write_text(text.replace("\n# trunks\n", f"\n{line}\n# trunks\n"))
    with pytest.raises(EnsweakError, match=reason):
        run_magic(script, tmp_path / "out" / "ulgm_ota.gds")
    assert not (tmp_path / "out" / "ulgm_ota.gds").exists()
