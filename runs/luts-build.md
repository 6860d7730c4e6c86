# Building the lookup tables

The whole set is 90 device tables (six devices, five corners, three
temperatures) and the resistor table, and then the 18 Monte Carlo runs of the
Pelgrom fits. Each was built from nothing into a scratch folder on 2026-12-24,
on the 8-core machine of the session, with ngspice 45 on one thread a run. The
first four rows are from the grid of four VSB values (0 to 0.4 V). The grid
has since grown to six (0 to 0.8 V), because the input pair's wells sit on vdd
and its VSB reaches VDD/2 less its VSG, and the last two rows are from the
clean-clone CI run of that grid, with its log's time stamps.

| Step | Command | Cores | Wall time |
|---|---|---|---|
| tables, four VSB | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 luts` | 2 | 5:54.7 |
| Pelgrom fits | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 mismatch` | 2 | 0:26.6 |
| tables, four VSB | `python3 -m ensweak --build /tmp/bench8 luts` | 8 | 1:37.9 |
| Pelgrom fits | `python3 -m ensweak --build /tmp/bench8 mismatch` | 8 | 0:07.7 |
| tables, all current | `python3 -m ensweak --build /tmp/bench8 luts` again | 8 | 0:00.7 |
| tables and resistors, six VSB | `make luts` within `taskset -c 0,1 bash .ci/run` | 2 | 6:54 |
| Pelgrom fits | `make mismatch` within the same run | 2 | 0:23 |

The plan's target is 10 minutes on 2 cores, which the 7 minutes 17 seconds
of tables and fits of the six-VSB grid meet. On 2 cores a table of that grid
took 9.1 s of one core on average (411 s by 2 cores over 90 tables). Its deck
holds one device for each W and L of the table (75 for an lvt nfet) and runs
48 DC sweeps and 255 noise points. The two four-VSB builds gave the same
Pelgrom fits to the last digit. The six-VSB tables take 1.2 GB in `build/luts` (`du -sh` after the CI run).

The plot `runs/luts-gmid.png` shows gm/ID against ID/W of every device at tt,
27 C, VDS = 0.5 V and VSB = 0 for the least, 1, 4 and the largest L. It is
written by `python3 runs/luts-gmid.py` from the tables in `build/luts`.
