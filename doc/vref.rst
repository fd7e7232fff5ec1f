Nanopower voltage reference
===========================

The vref block is a nanopower voltage reference on sky130A with an enable
input and a bias current output. It follows the subthreshold/saturation
principle of De Vita and Iannaccone, "A Sub-1-V, 10 ppm/°C, Nanopower
Voltage Reference Generator" (Sections III to VII). The sensor-node front end
that uses it wakes for short bursts, so start-up after an enable edge matters
as much as the static figures. Every device of the block is an instance of a
LOCAN primitive, and every size is read from ``design/vref.toml``. This note
describes the block as sized and drawn as a schematic. Its sizing is done
on the core of extracted cells (see Sizing of the reference core), the
schematic of the core is drawn (Schematic of the core, below), and the block's
schematic adds the start-up and enable circuit (Start-up and enable). The
benches run on the block's schematic netlist; the layout is not built yet.

Design
------

The core has two nMOS pairs that share the gate nodes A and B. The
subthreshold pair (M1, M2) uses the high-threshold device and sits in weak
inversion. The saturation pair (M3, M4) uses the low-threshold device and
sits in strong inversion at the same gate voltages. Each pair has its own
pMOS mirror, which forces equal currents in its two devices. In each pair the
small device sets node A and the large one node B. All nMOS bulks are on VSS
and all pMOS bulks on VDD, so there is no body effect.

Both pairs must then set the same voltage between A and B. The subthreshold
pair gives η·U_T·ln N, and the saturation pair turns that voltage into the
core current

.. math::

   I = \frac{\beta}{2}\,
       \frac{(\eta U_T \ln N)^2}{(1/\sqrt{S_3} - 1/\sqrt{S_4})^2}

which is proportional to mobility and to T². The thresholds cancel within
each pair. The mirror slave P9 copies this current with ratio k into the
diode M9, which is of the same type as M3 and M4, so β cancels in

.. math::

   V_{REF} = V_{TH9}(T) + \eta U_T \ln N\,
             \frac{\sqrt{k/S_9}}{1/\sqrt{S_3} - 1/\sqrt{S_4}}

The second term rises with temperature while the threshold of M9 falls, and
the subthreshold width ratio N is the main handle on their balance. A second
slave of the saturation mirror (P10) sources a copy of the core current at
IBIAS.

The loop from A through B back to A has a gain of about 0.6 at the operating
point. The point is stable but slow, because the slowest pole is divided by
one minus the loop gain. Near zero current both pairs are in weak inversion
and the loop gain exceeds one, so the zero state is unstable in principle.
Growth from leakage alone takes milliseconds, so the block has its own
start-up circuit.

Plain mirrors are not enough for the line and supply rejection budget,
because the voltage between A and B (about 120 mV) amplifies every ratio
error. The drains of M2 and M3 are held by nMOS cascodes with their gates on
node A, and the saturation mirror is a wide-swing cascoded mirror of
pfet_01v8_lvt units, biased by VCP from a diode string fed from B. The
subthreshold mirror is not cascoded, because its current rises about 35
times from −40 to 85 °C and a cascode biased from the saturation side loses
its window at the hot end. The uncascoded P6 keeps dV_REF/dVDD at 2.2 mV/V
or less. The pair is nfet_g5v0d10v5 for M1 and M2 and nfet_01v8 for M3, M4
and M9, with N = 8. P8 gives M4 half the current of M3, and M4 has two
units of M3's size, so the pair acts as K = 4 with equal currents while M3
keeps half the gate area on node A. P9 gives M9 1.25 times M3's current. The
saturation devices are stacks of long units (five gates of W = 0.42 um,
L = 10 um), because saturation at tens of nA needs a W/L near 1/120.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40

   * - Device
     - Role
     - Connection
   * - M1
     - subthreshold, one unit of W/L = 2.8/8 um
     - diode at node A, fed by P6
   * - M2
     - subthreshold, N = 8 units
     - gate on B, drain through MC2 on the diode P5
   * - M3
     - saturation, one unit
     - gate on A, drain through MC3 on the diode P7
   * - M4
     - saturation, two units, half M3's current
     - diode at node B, fed by P8
   * - M9
     - load, one unit of the saturation device
     - diode at VREF, fed by P9
   * - MC2, MC3
     - nMOS cascodes
     - gates on node A
   * - P5, P6
     - subthreshold mirror, plain
     - P5 is the diode
   * - P7 to P10
     - saturation mirror, cascoded, 8 : 4 : 10 : 2 units
     - P7 is the diode, P10 sources IBIAS
   * - PB, MB
     - cascode bias
     - diode string at VCP, MB with its gate on B

Schematic of the core
~~~~~~~~~~~~~~~~~~~~~

The core is drawn in ``xschem/locan_vref_core.sch``. The sheet holds one
instance of each cell that the core places, under the study's instance
names (XM12, XM34, XC2, XC3, XPS, XPT, XPB, XMB, XCD2 and XM9_1), a net
label on every pin and the ports VDD, VSS, VREF, IBIAS, A, B, PG1, PG2, VCP
and D2 as iopins. It is not edited by hand. ``xschem/make_core.py`` writes
it from ``locan.sizing.loop.connections``, the description of the wiring
that the study's netlist is also made from, after checking that the
``[cells]`` table of ``design/vref.toml`` gives the study's cell for every
role. ``make sizing`` runs the script after the study. Every cell of the
core is a listed primitive, so the sheet places it from ``build/sym``. A cell
that a new sizing brings and that is not listed yet has its symbol (from
``locan.primitives.symbol``) embedded in the sheet until it is listed.

``make`` netlists the sheet with xschem into
``build/spice/locan_vref_core.spice``. The rc file sets ``top_is_subckt``, so
the top level is written as ``.subckt locan_vref_core`` rather than commented
out, and the port order comes from ``sim_pinnumber`` on the iopins, numbered
in the order of the study's ``.subckt`` line. Note that xschem takes the
order from a ``locan_vref_core.sym`` on the library path when there is one,
so a symbol of the core must keep the same pin order.

``tests/test_core_schematic.py`` checks that the committed sheet is what the
script writes now, netlists it and compares the result with the study's
netlist of the core (generator netlists, no routing allowance) through
``locan.sizing.schematic.compare``. The two ``locan_vref_core`` subcircuits
must have the same port order and the same instances, each with the same
nets in order, cell and parameters. Instance names are compared without
case. The first difference is named in the error.

Schematic of the block
~~~~~~~~~~~~~~~~~~~~~~

``xschem/vref.sch`` is the block: the core's cells, placed flat from the same
description of the wiring (``locan.sizing.loop.connections``) with the sizes
read from ``design/vref.toml``, and the start-up and enable cells of the
table in ``xschem/make_vref.py``, which writes the sheet. The script refuses
a size file whose device table and ``[cells]`` table disagree, so a size is
never changed without its cell. ``make`` netlists the sheet with xschem into
``build/xschem/vref.spice`` and then appends the ``.subckt`` of every cell
that it places, each once and each from ``build/spice``, into
``build/spice/vref.spice``, the netlist that signoff and the benches read.
The subcircuit is ``vref`` with the ports VDD, VSS, EN, VREF and IBIAS, and
the nodes A, B, PG1, PG2, VCP and D2 keep the study's names.
``tests/test_vref_schematic.py`` checks that the committed sheet is what the
script writes, that every placed cell is a listed primitive with no ``m=``
and no element other than a subcircuit call, and that the core part of
xschem's netlist equals the study's netlist instance by instance
(``locan.sizing.schematic.compare_part``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.4 to 1.95 V, nominal 1.8 V
   * - VSS
     - ground
     - substrate and nMOS bulks
   * - EN
     - input
     - 1.8 V CMOS level, high runs the reference
   * - VREF
     - output
     - drives at most 2 pF of gate load and wiring (output resistance
       several MΩ)
   * - IBIAS
     - output
     - sources a quarter of M3's current into a diode-connected nMOS of the
       user: 7.68 nA at tt, 27 °C, 1.8 V, from 5.61 nA (ss, −40 °C, 1.4 V)
       to 10.05 nA (ff, 85 °C, 1.95 V), within 1 % of its value at 0.5 V
       up to a load voltage of 1.157 V at VDD = 1.4 V and 1.557 V at
       1.8 V (both at fs, the lowest corner); from the ibias and compliance
       benches on the block's schematic (signoff sim signoff/vref.toml on 2026-12-25, schematic)

Nodes A and B and the gates of the mirror diodes P5 and P7 are labelled on
metal in the top cell, though they are not ports. Bench probes and
``.nodeset`` lines use these names, which survive a layout fault only when
they are labelled.

Start-up and enable
-------------------

EN high runs the reference. The block's sheet, ``xschem/vref.sch``, holds
the core (placed from the study's description of its wiring) and the
start-up and enable circuit of the table ``STARTUP`` in
``xschem/make_vref.py``, which writes the sheet. Every device is an instance
of a listed primitive. The logic is made of 0.42/0.15 um units, and every
switch on a core node is a 0.42/1 um unit.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Devices
     - Cell
     - Role
   * - XIE_P, XIE_N
     - pfet_01v8 and nfet_01v8, 0.42/0.15 um
     - the EN inverter, output ENB; a CMOS inverter draws no static current
   * - XSPG1, XSPG2
     - pfet_01v8, 0.42/1 um
     - EN low pulls PG1 and PG2 to VDD
   * - XSA, XSB, XSR
     - nfet_01v8, 0.42/1 um
     - EN low (ENB high) pulls A, B and VREF to VSS
   * - XINJ, XINJS
     - pfet_01v8_lvt, 16 gates of 0.42/20 um, gate on VSS; pfet_01v8,
       0.42/1 um
     - the injector: the long device is always on and is switched into A
       at its drain end by XINJS while GINJ is low
   * - XQ1, XQ2, XCS
     - pfet_01v8_lvt, 2 gates of 0.42/11 um (a P5 unit and a P7 unit);
       MIM 5 x 5 um
     - the PG1 and PG2 senses in series charge the capacitor on node S
   * - XRS
     - nfet_01v8, 0.42/1 um
     - EN low empties S
   * - XQ3, XRT, XCT
     - nfet_01v8, 5 gates of 0.42/10 um (an M4 unit); pfet_01v8,
       0.42/1 um; MIM 5 x 5 um from T to VDD
     - the B sense empties node T, which EN low fills and which the MIM
       carries up with VDD during a ramp
   * - XIT, XNR, XNG, XIS
     - 0.42/0.15 um units
     - TB = not T, RELB = NAND(S, TB), GINJ = NAND(EN, RELB), STR = not GINJ
   * - XD2S, XD2C
     - nfet_01v8, 0.42/1 um; nfet_01v8_lvt 4/1 um as a diode (the MC3
       cell)
     - while STR is high, D2 is clamped by the diode
   * - XVA1, XVA2, XVA3, XVA4
     - two nfet_01v8 0.42/1 um switches; the MB cell and the MC2 cell as
       diodes in series
     - while EN is low or STR is high, the diodes pull VCP down against PB
   * - XVS, XVK
     - nfet_01v8, 0.42/1 um; nfet_01v8, 10 gates of 0.42/10 um, gate on A
     - while STR is high, VCP is pulled down further as A rises
   * - XCV
     - MIM 25 x 25 um from VCP to VSS
     - keeps VCP from following VDD up during a ramp

EN low puts every node in its armed state, so that a re-enable after a
short off time starts like the first edge:

- PG1 and PG2 are at VDD and A, B and VREF at VSS, so every branch of the
  core is off.
- S is empty and T is full, so the release logic says "not started".
- GINJ is high (EN low forces the NAND), so the injector switch is open,
  and the injector's drain end INJD sits at VDD, with no path for current.
  At the edge the current flows into A from the first moment, without
  waiting for the channel of the long device to charge.
- VCP sits where PB balances the arm diodes. The diodes are the MB cell and
  the MC2 cell, so the arm follows corner and temperature roughly as the
  running VCP does. Operating-point runs of the arm made while the circuit
  was chosen (scratch runs, not committed) put it within −0.14 to +0.18 V
  of the running value at 1.8 V in the five corners at −40, 27 and 85 °C,
  0.18 V under it at fs, 85 °C, 1.95 V, and up to 0.37 V over it at 1.4 V
  and −40 °C, where the pull-down on A takes over. It does not track VDD
  fully, which is why the pull-down on A exists. The arm draws about
  1.8 nA at tt, 27 °C, most of the power-down current.
- D2 keeps the value at which the core left it; the clamp sets it at the
  edge.

After the EN edge, or during a VDD ramp with EN tied to VDD, GINJ is low
and STR high until the release. The injector drives A, the arm and the
pull-down on A bring VCP down so that the cascodes of P7 to P10 conduct,
and D2 is held near its running value by the clamp diode, so that the
capacitor on D2 does not stall the loop after the release (design review,
finding 23). During a VDD ramp with EN tied high there is no EN-low arm: the
cascode gates couple VCP up with VDD, and without the capacitor XCV the
pull-downs needed up to about 60 us at −40 °C and 1.4 V to bring it back,
so that the ramp on mismatch samples in the slow corners took up to
242.8 us. Three changes were tried on the ramp-mismatch row of our own
(startup_ramp_mismatch) and the enable rows, each a signoff sim of a scratch
netlist on 2026-12-25 (not committed): 25 x 25 um on VCP alone brought the
ramp within 172.3 us but the enable mismatch row to 214.8 us; 17 x 17 um
alone left the ramp at 212.5 us (ss); 25 x 25 um with the pull-down on A
shortened from 14 to 10 gates met both (figures in Results on the
schematic), and is the circuit drawn.

The release waits for two conditions. S must charge to the switching point
of the NAND through the PG1 and PG2 senses in series, which conduct only
while both mirror gates are pulled down; the 5 x 5 um capacitor on S makes
this take some microseconds, which is the hold. T must be emptied by the M4
copy on B, which conducts only once the saturation mirror feeds B. The T
condition is the one that matters in a ramp: there the clamp's current
through MC2 pulls PG1 down, and S charges with B still at VSS, so without T
the injector would stop before the core runs. The sense branch has no
standing current: S has no path to VSS while EN is high, and XQ1 and XQ2
stop conducting once S reaches VDD. No sense is held to a fixed current
threshold, so nothing in the release depends on the running current's
value: it is a ratio only in the sense that each copy conducts in
proportion to its own branch. The release bound of ``design/vref.toml``
(0.860 nA) is therefore not a threshold of this circuit; what it must hold
is that the released core keeps running, which the transient rows check on
every run and the mismatch row on ten samples in each slow corner.

Once released, S stays at VDD and T at VSS while the core runs, so the
start-up stays released. A core that falls back to zero after the release
would not be restarted until EN falls; no run of the rows showed a fall
back.

The rules that the plan sets, and how they stand:

- EN low arms every start-up and cascode node: built as above. The enable
  bench re-enables after 10 us and after 100 us off.
- The injector is gated by EN and carries no current at the operating
  point: its switch is open. Its off-state leakage at 85 °C is printed by
  the temp bench as a share of the M1 current.
- The sense branch's standing current counts in the supply row: it has
  none once S is full.
- The injector is strong enough at 85 °C and 1.4 V: there the slowest
  start-up took 133.1 us after the enable edge and 153.1 us after a ramp,
  both at ss (signoff run of 2026-12-25, Results on the schematic).
- The plan asked for release thresholds as shares of running currents. The
  circuit has no fixed threshold at all; it waits for the chain of senses
  and a hold. This is a different reading of the rule, written here so
  that a review can judge it.

Bias output
-----------

P10 sources a quarter of M3's current at IBIAS. It biases the
charge-sensitive amplifier of the next release. The ibias bench measures it
into a diode of the saturation unit at 1.4, 1.8 and 1.95 V and −40, 27 and
85 °C in every corner (the stretch row bias_current), and the compliance
bench sweeps a voltage source on IBIAS from 0.5 V to VDD at 1.4 and 1.8 V
(a stretch row of our own, ibias_compliance). The port table gives their
figures. The sizing study's schematic runs (``make sizing``, reported in
``design/loop.txt``) gave 7.67 nA nominal, 5.61 to 10.06 nA and a
compliance of 1.14 V at 1.4 V and 1.54 V at 1.8 V; the block's benches give
7.68 nA, 5.61 to 10.05 nA and 1.157 V and 1.557 V. The two agree within
0.2 % in current and 17 mV in compliance; the block's start-up devices
leave IBIAS unchanged. The datasheet and the Verilog-A model, which carry
IBIAS, are not built. The settling of IBIAS after the enable edge is the
stretch row bias_settle.

Benches
-------

The benches are plain ngspice decks, one thread each, fed from ``{vdd}``.
Each prints its figure in the unit of its row. Post-processing (box-method
TC, line figure, settling time) is a Python module run as the bench's
``post``, with its own unit tests.

.. list-table::
   :header-rows: 1
   :widths: 14 18 58

   * - Bench
     - Figure
     - Method
   * - op
     - idd
     - DC operating point at 1.8 V and 27 °C, supply current in nA
   * - temp
     - tc
     - DC sweep from −40 to 85 °C in 5 °C steps, box method
       (max − min) / (mean · 125 K) in ppm/°C
   * - line
     - ls
     - DC sweep of VDD from 1.4 to 1.95 V, (max − min of VREF) / (VREF at
       1.8 V) / 0.55 V in %/V
   * - psrr
     - psrr_100hz
     - AC on VDD, 20·log10 of the VREF magnitude at 100 Hz, no filter
       capacitor
   * - noise
     - vn_rms
     - ``.noise`` at VREF, integrated from 10 Hz to 10 kHz, in uV; the post
       fails on a density that is not positive or not a number anywhere,
       and on its own integral differing from ngspice's by more than 5 %
   * - startup
     - t_settle
     - VDD ramps from 0 to ``{vdd}`` in 10 us with EN tied to VDD, time from
       the start of the ramp until VREF stays within 1 % of its operating
       value
   * - enable
     - t_settle, t_settle_bias
     - EN rises at 5 us, falls at 605 us, rises after 10 us off, falls at
       1215 us and rises after 100 us off, with VDD steady; the slowest
       settling after the three rising edges is reported, each measured up
       to the next fall (or to the end of the 2 ms run)
   * - pd
     - idd
     - EN low, supply current in nA
   * - mc
     - vref
     - operating point with mismatch, 40 fixed-seed samples in every corner;
       also prints the subthreshold branch current and the injector's share
       of it
   * - release
     - isub_na, injector_share
     - the mc deck on 10 mismatch samples in every corner at −40 and 85 °C
       and 1.4 and 1.95 V, for the two release rows of our own
       (release_current at least 0.860 nA, the bound of
       ``design/vref.toml``, and release_injector_share at most 1 %);
       ``make mc`` runs 40 samples at each
   * - ibias
     - i_out
     - IBIAS into a diode of the saturation unit, in nA
   * - compliance
     - compliance_v
     - IBIAS into a voltage source swept from 0.5 V to VDD; the highest load
       voltage at which it stays within 1 % of its value at 0.5 V

The line figure is never negative, so a falling VREF and a humped curve are
both counted in full. Its post script has unit tests with a falling curve
and with a humped one.

The operating value of the transient benches is the DC solution of the same
netlist with EN high. It is found with ``.nodeset`` on the running state and
checked to carry current, so a core that stays in its zero state never
settles. The transient window is 2 ms. A run whose VREF is still outside the
band at the end prints the window length as a lower bound, so the row is
measured and missed rather than left empty. Every post script fails on a
"non-existent node" line in the run log, because ngspice only warns when a
probe or ``.nodeset`` names a missing net. The enable bench prints node A
before the edge.

The startup and enable benches load VREF with 2 pF, the limit of the port
table. Every other bench loads VREF with 100 fF. Every bench loads IBIAS with
a diode-connected nFET.

The benches are ``benches/vref_*.sp``. The settling time is taken by
``locan.post.settle``: the deck prints the operating value of VREF and the
supply current at it, the post refuses a run whose operating point draws
under 10 nA (a core in its zero state), and takes the last time that VREF
leaves 1 % of its operating value in each window, with the crossing found
by linear interpolation between samples; a window still outside at its end
gives its length. Every ``.nodeset`` also puts the start-up in its released state (S at
1.4 V, T at 0 V): with EN high the two nodes have no DC path but the
sense devices, and an operating point that found them the other way
would have the injector on. The transients use ``method=gear`` with a 2 us
largest step. One thread a run comes from the ``.spiceinit`` that signoff writes for
its runs (``set num_threads=1``, read in its run folders on 2026-12-25). The temp bench prints the injector's off-state current at 85 °C and
its share of the M1 current, and the op bench the sense branch's and the
injector's currents at the operating point.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/vref.toml`` on 2026-12-25 held every row to the
schematic netlist (the ROW/schematic items). The worst corner of each row
(the last run of the day, with the capacitor on VCP, spec in 7.9 minutes on
six cores):

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Row
     - Worst value
     - Where
   * - supply_current
     - 143.8 nA
     - ff, 27 °C, 1.8 V (118.3 to 143.8 nA)
   * - tc
     - 102.6 ppm/°C
     - sf (74.7 to 102.6)
   * - line
     - 0.155 %/V
     - ss
   * - psrr
     - −59.5 dB
     - ss
   * - startup_ramp
     - 60.0 us
     - sf
   * - startup_enable
     - 58.4 us
     - sf
   * - startup_ramp_cold
     - 81.7 us
     - sf, −40 °C
   * - startup_enable_cold
     - 72.5 us
     - sf, −40 °C
   * - startup_ramp_limits
     - 153.1 us
     - ss, 85 °C, 1.4 V
   * - startup_enable_limits
     - 136.3 us
     - ff, 85 °C, 1.95 V
   * - startup_enable_mismatch
     - 164.3 us
     - fs, −40 °C, 1.4 V, sample 5 of 10
   * - startup_ramp_mismatch (ours)
     - 141.8 us
     - sf, −40 °C, 1.4 V, sample 5 of 10
   * - startup_ramp_mismatch_hot
     - 164.9 us
     - ss, 85 °C, 1.4 V, sample 5 of 10 (115.7 to 164.9 us over the 30
       runs); ``signoff sim signoff/vref.toml startup --schematic`` on
       2026-12-25, the row added to the table after that day's sign-off run
   * - spread
     - σ/µ 1.73 %
     - sf, 40 samples (1.43 to 1.73 % over the corners)
   * - release_current (ours)
     - 0.882 nA, at least 0.860
     - fs, −40 °C, 1.4 V, sample 5 of 10
   * - release_injector_share (ours)
     - 5.4e-5 %, at most 1 %
     - fs, 85 °C, 1.95 V
   * - powerdown_current (stretch)
     - 3.34 nA
     - ff (1.00 to 3.34 nA)
   * - noise (stretch)
     - 161.3 uV
     - ss (150.2 to 161.3 uV; 155.5 uV at tt)
   * - bias_current (stretch)
     - 5.61 to 10.05 nA
     - ss, −40 °C, 1.4 V to ff, 85 °C, 1.95 V
   * - ibias_compliance (stretch, ours)
     - 1.157 V at 1.4 V
     - fs (1.557 V at 1.8 V)
   * - bias_settle (stretch)
     - 221.1 us, missed
     - fs, 100 fF on VREF

With the subthreshold width ratio halved (the fault of the specification)
the same run read a box TC of 296 to 621 ppm/°C, so spec:tc catches it. The
injector's off-state current at 85 °C was at most 0.029 pA (fs), 4.0e-5 %
of the M1 current; at the operating point at 27 °C the injector carried at
most 1.3e-4 pA (fs) and the sense branch at most 0.36 pA (sf), from the op
bench run with ``signoff sim signoff/vref.toml op --schematic`` the same
day.

The noise figure is checked against a hand estimate for one device only.
At tt, 27 °C and 10 kHz, where the spectrum is white (1.07 uV/√Hz at VREF),
ngspice's noise run with every device's part printed (a scratch run of the
noise deck, not committed) gives M1 the largest single part,
0.408 uV/√Hz. By hand, M1 in weak inversion at 18.4 nA has a drain noise of
√(2qI) = 77 fA/√Hz and g_m = I/(n·U_T) = 0.55 uS (n = 1.3), so it moves the
A–B voltage of the subthreshold pair by 0.14 uV/√Hz; the loop turns a change
of that voltage into V_REF with the factor √(k/S9)/(1/√S3 − 1/√S4) = 2.24
of the V_REF equation (k = 1.25, K = 4 by currents), which gives
0.31 uV/√Hz, 0.77 of ngspice's part. A factor of 2 in the noise run would
show here; the other devices (the M3 stack, P5 and P6 next) and the flicker
part below 1 kHz have no hand estimate (locan:vref:noise_second_estimate). bias_settle is a stretch row and is listed as missed: IBIAS flows
through a cascode on VCP, which recovers slowly from the start-up's
pull-down (see Start-up and enable).

Besides the gated rows, the startup and enable benches run at the four
combinations of VDD 1.4 and 1.95 V with −40 and 85 °C, in all five corners.
Each of these runs compares its settling with 200 us and VREF with its
expected running value, so a dead core fails. A run that misses is mended or
listed in the pending list with its reason.

Before the corners count as closed, the shortest bench is run once outside CI
at the crossings that the ranges allow (slow and cold, fast and hot at the
lowest supply, passives against transistors). That run is not made yet
(locan:vref:crossings).

``make mc`` (``locan.vref.mc``) runs 300 mismatch samples (the kit's tt_mm
section) and, separately, 300 samples of global and local variation (the
kit's mc section, which draws process variation only, with MC_MM_SWITCH set
to 1 after it so that mismatch is drawn too), both at tt, 27 °C, 1.8 V, and
the release check's 40 samples in every corner at −40 and 85 °C and 1.4
and 1.95 V: 1,400 operating points on the schematic netlist, one ngspice
thread each in its own folder under build/mc, fixed seeds 1 to N. It wrote
``design/mc.txt`` on 2026-12-25 in 22 minutes on six cores, before the
capacitor on VCP and the 10-gate pull-down were drawn; neither carries
current at the operating point, and the spread row read the same 1.73 % at
sf before and after the change:

- mismatch alone: σ/µ 1.343 % (3σ/µ 4.03 %), V_REF 0.7247 to 0.7849 V over
  300 samples; its first 40 samples give 1.323 %. The spread row's own 40
  samples in signoff gave 1.57 % at tt and 1.73 % at sf, the worst corner
  (signoff run of 2026-12-25): signoff's samples are other draws, and the
  two 40-sample figures at tt differ by 19 %, about 1.7 times the relative
  uncertainty of a 40-sample σ (11 %).
- global and local variation: σ/µ 1.651 % (3σ/µ 4.95 %), V_REF 0.7254 to
  0.7914 V.
- release check: the lowest final subthreshold current is 0.8499 nA (fs,
  −40 °C, 1.4 V, seed 6), under the 0.860 nA bound that the row
  release_current holds on its ten CI samples (listed miss
  locan:vref:release_bound_on_40_samples); the largest injector share is
  6.7e-5 % (fs, 85 °C, 1.95 V).

The datasheet that will cite both spreads is not built.

Limits
------

Every row is gated in five process corners (tt, ss, ff, sf and fs), each at
1.8 V and 27 °C, and the two cold rows move the temperature to −40 °C. The
rows below are those of the specification table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 10 8 40 10

   * - Name
     - Figure
     - Limit
     - Unit
     - Note
     - Kind
   * - supply_current
     - op.idd
     - at most 200
     - nA
     - supply current at 1.8 V and 27 C
     - binding
   * - tc
     - temp.tc
     - at most 150
     - ppm/C
     - box-method temperature coefficient from -40 to 85 C
     - binding
   * - line
     - line.ls
     - at most 1
     - %/V
     - line sensitivity from 1.4 to 1.95 V
     - binding
   * - psrr
     - psrr.psrr_100hz
     - at most -40
     - dB
     - supply rejection at 100 Hz without a filter capacitor
     - binding
   * - startup_ramp
     - startup.t_settle
     - at most 200
     - us
     - VREF within 1 % of its operating value after a 10 us VDD ramp
     - binding
   * - startup_enable
     - enable.t_settle
     - at most 200
     - us
     - VREF within 1 % of its operating value after the enable edge
     - binding
   * - startup_ramp_cold
     - startup.t_settle
     - at most 200
     - us
     - VREF within 1 % of its operating value after a 10 us VDD ramp, at
       -40 C
     - binding
   * - startup_enable_cold
     - enable.t_settle
     - at most 200
     - us
     - VREF within 1 % of its operating value after the enable edge, at
       -40 C
     - binding
   * - spread
     - mc.vref
     - at most 0.02666666
     - (σ/µ)
     - untrimmed spread, 3 sigma over mean at most 8 %, written as sigma
       over mean (40 samples in each corner)
     - binding
   * - area
     - vref.area_um2
     - at most 20000
     - um2
     - layout bounding box at most 0.02 mm2
     - stretch
   * - powerdown_current
     - pd.idd
     - at most 5
     - nA
     - supply current with the enable low
     - stretch
   * - noise
     - noise.vn_rms
     - none
     - uV
     - output noise integrated from 10 Hz to 10 kHz
     - stretch
   * - bias_settle
     - enable.t_settle_bias
     - at most 200
     - us
     - bias current output within 1 % of its operating value after the
       enable edge
     - stretch

Status
------

The block is drawn as a schematic of primitives, with its start-up and enable
circuit, and every row of the table runs on its schematic netlist at the five
corners through its benches (Results on the schematic). The layout, and so
every row on an extracted netlist, the area row and the views (symbol of the
block, LEF, Verilog-A model and datasheet) are not built yet. Each open item
is listed in the pending list with its reason: a row of the table that has
no extracted netlist is listed under ``vref:spec``, an unbuilt part or a
listed miss under a ``locan:`` key.
