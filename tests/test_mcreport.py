import csv
import math
import re
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, mcreport

SIM5 = ROOT / "tests" / "fixtures" / "mcreport" / "sim5"
SIM5_VALUES = {1: -0.698936, 2: 0.856191, 3: 1.13945, 4: 0.0943554, 5: 0.808351}
NOMINAL = ("tt", 27, 1.2)
BIAS_DESIGN = CASES / "mcreport" / "nano_bias.toml"
# sigma of 1 over 3 samples: chi-square with 2 degrees of freedom is 0.05064 and 7.3778 (tables)
THREE_LOW, THREE_HIGH = math.sqrt(2 / 7.3778), math.sqrt(2 / 0.05064)
SIGNOFF_ROWS = ['offset_sigma,"tt temp=-20, sigma of 40 samples",1.25,mV,layout',
                'offset_sigma,"tt temp=85, sigma of 40 samples",1.18,mV,layout']


def fixture(tmp_path):
    shutil.copytree(SIM5, tmp_path / "spec")
    return tmp_path / "spec" / "values.csv"


def signoff_values(tmp_path, rows=SIGNOFF_ROWS):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(["row,where,value,unit,netlist", *rows]) + "\n")
    return path


def chi_square_quantile(freedom, probability):
    """Quantile by bisection of the regularized lower gamma function, summed as its series."""
    shape = freedom / 2

    def lower(x):
        half = x / 2
        term = total = 1 / shape
        for step in range(1, 100_000):
            term *= half / (shape + step)
            total += term
            if term < 1e-17 * total:
                break
        return total * math.exp(-half + shape * math.log(half) - math.lgamma(shape))

    low, high = 0.0, 4.0 * freedom + 100
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if lower(middle) < probability else (low, middle)
    return (low + high) / 2


def test_spread_against_hand_calculation():
    # 1..5 mV: variance 10 / 4; chi-square with 4 degrees of freedom is 0.4844 and 11.143 (tables)
    mean, sigma, low, high = mcreport.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))
    assert low == pytest.approx(math.sqrt(2.5) * math.sqrt(4 / 11.143), rel=1e-3)
    assert high == pytest.approx(math.sqrt(2.5) * math.sqrt(4 / 0.4844), rel=1e-3)


def test_interval_against_tabulated_chi_square_at_40_samples():
    low, high = mcreport.interval(1.0, 40)
    assert low == pytest.approx(math.sqrt(39 / 58.120), rel=1e-3)
    assert high == pytest.approx(math.sqrt(39 / 23.654), rel=1e-3)


@pytest.mark.parametrize("freedom, lower_tail, upper_tail", [(39, 23.654, 58.120), (4, 0.4844, 11.143)])
def test_series_quantile_against_tables(freedom, lower_tail, upper_tail):
    assert chi_square_quantile(freedom, 0.025) == pytest.approx(lower_tail, rel=5e-3)
    assert chi_square_quantile(freedom, 0.975) == pytest.approx(upper_tail, rel=5e-3)


def test_interval_at_500_samples_against_series_quantiles():
    low, high = mcreport.interval(1.0, 500)
    assert low == pytest.approx(math.sqrt(499 / chi_square_quantile(499, 0.975)), rel=5e-3)
    assert high == pytest.approx(math.sqrt(499 / chi_square_quantile(499, 0.025)), rel=5e-3)


def test_interval_refuses_one_sample():
    with pytest.raises(EnsweakError, match="2 samples"):
        mcreport.interval(1.0, 1)


def test_samples_of_the_five_sample_run(tmp_path):
    values = mcreport.read_samples(fixture(tmp_path), *NOMINAL, 5)
    assert values == SIM5_VALUES
    mean, sigma, _, _ = mcreport.spread(values.values())
    assert mean == pytest.approx(sum(SIM5_VALUES.values()) / 5)
    assert sigma == pytest.approx(0.7441056783980969, rel=1e-12)


def test_missing_values_fail(tmp_path):
    with pytest.raises(EnsweakError, match="no values"):
        mcreport.read_samples(tmp_path / "values.csv", *NOMINAL, 5)


def test_garbled_sigma_fails(tmp_path):
    path = fixture(tmp_path)
    path.write_text(path.read_text().replace("0.7441056783980969", "1.20.6"))
    with pytest.raises(EnsweakError, match="garbled value"):
        mcreport.read_samples(path, *NOMINAL, 5)


@pytest.mark.parametrize("printed, words", [("nan", "garbled vos_mv"), ("1.14945", "does not follow")])
def test_a_sample_garbled_or_off_the_sigma_fails(tmp_path, printed, words):
    path = fixture(tmp_path)
    log = path.parent / "mc" / "tt_temp_27.0_vdd_1.2_sample_3" / "run.log"
    log.write_text(log.read_text().replace("vos_mv = 1.13945", f"vos_mv = {printed}"))
    with pytest.raises(EnsweakError, match=words):
        mcreport.read_samples(path, *NOMINAL, 5)


def test_missing_run_fails(tmp_path):
    path = fixture(tmp_path)
    shutil.rmtree(path.parent / "mc" / "tt_temp_27.0_vdd_1.2_sample_4")
    with pytest.raises(EnsweakError, match="4 runs"):
        mcreport.read_samples(path, *NOMINAL, 5)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(EnsweakError, match="fewer than the 500 asked"):
        mcreport.read_samples(fixture(tmp_path), *NOMINAL, 500)


@pytest.mark.parametrize("point", [("tt", 85, 1.2), ("tt", 27, 1.0), ("ss", 27, 1.2)])
def test_missing_point_fails(tmp_path, point):
    with pytest.raises(EnsweakError, match="no offset_sigma value"):
        mcreport.read_samples(fixture(tmp_path), *point, 5)


def test_committed_report_has_the_current_sizes():
    mcreport.check_sizes(ROOT / "runs" / "ota-offset-mc.md", ROOT / "design" / "ulgm_ota.toml")


def test_resized_report_is_detected():
    with pytest.raises(EnsweakError, match="made for pair w 9.6, but .*ulgm_ota.toml has"):
        mcreport.check_sizes(CASES / "mcreport" / "resized.md", ROOT / "design" / "ulgm_ota.toml")


def test_report_without_sizes_is_refused(tmp_path):
    report = tmp_path / "report.md"
    report.write_text("# OTA input offset over mismatch samples\n")
    with pytest.raises(EnsweakError, match="no sizes table"):
        mcreport.check_sizes(report, ROOT / "design" / "ulgm_ota.toml")


def test_runs_of_other_sizes_are_refused(tmp_path):
    sizes = mcreport.design_sizes(ROOT / "design" / "ulgm_ota.toml")
    sizes["pair"] = ("pfet_01v8_lvt", "4", "9.6", "2")
    with pytest.raises(EnsweakError, match="group pair"):
        mcreport.check_netlist(SIM5 / "mc" / "tt_temp_27.0_vdd_1.2_sample_1", sizes)


def test_prediction_at_nominal_matches_the_design(lut_folder):
    design = ROOT / "design" / "ulgm_ota.toml"
    with open(design, "rb") as stream:
        stated = tomllib.load(stream)["predicted"]["offset_sigma"]
    sigma, _ = mcreport.prediction(*NOMINAL, design, lut_folder)
    assert sigma == pytest.approx(stated, rel=0.01)


def bias_samples():
    with open(CASES / "mcreport" / "bias_samples.csv", newline="") as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        return {int(row.pop("seed")): {name: float(value) for name, value in row.items()} for row in rows}


def bias_design(tmp_path, key=None, value=None):
    """The design case, with one key of [predicted] set to a value, or left out when the value is None."""
    text = BIAS_DESIGN.read_text()
    if key is not None:
        line = re.search(rf"^{key} = .*$", text, re.M)[0]
        text = text.replace(line + "\n", "" if value is None else f"{key} = {value}\n")
    path = tmp_path / "nano_bias.toml"
    path.write_text(text)
    return path


def test_bias_sigmas_against_hand_calculation():
    found = mcreport.bias_comparison(bias_samples(), mcreport.predicted_bias_sigmas(BIAS_DESIGN))
    for key, sigma in (("core_sigma_pct", 10.0), ("copy_sigma_pct", 3.0), ("ib1_sigma_pct", 4.0)):
        assert found[key]["sigma"] == pytest.approx(sigma)
        assert found[key]["interval"] == pytest.approx((sigma * THREE_LOW, sigma * THREE_HIGH), rel=1e-3)
    assert found["core_sigma_pct"]["error"] == pytest.approx(0.099)
    assert found["copy_sigma_pct"]["error"] == pytest.approx(0.101)
    assert found["ib1_sigma_pct"]["error"] == pytest.approx(-0.0975)
    assert [found[key]["passed"] for key in found] == [True, False, True]
    assert found["copy_sigma_pct"]["verdict"].startswith("The prediction fails. The predicted sigma of ib1 against "
                                                         "the reference branch lies 10.1 % above")
    assert "9.8 % below the simulated one, within the 10 %" in found["ib1_sigma_pct"]["verdict"]


@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
@pytest.mark.parametrize("key, sigma", [("core_sigma_pct", 10.0), ("copy_sigma_pct", 3.0), ("ib1_sigma_pct", 4.0)])
def test_a_prediction_just_past_10_percent_fails(tmp_path, key, sigma, factor, passes):
    design = bias_design(tmp_path, key, f"{sigma * factor:.6f}")
    found = mcreport.bias_comparison(bias_samples(), mcreport.predicted_bias_sigmas(design))[key]
    assert found["passed"] == passes
    assert found["verdict"].startswith("The prediction fails.") != passes


@pytest.mark.parametrize("key", ["core_sigma_pct", "copy_sigma_pct", "ib1_sigma_pct"])
@pytest.mark.parametrize("value, reason", [
    (None, "no {key} in [predicted]"),
    ('"3.0"', "garbled {key} '3.0'"),
    ("true", "garbled {key} 'True'"),
    ("nan", "garbled {key} 'nan'"),
    ("0.0", "garbled {key} '0.0'"),
    ("-3.0", "garbled {key} '-3.0'"),
    ("3.0.1", "garbled sizing (TOMLDecodeError"),
])
def test_a_missing_or_garbled_predicted_sigma_fails(tmp_path, key, value, reason):
    with pytest.raises(EnsweakError, match=re.escape(reason.format(key=key))):
        mcreport.predicted_bias_sigmas(bias_design(tmp_path, key, value))


@pytest.mark.parametrize("text, reason", [(None, "no sizing"), ("[options]\n", "garbled sizing (no [predicted])")])
def test_a_bias_design_without_predictions_fails(tmp_path, text, reason):
    design = tmp_path / "nano_bias.toml"
    if text is not None:
        design.write_text(text)
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        mcreport.predicted_bias_sigmas(design)


@pytest.mark.parametrize("samples, reason", [
    ({1: {"iref_na": 20.0, "ib1_na": 5.0, "ib1_pct": 0.0}}, "2 samples or more, not 1"),
    ({1: {"iref_na": -1.0, "ib1_na": 5.0, "ib1_pct": 0.0}, 2: {"iref_na": 0.5, "ib1_na": 5.2, "ib1_pct": 1.0}},
     "positive mean"),
    ({1: {"iref_na": 20.0, "ib1_na": 5.0, "ib1_pct": 0.0}, 2: {"iref_na": 21.0, "ib1_na": 5.0, "ib1_pct": 1.0}},
     "simulated sigma of ib1 is 0"),
])
def test_bias_samples_without_a_sigma_fail(samples, reason):
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        mcreport.bias_comparison(samples, mcreport.predicted_bias_sigmas(BIAS_DESIGN))


def test_report_from_the_five_sample_run(tmp_path, lut_folder):
    out = tmp_path / "report.md"
    found = mcreport.write_report(fixture(tmp_path), out, ROOT / "design" / "ulgm_ota.toml", lut_folder, samples=5,
                                  bias_design=BIAS_DESIGN)
    text = out.read_text()
    assert text.startswith("Generated by `python3 -m ensweak.mcreport report`")
    assert found["count"] == 5 and found["worst"] == (1.13945, 3)
    assert "| Sigma, simulated | 0.7441 mV |" in text
    # the copies' sigmas are those that signoff judged over the same five samples
    assert "| copy1_match | " in text and "| 1.487 % |" in text and "| 1.642 % |" in text
    # the sigma of ib1_pct from the run logs is the one that signoff judged on row copy1_match
    assert found["bias"]["copy_sigma_pct"]["sigma"] == pytest.approx(1.4872782641117634, rel=1e-6)
    assert "| copy_sigma_pct | ib1 against the reference branch | 1.487 % |" in text
    assert "| core_sigma_pct | the reference branch (iref) | 0.714 % |" in text
    assert "| ib1_sigma_pct | ib1 | 1.868 % |" in text
    mcreport.check_sizes(out, ROOT / "design" / "ulgm_ota.toml")


@pytest.mark.parametrize("key", ["core_sigma_pct", "copy_sigma_pct", "ib1_sigma_pct"])
def test_report_without_a_predicted_sigma_fails(tmp_path, key):
    out = tmp_path / "report.md"
    with pytest.raises(EnsweakError, match=re.escape(f"no {key} in [predicted]")):
        mcreport.write_report(fixture(tmp_path), out, ROOT / "design" / "ulgm_ota.toml", samples=5,
                              bias_design=bias_design(tmp_path, key))
    assert not out.exists()


@pytest.mark.parametrize("printed, reason", [(None, "iref_na printed 0 times"), ("nan", "garbled iref_na")])
def test_report_with_a_sample_missing_or_garbling_iref_fails(tmp_path, lut_folder, printed, reason):
    path = fixture(tmp_path)
    log = path.parent / "mc" / "tt_temp_27.0_vdd_1.2_sample_2" / "run.log"
    log.write_text(log.read_text().replace("iref_na = 18.7203\n", "" if printed is None else f"iref_na = {printed}\n"))
    with pytest.raises(EnsweakError, match=reason):
        mcreport.write_report(path, tmp_path / "report.md", ROOT / "design" / "ulgm_ota.toml", lut_folder, samples=5,
                              bias_design=BIAS_DESIGN)


def test_ci_lines(tmp_path, lut_folder):
    lines = mcreport.ci_lines(signoff_values(tmp_path), ROOT / "design" / "ulgm_ota.toml", lut_folder)
    assert len(lines) == 2
    assert lines[0].startswith("offset_sigma at tt, -20 C, 1.2 V: 1.2500 mV over 40 samples")
    low, high = mcreport.interval(1.18, 40)
    assert f"95 % interval {low:.4f} to {high:.4f} mV" in lines[1]


@pytest.mark.parametrize("rows, message", [
    (SIGNOFF_ROWS[:1], "no offset_sigma value at tt, 85 C"),
    ([SIGNOFF_ROWS[0], SIGNOFF_ROWS[1].replace("1.18", "")], "garbled value"),
    ([SIGNOFF_ROWS[0], SIGNOFF_ROWS[1].replace("40 samples", "30 samples")], "fewer than the 40 asked"),
    ([SIGNOFF_ROWS[0], SIGNOFF_ROWS[1].replace("tt temp", "tt, temp")], "garbled point"),
])
def test_ci_fails_on_missing_or_garbled_values(tmp_path, rows, message):
    with pytest.raises(EnsweakError, match=message):
        mcreport.ci_lines(signoff_values(tmp_path, rows))


def test_ci_command_fails_without_values(tmp_path, capsys):
    assert mcreport.main(["ci", "--values", str(tmp_path / "values.csv")]) == 1
    assert "no values" in capsys.readouterr().err
