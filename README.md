# Ensweak

Ensweak sizes weak-inversion circuits on SKY130 at 1.2 V by the gm/ID method.
From a topology it writes the devices' W, L and fingers, a SPICE netlist, a
Magic Tcl layout script that draws every device with the kit's generators, and
the files that sign-off needs. It is being proved on the ultra-low-gm OTA
(ulgm_ota, 10 nA/V) and on the nanoamp bias block that feeds it.

## Set-up

    python3 -m pip install -e ".[test]"

The flow needs ngspice, Magic, Netgen and KLayout on PATH and the SKY130 kit in
`$PDK_ROOT/sky130A`. It also needs `signoff`, the sign-off command of the
project, which judges DRC, LVS, extraction and every row of the specification.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`.

## Tests

    make test

This writes fresh netlists and layout scripts into `build/views`, builds the GDS
with Magic, builds or reuses the lookup tables and mismatch coefficients, runs
pytest and then `signoff run signoff/ensweak.toml`.

## Use

| Command | Result |
|---|---|
| `make` | the lookup tables, the mismatch coefficients and `ensweak design`: `cells/CELL.spice`, `layout/CELL.tcl` and `build/layout/CELL.gds` for every cell |
| `ensweak luts` | the device tables (6 devices, 5 corners, 3 temperatures) and the resistor table in `build/luts`, keeping current ones |
| `ensweak mismatch` | the Pelgrom coefficients of every device in `build/luts/mismatch.json` |
| `ensweak layout CELL` | the layout script of one cell and its GDS |
| `ensweak gds CELL` | the GDS from the committed layout script as it stands |
| `ensweak check-layout CELL` | the GDS held to the array plan of the topology (every unit and dummy of the matched arrays) |

Topologies live in `topologies/`, generated views in `cells/` and `layout/`,
reports of runs outside CI in `runs/` and the reference manual in `doc/`.
