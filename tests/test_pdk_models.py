import shutil
import subprocess

import pytest

from ensweak import pdk


def _operating_point(tmp_path, device, length):
    deck = tmp_path / f"{device}_{length}.sp"
    models = "\n".join(pdk.models("tt"))
    deck.write_text(f"""* length probe
{models}
vg g 0 0.6
vd d 0 0.6
x1 d g 0 0 {pdk.device(device).model} w=1 l={length} nf=1
.control
op
print i(vd)
.endc
.end
""")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          env={"OMP_NUM_THREADS": "1", "PATH": shutil.os.environ["PATH"]},
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("device, below, above", [
    ("nfet_01v8_lvt", 0.145, 20.5),
    ("pfet_01v8_lvt", 0.345, 20.5),
    ("nfet_03v3_nvt", 0.495, 0.91),
    ("nfet_01v8", 0.145, 20.5),
    ("pfet_01v8", 0.145, 20.5),
    ("pfet_01v8_hvt", 0.145, 20.5),
])
def test_models_end_where_the_tool_stops(device, below, above, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    dev = pdk.device(device)
    for length in (dev.l_min, dev.l_max):
        inside = _operating_point(tmp_path, device, length)
        assert "i(vd) =" in inside.stdout, inside.stdout[-2000:]
    for length in (below, above):
        outside = _operating_point(tmp_path, device, length)
        assert "could not find a valid modelname" in outside.stdout + outside.stderr, length
