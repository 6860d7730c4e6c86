# Bias block: hand figures against the sizer

The sizing of 2026-12-24 (`ensweak size nano_bias`, result in `design/nano_bias.toml`,
grid in `build/design/nano_bias.json`) at tt, 27 C, 1.2 V and code 8, with the ib pins
held at the voltages that ulgm_ota gives them. ngspice figures are from
`ensweak verify nano_bias` on `cells/nano_bias.spice` of the same day.

## Reference current

The resistor is 24 segments of res_high_po, 0.35 x 138 um each, 3.318 Mohm at tt, 27 C
from the resistor table. With the same VDS on both core devices, weak-inversion currents
referred to the bulk give exp(VR / UT) = K, so VR = UT ln K.

| Estimate | VR | Iref = VR / R |
|---|---|---|
| UT ln 8, UT = 25.87 mV | 53.8 mV | 16.2 nA |
| n UT ln 8 with n = 1.45 | 78.0 mV | 23.5 nA |
| sizer, from the tables with body effect | 61.7 mV | 18.63 nA |
| ngspice, operating point of the netlist | | 18.61 nA (m1, 2 units of 9.30 nA) |

The sizer and ngspice agree within 0.1 %. Neither formula gives the current: m1 runs at
37 nA per square, towards moderate inversion, where the VGS difference of an 8:1 pair
grows beyond UT ln K. The cascodes hold m1 and m2 at nearly equal VDS (132.6 and
131.1 mV), so that term is small. The length of R is therefore set by the sizer, by
bisection on the predicted ib1 current, and not by a formula.

## DAC steps

The line current is (20 + code) / 28 of its code-8 value, so each step is 1/28 = 3.57 %
of the nominal current, code 0 gives 0.714 and code 15 gives 1.250.

| Code | 0 | 7 | 8 | 9 | 15 |
|---|---|---|---|---|---|
| hand, (20 + code) / 28 | 0.7143 | 0.9643 | 1 | 1.0357 | 1.2500 |
| sizer, tt, 27 C, 1.2 V | 0.7131 | 0.9657 | 1 | 1.0362 | 1.2526 |

Over the 45 points of the grid the sizer's steps lie between 3.41 % and 3.63 % (both at
ss, 85 C, 1.0 V), code 0 gives 0.713 at most and code 15 gives 1.252 at least. The
spread between steps comes from the units' VDS, which the cascodes hold but not exactly.

## One copy's sigma

A copy is 2 units of nfet_01v8 4.4/16 um (140.8 um2) and the line diode it mirrors is 8
units (563.2 um2). A_VT of nfet_01v8 is 3.967 mV um (Pelgrom fit in `build/luts`), and
gm/ID of both is 24.94 /V at this point.

    sigma = gm/ID sqrt(A_VT^2 / 140.8 um2 + A_VT^2 / 563.2 um2)
          = 24.94 /V x sqrt((0.3343 mV)^2 + (0.1672 mV)^2) = 0.932 %

The sizer prints 0.93 % (`copy_sigma_pct` in the sizing result). A_beta of this device
(0.049 % um) adds under 0.005 %. The simulated sigma comes with the mc bench of the bias
block and the OTA together, which is not run yet.
