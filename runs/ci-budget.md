# CI budget

CI must end within 60 minutes on a machine of 2 cores, and the budget keeps a
margin of a quarter, so the measured total may reach 45 minutes. Every time
below was measured once on 2026-12-24 on an 8-core machine, with the command
pinned to the cores named.

| Step | Command | Cores | Time |
|---|---|---|---|
| ngspice model load (combined library, tt, one operating point of a resistor) | `taskset -c 2 ngspice -b load.sp`, three runs | 1 | 3.49, 3.50, 3.66 s |
| layout of ulgm_ota (Magic, from the committed script) | `taskset -c 0 python3 -m ensweak gds ulgm_ota`, two runs | 1 | 0.93, 0.93 s |
| DRC of ulgm_ota (KLayout deck and Magic's full rules) | signoff, within the CI run below | 2 | 8.6 s |
| LVS of ulgm_ota | signoff, within the CI run below | 2 | 3.0 s |
| extraction of ulgm_ota | signoff, within the CI run below | 2 | 2.6 s |
| the two layout faults (a copy each, Magic, DRC or LVS) | signoff, within the CI run below | 2 | 10.2 s |
| pytest (45 tests, two of them ngspice runs) | within the CI run below | 2 | 20.6 s |
| whole CI on a clean clone with the shared folder beside it | `taskset -c 0,1 bash .ci/run` with an empty HOME | 2 | 47.9 s |

`load.sp` is a two-line deck: the kit's combined library at tt and a 1 kOhm
resistor on a 1 V source, with one `op`.

## What is not in it yet

No bench exists yet, so the 310 decks of the locked rows and the 105 reruns of
the two simulated faults are not timed. At the measured model load of 3.5 s
they cost at least 415 x 3.5 s / 2 cores = 12 minutes before any simulation
time, and each bench is timed here when it is written (`brief:ci_budget:benches`).
The lookup tables are not built yet either (`brief:luts`).
