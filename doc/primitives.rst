Primitive library
=================

Every device of a LOCAN block is an instance of one of our own primitive
cells. Each primitive is a Python generator in ``locan/primitives``. For one
set of parameters it writes three views under ``build``:

- ``tcl/CELL.tcl``, a Magic script that draws the cell with box, paint and
  label commands and then saves ``mag/CELL.mag`` and ``gds/CELL.gds``
- ``spice/CELL.spice``, the netlist that LVS compares against
- ``tags/CELL.json``, a sidecar with the devices, their merged size and the
  bounding box of the diffusion

No kit macro or kit device generator is used. The layout and the netlist come
from the same parameters, so they can only disagree through a bug in the
generator, which LVS then finds. ``make`` runs every generator and then Magic
on every script. The cells that ``make`` builds are listed in
``locan/primitives/cells.py``, and a cell name starts with ``locan_`` and
carries its parameters (``w0p42`` is 0.42 um, ``s8`` a stack of eight, ``f2``
two fingers, ``d`` end dummies).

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

Cells built
-----------

The areas below are the figures of ``signoff run signoff/primitives.toml``
on 2026-12-24 (the bounding box of the streamed layout, implants included).

.. list-table::
   :header-rows: 1

   * - Cell
     - Device or kind
     - W / L (um)
     - Stack, fingers, dummies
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

The three cells at the minimum W and L are there to keep the short-gate
geometry under sign-off. They are not yet used by a block.

Checks and faults
-----------------

Sign-off runs DRC, LVS and extraction on every listed cell. In the run named
above, all nine cells are clean in DRC, and the seven transistor cells pass
LVS. LVS refuses the two guard rings, because their netlist holds no device.
That item is open in the pending list with a ``tool:`` reason, and our own
ring check stands in for it. The ring check runs Magic's extraction on the
streamed ring and passes only when the cell has one port, one net carrying
that port's name and no device. For the p-tap ring, Magic folds the net into
the substrate, which the check then counts as the net. The check is
``python -m locan.primitives.ringcheck GDS CELL``, and pytest runs it on both
rings.

Each cell has two faults, generated by ``tests/faults/make_patches.py`` as
patches on the cell's Magic script:

- every unit of the merged device is drawn wider by 3 % (rounded up to the
  5 nm grid), in the layout only, and the script stops if the merged width
  would then move by less than 3 %
- the G and D port labels trade places

A third kind of fault cuts the space between stacked gates from 210 nm to
200 nm in the generator, which the DRC of the 8-stack must catch. In the run
named above, the fourteen faults of the transistor cells and the spacing
fault were all caught. The four ring faults
cannot be caught, because a ring has no device and one net (a wider strip
leaves LVS nothing to compare, and there is no second label to swap with).
They are written anyway and listed as misses in the pending list.

Not built yet
-------------

The common-centroid mirror, the matched pair, the cap_mim_m3_1 unit array, the
res_xhigh_po string and the xschem symbols of the primitives are not built
yet. There is no bench of a primitive yet, so the primitive configuration has
no row of its own in the specification table. Each of these is listed in the
pending list.
