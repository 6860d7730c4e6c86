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



def test_ota_netlist_is_the_committed_one():
    from conftest import ROOT
    ota = topology.load("ulgm_ota")
    assert netlist.subcircuit(ota, "ensweak netlist ulgm_ota") == (ROOT / "cells" / "ulgm_ota.spice").read_text()


def test_resistor_segments_chain_from_end_to_end_with_dummies_on_the_bulk():
    bias = topology.load("nano_bias")
    resistor = bias.resistors["r"]
    text = netlist.subcircuit(bias, "test")
    # the form in which Magic extracts the kit's resistor: two ends, the bulk and l
    lines = re.findall(rf"^x(\S+) (\S+) (\S+) (\S+) {resistor.model} l=(\S+)$", text, re.M)
    assert len(lines) == resistor.segments + 2
    assert all(float(length) == resistor.l and bulk == resistor.bulk for _, _, _, bulk, length in lines)
    dummies = [line for line in lines if line[0].startswith("dummy_")]
    assert len(dummies) == 2 and all(a == b == resistor.bulk for _, a, b, _, _ in dummies)

    links = {}
    for name, a, b, _, _ in lines:
        if name not in {dummy[0] for dummy in dummies}:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    start, end = resistor.ends
    assert len(links[start]) == len(links[end]) == 1
    # every joint links exactly two segments, so the chain runs from one end to the other
    path, net = [start], links[start][0]
    while net != end:
        assert len(links[net]) == 2
        path.append(net)
        net = next(other for other in links[net] if other != path[-2])
    assert len(path) == resistor.segments
