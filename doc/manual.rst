Ensweak reference manual
========================

Ensweak sizes weak-inversion circuits on SKY130 from a spec file, a topology
and lookup tables that it builds with ngspice, and writes a SPICE netlist, a
Magic Tcl layout script and the benches that sign-off runs. The tool is proved
on two blocks, the ultra-low-gm OTA ``ulgm_ota`` and the nanoamp bias block
``nano_bias`` that feeds it. This release sizes and lays out both, and the
benches gm, copy, mc and trim_yield run both blocks in one deck. The trim
register and the hand-over views follow, and each open part has a ``brief:``
row in ``signoff/pending``.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``ensweak size CELL``
     - ``design/CELL.toml``, the sizing result, from ``specs/ensweak.toml``,
       the topology and the tables (``make size``); ``--option KEY=VALUE``
       sets an option of the topology
   * - ``ensweak verify CELL``
     - the sizing's predicted ID, gm/ID and inner node voltages beside
       ngspice's operating point of ``cells/CELL.spice`` at every point of the
       grid; exit 1 when a miss over 10 % has no ``sizing:predict`` row in
       ``signoff/pending`` or such a row has no miss
   * - ``ensweak design``
     - ``cells/CELL.spice``, ``layout/CELL.tcl`` and ``build/layout/CELL.gds``
       for every cell, and the bench decks, ``benches/offset.sp``,
       ``ac.sp``, ``noise.sp`` and ``linrange.sp`` of the OTA and
       ``benches/line.sp``, ``startup.sp``, ``gm.sp``, ``copy.sp``, ``mc.sp``
       and ``trim_yield.sp`` of the bias block, from the sizing results
   * - ``ensweak netlist CELL``
     - ``cells/CELL.spice``
   * - ``ensweak layout CELL``
     - ``layout/CELL.tcl`` and its GDS; ``--no-magic`` writes the script only
   * - ``ensweak gds CELL``
     - the GDS from the layout script as it stands (``make gds``)
   * - ``ensweak check-layout CELL``
     - the GDS held to the array plan, exit 1 on a missing unit or dummy or a
       missing or broken guard ring
   * - ``ensweak luts``
     - the device, resistor and drain junction tables in ``build/luts``
       (``make luts``)
   * - ``ensweak mismatch``
     - the Pelgrom coefficients in ``build/luts/mismatch.json`` (``make
       mismatch``)
   * - ``make mc``
     - 500 mismatch samples of the mc bench on both extracted blocks at tt,
       27 C and 1.2 V through ``signoff sim``, and ``runs/ota-offset-mc.md``
       from them (``python3 -m ensweak.mcreport report``), which holds the
       sizes it was made for and the predicted sigmas of the offset, of
       ``iref``, of ``ib1`` against it and of ``ib1``, each held to 10 % of the
       simulated one; then 250 samples of the trim_yield bench at each of tt,
       ss, sf and fs and ``runs/trim-yield-mc.md`` from them (``python3 -m
       ensweak.trimreport report``), with Gm at the nominal code before the trim beside
       the trimmed yield. ``MC_JOBS`` sets the cores
   * - ``python3 -m ensweak.trimreport check``
     - exit 1 when the committed trim report was not judged at 27 C and 1.2 V
       and at all four extremes of the grid of row gm_trimmed
   * - ``python3 -m ensweak.mcreport ci``
     - the 40-sample offset sigma of the last sign-off run at each point of
       the offset_sigma row, with its 95 % interval and the predicted sigma
       (the last step of ``make test``)

``make`` installs the package and runs ``luts``, ``mismatch``, ``size`` and
``design``. ``make size`` sizes the OTA first and then the bias block, whose
copy current and loads are the OTA's. ``--views DIR`` writes ``cells/``, ``layout/`` and ``benches/``
under DIR and ``--designs DIR`` reads and writes the sizing results there,
which ``make views`` uses to size afresh and build fresh copies in
``build/views`` for sign-off's comparison. ``--topologies DIR`` reads the topology files from DIR. Bad input
stops the tool with one line that names the file, the key and the reason, and
no partial file is left: every output is written to a temporary file and moved
into place.

Topologies
----------

A topology is a Python file in ``topologies/``. A sized topology, such as
``ulgm_ota``, keeps the structure, roles, ratios and equations, and the sizes
come from its sizing result in ``design/``.

.. list-table::
   :header-rows: 1

   * - Name
     - Contents
   * - ``NAME``, ``KIT``
     - the cell name and the kit, which must be ``sky130``
   * - ``PORTS``
     - the port order of the subcircuit and of the layout's labels
   * - ``OPTIONS``
     - the options of the arrangement and their values in the committed design
   * - ``define(options)``
     - returns the groups (the flavours and L the sizer may choose, and its
       starting point), the devices (group, share of the group's scale,
       drain, gate, source, bulk, role), the arrays, the sense of each bias pin,
       the held pins of the test fixture, the devices meant to be off, c, K,
       the bias currents for a tail current, and ``solve``, the operating
       point at Vid = 0 from the tables. A group with ``fixed`` (W and unit
       count) is not searched, such as the OTA's compensation capacitor
   * - ``ARRAYS``
     - the devices that share an array, its rows, its dummy net, whether it
       has dummy rows and is held by the layout check (``matched``), and
       ``"pattern": "sequence"`` for units placed in the order listed without
       a common centroid, and the layout column (``"column"``, 0 by default);
       an array may hold the resistor instead of devices
   * - rings
     - ``define`` of the bias block also returns its guard rings (kind ``p``
       on ``vss`` or ``n`` on ``vdd``, and the arrays they enclose) and its
       resistor (kit device, W, its two end nets and bulk); the sizer gives
       the resistor's segment count and length

A hand-sized topology gives ``UNITS`` (unit devices by key, with device, W and
L in um) and ``DEVICES`` with a number of units in place of the share, and
needs no sizing result.

The devices are ``nfet_01v8_lvt``, ``nfet_01v8``, ``pfet_01v8`` and
``pfet_01v8_hvt`` (L from 0.15 um), ``pfet_01v8_lvt`` (L from 0.35 um) and
``nfet_03v3_nvt`` (L from 0.5 to 0.9 um), with W from 0.42 um on a 5 nm grid.
The 1.8 V models end at L = 20.2 um, and the tool refuses an L over 20 um.

Netlists
--------

Every unit of the layout plan is one instance in the netlist, dummies
included, so a device of eight units is eight lines. A resistor is one line
per segment of ``sky130_fd_pr__res_high_po_0p35``, joined end to end through
the nets ``r_1`` and on, with a dummy segment at each end whose terminals are
both on ``vss``, as Magic extracts them. A dummy ties its drain,
gate, source and bulk to the array's dummy net, which LVS drops as a shorted
device. No instance carries ``m=``. Each instance carries the drain and source
diffusion that the kit's generator draws for one unit, 0.29 um beyond the gate
(``ad`` = ``as`` = 0.29 W, ``pd`` = ``ps`` = 2 (W + 0.29)), which is exactly
what the extraction reports, so the schematic leaks as the layout does.

Layout
------

The layout script draws each unit with the kit's fet generator (nf 1, guard
ring off, gate contact on top) and places copies of that cell. Arrays are
stacked from the bottom of the cell up in the order of the topology, in one
column or in several side by side. Column 0 is at the left, and each further
column starts 1 um right of the widest row or ring of the column before it. The
arrays of a guard ring must be consecutive arrays of one column.

Arrays are common-centroid unless they are marked ``sequence``. A one-row array
is mirrored about its middle, so a device with an odd number of units must sit
in the middle, and only one may.
With an even number of rows the lower half is the upper half turned by 180
degrees. Every row has a dummy at each end, and an array marked with dummy rows
gets a full row of dummies above and below.

Each row has, from the bottom up, a tap strip, the units and the gate tracks.
Tracks are metal2, one per net and row. The source and drain tracks run over the
units, and a via drops each onto its stripe, so a unit of width W has room for
(W - 0.32 um) / 0.8 um + 1 of them. The nets that do not fit get tracks under
the units, with metal1 straps from their stripes, and the units move up by a
track pitch for each.
Each gate reaches its track above the row by a metal1 strap. A tap strip is a
substrate or well tap with local interconnect, metal1 and metal2 along the
whole row, tied to the row's bulk net. A pfet row sits in an n-well on that
net, and rows of one array on the same net share one well. The wells of the
input pair and the replica are on ``vdd``, which adds body effect where it
helps, at the hot corners where ``s1`` is low.

Each column has a channel of metal1 trunks at its left side, one for every net
of its rows that is a port, runs on more than one track or is the net of one of
its rings, and each track runs to the trunk of its net in its own column. The
channel of column 0 holds a trunk for every port, and every port is labelled
on that trunk in the top cell.

A net with trunks in more than one column is joined by a bridge, a metal3 track
0.4 um wide in a band above all columns, one track for each such net at a
pitch of 0.8 um. Via1, a metal2 pad and via2 are stacked on every trunk that
the bridge joins, and only those trunks run up into the band. Wiring is
otherwise metal1 and metal2, and the kit's unit cells use only local
interconnect and metal1, so the bridges are the only metal3 of a cell.

The resistor is a stack of horizontal segments drawn by the kit's
``res_high_po_0p35`` generator at a pitch of 0.83 um, joined in series by
metal1 at alternate ends, with a dummy segment below and above on ``vss`` and a
tap strip under the stack. A guard ring is a closed loop of tap diffusion with
contacts and local interconnect around the rows of its arrays, p+ on ``vss``
or n+ in an n-well on ``vdd``, tied to its net's trunk at its lower left
corner; the plan leaves room for it above and below those rows. The natives
are drawn by the kit's generator, which marks them as thick-oxide devices, and
Magic grows the thick-oxide marker 0.185 um past each one, so a native row with
native dummies has one marker over the whole row and no marker edge crosses a
device.

Layout check
------------

``ensweak check-layout`` reads the GDS with KLayout, finds every channel (poly
over diffusion) of the flattened top cell and looks for each unit and dummy of
the arrays marked ``matched`` at the place and size that the plan gives it,
within 10 nm. A missing or moved dummy or unit fails with its name, row and
column. A missing or unreadable GDS, a GDS with another top cell, or a topology
with no matched array fails as well.

For every guard ring of the topology the GDS must hold a closed loop of tap
diffusion under the ring's implant (p+ for ``p``, n+ inside an n-well for
``n``) and a closed loop of local interconnect over it, each with a hole that
holds the bounding box of all rows of the ring's arrays, within 10 nm. A ring
that is missing, drawn with the other implant, cut anywhere or around part of
the rows fails with its name.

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
     - 1, 2, 4, 8 and 16 um, and 0.42 um for the native, whose leakage per um
       at 0.42 um is 4.6 times lower than at 1 um (sf, 85 C, VGS = -0.35 V,
       single-device ngspice run of 2026-12-24)
   * - L
     - the device's least L, then 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8,
       4, 5.6, 8, 11.3 and 16 um; the native 0.5 to 0.9 um in steps of 0.1
   * - VGS
     - -0.2 V (native -0.6 V) to 1.4 V in steps of 10 mV
   * - VDS
     - 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0 and 1.4 V
   * - VSB
     - 0, 0.1, 0.2, 0.4, 0.6 and 0.8 V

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

The drain junction table ``build/luts/junctions.json`` holds the reverse
current of one unit's drain diffusion, drawn as above, for every device at
W = 4 and 16 um, every corner and temperature and reverse bias from 0 to
1.4 V in steps of 0.1 V, read as ``ibd`` with the transistor off and
``gmin = 1e-15`` (ngspice's default of 1e-12 S across each junction would
read as 1 pA/V). Area and perimeter both grow linearly with W, so the two
widths give any other. At 85 C a 13.98 um hvt pfet unit leaks 4.3 pA at
0.6 V, against 9 fA at 27 C (the table built on 2026-12-24, tt).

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

Spec file
---------

``specs/ensweak.toml`` holds the design targets of the OTA. Each target that
has a limit is checked against the row of ``signoff/ensweak.limits.toml``, or
of ``signoff/ensweak.toml`` for the project's own row ``offset_systematic``,
and the derivation of each number is given beside it in the file.

.. list-table::
   :header-rows: 1

   * - Key
     - Target
     - Held to
   * - ``gm``
     - 10 nA/V at the nominal code, tt, 27 C, 1.2 V
     - row gm_trimmed
   * - ``supply_share``
     - 30 nA, the OTA's part of the supply current with ib1 and ib2
     - row supply_current
   * - ``offset_sigma``
     - 0.8 of the limit, 2.4 mV
     - row offset_sigma
   * - ``offset_systematic``
     - 2.5 mV
     - row offset_systematic
   * - ``gm_supply_sensitivity``
     - 20 %/V, 100 (Gm(1.4 V) - Gm(1.0 V)) / (Gm(1.2 V) 0.4 V)
     - a budget of 24 %/V
   * - ``gmid_ratio``
     - 0.935
     - above row weak_inversion
   * - ``vds_margin``
     - 4 UT
     - at least 4 UT
   * - ``mirror_error``
     - 5 % at 85 C
     - below 10 %

The table ``[nano_bias]`` holds the targets of the bias block. A spec file
without it still sizes the OTA.

.. list-table::
   :header-rows: 1

   * - Key
     - Target
     - Held to
   * - ``supply_share``
     - 240 nA, the block's own current from ``vdd``, the largest over the codes
     - with the OTA's share, row supply_current
   * - ``copy_sigma``
     - 1.5 %, predicted sigma of each copy against the line diode
     - under rows copy1_match to copy4_match
   * - ``copy_error``
     - 1 %, predicted mean error of each copy at every point of the grid
     - under 2 %
   * - ``line_sensitivity``
     - 2.5 %/V, predicted, of ib1
     - under row line_sensitivity
   * - ``vds_margin``
     - 4 UT
     - at least 4 UT
   * - ``startup_leakage``
     - 1 % of Iref, the natives' current once the core runs
     - at most 1 %
   * - ``trim_low``, ``trim_high``, ``trim_step``
     - 0.80 and 1.25 of the nominal code's current at codes 0 and 15, steps of 4 %
     - at most 0.80, at least 1.25, at most 4 %

Sizing
------

``ensweak size`` chooses the flavour, L and current density of every group of
the topology by a coordinate search over the choices the topology allows. At
each candidate it sets the tail current for the Gm target at tt, 27 C and
1.2 V, derives W per share from the current and density, splits it into units
of at most 14 um (a pfet's diffusion must end within 15 um of its n-tap) and
at least 4 um (room for the division row's tracks), snaps W to the 5 nm grid,
raises the unit count until the arrays place it, and predicts the operating
point from the tables at the corners, at -20 and 85 C and at each supply. A
candidate is ranked first by the least margin of the checks (down to zero),
then by the least margin of the targets (down to zero) less 2 % for every
doubling of its gate area. A design that meets every target is therefore
ranked by area alone, and a target is missed rather than bought with an
unreasonable area.

The checks are the gm/ID of every current-carrying device over its plateau
(at least ``gmid_ratio``), the VDS of every device at 1.0 V (at least
``vds_margin`` UT), the error of each tail copy of ``ib1`` at 85 C (at most
``mirror_error``), and leakage at VGS = 0 under 1 % for the devices meant to be
off, of which the OTA has none. The targets are the systematic offset, the
supply sensitivity of Gm, the offset sigma and the supply current. The chosen
design is checked again at all 45 points of the grid. A design that breaks a
check is refused with the check, the device, the point and the margin, and
nothing is written. Otherwise the least margin of each check and target and
where it lies are printed and written to ``design/CELL.toml``, with the bias
currents, each group's flavour, W, L, scale and density and the predicted Gm,
current and offset sigma at tt, 27 C, 1.2 V. The whole grid's prediction goes
to ``build/design/CELL.json``.

``ensweak verify`` runs the same prediction at all 45 points and an operating
point of the netlist in ngspice with the fixture of the sizing result, and
sums the units of each device. The prediction counts the reverse current of
every drain and source diffusion on a node (table above), because at 85 C the
diffusions on ``nx`` carry a quarter of the conversion mirror's current and
those on ``ib1`` 2.5 % of the reference device's (predict bench at sf, 85 C,
1.0 V, ``signoff sim`` of 2026-12-24). A predicted ID or gm/ID more than 10 % off
ngspice's is a miss, written to ``signoff/pending`` as
``sizing:predict:CELL/DEVICE/QUANTITY/CORNER/TEMP/VDD``. A device on one side
only fails the run.

The offset sigma is the root sum of squares of the fitted A_VT / sqrt(W L) of
each signal-path device times its gain to the input: 1 / (1 - c) for the pair,
c / (1 - c) for the replica, gm_narrow (K - 1) / K / Gm for the narrow and wide
division devices and gm / Gm for the conversion mirror.

The bias block's devices, ratios and flavours are fixed in its topology.
``ensweak size nano_bias`` sizes the mirrors between the reference branch and
the copies for matching and sets the length of the resistor. It first predicts
ulgm_ota from its sizing result at every point of the grid, for the voltages
at which the OTA holds its ``ib1`` and ``ib2`` pins, and takes the OTA's
``ib1`` current as the target of each copy. A bisection on the resistor's
length, in 24 equal segments, then gives that current in copy ``ib1`` at
tt, 27 C, 1.2 V and the nominal code, with the pins at the OTA's voltages.

The matched groups each climb a ladder of rungs of unit W, units in series
and scale that the topology lists. Only the pfet mirrors have more than one
rung: strings of nfets in the line, whose joints couple to the copies' nodes,
held ngspice's start-up transient to steps of nanoseconds at 85 C on the
extracted block, so the DAC and the line keep single units.
Every rung keeps W times scale over the units in series, so a device keeps its
current density and VGS while its gate area grows. A string of units in series
is predicted as one unit of 1/n its width, which is exact for a long channel
with a common bulk. Until each copy's predicted sigma against the reference
branch meets ``copy_sigma``, the sizer takes the rung that buys the most
variance per um2 of gate, judged from the present shares, and solves again.
The resistor is then tuned again for the new mirrors.

The sigma of a figure is the root sum of squares over every predicted device
of its sensitivity times its threshold sigma, the fitted A_VT over the square
root of its whole gate area, and over the resistor of its sensitivity times
the kit's body matching over the root of its area. Each sensitivity comes from
the whole operating point solved again with that device's threshold moved by
1 mV either way, so the core's loop counts as well as each mirror on the way.
The figures are the reference branch's current, each copy against it and
``ib1`` itself. Each is printed with the share of every device in its
variance, and the three sigmas and the shares of ``ib1`` against the
reference branch are written to the sizing result. The core is
solved from the tables with body effect: for a branch current I2 of the K
device, the pfet diode's gate follows, then the nfet diode's current through
the pfet mirror and its gate, and the K device's current at that gate less
I2 R(T) on its source is set equal to I2 by bisection on the non-zero
solution. The cascode nodes, the bias branches, the DAC, the line and the
copies follow from the tables in turn until no node moves by 1 uV.

Every point of the grid is then checked at all 16 codes. The checks, which
refuse a design, are the operating point, the VDS of every device that
carries current at the nominal code at 1.0 V against ``vds_margin``, the natives'
leakage against Iref, the trim range at codes 0 and 15 and every step. The
targets, printed and written with their margins, are the VDS of the copies'
cascodes at the OTA's pin voltages, the copies' mean error against a quarter
of the line diode's current, the line sensitivity of ``ib1`` from its
predicted currents at 1.0, 1.2 and 1.4 V, the predicted copy sigma and the
largest supply current over the codes. The tables hold no VDS under 50 mV,
where the lower natives of the start-up stack sit when off, so below it their
current is taken as the table's at 50 mV times (1 - exp(-VDS/UT)) /
(1 - exp(-50 mV/UT)). The result holds the resistor, each group's flavour, W
and L, the predicted Iref, line and copy currents, the block's current, the
copy sigma, the working point at tt, 27 C, 1.2 V that the benches take as
their nodeset, and the least margins.

``ensweak verify nano_bias`` compares the prediction with ngspice at the
nominal code with the pins held as the sizing result's fixture says, at half
``vdd`` for ``ib1`` and ``ib3`` and a quarter for ``ib2`` and ``ib4``. The
start-up devices, the capacitor, the switches, which sit below the tables'
least VDS when on, and the DAC bits that the nominal code leaves off are not
predicted.

The OTA
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``inp``, ``inn``
     - differential input, common mode at VDD/2 as in every bench; with the
       inputs at a fixed 0.6 V on a 1.0 V supply, Gm leaves 9 to 11 nA/V at
       sf, -20 C (seen in a review's run on the extracted cells, not in a
       bench of the project)
   * - ``out``
     - output current, flowing out of the cell when ``inp`` is above ``inn``
   * - ``ib1``
     - bias current sunk by the bias block, 4.69 nA, through the tail's
       reference device; at 1.0 V the pin sits at least 0.43 V above ``vss``
       (sf, -20 C), room for a cascoded sink
   * - ``ib2``
     - bias current sunk by the bias block, 4.69 nA, out of the tail's gate
       line; at 1.0 V the pin sits 0.14 V above ``vss`` at sf, -20 C and up to
       0.45 V at fs, 85 C, room for an uncascoded nfet sink only
   * - ``vdd``, ``vss``
     - supply; ``vss`` is the only net that taps the substrate

An lvt pfet input pair with its wells on ``vdd`` drives nfet_01v8 diodes at
``na`` and ``nb``, and a replica pair at 1/8 of the tail current with crossed
inputs cancels c = 1/8 of the signal. A narrow nfet of 1/K of each diode's
width (K = 6) mirrors its current, and an hvt pfet mirror turns the two narrow
currents into one output, so Gm = gm (1 - c) / K with gm of one input device.

The tails and the reference device of ``ib1`` are hvt pfets on one gate line,
which is the ``ib2`` pin. An lvt nfet follower on ``ib1`` drives the line and
``ib2`` sinks its current, so the reference device carries exactly ``ib1``
whatever ``ib2`` is. Both bias pins sink current, as in the first cut, but
``ib2`` now biases the follower and no longer sets the replica's tail, which is
1/8 of the reference device's copy. The line carries about 1,600 um2 of tail
gates, so a capacitor of 12 lvt nfets of 10/10 um (6.5 pF or more) on ``ib1``
makes that node the loop's dominant pole. Without it the line overshoots a
10 % step of ``ib1`` by 76 to 83 % and takes 1 to 2.4 ms to settle. With it,
on the schematic with ideal sinks, a 10 % step up of ``ib1`` overshoots by
0.5 % at most, the line settles within 0.26 ms and it starts within 1.2 ms of
the later of the two bias currents (report OTA design study in ``runs/``,
section The follower loop). On the extracted OTA fed by nano_bias the
overshoot is over 0.5 % at sf, -20 C, 1.0 V, and a step down settles later
than 0.26 ms (seen in a review's run, not in a bench of the project).

At power-up the gate line and ``nx``, the gate of the hvt conversion mirror,
rise with ``vdd`` through their gate capacitance, and the bias currents alone
would take milliseconds to pull them down: the tail gates hold 3.35 pC between
``vdd`` and the line's working point at sf, -20 C, which ``ib2`` takes 1.26 ms
to remove at code 0 (report OTA start-up and follower loop in closed form
in ``runs/``), and the conversion current is a tenth of the tail's. A start-up aid
releases both. An inverter of an hvt pfet and an lvt nfet, each 1/2 um, reads
``ib1``, and while its output ``y`` is high two nfet_01v8 of 1/8 um pull the
line and ``nx`` towards ``vss``. ``ib1`` stays near ``vss`` until the reference
device conducts. Once it carries ``ib1``, the pin sits one follower VGS above
the line and so one tail VSG less that VGS under ``vdd``, so the inverter's
pfet, of the tails' flavour, sits the follower's VGS below the tails' VSG and
is off. ``y`` then rests at ``vss`` and the pull-downs leak at most 0.40 % of
the conversion diode's current (mpx at sf, 85 C, 1.0 V, sizing of 2026-12-25),
which the sizer holds under 1 % as for every device it names off. The option
``start = "none"`` draws the OTA without the aid, as the fault ``startup_aid``
does.

Every pfet with its source on ``vdd`` is pfet_01v8_hvt, because an lvt pfet
there cannot be in weak inversion at -20 C and hold a nA current at 85 C.
The sizes are in ``design/ulgm_ota.toml``, and the choice of this arrangement
over the others is the OTA design study in ``runs/``. The pin voltages above
are the sizer's prediction (``build/design/ulgm_ota.json`` of the sizing of
2026-12-24).

Benches
-------

The OTA's own benches (offset, ac, noise, linrange, wi and predict) feed
``ib1`` and ``ib2`` from ideal current sources at the currents of the sizing
result; they judge the OTA's own figures. Every row that needs the bias block
is measured with nano_bias feeding two ulgm_ota in one deck, as a gm-C filter
uses them: ``ib1`` and ``ib2`` into the first OTA and ``ib3`` and ``ib4`` into
the second, each copy read through a 0 V source ``vsK`` in series with it,
both OTAs on the same inputs about VDD/2 and each output held at VDD/2. The
trim pins are driven by VCVS of the supply at 0 or 1. The current of the
reference branch, the one that the resistor sets, is read through a replica of
the resistor (24 segments of res_high_po_0p35 at L = 138 um) held at the
voltage of ``nr`` by a unity VCVS; the replica's own mismatch, some 0.1 % of
sigma by the card's Pelgrom term over 24 segments, adds to the copies'. The
line and start-up benches hold the trim at the nominal code, 7, and read ``ib1`` through
``vs1``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
   * - ``wi``
     - ``python3 -m ensweak.checks.wi ulgm_ota`` on sign-off's netlist: gm/ID
       of every current-carrying device at its operating point over its
       plateau, the largest gm/ID of a probe of the same flavour, W and L at
       the same VDS and VSB over VGS from -0.6 to 1.2 V in 5 mV steps with
       gmin = 1e-15, printed as ``gmid_ratio_min`` with the device that sets it.
       A device whose drain and source share a net (a dummy or a capacitor)
       carries no channel current and is left out, as is one under 10 fA
   * - ``predict``
     - ``python3 -m ensweak.checks.predict ulgm_ota`` on sign-off's netlist:
       the sizing's predicted ID and gm/ID of every device against ngspice's
       operating point, the extracted units matched to the schematic's devices
       by type, gate, bulk and the unordered drain and source nets and summed,
       printed as ``err_max_pct`` with the device, quantity and point; the
       table of every figure is left in the run folder as ``predict.txt``. A
       unit that matches no device, or a device without units, fails
   * - ``offset``
     - ``benches/offset.sp``: the Vid at which the output current crosses zero
       with the inputs about VDD/2 and the output held at VDD/2, printed as
       ``vos_mv``. A sweep from -0.2 to 0.2 V in 20 mV steps finds the
       crossing and a second one in 0.5 mV steps within 4 mV of it places it
   * - ``ac``
     - ``benches/ac.sp``: Gm as the AC current into the output source with
       Vid driven, and the output admittance with the output source driven,
       with the 32 pF integrating capacitor of a 50 Hz gm-C stage at 10 nA/V
       on the output. That capacitor and the next stage's gate carry no DC
       current, so the loaded DC gain is Gm over the output conductance,
       read at 1 mHz and printed as ``gain_db``, with ``gm_f3db_hz``, the
       frequency where Gm has fallen by 3 dB
   * - ``noise``
     - ``benches/noise.sp``: ``.noise`` of the output current, read through a
       1 Ohm CCVS in series with the output source, referred to Vid and
       printed at 10 Hz as ``vn_10hz_uv`` in uV/rtHz. The bias sources are
       noiseless
   * - ``linrange``
     - ``benches/linrange.sp`` writes the output current over Vid from -0.1 to
       0.1 V in 2 mV steps, and ``python3 -m ensweak.checks.linrange`` finds
       the offset, the slope there by central differences, and the first
       point on either side where the slope leaves 10 % of it, each edge
       placed by linear interpolation; printed as ``vin_mvpp``. An edge
       beyond the sweep, no crossing or several crossings fail

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
   * - ``line``
     - ``benches/line.sp``: the bias block with two ulgm_ota on its copies,
       ``ib1`` and ``ib2`` of the first and ``ib3`` and ``ib4`` of the
       second, their inputs and outputs at VDD/2. The supply is swept from
       1.0 to 1.4 V in 50 mV steps, ``ib1`` is written to ``line.txt``, and
       100 (max - min) / I(1.2 V) / 0.4 V is printed as ``sens_pct_v`` in
       %/V (row line_sensitivity)
   * - ``startup``
     - ``benches/startup.sp``: the bias block at code 0 feeding two ulgm_ota
       as the system benches do, each OTA's ``vdd`` through its own
       zero-volt source. The supply ramps from 0 V over ``tramp`` and the
       transient runs 2 ms past the ramp with Gear integration and steps of
       10 us at most, writing the four copies, both OTAs' supply currents and
       the core's current to ``startup.txt``; then an operating point at
       the full supply gives each one's on-state, printed as ``ib1_na`` and
       so on beside its prediction ``ib1_pred_na``. ``python3 -m
       ensweak.checks.startup`` prints for each of them the time from the end
       of the ramp to its last entry into 2 % of its on-state, interpolated
       at the band's edge (``t_ib1_us`` to ``t_ota2_us`` and ``t_core_us``):
       0 if it is inside the band at the end of the ramp and stays there, and
       the whole window, 2000 us, if it is outside the band at the end or its
       on-state is not above half its prediction. ``t_start_us``, the latest
       of the copies and OTA supply currents, is the figure of rows
       startup_time and startup_time_cold; the core's time is printed and not
       counted. A missing or garbled file or value fails

   * - ``gm``
     - ``benches/gm.sp``: Gm of the first OTA at mid-scale, code 8, and the row's point,
       ``gm_untrimmed_nav`` (stretch row gm_untrimmed), as the AC current into
       its output source at 1 mHz with Vid driven; the supply current at code
       15; then at 27 C and 1.2 V the code search below; then, back at the
       row's temperature and supply, Gm of both OTAs at that code,
       ``gm_nav`` and ``gm2_nav`` (rows gm_trimmed and gm2_trimmed), the
       supply current ``itotal_na``, the larger of code 15's and the
       calibrated code's (row supply_current), ``code``, ``ib1_na`` and the
       errors of ``ib3`` and ``ib4`` against ``ib1`` and ``ib2`` in percent
       (rows copy3_ratio and copy4_ratio). The temperature is changed inside
       the run with ``option temp`` and the row's is read back from a 1 Ohm
       resistor, so the search costs no second run
   * - ``copy``
     - ``benches/copy.sp``: one operating point at the nominal code, ``iref_na`` and
       each copy's ``ibK_na`` and ``ibK_pct`` = 100 (IK / (rK Iref) - 1),
       rK the design ratio of the copy to the reference branch from the unit
       counts of the topology (a quarter at the nominal code), without mismatch (rows
       copy1_mean to copy4_mean)
   * - ``mc``
     - ``benches/mc.sp``: one mismatch sample, the copies' errors as in the
       copy bench against the reference branch of the same sample (rows
       copy1_match to copy4_match) and the first OTA's offset ``vos_mv``
       (row offset_sigma), the Vid of zero output current found by a secant
       search on three operating points: Vid = 0, 1 mV, the secant's zero,
       and then the secant through that point and the farther of the first
       two
   * - ``trim_yield``
     - ``benches/trim_yield.sp`` (``make mc`` alone): the copies and Gm of
       both OTAs (``gm1_nominal_nav``, ``gm2_nominal_nav``) at the nominal code at 27 C
       and 1.2 V, the code search, and Gm of both OTAs at the chosen code at
       27 C and 1.2 V and at -20 and 85 C by 1.0 and 1.4 V, printed as
       ``gm1_m20c_1v0_nav`` and so on

The code search of the gm and trim_yield benches probes the nominal code first,
then the code at which Gm would reach the target of the spec file: with Gm
taken as following the DAC's line current, (19 + code) steps, until codes on both sides
of the target are probed, and on the line through the two ends of that bracket
afterwards. Each estimate is rounded towards the far side of the target and
kept inside the bracket, and the search stops when the bracket is one step
wide, taking the closer of its two codes, or the end code when the target lies
beyond an end; three or four AC points in the runs so far. The design ratios
are written into the decks from the topology and the committed sizing, so a
fault that changes a built view leaves the bench's ratio as it was.

The start-up bench loads the copies as a filter does, because the time that
matters is the OTAs'. An OTA's supply current holds its tails, its reference
device and its conversion mirror, so it settles only once the tail's gate line
and ``nx`` have come down, while a copy current can settle long before: before
the start-up aid, a copy settled 279 us after the ramp with its pin
pre-charged while the line stood at 0.50 V and the tails carried almost
nothing (review of commit 5ca420c, finding P1 of the design review). The bench
runs at code 0, the least line current, as the trim register does not hold its
reset code from the start of the ramp yet. Row startup_time_cold repeats the
bench's slowest corner and temperature, sf and -20 C at 1.0 V, and the start-up
faults are tried on it, so that each runs three decks rather than sixty. With
the trapezoidal rule the current of a source that holds a node drifted by 3 %
over the 2 ms after the ramp while every node voltage stood still (ss, -20 C,
1.0 V, schematic run of 2026-12-24), so the bench integrates with Gear. Steps of
5 us at most gave the settling times of steps of 2 us within 3.1 us in a third
of the time (sf, -20 C, 1.0 V, 1 ms ramp, ``signoff sim`` of 2026-12-25 on the
extracted blocks before the start-up aid). Steps of 10 us gave those of 5 us
within 8 us at the worst point (sf, -20 C, 1.0 V, 100 us ramp) in four fifths
of the time. Where a supply current lingers near the edge of its band the last
entry can move more: at ss, -20 C, 1.0 V and a 1 ms ramp the second OTA's
moved from 167.8 to 97.9 us and the figure from 167.8 to 100.3 us. Both
comparisons are single decks of the CI's extracted blocks rerun with sign-off's
start-up file on 2026-12-25.

Under sign-off's HSPICE compatibility mode (``ngbehavior=hsa``) ngspice
falls back to gmin stepping at every point of a DC sweep of the OTA, some
0.13 s a point, while without it each point starts from the last one (the
timing runs in the CI budget report in ``runs/``). The
sweeps are therefore short: the offset takes 38 points and the linear range
101.

OTA datasheet
-------------

The figures are from the sign-off run within the clean-clone CI run of
2026-12-24 on commit 445cdcd, on the extracted OTA, with ``ib1`` and ``ib2`` fed by ideal sinks at the currents of
the sizing result. The rows that need the bias block are in the section Both
blocks together.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Status
   * - weak_inversion
     - 0.916 min
     - 0.9388 to 0.9685
     - sf, -20 C, 1.4 V
     - met
   * - prediction
     - 10 % max
     - 0.072 to 0.525 %
     - sf, 85 C, 1.4 V
     - met
   * - offset_sigma (40 samples)
     - 3 mV max
     - 1.08 mV at -20 C, 1.00 mV at 85 C
     - tt, -20 C
     - met
   * - offset_systematic (project row)
     - +/-3 mV
     - -1.53 to +1.91 mV
     - sf, -20 C, 1.0 V
     - met
   * - dc_gain (stretch)
     - 40 dB min
     - 43.5 to 44.8 dB
     - sf, -20 C, 1.0 V
     - met
   * - noise_10hz (stretch)
     - 3 uV/rtHz max
     - 2.80 to 3.62 uV/rtHz
     - sf, 85 C
     - missed at 10 of 15 points
   * - linear_range (stretch)
     - 100 mVpp min
     - 41.0 to 55.8 mVpp
     - fs, -20 C
     - missed
   * - ota_area (stretch)
     - 10,000 um2 max
     - 39,229 um2
     -
     - missed

The predicted offset sigma at tt and 1.2 V is 1.234 mV at -20 C and 1.174 mV
at 85 C, inside the 95 % intervals of the 40-sample figures (0.885 to
1.387 mV and 0.821 to 1.286 mV). On 500 samples at tt, 27 C, 1.2 V of both
blocks together, the OTA with its start-up aid, the simulated sigma is
1.163 mV (95 % interval 1.095 to 1.240 mV) against the predicted 1.213 mV
(report OTA input offset over mismatch samples in ``runs/``, ``make mc`` of
2026-12-25). Gm falls by 3 dB at 476 to 954 Hz over the points of the ac
bench, and 75 % of the input noise power at 10 Hz at tt, 27 C comes from the
narrow division devices (``tests/test_noise.py``).

With its start-up aid (finding P1 of the design review) the OTA read, in the
sign-off run of 2026-12-25 on commit ac0869e with the bias block as its
source: weak_inversion 0.9388 (sf, -20 C, 1.4 V), prediction 0.082 to
0.402 %, offset_systematic -1.63 to +1.91 mV, offset_sigma 1.04 and 1.07 mV
over 40 samples, dc_gain 43.5 dB at least, noise_10hz 3.62 uV/rtHz at most and
linear_range 41.0 mVpp at least. Its bounding box grew to 43,908 um2, as the
aid's three rows of one unit each add their height to the single column.

Bias block
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply; ``vss`` taps the substrate, as in the OTA
   * - ``trim0`` to ``trim3``
     - trim code at logic levels, ``trim3`` the most significant bit; code 7
       gives the nominal current
   * - ``ib1`` to ``ib4``
     - copies sunk from ulgm_ota's ``ib1`` and ``ib2`` and from a second
       OTA's, a quarter of the line current each, 4.69 nA at code 7, tt,
       27 C and 1.2 V

The reference is a beta multiplier. The nfet diode m1 (2 units of
nfet_01v8_lvt 4/16 um) and the K device m2 (16 units, K = 8) share the gate
line ``ng``, m2's source sits on 24 segments of res_high_po 0.35/138 um
(3.32 Mohm at tt, 27 C), and the pfet mirror m3, m4 forces equal branch
currents, 18.6 nA at tt, 27 C (sizing of 2026-12-25). Both mirrors have
low-voltage cascodes, nfet_01v8_lvt 4/2 um under ``vbn`` and pfet_01v8_lvt
4/4 um under ``vbp``. ``vbp`` is the gate of a narrow pfet diode fed by a copy
of m1, and ``vbn`` the gate of an nfet_01v8 diode fed by a copy of that pfet
diode, so both bias branches hang off ``ng``. The pfet mirror runs at some
150 nA per square, because its gate voltage must leave 4 UT to each of m4
and its cascode at fs, 85 C, where m4's VSG is 283 mV at that density (sizer's
tables, 2026-12-25), while
the nfet side runs near 37 nA per square.

Each pfet mirror from the core to the line (m3, m4, mdd, mpl and mlf) is two
strings of five pfet_01v8_lvt 5/16 um units in series, which conducts as one
10/80 um device. A wider mirror would match better but run at a lower density,
and its VSG would fall under the 8 UT that m4 and its cascode need at fs,
85 C. The kit's continuous models end at L = 20.2 um, so the strings give the
area at the density that the cascodes need, 25 times a single 2/16 um unit's.

mdd copies m4 into ``nd``, a diode of 26 steps of two nfet_01v8 1/16 um units.
The DAC mirrors ``nd`` into ``pl``, a pfet diode: 19 fixed steps and groups of
1, 2, 4 and 8 steps switched by nfet_01v8 4/1 um switches on ``trim0`` to
``trim3``, each group under its own cascode, so code 0 gives 19/26 of the
nominal current, code 15 gives 34/26 and a step is 1/26 (3.85 %). Two units a
step keep every device of the DAC's arrays at an even unit count. mlf copies
``pl`` into the line diode ``nl``, 8 units of nfet_01v8 4.4/16 um, and each
copy is 2 of those units under a cascode unit that runs at the density of the
line diode's cascode, so copies and line diode share their VDS. Every diode of the chain is
drawn through its cascode, so each mirror's two sides see the same VDS at
every supply. The copy rows refer each copy to the reference branch, the
current that the resistor sets, so the chain from m4 through mdd, the DAC and
mlf to the line diode counts in their errors, in its mismatch and in its
systematic error (design review, findings S3 and B2).

Three natives in series, nfet_03v3_nvt 0.42/0.9 um, inject into ``ng`` while
the kick node is high, a fourth lifts ``vbn`` and an nfet pulls ``vbp`` down,
so that no cascode bias can hold the core at zero. The strings put some 20 pF
(their gate area at about 8.4 fF/um2, an estimate, not a run)
on ``np`` and 13 pF on ``pl``, which the core's own current would take over a
millisecond to pull down at -20 C, so two nfet_01v8 4/1 um pull-downs, mkn on
``np`` and mkl on ``pl``, conduct while ``kick`` is high as well, and the line
charges ``nl`` at once. Eight pfets of 10/10 um with their source, drain and
well on ``vdd`` couple ``kick`` up with the supply and hold it up through a
ramp of 100 us, and mkd, a copy of m1, pulls it to ``vss`` once the core runs.
The natives then sit at VGS = -V(ng) and -V(vbn) and the pull-downs at
VGS = 0, and the stack of three natives leaks at most 0.56 % of Iref into
``ng`` (sizing, sf, 85 C, 1.4 V).

The substrate ring on ``vss`` encloses the nfet core, its cascodes, the bias
branches' nfets and the resistor. The n-well ring on ``vdd`` encloses the pfet
mirrors from m3 to mlf, one string a row in a common-centroid array of ten
rows with dummy rows above and below, their cascodes and the pfet bias diodes.
The arrays sit in two columns joined by metal3 bridges: the kick capacitor,
the copies' cascodes, the pfet ring, the DAC's bit groups, switches and
cascodes and the natives in the first, and the pull-downs, the line, the nfet
ring and the DAC's reference array in the second. The columns are the ones of
least bounding box that a search over the plan found.

The sign-off run of 2026-12-25 on commit 63eaab6 found both cells clean in
DRC and LVS and measured on the extracted bias block:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Status
   * - line_sensitivity
     - 5 %/V max
     - 1.21 to 1.60 %/V
     - fs, -20 C
     - met
   * - startup_time
     - 1000 us max
     - 100.3 to 654.7 us with two OTAs as load at code 0
     - sf, -20 C, 1.0 V, 100 us ramp
     - met
   * - copy1_match to copy4_match
     - 2 % max, sigma of 40 samples
     - 1.11 to 1.57 %
     - tt, -20 C
     - met
   * - copy1_mean to copy4_mean
     - -2 to 2 %
     - 0.02 to 2.38 %, 7 of 45 points over
     - fs, 85 C, 1.4 V
     - missed
   * - bias_area (stretch)
     - 40,000 um2 max
     - 99,422 um2, from 95,946 um2 before the mirrors grew
     -
     - missed

The plan's rows take 49,974 um2, from 29,534 um2 before the mirrors grew,
while the bounding box grew by 3,476 um2. Row startup_time is from the
sign-off run within the clean-clone CI run of commit ef7015e, whose start-up
bench loads the copies with two OTAs that carry their start-up aid; the run
above loaded them with diodes and read 0 to 399.6 us. At the worst point the
core settles 229 us after the ramp, the copies 441 us and the OTAs' supply
currents 655 us.

With both start-up paths opened (fault ``startup_open``: the lowest native's
source and the drain of mkn) row startup_time failed, as it must; sign-off now
tries that fault on row startup_time_cold. ``ensweak verify nano_bias`` found the
predicted ID and gm/ID of every device within 1.6 % of ngspice at all 45
points (largest at m1c, ID, sf, 85 C, 1.2 V; run of 2026-12-25). A string of
units in series is read at the last unit of each string, and its gm/ID is not
compared, as no unit's gm is the string's.

The copies ``ib2`` and ``ib4`` feed the OTA's tail gate line, which ulgm_ota
holds at 0.144 V at sf, -20 C, 1.0 V, so their cascodes keep only 4 mV of VDS
there (row ``sizing:target:nano_bias/load``). ``ib2`` sets the follower's
current and not Gm, which ``ib1`` sets through the OTA's reference device.

These rules stand for the benches that run both blocks in one deck.

- The trim scales the line common to all four copies, so ``ib3`` and ``ib4``
  of the second OTA are trimmed with ``ib1`` and ``ib2``. At the calibrated
  code the gm bench fails when ``ib3`` or ``ib4`` departs from ``ib1`` or
  ``ib2`` by more than 2 % (rows copy3_ratio and copy4_ratio), and the second
  OTA's Gm is held to 9 to 11 nA/V as the first one's is (row gm2_trimmed).
- The DAC's range and nominal code are chosen so that a part at 3 sigma of
  Gm, with resistors at either corner, keeps a code of room (section Trim
  range below). ``make mc`` simulates the trimmed Gm of both OTAs under
  mismatch at tt, ss, sf and fs with sign-off's resistor and capacitor
  corners; the 16 DAC steps under mismatch are not simulated yet
  (``brief:review2:trim_mismatch``).
- Each copy is held to its stated ratio by its mean error as well as by its
  sigma, at every corner, supply and temperature (rows copy1_mean to
  copy4_mean of the copy bench). A mean error over 2 %, the sigma limit of the
  copy rows, fails, so a copy that is wrong in every sample or dead fails. The
  fault ``copy_units``, ``ib3`` built with one of its two strings, fails row
  copy3_mean and row copy3_ratio; sign-off counts the catch on copy3_ratio, as
  copy3_mean fails without the fault at ff and fs, 85 C.

Trim range
~~~~~~~~~~

The trim is chosen at 27 C and 1.2 V on the first OTA, as the gm bench does,
and Gm follows the line current, so a part whose Gm at the nominal code is G
needs (10 nA/V) / G of the nominal code's current. Code c gives (19 + c) / 26
of it, so that part takes the continuous code 26 x 10 / G - 19 and is trimmed
to the nearest code. A part keeps a code of room at its end when that code is
at most 14 at the top and at least 1 at the bottom.

The ends are set by sf with sign-off's high resistors, where Gm is lowest, and
fs with its low resistors, where it is highest. The report Trim of Gm under
mismatch in ``runs/`` (``make mc`` of 2026-12-25, 250 samples a corner) gives
the first OTA's Gm at code 7, 27 C and 1.2 V as 8.430 nA/V with a sigma of
2.04 % at sf and 11.777 nA/V with 1.93 % at fs.

.. list-table::
   :header-rows: 1

   * - Part
     - Gm at code 7, nA/V
     - Needed current
     - Continuous code
     - Code
   * - 3 sigma low at sf
     - 7.914
     - 1.264
     - 13.85
     - 14
   * - 3 sigma high at fs
     - 12.459
     - 0.803
     - 1.87
     - 2

A step is 1/26 of the nominal code's current, 3.85 %, under the 4 % of
``trim_step``; the sizing of 2026-12-25 finds the largest step at 3.90 % and the least at
3.65 % over the grid (ss, 85 C, 1.0 V), so every step rises. With 20 fixed
steps and code 8 nominal, as before, the part at sf would need code 15.38,
past the range; 19 fixed steps and code 7 centre the two ends on the range. In
the same run the samples chose codes 2 to 14, and every sample of the first
OTA held 9 to 11 nA/V at all five points at each corner.

Both blocks together
--------------------

The figures are from ``signoff run signoff/ensweak.toml`` of 2026-12-25 on
commit 63eaab6, the bias block with its matched chain, on both extracted
cells, nano_bias feeding two ulgm_ota (section Benches). The worst point is
the one nearest a limit, as sign-off names it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Status
   * - supply_current
     - 300 nA max
     - 128.9 to 225.6 nA
     - fs, 85 C, 1.4 V
     - met
   * - gm_trimmed
     - 9 to 11 nA/V
     - 9.550 to 10.865 nA/V, codes 3 (fs) to 12 (sf)
     - tt, -20 C, 1.4 V
     - met
   * - gm2_trimmed (project row)
     - 9 to 11 nA/V
     - 9.550 to 10.865 nA/V
     - tt, -20 C, 1.4 V
     - met
   * - copy3_ratio, copy4_ratio (project rows)
     - +/-2 %
     - within 3.2e-7 %
     -
     - met
   * - offset_sigma (40 samples, real bias)
     - 3 mV max
     - 1.20 mV at -20 C, 1.14 mV at 85 C
     - tt, -20 C
     - met
   * - copy1_match to copy4_match (40 samples)
     - 2 % max
     - 1.48 to 1.57 % at -20 C, 1.11 to 1.18 % at 85 C
     - tt, -20 C
     - met
   * - copy1_mean to copy4_mean (project rows)
     - +/-2 %
     - +0.02 to +2.38 %
     - fs, 85 C, 1.4 V
     - missed at 7 of 45 points, pending
   * - gm_untrimmed (stretch, at mid-scale code 8)
     - 7.5 to 12.5 nA/V
     - 8.429 to 13.009 nA/V
     - fs, -20 C, 1.4 V
     - missed at 4 of 45 points

Without mismatch the second OTA's Gm equals the first one's and ``ib3`` and
``ib4`` equal ``ib1`` and ``ib2``, so rows gm2_trimmed and copy3_ratio and
copy4_ratio bite only on mismatch or a fault. Over 500 samples at tt, 27 C, 1.2
V each copy has a sigma of 1.32 to 1.35 % against the reference branch (report
OTA input offset over mismatch samples in ``runs/``, ``make mc`` of 2026-12-25
on the OTA with its start-up aid), against 1.42 % predicted, and the core
branch itself, which the trim corrects, 0.79 %. Trimmed at 27 C and 1.2 V, the
first OTA holds 9 to 11 nA/V at all five points of the trim report in every
sample at tt, ss, sf and fs, and the second in 85.2 to 90.8 % (section Trim
range). The trim report was made on the OTA before its start-up aid and was not
run again; the aid carries only leakage once the OTA runs, and row gm_trimmed
read the same 9.550 to 10.865 nA/V with it (sign-off run of 2026-12-25 on
commit ac0869e). The fault ``division_width`` read 11.63 to 18.02 nA/V at code
0 and failed row gm_trimmed (``signoff run --only faults`` of 2026-12-24). The
fault ``copy_units`` read -48.7 to -49.7 % on row copy3_mean in that run, which
sign-off cannot count as a catch while the row fails without the fault, and
-49.84 to -49.76 % on row copy3_ratio at all 45 points, which it counts
(``signoff run --only faults`` of 2026-12-25 on a clone of the tree with that
fault alone).
