# Headroom of the copies on the tail's gate line

ulgm_ota holds its `ib2` pin, the gate line of its hvt tails, one tail VSG
under vdd: 0.151 V at sf, -20 C, 1.0 V in ngspice. The copies `ib2` and
`ib4` of nano_bias sink the follower's current from that pin through an
lvt cascode over an nfet_01v8 copy, and the spec file asks every device for
4 UT of VDS at 1.0 V (87 mV at -20 C). Four ways out were tried on
2026-12-25. The first three fail, and the fourth holds both the headroom and
the 2 % of rows copy2_mean and copy4_mean on the schematic but is not built
into either block yet, so the row `sizing:target:nano_bias/load` stays open.

## Runs

The first attempt is a sizing, `python3 -m ensweak --designs DIR --views DIR
size ulgm_ota --option tail=pfet_01v8`, with the tail and reference device
on standard pfets, whose lower threshold would lift the line. The sizer
refused it: the least gm/ID over its plateau is 0.850 at mb1, ss, -20 C,
1.4 V, 9.1 % under the 0.916 of row weak_inversion, at the least density its
search allows.

The other three are circuits, simulated by `python3 runs/tail-line-headroom.py`
with the deck of the copy bench at all 45 points of the grid on schematics
written from the committed ones (one run of all four variants on 2026-12-25,
on the netlists of commit 8ccb7fe, which the later commits of this report
leave as they are). The error is that of `ib2` against its design ratio to the
reference branch at the nominal code, twice the drawn ratio for sourced_half;
the VDS figures are the least at 1.0 V.

| Variant | ib2 error, worst | at | least VDS of the cascode at 1.0 V | at | least VDS of the copy at 1.0 V | at |
|---|---|---|---|---|---|---|
| drawn | +2.33 % | fs, 85, 1.4 | 20.3 mV | sf, -20, 1.0 | 131.0 mV | sf, -20, 1.0 |
| uncascoded | +9.42 % | fs, 85, 1.4 | 151.4 mV | sf, -20, 1.0 | 151.4 mV | sf, -20, 1.0 |
| sourced | +4.91 % | sf, 85, 1.4 | 386.3 mV | fs, -20, 1.0 | 128.2 mV | sf, -20, 1.0 |
| sourced_half | -1.84 % | fs, -20, 1.0 | 388.3 mV | fs, -20, 1.0 | 105.4 mV | sf, -20, 1.0 |

- Uncascoded: mk2 and mk4 drain straight into the pin. The copy keeps
  151 mV, but its current follows the line, which moves volt for volt with
  the supply, and the error reaches +9.4 %.
- Sourced: `ib2` and `ib4` come from one string of ten 5/16 um lvt pfet
  units on pl under one cascode on vbp, into an nfet diode in the OTA whose
  twin sinks the follower's current from the line. The pin then sits one
  nfet VGS above vss and the cascode keeps 386 mV or more, but the string of
  ten against mpl's two strings of five is up to 4.9 % high,
  as the units of a long string sit at different source-to-well voltages.
- Sourced half: one string of five units on pl, half of mpl with mpl's own
  strings, into an nfet diode of two units in the OTA whose single twin sinks
  the follower's 4.69 nA. The error stays within -1.84 % at every point,
  under the +2.33 % of the drawn copy, the cascode keeps 388 mV and the string
  105 mV, both over 4 UT. Each of `ib2` and `ib4` then carries 9.4 nA, twice
  today's, which adds some 9.4 nA to row supply_current (225.6 nA at worst in
  the sign-off run of 2026-12-25, against 300 nA).

Sourced half is the design to build next. The bias block's pfet mirrors are
strings of five units with two strings to each unit of the topology, so a
single string needs the group's scale halved and the unit counts of m3, m4,
mdd, mpl and mlf doubled. The OTA's `ib2` then becomes a sourced pin, and
the system benches read its current with the other sign.
