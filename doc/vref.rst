Nanopower voltage reference
===========================

The vref block is a nanopower voltage reference on sky130A with an enable
input and a bias current output. It follows the subthreshold/saturation
principle of De Vita and Iannaccone, "A Sub-1-V, 10 ppm/°C, Nanopower
Voltage Reference Generator" (Sections III to VII). The sensor-node front end
that uses it wakes for short bursts, so start-up after an enable edge matters
as much as the static figures. Every device of the block is an instance of a
LOCAN primitive, and every size is read from ``design/vref.toml``. This note
describes the block as planned and sized. Its sizing is done on the core
of extracted cells (see Sizing of the reference core), and the schematic of
the core is drawn (Schematic of the core, below). The start-up and enable
circuit, the block schematic, the layout and the benches are not built yet.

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
       user: 7.67 nA at tt, 27 °C, 1.8 V, from 5.61 nA (ss, −40 °C, 1.4 V)
       to 10.06 nA (ff, 85 °C, 1.95 V), within 1 % of its value at 0.5 V
       up to a load voltage of 1.14 V at VDD = 1.4 V and 1.54 V at 1.8 V

Nodes A and B and the gates of the mirror diodes P5 and P7 are labelled on
metal in the top cell, though they are not ports. Bench probes and
``.nodeset`` lines use these names, which survive a layout fault only when
they are labelled.

Start-up and enable
-------------------

EN high runs the reference. EN low turns every branch off and must meet
these rules:

- The pMOS mirror gates are pulled to VDD and nodes A, B and VREF to VSS,
  so the core rests in its zero state.
- Every start-up, cascode and local-rail node is also driven to its armed
  state, so a re-enable after a short off time starts exactly like a cold
  enable.
- The start-up sense branch and the injector are gated off. Otherwise the
  injector sees the zero state and drives node A against its pull-down
  (about 2 uA for a W/L = 1/100 device).
- The internal EN inverter is a CMOS inverter of unit devices and draws no
  static current.

The start-up circuit senses the zero state and injects current into node A.
It must start the core after a VDD ramp with EN tied high and after an EN
edge with VDD steady, in every corner, at VDD from 1.4 to 1.95 V and from −40
to 85 °C. Its further rules are:

- It releases below the lowest final core current found over the mismatch
  samples at every corner, VDD and temperature. A threshold close to the
  nominal current would never be reached on some dies, because a 5 mV pair
  offset lowers the final current by about 10 %. The sizing study on the
  extracted cells puts that bound at 0.860 nA of the subthreshold branch
  (fs, −40 °C, 1.4 V, seed 24 of 40), and ``design/vref.toml`` holds it.
- The release is sensed on the subthreshold branch, a current that flows
  only when both branches run, and it must hold for some microseconds
  before it takes effect. The study's scratch start-up waits until a PG1
  sense, a PG2 sense and a copy of M4 on B each pass half of their own
  running currents for 10 us. With a 90 nA injector it settled within
  99.7 us at every corner, at −40 and 85 °C and at 1.4 and 1.95 V, and in
  128.5 us on the slowest mismatch sample (fs, −40 °C, 1.4 V).
- The capacitor of about 0.6 pF on the M2 drain makes D2 a start-up node.
  The study clamps D2 at its running value (0.28 to 0.33 V over corners,
  temperature and VDD) from the edge until the release.
- VCP is a start-up node. With B at VSS the bias string holds VCP near VDD,
  the saturation cascodes are off and the core has a second zero state. EN
  low arms VCP near its running value, never at a rail, and the start-up
  circuit pulls it there during a VDD ramp too.
- Settling within 200 us is met by the speed of the loop, with a closed-loop
  time constant of at most 40 us at the slow-nMOS corner and −40 °C.
- At the operating point the injector carries less than 1 % of its branch
  current on every mismatch sample.
- The injector's off-state leakage stays below 1 % of the core branch
  current at the ff corner and 85 °C, so it does not bend the temperature
  curve. The benches print this leakage.
- The standing current of the sense branch counts in the supply budget.

Bias output
-----------

P10 sources a quarter of M3's current at IBIAS. It biases the
charge-sensitive amplifier of the next release. Its nominal value, its range
and its compliance voltage in the port table come from the sizing study's
schematic runs (``make sizing``, reported in ``design/loop.txt``), with the
current into a diode of the saturation unit. They are entered in the
datasheet once the bias bench has measured them on the block.

The bias bench measures IBIAS over VDD, temperature, corners and load
voltage. The Verilog-A model carries IBIAS as well as VREF. The settling of
IBIAS after the enable edge is the stretch row bias_settle.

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
     - ``.noise`` at VREF, integrated from 10 Hz to 10 kHz, in uV
   * - startup
     - t_settle
     - VDD ramps from 0 to ``{vdd}`` in 10 us with EN tied to VDD, time from
       the start of the ramp until VREF stays within 1 % of its operating
       value
   * - enable
     - t_settle, t_settle_bias
     - EN runs on, off, on with VDD steady, with an off time of 100 us and
       with a long off time, and the slowest settling after a rising edge
       is reported
   * - pd
     - idd
     - EN low, supply current in nA
   * - mc
     - vref
     - operating point with mismatch, 40 fixed-seed samples in every corner
   * - release
     - core current, injector share
     - operating point with the same mismatch samples in every corner, at
       VDD of 1.4, 1.8 and 1.95 V and at −40, 27 and 85 °C, printing the
       lowest final core current and the largest injector share of its
       branch current
   * - bias
     - ibias
     - IBIAS over VDD, temperature, corners and load voltage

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

Besides the gated rows, the startup and enable benches run at the four
combinations of VDD 1.4 and 1.95 V with −40 and 85 °C, in all five corners.
Each of these runs compares its settling with 200 us and VREF with its
expected running value, so a dead core fails. A run that misses is mended or
listed in the pending list with its reason.

Before the corners count as closed, the shortest bench is run once outside CI
at the crossings that the ranges allow (slow and cold, fast and hot at the
lowest supply, passives against transistors). The ``make mc`` target runs 300
mismatch samples and, separately, 300 samples of global and local variation.
Both spreads are reported in the datasheet, and the gated row uses the
signoff samples.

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

The schematic of the core is drawn. The block, with its start-up and enable
circuit, its benches and its views (symbol, LEF, Verilog-A model and
datasheet) are not built yet. Each open item is listed in the pending list
with its reason. A row of the table that fails is listed under ``vref:spec``,
and an unbuilt part under a ``locan:`` key. The six rules that came from the
second review of the plan are among them, and the cases behind them are
recorded in the design review of the reference plan, section Second review
of the plan.
