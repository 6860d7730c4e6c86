Design review
=============

The first table holds the findings of the design review that was held on the
plan before design work. A second set of cases was raised later by reading the
plan and the specification, and a third comes from the first cut of the OTA.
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
       device (the lvt bins end at 20.2 um, checked against ngspice in
       ``tests/test_pdk_models.py``). The native table build comes with the
       lookup tables (``brief:luts``).
   * - R2
     - The kit's process sections load nominal resistors, while sign-off
       puts in each corner's resistor files, so a predicted reference
       current is 15 % off at four corners.
     - breaks the prediction row
     - Each table's corner is composed as the specification defines it, with
       sign-off's ngspice settings.
     - R of one resistor at ss against the high-corner sheet value, with the
       lookup tables (``brief:luts``).
   * - R3
     - ngspice drops the temperature coefficients of res_xhigh_po, whose body
       is voltage dependent. A reference on it looks flat in simulation and
       moves gm by -11 % and +15 % on silicon.
     - hidden silicon miss
     - The reference resistor is res_high_po. res_xhigh_po is not used where
       temperature matters.
     - Simulated R(T) of each resistor against its card, with res_xhigh_po as
       a listed miss (``brief:luts``). The choice of resistor comes with the
       bias block (``brief:nano_bias``).
   * - R4
     - 800 runs of 4 to 8 s were booked as 18 minutes on 2 cores, which is 27
       to 53 minutes, and the transients were not timed.
     - blocks CI
     - The budget is kept from counts and measured times in
       the CI budget report in ``runs/``, each bench timed once on 2 cores
       when written.
     - The CI budget report in ``runs/`` holds the model load, layout, DRC,
       LVS and extraction times and the whole CI on 2 cores. Bench times come with
       the benches (``brief:ci_budget:benches``).
   * - R5
     - A weak-inversion plateau read at 1/1000 of a device's current lands on
       the leakage and gmin floor, so a device at IC = 1 passes.
     - hides a weak-inversion miss
     - The plateau is the largest gm/ID over a VGS sweep of the same device at
       the same bias, with gmin = 1e-15.
     - Cases at 0.85 of the plateau, at IC = 1 and at IC = 0.05, with the wi
       bench (``brief:bench:wi``).
   * - R6
     - A plain weak-inversion beta multiplier gives 16 to 21 %/V of line
       sensitivity through DIBL.
     - breaks the line row
     - The core mirrors and copies are cascoded, or the core's supply is
       regulated, with headroom checked at ss, -20 C and 1.0 V.
     - The line bench on the bias block at every corner, before its layout
       (``brief:nano_bias``, ``brief:bench:line``).
   * - R7
     - With the start-up net open the core stays at its leakage current,
       which is also its final value, so the start-up time reads near zero
       and a dead reference passes.
     - hides a dead reference
     - The on-state value comes from an operating point with a nodeset at the
       predicted working point and must exceed half the predicted current. A
       reference that never enters the band prints the whole window.
     - The planted fault of the start-up net opened and a flat-leakage case of
       the measure (``brief:fault:startup_open``, ``brief:bench:startup``).
   * - R8
     - Copy error and line sensitivity as fractions pass a 3 % copy sigma as
       0.03 against 2 and a 25 %/V reference as 0.25 against 5.
     - hides misses
     - Both are printed in percent.
     - One printed value of each against a hand calculation, with the mc and
       line benches (``brief:bench:mc``, ``brief:bench:line``).
   * - R9
     - A 10 nA copy in moderate inversion (0.7/16 um) gives 5.7 % sigma.
     - breaks the copy rows
     - Copies run in weak inversion and are sized by area to a sigma of 1.5 %
       or less.
     - ``make mc`` with 500 samples against the sizer's prediction
       (``brief:make_mc``, ``brief:nano_bias``).
   * - R10
     - The native mismatch fit was held to 6.0 mV um, while the kit scales it
       by 1.37 (0.974 + 0.26/W), so the check could never pass.
     - costs rework
     - Each fit is compared with its own device's kit expression.
     - The fitted native coefficient at two widths against the kit expression
       (``brief:mismatch``).

Second review
-------------

These cases were raised by reading the plan and the specification. None of the
parts they concern is built yet, so none has been simulated. The rules are in
the reference manual, section Bias block.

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
       calibrated code the gm bench fails when ib3 or ib4 leaves its design
       ratio to ib1 and ib2.
     - ``brief:review2:trim_all_copies``
   * - S2
     - Trimmed gm and the DAC steps are simulated without mismatch. An offset
       sigma of 3 mV from the mirrors is about 4 % of gm sigma, so a
       -3 sigma part with resistors 15 % high cannot be trimmed back.
     - parts out of trim range
     - ``make mc`` adds trimmed gm and the 16 DAC steps at both resistor
       corners, and the DAC's range and step are sized for 3 sigma.
     - ``brief:review2:trim_mismatch``
   * - S3
     - The copy rows judge only sigma, so a copy built with four of its five
       units reads -20 % in every sample and passes, and a dead copy passes
       with a sigma of 0.
     - wrong bias passes
     - The copy benches also bound the mean error of each copy against its
       stated ratio, at every corner, supply and temperature.
     - ``brief:review2:copy_mean``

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
     - Open. The first cut uses 2/20 um units to halve the error of an
       earlier cut. A diode of about 0.7 nA needs W/L near 0.03, so series
       stacks or another mirror arrangement are for the sizing tool.
     - The report ulgm_ota first-cut sizing in ``runs/``, section Check
       against ngspice, made by ``bash runs/ota-first-cut.sh``;
       ``brief:sizing``
   * - F2
     - The lvt model bins end at L = 20.2 um, so a table or a device past
       20 um stops ngspice.
     - blocks a table or a netlist
     - The tool refuses an lvt L over 20 um.
     - ``tests/test_pdk_models.py`` and ``tests/test_bad_input.py``
