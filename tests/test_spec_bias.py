import tomllib

import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, spec

GOOD = CASES / "specs" / "good.toml"
LIMITS = ROOT / "signoff" / "ensweak.limits.toml"
OWN = ROOT / "signoff" / "ensweak.toml"


def variant(tmp_path, changes):
    """The good spec file with keys of [nano_bias] replaced, or removed where the value is None."""
    text = GOOD.read_text()
    head, _, body = text.partition("[nano_bias]\n")
    lines = []
    for line in body.splitlines():
        key = line.split("=")[0].strip()
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
            continue
        lines.append(line)
    lines += [f"{key} = {value}" for key, value in changes.items()
              if value is not None and not any(line.startswith(f"{key} ") for line in body.splitlines())]
    path = tmp_path / "spec.toml"
    path.write_text(head + "[nano_bias]\n" + "\n".join(lines) + "\n")
    return path


def test_committed_bias_targets_load_in_si_units():
    targets = spec.load(ROOT / "specs" / "ensweak.toml", LIMITS, OWN)["nano_bias"]
    assert targets.supply_share == pytest.approx(240e-9)
    assert targets.copy_sigma == pytest.approx(1.5)
    assert targets.line_sensitivity == pytest.approx(2.5)
    assert (targets.trim_low, targets.trim_high, targets.trim_step) == (0.80, 1.25, 4.0)


def test_spec_file_without_bias_targets_still_loads(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(GOOD.read_text().partition("[nano_bias]\n")[0])
    assert set(spec.load(path, LIMITS, OWN)) == {"ulgm_ota"}


@pytest.mark.parametrize("key, inside, past", [
    ("supply_share", '"270 nA"', '"271 nA"'),
    ("copy_sigma", '"1.99 %"', '"2 %"'),
    ("copy_error", '"1.99 %"', '"2 %"'),
    ("line_sensitivity", '"4.99 %/V"', '"5 %/V"'),
    ("vds_margin", '"4 UT"', '"3.99 UT"'),
    ("startup_leakage", '"1 %"', '"1.01 %"'),
    ("trim_low", "0.80", "0.81"),
    ("trim_high", "1.25", "1.24"),
    ("trim_step", '"4 %"', '"4.01 %"'),
])
def test_bias_target_just_past_its_bound_is_refused(tmp_path, key, inside, past):
    spec.load(variant(tmp_path, {key: inside}), LIMITS, OWN)
    path = variant(tmp_path, {key: past})
    with pytest.raises(EnsweakError) as caught:
        spec.load(path, LIMITS, OWN)
    assert str(caught.value).startswith(f"{path}: nano_bias.{key}: ")


@pytest.mark.parametrize("changes, reason", [
    ({"copy_sigma": None}, "nano_bias.copy_sigma: missing"),
    ({"gm": '"10 nA/V"'}, "nano_bias.gm: unknown key"),
    ({"trim_step": "4"}, "has no unit"),
    ({"trim_low": '"0.8"'}, "is not a plain number"),
    ({"line_sensitivity": '"2.5 %"'}, "does not parse as a number in %/V"),
])
def test_bad_bias_table_stops_with_one_line(tmp_path, changes, reason):
    with pytest.raises(EnsweakError) as caught:
        spec.load(variant(tmp_path, changes), LIMITS, OWN)
    assert reason in str(caught.value) and "\n" not in str(caught.value)


def test_supply_share_counts_the_otas_share(tmp_path):
    document = tomllib.loads(GOOD.read_text())
    ota = spec.quantity(document["ulgm_ota"]["supply_share"], "A")
    path = variant(tmp_path, {"supply_share": f'"{(300e-9 - ota) * 1e9 + 1:g} nA"'})
    with pytest.raises(EnsweakError, match="the OTA's"):
        spec.load(path, LIMITS, OWN)
