Ensweak reference manual
========================

Ensweak turns a topology into a SPICE netlist and a Magic Tcl layout script for
SKY130, and sign-off judges the result. The tool is proved on two blocks, the
ultra-low-gm OTA ``ulgm_ota`` and the nanoamp bias block ``nano_bias`` that
feeds it. This release holds the OTA with hand-sized devices and the lookup tables and
mismatch coefficients that the sizing will read. The sizing, the bias block and
the benches follow, and each open part has a ``brief:`` row in
``signoff/pending``.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``ensweak design``
     - ``cells/CELL.spice``, ``layout/CELL.tcl`` and ``build/layout/CELL.gds``
       for every cell (``make``)
   * - ``ensweak netlist CELL``
     - ``cells/CELL.spice``
   * - ``ensweak layout CELL``
     - ``layout/CELL.tcl`` and its GDS; ``--no-magic`` writes the script only
   * - ``ensweak gds CELL``
     - the GDS from the layout script as it stands (``make gds``)
   * - ``ensweak check-layout CELL``
     - the GDS held to the array plan, exit 1 on a missing unit or dummy
   * - ``ensweak luts``
     - the device and resistor tables in ``build/luts`` (``make luts``)
   * - ``ensweak mismatch``
     - the Pelgrom coefficients in ``build/luts/mismatch.json`` (``make
       mismatch``)

``--views DIR`` writes ``cells/`` and ``layout/`` under DIR, which ``make
views`` uses to build fresh copies in ``build/views`` for sign-off's
comparison. ``--topologies DIR`` reads the topology files from DIR. Bad input
stops the tool with one line that names the file, the key and the reason, and
no partial file is left: every output is written to a temporary file and moved
into place.

Topologies
----------

A topology is a Python file in ``topologies/`` with these names.

.. list-table::
   :header-rows: 1

   * - Name
     - Contents
   * - ``NAME``, ``KIT``
     - the cell name and the kit, which must be ``sky130``
   * - ``PORTS``
     - the port order of the subcircuit and of the layout's labels
   * - ``UNITS``
     - unit devices by key: device, W and L in um
   * - ``DEVICES``
     - name: unit key, number of units, drain, gate, source, bulk, role
   * - ``ARRAYS``
     - the devices that share an array, its rows, its dummy net, and whether
       it has dummy rows and is held by the layout check (``matched``)

The devices are ``nfet_01v8_lvt``, ``nfet_01v8``, ``pfet_01v8`` and
``pfet_01v8_hvt`` (L from 0.15 um), ``pfet_01v8_lvt`` (L from 0.35 um) and
``nfet_03v3_nvt`` (L from 0.5 to 0.9 um), with W from 0.42 um on a 5 nm grid.
The 1.8 V models end at L = 20.2 um, and the tool refuses an L over 20 um.

Netlists
--------

Every unit of the layout plan is one instance in the netlist, dummies
included, so a device of eight units is eight lines. A dummy ties its drain,
gate, source and bulk to the array's dummy net, which LVS drops as a shorted
device. No instance carries ``m=``.

Layout
------

The layout script draws each unit with the kit's fet generator (nf 1, guard
ring off, gate contact on top) and places copies of that cell. Arrays are
stacked from the bottom of the cell up in the order of the topology.

Arrays are common-centroid. A one-row array is mirrored about its middle, so a
device with an odd number of units must sit in the middle, and only one may.
With an even number of rows the lower half is the upper half turned by 180
degrees. Every row has a dummy at each end, and an array marked with dummy rows
gets a full row of dummies above and below.

Each row has, from the bottom up, a tap strip, the units and the gate tracks.
Tracks are metal2, one per net and row. The source and drain tracks run over the
units, and a via drops each onto its stripe, so a unit of width W has room for
(W - 0.32 um) / 0.8 um + 1 of them and the tool refuses a row that needs more.
Each gate reaches its track above the row by a metal1 strap. A tap strip is a
substrate or well tap with local interconnect, metal1 and metal2 along the
whole row, tied to the row's bulk net. A pfet row sits in an n-well on that
net, and rows of one array on the same net share one well. The input pair's
well is its source node ``s1`` and the replica's is ``s2``.

A metal1 trunk for every port and every net on more than one track runs up the
left side of the cell, and each track of that net runs to it. Every port is
labelled on its trunk in the top cell. Only metal1 and metal2 are used for
wiring.

Layout check
------------

``ensweak check-layout`` reads the GDS with KLayout, finds every channel (poly
over diffusion) of the flattened top cell and looks for each unit and dummy of
the arrays marked ``matched`` at the place and size that the plan gives it,
within 10 nm. A missing or moved dummy or unit fails with its name, row and
column. A missing or unreadable GDS, a GDS with another top cell, or a topology
with no matched array fails as well. The guard-ring part of the check comes
with the bias block.

Lookup tables
-------------

``ensweak luts`` simulates every device of the kit file at each corner of the
specification and at -20, 27 and 85 C, and stores one table per device, corner
and temperature as ``build/luts/DEVICE_CORNER_TEMP.npz``. A corner is composed
as sign-off composes it: the kit's process section, with the high resistor and
capacitor files at ss and sf and the low ones at ff and fs. ngspice runs with
sign-off's settings (``ngbehavior=hsa``, one thread) and with ``gmin = 1e-15``.
Each table is one ngspice run on one thread, and the runs share a pool of one
worker per core. The six devices give 90 tables.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - W
     - 1, 2, 4, 8 and 16 um
   * - L
     - the device's least L, then 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8,
       4, 5.6, 8, 11.3 and 16 um; the native 0.5 to 0.9 um in steps of 0.1
   * - VGS
     - -0.2 V (native -0.6 V) to 1.4 V in steps of 10 mV
   * - VDS
     - 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0 and 1.4 V
   * - VSB
     - 0, 0.1, 0.2 and 0.4 V

Every point holds id, gm, gds, gmbs, cgg, cgs, cgd and vth. The kit's models
are binned in W, with bin edges at 1, 3, 5 and 7 um, and ID/W of an lvt nfet at
L = 2 um moves by up to 16 % between W = 1 and 4 um and between 4 and 16 um
(the width tests of ``tests/test_luts.py``), so the tables carry a W axis.
Voltages and currents are magnitudes in the device's own sense, so a pfet's
axes are VSG, VSD and VBS. Cgs and Cgd have the usual positive sign, while
ngspice reports them as dQg/dVs and dQg/dVd. The drain current noise in A²/Hz
at 10 Hz and at 1 MHz is stored for W = 4 um at VDS = 0.5 V, VSB = 0 and every
0.1 V of VGS, from one ``.noise`` run per point.

Each file carries a JSON header with the grid, the ngspice version and the
sha256 of the model files of its corner. A table whose header differs from
the one the tool would write now is stale, and ``ensweak luts`` rebuilds it,
while a reader refuses it. A garbled file fails with its name, and a table is
written to a temporary file and renamed into place, so a build that stops
leaves none half written.

Reads interpolate monotonically in VGS (PCHIP), and linearly in VDS, VSB and
the logarithms of W and L. ID, gm, gds and gmbs are interpolated on their
logarithms, because they move exponentially with VSB in weak inversion, and
the capacitances and vth on their values. The L axis steps by about a factor of
1.4, and a current that goes as 1/L is exact under interpolation in log L.
Between the W nodes, across the bin edges, reads stay within 1.3 % of a fresh
operating point for an lvt nfet and 5.4 % for an hvt pfet on ID, and within
1.2 % on gm/ID (``tests/test_luts.py``). The plateau of gm/ID is the largest value over
the VGS axis at the device's L, VDS and VSB. A gm/ID target is inverted on the
branch above the plateau, where gm/ID falls with VGS, and a target above the
plateau is refused.

The resistor table ``build/luts/resistors.json`` holds R of ``res_high_po`` and
``res_xhigh_po`` at W = 0.35, 0.69 and 1.41 um, each at two lengths, which
split it into ohms per um of body and the ohms of both ends, at every corner
and temperature. ngspice drops the temperature coefficients of
``res_xhigh_po``, whose body is a voltage-dependent expression, so its table
does not move with temperature although its card gives about -2.47e-3 per K.
It is therefore not used where temperature matters.

Mismatch coefficients
---------------------

``ensweak mismatch`` fits A_VT (mV um) and A_beta (% um) of every device from
Monte Carlo in the kit's ``tt_mm`` section at 27 C. Each of three geometries
per device is one run of 1,000 devices with its own fixed seed, and the kit
draws every device's threshold on its own. Each device has its gate at 0 V, its
drain 0.6 V away and its bulk on its source, and a copy of one swept current
is drawn from its source, so that the native stays in saturation with a
negative VGS. The shift of the gate-source voltage at 0.1 nA per square, in
weak inversion, is taken as the threshold shift. At a fixed current
dVGS = dVT - (dbeta/beta) / (gm/ID), so its change between 0.1 nA and 2 uA per
square gives the current factor. The kit varies the threshold alone, and
A_beta shows only how far a threshold shift changes the strong-inversion
current beyond a pure shift.

A = sigma sqrt(W L), averaged over the three geometries, is compared with the
same average of the kit's own expression for each geometry. That expression
scales the kit's constant by the geometry terms of the device's subcircuit
where it has them (the native's 1.37 (0.974 + 0.26/W) and the standard
nfet's three factors). A device agrees when the fitted A and every geometry lie
within 10 % of the kit. Forty samples would estimate sigma with about 11 % of
sampling error, while 1,000 give about 2 %.

.. list-table::
   :header-rows: 1

   * - Device
     - Geometries (W/L, um)
   * - ``nfet_03v3_nvt``
     - 0.42/0.9, 1/0.5, 4/0.9
   * - every other device
     - 1/0.5, 4/2, 8/8

The OTA
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``inp``, ``inn``
     - differential input
   * - ``out``
     - output current, flowing out of the cell when ``inp`` is above ``inn``
   * - ``ib1``
     - bias current sunk by the bias block, tail of the input pair
   * - ``ib2``
     - bias current sunk by the bias block, tail of the replica pair
   * - ``vdd``, ``vss``
     - supply; ``vss`` is the only net that taps the substrate

A pfet input pair drives nfet diodes at ``na`` and ``nb``, and a replica pair
of a quarter of the tail current with crossed inputs cancels a fraction c of
the signal. A narrow nfet of 1/K of each diode's width carries the divided
current on, and a pfet mirror turns the two narrow currents into one output,
so Gm = gm (1 - c) / K with gm of one input device. The first cut has c = 1/4,
K = 5 and 5 nA on each of ``ib1`` and ``ib2``. Its hand calculation and its
check in ngspice are in the report ulgm_ota first-cut sizing in ``runs/``.

Bias block
----------

The bias block is not built yet. These rules stand for it.

- The reference is a weak-inversion beta multiplier on res_high_po, with
  cascoded core mirrors and copies (or a regulated core supply), started by a
  native nfet that is driven well below its threshold once the core runs.
- The trim DAC scales the line common to all four copies, so ``ib3`` and
  ``ib4`` of the second OTA are trimmed with ``ib1`` and ``ib2``. At the
  calibrated code the gm bench fails when ``ib3`` or ``ib4`` departs from its
  design ratio to ``ib1`` and ``ib2``.
- The DAC's range and step are sized so that a part at 3 sigma of offset and
  copy mismatch, with resistors at either corner, still trims into the gm row,
  and ``make mc`` simulates trimmed gm and the 16 DAC steps with mismatch at
  both resistor corners.
- Each copy is held to its stated ratio by its mean error as well as by its
  sigma, at every corner, supply and temperature. A mean error over 2 %, the
  sigma limit of the copy rows, fails, so a copy that is wrong in every sample
  or dead fails.
