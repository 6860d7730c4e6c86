Design review
=============

The first table holds the findings of the design review that was held on the
plan before design work. A second set of cases was raised later by reading the
plan and the specification, a third comes from the first cut of the OTA, and
the plan's second review round added the N and H findings; the later tables
come from trying both blocks together, from sizing the bias chain for matching
and from the start-up with the OTAs as load.
Each finding has its failing case, its severity, the fix that the project takes
and the test or run that covers it. A finding whose test belongs to a part that
is not built yet names that part, and its row stays in ``signoff/pending`` until
the part lands.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ngspice has no native nfet_03v3_nvt model past L = 0.908 um, so a
       table swept to 16 um stops, and a VGS axis from 0 V misses the
       start-up device's off state near -0.3 V.
     - blocks the tool
     - Native tables over L 0.5 to 0.9 um and VGS from -0.6 V, lvt tables
       from -0.2 V. The tool refuses an L outside a device's modelled range.
     - ``tests/test_bad_input.py`` refuses an L just past each end of each
       of the six devices, and ``tests/test_pdk_models.py`` shows that
       ngspice finds no model just past each of those ends. In
       ``tests/test_luts.py`` the native table ends at L = 0.9 um with finite
       values, and a read past either end of a table is refused. The native
       tables start at VGS = -0.6 V.
   * - R2
     - The kit's process sections load nominal resistors, while sign-off
       puts in each corner's resistor files, so a predicted reference
       current is 15 % off at four corners.
     - breaks the prediction row
     - Each table's corner is composed as the specification defines it, with
       sign-off's ngspice settings.
     - ``tests/test_resistors.py``: res_high_po of 0.35/100 um at ss and 27 C
       against the hand value from the high-corner sheet, head factor and the
       ss poly bias, within 1 %, and tt lower by the expected ratio.
   * - R3
     - ngspice drops the temperature coefficients of res_xhigh_po, whose body
       is voltage dependent. A reference on it looks flat in simulation and
       moves gm by -11 % and +15 % on silicon.
     - hidden silicon miss
     - The reference resistor is res_high_po. res_xhigh_po is not used where
       temperature matters.
     - ``tests/test_resistors.py`` holds each resistor's simulated R(T)
       against the tc1, tc2 and tnom read from its card. res_high_po passes,
       and res_xhigh_po is a listed miss (R(-20)/R(27) and R(85)/R(27) read
       1.0000 against 1.122 and 0.866), with the row
       ``sizing:luts:res_xhigh_po/tc``. The bias block's resistor is 24
       segments of res_high_po (``topologies/nano_bias.py``), and the sizer
       reads its R at each corner and temperature from the resistor table
       (report Bias block: hand figures against the sizer, in ``runs/``).
   * - R4
     - 800 runs of 4 to 8 s were booked as 18 minutes on 2 cores, which is 27
       to 53 minutes, and the transients were not timed.
     - blocks CI
     - The budget is kept from counts and measured times in
       the CI budget report in ``runs/``, each bench timed once on 2 cores
       when written.
     - The CI budget report in ``runs/`` holds the model load, the lookup
       tables and Pelgrom fits, layout, DRC, LVS and extraction times and the
       whole CI on 2 cores. Bench times come with the benches
       (``brief:ci_budget:benches``).
   * - R5
     - A weak-inversion plateau read at 1/1000 of a device's current lands on
       the leakage and gmin floor, so a device at IC = 1 passes.
     - hides a weak-inversion miss
     - The plateau is the largest gm/ID over a VGS sweep of the same device at
       the same bias, with gmin = 1e-15.
     - The tables' plateau is the largest gm/ID over their VGS axis at
       gmin = 1e-15, picked correctly wherever it lies
       (``tests/test_luts.py``). The wi bench's measure reads a diode biased
       at 0.85 of its plateau, at IC = 1 (0.618), at IC = 0.05 (0.955) and at
       0.906 and 0.926 within 0.005 of the ratio found by a separate sweep
       (``tests/test_wi.py``).
   * - R6
     - A plain weak-inversion beta multiplier gives 16 to 21 %/V of line
       sensitivity through DIBL.
     - breaks the line row
     - The core mirrors and copies are cascoded, or the core's supply is
       regulated, with headroom checked at ss, -20 C and 1.0 V.
     - Low-voltage cascodes on both core mirrors, every copy, the DAC, its
       reference and the line, and every diode drawn through its cascode. The
       line bench on the extracted block with two ulgm_ota as loads reads
       1.22 to 1.74 %/V over the 15 points of its row (sign-off run within
       the CI run of commit 2da48a8), against 2.12 %/V predicted at worst.
   * - R7
     - With the start-up net open the core stays at its leakage current,
       which is also its final value, so the start-up time reads near zero
       and a dead reference passes.
     - hides a dead reference
     - The on-state value comes from an operating point with a nodeset at the
       predicted working point and must exceed half the predicted current. A
       reference that never enters the band prints the whole window.
     - ``tests/test_startup.py``: a flat-leakage waveform prints the 2000 us
       window, as does an on-state current at or under half the predicted
       one. The planted fault ``startup_open`` (``tests/faults/``) opens both
       start-up paths, the lowest native's source and the drain of the
       pull-down mkn, in the netlist and the layout, and sign-off
       must see row startup_time fail under it, which it did in the CI run
       of commit 2da48a8.
   * - R8
     - Copy error and line sensitivity as fractions pass a 3 % copy sigma as
       0.03 against 2 and a 25 %/V reference as 0.25 against 5.
     - hides misses
     - Both are printed in percent.
     - ``tests/test_bias_benches.py`` runs the line bench on the schematics
       at tt, 27 C and holds the printed ``sens_pct_v`` to 100 (max - min) /
       I(1.2 V) / 0.4 V of the currents that the same run wrote, within
       0.2 %. The copy error waits for the mc bench of both blocks
       (``brief:bench:mc``).
   * - R9
     - A 10 nA copy in moderate inversion (0.7/16 um) gives 5.7 % sigma.
     - breaks the copy rows
     - Copies run in weak inversion and are sized by area to a sigma of 1.5 %
       or less.
     - Each copy is 2 units of nfet_01v8 4.4/16 um in weak inversion against
       a line diode of 8, predicted at 0.93 %, against 0.932 % from the closed-form sum of
       both devices' terms (report
       Bias block: hand figures against the sizer, in ``runs/``). The
       simulated sigma comes with the mc bench of both blocks and ``make mc``
       (``brief:bench:mc``).
   * - R10
     - The native mismatch fit was held to 6.0 mV um, while the kit scales it
       by 1.37 (0.974 + 0.26/W), so the check could never pass.
     - costs rework
     - Each fit is compared with its own device's kit expression.
     - ``tests/test_mismatch.py`` holds the native's fit at W = 0.42 and
       4 um (L = 0.9 um) against 1.37 (0.974 + 0.26/W) x 6.0 mV um within
       10 % (0.953 and 1.000), and every device's fit against its own kit
       expression. The lvt pfet and the native at 1/0.5 um are listed misses,
       explained in the report Pelgrom fits in ``runs/``.

Second review
-------------

These cases were raised by reading the plan and the specification. The
benches that show them run the bias block and two OTAs in one deck (reference
manual, section Benches); the rules are in the reference manual, section Bias
block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A trim on ib1 and ib2 alone calibrates the first OTA and leaves the
       second one, on ib3 and ib4, untrimmed: with resistors 15 % high it
       sits at 8.7 nA/V and the notch moves to about 46 Hz. No row sees it.
     - breaks the filter, hidden
     - The trim DAC scales the line common to all four copies. At the
       calibrated code the gm bench fails when ib3 or ib4 leaves ib1 or ib2
       by more than 2 %, and the second OTA's Gm is held to 9 to 11 nA/V.
     - Rows copy3_ratio, copy4_ratio and gm2_trimmed of the gm bench at
       every point of the grid. Without mismatch ib3 and ib4 equal ib1 and
       ib2 within 1e-6 %, and gm2 equals gm (``signoff sim signoff/ensweak.toml
       gm`` of 2026-12-24). ``tests/test_system_benches.py``: a current of
       1 % of ib1 planted on ib3 reads -1.0 % and lowers gm2 by 1 %.
   * - S2
     - Trimmed gm and the DAC steps are simulated without mismatch. An offset
       sigma of 3 mV from the mirrors is about 4 % of gm sigma, so a
       -3 sigma part with resistors 15 % high cannot be trimmed back.
     - parts out of trim range
     - ``make mc`` simulates the trimmed Gm of both OTAs under mismatch at
       tt, ss, sf and fs with sign-off's resistors and capacitors; the DAC's
       range and step are to be sized for 3 sigma, and the 16 DAC steps under
       mismatch are not simulated yet (``brief:review2:trim_mismatch``).
     - Report Trim of Gm under mismatch in ``runs/`` (``make mc`` of
       2026-12-24/25, 100 samples a corner): at sf 27 of 100 samples end at
       code 15, and seeds 15, 21, 29 and 69 stay under 9 nA/V at -20 C,
       1.0 V there (least 8.781 nA/V), so the top of the range is short as
       the case says. The first OTA passes at all five points in 98, 100, 96
       and 98 % of the samples at tt, ss, sf and fs, the second in 89, 89, 84
       and 89 %. ``tests/test_trimreport.py`` refuses a report judged at the
       calibration point alone.
   * - S3
     - The copy rows judge only sigma, so a copy built with four of its five
       units reads -20 % in every sample and passes, and a dead copy passes
       with a sigma of 0.
     - wrong bias passes
     - The copy bench bounds the mean error of each copy against its design
       ratio to the reference branch within 2 %, at every corner, supply and
       temperature, without mismatch.
     - Rows copy1_mean to copy4_mean; the fault ``copy_units`` (ib3 built
       with one of its two units) fails row copy3_mean (-48.7 to -49.7 %,
       ``signoff run --only faults`` of 2026-12-24) and row copy3_ratio
       (-49.84 to -49.76 %, ``signoff run --only faults`` of 2026-12-25),
       and sign-off counts the catch on copy3_ratio. The rows miss by up
       to 0.27 % at ff and fs, 85 C, 1.2 and 1.4 V (+2.27 % at fs, 85 C,
       1.4 V; ``signoff sim signoff/ensweak.toml copy`` of 2026-12-24): on the
       schematic the mirrors mdd to m4, the DAC to mnd and mlf to mpl each add
       about +0.5 % there. The rows stay in ``signoff/pending`` with that
       cause.

Findings of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The pfet diode of the OTA's output mirror carries about 0.7 nA. At ff
       and fs and 85 C the lvt pfet leaks enough that the diode sits at 30 to
       60 mV, its own VDS cuts its current, and the output carries up to
       0.77 nA at zero input (83 mV of systematic offset).
     - degrades the OTA at hot fast corners
     - The sized OTA converts with pfet_01v8_hvt (two devices of 28 units of
       13.98/2 um at 0.0022 nA per square), which does not leak when hot.
       Its systematic offset at ff and fs, 85 C is -1.53 to -0.26 mV on the
       extracted netlist (sign-off run of 2026-12-24).
     - The offset bench (row offset_systematic) on the extracted OTA at
       every point of the grid, in sign-off; the OTA design study in
       ``runs/``.
   * - F2
     - The lvt model bins end at L = 20.2 um, so a table or a device past
       20 um stops ngspice.
     - blocks a table or a netlist
     - The tool refuses an lvt L over 20 um.
     - ``tests/test_pdk_models.py`` and ``tests/test_bad_input.py``

Second round of the plan review
-------------------------------

These findings of the plan's second review round concern the OTA, the bias
block, the sizing tool and the benches that run both blocks together.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A leakage rule on every bias device refuses every lvt pfet in weak
       inversion, which passes 13 to 16 % of its current at VGS = 0 and
       85 C.
     - blocks the sizer
     - The sizer holds leakage at VGS = 0 under 1 % only for devices the
       topology names as off. Bias devices are judged by their VDS at 1.0 V
       and their mirror error at 85 C.
     - ``tests/test_sizing.py``: an lvt pfet tail is refused by its mirror
       error or gm/ID, naming the device and the point, and is not judged by
       leakage. Since finding P1 the OTA names the four devices of its
       start-up aid as off, and the sizing of 2026-12-25 holds the largest
       of their leakages, mpx's, to 0.40 % of mcd (sf, 85 C, 1.0 V); a
       device just over 1 % is refused in the same test file.
   * - N2
     - An lvt pfet with its source on the supply cannot be in weak inversion
       at -20 C and hold a nA current at 85 C.
     - blocks rows 2 and weak_inversion together
     - Tables for pfet_01v8_hvt and nfet_01v8. The topology lets the sizer
       choose hvt, lvt or standard pfets for the tail and the conversion
       mirror, and it chooses pfet_01v8_hvt for both.
     - The OTA design study in ``runs/`` (arrangement E, lvt tail and
       conversion, is refused by the sizer); the wi bench in sign-off.
   * - N3
     - The trim-yield run was planned at ss and ff, but the DAC's ends are
       set by sf and fs, so a run at ss and ff would show full yield while a
       -3 sigma part at sf cannot be trimmed.
     - hides a trim-range miss
     - ``make mc`` runs the trim under mismatch at tt, ss, sf and fs, with
       sign-off's resistor and capacitor corner for each, and judges both
       OTAs at 27 C, 1.2 V and at -20 and 85 C by 1.0 and 1.4 V.
     - Report Trim of Gm under mismatch in ``runs/``: the codes run from 1
       to 7 at fs and from 8 to 15 at sf, where 27 of 100 samples end at
       code 15 and four fail at -20 C, 1.0 V (see S2).
   * - N4
     - A fault patched into the topology is sized back by the sizer, and a copy
       patched in its ratio also moves the bench's design ratio, so planted
       faults escape.
     - planted faults escape
     - Fault patches act on what the netlist and layout writers read, and
       the benches take their design ratios from the topology and the
       committed sizing, which no fault changes.
     - ``division_width`` halves the wide diodes of the division mirror in
       ``design/ulgm_ota.toml`` (wide 6 to 3), which ``make design`` writes
       into the netlist and layout, and fails row gm_trimmed. The copies'
       unit counts are the topology's, not the sizing result's, so
       ``copy_units`` opens the end of one of ib3's two strings in the
       generated netlist and layout script, as ``startup_open`` does with the
       start-up paths, and fails rows copy3_mean and copy3_ratio.
   * - N5
     - Every 1 ms ramp settled before it ended in the feasibility runs, so a
       time from the ramp's end is negative or missing for a third of the
       start-up points, and sign-off fails a figure that meets a lone maximum
       only by being negative.
     - fails a good design
     - A reference inside the band at the end of the ramp prints 0. The
       measure is a post script that reads the waveform, so no crossing
       measure of the deck can fail (the bench has no ``may_fail``).
     - ``tests/test_startup.py``: a waveform that settles during the ramp
       prints 0, one 1.9 % short of the on-state current at the ramp's end
       prints 0 and one 2.1 % short does not. In the sign-off run within the
       CI run of commit 2da48a8, 15 of the 60 points of row startup_time
       print 0, and the largest is 525.0 us (sf, -20 C, 1.0 V, 1 ms ramp).
   * - H1
     - The first cut's offset sigma is 3.00 mV over 200 samples, at the
       3 mV limit, so a 40-sample estimate fails at random about half the
       time.
     - row offset_sigma fails at random
     - The spec file's design target is 80 % of the limit (2.4 mV), and the
       sizer predicts 1.21 mV at tt, 27 C, 1.2 V.
     - ``make mc`` (report OTA input offset over mismatch samples in
       ``runs/``): 500 samples on the extracted OTA give 1.227 mV (95 %
       interval 1.155 to 1.308 mV) against the predicted 1.213 mV. The mc
       bench in sign-off (CI run of 445cdcd) reads 1.08 mV at -20 C and 1.00 mV at 85 C over 40
       samples, and ``tests/test_mcreport.py`` fails when the report was made
       for other sizes.
   * - H2
     - At fs, 85 C the first cut's output current is zero only near
       Vid = -140 mV.
     - breaks the filter at a corner, hidden
     - The project's own row offset_systematic, within +/-3 mV at every
       point of the grid, on a large-signal sweep.
     - The offset bench in sign-off on the extracted OTA; the sizer predicts
       the offset at every point and aims within 2.5 mV.
   * - H3
     - At a fixed bias the first cut's Gm moved 7.6 to 14.2 % between 1.0
       and 1.4 V, and a trim at each corner's 27 C and 1.2 V left 7.97 to
       11.61 nA/V over the grid.
     - threatens row gm_trimmed
     - A design target for Gm's supply sensitivity in the spec file, and the
       gm bench, which chooses the code at 27 C and 1.2 V on the real bias
       and judges Gm at every point of the grid.
     - Rows gm_trimmed and gm2_trimmed: 9.556 to 10.860 nA/V without
       mismatch over the five corners, three temperatures and three supplies,
       codes 4 (fs) to 13 (sf) (``signoff sim signoff/ensweak.toml gm`` of
       2026-12-24). Gm still moves about 9 % from 1.0 to 1.4 V at -20 C, so
       under mismatch most misses sit at -20 C, 1.4 V (report Trim of Gm under
       mismatch in ``runs/``; ``sizing:target:ulgm_ota/gm_supply_sensitivity``).
   * - H4
     - Ten of the first cut's fourteen devices read 0.69 to 0.89 of their
       plateau somewhere on the grid.
     - breaks the invariant
     - As N2, and the sizer refuses any device under 0.935 of its plateau at
       any point.
     - The wi bench (row weak_inversion) on the extracted OTA at every
       corner, at -20 and 85 C and at 1.0 and 1.4 V.

Findings of the extracted OTA
-----------------------------

These cases came up when the sized OTA was characterised in sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At 85 C the drain diffusions on ``nx`` leak 0.12 nA into it, a
       quarter of the conversion mirror's 0.46 nA, and those on ``ib1`` 2.5 %
       of the reference device's current. The predictor, which left them out,
       read the conversion mirror 34.5 % high on the extracted OTA at sf,
       85 C, 1.0 V, while the schematic without diffusions agreed
       (``signoff sim signoff/ensweak.toml predict`` of 2026-12-24 on the
       design of d25f5e8).
     - breaks the prediction row
     - The netlist carries each unit's diffusion as the generator draws it,
       a drain junction table holds the reverse current per unit, and the
       topology's equations count it on every node. The leakage of ``mcd``
       and ``mco`` is alike, so it cancels at the output.
     - The predict bench in sign-off; ``tests/test_predict_bench.py``
       compares the extracted operating point with the schematic's at sf,
       85 C, 1.0 V within 1 %.
   * - X2
     - The narrow division devices carry 75 % of the input-referred noise
       power at 10 Hz, which reaches the input multiplied by K, and the
       input pair only 5 % (``tests/test_noise.py`` at tt, 27 C). The noise
       reads 2.80 to 3.62 uV/rtHz over the corners against the 3 uV/rtHz
       goal (sign-off run in the CI run of 445cdcd).
     - misses the stretch row noise_10hz
     - None yet; the row stays listed (``brief:noise:ulgm_ota``).
     - ``tests/test_noise.py``: ngspice's breakdown by device, and a hand
       estimate from the tables' noise within 0.8 to 1.25 of ngspice.

Findings of the tables
----------------------

These cases came up while the lookup tables and the Pelgrom fits were built
and tested.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Tables at W = 4 um alone misread ID/W of an lvt nfet at L = 2 um by
       -16.3 % at W = 1 um and +16.5 % at W = 16 um (VGS = 0.3 V), because
       the kit's models are binned in W.
     - breaks the prediction row
     - The tables carry W = 1, 2, 4, 8 and 16 um and are read linearly in
       log W.
     - ``tests/test_luts.py``: the width tests at W = 1 and 16 um and
       between the nodes at 1.5, 3, 6 and 12 um.
   * - T2
     - gm read linearly between VSB nodes while ID was read on its
       logarithm put gm/ID 3.9 % (lvt nfet) and 6.1 % (hvt pfet) high at
       VSB = 0.15 V.
     - skews the sizing
     - ID, gm, gds and gmbs are read on their logarithms.
     - ``tests/test_luts.py``: gm/ID between the VSB nodes against a fresh
       operating point within 1 %.
   * - T3
     - The lvt pfet's gate voltage in weak inversion follows only 0.89 to
       0.93 of its threshold shift, so its fitted A_VT is 9.96 mV um against
       the kit's 10.89, 11.3 % low at 1/0.5 um.
     - an offset prediction from the kit's constant reads high
     - The sizing uses the fitted coefficient, which is what a weak-inversion
       pair shows at its input. The miss stays listed
       (``sizing:mismatch:pfet_01v8_lvt``).
     - The report Pelgrom fits in ``runs/`` (``python3 -m ensweak mismatch``
       and ``python3 runs/mismatch-probe.py``); listed miss in
       ``tests/test_mismatch.py``.
   * - T4
     - The native at 1/0.5 um follows 0.70 to 0.93 of its threshold shift
       between 0.01 and 10 nA per square, 0.846 of the kit at the fit's
       0.1 nA, because that current lies near its leakage floor.
     - none for the start-up device at L = 0.9 um, which agrees within 5 %
     - None. The miss stays listed (``sizing:mismatch:nfet_03v3_nvt``).
     - As T3.


Findings of both blocks together
--------------------------------

A review tried both blocks together on the netlists of commit 5ca420c with
benches written apart from the project's, one thread a run. Its three
measurements stand beside what the project's benches show now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - One mismatch sample of both blocks with the offset found on a DC sweep
       took 75.6 s at tt, -20 C (10.0 s at 85 C), against 0.9 to 11.5 s for
       the OTA alone, and the 16 trim codes of one gm point took 53.8 s at
       sf, -20 C, 1.0 V. Written so, the gm bench with its fault and the mc
       bench would take CI on 2 cores from 30 to about 90 minutes.
     - blocks landing
     - The gm bench finds the code in three or four AC points at 27 C and
       1.2 V inside the same run, changing the temperature with ``option
       temp``; the mc bench finds the offset by a secant search on three
       operating points.
     - CI budget report in ``runs/``: one gm deck at sf, -20 C, 1.0 V took
       11.3 s on 2 cores, the 45 gm runs 2:42 and the 80 mc runs 2:36 on 2
       cores (``signoff sim`` of 2026-12-24). ``tests/test_system_benches.py``
       holds the code search to the closest code in at most five AC points
       on decks whose Gm is a set function of the code, and the secant's
       offset to a 10 uV sweep within 5 uV.
   * - B2
     - At tt, 27 C, 1.2 V over 40 samples ib1 had a sigma of 6.8 %, 5.6 % of
       it the core branch (corrected by trim) and 5.6 % ib1 against the core
       branch, while ib3 against ib1 was 1.1 %; over 200 other samples ib1
       against the reference branch had 4.8 % (4.4 to 5.3 %) and against the
       line diode 0.8 %. The copies match each other and the line, not the
       reference branch that the rows name.
     - breaks rows copy1_match to copy4_match
     - The mc bench measures each copy against the reference branch of the
       same sample; the chain from that branch to the line is to be sized
       for matching in the next repair.
     - Report OTA input offset over mismatch samples in ``runs/`` (``make mc``
       of 2026-12-24/25): over 500 samples at tt, 27 C, 1.2 V ib1 to ib4
       against the reference branch have sigmas of 4.61 to 4.66 % (ib1 4.34
       to 4.91 % at 95 %). Report Trim of Gm under mismatch: over 100 samples
       at tt the core branch has 2.01 %, ib1 against it 4.26 % and ib1
       5.36 %. Rows copy1_match to copy4_match stay in ``signoff/pending``
       with their figures.
   * - B3
     - With sign-off's resistor corners Gm at 27 C, 1.2 V was 8.44 nA/V at
       code 8 and 10.52 at code 15 at sf (9.66 at code 8 with nominal
       resistors), and 11.80 at code 8 and 8.47 at code 0 at fs. Over 40
       samples at sf seeds 2 and 25 reached only 8.96 and 9.27 nA/V at
       code 15.
     - parts out of trim range
     - As S2 and N3: the trim under mismatch is judged over the grid at tt,
       ss, sf and fs with sign-off's resistors.
     - The gm bench reads 8.44 nA/V at code 8 at sf and 11.80 at fs, 27 C,
       1.2 V, as measured, and chooses codes 13 and 4 there
       (``signoff sim signoff/ensweak.toml gm`` of 2026-12-24). Report Trim of Gm under
       mismatch: at sf 27 of 100 samples end at code 15 and four of them stay
       under 9 nA/V at -20 C, 1.0 V.

Findings of the matched bias chain
----------------------------------

These cases came up while the mirrors from the reference branch to the copies
were sized for matching and the trim range was centred on the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Widening the five pfet_01v8_lvt mirrors from m3 to mlf 16 times, as in
       finding B2, lowers their current density, and m4's VSG, 283 mV (sizer's
       tables, 2026-12-25) at
       fs, 85 C, 1.0 V as drawn, can no longer leave 4 UT to m4 and to its
       cascode: the sizer's tables gave the cascode 44 mV at fs, 27 C and
       -43 mV at fs, 85 C, and still 35 mV with the bias diode 13 times
       wider. Mirrors of pfet_01v8 match better (A_VT 5.9 against
       10.0 mV um) but left m2's cascode -303 mV at sf, -20 C, 1.0 V. A
       longer channel keeps the density while the area grows, but the kit's
       continuous models end at L = 20.2 um.
     - breaks rows copy1_match to copy4_match, or the VDS target
     - Each mirror is two strings of five 5/16 um units in series, which
       conducts as one 10/80 um device at the density of the 2/16 um unit, so
       every VGS stays and the gate area is 25 times larger. The sizer climbs
       a ladder of such rungs by the variance each rung buys per um2, and
       took the pfet mirrors to the fifth.
     - ``ensweak size nano_bias`` of 2026-12-25: copy sigma against the
       reference branch 1.42 % predicted at tt, 27 C, 1.2 V, least VDS
       margin +4.1 % (m2 at ss, 85 C, 1.0 V), as before the change. Report
       OTA input offset over mismatch samples in ``runs/`` (``make mc`` of
       2026-12-25, 500 samples): ib1 to ib4 against the reference branch
       1.31 to 1.35 %. The sign-off run of the same day passes rows
       copy1_match to copy4_match over 40 samples: 1.48 to 1.57 % at
       tt, -20 C and 1.11 to 1.18 % at 85 C.
   * - M2
     - The copy sigma was predicted against the line diode, 0.93 %, while
       the rows measure against the reference branch, 4.6 %; the core branch
       and ib1 itself were not predicted at all.
     - a prediction that no pin shows
     - The sizer solves the whole operating point again with each device's
       threshold, or the resistor's value, moved both ways, and gives the
       sigma of the reference branch, of each copy against it and of ib1,
       with each device's share of the variance.
     - ``tests/test_reference.py`` holds the shares of ib1 against the
       reference branch to a hand sum of squares of gm/ID times the threshold
       sigma of the nine devices on its path within 0.02, and the sigma
       within 3 %. Report OTA input offset over mismatch samples: the three
       predictions lie +1.0, +8.1 and +8.2 % from the figures of 500
       samples.
   * - M3
     - The strings put some 12 to 20 pF on ``np`` and 8 to 13 pF on ``pl``
       (gate area at about 8.4 fF/um2, an estimate),
       so the core's own current took up to 2000 us to start the reference at
       ss, -20 C, 1.0 V (sign-off bench on the extracted block, 2026-12-25,
       with strings of four), where it had taken 525 us. With the line in
       strings of two as well, each start-up deck at 85 C with a 1 ms ramp
       took 170 to 456 s on the extracted block (sign-off runs of
       2026-12-25) against some 10 s before;
       without the parasitic capacitances of the line's joints the same deck
       ran in 15 s (ngspice on one such deck with those capacitors taken
       out, 2026-12-25).
     - breaks row startup_time
     - Two nfet_01v8 4/1 um pull-downs, mkn on ``np`` and mkl on ``pl``,
       conduct while ``kick`` is high, and the kick capacitor has eight
       units so that ``kick`` stays up through a ramp of 100 us. Off, they
       leak some 0.05 % of Iref by the tables at ff and sf, 85 C (an estimate
       from the tables, not a run), and the sizer's leakage check counts them.
       Fault ``startup_open`` now opens both start-up paths. The line and the
       DAC keep single units.
     - On the schematics the worst start of the 60 points took 327 us (sf,
       -20 C, 1.0 V, ramp of 100 us), and four decks at tt and ss, 85 C, 1 ms
       ramp took 26 s in all on the extracted block with ``signoff sim``.
       The sign-off run of 2026-12-25 measured row startup_time at 0 to
       399.6 us on the extracted block (worst at sf, -20 C, 1.0 V, ramp of
       100 us), every deck within 7 s.
   * - M4
     - With 20 fixed units and code 8 nominal, in steps of 1/28, a part
       3 sigma low in Gm at sf with high resistors needs code 15.38, past the
       range, while a part 3 sigma high at fs keeps two codes (finding B3).
     - parts out of trim range
     - 19 fixed steps and code 7 nominal, in steps of 1/26 (3.85 %), so that
       the part at sf needs code 13.85 and the part at fs code 1.87, each
       trimmed to a code with one of room or more, the sigma of Gm taken
       from the trim report (Ensweak reference manual, section Trim range).
     - Report Trim of Gm under mismatch in ``runs/`` (``make mc`` of
       2026-12-25, 250 samples at each of tt, ss, sf and fs): Gm at code 7
       has a sigma of 1.91 to 2.04 %, the samples chose codes 2 to 14, and
       every sample of the first OTA, on which the code is chosen, held 9 to
       11 nA/V at all five points. The second OTA held it in 85.2 to 90.8 %
       of the samples; each failing seed is listed there, all at -20 C,
       1.4 V or 85 C, 1.0 V.
   * - M5
     - The mirrors' strings add rows of some 20,000 um2 to a block whose arrays
       sat in one column, 95,946 um2 against the 40,000 um2 goal of the bias
       block.
     - area
     - The layout places arrays in columns side by side, each with its own
       trunks, and joins the nets they share on metal3 above them; the
       columns of nano_bias are those of least bounding box that a search
       over the plan found. The strings sit one to a row inside the pfet
       ring, in a common-centroid array with dummies.
     - The sign-off run of 2026-12-25: DRC, LVS and extraction clean, area
       99,422 um2 (rows 49,974 um2 of the plan, from 29,534 um2), so the box
       grew by 3,476 um2 for the 20,440 um2 of rows added. The goal stays
       missed (``brief:area:nano_bias``).

Findings of the start-up with the OTAs as load
----------------------------------------------

A review tried nano_bias feeding two ulgm_ota on the netlists of commit
5ca420c with benches written apart from the project's. The start-up bench
now loads the copies with the OTAs, as that review did.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the OTAs as load the copy ``ib1`` settled 1,048 to 1,175 us after
       a 10 us ramp at -20 C and 1,490 us after a 5 ms ramp at ss, -20 C,
       1.0 V. Only ``ib2`` pulls the tails' gate line down from ``vdd``, and
       while the line is high mb1 is off and ``ib1`` sits at 0 V. The
       project's bench loaded the copies with diodes and read 525 us at
       worst, and a figure taken on a copy current alone would pass a dead
       OTA.
     - breaks row startup_time
     - An inverter of an hvt pfet and an lvt nfet on ``ib1`` drives two small
       nfets that pull the line and ``nx`` down while ``ib1`` is low, and
       lets go once the reference device conducts (reference manual, section
       The OTA). The start-up bench loads the copies with two OTAs at code 0
       and counts each OTA's supply current with the four copies.
     - ``signoff sim signoff/ensweak.toml startup`` of 2026-12-25 on the
       extracted blocks of commit 6e5ac8d: 167.8 to 652.7 us over 60 points, worst at sf,
       -20 C, 1.0 V, ramp of 100 us, where the copies settle at 444 us and
       the OTAs at 653 us. Fault ``startup_aid`` removes the aid in the
       sizing result and is tried on row startup_time_cold. Once the OTA
       runs the line's pull-down leaks 0.033 % of ``ib2`` at ff, 85 C and
       0.018 % at fs, 85 C (1.0 V, ngspice on the schematic).
       ``tests/test_startup.py`` covers the check. Report OTA start-up and
       follower loop in closed form in ``runs/``: 1,257 us from the tables against 1,255 us
       in ngspice for the line without the aid, and the follower loop's
       settling with the aid 7 to 15 % under the figure from its poles.
   * - P2
     - Once the line is down, ``nx``, the gate of the hvt conversion
       mirror, still comes down on the conversion current alone, a tenth of
       the tail's: at tt, 85 C, 1.0 V it fell 64 mV/ms and stood at 0.761 V
       against 0.531 V at the end of the 2 ms window, and each OTA drew 2 %
       under its on-state (``signoff sim`` of the new start-up bench of
       2026-12-25 on the extracted blocks of commit 8defa9a, before the aid),
       so the output current is off for milliseconds after every power-up.
     - breaks the OTA's output at power-up
     - The aid's second pull-down holds ``nx`` low while ``ib1`` is low; from
       below, the diode node recovers on its own current.
     - The same start-up runs, in which each OTA's supply current, which
       holds the conversion branch, settles at every point. The bench's
       deck test in ``tests/test_startup.py`` holds every signal's end of
       the transient to its operating point at tt, 27 C, 1.2 V.
   * - P3
     - The cascodes of the copies ``ib2`` and ``ib4`` have 20.3 mV of VDS at
       sf, -20 C, 1.0 V in ngspice (4.0 mV in the sizer) against 87 mV,
       because the OTA holds its ``ib2`` pin one hvt VSG below ``vdd``.
     - copy error at 1.0 V
     - Open. Standard pfet tails were refused by the sizer, uncascoded
       copies reach +9.4 % of error, and a sourced string of ten units +4.9 %.
       A sourced copy of one string of five, half of mpl, into an nfet
       mirror of the OTA held -1.84 % and 388 mV on the schematic and is
       the design to build next.
     - Report Headroom of the copies on the tail's gate line in ``runs/``;
       row ``sizing:target:nano_bias/load``.
   * - P4
     - The manual stated the follower-loop step figures and inputs without
       conditions; extracted, overshoot and Gm (inputs at 0.6 V) miss at sf,
       -20 C, 1.0 V.
     - documentation
     - Conditions stated (reference manual, section The OTA).
     - A review's runs only.
