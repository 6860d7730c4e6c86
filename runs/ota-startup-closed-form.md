# OTA start-up and follower loop in closed form

Three figures of ulgm_ota are worked out from the lookup tables and set beside
ngspice: the leakage of the start-up aid's pull-downs once the OTA runs, the
time that `ib2` alone needs to bring the tail's gate line down at power-up,
which the aid removes, and the poles of the follower loop, which the aid must
leave as they were. Every figure below comes from
`python3 runs/ota-startup-closed-form.py` (then named ota-startup-hand.py) on
2026-12-25 on the schematic netlists: the gate line and the loop from its run
on the tree of commit 642ace8, the leakage from its run on the tree of commit
6110159, which left the netlists as they were.

## Leakage of the aid

Once `ib1` has risen the aid's output `y` rests at vss, and each pull-down
passes its current at VGS = 0. The tables give it at the sizer's operating
point against the current of the device it joins (mf for mpd on the line,
mcd for mpx on `nx`); ngspice reads it through a zero-volt source in each
pull-down's drain, with `ib1` and `ib2` ideal sinks at the sizing's 4.69 nA.

| Corner | Temperature | Supply | mpd, tables | mpd, ngspice | of ib2, ngspice | mpx, tables | mpx, ngspice |
|---|---|---|---|---|---|---|---|
| ff | 85 C | 1.0 V | 0.022 % of mf | 1.57 pA | 0.033 % | 0.303 % of mcd | 1.58 pA |
| ff | 85 C | 1.4 V | 0.023 % of mf | 1.61 pA | 0.034 % | 0.297 % of mcd | 1.62 pA |
| fs | 85 C | 1.0 V | 0.007 % of mf | 0.85 pA | 0.018 % | 0.093 % of mcd | 0.85 pA |
| fs | 85 C | 1.4 V | 0.007 % of mf | 0.86 pA | 0.018 % | 0.091 % of mcd | 0.87 pA |

The line's pull-down leaks under 0.04 % of `ib2`, where the aid may take
1 %. The tables read half to two thirds of ngspice's leakage.

## Gate line without the start-up aid

The line carries the gates of mb1, mt1 and mt2. It starts at vdd and ends one
tail VSG below it, so the charge that `ib2` must take off it is the sum over
those gates of W times cgg of the tables integrated over VSG from 0 to the
working point (the sizer's operating point at sf, -20 C, 1.0 V with the bias
currents of code 0). That charge over the on-state `ib2` of the bench is the
closed-form time, C_line (VDD - V_line) / I_ib2.

The bench is the start-up deck of `benches/startup.sp` at sf, -20 C, 1.0 V
and a ramp of 1 ms, on the OTA drawn with option start = "none". Its time
runs from `ib2` rising through half of its on-state to the line coming within
2 % of its swing of its working point.

| VSG of the tail | Charge on the line | Mean C | ib2 | Time, closed form | ib2 at half | Line within 2 % | Time, ngspice | Ratio | Start-up time, ngspice |
|---|---|---|---|---|---|---|---|---|---|
| 846 mV | 3.35 pC | 3.96 pF | 2.666 nA | 1257 us | 192 us | 1448 us | 1255 us | 1.00 | 2000 us |

The times of `ib2` and of the line are counted from the end of the ramp. The
start-up time of the bench is its whole window: without the aid `nx`, the
conversion mirror's gate, is still coming down when the window ends.

## Follower loop with the aid

The loop runs from `ib1` through the follower to the line and back through
mb1. With C1 the capacitor on `ib1` and Cl the line, its characteristic
equation is (s C1)(s Cl + gm(mf) + gmbs(mf)) + gm(mb1) gm(mf) = 0. gm, gmbs
and cgg come from the tables at the sizer's operating point with `ib1` and
`ib2` at the sizing's 4.69 nA; the 1 % settling of a step of `ib1` follows
from the two poles. The bench is the 10 % step of `ib1` of
`runs/ota-follower-loop.py` on the OTA with its start-up aid.

| Corner | Temperature | Supply | C(ib1) | C(line) | gm(mb1) | gm(mf) | Damping | Poles, closed form | Settling to 1 %, closed form | Settling to 1 %, ngspice | Overshoot, ngspice | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -20 C | 1.0 V | 7.30 pF | 3.34 pF | 152.9 nS | 170.8 nS | 0.93 | -4847+1915j Hz, -4847-1915j Hz | 170 us | 159 us | 0.3 % | 0.93 |
| ss | 85 C | 1.0 V | 8.34 pF | 3.49 pF | 109.8 nS | 125.2 nS | 0.97 | -3363+810j Hz, -3363-810j Hz | 286 us | 251 us | 0.1 % | 0.88 |
| ff | -20 C | 1.0 V | 7.79 pF | 3.34 pF | 153.1 nS | 171.5 nS | 0.96 | -4839+1462j Hz, -4839-1462j Hz | 189 us | 171 us | 0.1 % | 0.91 |
| ff | 85 C | 1.0 V | 8.50 pF | 3.50 pF | 110.0 nS | 125.4 nS | 0.98 | -3352+720j Hz, -3352-720j Hz | 293 us | 255 us | 0.1 % | 0.87 |

The loop stays a pair of nearly critically damped poles at all four points,
and the closed-form settling lies 7 to 15 % above ngspice's. The wiring of the
extracted layout is not in either figure.
