import json
import re

import pytest

from ensweak import EnsweakError, ngspice, pdk, resistors

BODY_MODELS = {"res_high_po": "rbody_model", "res_xhigh_po": "resbody"}
LONG_UM = 100.0


@pytest.fixture(scope="module")
def table(lut_folder):
    return resistors.load(lut_folder)


def card_text():
    return (pdk.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_resistors.spice").read_text()


def body_model(device):
    """tc1, tc2 and tnom of the body's .model statement, as written in the card."""
    subcircuit = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", card_text(), re.S | re.M)
    assert subcircuit, f"no subcircuit sky130_fd_pr__{device} in the card"
    statement = re.search(rf"^\.model\s+{BODY_MODELS[device]}\s+r\b(.*?)\n(?!\+)",
                          subcircuit[0] + "\n", re.S | re.M)
    assert statement, f"no .model {BODY_MODELS[device]} in sky130_fd_pr__{device}"
    text = statement[1].replace("\n+", " ")
    found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text))
    return {name: found[name].strip("{}") for name in ("tc1", "tc2", "tnom")}


@pytest.fixture(scope="module")
def coefficients(tmp_path_factory):
    """The body tc1, tc2 and tnom of each resistor, evaluated by ngspice under the tt models."""
    expressions = {(device, name): text for device in BODY_MODELS for name, text in body_model(device).items()}
    lines = ["* body temperature coefficients", *pdk.models("tt")]
    for index, text in enumerate(expressions.values()):
        lines.append(f"v{index} n{index} 0 {{{text}}}")
    lines += [".control", "op", *(f"print v(n{index})" for index in range(len(expressions))), ".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), tmp_path_factory.mktemp("coefficients"), "coefficients")
    printed = ngspice.values(text, [f"v(n{index})" for index in range(len(expressions))])
    out = {device: {} for device in BODY_MODELS}
    for index, (device, name) in enumerate(expressions):
        out[device][name] = printed[f"v(n{index})"]
    return out


def test_high_po_at_ss_matches_the_high_corner_sheet(table):
    w, l = 0.35, 100.0

    # ss: parameters_fet_ss.spice sw_polycd = 5.5e-9, parameters_res_high.spice rs = 325 + 45, head 1 + 0.125
    polycd = 5.5e-9
    sheet = 325.0 + 45.0
    head_factor = 1.0 + 0.125

    # models_resistors.spice, sky130_fd_pr__res_high_po
    body_dw = -0.001 + polycd * 2e6
    weff = w + body_dw - 0.0672 * max(0.69 - w, 0) + 2 * polycd
    leff = l + 0.247
    assert weff == pytest.approx(0.337152011) and leff == pytest.approx(100.247)

    # body tc1 0.514e-3, tc2 0.122e-5 at tnom 30 C, read at 27 C; the head has no tc
    temperature_factor = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2
    body = sheet * leff / weff * temperature_factor
    head = 345.8312 * head_factor / (weff + 0.1558)
    hand = body + head
    assert hand == pytest.approx(110634.66, abs=0.01)

    assert resistors.resistance(table, "res_high_po", "ss", 27, w, l) == pytest.approx(hand, rel=0.01)

    # tt: sw_polycd = 0, rs = 325, head factor 1 from parameters_fet_tt.spice and parameters_res_nom.spice
    weff_typical = w - 0.001 - 0.0672 * (0.69 - w)
    typical = 325.0 * leff / weff_typical * temperature_factor + 345.8312 / (weff_typical + 0.1558)
    ratio = typical / hand
    assert ratio == pytest.approx(0.90801, abs=1e-5)
    measured = resistors.resistance(table, "res_high_po", "tt", 27, w, l) / resistors.resistance(
        table, "res_high_po", "ss", 27, w, l)
    assert measured == pytest.approx(ratio, rel=0.01)


def test_body_models_are_read_from_the_card(coefficients):
    assert body_model("res_high_po") == {"tc1": "tc1sky130_fd_pr__res_generic_pobody",
                                         "tc2": "tc2sky130_fd_pr__res_generic_pobody", "tnom": "30"}
    assert body_model("res_xhigh_po") == {"tc1": "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs",
                                          "tc2": "2.7e-6", "tnom": "25"}
    assert coefficients["res_high_po"] == pytest.approx({"tc1": 0.514e-3, "tc2": 0.122e-5, "tnom": 30})
    # sheet 2000 ohm/sq at tt
    assert coefficients["res_xhigh_po"] == pytest.approx({"tc1": -2.47e-3, "tc2": 2.7e-6, "tnom": 25})


@pytest.mark.parametrize("device", [
    "res_high_po",
    pytest.param("res_xhigh_po", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: ngspice drops the tc of the voltage-dependent body of res_xhigh_po, so R(-20)/R(27) "
        "and R(85)/R(27) read 1.0000 at every width against 1.122 and 0.866 from the card "
        "(tc1 -2.47e-3/K, tc2 2.7e-6/K2, tnom 25 C)"))),
])
def test_resistance_follows_the_card_over_temperature(device, table, coefficients):
    tc1, tc2, tnom = (coefficients[device][name] for name in ("tc1", "tc2", "tnom"))

    def factor(temperature):
        return 1 + tc1 * (temperature - tnom) + tc2 * (temperature - tnom) ** 2

    misses = []
    for w in resistors.WIDTHS:
        room = resistors.resistance(table, device, "tt", 27, w, LONG_UM)
        for temperature in (-20, 85):
            expected = factor(temperature) / factor(27)
            measured = resistors.resistance(table, device, "tt", temperature, w, LONG_UM) / room
            if abs(measured / expected - 1) > 0.01:
                misses.append(f"W = {w:g} um at {temperature} C: {measured:.4f} against {expected:.4f}")
    assert not misses, "; ".join(misses)


def test_high_po_temperature_change_is_the_body_change(table, coefficients):
    # the head has no tc and is under 1 % of R at L = 100 um, so it shrinks the change by under 1 %
    tc1, tc2, tnom = (coefficients["res_high_po"][name] for name in ("tc1", "tc2", "tnom"))
    for w in resistors.WIDTHS:
        room = resistors.resistance(table, "res_high_po", "tt", 27, w, LONG_UM)
        for temperature in (-20, 85):
            expected = (tc1 * (temperature - 27) + tc2 * ((temperature - tnom) ** 2 - (27 - tnom) ** 2)) / (
                1 + tc1 * (27 - tnom) + tc2 * (27 - tnom) ** 2)
            measured = resistors.resistance(table, "res_high_po", "tt", temperature, w, LONG_UM) / room - 1
            assert 0.99 < measured / expected <= 1.0, (w, temperature, measured, expected)


def one_line_error(call):
    with pytest.raises(EnsweakError) as error:
        call()
    assert "\n" not in str(error.value)
    return str(error.value)


def test_changed_header_is_stale(table, tmp_path):
    for key, value in (("volts", 0.2), ("widths", [0.35, 0.69]), ("format", resistors.FORMAT + 1)):
        changed = json.loads(json.dumps(table))
        changed["header"][key] = value
        resistors.output(tmp_path).write_text(json.dumps(changed))
        assert "stale resistor table" in one_line_error(lambda: resistors.load(tmp_path))

    changed = json.loads(json.dumps(table))
    changed["header"]["models_sha256"]["ss"] = "0" * 64
    resistors.output(tmp_path).write_text(json.dumps(changed))
    assert "stale resistor table" in one_line_error(lambda: resistors.load(tmp_path))

    resistors.output(tmp_path).write_text(json.dumps(table))
    assert resistors.load(tmp_path) == table


@pytest.mark.parametrize("text", ['{"header": {"format": 1}, "resist', "[1, 2]", '{"header": {}}', ""])
def test_garbled_table_is_refused(text, tmp_path):
    resistors.output(tmp_path).write_text(text)
    assert "garbled resistor table" in one_line_error(lambda: resistors.load(tmp_path))


def test_missing_table_is_refused(tmp_path):
    assert "no resistor table" in one_line_error(lambda: resistors.load(tmp_path))


def test_table_body_of_the_wrong_type_is_refused(table, tmp_path):
    resistors.output(tmp_path).write_text(json.dumps({"header": table["header"], "resistors": []}))
    one_line_error(lambda: resistors.resistance(resistors.load(tmp_path), "res_high_po", "tt", 27, 0.35, 100))


@pytest.mark.parametrize("device, corner, temperature, w", [
    ("res_high_po", "tt", 27, 0.5),
    ("res_high_po", "tt", 27, 0.345),
    ("res_high_po", "tt", 25, 0.35),
    ("res_high_po", "hh", 27, 0.35),
    ("res_generic_po", "tt", 27, 0.35),
])
def test_untabulated_point_is_refused(table, device, corner, temperature, w):
    message = one_line_error(lambda: resistors.resistance(table, device, corner, temperature, w, 100))
    assert message.startswith("resistor table: no ")
