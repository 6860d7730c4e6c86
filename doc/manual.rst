Ensweak reference manual
========================

Ensweak turns a topology into a SPICE netlist and a Magic Tcl layout script for
SKY130, and sign-off judges the result. The tool is proved on two blocks, the
ultra-low-gm OTA ``ulgm_ota`` and the nanoamp bias block ``nano_bias`` that
feeds it. This release holds the OTA with hand-sized devices. The lookup tables,
the sizing, the bias block and the benches follow, and each open part has a
``brief:`` row in ``signoff/pending``.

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

The devices are ``nfet_01v8_lvt`` (L from 0.15 um), ``pfet_01v8_lvt`` (L from
0.35 um) and ``nfet_03v3_nvt`` (L from 0.5 to 0.9 um), with W from 0.42 um on a
5 nm grid. The lvt models end at L = 20.2 um, and the tool refuses an L over
20 um.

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
