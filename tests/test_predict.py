import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, predict, sizing

NETLIST = ROOT / "cells" / "ulgm_ota.spice"
DESIGN = ROOT / "design" / "ulgm_ota.toml"
POINT = ("sf", -20, 1.0)


def figures(**devices):
    return {"devices": {name: {"id": current, "gm_id": ratio} for name, (current, ratio) in devices.items()},
            "nodes": {}}


@pytest.fixture(scope="module")
def results(lut_folder, tmp_path_factory):
    return predict.verify("ulgm_ota", NETLIST, DESIGN, lut_folder, tmp_path_factory.mktemp("verify"))


def test_every_miss_has_its_pending_row_and_every_row_its_miss(results):
    found = {}
    for _, _, _, missed in results:
        found.update(missed)
    assert len(results) == len(sizing.GRID)
    assert set(found) == predict.pending_keys("ulgm_ota", ROOT / "signoff" / "pending")


def test_prediction_and_ngspice_share_every_device_and_node(results):
    for _, predicted, simulated, _ in results:
        assert set(predicted["devices"]) == set(simulated["devices"])
        assert set(simulated["nodes"]) <= set(predicted["nodes"])
        for net, volts in simulated["nodes"].items():
            assert predicted["nodes"][net] == pytest.approx(volts, abs=0.02)


@pytest.mark.parametrize("ratio, missed", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)])
def test_a_miss_just_past_ten_percent_in_either_sense(ratio, missed):
    predicted = figures(mp1=(ratio * 1e-9, 25.0), mt1=(1e-9, 25.0))
    simulated = figures(mp1=(1e-9, 25.0), mt1=(1e-9, 25.0))
    found = predict.misses("ulgm_ota", POINT, predicted, simulated)
    assert list(found) == (["sizing:predict:ulgm_ota/mp1/id/sf/-20/1"] if missed else [])


def test_gm_id_misses_are_keyed_apart_from_current():
    found = predict.misses("ulgm_ota", POINT, figures(mp1=(1e-9, 30.0)), figures(mp1=(1e-9, 25.0)))
    assert found == {"sizing:predict:ulgm_ota/mp1/gm_id/sf/-20/1": pytest.approx(20.0)}


@pytest.mark.parametrize("predicted, simulated, message", [
    (figures(mp1=(1e-9, 25.0), mq9=(1e-9, 25.0)), figures(mp1=(1e-9, 25.0)), "mq9 is predicted but not in the netlist"),
    (figures(mp1=(1e-9, 25.0)), figures(mp1=(1e-9, 25.0), mq9=(1e-9, 25.0)), "mq9 is in the netlist but not predicted"),
])
def test_a_device_the_predictor_cannot_match_fails(predicted, simulated, message):
    with pytest.raises(EnsweakError, match=message) as error:
        predict.misses("ulgm_ota", POINT, predicted, simulated)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("instance", ["X14", "xmp1", "mp1_3"])
def test_an_instance_that_names_no_device_fails(instance):
    with pytest.raises(EnsweakError, match=rf"instance {instance} is not a unit of a named device"):
        predict.device_of(instance)


def test_a_garbled_netlist_fails_with_one_line(tmp_path):
    netlist = tmp_path / "ulgm_ota.spice"
    netlist.write_text(NETLIST.read_text().replace("xmp1_0 ", "xmp1_0 na ", 1))
    with pytest.raises(EnsweakError) as error:
        predict.simulate(netlist, "ulgm_ota", DESIGN, POINT, tmp_path / "work")
    assert "\n" not in str(error.value)


def test_a_missing_table_fails_with_one_line(tmp_path):
    with pytest.raises(EnsweakError, match=r"no (such|junction) table; run `ensweak luts`"):
        predict.verify("ulgm_ota", NETLIST, DESIGN, tmp_path / "luts", tmp_path / "work", jobs=1)


def test_rows_are_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("sizing:predict:ulgm_ota/mp1/id/sf/-20/1  12.0 % high\nsizing:predict:other/mp1/id/sf/-20/1  x\n"
                    "brief:predict  the predictor\n")
    assert predict.pending_keys("ulgm_ota", path) == {"sizing:predict:ulgm_ota/mp1/id/sf/-20/1"}
    with pytest.raises(EnsweakError, match="no pending list"):
        predict.pending_keys("ulgm_ota", tmp_path / "missing")


def test_a_strings_gm_id_is_not_compared_but_its_id_is():
    predicted = {"devices": {"m4": {"id": 1.0e-8, "gm_id": 20.0}, "m1": {"id": 2.0e-8, "gm_id": 25.0}}}
    simulated = {"devices": {"m4": {"id": 1.1e-8, "gm_id": None}, "m1": {"id": 2.0e-8, "gm_id": 24.0}}}
    found = predict.errors(predicted, simulated)
    assert set(found) == {("m4", "id"), ("m1", "id"), ("m1", "gm_id")}
    assert found[("m4", "id")] == pytest.approx(100 * (1.0 / 1.1 - 1))
