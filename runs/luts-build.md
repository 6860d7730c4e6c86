# Building the lookup tables

The whole set is 90 device tables (six devices, five corners, three
temperatures) and the resistor table, and then the 18 Monte Carlo runs of the
Pelgrom fits. Each was built from nothing into a scratch folder on 2026-12-24,
on the 8-core machine of the session, with ngspice 45 on one thread a run.

| Step | Command | Cores | Wall time |
|---|---|---|---|
| tables | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 luts` | 2 | 5:54.7 |
| Pelgrom fits | `taskset -c 0,1 python3 -m ensweak --build /tmp/bench2 mismatch` | 2 | 0:26.6 |
| tables | `python3 -m ensweak --build /tmp/bench8 luts` | 8 | 1:37.9 |
| Pelgrom fits | `python3 -m ensweak --build /tmp/bench8 mismatch` | 8 | 0:07.7 |
| tables, all current | `python3 -m ensweak --build /tmp/bench8 luts` again | 8 | 0:00.7 |

The plan's target is 10 minutes on 2 cores, which the 6 minutes 21 seconds
of tables and fits meet. On 2 cores a table took 7.9 s of one core on average
(354.7 s by 2 cores over 90 tables). Its deck holds one device for each W and L
of the table (75 for an lvt nfet) and runs 32 DC sweeps and 255 noise points.
The two builds gave the same Pelgrom fits to the last digit. The tables take
789 MB in `build/luts`.

The plot `runs/luts-gmid.png` shows gm/ID against ID/W of every device at tt,
27 C, VDS = 0.5 V and VSB = 0 for the least, 1, 4 and the largest L. It is
written by `python3 runs/luts-gmid.py` from the tables in `build/luts`.
