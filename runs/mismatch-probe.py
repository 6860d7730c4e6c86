"""Gate shift against the model's own threshold spread, at four weak-inversion densities.

    python3 runs/mismatch-probe.py    (from the project root; 400 devices a run, seed 7)
"""
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ensweak import mismatch, ngspice, pdk  # noqa: E402

SAMPLES = 400
SEED = 7
CASES = (("pfet_01v8_lvt", 4.0, 2.0), ("pfet_01v8_lvt", 1.0, 0.5), ("nfet_03v3_nvt", 1.0, 0.5))
DENSITIES = (0.01e-9, 0.1e-9, 1e-9, 10e-9)

mismatch.SAMPLES = SAMPLES
print("device W/L density_na_sq sigma_vth_mv sigma_vgs_mv ratio kit_mv")
with tempfile.TemporaryDirectory() as work:
    for name, w, l in CASES:
        instance = pdk.device(name).instance
        thresholds = " ".join(f"@m.x{index}.{instance}[vth]" for index in range(SAMPLES))
        for density in DENSITIES:
            mismatch.DENSITY_LOW = density
            deck = mismatch.deck(name, w, l, SEED)
            deck = deck.replace(".save ", f".save {thresholds} ")
            deck = deck.replace("wrdata probes.txt", f"wrdata vth.txt {thresholds}\nwrdata probes.txt")
            folder = Path(work) / f"{name}_{w:g}_{l:g}_{density:g}"
            ngspice.run(deck, folder, "probe")
            vth = ngspice.table(folder / "vth.txt", 1 + SAMPLES, 2)[0, 1:]
            gates = ngspice.table(folder / "gates.txt", 1 + SAMPLES, 2)[0, 1:]
            print(f"{name} {w:g}/{l:g} {density * 1e9:g} {vth.std(ddof=1) * 1e3:.3f} "
                  f"{gates.std(ddof=1) * 1e3:.3f} {gates.std() / vth.std():.3f} "
                  f"{pdk.kit_sigma_vt(name, w, l) * 1e3:.3f}")
