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
| DRC of ulgm_ota (KLayout deck and Magic's full rules) | signoff, within the CI run of 445cdcd | 2 | 14.3 s |
| LVS of ulgm_ota | signoff, within the CI run of 445cdcd | 2 | 5.6 s |
| extraction of ulgm_ota | signoff, within the CI run of 445cdcd | 2 | 4.8 s |
| wi bench, 20 runs (5 corners, -20 and 85 C, 1.0 and 1.4 V) | signoff, within the CI run of 445cdcd | 2 | 1.3 to 1.5 s a run, 27 s in all |
| predict bench, 20 runs (as wi) | signoff, within the CI run of 445cdcd | 2 | 1.2 to 1.5 s a run, 26 s in all |
| offset bench, 45 runs (5 corners, 3 temperatures, 3 supplies) | signoff, within the CI run of 445cdcd | 2 | 0.9 to 8.3 s a run, 138 s in all |
| mc bench, 80 runs (40 samples at tt, -20 and 85 C, 1.2 V) | signoff, within the CI run of 445cdcd | 2 | 0.9 to 11.5 s a run, 175 s in all |
| ac bench, 20 runs (5 corners, -20 and 85 C, 1.0 and 1.4 V) | signoff, within the CI run of 445cdcd | 2 | 0.7 to 1.1 s a run, 16 s in all |
| noise bench, 15 runs (5 corners, 3 temperatures) | signoff, within the CI run of 445cdcd | 2 | 0.6 to 1.0 s a run, 11 s in all |
| linrange bench, 15 runs with the post script (5 corners, 3 temperatures) | signoff, within the CI run of 445cdcd | 2 | 1.5 to 20.7 s a run, 88 s in all |
| the spec check with all seven benches | signoff, within the CI run of 445cdcd | 2 | 251 s |
| the two layout faults (a copy each, Magic, DRC or LVS) | signoff, within the CI run of 445cdcd | 2 | 20.7 s |
| pytest (418 passed, 4 listed misses) | within the CI run of 445cdcd | 2 | 147.7 s |
| sizing of nano_bias (45 points, 16 codes each) | `taskset -c 0,1 python3 -m ensweak --designs DIR size nano_bias`, the tree after commit 2da48a8 | 2 | 83.4 s |
| layout of nano_bias (Magic, from the committed script) | `taskset -c 0 python3 -m ensweak gds nano_bias`, the tree after commit 2da48a8 | 1 | 1.30 s |
| DRC of both cells | signoff, within the CI run of 2da48a8 | 2 | 26 s |
| LVS of both cells | signoff, within the CI run of 2da48a8 | 2 | 12 s |
| extraction of both cells | signoff, within the CI run of 2da48a8 | 2 | 10 s |
| line bench, 15 runs (5 corners, 3 temperatures, 9 supply points each) | signoff, within the CI run of 2da48a8 | 2 | 3.6 to 17.3 s a run, 147 s in all |
| startup bench, 60 runs with the post script (5 corners, -20 and 85 C, 1.0 and 1.4 V, 3 ramps) | signoff, within the CI run of 2da48a8 | 2 | 2.6 to 6.3 s a run, 222 s in all |
| the spec check with all nine benches | signoff, within the CI run of 2da48a8 | 2 | 518 s |
| the three faults (the startup_open fault reruns the startup bench's 60 runs, 2.7 to 11.3 s each) | signoff, within the CI run of 2da48a8 | 2 | 212 s |
| pytest (517 passed, 4 listed misses) | within the CI run of 2da48a8 | 2 | 182.3 s |
| gm bench, one deck at its slowest point (sf, -20 C, 1.0 V: 5 AC points, 3 of them the code search, and 2 operating points) | `taskset -c 0,1 signoff sim signoff/ensweak.toml gm -j 2 --corner sf --at vdd=1.0 --at temp=-20`, before the rest was written | 2 | 11.3 s (20.7 s with sign-off's extraction) |
| mc bench, two samples at its slowest point (tt, -20 C) | `taskset -c 2,3 signoff sim signoff/ensweak.toml mc -j 2 --samples 2 --corner tt --at temp=-20`, before the rest was written | 2 | 5.1 and 5.7 s a run, 15.5 s with extraction |
| gm bench, 45 runs (5 corners, 3 temperatures, 3 supplies) | `taskset -c 0,1 signoff sim signoff/ensweak.toml gm -j 2`, with the mc bench on two other cores | 2 | 2.4 to 14.3 s a run, 2:42 |
| copy bench, 45 runs (as gm) | `taskset -c 0,1 signoff sim signoff/ensweak.toml copy -j 2` | 2 | 1.3 to 3.2 s a run, 0:54 |
| mc bench with the bias block, 80 runs (40 samples at tt, -20 and 85 C, 1.2 V) | `taskset -c 2,3 signoff sim signoff/ensweak.toml mc -j 2`, with the gm bench on two other cores | 2 | 1.6 to 6.7 s a run, 2:36 |
| the spec check with all twelve benches | `taskset -c 2-7 signoff run signoff/ensweak.toml -j 6` of 2026-12-25 | 6 | 280 s |
| faults division_width and copy_units (division_width: 45 faulted gm runs; copy_units then on row copy3_mean: 45 faulted copy runs) | `taskset -c 0,1 signoff run signoff/ensweak.toml --only faults -j 2` of 2026-12-24, while `make mc` ran on six other cores | 2 | 1738 s in all, as it also reran the clean rows of every fault (340 runs) |
| the spec check with all twelve benches | signoff, within the CI run of 6fc277b | 2 | 781 s |
| the five faults, two at a time (mirror_finger_short 12 s, metal_spacing_cut 37 s, startup_open 183 s, division_width 343 s, copy_units on row copy3_ratio 383 s: 45 faulted gm runs, each from its patch to its last run) | signoff, within the CI run of 6fc277b | 2 | 583 s |
| pytest (584 passed, 4 listed misses) | within the CI run of 6fc277b | 2 | 255.0 s |
| lookup tables and Pelgrom fits, from nothing | within the CI run of a575084 | 2 | 6:24 |
| sizing of both cells and their views in `build/views` (nano_bias now climbs four rungs of its pfet mirrors, each step a spread of 36 devices solved both ways) | `make views` within the CI run of a575084 | 2 | 5:14 |
| pytest (699 passed, 4 listed misses) | within the CI run of a575084 | 2 | 343.2 s |
| the spec check with all twelve benches, the bias block with its matched chain | signoff, within the CI run of a575084 | 2 | 926 s |
| the five faults, two at a time (mirror_finger_short 14 s, metal_spacing_cut 43 s, startup_open 272 s: both start-up paths open, 60 startup runs; division_width 455 s; copy_units on row copy3_ratio 458 s: 45 faulted gm runs) | signoff, within the CI run of a575084 | 2 | 749 s |
| start-up bench with two OTAs as load, one deck at its slowest point (sf, -20 C, 1.0 V, 1 ms ramp), before the rest was written and before the OTA's start-up aid | `taskset -c 6,7 signoff sim signoff/ensweak.toml startup -j 1 --corner sf --at vdd=1.0 --at temp=-20 --at tramp=1e-3` of 2026-12-25 | 2 | 40.1 s with steps of 2 us, 25.0 s with steps of 5 us, sign-off's extraction included; ngspice took 9.65 s of the latter (2.2 s load, 5.9 s transient, 1.4 s operating point) |
| start-up bench with two OTAs as load, 60 runs, before the start-up aid, steps of 5 us | `taskset -c 6,7 signoff sim signoff/ensweak.toml startup -j 2` of 2026-12-25 | 2 | 6.1 to 18.4 s a run, 5:57 in all |
| start-up bench with two OTAs as load, 60 runs, with the start-up aid, steps of 10 us | signoff, within the CI run of ef7015e | 2 | 5.9 to 10.9 s a run, 230 s in all |
| faults startup_open and startup_aid, each tried on row startup_time_cold (3 runs) | signoff, within the CI run of ef7015e | 2 | 40 s and 37 s, from patch to last run |
| the spec check with all twelve benches, the start-up bench with two OTAs as load | signoff, within the CI run of ef7015e | 2 | 1086 s (gm 285 s, startup 230 s, mc 215 s, offset 68 s, copy 67 s, line 66 s, linrange 38 s, ac 8 s, noise 5 s) |
| the six faults, two at a time (mirror_finger_short 14 s, metal_spacing_cut 44 s, startup_open 40 s, startup_aid 37 s, division_width 486 s, copy_units 547 s) | signoff, within the CI run of ef7015e | 2 | 633 s |
| pytest (725 passed, 4 listed misses) | within the CI run of ef7015e | 2 | 361.7 s |
| ngspice model load, a deck of the kind of `load.sp` (the combined library at tt, one operating point of a res_high_po resistor) | `taskset -c 5 ngspice -b load.sp` and, some minutes later, `taskset -c 7 ngspice -b load.sp` on 2026-12-25, three runs each | 1 | 5.37, 6.37, 5.65 s and 5.00, 4.16, 4.23 s, against 3.49 to 3.66 s on 2026-12-24 |
| whole CI on a clean clone, commit ef7015e: the start-up bench with two OTAs as load and steps of 10 us, the aid's output as a nodeset of the system benches | `taskset -c 0,1 bash .ci/run` with an empty HOME, the other cores idle but for single decks on one or two of them | 2 | 47:32.3 |
| whole CI as above, commit 8defa9a (the start-up bench with diodes as load) rerun after that of ef7015e to compare on the machine as it was that day (spec 993 s, faults 940 s with startup_open 332 s, pytest 341.1 s) | as above, the other cores idle | 2 | 50:29.6 |
| whole CI as above, commit 75c62fb: steps of 5 us and no nodeset (spec 1347 s, faults 713 s, pytest 466 s) | as above, the other cores idle but for short runs on two of them | 2 | 57:46.0 |
| whole CI on a clean clone with the shared folder beside it, tables and fits built from nothing, the matched chain | `taskset -c 0,1 bash .ci/run` with an empty HOME, commit a575084, while `make mc` ran its trim samples on the other six cores until 07:36 and a pytest ran on two of them for five minutes | 2 | 45:23.2 |
| whole CI as above, commit 7f941f7, the other cores idle (spec 839 s, faults 713 s, pytest 290 s) | `taskset -c 0,1 bash .ci/run` with an empty HOME | 2 | 41:53.9 |
| earlier whole CI, before the matched chain | as above, commit 6fc277b, the other cores idle | 2 | 39:31.8 |
| earlier whole CI, copy_units counted on row copy3_mean | as above, commit 1cc438b | 2 | 40:57.9 |
| earlier whole CI, the bias block with the line and start-up benches | as above, commit 2da48a8 | 2 | 30:00 |
| earlier whole CI, the OTA alone | as above, commit 445cdcd | 2 | 17:25.5 |
| earlier whole CI, wi and offset benches only (offset sweep of 201 points) | as above, commit 47fe8b1 | 2 | 18:47.1 |

`load.sp` is a two-line deck: the kit's combined library at tt and a 1 kOhm
resistor on a 1 V source, with one `op`. `composed.sp` holds the same resistor
and the same model files, included one by one as `ensweak.pdk.models("tt")`
lists them; ngspice reads them some 20 times faster than through `.lib`.
The rows of the CI runs of 445cdcd, 2da48a8, 1cc438b and 6fc277b are from
their sign-off output and run folders (the time from the first to the last
file a run wrote), in clean clones on 2026-12-24 and 2026-12-25; during the
runs of 2da48a8 and 1cc438b other work ran on the machine's other cores (in
the latter a sign-off run of the copy_units fault on four cores and a pytest
on two), and during the run of 6fc277b the other six cores were idle. The
fault copy_units moved from the copy bench to the gm bench with that commit,
and the faults took 149 s more than in the run of 1cc438b; the spec check and
pytest took 49 s and 53 s less, which was not traced further (other work
shared the machine in the earlier run). The table,
fit, sizing and model-load rows are from the earlier runs of the same day and
were not measured again. Under sign-off's HSPICE compatibility (`ngbehavior=hsa`)
ngspice falls back to gmin stepping at every point of a DC sweep of the OTA,
some 0.13 s a point (27.6 s for a sweep of 201 points against 2.4 s without
that mode, measured on one core). The offset deck therefore finds the
crossing on 21 coarse points and places it on 17 fine ones, and the linrange
deck sweeps 101 points; the whole spec check fell from 390 s with two benches
to 251 s with seven. With both blocks in the deck each operating point also
starts with gmin stepping, about 1 s, so the mc deck finds the offset by a
secant search on three operating points and the gm deck finds the code in
three or four AC points, the search running at 27 C and 1.2 V inside the
run of each point of the grid.

The line bench sweeps nine supply points, because each point of a DC sweep
with two OTAs in the deck starts afresh under that mode, some 2 s a point;
its figure at fs and ss, -20 C matched a sweep of 41 points within 0.01 %/V
(schematic runs of 2026-12-24). The start-up transient takes steps of 10 us
at most: without a bound ngspice took the printing step, a hundredth of the
ramp, as its largest, and a run after a 10 us ramp took up to 60 s on a loaded
machine instead of about 5 s (start-up bench with diodes as load, 2026-12-24).

## What is not in it yet

The trim bench, which loads the codes through the co-simulated trim register,
is not written; its decks are timed when it is (`brief:ci_budget:trim`).
`make mc` runs outside CI: on 2026-12-24/25 its 500 mc samples with the bias
block took 7:36 and its 400 trim_yield samples (100 at each of tt, ss, sf and
fs) 13:30, each on six cores while other work ran on the other two.
