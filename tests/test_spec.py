import tomllib

import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, spec

SPECS = CASES / "specs"
LIMITS = ROOT / "signoff" / "ensweak.limits.toml"
OWN = ROOT / "signoff" / "ensweak.toml"


def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def own_file():
    return OWN


def refusal(path, limits=LIMITS, own=None):
    with pytest.raises(EnsweakError) as caught:
        spec.load(path, limits, own or own_file())
    line = str(caught.value)
    assert "\n" not in line
    return line


def test_committed_targets_load_in_si_units():
    targets = spec.load(ROOT / "specs" / "ensweak.toml", LIMITS, own_file())["ulgm_ota"]
    assert targets.gm == pytest.approx(10e-9)
    assert targets.supply_share == pytest.approx(30e-9)
    assert targets.offset_sigma == pytest.approx(0.8)
    assert targets.offset_sigma_target == pytest.approx(2.4e-3)
    assert targets.offset_systematic == pytest.approx(2.5e-3)
    assert targets.gm_supply_sensitivity == pytest.approx(20.0)
    assert targets.gmid_ratio == pytest.approx(0.935)
    assert targets.vds_margin == pytest.approx(4.0)
    assert targets.mirror_error == pytest.approx(5.0)


def test_good_case_matches_the_committed_targets():
    committed = tomllib.loads((ROOT / "specs" / "ensweak.toml").read_text())
    assert tomllib.loads((SPECS / "good.toml").read_text()) == committed
    assert spec.load(SPECS / "good.toml", LIMITS, own_file()) == spec.load(ROOT / "specs" / "ensweak.toml", LIMITS, own_file())


def test_case_copy_of_the_own_row_matches_the_signoff_row():
    assert rows(OWN)["offset_systematic"] == rows(SPECS / "own.toml")["offset_systematic"]


@pytest.mark.parametrize("case", ["inside_low", "inside_high"])
def test_targets_just_inside_every_limit_load(case):
    spec.load(SPECS / f"{case}.toml", LIMITS, own_file())


@pytest.mark.parametrize("case, key, row, bound", [
    ("gm_low", "gm", "gm_trimmed", "min"),
    ("gm_high", "gm", "gm_trimmed", "max"),
    ("supply_share_high", "supply_share", "supply_current", "max"),
    ("supply_share_zero", "supply_share", None, None),
    ("offset_sigma_high", "offset_sigma", "offset_sigma", "max"),
    ("offset_systematic_high", "offset_systematic", "offset_systematic", "max"),
    ("sensitivity_zero", "gm_supply_sensitivity", None, None),
    ("gmid_ratio_at_limit", "gmid_ratio", "weak_inversion", "min"),
    ("gmid_ratio_low", "gmid_ratio", "weak_inversion", "min"),
    ("vds_margin_low", "vds_margin", None, None),
    ("mirror_error_high", "mirror_error", None, None),
    ("mirror_error_zero", "mirror_error", None, None),
])
def test_target_just_past_its_limit_is_refused(case, key, row, bound):
    path = SPECS / f"{case}.toml"
    changed = tomllib.loads(path.read_text())["ulgm_ota"]
    good = tomllib.loads((SPECS / "good.toml").read_text())["ulgm_ota"]
    assert {name for name in good if changed[name] != good[name]} == {key}

    line = refusal(path)
    assert line.startswith(f"{path}: ulgm_ota.{key}: {changed[key]!r} ")
    if row is not None:
        limit = rows(own_file() if row == "offset_systematic" else LIMITS)[row]
        assert f"row {row} (" in line and str(limit[bound]) in line


@pytest.mark.parametrize("case, key, reason", [
    ("unknown_key", "ulgm_ota.dc_gain", "unknown key"),
    ("unknown_table", "bandgap", "unknown table"),
    ("missing_key", "ulgm_ota.vds_margin", "missing"),
    ("unit_double", "ulgm_ota.gm", "does not parse as a number in A/V"),
    ("unit_word", "ulgm_ota.gm", "does not parse as a number in A/V"),
    ("unit_wrong", "ulgm_ota.gm", "does not parse as a number in A/V"),
    ("unit_missing", "ulgm_ota.gm", "has no unit"),
    ("vds_margin_volts", "ulgm_ota.vds_margin", "does not parse as a number in UT"),
    ("garbled", "ulgm_ota", "TOML does not parse ("),
    ("absent", "ulgm_ota", "no such file"),
])
def test_bad_spec_file_stops_with_one_line(case, key, reason):
    path = SPECS / f"{case}.toml"
    line = refusal(path)
    assert line.startswith(f"{path}: {key}: ")
    assert reason in line


@pytest.mark.parametrize("limits, own, named, key, reason", [
    ("limits_without_row", None, "limits", "ulgm_ota.gm", "no [[spec]] row named 'gm_trimmed'"),
    ("absent_limits", None, "limits", "ulgm_ota.gm", "no such file"),
    (None, "limits_without_row", "own", "ulgm_ota.offset_systematic", "no [[spec]] row named 'offset_systematic'"),
    (None, "garbled", "own", "ulgm_ota.offset_systematic", "TOML does not parse"),
])
def test_bad_limits_file_stops_with_one_line(limits, own, named, key, reason):
    limits = SPECS / f"{limits}.toml" if limits else LIMITS
    own = SPECS / f"{own}.toml" if own else own_file()
    line = refusal(SPECS / "good.toml", limits, own)
    assert line.startswith(f"{limits if named == 'limits' else own}: {key}: ")
    assert reason in line


@pytest.mark.parametrize("text, unit, value", [
    ("1 fA", "A", 1e-15),
    ("1 pA", "A", 1e-12),
    ("1 nA", "A", 1e-9),
    ("1 uA", "A", 1e-6),
    ("1 \u00b5A", "A", 1e-6),
    ("1 \u03bcA", "A", 1e-6),
    ("1 mA", "A", 1e-3),
    ("1 kA", "A", 1e3),
    ("1 A", "A", 1.0),
    ("10 nA/V", "A/V", 1e-8),
    ("10nA/V", "A/V", 1e-8),
    (" 2.5e1 pA/V ", "A/V", 25e-12),
    ("-2.5 mV", "V", -2.5e-3),
    (".5 mV", "V", 0.5e-3),
    ("20 %/V", "%/V", 20.0),
    ("4 UT", "UT", 4.0),
])
def test_quantity_reads_each_prefix(text, unit, value):
    assert spec.quantity(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [
    ("10 nA/V/V", "A/V"),
    ("ten nA/V", "A/V"),
    ("10 nA", "A/V"),
    ("10 n A/V", "A/V"),
    ("10 GA", "A"),
    ("10", "A"),
    ("nA", "A"),
    ("", "A"),
    ("4 mUT", "UT"),
    ("4 ut", "UT"),
    ("20 m%/V", "%/V"),
])
def test_quantity_refuses_other_text(text, unit):
    with pytest.raises(ValueError, match="does not parse"):
        spec.quantity(text, unit)
