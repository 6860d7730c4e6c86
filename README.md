# Ensweak

Ensweak sizes weak-inversion circuits on SKY130 at 1.2 V by the gm/ID method.
From a spec file, a topology and lookup tables that it builds with ngspice, it
writes the devices' flavour, W, L and unit counts with a predicted operating
point, a SPICE netlist, a Magic Tcl layout script that draws every device with
the kit's generators, and the benches that sign-off runs. It is being proved on
the ultra-low-gm OTA (ulgm_ota, 10 nA/V) and on the nanoamp bias block that
feeds it (nano_bias: a cascoded beta multiplier, a 4-bit trim of the line that
feeds four copies, and a start-up from native devices), both sized and laid
out.

## Set-up and use

    make
    make test

`make` installs the package with its Python dependencies, builds or reuses the
lookup tables and mismatch coefficients in `build/luts`, sizes the OTA into
`design/ulgm_ota.toml` and then the bias block into `design/nano_bias.toml`,
and writes the netlists, layout scripts, GDS and benches of both.
`make test` sizes both afresh and writes fresh views into `build/views`,
builds the GDS with Magic, runs pytest and then `signoff run
signoff/ensweak.toml`, and prints the 40-sample offset sigma of that run beside
the predicted one. `make mc` runs 500 mismatch samples of the OTA's offset and
the bias copies with the real bias block, then 250 samples of the trim at each
of tt, ss, sf and fs, and writes both reports to `runs/`.

The flow needs ngspice, Magic, Netgen and KLayout on PATH and the SKY130 kit in
`$PDK_ROOT/sky130A`. It also needs `signoff`, the sign-off command of the
project, which judges DRC, LVS, extraction and every row of the specification.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`.

## Commands

| Command | Result |
|---|---|
| `ensweak luts` | the device tables (6 devices, 5 corners, 3 temperatures), the resistor table and the drain junction table in `build/luts`, keeping current ones |
| `ensweak mismatch` | the Pelgrom coefficients of every device in `build/luts/mismatch.json` |
| `ensweak size CELL` | the sizing result `design/CELL.toml` from `specs/ensweak.toml`, the topology and the tables, or a refusal naming the check, device and point that fail |
| `ensweak verify CELL` | the predicted operating point beside ngspice's at every point of the grid, held to the `sizing:predict` rows of `signoff/pending` |
| `ensweak design` | `cells/CELL.spice`, `layout/CELL.tcl`, the bench decks in `benches/` and `build/layout/CELL.gds` for every cell |
| `ensweak layout CELL` | the layout script of one cell and its GDS |
| `ensweak gds CELL` | the GDS from the committed layout script as it stands |
| `ensweak check-layout CELL` | the GDS held to the array plan of the topology (every unit and dummy of the matched arrays, and every guard ring) |

Topologies live in `topologies/`, design targets in `specs/`, sizing results in
`design/`, generated views in `cells/`, `layout/` and `benches/`, reports of
runs outside CI in `runs/` and the reference manual in `doc/`.
