import shutil
import subprocess

import pytest

from ensweak import pdk


def _operating_point(tmp_path, device, length):
    deck = tmp_path / f"{device}_{length}.sp"
    deck.write_text(f"""* length probe
.lib "{pdk.model_library()}" tt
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


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_models_end_where_the_tool_stops(device, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    inside = _operating_point(tmp_path, device, pdk.device(device).l_max)
    assert "i(vd) =" in inside.stdout, inside.stdout[-2000:]
    outside = _operating_point(tmp_path, device, 20.5)
    assert "could not find a valid modelname" in outside.stdout + outside.stderr
