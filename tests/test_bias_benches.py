import re

import numpy as np
import pytest

from conftest import ROOT
from ensweak import EnsweakError, benches, ngspice
from ensweak.checks import wi

POINT = ("tt", 27, 1.2)


def deck(name, point, parameters=""):
    """A bias bench on the schematics of both cells, as signoff builds it: models, temperature, supply, cells."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    cells = [line for cell in ("nano_bias", "ulgm_ota")
             for line in wi.read_cell(ROOT / "cells" / f"{cell}.spice", cell).lines]
    return "\n".join([lines[0], *wi.header(*point), parameters, *cells, *lines[1:], ""])


def test_line_sensitivity_is_the_spread_in_percent_per_volt(tmp_path):
    """The printed figure against a hand calculation from the currents that the same run wrote (R8)."""
    text = ngspice.run(deck("line", POINT), tmp_path, "line")
    printed = float(re.search(r"^sens_pct_v = (\S+)$", text, re.M)[1])
    data = np.loadtxt(tmp_path / benches.LINE_DATA)
    vdd, current = data[:, 0], data[:, 1]
    assert vdd[0] == pytest.approx(1.0) and vdd[-1] == pytest.approx(1.4)
    nominal = current[np.argmin(abs(vdd - 1.2))]
    hand = 100 * (current.max() - current.min()) / nominal / 0.4
    assert printed == pytest.approx(hand, rel=0.002)
    # ib1 flows into the bias block, some 4.7 nA at tt, 27 C
    assert 4.0e-9 < nominal < 5.5e-9


@pytest.mark.parametrize("text, reason", [
    (None, "FileNotFoundError"),
    ("[predicted]\ncopy = 4.7e-9\ncode = 8\n", "no nodes in [predicted]"),
    ("[predicted\n", "TOMLDecodeError"),
])
def test_a_bias_bench_needs_the_predicted_working_point(tmp_path, text, reason):
    design = tmp_path / "nano_bias.toml"
    if text is not None:
        design.write_text(text)
    ports = wi.read_cell(ROOT / "cells" / "nano_bias.spice", "nano_bias").ports
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        benches.line("nano_bias", ports, design, "ensweak design")
