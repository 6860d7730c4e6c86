# CI budget

CI must end within 60 minutes on a machine of 2 cores, and the budget keeps a
margin of a quarter, so the measured total may reach 45 minutes. Every time
below was measured once on 2026-12-24 on an 8-core machine, with the command
pinned to the cores named.

| Step | Command | Cores | Time |
|---|---|---|---|
| ngspice model load (combined library, tt, one operating point of a resistor) | `taskset -c 2 ngspice -b load.sp`, three runs | 1 | 3.49, 3.50, 3.66 s |
| ngspice model load (the tt section's files included one by one, as ensweak's decks do; same resistor) | `taskset -c 5 ngspice -b composed.sp`, two runs, with `load.sp` run between them at 4.15 and 4.40 s | 1 | 0.25, 0.16 s |
| lookup tables (90 device tables of six VSB values and the resistor table, from nothing) | `make luts` within the CI run below (lookup table build report in `runs/`) | 2 | 6:54 |
| Pelgrom fits (18 Monte Carlo runs of 1000 devices) | `make mismatch` within the CI run below | 2 | 0:23 |
| sizing of ulgm_ota and its views in `build/views` | `make views` within the CI run below | 2 | 3:54 |
| layout of ulgm_ota (Magic, from the committed script) | `taskset -c 0 python3 -m ensweak gds ulgm_ota`, two runs, first cut | 1 | 0.93, 0.93 s |
| DRC of ulgm_ota (KLayout deck and Magic's full rules) | signoff, within the CI run below | 2 | 10.9 s |
| LVS of ulgm_ota | signoff, within the CI run below | 2 | 4.6 s |
| extraction of ulgm_ota | signoff, within the CI run below | 2 | 4.0 s |
| wi bench, 20 runs (5 corners, -20 and 85 C, 1.0 and 1.4 V) | signoff, within the CI run below | 2 | 1.2 to 5.3 s a run, 35.6 s in all |
| offset bench, 45 runs (5 corners, 3 temperatures, 3 supplies) | signoff, within the CI run below | 2 | 2.0 to 40.8 s a run, 728 s in all |
| the spec check with both benches | signoff, within the CI run below | 2 | 390 s |
| the two layout faults (a copy each, Magic, DRC or LVS) | signoff, within the CI run below | 2 | 20.1 s |
| pytest (297 passed, 4 listed misses) | within the CI run below | 2 | 36.1 s |
| whole CI on a clean clone with the shared folder beside it, tables and fits built from nothing | `taskset -c 0,1 bash .ci/run` with an empty HOME | 2 | 18:47.1 |

`load.sp` is a two-line deck: the kit's combined library at tt and a 1 kOhm
resistor on a 1 V source, with one `op`. `composed.sp` holds the same resistor
and the same model files, included one by one as `ensweak.pdk.models("tt")`
lists them; ngspice reads them some 20 times faster than through `.lib`.
The rows of the CI run are from `report.json`, the run folders and the log,
time-stamped line by line, of the clean-clone CI run of 2026-12-24 that took
18:47.1 while four other cores of the machine ran the OTA design study. The
model-load and layout rows are from earlier runs of the same day. The offset
deck runs 201 points of a DC sweep, and at some corners ngspice falls back to
gmin stepping on many of them, which sets its longest runs.

## What is not in it yet

Only the wi and offset benches exist. The decks of the other locked rows (gm,
mc, line, startup, trim and predict) and the 105 reruns of the two simulated
faults are not timed. At the measured model load of 3.5 s they cost at least
415 x 3.5 s / 2 cores = 12 minutes before any simulation time, and each bench
is timed here when it is written (`brief:ci_budget:benches`). A bench deck
that includes the model files one by one, as signoff's header and the table
decks do, loads in about 0.2 s instead.
