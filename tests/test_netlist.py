import re

from ensweak import netlist, topology
from ensweak.layout import plan as plan_module


def test_each_unit_is_its_own_instance_without_m():
    ota = topology.load("ulgm_ota")
    text = netlist.subcircuit(ota, "test")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(plan_module.build(ota).slots)
    assert not any(re.search(r"\bm\s*=", line) for line in instances)
    assert text.splitlines()[1] == ".subckt ulgm_ota inp inn out ib1 ib2 vdd vss"


def test_unit_counts_follow_the_topology():
    ota = topology.load("ulgm_ota")
    text = netlist.subcircuit(ota, "test")
    for name, device in ota.devices.items():
        assert len(re.findall(rf"^x{name}_\d+ ", text, re.M)) == device.units


def test_dummies_tie_every_terminal_to_one_net():
    ota = topology.load("ulgm_ota")
    for slot in plan_module.build(ota).slots:
        if slot.dummy:
            assert len(set(slot.nets.values())) == 1, slot.instance

