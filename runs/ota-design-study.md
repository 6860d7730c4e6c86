# OTA design study

The OTA keeps the method of the research summary: an lvt pfet input pair, a
replica pair with crossed inputs at a fraction c of the tail current, nfet
diodes at na and nb with narrow devices that mirror 1/K of their current, and a
pfet mirror that turns the two narrow currents into one output, so
Gm = gm_in (1 - c) / K. Five arrangements of it were sized by `ensweak size`
from the same spec file and tables, and every one the sizer accepted was
simulated in ngspice at all 45 points of the grid. Arrangement A is the
committed design.

| Key | Tail gate drive | Flavours of tail, division, conversion | c, K | ib1, ib2 |
|---|---|---|---|---|
| A | nfet follower on ib1 drives the gate line (the ib2 pin), capacitor on ib1 | chosen by the sizer: hvt, nfet_01v8, hvt | 1/8, 6 | both sunk |
| B | reference device diode-connected on ib1 | chosen by the sizer: hvt, nfet_01v8, hvt | 1/8, 6 | ib1 sunk, ib2 unused |
| C | as A | chosen by the sizer: hvt, nfet_01v8, hvt | 1/4, 5 | both sunk |
| D | as A | division held to nfet_01v8_lvt | 1/8, 6 | both sunk |
| E | as A | tail and conversion held to pfet_01v8_lvt, as in the first cut | 1/8, 6 | both sunk |

The arrangements are options of `topologies/ulgm_ota.py`. Every figure below
comes from one run of `python3 runs/ota-design-study.py` on 2026-12-24, which
sizes each arrangement into `build/study/KEY` and simulates its schematic
netlist with the measure of the wi bench and the deck of the offset bench (with
Gm and the supply current added), ib1 and ib2 fed by ideal sinks at the
sizing's currents.

## Results

Predicted figures are the sizer's, from the tables. Simulated figures are the
worst over the grid, except Gm, which is at tt, 27 C, 1.2 V. The supply
sensitivity of Gm is 100 (Gm(1.4 V) - Gm(1.0 V)) / (Gm(1.2 V) x 0.4 V), the
definition of the spec file, and the headroom is VDS - 4 UT at 1.0 V.

| Key | Least gm/ID ratio, predicted | simulated | Least headroom, simulated | Tail mirror error at 85 C | Offset sigma, predicted | Systematic offset, predicted | simulated | Gm supply sensitivity, predicted | simulated | Gm at tt, simulated | Supply current | Gate area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 0.940 (mb1, ss, -20 C, 1.4 V) | 0.939 (mb1, sf, -20 C, 1.4 V) | +22 mV (mt2, sf, -20 C) | 2.06 % (fs, 1.4 V) | 1.21 mV | +1.88 mV | +1.91 mV (sf, -20 C, 1.0 V) | 20.5 %/V | 21.0 %/V (sf, -20 C) | 9.84 nA/V | 15.7 nA | 6,570 um2 |
| B | 0.940 (mt1, sf, -20 C, 1.0 V) | 0.939 (mb1, sf, -20 C, 1.4 V) | +22 mV (mt1, sf, -20 C) | 1.01 % (sf, 1.0 V) | 1.26 mV | +2.03 mV | +2.07 mV (sf, -20 C, 1.0 V) | 20.1 %/V | 20.6 %/V (sf, -20 C) | 9.84 nA/V | 11.1 nA | 4,606 um2 |
| C | 0.952 (mp1, fs, -20 C, 1.0 V) | 0.955 (mp1, fs, -20 C, 1.0 V) | +23 mV (mt1, sf, -20 C) | 1.95 % (fs, 1.4 V) | 1.29 mV | +2.42 mV | +2.46 mV (sf, -20 C, 1.0 V) | 20.4 %/V | 20.9 %/V (sf, -20 C) | 9.84 nA/V | 16.3 nA | 12,923 um2 |
| D | refused: the wide diode mwa has 112.1 mV of VDS at sf, 85 C, 1.0 V, 9.2 % under 4 UT | | | | | | | | | | | |
| E | refused: the tail copies ib1 with +42.6 % of error at ss, 85 C, 1.4 V | | | | | | | | | | | |

The supply current counts every current drawn at vdd, ib1 and ib2 included.
The prediction agrees with ngspice within 0.003 on the gm/ID ratio, 0.04 mV on
the systematic offset, 0.5 %/V on the supply sensitivity and 1.6 % on Gm, and
the sized Gm reads 9.84 nA/V against its target of 10 nA/V.

All three accepted arrangements meet weak_inversion (0.916) with a ratio of
0.939 or more and the systematic offset row (+/-3 mV) with 0.5 mV or more to
spare, and all keep the offset sigma near half of its 2.4 mV target. None
meets the 20 %/V target for the supply sensitivity of Gm: the least is
20.6 %/V, inside the budget of 24 %/V from which the target was set, and the
miss is listed in `signoff/pending`.

## Choice

D shows why the division is nfet_01v8: the lvt nfet's diode needs about
1 nA per square to stand 4 UT above vss when hot, and at the density its own
weak-inversion limit allows when cold it falls 9 % short at sf, 85 C. E shows
the first cut's failure again: lvt pfets with their source on vdd leak so
much at 85 C that the tail copy is 43 % high, and the sizer refuses it.

C, with c = 1/4, reaches the same Gm with K = 5. Its systematic offset, which
grows with (1 + c)/(1 - c), is 2.46 mV, 0.55 mV more than A's and 0.54 mV
from the row, and the sizer's best design for it has twice the gate area of A.
c = 1/8 keeps cancellation at a small cost.

B drops the follower and its capacitor, and it is smaller and draws 4.6 nA
less. Its ib1 pin, however, sits one hvt VSG under vdd, 0.14 V above vss at
sf, -20 C and 1.0 V against 0.43 V in A (sizer's prediction), and it moves
volt for volt with the supply. The bias block could then sink ib1 only through
an uncascoded copy, whose current would follow the supply through its drain
voltage (12 to 19 %/V for weak-inversion nfets, OTA feasibility study, section
Mirror accuracy, offset and Gm), on top of the 20.6 %/V of the OTA itself. A keeps room for a cascoded sink on ib1, and ib2 only biases
the follower, so its accuracy hardly matters. A is the committed design.

## The follower loop

The gate line of A carries the gates of the reference device and the two tails,
about 1,600 um2, and the follower drives it with 4.7 nA, so the loop through
mb1's drain (ib1) and the follower has two low poles. `python3
runs/ota-follower-loop.py` runs, at every corner, at -20 and 85 C and at 1.0
and 1.4 V, an AC current into ib1 with the line's response read for peaking, a
10 % step of ib1 at 1 ms, and two start-ups with ib1 and ib2 rising from zero
0.5 ms apart in either order.

Without a capacitor on ib1 (the committed netlist with the capacitor's units
removed, four points run) the line overshoots the step by 76 to 83 % and
settles within 1 % in 1.0 to 2.4 ms, with its response peaking 10 to 30 times
over its low-frequency value. An ideal capacitor on ib1 of an earlier sizing
left 25 % of overshoot at 2 pF, 7 % at 5 pF and none at 10 pF. The design
takes 12 lvt nfets of 10/10 um with their gates on ib1 and drain, source and
bulk on vss, 6.5 pF or more at 0.45 V (5.4 fF/um2 in the tables at sf, -20 C),
about the lowest voltage that ib1 sees. With it the worst of the 20 points,
on the schematic with ib1 and ib2 on ideal sinks at the sizing currents, is:

| Figure | Worst | Where |
|---|---|---|
| peaking of the line's response | 1.000 (none) | every point |
| overshoot of a 10 % step up of ib1 | 0.5 % | sf, -20 C, 1.0 V |
| settling within 1 % of the step up | 259 us | 85 C, 1.4 V |
| start-up, ib1 first | 773 us after ib2 rises | sf, -20 C, 1.0 V |
| start-up, ib2 first | 1,197 us after ib1 rises | sf, -20 C, 1.0 V |

The start-up time runs from the later of the two bias currents until the line
stays within 1 mV of its final value, and the line starts in either order.
These figures hold in the conditions above only; the reference manual, section
The OTA, says where the extracted OTA fed by nano_bias falls outside them.

## On the extracted OTA

The sign-off run of 2026-12-24 on the extracted layout of A reads a least gm/ID
ratio of 0.9388 (mb1, sf, -20 C, 1.4 V) on the wi bench and a systematic offset
from -1.53 mV (fs, 85 C, 1.4 V) to +1.91 mV (sf, -20 C, 1.0 V) on the offset
bench, close to the schematic's 0.939 and +1.91 mV above.

## Not run

- Sourced bias currents (the feasibility study's b and g) and cascoded output
  paths, which would lower the supply sensitivity of Gm and the offset at
  c = 1/4. The sizer's topology has no option for either yet.
- Monte Carlo of any arrangement, noise, linear range and AC gain.
- The follower loop with the real bias block, a step down of ib1, and the
  uncompensated loop at the other 16 points.
