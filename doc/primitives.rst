Primitive library
=================

Every device of a LOCAN block is an instance of one of our own primitive
cells. Each primitive is a Python generator in ``locan/primitives``. For one
set of parameters it writes four views under ``build``:

- ``tcl/CELL.tcl``, a Magic script that draws the cell with box, paint and
  label commands and then saves ``mag/CELL.mag`` and ``gds/CELL.gds``
- ``spice/CELL.spice``, the netlist that LVS compares against
- ``tags/CELL.json``, a sidecar with the devices, their merged size and the
  bounding box of the diffusion (for the matched cells, one entry per unit,
  tagged sensitive, which the ring check reads)
- ``sym/CELL.sym``, an xschem symbol made from the netlist (see Symbols)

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
   * - rows
     - 1 to stack, a divisor of stack
     - rows of a folded stack (see Folded stacks)

W and L must lie on the 5 nm grid. A bad parameter stops the generator with an
error that names the cell and the limit, and nothing is written, also when
the bad cell comes after good ones in the list of cells. A size that is text,
a bool, NaN or infinite is refused as not a finite number, and a whole number
too large for a float (such as 10**400) as too large a number, in every
generator and in the guard ring, whose opening is also capped at 2 mm.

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

Wide units
----------

The kit asks for a body tap within 15 um of every point of diffusion
(latch-up). Magic measures that reach from the edge of the tap contact, so
the generator allows 14.915 um, and with the tap row below the diffusion a
unit may be at most 13.315 um tall. A wider unit is drawn as k parallel bands
of W/k each, k from 2 to 16, the fewest that keep every band within the
reach and put its width on the 5 nm grid. Every band is a full row with its
own gates, columns, buses and body tap, and metal2 trunks of 0.26 um at the
left of the diffusion, one per bus, join the bands with a via1 on each bus.
The netlist holds one device per band, each of width W/k, so LVS merges them
back to the unit's W. In a matched array every unit is banded the same way,
and the sidecar gives the unit pitch and the band pitch apart. A W for which
no split of 16 bands or fewer lands on the grid is refused with the nearest
widths that split: of the 17337 grid widths above 13.315 um up to 100 um,
6471 are refused (counted with ``mos.band_split`` on 2026-12-25). The
latch-up test grows the reach of every tap contact over the diffusion of
every listed cell and of several wide units, and planted layouts must fail
it: a tall diffusion far from its tap, one band one grid step past the
limit, a tap of the wrong kind, and an n-tap outside the well.

Folded stacks
-------------

A long stack in one row is longer than a block is wide: the cascode bias
diode of the reference (32 gates of 0.42/20 um) is 647 um long. With
``rows`` above 1 the generator draws the stack as a serpentine. Row 0 starts
at the S column on the left and runs right, row 1 comes back, and so on,
each row holding ``stack / rows`` gates on a strip of its own with a contact
column at each end. Where the chain turns, the two end columns are joined by
one li strap across the gap between the rows, so the internal nodes are the
same as in one row and the netlist is unchanged, name aside. The cell name
ends in ``_r`` and the row count.

Every row keeps the levels of a single row and its own body tap, so the
latch-up reach is that of one row. The tap contacts stop 0.4 um short of
each end, which leaves li.3 spacing to the straps that cross the tap. The
G and B buses of every row meet on two metal2 trunks at the left, as in a
banded unit. S leaves on the bottom row, and D on the top row at the end
where the chain stops (left for an even row count, right for an odd one).
All four ports are labelled at the left end of their buses.

The generator refuses a row count that is not a whole number from 1 to the
stack count, one that does not divide the stack, and a fold of a unit with
more than one finger, with dummies or drawn in bands. It also refuses a row
whose gates span less than 0.55 um, the length that the shortened tap
contacts and the gate contact between the two straps need.

.. list-table:: Folded cells of the block against their one-row cells (GDS box read with KLayout, make on 2026-12-25)
   :header-rows: 1

   * - Cell
     - Rows
     - Box (um)
     - One-row box (um)
   * - locan_pfet_01v8_lvt_w0p42_l20_s32_r16 (cascode bias diode PB)
     - 16
     - 42.06 × 61.36
     - 647.45 × 3.61
   * - locan_pfet_01v8_lvt_w0p42_l20_s16_r8 (injector)
     - 8
     - 42.06 × 30.56
     - 324.09 × 3.61
   * - locan_nfet_01v8_w0p42_l10_s20_r5 (bias sinks)
     - 5
     - 42.43 × 18.95
     - 204.82 × 3.56
   * - locan_nfet_01v8_w0p42_l10_s10_r5 (VCP pull-down)
     - 5
     - 22.00 × 18.95
     - 102.72 × 3.56

The row counts put the three longest stacks at about 42 um wide, so that
they stack in one column of the floorplan. A folded box is 10 to 14 % larger
in area than its one-row box, because every row carries its own tap and
buses. The one-row cells stay listed. ``tests/test_mos.py`` checks the
refusals, that folding leaves the netlist as it was, one tap and one strip
per row, the straps on alternating sides and the D port on the top row. It
also draws 60 unit devices from a fixed seed, with row counts among them,
and each must be refused with a parameter error or be drawn with every
diffusion within the latch-up reach and the netlist of its one-row stack.
Of those 60, 28 are drawn, 11 of them folded. All 28 were clean in DRC and
LVS in a scratch sign-off run outside CI (``--only drc,lvs``, 2026-12-25),
which is a score of that draw and no gate.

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

Both matched structures come from one array generator
(``locan/primitives/matched.py``). It deals the units onto a grid and draws
the grid in one of two styles. The compact style
(``locan/primitives/compact.py``) is the default, and every listed matched
cell uses it except the W = 100 um mirror, whose banded units only the
island style can draw.

.. list-table::
   :header-rows: 1

   * - Structure
     - Rule of the pattern
     - Parameters
   * - matched pair
     - both sides on exactly the same centroid in x and y
     - device, unit W and L, stack, ratio N, dummies, style
   * - common-centroid mirror
     - every output's centroid within one unit pitch of the diode's, with
       the pitch taken along x and y
     - device, unit W and L, stack, unit counts (diode first), cascode,
       style

Units are dealt to the grid nearest its centre first. A side with an odd
count takes the free slot nearest the centre, and the rest go in pairs of
slots that mirror each other through the centre. The sides take their turns
in their own order (a mirror's diode first) on every grid that is tried.
Only when that order places the set on none of them are the other turn
orders tried, up to 720 of them, so a set that the own order places keeps
its pattern. ``[2, 3, 1]`` is such a set: with the single output dealt first
and the diode second it fits one column, the outputs within one pitch of the
diode. Every set of a diode of one or two units with one to three outputs of
one to four units (168 sets) is placed in both styles, against 135 with the
own order alone, and ``tests/test_placement.py`` counts the refusals. For an even N the small
side of a pair is one unit. An odd N has no such pattern with one small
unit, so the small side is then two units. The large side always has N
times as many units. The first entry of a mirror's unit counts is the
diode, whose drain is tied to G inside the cell.

The cascode option puts a second group of ``stack`` gates with its own gate
net (GC) into every unit, between the mirror gates and the drain, so every
unit becomes a cascoded branch. The node between the two groups has no
contact. The diode branch then has its top drain on G, and GC is biased from
outside. Both gate groups of a unit need a poly contact of their own, so
stack × L must be at least 0.33 um.

Compact style
~~~~~~~~~~~~~

A grid column is drawn as a stack of diffusion strips, one strip per unit,
each W tall. The gates of a unit are vertical poly stripes that cross its
strip, ``stack`` of them in series (twice as many with the cascode), and
strips with the same gate net share their stripes. The source contact sits
at the left end of every strip and the drain contact at the right end, so
every unit faces the same way. All source contacts of a column lie under one
li column, which runs down to an li strap below the array. Strips that share
their stripes are 0.27 um apart (0.30 um for thick oxide).

Each drain contact escapes to the right on li into a channel of vertical
metal1 buses, one for each net that the column needs, and drops onto its bus
through an mcon. The stripes of one gate net are joined by a poly bar, which
runs right into the channel and ends in a poly contact under its bus. Where
the gate net changes inside a column (between the two sides of a pair), the
stripes are cut, and the cut holds the bar of the group below it (0.78 um
between the strips). In a cascoded mirror the bar of G lies above the
strips, clear of the cascode stripes' end caps, and the bar of GC below
them. The channel holds the drain buses first, then S and B, then the gate
buses, so that a rail lies between every drain and every gate; in the
reference core this keeps the bus of node A away from the bus of PG1.

One dummy strip lies beyond each end of every column, on a pair only when
its dummies are on. A dummy has stripes of its own, cut from the units'
stripes and tied to B by their own bar, and its drain escapes to S, so it is
an off device with both ends on S. Both end dummies of a column keep the
larger of the two end gaps, so the two ends look alike. The N = 4 pair of
eight 12 um gates, which has no dummies, is one column (top of the sketch at
the top)::

             bar of G2, over the column ---------------------> G2 bus
    M2_4   S |||||||| D -------------------------> D2 bus
    M2_2   S |||||||| D -------------------------> D2 bus
             bar of G2 in the cut ----------------------------> G2 bus
    M1_1   S |||||||| D ----------------> D1 bus
             bar of G1 in the cut ----------------------> G1 bus
    M2_1   S |||||||| D -------------------------> D2 bus
    M2_3   S |||||||| D -------------------------> D2 bus
           S strap on li ---------------------> S bus
           p-tap row with the B pad at its left end

The generator tries grids of one to four columns (a pair always takes one)
and, for each, from as many rows as the units need up to eight more. It
keeps the grids whose pattern meets the rule of the structure, in which
every mirror column holds its units in adjacent rows, and draws the one of
least area. The channels of all columns are as wide as the widest, so the
columns keep one pitch, and a net that appears in several columns is joined
by an li strap below the array. With ``[1, 1, 1, 1, 1]`` no single column
keeps the outer outputs within one strip pitch, so the mirror takes three
columns: the diode between two outputs in the middle column and one output
in each side column, at the diode's row. The reference core's saturation
mirror ``[8, 4, 10, 2]`` has only even counts and is one column of 24 strips
in which every output's centroid equals the diode's.

A p-tap row (an n-tap row in the n-well for pMOS) runs along the bottom,
below the straps, with the B port on a metal1 pad at its left end. Where
that row leaves a strip farther than the kit's 15 um, the generator adds a
tap column left of a single column, a tap row above the array, or both,
whichever costs the least area, and refuses the grid if no choice reaches
every strip. A unit too wide for one band is refused in this style. A pair
or mirror that names no style takes the compact style, or the island style
where its unit is drawn in bands, so a W = 100 um pair is drawn without the
user choosing a style.

Each side's units all face one way, but not half one way and half the
other. A row of fingers with shared contacts would alternate the source
side, and two fingers can share a drain contact only when they have the
same drain net, so a side of one unit (the small side of an even-ratio pair,
or a single mirror output) would have to end a row, off the centroid. Facing
every unit the same way takes the orientation out of the matching instead.
A row of fingers also does not suit the long series stacks of this
library: the N = 4 pair would be a row of about 500 um with the routing
height of a unit device, over 2,000 um² before its dummies.

Island style
~~~~~~~~~~~~

The island style is kept for units drawn in bands. Every unit is a diffusion
island of its own, with the source column on the left, ``stack`` gates in
series and the drain column on the right, on a grid with a 400 nm gap
between diffusions and the same buses in every grid row. The generator tries
the grids from the fewest slots up (the squarest first among equal counts)
and keeps the first one that meets the rule of the structure. Slots that
stay empty get dummy islands, a mirror always has a border of dummy islands
on all four edges, and a pair has one when its dummies are on. A dummy
island has the same gates as a unit, with its gates on B and both columns on
S. The cascode gates are drawn in line on the unit's own island.

Each row has metal1 buses for every net, the drains and S below, and the
gates above the gate contacts. The diode of a mirror has a drain bus of its
own, which a short li tie at the left of the array joins to the G bus in
every row. A strap from the diode's drain column straight up to G would pass
the gate contacts, which short gates leave no room for. In a cell with more
than one row, the buses of a net are joined by a vertical li trunk at the
left of the array, and when the units are banded, metal2 trunks join the
buses instead, as in a wide unit device.

Ports and netlist
~~~~~~~~~~~~~~~~~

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
     - body taps
     - body taps

Ports are labelled on metal1 in the order of the ``.subckt`` line (pair: D1
G1 D2 G2 S B, mirror: G D1 ... Dn [GC] S B). In the compact style each port
sits at the foot of its net's first bus and B on its pad, and in the island
style at the left end of the bottom row's buses. The netlist holds every
unit as its own devices (``XM1_1_1`` is side 1, unit 1, gate 1, ``XM0_2_3``
the diode's second unit, third gate) and every dummy, as
``XDUMMY_column_strip_gate`` in the compact style and
``XDUMMY_row_column_gate`` in the island style. No instance carries ``m=``.

Cells with a guard ring
-----------------------

A composed cell places a matched cell and a guard ring as subcells. The ring
is a ring cell of its own, sized so that its opening clears the matched
cell's outline (thick-oxide marker included) by 0.5 um for a p-tap ring and
1.3 um for an n-well ring, which keeps the two n-wells 1.27 um apart. The
p-tap margin was 1 um until the compact style; at 1 um the ringed N = 8 pair
came to 301.0 um² (signoff run signoff/primitives.toml -v, 2026-12-25, before
the margin change), 2.40 times smaller than in the island style, short of the
2.5 times asked of the rebuilt cells. At 0.5 um the two p-tap composed cells
are clean in DRC in the same sign-off run as every other cell. A
metal1 strap joins the ring to the matched cell's B port, and the ports are labelled
again in the top cell. The top cell draws no device. Its netlist instantiates
the matched cell's subcircuit, and its sidecar carries the tagged units moved
into the top cell and the ring with its hole (the inner edge of the tap).

MIM capacitor array
-------------------

``locan/primitives/mim.py`` draws an array of sky130_fd_pr__cap_mim_m3_1
units: capm between a met3 bottom plate and the met4 top plate. The
parameters are the unit W and L (1 to 30 um each, on the 5 nm grid), the
unit counts of each top-plate net (T1 first), and dummies on or off. The
units are dealt by the matched array's own placement code
(``matched.place`` and ``matched.fill``): an exact common centroid where the
counts allow one, else every net within one pitch of T1, and with dummies a
ring of dummy units on all four edges. ``[1, 4]`` gives one row (T2, T2, T1,
T2, T2) and ``[1, 8]`` a 3 × 3 grid with T1 in the middle. ``[2, 2, 1]``
gives one row (T2, T1, T3, T1, T2) with all three nets on one centroid,
which only a turn order with T3 first finds. Every set of T1 of one or two
units with one to three more nets of 1, 2, 4 or 8 units (168 sets) is
placed, against 126 with the own order alone.

Every row of units sits on a met3 strip that surrounds each capm by 0.14 um,
and a met3 spine at the right joins the strips of a grid with more than one
row. Each unit's top plate is contacted by two via3 cuts at its upper edge,
and a met4 stub runs up from there into the channel above the row, where
each net has a track. In an array of one net the track is met4 and runs left
to a met4 trunk. With more nets the tracks are met5 (1.6 um wide and 1.6 um
apart), reached by a via4 on each stub, and each net has a met4 trunk at the
left of the plate that joins its tracks. A dummy's top plate drops through
one via3 onto a met3 tab of the plate just above it, so every dummy is
shorted to BOT.

A strip that measures more than 3 um both ways is wide metal3 to the kit
(Magic finds it by shrinking and growing met3 by 1.5 um). Every row of two
or more units with L of 2.725 um or more has such a strip. Met3 that lies
within 0.4 um of wide met3 must keep 0.4 um from other such met3 (met3.3c),
and wide met3 keeps 0.4 um from unrelated met3 (met3.3d). The array draws
no met3 track. The only separate met3 near a strip are the dummies' tabs
and the spine, so the strips reach at least 0.4 um past the tabs in the
last column. This lengthens the strips only for units narrower than
1.115 um with a dummy in the last column.

At W = 1 um the tab in the last column used to stand 0.34 um from the
spine. The 1 × 3.46 um [1, 1, 4] array with dummies
(``locan_mim_w1_l3p46_114_d``) had six met3.3c errors in Magic 8.3.629's
full DRC style, two at each gap (one on the tab, one on the spine) in the
three rows below the top, and it has none now. ``tests/test_mim_drc.py``
runs that array and thirteen more, with 1 to 30 um sides and one to four
nets, through the full style and asserts no error. It also puts the old
spacing back once and sees the six errors return. The array is now a
listed cell of the MIM group with its two faults and value rows. The other
listed arrays have units of 5 um and more and are drawn as before.

The tracks of a ratioed array keep 3 um from the plate below them. A track's
capacitance to the plate adds to its net by route length and not by unit
count, and with 0.3 um (the first version) the [1, 4] ratio of 5 um units
came out 0.82 % low in Magic's extraction, past the 0.5 % of its row; at
3 um it comes out 0.07 % high. An array of one net keeps its track 0.3 um
from the plate. This costs area: the [1, 4] cell grew from 1331.1 to
1579.0 um² and the [1, 8] cell from 4571.8 to 5211.4 um².

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - T1 to Tn
     - metal4, lowest end of the net's trunk
     - top plates of the net's units
   * - BOT
     - metal3, lower left corner of the plate
     - the common bottom plate and every dummy

The netlist holds one instance per unit, top plate first
(``XC1_1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5``), and every dummy as
``XDUMMY_row_column`` with both plates on BOT. LVS drops the dummies as
shorted devices and compares the merged capacitor of each net, which for
this device is its area, so an error of W that keeps W × L would pass LVS.
A cell name carries W, L, the counts and ``d`` for dummies
(``locan_mim_w5_l5_14_d``); when a count exceeds 9, every count is written
after a ``c``.

Resistor string
---------------

``locan/primitives/res.py`` draws a string of sky130_fd_pr__res_xhigh_po
segments. The parameters are the kit width (0.35, 0.69, 1.41, 2.85 or
5.73 um, the widths that the kit models as sky130_fd_pr__res_xhigh_po_0pXX),
the drawn body length of one segment (0.35 to 100 um, on the grid), the
segment count (1 to 64) and an optional list of taps, the junctions after
the given segments that become ports. Any other width, a shorter body, zero
segments, taps off the string, and any device name but res_xhigh_po (a test
feeds it nokit) stop the generator with an error that names the cell and the
limit.

The segments are parallel uhrpoly bodies 0.48 um apart, each with an xpc
head of 2.16 um at both ends. Junctions are li bridges across two heads,
alternately at the top and at the bottom, so the string meanders, and R0 and
R1 end on metal1 pads over the first and last heads. One dummy segment lies
at each side, tied on li from both heads down to the body tap. The body tap
is a p-tap row 0.48 um below the lower heads with a metal1 bus, port B.
Magic extracts each segment with the drawn body plus 80 nm of each head, so
the netlist gives l as the drawn length plus 0.16 um
(``XR1 R0 n1 B sky130_fd_pr__res_xhigh_po_0p35 l=13.66``), the dummies as
``XDUMMY_L`` and ``XDUMMY_R`` with all three terminals on B. Ports are R0,
R1, the taps T1 to Tk, then B.

LVS merges the segments in series between ports, drops the dummies, and does
not compare the body terminal, so a string whose p-tap were missing would
still pass LVS; the latch-up test asks for diffusion only in cells with
transistors and so does not look for it either. That is a weakness of the
checks that this library has today.

Symbols
-------

After the other views of a cell, ``python3 -m locan.primitives.cells``
writes its xschem symbol, ``build/sym/CELL.sym``
(``locan/primitives/symbol.py``). The symbol is made from the cell's own
netlist file, and its pins are the ports of the ``.subckt CELL`` line, so
the symbol and the netlist cannot disagree. A netlist with no such line or
with two of them, or a line with no port, a repeated port or a parameter,
stops the generator, and no symbol is written.

Every pin is a pin box (``dir=inout``) on a plain rectangle. The first half
of the ports is placed top down on the left and the rest top down on the right,
with the cell name above the rectangle and the instance name below it.
xschem expands ``@pinlist`` in the order in which the pin boxes are stored
in the file, or, when every pin carries ``sim_pinnumber``, in the order of
that number. We do both: the boxes are written in ``.subckt`` order and
numbered from 1 in that order. The global attributes of a symbol are:

- ``type=subcircuit`` and ``template="name=X1"``
- ``format="@name @pinlist CELL"`` with the cell name written out, so an
  instance is netlisted as ``X1``, its nets in ``.subckt`` order and the cell
  name, whatever file name the symbol is placed under
- ``spice_primitive=true``, so that xschem writes the instance line only

Without ``spice_primitive``, xschem looks for ``CELL.sch``, finds none and
writes an empty ``.subckt CELL`` into the block netlist next to the
generator's. A block netlist must therefore include ``build/spice/CELL.spice``
for every cell that it places. Note that a ringed cell's netlist already
holds the subcircuit of the cell inside the ring, so that cell's own file
must not be included a second time.

``tests/test_symbols.py`` compares the pins of the symbol text with the
``.subckt`` line for ten cells of every kind and for every cell that the
command writes, and checks that the bad netlists above raise an error and
write no symbol. It then places seven listed cells (a unit device, a pair
and a ringed pair, two mirrors, a MIM array and a resistor string with taps)
in a schematic written at test time, with a net label of its own on every
pin, and netlists it with the xschem on the path (3.4.7) in batch mode::

    xschem --rcfile RCFILE -n -s -q -x -r -o DIR -N placed.spice placed.sch

The rc file sets ``XSCHEM_LIBRARY_PATH`` to the symbol folder and to
xschem's own library, for ``devices/lab_pin.sym``. ``HOME`` is a temporary
folder that holds an empty ``.xschem``, so no user configuration is read and
xschem does not stop for want of that folder. Every instance line
must hold the instance name, the test's net of each port in ``.subckt``
order and the cell name, and the netlist must hold no ``.subckt`` of a
placed cell. A missing xschem or a netlist that xschem did not write fails
the test.

Value benches
-------------

``python3 -m locan.primitives.benches`` writes one plain ngspice deck per
listed MIM and resistor cell into ``benches/`` and their rows into
``signoff/primitives.values.toml``, which ``signoff/primitives.toml``
includes. Sign-off runs each deck on the cell's extracted netlist at tt, ss
(res and cap high) and ff (res and cap low). A MIM deck drives BOT with an
ac source of 1 V at 100 kHz, holds every top plate at 0 V through its own
source and prints ``c_tN``, the capacitance of net TN to BOT from the
imaginary part of its current, and ``ratio_tN = c_tN / c_t1``. A string
deck puts 10 mV across R0 and R1 with B at 0 V and prints ``r_end`` in
kohm.

Each figure has two rows. The first bounds it at every corner between the
kit's low and high values of the hand calculation, widened by 1 % for the
wiring that the hand value leaves out (met4 and met5 over the plate, li and
metal1 at the heads). The second holds the tt value within 5 % of the hand
value, which catches a factor of 2, a wrong plate or a missed segment. A
ratioed array has a third row at tt that holds each ratio within 0.5 % of the
count ratio. The 1 % is our own allowance: the resistor at ff comes out
0.001 % below the low hand value, and the [1, 4] T2 at ss uses 0.9 % of it.

The hand values come from the kit's combined models
(``libs.tech/combined/continuous``):

- MIM, subcircuit sky130_fd_pr__cap_mim_m3_1 in ``models_capacitors.spice``:
  C = ca × (W + dw) × (L + dw), with ca (``sw_cap_mim_ca``) 2.00, 2.23 and
  1.78 fF/um² and dw (``sw_cap_mim_dw``) 0.150, 0.245 and 0.055 um at the
  nom, high and low levels (``parameters_cap_nom.spice``, ``_high``,
  ``_low``). Written as area and perimeter this is 2.00 fF/um² plus
  0.15 fF/um of perimeter plus 0.045 fF. The older r+c model of the kit
  (``libs.tech/ngspice/r+c``) documents 2.00 fF/um² and 0.19 fF/um with a
  bias of −0.025 um, which gives 53.28 fF for a 5 um unit, 0.45 % above the
  combined model's 53.045 fF; the hand value follows the combined model,
  which is the one that ngspice runs.
- Resistor, subcircuit sky130_fd_pr__res_xhigh_po in ``models_resistors.spice``:
  R = rs × (l − 0.0592) / weff + 2 × 188.2 / (weff + 1.41) × h, with
  weff = W − 0.056 − 0.0672 × max(0.69 − W, 0), the sheet resistance rs
  (``sw_sky130_fd_pr__res_xhigh_po_rs``) 2000, 2300 and 1700 ohm and the head
  factor h (``sw_poly_head_res``) 1, 1.125 and 0.875
  (``parameters_res_nom.spice``, ``_high``, ``_low``), l being the netlist
  length.

``tests/test_values.py`` runs the kit's own models in ngspice at tt, hh and
ll for four strings and three MIM sizes and finds the hand values within
0.1 %. The kit's model gives the xhigh body a temperature coefficient, but
ngspice moves R by only 0.02 % between 25 and 85 °C with the combined model
as it is, so the benches are at 27 °C and no temperature figure is claimed.

.. list-table:: Hand and simulated values (signoff run signoff/primitives.toml -v, 2026-12-25)
   :header-rows: 1

   * - Cell and figure
     - Hand low / tt / high
     - Simulated ff / tt / ss
   * - locan_mim_w5_l5_1, c_t1 (fF)
     - 45.484 / 53.045 / 61.347
     - 45.761 / 53.322 / 61.624
   * - locan_mim_w5_l5_14_d, c_t1 (fF)
     - 45.484 / 53.045 / 61.347
     - 45.989 / 53.550 / 61.852
   * - locan_mim_w5_l5_14_d, c_t2 (fF)
     - 181.94 / 212.18 / 245.39
     - 184.11 / 214.36 / 247.57
   * - locan_mim_w5_l5_14_d, ratio_t2
     - 4 (row 3.98 to 4.02)
     - tt 4.0029
   * - locan_mim_w10_l10_18_d, c_t1 (fF)
     - 179.96 / 206.05 / 234.06
     - 180.58 / 206.67 / 234.68
   * - locan_mim_w10_l10_18_d, c_t2 (fF)
     - 1439.7 / 1648.4 / 1872.5
     - 1444.9 / 1653.6 / 1877.7
   * - locan_mim_w10_l10_18_d, ratio_t2
     - 8 (row 7.96 to 8.04)
     - tt 8.0011
   * - locan_res_xhigh_w0p35_l13p5_s10, r_end (kohm)
     - 854.67 / 1005.43 / 1156.18
     - 854.66 / 1005.42 / 1156.2
   * - locan_res_xhigh_w1p41_l10_s6_t2_4, r_end (kohm)
     - 76.807 / 90.337 / 103.867
     - 76.806 / 90.336 / 103.87
   * - locan_res_xhigh_w0p35_l13p5_s10_ptap, r_end (kohm)
     - as the string
     - 854.66 / 1005.42 / 1156.2

The MIM figures lie above the hand values by the extracted wiring of each
net (0.28 fF for the single unit, 0.50 and 2.18 fF for the [1, 4] nets, 0.62
and 5.20 fF for the [1, 8] nets). The [1, 4] ratio is also worked out a
second way, from the hand unit value and the wiring capacitance that Magic
extracts (``tests/test_mim_ratio.py``), which gives +0.074 % as the
simulation does. That test also extracts arrays that are not listed: [1, 2]
and [1, 4] without dummies of 5 um units and [1, 2] of 20 um units hold
0.5 %, while the binary sets [1, 1, 2, 4] and [1, 2, 4] of 5 um units miss
it by about 0.6 % and are a listed miss. Each deck is also run on the
generator's own netlist at tt, where it must return the hand value within
0.1 % (``tests/test_benches.py``).

The four units that the sizing study fits (the three of the reference core
and the lvt unit of the rejected pair) have a drain-current bench, written
by ``make sizing`` (``benches/*_id.sp`` and
``signoff/primitives.units.toml``). Each deck prints ``id_na``, the drain
current in nA at the gate drive where the study uses the unit and 0.9 V on
the drain. One row bounds it at tt, ss and ff between the sizing study's
sweeps of the netlist at those corners, widened by 2 %, and a tt row holds
it within 10 % of the fitted law. The Sizing of the reference core note
gives the biases and the fits.

Guard-ring check
----------------

``locan/checks/ring_enclosure.py`` checks that every device tagged sensitive lies
inside the hole of a closed guard ring of the right kind: a p-tap ring for
nMOS and for resistor bodies, and an n-well ring for pMOS. A MOS device is
found where poly crosses diffusion, and a resistor body where poly lies under
the poly resistor marker (layers 66/20 and 66/13). It is KLayout Python and runs in the
interpreter that ``PYTHON_EXE`` names::

    $PYTHON_EXE -m locan.checks.ring_enclosure build/gds/CELL.gds build/tags/CELL.json

It flattens the streamed layout, takes every merged tap shape with a hole as
a closed ring, and prints one line for each tagged device with the ring that
holds it. It fails when a device lies outside, when the layout lacks a device
that the sidecar names, or when a ring of the sidecar has a gap, and it
stops with an error on a missing or unreadable layout or sidecar.
``make check-rings`` runs it on every composed cell, the ringed string
included, and ``make test`` calls that target after pytest.

Cells built
-----------

The areas below are the figures of ``signoff run signoff/primitives.toml -v``
on 2026-12-25 (the bounding box of the streamed layout, implants included).
The two units of the sizing study, locan_nfet_01v8_w0p5_l12_s8 and
locan_nfet_g5v0d10v5_w2_l8, were added later that day, and their areas come
from ``signoff run signoff/primitives.toml --only drc,lvs``. The matched
cells and their ringed cells were then redrawn in the compact style, and
their areas come from a later ``signoff run signoff/primitives.toml -v`` of
the same day on the compact cells. The four folded cells and the narrow MIM
array come from the split runs of 2026-12-25 (``signoff run
signoff/primitives-core.toml``, ``-startup`` and ``-mim``).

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
   * - locan_nfet_01v8_w0p5_l12_s8
     - nfet_01v8, the saturation-pair and M9 unit of the reference core (W/L = 1/192)
     - 0.5 / 12
     - 8, 1, off
     - 357.3
   * - locan_nfet_g5v0d10v5_w4_l4_f2
     - nfet_g5v0d10v5
     - 4 / 4
     - 1, 2, off
     - 69.0
   * - locan_nfet_g5v0d10v5_w2_l8
     - nfet_g5v0d10v5, the subthreshold-pair unit of the reference core (W/L = 0.25)
     - 2 / 8
     - 1, 1, off
     - 49.0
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
     - 1, one column of 9 strips, end dummies
     - 183.4
   * - locan_pair_nfet_01v8_w1_l12_s8_n4
     - pair, nfet_01v8, N = 4
     - 1 / 12
     - 8, one column of 5 strips, no dummies
     - 864.1
   * - locan_mirror_pfet_01v8_w1_l10_11111
     - mirror [1, 1, 1, 1, 1], pfet_01v8
     - 1 / 10
     - 1, three columns (3 × 3 grid), end dummies
     - 376.9
   * - locan_mirror_pfet_01v8_lvt_w1_l4_11_c
     - mirror [1, 1] with cascode, pfet_01v8_lvt
     - 1 / 4
     - 1 and 1 cascode, one column of 2 strips, end dummies
     - 96.1
   * - locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap
     - the N = 8 pair in a p-tap ring
     - 2 / 2
     - as the pair
     - 260.2
   * - locan_mirror_pfet_01v8_w1_l10_11111_nwell
     - the [1, 1, 1, 1, 1] mirror in an n-well ring
     - 1 / 10
     - as the mirror
     - 608.1
   * - locan_pair_nfet_01v8_w0p42_l0p15_n1_d
     - pair, nfet_01v8, N = 1
     - 0.42 / 0.15
     - 1, one column of 4 strips, end dummies
     - 32.4
   * - locan_mirror_nfet_01v8_w0p42_l0p15_11
     - mirror [1, 1], nfet_01v8
     - 0.42 / 0.15
     - 1, one column of 2 strips, end dummies
     - 16.6
   * - locan_mirror_pfet_01v8_lvt_w0p42_l0p35_11_c
     - mirror [1, 1] with cascode, pfet_01v8_lvt
     - 0.42 / 0.35
     - 1 and 1 cascode, one column of 2 strips, end dummies
     - 26.3
   * - locan_mirror_pfet_01v8_w100_l3p2_s4_1224
     - mirror [1, 2, 2, 4], pfet_01v8, 8 bands of 12.5 um
     - 100 / 3.2
     - 4, 3 × 3 grid, dummies on
     - 52695
   * - locan_nfet_g5v0d10v5_w100_l20_s5_f3_d
     - nfet_g5v0d10v5, 8 bands of 12.5 um
     - 100 / 20
     - 5, 3, on
     - 44174
   * - locan_mim_w5_l5_1
     - cap_mim_m3_1, [1]
     - 5 / 5
     - 1 × 1 grid, dummies off
     - 35.75
   * - locan_mim_w5_l5_14_d
     - cap_mim_m3_1, [1, 4]
     - 5 / 5
     - 1 × 5 grid, dummies on
     - 1579.0
   * - locan_mim_w10_l10_18_d
     - cap_mim_m3_1, [1, 8]
     - 10 / 10
     - 3 × 3 grid, dummies on
     - 5211.4
   * - locan_res_xhigh_w0p35_l13p5_s10
     - res_xhigh_po string of 10, about 1 Mohm
     - 0.35 / 13.5 per segment
     - 10 segments, end dummies
     - 196.72
   * - locan_res_xhigh_w1p41_l10_s6_t2_4
     - res_xhigh_po string of 6, taps after segments 2 and 4
     - 1.41 / 10 per segment
     - 6 segments, end dummies
     - 231.84
   * - locan_res_xhigh_w0p35_l13p5_s10_ptap
     - the 0.35 um string in a p-tap ring
     - as the string
     - as the string
     - 238.85
   * - locan_pfet_01v8_lvt_w0p42_l20_s32_r16
     - pfet_01v8_lvt, folded in 16 rows
     - 0.42 / 20
     - 32, 1, off
     - 2580.8
   * - locan_nfet_01v8_w0p42_l10_s20_r5
     - nfet_01v8, folded in 5 rows
     - 0.42 / 10
     - 20, 1, off
     - 804.2
   * - locan_pfet_01v8_lvt_w0p42_l20_s16_r8
     - pfet_01v8_lvt, folded in 8 rows
     - 0.42 / 20
     - 16, 1, off
     - 1285.4
   * - locan_nfet_01v8_w0p42_l10_s10_r5
     - nfet_01v8, folded in 5 rows
     - 0.42 / 10
     - 10, 1, off
     - 417.1
   * - locan_mim_w1_l3p46_114_d
     - cap_mim_m3_1, [1, 1, 4]
     - 1 / 3.46
     - 2 × 3 grid, dummies on
     - 725.73

The six cells at the minimum W and L are there to keep the short-gate
geometry under sign-off. They are not yet used by a block. The two short
mirrors were added after a first version, in which the diode's drain strap
ran up through the gate contact row, failed li.3 and mcon.2 at these sizes.
The rings of the three composed cells (``locan_ptap_ring_7p21x30p36``,
``locan_nwell_ring_43p3x11p84`` and ``locan_ptap_ring_10p48x19p61``) are
built as parts and are not listed on their own. The W = 100 um mirror keeps
the island style and is mostly dummies: its 9 units sit in a 5 × 5 grid with
16 dummy units, each as large as a unit.

.. list-table:: Matched cells in the island and the compact style (signoff run signoff/primitives.toml -v, 2026-12-25, before and after the change)
   :header-rows: 1

   * - Cell
     - Active gate (um²)
     - Island (um²)
     - Compact (um²)
     - Island over compact
   * - locan_pair_nfet_g5v0d10v5_w2_l2_n8_d
     - 36
     - 560.6
     - 183.4
     - 3.06
   * - locan_pair_nfet_01v8_w1_l12_s8_n4
     - 480
     - 2566.3
     - 864.1
     - 2.97
   * - locan_mirror_pfet_01v8_w1_l10_11111
     - 50
     - 1887.0
     - 376.9
     - 5.01
   * - locan_mirror_pfet_01v8_lvt_w1_l4_11_c
     - 16
     - 633.2
     - 96.1
     - 6.59
   * - locan_pair_nfet_01v8_w0p42_l0p15_n1_d
     - 0.25
     - 127.7
     - 32.4
     - 3.94
   * - locan_mirror_nfet_01v8_w0p42_l0p15_11
     - 0.13
     - 80.3
     - 16.6
     - 4.85
   * - locan_mirror_pfet_01v8_lvt_w0p42_l0p35_11_c
     - 0.59
     - 140.7
     - 26.3
     - 5.34
   * - locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap
     - 36
     - 721.4
     - 260.2
     - 2.77
   * - locan_mirror_pfet_01v8_w1_l10_11111_nwell
     - 50
     - 2292.3
     - 608.1
     - 3.77

The ringed N = 8 pair gains less than its pair, because the ring around a
tall, narrow column of eleven strips costs more area than around the square
island grid. Part of its gain is the p-tap ring's margin, 1 um in the island
column and 0.5 um in the compact column (see Cells with a guard ring). The cells of the reference core in ``design/vref.toml``
come to 5,128 um² in the compact style, against 20,025 um² in the island
style, before routing and rings (``loop.core_area`` on the chosen core,
2026-12-25). Of these, 2,337 um² is the cascode bias diode, a unit device of
32 gates of 20 um, which this change does not touch.

Checks and faults
-----------------

Sign-off runs DRC, LVS and extraction on every listed cell. The listed cells
are split into six groups in ``locan.primitives.cells``, and each group has a
configuration of its own, ``signoff/primitives-GROUP.toml``, with its cells,
their faults and their value rows. The LVS run of a fault covers every cell
of its configuration, so with one configuration of 48 cells the 101 faults
took 1,367 s of a clean-clone CI run on two cores (``bash .ci/run`` of fd72d1d
pinned to two of eight cores, 2026-12-25). The groups are the representative
unit devices (mos), the representative pairs, mirrors and strings
(matched), the rings and ringed cells (rings), the MIM arrays (mim), the
cells of the reference core with its folded stacks (core), and the start-up
and enable cells with theirs (startup). In the split runs of 2026-12-25
(``signoff run`` of each configuration on six cores), all 53 cells are clean
in DRC, 51 pass LVS (the two lone rings being the tool rows below), and 107
of 111 faults are caught, the four misses being the rings' own. The four
value rows of ``locan_mim_w1_l3p46_114_d`` that miss are listed in the
pending list with their figures.

The history of the single configuration follows. In the run named
above, all 26 cells are clean in DRC, and the 24 cells that hold devices
pass LVS. The full run of 2026-12-25 after the two units of the sizing study
were added gives 28 cells clean in DRC and 26 that pass LVS. The run of
2026-12-25 after the ``[2, 3, 1]`` mirror and the ``[2, 2, 1]`` MIM array
were added, the two sets that only another turn order places, gives 30
cells clean in DRC and 28 that pass LVS. With the ten cells of the reference
core listed as well (the two pairs, the two mirrors, M9, the two cascodes,
the bias diode and sink, and the 17 x 17 um capacitor on the M2 drain), the
run of 2026-12-25 gives 40 cells clean in DRC and 38 that pass LVS. With the
seven cells of the block's start-up and enable circuit listed too (0.42/0.15
and 0.42/1 um units of both types, a P5 unit, the 16-gate injector, the
10-gate pull-down on VCP and the 25 x 25 um capacitor on VCP), the run of
2026-12-25 gives 48 cells clean in DRC, 46 that pass LVS and 97 of 101 faults
caught, the four misses being the guard rings' own. LVS refuses the two guard rings, because their netlist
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

The passive cells follow the same two kinds. For a MIM array every T1 unit
has its capm drawn 3 % wider, with its met3 strip widened as much, and LVS
reports the area (25 against 25.75 um² for a 5 um unit). For a string every
segment, the dummies too, is drawn 3 % wider in body and heads, and LVS
reports it as a size error of the same device type (res_xhigh_po W = 0.35
against 0.365 um), not as another device. The label swap trades T1 and BOT
of a MIM array, and R0 and B of a string, because R0 and R1 of a string
without taps, or with taps placed symmetrically, are a symmetry that LVS
cannot see.

A composed cell has a third fault that leaves its ring out. LVS has no
reason to fail there, so that fault runs ``make check-rings``, which must
fail and print OUTSIDE. A fault of one more kind cuts a spacing in a
generator below its rule, which DRC must catch. One cuts the space between
stacked gates from 210 nm to 200 nm, caught by the DRC of the 8-stack
(poly.2), and one cuts the space between neighbouring capm units of the MIM
generator from 840 nm to 800 nm, caught by the DRC of
``locan_mim_w5_l5_221`` (capm.2a). In the run named above, all 52 faults of the cells that
hold devices, including the three ring deletions and the spacing fault, were
caught. With the two units of the sizing study added, the full run of
2026-12-25 caught 56 of 60 faults, and so did the full run on the compact
matched cells, with all 28 cells clean in DRC and the same 26 passing LVS.
With the two cells of the turn-order placement and the capm spacing fault
added, the run of 2026-12-25 caught 61 of 65 faults, and with the cells of
the reference core 81 of 85.
The four ring faults cannot be caught, because a ring has no device
and one net (a wider strip leaves LVS nothing to compare, and there is no
second label to swap with). They are written anyway and listed as misses in
the pending list.

The guard-ring check has its own tests, on small layouts that
``tests/cases/ring_cases.py`` draws with KLayout at test time: a device just
inside its ring passes, and the same device one grid step onto the ring, a
ring with a one-grid gap, an nMOS inside only an n-well ring, two devices of
which the second lies outside (in both sidecar orders), a sidecar that names
a device that the layout lacks, and a missing or garbled sidecar all fail.
For resistors, a body inside a p-tap ring passes, and a body outside it, a
body inside only an n-well ring, and a sidecar resistor that the layout lacks
fail.
The enclosure that the check finds is compared, device by device, with a
second method that subtracts the ring holes from the device box with
KLayout's region booleans, on six of those cases (two of them with a
resistor), on ``locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap`` with and without
a unit stretched onto its ring, and on
``locan_res_xhigh_w0p35_l13p5_s10_ptap``. The two methods agree in every
case.

The centroid rule of the matched cells is checked twice. The generator
checks it on the grid, and pytest computes the centroids again from the
bounding boxes of the units in the sidecar, in micrometres, for pairs of
ratio 1 to 8 and for several mirrors, each in both styles. The compact
tests also check that dummies stand only at the two ends of each column,
that every unit has its source contact at the left end of its strip on the
column's source li, and that a column taller than the reach of the tap row
below gets a tap beside it or above it. The latch-up test runs on five
compact arrays beyond the listed cells, the two matched cells of the
reference core among them, and on a plan whose top tap is taken away, which
must fail.

Not built yet
-------------

Six listed unit devices that no design uses yet have no drain-current
bench. They are listed in the pending list, with the binary MIM sets that
miss the ratio bound.
