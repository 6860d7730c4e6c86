# Hand calculation of the sized OTA

The figures of `design/ulgm_ota.toml` at tt, 27 C and 1.2 V, as written by
`ensweak size ulgm_ota` on 2026-12-24, against a closed-form hand calculation
from the same currents and areas. `tests/test_sizing.py` repeats the calculation on
every run and holds the sizer within 15 % for Gm and the offset sigma and 5 %
for the current.

| Quantity | Value |
|---|---|
| tail current (ib1) | 4.688 nA |
| c, K | 1/8 (1 replica unit per 8 pair units), 6 (6 wide units per narrow unit) |
| slope factor n of the pair | 1.37, from its gm/ID plateau of 28.3 /V (W 8.96, L 2 um, VDS 0.5 V, VSB 0.2 V) |
| slope factor n of the division | 1.43, from its plateau of 27.1 /V (W 4, L 8 um, VDS 0.3 V) |
| UT | 25.87 mV |

Gm follows from the pair's current in weak inversion,
gm_in = (4.688 nA / 2) / (1.37 x 25.87 mV) = 66.2 nA/V and
Gm = gm_in (1 - c) / K = 66.2 x 0.875 / 6 = 9.65 nA/V. The sizer gives
10.00 nA/V, 3.6 % higher, since it reads gm/ID at each device's own bias and
takes the narrow device's gm over the wide one's at their own drain voltages.

The supply current is what flows in at vdd: ib1 through the reference device
(4.688 nA), the tails (4.688 x 1.125 = 5.274 nA), ib2 through the follower
(4.688 nA) and the two conversion devices (2 x 2.637 nA / 6 = 0.879 nA),
15.53 nA in all. The sizer gives 15.56 nA.

The offset sigma is the root sum of squares of each signal-path device's
sigma_VT = A_VT / sqrt(W L), times its gain to the input. A_VT is the fitted
coefficient of the mismatch fit report in `runs/` (9.961 mV um for the lvt
pfet, 3.967 for nfet_01v8, 5.503 for the hvt pfet). The narrow, wide and
conversion devices all reach the input through gm_narrow / Gm, with
gm_narrow = (2.637 nA / 6) / (1.43 x 25.87 mV) = 11.9 nA/V.

| Devices | Area each | sigma_VT | Gain to the input | Share each |
|---|---|---|---|---|
| mp1, mp2 | 573.4 um2 | 0.416 mV | 1 / (1 - c) = 1.143 | 0.475 mV |
| mr1, mr2 | 71.7 um2 | 1.177 mV | c / (1 - c) = 0.143 | 0.168 mV |
| mna, mnb | 64.0 um2 | 0.496 mV | 1.232 | 0.611 mV |
| mwa, mwb | 384.0 um2 | 0.202 mV | 1.232 | 0.249 mV |
| mcd, mco | 782.9 um2 | 0.197 mV | 1.232 | 0.242 mV |

The total is 1.22 mV; the sizer gives 1.21 mV, against the target of 2.4 mV
(80 % of the 3 mV row).
