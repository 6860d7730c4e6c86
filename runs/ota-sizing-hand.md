# Hand calculation of the sized OTA

The figures of `design/ulgm_ota.toml` at tt, 27 C and 1.2 V, as written by
`ensweak size ulgm_ota` on 2026-12-24, against a calculation by hand from the
same currents and areas. `tests/test_sizing.py` repeats it on every run and
holds the sizer within 15 % for Gm and the offset sigma and 5 % for the
current.

| Quantity | Value |
|---|---|
| tail current (ib1) | 5.541 nA |
| c, K | 1/8 (2 replica units per 16 pair units), 7 (6 wide units per narrow unit) |
| slope factor n of the pair | 1.37, from its gm/ID plateau of 28.3 /V (W 7.56, L 2 um, VDS 0.5 V, VSB 0.2 V) |
| slope factor n of the division | 1.43, from its plateau of 27.1 /V (W 4, L 8 um, VDS 0.3 V) |
| UT | 25.87 mV |

Gm follows from the pair's current in weak inversion,
gm_in = (5.541 nA / 2) / (1.37 x 25.87 mV) = 78.2 nA/V and
Gm = gm_in (1 - c) / K = 78.2 x 0.875 / 7 = 9.77 nA/V. The sizer gives
10.00 nA/V, 2.3 % higher, since it reads gm/ID at the pair's own bias below
its plateau value and the division's share as gm_narrow / (gm_narrow + gm_wide).

The supply current is what flows in at vdd: ib1 through the reference device
(5.541 nA), the tails (5.541 x 1.125 = 6.234 nA), ib2 through the follower
(5.541 nA) and the two conversion devices (2 x 0.445 nA), 18.21 nA in all.
The sizer gives 18.23 nA.

The offset sigma is the root sum of squares of each signal-path device's
sigma_VT = A_VT / sqrt(W L), times its gain to the input. A_VT is the fitted
coefficient of the mismatch fit report in `runs/` (9.961 mV um for the lvt
pfet, 3.967 for nfet_01v8, 5.503 for the hvt pfet).

| Devices | Area each | sigma_VT | Gain to the input | Share each |
|---|---|---|---|---|
| mp1, mp2 | 483.8 um2 | 0.453 mV | 1 / (1 - c) = 1.143 | 0.518 mV |
| mr1, mr2 | 60.5 um2 | 1.281 mV | c / (1 - c) = 0.143 | 0.183 mV |
| mna, mnb | 64.0 um2 | 0.496 mV | gm_narrow (K - 1) / K / Gm = 1.056 | 0.524 mV |
| mwa, mwb | 384.0 um2 | 0.202 mV | as the narrow device | 0.214 mV |
| mcd, mco | 283.3 um2 | 0.327 mV | gm_narrow / Gm = 1.232 | 0.403 mV |

gm_narrow = 0.445 nA / (1.43 x 25.87 mV) = 12.0 nA/V. The total is 1.25 mV;
the sizer gives 1.26 mV, against the target of 2.4 mV (80 % of the 3 mV row).
