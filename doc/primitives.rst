Primitive library
=================

Every device of a LOCAN block is an instance of one of our own primitive
cells. Each primitive is a Python generator in ``locan/primitives``. For one
set of parameters it writes three views under ``build``:

- ``tcl/CELL.tcl``, a Magic script that draws the cell with box, paint and
  label commands and then saves ``mag/CELL.mag`` and ``gds/CELL.gds``
- ``spice/CELL.spice``, the netlist that LVS compares against
- ``tags/CELL.json``, a sidecar with the devices, their merged size and the
  bounding box of the diffusion (for the matched cells, one entry per unit,
  tagged sensitive, which the ring check reads)

No kit macro or kit device generator is used. The layout and the netlist come
from the same parameters, so they can only disagree through a bug in the
generator, which LVS then finds. ``make`` runs every generator and then Magic
on every script. The cells that ``make`` builds are listed in
``locan/primitives/cells.py``, and a cell name starts with ``locan_`` and
carries its parameters (``w0p42`` is 0.42 um, ``s8`` a stack of eight, ``f2``
two fingers, ``d`` end dummies, ``n8`` a pair ratio of eight, ``11111`` the
unit counts of a mirror, ``c`` a cascode).

Stacked unit device
-------------------

The unit device is a row of gates on one diffusion strip. Each finger has
``stack`` gates in series between two contact columns, and the columns
alternate between S and D, so fingers share their columns. The diffusion
between stacked gates has no contact, and the node there is named
``n<finger>_<k>`` in the netlist. All gates of the cell are joined by one poly
bar above the diffusion.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - device
     - nfet_01v8, nfet_01v8_lvt, nfet_g5v0d10v5, pfet_01v8, pfet_01v8_lvt
     - anything else stops the generator
   * - W
     - 0.42 to 100 um
     - width of one unit
   * - L
     - device minimum to 20 um
     - 0.15 um for nfet_01v8, nfet_01v8_lvt and pfet_01v8, 0.35 um for
       pfet_01v8_lvt, 0.5 um for nfet_g5v0d10v5
   * - stack
     - 1 or more
     - gates in series in one finger
   * - fingers
     - 1 or more
     - fingers in parallel
   * - dummies
     - on or off
     - one extra gate at each end

W and L must lie on the 5 nm grid. A bad parameter stops the generator with an
error that names the cell and the limit, and nothing is written, also when
the bad cell comes after good ones in the list of cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - metal1, bus above the diffusion
     - drain columns
   * - G
     - metal1, top bus
     - all gates, through one poly contact per finger
   * - S
     - metal1, bus below the diffusion
     - source columns
   * - B
     - metal1, bottom bus
     - body tap strip along the whole cell

Every port is labelled on metal1 at the left end of its bus, in the order D,
G, S, B, which is also the order of the ``.subckt`` line.

The body tap is a strip of p-tap (n-tap in an n-well for the pMOS devices)
below the device, so the cell is clean alone in Magic's full rules and in the
kit's KLayout deck. An end dummy has its gate on B and both of its terminals
on the net of the column next to it, so LVS drops it as a shorted device. The
dummies still appear in the netlist (``XDUMMY_L`` and ``XDUMMY_R``), because
their capacitance is real.

The gate contacts are placed above the tops of the drain straps, and the
dummy gate contacts below the feet of the source straps. No contact pad then
shares a row with a strap, and short gates at the minimum L stay clean.

For nfet_g5v0d10v5 the cell uses the thick-oxide types of Magic, and one
thick-oxide marker (HVI) covers the whole cell with 185 nm to spare. Magic
grows its own marker only around thick-oxide diffusion, so the script adds
the rectangle as a mask hint.

Guard rings
-----------

A guard ring is a closed rectangular ring of tap with a continuous contact row,
li and metal1 over it, and one port B on metal1 at the lower left corner. The
p-tap ring lies in the substrate, and the n-well ring is an n-tap ring inside
an n-well ring that extends 215 nm past the tap on both sides. The
parameters are the width and height of the opening inside the ring, at least
1 um for the p-tap ring and 1.27 um for the n-well ring, whose opening is also
the n-well spacing. The netlist of a ring is a subcircuit with the one port and no
device.

Matched pair and common-centroid mirror
---------------------------------------

Both matched structures are drawn by one array generator
(``locan/primitives/matched.py``). Every unit is a diffusion island of its
own, with the source column on the left, ``stack`` gates in series and the
drain column on the right. All units face the same way and see the same
surroundings, so no unit shares a column with a neighbour. The islands sit on
a grid with a 400 nm gap between diffusions, and every grid row has the same
buses, so the pitch is the same in every row and every column.

Units are dealt to the grid nearest its centre first. A side with an odd
count takes the free slot nearest the centre, and the rest go in pairs of
slots that mirror each other through the centre. The generator tries the
grids from the fewest slots up (the squarest first among equal counts) and
keeps the first one that meets the rule of the structure. Slots that stay
empty get dummy islands, so the array stays regular.

.. list-table::
   :header-rows: 1

   * - Structure
     - Rule of the pattern
     - Parameters
   * - matched pair
     - both sides on exactly the same centroid in x and y
     - device, unit W and L, stack, ratio N, dummies
   * - common-centroid mirror
     - every output's centroid within one unit pitch of the diode's, with
       the pitch taken along x and y
     - device, unit W and L, stack, unit counts (diode first), cascode

For an even N the small side of a pair is one unit and sits at the centre. An
odd N has no such pattern with one small unit, so the small side is then two
units, and N = 1 gives the cross-coupled 2 × 2 pattern. The large side always
has N times as many units. Examples are N = 8 on a 3 × 3 grid with the small
unit in the middle, and N = 4 on one row (large, large, small, large, large).

The first entry of a mirror's unit counts is the diode, whose drain is tied
to G inside the cell. With ``[1, 1, 1, 1, 1]`` no row of five keeps the outer
outputs within one pitch, so the generator uses a 3 × 3 grid with the diode
in the middle and the four outputs beside it. A mirror always has a border of
dummy islands on all four edges, and a pair has one when its dummies are on.
A dummy island has the same gates as a unit, with its gates on B and both
columns on S.

The cascode option puts a second group of ``stack`` gates with its own gate
net (GC) into every unit, between the mirror gates and the drain column, so
every unit becomes a cascoded branch. The cascode gates are drawn in line on
the unit's own diffusion, not as a second row of islands, and the node
between the two groups has no contact. The diode branch then has its top
drain on G, and GC is biased from outside. Both gate groups of a unit need a
poly contact of their own, so stack × L must be at least 0.33 um.

Each row has metal1 buses for every net, the drains and S below, and the
gates above the gate contacts. The diode of a mirror has a drain bus of its
own, which a short li tie at the left of the array joins to the G bus in
every row. A strap from the diode's drain column straight up to G would pass
the gate contacts, which short gates leave no room for. In a cell with more than one row, the buses of
a net are joined by a vertical li trunk at the left of the array, with one
mcon on each of that net's buses. li is slow but carries only nanoamperes
here.

.. list-table::
   :header-rows: 1

   * - Port
     - Pair
     - Mirror
   * - drains
     - D1 (small side), D2 (large side)
     - D1 to Dn, one per output
   * - gates
     - G1, G2
     - G, which is also the diode's drain, and GC with the cascode
   * - S
     - common source
     - common source
   * - B
     - body ties of every row
     - body ties of every row

Ports are labelled on metal1 at the left end of the bottom row's buses, in
the order of the ``.subckt`` line (pair: D1 G1 D2 G2 S B, mirror: G D1 ... Dn
[GC] S B). The netlist holds every unit as its own devices (``XM1_1_1`` is
side 1, unit 1, gate 1, ``XM0_2_3`` the diode's second unit, third gate) and
every dummy island (``XDUMMY_row_column_gate``). No instance carries ``m=``.

Cells with a guard ring
-----------------------

A composed cell places a matched cell and a guard ring as subcells. The ring
is a ring cell of its own, sized so that its opening clears the matched
cell's outline (thick-oxide marker included) by 1 um for a p-tap ring and
1.3 um for an n-well ring, which keeps the two n-wells 1.27 um apart. A
metal1 strap joins the ring to the bottom B bus, and the ports are labelled
again in the top cell. The top cell draws no device. Its netlist instantiates
the matched cell's subcircuit, and its sidecar carries the tagged units moved
into the top cell and the ring with its hole (the inner edge of the tap).

Guard-ring check
----------------

``locan/checks/ring_enclosure.py`` checks that every device tagged sensitive lies
inside the hole of a closed guard ring of the right kind: a p-tap ring for
nMOS and an n-well ring for pMOS. It is KLayout Python and runs in the
interpreter that ``PYTHON_EXE`` names::

    $PYTHON_EXE -m locan.checks.ring_enclosure build/gds/CELL.gds build/tags/CELL.json

It flattens the streamed layout, takes every merged tap shape with a hole as
a closed ring, and prints one line for each tagged device with the ring that
holds it. It fails when a device lies outside, when the layout lacks a device
that the sidecar names, or when a ring of the sidecar has a gap, and it
stops with an error on a missing or unreadable layout or sidecar.
``make check-rings`` runs it on every composed cell, and ``make test`` calls
that target after pytest.

Cells built
-----------

The areas below are the figures of ``signoff run signoff/primitives.toml``
in ``make test`` on 2026-12-24 (the bounding box of the streamed layout, implants included).

.. list-table::
   :header-rows: 1

   * - Cell
     - Device or kind
     - W / L (um)
     - Stack, fingers or grid, dummies
     - Area (um²)
   * - locan_nfet_01v8_w1_l12_s8
     - nfet_01v8
     - 1 / 12
     - 8, 1, off
     - 406.5
   * - locan_nfet_g5v0d10v5_w4_l4_f2
     - nfet_g5v0d10v5
     - 4 / 4
     - 1, 2, off
     - 69.0
   * - locan_nfet_01v8_lvt_w1_l4_s4
     - nfet_01v8_lvt
     - 1 / 4
     - 4, 1, off
     - 72.2
   * - locan_pfet_01v8_w1_l10_d
     - pfet_01v8
     - 1 / 10
     - 1, 1, on
     - 132.1
   * - locan_nfet_01v8_w0p42_l0p15_f2_d
     - nfet_01v8
     - 0.42 / 0.15
     - 1, 2, on
     - 8.2
   * - locan_pfet_01v8_lvt_w0p42_l0p35_f2
     - pfet_01v8_lvt
     - 0.42 / 0.35
     - 1, 2, off
     - 7.0
   * - locan_nfet_g5v0d10v5_w0p42_l0p5_f3_d
     - nfet_g5v0d10v5
     - 0.42 / 0.5
     - 1, 3, on
     - 17.9
   * - locan_ptap_ring_10x6
     - p-tap guard ring
     - opening 10 × 6
     -
     - 78.3
   * - locan_nwell_ring_10x6
     - n-well guard ring
     - opening 10 × 6
     -
     - 89.7
   * - locan_pair_nfet_g5v0d10v5_w2_l2_n8_d
     - pair, nfet_g5v0d10v5, N = 8
     - 2 / 2
     - 1, 3 × 3 grid, dummies on
     - 560.6
   * - locan_pair_nfet_01v8_w1_l12_s8_n4
     - pair, nfet_01v8, N = 4
     - 1 / 12
     - 8, 1 × 5 grid, dummies off
     - 2566.3
   * - locan_mirror_pfet_01v8_w1_l10_11111
     - mirror [1, 1, 1, 1, 1], pfet_01v8
     - 1 / 10
     - 1, 3 × 3 grid, dummies on
     - 1887.0
   * - locan_mirror_pfet_01v8_lvt_w1_l4_11_c
     - mirror [1, 1] with cascode, pfet_01v8_lvt
     - 1 / 4
     - 1 and 1 cascode, 1 × 2 grid, dummies on
     - 633.2
   * - locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap
     - the N = 8 pair in a p-tap ring
     - 2 / 2
     - as the pair
     - 721.4
   * - locan_mirror_pfet_01v8_w1_l10_11111_nwell
     - the [1, 1, 1, 1, 1] mirror in an n-well ring
     - 1 / 10
     - as the mirror
     - 2292.3
   * - locan_pair_nfet_01v8_w0p42_l0p15_n1_d
     - pair, nfet_01v8, N = 1
     - 0.42 / 0.15
     - 1, 2 × 2 grid, dummies on
     - 127.7
   * - locan_mirror_nfet_01v8_w0p42_l0p15_11
     - mirror [1, 1], nfet_01v8
     - 0.42 / 0.15
     - 1, 1 × 2 grid, dummies on
     - 80.3
   * - locan_mirror_pfet_01v8_lvt_w0p42_l0p35_11_c
     - mirror [1, 1] with cascode, pfet_01v8_lvt
     - 0.42 / 0.35
     - 1 and 1 cascode, 1 × 2 grid, dummies on
     - 140.7

The six cells at the minimum W and L are there to keep the short-gate
geometry under sign-off. They are not yet used by a block. The two short
mirrors were added after a first version, in which the diode's drain strap
ran up through the gate contact row, failed li.3 and mcon.2 at these sizes. The grids of the
matched cells are the core grids, before the border of dummies. The rings of
the two composed cells (``locan_ptap_ring_19p2x34p52`` and
``locan_nwell_ring_60p29x35p31``) are built as parts and are not listed on
their own.

Checks and faults
-----------------

Sign-off runs DRC, LVS and extraction on every listed cell. In the run named
above, all eighteen cells are clean in DRC, and the sixteen cells that hold
devices pass LVS. LVS refuses the two guard rings, because their netlist
holds no device. That item is open in the pending list with a ``tool:``
reason, and our own ring netlist check stands in for it. That check runs
Magic's extraction on the streamed ring and passes only when the cell has one
port, one net carrying that port's name and no device. For the p-tap ring,
Magic folds the net into the substrate, which the check then counts as the
net. The check is ``python -m locan.checks.ring_net GDS CELL``, and
pytest runs it on both rings. In a composed cell the ring sits next to
devices, so LVS runs there as usual.

Each cell has two faults, generated by ``tests/faults/make_patches.py`` as
patches on the cell's Magic script:

- every unit of the merged device is drawn wider by 3 % (rounded up to the
  5 nm grid), in the layout only, and the script stops if the merged width
  would then move by less than 3 %. For a pair this is every unit of side 1,
  for a mirror every unit of the diode, and for a composed cell the patch
  goes into the placed cell's script.
- two port labels trade places (G and D for the unit device, the first two
  ports for the matched and composed cells)

A composed cell has a third fault that leaves its ring out. LVS has no
reason to fail there, so that fault runs ``make check-rings``, which must
fail and print OUTSIDE. A fault of one more kind cuts the space between
stacked gates from 210 nm to 200 nm in the generator, which the DRC of the
8-stack must catch. In the run named above, all 35 faults of the cells that
hold devices, including the two ring deletions and the spacing fault, were
caught. The four ring faults cannot be caught, because a ring has no device
and one net (a wider strip leaves LVS nothing to compare, and there is no
second label to swap with). They are written anyway and listed as misses in
the pending list.

The guard-ring check has its own tests, on small layouts that
``tests/cases/ring_cases.py`` draws with KLayout at test time: a device just
inside its ring passes, and the same device one grid step onto the ring, a
ring with a one-grid gap, an nMOS inside only an n-well ring, two devices of
which the second lies outside (in both sidecar orders), a sidecar that names
a device that the layout lacks, and a missing or garbled sidecar all fail.
The enclosure that the check finds is compared, device by device, with a
second method that subtracts the ring holes from the device box with
KLayout's region booleans, on three of those cases and on
``locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap``. The two methods agree in
every case.

The centroid rule of the matched cells is checked twice. The generator
checks it on the grid, and pytest computes the centroids again from the
bounding boxes of the units in the sidecar, in micrometres, for pairs of
ratio 1 to 8 and for several mirrors.

Not built yet
-------------

The cap_mim_m3_1 unit array, the res_xhigh_po string and the xschem symbols of
the primitives are not built yet. There is no bench of a primitive yet, so
the primitive configuration has no row of its own in the specification
table. Each of these is listed in the pending list.
