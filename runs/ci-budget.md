# CI budget

CI must end within 60 minutes on a machine of 2 cores, and the budget keeps a
margin of a quarter, so the measured total may reach 45 minutes. Every time
below was measured once on 2026-12-24 on an 8-core machine, with the command
pinned to the cores named.

| Step | Command | Cores | Time |
|---|---|---|---|
| ngspice model load (combined library, tt, one operating point of a resistor) | `taskset -c 2 ngspice -b load.sp`, three runs | 1 | 3.49, 3.50, 3.66 s |
| ngspice model load (the tt section's files included one by one, as ensweak's decks do; same resistor) | `taskset -c 5 ngspice -b composed.sp`, two runs, with `load.sp` run between them at 4.15 and 4.40 s | 1 | 0.25, 0.16 s |
| lookup tables (90 device tables and the resistor table, from nothing) | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 luts` (lookup table build report in `runs/`) | 2 | 5:54.7 |
| Pelgrom fits (18 Monte Carlo runs of 1000 devices) | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 mismatch` (same report) | 2 | 0:26.6 |
| layout of ulgm_ota (Magic, from the committed script) | `taskset -c 0 python3 -m ensweak gds ulgm_ota`, two runs | 1 | 0.93, 0.93 s |
| DRC of ulgm_ota (KLayout deck and Magic's full rules) | signoff, within the CI run below | 2 | 10.3 s |
| LVS of ulgm_ota | signoff, within the CI run below | 2 | 3.3 s |
| extraction of ulgm_ota | signoff, within the CI run below | 2 | 3.0 s |
| the two layout faults (a copy each, Magic, DRC or LVS) | signoff, within the CI run below | 2 | 14.4 s |
| pytest (178 passed, 4 listed misses) | within the CI run below | 2 | 35.6 s |
| whole CI on a clean clone with the shared folder beside it, tables and fits built from nothing | `taskset -c 0,1 bash .ci/run` with an empty HOME | 2 | 7:18.5 |

`load.sp` is a two-line deck: the kit's combined library at tt and a 1 kOhm
resistor on a 1 V source, with one `op`. `composed.sp` holds the same resistor
and the same model files, included one by one as `ensweak.pdk.models("tt")`
lists them; ngspice reads them some 20 times faster than through `.lib`.
The DRC, LVS, extraction, fault and pytest rows are from `report.json` and the log of the clean-clone CI
run of 2026-12-24 that took 7:18.5; the layout rows are from an earlier run
of the same day.

## What is not in it yet

No bench exists yet, so the 310 decks of the locked rows and the 105 reruns of
the two simulated faults are not timed. At the measured model load of 3.5 s
they cost at least 415 x 3.5 s / 2 cores = 12 minutes before any simulation
time, and each bench is timed here when it is written (`brief:ci_budget:benches`).
A bench deck that includes the model files one by one, as the table decks do,
would load in about 0.2 s instead.
