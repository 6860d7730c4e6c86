# ulgm_ota first-cut sizing

This is the hand sizing that `topologies/ulgm_ota.py` carries until `ensweak size`
replaces it. Every device is sized in weak inversion with gm = ID/(n UT), taking
n = 1.35 for both lvt devices and UT = 25.85 mV at 27 C, so gm/ID = 28.7 /V.

## Structure

A pfet input pair (mp1 on inp, mp2 on inn) carries the tail current I = 5 nA.
A replica pair (mr1 on inn, mr2 on inp) carries c I = 1.25 nA with its inputs
crossed, so its signal current subtracts from that of the main pair at the
nodes na and nb. Each node is loaded by an nfet diode of 10 units (mwa, mwb),
and a narrow nfet of 2 units (mna, mnb) mirrors 1/K of the node current with
K = 5. The narrow current of side a is sunk from out, and that of side b is
turned round by the pfet mirror mcd and mco and sourced into out. Both pairs sit
in their own n-well tied to their common source, which removes body effect.

| Port | Use |
|---|---|
| inp, inn | differential input |
| out | output current, positive out of the cell for inp above inn |
| ib1 | 5 nA sunk by the bias block, sets the tail of the main pair (mb1 to mt1, 1:1) |
| ib2 | 5 nA sunk by the bias block, sets the tail of the replica (mb2 to mt2, 4:1) |
| vdd, vss | supply |

## Transconductance

    gm(input device) = (I/2) gm/ID = 2.5 nA x 28.7 /V = 71.6 nA/V
    Gm = gm (1 - c) / K = 71.6 x 0.75 / 5 = 10.7 nA/V

The trim of the bias block moves I and so Gm. The 7 % above 10 nA/V is left for
the trim to take out.

## Supply current

| Branch | Current |
|---|---|
| ib1 and ib2, drawn through mb1 and mb2 | 10.0 nA |
| main tail mt1 | 5.0 nA |
| replica tail mt2 | 1.25 nA |
| narrow branch of side b through mcd | (1 + c) I / (2 K) = 0.63 nA |
| narrow branch of side a, mna, when out is held | 0.63 nA |
| total from vdd | 17.5 nA |

That leaves about 280 nA of the 300 nA supply row for the bias block.

## Offset

sigma(VT) = A / sqrt(W L) with the kit's coefficients, 5.456 mV um for the lvt
nfet and 10.89 mV um for the lvt pfet. Each matched pair of devices reaches the
input as sqrt(2) w sigma(VT), where the weight w is the device's gm over the
signal gm at the input.

| Devices | Area of one device | sigma(VT) | Weight w | At the input |
|---|---|---|---|---|
| mp1, mp2 (8 x 8/4 um pfet) | 256 um2 | 0.68 mV | 1 / (1 - c) = 1.33 | 1.28 mV |
| mr1, mr2 (2 x 8/4 um pfet) | 64 um2 | 1.36 mV | c / (1 - c) = 0.33 | 0.64 mV |
| mna, mnb (2 x 4/16 um nfet) | 128 um2 | 0.48 mV | (1 + c) / (1 - c) = 1.67 | 1.14 mV |
| mwa, mwb (10 x 4/16 um nfet) | 640 um2 | 0.22 mV | 1.67 | 0.51 mV |
| mcd, mco (4 x 2/20 um pfet) | 160 um2 | 0.86 mV | 1.67 | 2.03 mV |
| root sum of squares | | | | 2.78 mV |

The tail and bias mirrors change c and I, so they move Gm and not the offset.
The conversion mirror dominates. It cannot simply be made larger, for the
reason given under the check below, and the margin to the 3 mV row is small.

## Check against ngspice

`bash runs/ota-first-cut.sh` runs `runs/ota-first-cut.sp` at the five process
corners, by -20, 27 and 85 C and 1.0, 1.2 and 1.4 V, on `cells/ulgm_ota.spice`
with ideal 5 nA sinks on ib1 and ib2, out held at VDD/2 and the input common
mode at VDD/2. It is a design check with ideal sources and no part of
sign-off. The figures below are from its run of 2026-12-24.

| Figure (tt, 27 C, 1.2 V) | Hand | ngspice |
|---|---|---|
| gm/ID of mp1 | 28.7 /V | 25.4 /V |
| Gm | 10.7 nA/V | 10.8 nA/V |
| supply current | 17.5 nA | 17.8 nA |

The input devices run at n = 1.52 rather than 1.35, and the narrow nfets carry
9 % more than 1/K of their node current because they see 0.6 V of VDS against
0.23 V on the diodes. The two errors cancel in Gm.

| Corner, temperature | Gm at 1.0 / 1.2 / 1.4 V (nA/V) | Output current at Vid = 0, 1.2 V | VSG of mcd | VSD of mt1 at 1.0 V |
|---|---|---|---|---|
| tt, -20 C | 11.30 / 11.91 / 12.52 | 58 pA | 0.366 V | 0.221 V |
| tt, 27 C | 10.35 / 10.81 / 11.28 | 76 pA | 0.262 V | 0.334 V |
| tt, 85 C | 9.21 / 9.56 / 9.91 | 106 pA | 0.138 V | 0.472 V |
| ss, -20 C | 10.95 / 11.61 / 12.22 | 36 pA | 0.450 V | 0.137 V |
| sf, -20 C | 10.71 / 11.59 / 12.23 | 23 pA | 0.505 V | 0.083 V |
| ff, 85 C | 9.15 / 9.52 / 9.89 | 233 pA | 0.061 V | 0.555 V |
| fs, 85 C | 8.87 / 9.26 / 9.63 | 770 pA | 0.030 V | 0.605 V |

These figures hold the bias current at 5 nA. The bias block's beta multiplier
gives a current proportional to absolute temperature, which takes out most of
the fall of Gm with temperature.

## Findings for the sizing tool

- The pfet diode mcd carries about 0.7 nA. At ff and fs at 85 C the lvt pfet
  leaks so much that the diode settles at a VSG of 30 to 60 mV, where its own
  VDS cuts its current and mco, at 0.6 V of VSD, delivers more. The output then
  carries 0.23 nA (ff) and 0.77 nA (fs) at zero input, an offset of 25 and
  83 mV. A diode at about 0.7 nA needs a W/L near 0.03 to stay above 0.12 V
  there, which the model's 20 um limit on L allows only with series-stacked
  units or a smaller area (and a larger sigma). The cut of the first
  commit, with 8 x 4/16 um units, gave 3.4 nA of output current at fs, 85 C in
  the same script. The sizing issue
  takes this up, and `brief:sizing` stays open.
- Gm moves by about 9 % between 1.0 and 1.4 V at every corner, through the
  output conductance of the narrow devices and of the tails. Most of it is
  common to every corner, so the trim at 1.2 V leaves a spread of about +/-4.5 %
  over supply inside the 9 to 11 nA/V row.
- At sf, -20 C and 1.0 V the tail keeps 83 mV across it, 3.8 UT, so it stays in
  weak-inversion saturation by 2 %.
- The systematic output current at tt, 27 C (76 pA) is an offset of 7 mV, from
  the VDS difference between the diodes and the narrow devices.
- The layout of this cut is 22,999 um2 by `signoff run signoff/ensweak.toml`
  on 2026-12-24, against the 10,000 um2 goal of the OTA. Half of the 48 units
  of the division array are dummies, and the arrays are stacked in one column,
  which leaves the space beside the narrower pfet arrays empty.
