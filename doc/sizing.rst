Sizing of the reference core
============================

The core of the reference is sized by code from the kit's own models, in
two parts. The first part sweeps the unit devices in ngspice, fits their
laws in the region where each one works, writes the equations of the core in
sympy, and solves the zero-TC condition for the subthreshold width ratio N,
with plain pfet_01v8 mirrors. The second part (The whole loop, below) adds
the cascodes and their bias, sizes the core for cold settling and spread,
and measures every budget of LOCAN architecture (Budgets) through the whole
loop at five corners. Its result is ``design/vref.toml``, the one size file
that the schematic and the layout of the block read. The first part's sizes
stay in ``design/zero_tc.toml``.

``make sizing`` reruns both parts. The first makes 20 ngspice runs, a fixed
count, each with one thread and its own folder under ``build/sizing``: 12
sweeps (four units at tt, ss and ff), three runs of the core against
temperature at tt (N/2, N and 2N), one against VDD and four more against
temperature at the other corners. It rewrites ``design/zero_tc.toml``, the
short report ``design/sizing.txt`` and the unit device benches. Every figure
of the first part below comes from that command, run on 2026-12-25, unless
another command is named.

Derivation
----------

Both pairs share the gate nodes A and B, and each pair's mirror forces equal
currents in its two devices. All bulks sit on their source rails, so there
is no body effect.

M1 and M2 are in weak inversion, where a unit carries
I = I_1n · exp((V_GS − V_1n) / (η U_T)), with V_1n the gate voltage at 1 nA.
M2 has N times the units of M1, so equal currents need

.. math::

   V_A - V_B = \eta U_T \ln N

M3 and M4 follow the square law I = f · n · (V_GS − V_TH)², with f the
current factor (β/2 · W/L) of one unit and n the unit count. M3 has n₃
units and M4 has K·n₃. With the same current in both,

.. math::

   V_A - V_B = \sqrt{\frac{I}{f n_3}}\,\left(1 - \frac{1}{\sqrt K}\right)

which fixes the core current I, proportional to f and so to mobility, and to
T² through U_T. The saturation mirror copies k·I into M9, which is of the
same type. Its overdrive is sqrt(k·I / (f₉·n₉)), in which the mobility of f
and f₉ cancels:

.. math::

   V_{REF} = V_{TH9}(T) + \eta U_T \ln N\,
             \frac{\sqrt{k f n_3 / (f_9 n_9)}}{1 - 1/\sqrt K}

With V_TH9 = V_TH9(T₀) − K_T·(T − T₀) and a constant η, the slope is zero
at every temperature when

.. math::

   N = \exp\left(\frac{K_T\,(1 - 1/\sqrt K)}
                  {\eta\,(k_B/q)\,\sqrt{k f n_3 / (f_9 n_9)}}\right)

sympy derives both expressions in ``locan/sizing/model.py`` and the tests
check that β is absent from V_REF and that the slope vanishes at this N.

The model that predicts V_REF keeps three effects that the closed form
leaves out:

- The threshold and the slope factor are quadratics in temperature, so the
  model carries their curvature, which sets the box TC at the chosen N.
- The saturation pair and M9 get separate square-law fits in the windows
  where they work (one fit from I/(1.25·K) to 1.25·I per unit for M3 and M4,
  one from k·I/1.25 to 1.25·k·I for M9), so f and f₉ differ a little and
  their ratio is kept.
- Channel-length modulation, the second-order term of Section VII.A of De
  Vita and Iannaccone, "A Sub-1-V, 10 ppm/°C, Nanopower Voltage Reference
  Generator", enters as a factor 1 + λ·(V_DS − 0.9 V) on each device, since
  every law is fitted at a drain voltage of 0.9 V. M3 sees V_DD − V_SG7, M4
  sees V_B and M9 sees V_REF. M1 sees V_A and M2 sees V_DD − V_SG5. The
  mirror slaves P6, P8 and P9 see V_DD minus their load, against the diode's
  V_SG, so each mirror ratio gains a small error. V_SG5 and V_SG7 come from
  square-law fits of the mirror unit. The node voltages are found by four
  fixed-point passes from a first guess.

The zero-slope N of this model is found by bisection on the least-squares
slope over −40 to 85 °C, and the design takes the neighbouring whole number
with the lower predicted box TC. With the fitted values at 27 °C (K_T of M9,
η of M1 and the two current factors), the closed form gives N = 6.98, while
the full model puts the zero slope at N = 8.28. A check run of the model
with single terms removed (a scratch script, not committed) traced the
difference mostly to the fall of η with temperature. With η held at its
27 °C value the zero slope lies at 6.46, and with the temperature exponents
of f and f₉ made equal as well at 6.96. Dropping the curvature of the
thresholds and of η moves it to 8.14, and dropping the modulation terms to
8.43.

Fitted laws
-----------

``locan/sizing/fit.py`` sweeps V_GS from 0 to 1.8 V in 5 mV steps at drain
voltages of 0.5, 0.9 and 1.3 V, at −40, −20, 0, 27, 55 and 85 °C, on the
generators' netlists of each unit. λ is the current change between 0.5 and
1.3 V, divided by 0.8 V and by the current at 0.9 V. Each law's window follows the operating
point of the design, found by moving the windows five times. The values at
tt, 27 °C are:

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 14 18

   * - Device and region
     - V_TH or V_1n (V)
     - K_T (mV/K)
     - Curvature (uV/K²)
     - λ (1/V)
     - Largest fit error
   * - M1, M2, weak (η = 2.205)
     - 0.5879
     - 2.062
     - −0.165
     - 0.0196
     - 0.041 in ln I
   * - M3, M4, square
     - 0.5048
     - 0.704
     - +0.624
     - 0.0037
     - 7.3 % in I
   * - M9, square
     - 0.5218
     - 0.683
     - +0.562
     - 0.0037
     - 0.2 % in I
   * - P5, P6, square
     - 0.8566
     - 0.932
     - −1.811
     - 0.0108
     - 3.4 % in I
   * - P7 to P10, square
     - 0.8702
     - 2.086
     - +0.744
     - 0.0098
     - 0.4 % in I

The slope factor of M1 and M2 is η(T) = 2.2047 − 9.2·10⁻⁴·(T − 27) +
1.04·10⁻⁵·(T − 27)². The quadratics in temperature leave at most 1.2 mV.
The current factor of the mirror at the subthreshold current has a power law
of T^5.1, because that window moves from weak to moderate inversion with
temperature. It only sets V_SG5, which enters through λ.

Choice of the pair
------------------

``python -m locan.sizing.fit``, run in the build venv, prints the
constant-current threshold of each unit (the gate drive at 100 nA per
square), its temperature slope and the slope factor 0.1 to 0.25 V below it,
at tt:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16

   * - Unit
     - V_T at 27 °C
     - dV_T/dT
     - η at 27 °C
   * - nfet_g5v0d10v5, 2 / 8 um
     - 0.7705 V
     - −1.486 mV/K
     - 2.231
   * - nfet_01v8, 0.5 / 12 um, 8 in series
     - 0.4950 V
     - −0.839 mV/K
     - 1.530
   * - nfet_01v8_lvt, 1 / 4 um, 4 in series
     - 0.4060 V
     - −0.756 mV/K
     - 1.308
   * - pfet_01v8, 1 / 10 um
     - 0.9563 V
     - −1.960 mV/K
     - 2.173

The quadratics in temperature of these thresholds leave at most 0.13 mV. A
pair is rejected when its thresholds are less than 250 mV apart, when no
zero-slope design exists, or when the core draws more than 150 nA at tt,
27 °C, the supply budget of LOCAN architecture (Budgets) under the 200 nA of
the supply_current row. Of those that remain, the one with the highest V_REF
is chosen, since every relative budget rests on it. These rules were settled
after a first pass, in which a further rule (M1 at least 100 mV below its
threshold) rejected every pair. That rule is reported as a figure instead,
and its miss is listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 12 12 28

   * - Subthreshold with saturation
     - Window
     - N
     - V_REF
     - Supply
     - Result
   * - g5v0d10v5 with 01v8
     - 275 mV
     - 8
     - 0.742 V
     - 111 nA
     - chosen
   * - g5v0d10v5 with 01v8_lvt
     - 364 mV
     - 5
     - 0.568 V
     - 458 nA
     - rejected, over the supply budget with the listed lvt unit
       (W/L = 1/16), and a longer lvt unit was not tried
   * - 01v8 with 01v8_lvt
     - 89 mV
     - none
     - none
     - none
     - rejected, thresholds too close

The chosen pair has one weakness. M1 sits only 28 mV below the
constant-current threshold of the g5v0d10v5 unit, against the 100 mV of
LOCAN architecture (Device pair). V_A is V_TH3 plus the 238 mV overdrive of
M3, and that overdrive is the one that the zero slope asks of M9, which M3
shares because k = 1 and M9 is one unit like M3. The window of the
weak-inversion fit runs to V_A + 30 mV, which is just above the threshold.
The slope factor in that window (2.205) is still within 1.2 % of its value
0.1 to 0.25 V below the threshold (2.231), so the pair keeps close to its
exponential law. This stands in the pending list as
locan:study:subthreshold_depth.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 12 22 24 12 30

   * - Device
     - Type
     - Unit (W / L, stack)
     - Units
     - Role
   * - M1
     - nfet_g5v0d10v5
     - 2 / 8 um
     - 1
     - diode at node A
   * - M2
     - nfet_g5v0d10v5
     - 2 / 8 um
     - 8
     - gate on B
   * - M3
     - nfet_01v8
     - 0.5 / 12 um, 8
     - 1
     - gate on A
   * - M4
     - nfet_01v8
     - 0.5 / 12 um, 8
     - 4
     - diode at node B
   * - M9
     - nfet_01v8
     - 0.5 / 12 um, 8
     - 1
     - diode at VREF
   * - P5, P6
     - pfet_01v8
     - 1 / 10 um
     - 1 each
     - subthreshold mirror
   * - P7 to P10
     - pfet_01v8
     - 1 / 10 um
     - 1 each
     - saturation mirror, VREF and IBIAS

So N = 8, K = 4 and k = 1. The saturation unit
is 0.5 um wide so that the core current stays near 20 nA with M3 at the
zero-slope overdrive of 238 mV. The subthreshold unit has W/L = 0.25. The
core is assembled from the cells locan_pair_nfet_g5v0d10v5_w2_l8_n8_d,
locan_pair_nfet_01v8_w0p5_l12_s8_n4, locan_mirror_pfet_01v8_w1_l10_11,
locan_mirror_pfet_01v8_w1_l10_1111 and locan_nfet_01v8_w0p5_l12_s8, whose
netlists come from the generators. Of these, only locan_nfet_01v8_w0p5_l12_s8
is a listed and drawn cell so far, with the unit locan_nfet_g5v0d10v5_w2_l8
beside it. The pairs and mirrors at these sizes are not drawn yet.

Predicted and simulated core at tt
----------------------------------

The core deck feeds IBIAS into a diode of the saturation unit. Because the
core has a zero state, each temperature point walks a current injected into
node A from 20 nA down to zero in 1 nA steps, so that the point is taken on
the running branch. The injector is in the study's own deck only.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure at tt, 27 °C
     - sympy model
     - ngspice
   * - V_REF
     - 0.7418 V
     - 0.7388 V
   * - supply current
     - 111.0 nA
     - 107.2 nA

The model predicts V_A = 0.7425 V, V_B = 0.6238 V, a core current of 20.2 nA
and 15.1 nA in each subthreshold branch. The box TC and the slope at tt are
the N row of the next table.

Model against ngspice at three ratios
-------------------------------------

The model and ngspice agree when the simulated figure lies within a factor
of 2 of the predicted one, on the same side of zero. At N, where both slopes
are near zero, the figure is the box TC. At N/2 and 2N it is the signed
least-squares slope.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 14

   * - Point
     - Box TC, model / ngspice
     - Slope, model / ngspice
     - Ratio of the compared figure
     - Result
   * - N/2 = 4
     - 569 / 573 ppm/°C
     - −0.352 / −0.353 mV/K
     - slope 1.00
     - agrees
   * - N = 8
     - 58.7 / 89.9 ppm/°C
     - −0.011 / −0.057 mV/K
     - box TC 1.53
     - agrees
   * - 2N = 16
     - 2017 / 3111 ppm/°C
     - +1.59 / +3.20 mV/K
     - slope 2.01
     - miss

At 2N the core leaves its first state at 55 °C (2.1 uA and V_REF = 1.04 V
there) and runs from 60 °C up at 4.3 to 4.4 uA with V_REF near 1.18 V. M1
and M2 are then far above threshold and the model's exponential law does not
hold. The miss is a listed one (locan:study:model_at_double_ratio), and its
test stays in as an expected failure.

At N the ngspice slope lies 0.046 mV/K below the model's. The same scratch
script shifted the ngspice curve to the model's slope, which leaves a box TC
of 76.7 ppm/°C, so the slope accounts for about 13 of the 31 ppm/°C between
the two and the shape of the curve for the rest.

Halving N, the planted fault of the specification, gives a simulated box TC
of 573 ppm/°C, 423 ppm/°C past the tc row. The fault itself is entered once
the block has its temp bench.

Plain mirrors
-------------

With plain mirrors the core at tt, 27 °C gives a line figure (max − min) of
1.29 %/V from 1.4 to 1.95 V, over the 1 %/V row, and an end-to-end slope of
9.5 mV/V, three times the 3 mV/V budget. V_REF stays within 1 % of its 1.8 V
value down to 1.24 V. At −40 °C the model gives a core current of 17.4 nA
and only 1.64 nA in each subthreshold branch, nine times less than at 27 °C.
The VREF charge-up by the formula of LOCAN architecture (Budgets),
(Q_M9 + 2 pF · V_REF) / I_P9 with the model's cold current and a gate
capacitance of 8.3 fF/um², comes to 103 us at −40 °C against its 80 us
budget. The second part of the study takes these up.

The same core deck at the other corners (1.8 V, IBIAS into its diode) gives:

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22

   * - Corner
     - Box TC, −40 to 85 °C
     - V_REF at 27 °C
     - Supply at 27 °C
   * - ss
     - 74.2 ppm/°C
     - 0.7584 V
     - 97.6 nA
   * - ff
     - 104.3 ppm/°C
     - 0.7189 V
     - 116.8 nA
   * - sf
     - 101.5 ppm/°C
     - 0.6984 V
     - 111.9 nA
   * - fs
     - 86.1 ppm/°C
     - 0.7792 V
     - 103.2 nA

With tt, the tc row holds at all five corners with plain mirrors, by
45.7 ppm/°C or more. The lowest V_REF is 0.698 V at sf, on which the
relative budgets of the second part rest.

Unit device benches
-------------------

``make sizing`` also writes one bench for each fitted unit
(``benches/*_id.sp``) and their rows in ``signoff/primitives.units.toml``.
Each deck prints the drain current with 0.9 V on the drain, at the gate
drive where the chosen core uses the unit (M1, M3 and P7 at the predicted
operating point). The lvt unit, which the chosen core does not use, is
biased at M3 of the g5v0d10v5 with lvt study. One row bounds the current
between the study's sweeps of the netlist at tt, ss and ff, widened by 2 %,
and a tt row asks the fitted law to hold within 10 %. The other listed unit
devices are used by no design yet and have no bench
(locan:primitives:unit_device_bench).

``signoff run signoff/primitives.toml`` on 2026-12-25 gave these currents on
the extracted netlists, and every row passed. The rows now run in
``signoff/primitives-mos.toml``, the configuration of the representative unit
devices:

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 14

   * - Unit
     - Gate drive
     - Fitted law, tt
     - tt
     - ss
     - ff
   * - locan_nfet_g5v0d10v5_w2_l8
     - 0.7425 V
     - 15.06 nA
     - 15.18 nA
     - 9.93 nA
     - 23.19 nA
   * - locan_nfet_01v8_w0p5_l12_s8
     - 0.7425 V
     - 20.23 nA
     - 20.42 nA
     - 15.36 nA
     - 26.65 nA
   * - locan_pfet_01v8_w1_l10_d
     - 0.9987 V
     - 20.22 nA
     - 19.87 nA
     - 16.69 nA
     - 23.65 nA
   * - locan_nfet_01v8_lvt_w1_l4_s4
     - 0.5690 V
     - 114.6 nA
     - 119.3 nA
     - 84.15 nA
     - 164.2 nA

At tt the extracted currents equal those of the generators' netlists to the
printed digits. At ss and ff they do not. The extracted unit carries drain
and source areas and perimeters, which the generator's netlist leaves out,
and these moved the pfet unit by +2.5 % at ss and −2.1 % at ff, and the lvt
unit by −0.6 % and +0.5 % (the sign-off decks rerun with the generators'
netlists). The 2 % widening of the corner rows was meant for the rounding of
W and L only. The pfet shift exceeds it, and the rows pass because both
shifts point towards the middle of the band. A shift the other way would
fail them, which is a weakness of bounds taken from the netlist.

The whole loop
--------------

The second part (``locan/sizing/loop.py``, the second step of
``make sizing``) builds the core with its cascodes and bias and simulates it
at the five corners of the specification. Its decks load VREF with 2 pF and
IBIAS with a diode of the saturation unit. They reach the running state by
walking a current injected into node A from 20 nA to zero, and they hold
behavioural sources and ideal switches that the block will not have.

The core is built from Magic's extraction of its cells as our generators draw
them (Extracted cells, below), with a routing allowance of 30 fF from each of
its nine signal nodes (A, B, PG1, PG2, VCP, D2, D3, VREF and IBIAS) to VSS
for the wiring of the top cell. The settling and start-up budgets are judged
on that core, because the cells' own wiring doubled the cold time constant
of the generators' netlists (design review, finding 16).

The run made 790 ngspice runs, one thread each and each in its own folder
under ``build/sizing/loop``, and drew and extracted 29 cells with Magic, as
many at once as the process has cores. On 8 cores it took 10.2 minutes. It
writes ``design/vref.toml`` and the report ``design/loop.txt``. Every figure
of this section comes from that run (``python -m locan.sizing.loop``, the
second step of ``make sizing``) on 2026-12-25, unless a scratch run is
named. Two earlier runs of the same command that day, with 0.4 pF and then
0.8 pF on the M2 drain in the chosen core, are not committed. Their figures
for those two capacitors are the ones that the lever table and the start-up
variants below give, since both are levers of the committed run.

Chosen core
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 40

   * - Device
     - Units
     - Unit
     - Role
   * - M1, M2
     - 1, 8
     - nfet_g5v0d10v5, W/L = 2.8/8 um
     - subthreshold pair, N = 8
   * - M3, M4
     - 1, 2
     - nfet_01v8, W = 0.42 um, 5 gates of 10 um
     - saturation pair
   * - M9
     - 1
     - nfet_01v8, W = 0.42 um, 5 gates of 10 um
     - load at VREF
   * - MC2, MC3
     - 1, 1
     - nfet_01v8_lvt, 1/1 um and 4/1 um
     - cascodes of M2 and M3, gates on node A
   * - P5, P6
     - 1, 1
     - pfet_01v8_lvt, W = 0.42 um, 2 gates of 11 um
     - subthreshold mirror, not cascoded
   * - P7 to P10
     - 8, 4, 10, 2
     - pfet_01v8_lvt, W = 0.42 um, 2 gates of 11 um, each cascoded by a
       unit of the same size
     - saturation mirror, wide-swing, VREF and IBIAS outputs
   * - PB, MB
     - 1, 1
     - pfet_01v8_lvt 32 gates of 0.42/20 um, nfet_01v8 20 gates of
       0.42/10 um
     - cascode bias VCP, MB with its gate on B
   * - CD2
     - 1
     - cap_mim_m3_1, 17 x 17 um (about 0.6 pF)
     - from the M2 drain D2 to VSS

The matched pairs and mirrors are drawn in the compact style (Primitive
library, Matched pair and common-centroid mirror), which ``design/vref.toml``
records with the routing allowance under ``[drawing]``.

The mirror ratios do what the plan does with K = 4 and equal currents. P8
gives M4 half the current of M3, and M4 has two units of M3's size, so the
pair sets V_A − V_B as K = 4 would, while M3 carries twice the current of M4
and has half the gate area on node A that equal currents would need. P9
gives M9 1.25 times the current of M3 (k = 1.25), which the VREF charge-up
asks for, and M9 is one short stack. IBIAS is a quarter of M3's current. N
stays at the value of the first part. The slope was trimmed with the length
of M9 on an earlier candidate in scratch runs, where four gates gave
−0.072 mV/K at tt and five gave +0.007 mV/K. The chosen core gives
+0.009 mV/K at tt.

The sizes of the transistors are those of the study on generator netlists.
This study adds the capacitor on D2, because it is the one lever that meets
the budgets on extracted cells at no cost in supply or spread (Cold settling,
below).

Extracted cells
~~~~~~~~~~~~~~~

``locan/sizing/extract.py`` draws each cell from our generators' Tcl into a
folder of its own under ``build/sizing/loop/cells``, has Magic write its GDS,
reads that GDS back into Magic as sign-off does, and extracts it with its
wiring capacitance, coupling kept (``ext2spice cthresh 0``), and without
resistance. Drawing and extracting in one Magic session lost the devices of
the thick-oxide cells in a first try, which is why the GDS is read back. The
extracted subcircuit gets the generator's port order, its substrate node is
tied to VSS, and it is refused when its transistors differ from the
generator's netlist in model, W or L. Devices are found by the nets of their
terminals, since the extraction names them X0, X1 and so on. The extracted
netlists stay under ``build/`` and are not committed.

The capacitance of each core node inside the cells, summed over the cells
that touch it (the routing allowance not included):

.. list-table::
   :header-rows: 1
   :widths: 10 10 28 52

   * - Node
     - Total
     - To the rails
     - To other nodes
   * - A
     - 18.4 fF
     - VSS 8.01, VDD 0.09 fF
     - B 9.13, D2 0.33, PG2 0.31, PG1 0.29, D3 0.22 fF
   * - PG1
     - 7.1 fF
     - VDD 6.43, VSS 0.28 fF
     - A 0.29, D2 0.08 fF
   * - B
     - 118.8 fF
     - VSS 85.65, VDD 0.19 fF
     - VCP 20.89, A 9.13, D2 1.67, VREF 0.80, PG2 0.37 fF
   * - PG2
     - 32.3 fF
     - VDD 27.75, VSS 0.90 fF
     - VCP 2.30, B 0.37, A 0.31, IBIAS 0.30, VREF 0.28 fF
   * - VCP
     - 270.4 fF
     - VSS 131.17, VDD 115.50 fF
     - B 20.89, PG2 2.30, VREF 0.31 fF
   * - D2
     - 8.6 fF
     - VSS 6.49 fF
     - B 1.67, A 0.33, PG1 0.08 fF (the capacitor CD2 not included)
   * - D3
     - 0.9 fF
     - VSS 0.43 fF
     - A 0.22, PG2 0.13, B 0.09 fF
   * - VREF
     - 21.1 fF
     - VSS 17.61, VDD 0.61 fF
     - IBIAS 1.47, B 0.80, VCP 0.31, PG2 0.28 fF
   * - IBIAS
     - 3.8 fF
     - VDD 1.87, VSS 0.03 fF
     - VREF 1.47, PG2 0.30, VCP 0.10 fF

The CD2 row counts only the wiring of the capacitor's cell. The compact
cells keep node A and PG1 apart: their coupling is 0.29 fF, against 45 fF
in the island-style subthreshold mirror that the probe behind finding 16 of
the design review extracted,
and A's largest coupling is now 9.1 fF to B. The largest loads are on VCP
(the long PB diode and MB) and on B (the M4 units, MB's gate and the
saturation mirror's output bus), where the lever table shows that they cost
little.

As a second simulation of the extraction, the core of generator netlists
with the 35 extracted capacitors between core nets lumped on, and the same
routing allowance, settles at ss, −40 °C in 21.1 us (63 %) and 104.6 us
(1 %), against 21.1 us and 101.1 us for the core of extracted cells, a ratio
of 0.967 in the 1 % time. A test reads that ratio from the committed report
and asks for 0.8 to 1.25. Capacitance from a core net to a node inside a
cell, and from VDD to VSS, is left out of the lumped core.

Mirror style
~~~~~~~~~~~~

Three styles were simulated at the five corners with these sizes. The box
TC runs from −40 to 85 °C, and line and PSRR at 100 Hz are the worst of
−40, 27 and 85 °C.

.. list-table::
   :header-rows: 1
   :widths: 36 20 22 22

   * - Style
     - Box TC
     - Line
     - PSRR at 100 Hz
   * - cascoded saturation mirror, plain subthreshold mirror (chosen)
     - 77 to 105 ppm/°C
     - 0.19 to 0.28 %/V
     - −50.2 dB or better
   * - every mirror cascoded from the one bias
     - 177 to 641 ppm/°C
     - 3.46 to 4.55 %/V
     - −31.9 dB or better
   * - plain pMOS mirrors, nMOS cascodes kept
     - 84 to 112 ppm/°C
     - 0.45 to 0.70 %/V
     - −45.7 dB or better

The subthreshold mirror is left plain because its current rises about 35
times from −40 to 85 °C (1.66 to 2.17 nA in the cold and 70.9 to 85.3 nA at
85 °C, 1.4 and 1.95 V, in the start-up runs below). A wide-swing cascode
biased from the saturation side leaves its window at the hot end, which is
what breaks the second style. A bias that followed the subthreshold current
would itself run at a few tenths of a nA in the cold. Uncascoded, P6 adds
its channel-length modulation to the line figure, and the chosen core still
keeps dV_REF/dVDD at 2.22 mV/V or less against the 3 mV/V budget. The plain
pMOS style meets the line and psrr rows but not that budget (up to 0.70 %/V,
about 5.4 mV/V). The local core rail was not built or simulated. It would
need a regulating loop with less than 0.3 V of dropout at 1.4 V, and the
cascoded style met the budgets.

Cold settling
~~~~~~~~~~~~~

A current step of 20 pA into node A at −40 °C, with 2 pF on VREF, gives the
time to 63 % of VREF's final change, the time after which VREF stays within
1 % of that change, and the overshoot beyond the final value. The same
transfer in an ac run gives a time constant 1/(2π f₃).

.. list-table::
   :header-rows: 1
   :widths: 12 22 16 16 14 20

   * - Corner
     - Subthreshold branch
     - 63 %
     - 1 %
     - Overshoot
     - ac time constant
   * - tt
     - 1.90 nA
     - 19.6 us
     - 84.6 us
     - 0.0 %
     - 10.2 us
   * - ss
     - 1.81 nA
     - 21.1 us
     - 101.1 us
     - 0.0 %
     - 11.8 us
   * - ff
     - 1.97 nA
     - 18.6 us
     - 78.1 us
     - 0.0 %
     - 9.5 us
   * - sf
     - 2.16 nA
     - 18.1 us
     - 93.6 us
     - 0.0 %
     - 11.6 us
   * - fs
     - 1.68 nA
     - 21.1 us
     - 89.6 us
     - 0.0 %
     - 10.9 us

With the capacitor on D2 the response is no longer that of one pole: a
fast part, which sets the ac corner, is followed by a slower tail, so the ac
time constant is about half the 63 % time. In the earlier study on
generator netlists without the capacitor the two agreed within 9 %. The
second reckoning of
the time constant is therefore the lumped core of the previous section.

The levers were tried one at a time on the chosen core at ss, −40 °C, the
corner with the longest 1 % time. Supply is at ff, 27 °C, the worst corner,
and σ/µ comes from 40 mismatch samples at tt where the lever trades spread.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 12 12

   * - Change
     - 63 %
     - 1 %
     - Overshoot
     - Supply
     - σ/µ at tt
   * - none (chosen core: 0.6 pF on D2, compact cells, 30 fF a node)
     - 21.1 us
     - 101.1 us
     - 0.0 %
     - 143.1 nA
     - 1.51 %
   * - no capacitor on the M2 drain
     - 42.6 us
     - 186.6 us
     - 0.0 %
     - 143.1 nA
     -
   * - 0.2 pF on the M2 drain (cap_mim_m3_1 10 x 10 um)
     - 35.1 us
     - 159.1 us
     - 0.0 %
     - 143.1 nA
     -
   * - 0.4 pF on the M2 drain (14 x 14 um)
     - 24.6 us
     - 132.1 us
     - 0.0 %
     - 143.1 nA
     -
   * - 0.8 pF on the M2 drain (20 x 20 um)
     - 19.6 us
     - 119.1 us
     - 16.0 %
     - 143.1 nA
     -
   * - matched cells in the island style
     - 50.1 us
     - 213.6 us
     - 0.4 %
     - 143.1 nA
     -
   * - island style, no capacitor on the M2 drain
     - 75.1 us
     - 295.1 us
     - 0.2 %
     - 143.1 nA
     -
   * - generator netlists, no cell wiring
     - 19.6 us
     - 82.1 us
     - 0.0 %
     - 143.1 nA
     -
   * - routing allowance of 60 fF a node
     - 24.1 us
     - 110.6 us
     - 0.0 %
     - 143.1 nA
     -
   * - 100 fF more between A and PG1
     - 44.6 us
     - 203.6 us
     - 0.0 %
     - 143.1 nA
     -
   * - 100 fF more from A to VSS
     - 27.6 us
     - 125.1 us
     - 0.0 %
     - 143.1 nA
     -
   * - 100 fF more from PG2 to VDD
     - 21.6 us
     - 109.1 us
     - 0.0 %
     - 143.1 nA
     -
   * - saturation stacks of 4 gates
     - 18.1 us
     - 76.1 us
     - 0.2 %
     - 172.0 nA
     -
   * - saturation stacks of 6 gates
     - 24.1 us
     - 133.6 us
     - 0.0 %
     - 124.2 nA
     -
   * - subthreshold pair 1.4/4 um (same W/L, a quarter of the gate)
     - 21.1 us
     - 114.1 us
     - 20.3 %
     - 142.2 nA
     - 2.09 %
   * - subthreshold pair 1.4/4 um, no capacitor
     - 38.6 us
     - 162.1 us
     - 0.0 %
     - 142.2 nA
     -
   * - subthreshold pair 2/5.6 um (about the same W/L, half the gate)
     - 20.1 us
     - 86.6 us
     - 6.0 %
     - 144.3 nA
     - 1.73 %
   * - subthreshold pair of W = 3.6 um
     - 19.6 us
     - 122.1 us
     - 0.0 %
     - 154.4 nA
     -
   * - M4 at M3's current (mirror 8:8:10:2, M4 of four units)
     - 21.1 us
     - 40.6 us
     - 0.0 %
     - 160.3 nA
     -
   * - subthreshold mirror units of one 11 um gate
     - 19.1 us
     - 102.1 us
     - 0.0 %
     - 143.8 nA
     - 2.01 %
   * - cascodes at half their width (MC2 0.5/1 um, MC3 2/1 um)
     - 21.1 us
     - 101.1 us
     - 0.0 %
     - 142.8 nA
     -

What each change buys, judged on the 1 % time:

- Cell drawing. The island-style cells take 50.1 us and 213.6 us with the
  same capacitor, and 75.1 us and 295.1 us without it, close to the 73 us
  and 288 us at fs that the probe behind finding 16 of the design review
  found for them without a routing allowance. The compact cells take
  42.6 us and 186.6 us without the capacitor. With it, their wiring adds
  1.5 us and 19 us to the generator netlists with the same routing
  allowance. A to PG1 remains
  the costly coupling: 100 fF of it adds 23.5 us and 102.5 us, against
  6.5 us and 24 us for 100 fF from A to VSS and 0.5 us and 8 us for 100 fF
  from PG2 to VDD. The top cell must keep A and PG1 apart as the cells do.
- The capacitor on D2. It carries the time constant at no cost in supply,
  TC or spread (the cascodes, bias and capacitor group gives 0.01 %): 0.2,
  0.4 and 0.6 pF take the 63 % time from 42.6 to 35.1, 24.6 and 21.1 us,
  without overshoot. At 0.8 pF the step overshoots by 16 %, a sign that the
  loop loses its damping there. A scratch rerun of that lever's deck with
  ngspice's own ``meas`` of the peak and the end value gave 15.97 %.
- Sizes on node A. Half-width cascodes change nothing, and one-gate
  subthreshold mirror units gain 2 us of the 63 % time for 0.5 % more
  spread at tt. Shorter subthreshold units at the same W/L speed the loop
  without the capacitor (1.4/4 um: 38.6 against 42.6 us), but with it they
  overshoot (20.3 % at 1.4/4 um, 6.0 % at 2/5.6 um), and 1.4/4 um brings
  σ/µ to 2.09 % at tt, where sf runs about 11 % above tt.
- The current floor. W = 3.6 um subthreshold units gain 1.5 us for 11 nA,
  saturation stacks of four gates 3 us for 29 nA, past the core's 160 nA,
  and M4 at M3's current cuts the 1 % time to 40.6 us for 17 nA, just past
  160 nA at ff (160.3 nA).

The chosen core keeps the transistor sizes and takes 0.6 pF on D2, the
largest capacitor that settles without overshoot. Its start-up on the
slowest mismatch sample is what rules out 0.4 pF (Start-up with a scratch
injector, below).

Spread
~~~~~~

Forty mismatch samples with the fixed seeds 1 to 40 were run at each
corner, 27 °C and 1.8 V. σ/µ of V_REF is 1.51 % (tt), 1.52 % (ss), 1.50 %
(ff), 1.68 % (sf) and 1.36 % (fs), against the budget of 2.1 %. The
contributors were separated at tt by switching the mismatch on in one cell
group at a time, with the same seeds. The kit's mismatch is a threshold
shift in each device, set to zero inside a cell by ``.param
mismatch_factor=0``.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Group with its mismatch on
     - σ/µ at tt
   * - subthreshold pair M1, M2
     - 0.78 %
   * - saturation pair M3, M4
     - 0.54 %
   * - subthreshold mirror P5, P6
     - 0.84 %
   * - saturation mirror P7 to P10
     - 0.83 %
   * - load M9
     - 0.19 %
   * - cascodes, bias and capacitor
     - 0.01 %

The root of the sum of squares is 1.52 %, against 1.51 % with every group
on. The samples of the extracted core draw different numbers than those of
the generator netlists (the kit draws one number per device in netlist
order, and the extracted cells order and count their devices otherwise), so
the figures differ from the earlier study's 1.30 to 1.58 % by sampling as
well. Other sizings were run on the way in earlier studies, in scratch runs
that are not committed. A candidate with one-gate saturation mirror units
gave 1.96 % at tt, 1.39 % of it from that mirror, and two-gate units brought
it to 1.63 %. A later one with one-gate subthreshold mirror units and
W = 2.4 um pairs gave 2.00 % at tt and 2.23 % at sf.

Headroom and line
~~~~~~~~~~~~~~~~~

At 1.4 V the device that carries the drain-source voltage of each series
chain (the drain end of a stack, and the bottom and the cascode of a
cascoded unit apart) is checked against its saturation voltage, and V_REF
against its value at 1.8 V, at the five corners, at −40 and at 85 °C.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Smallest margin, −40 °C
     - V_REF at 1.4 V, −40 °C
     - Smallest margin, 85 °C
     - V_REF at 1.4 V, 85 °C
   * - tt
     - 119 mV
     - −0.088 %
     - −38 mV
     - −0.104 %
   * - ss
     - 113 mV
     - −0.106 %
     - 73 mV
     - −0.129 %
   * - ff
     - 126 mV
     - −0.073 %
     - −142 mV
     - −0.086 %
   * - sf
     - 108 mV
     - −0.113 %
     - 95 mV (MC2)
     - −0.100 %
   * - fs
     - 119 mV
     - −0.079 %
     - −213 mV
     - −0.132 %

At −40 °C the budget holds: the tightest devices are the bottom devices of
the saturation mirror (108 mV at sf), and V_REF stays within 0.113 % of its
1.8 V value. At 85 °C (design review, review of the chosen core, R7) the
cascodes of the P7 diode units run in triode at tt, ff and fs. A scratch
run of the same headroom code at fs, 85 °C (not committed; its device table
is not in the report) gave the rest: the bottom devices of the mirror keep
67 mV there, and the drain-source voltage of the diode-side cascode is
0.263 V, V_GS of P7, less 0.226 V across P7's own stack. In the wide-swing
connection the drain of that cascode is the mirror's gate, so this holds
whatever VDD is. Both devices of the diode side can have 100 mV of margin
only if V_GS of P7 exceeds their two saturation voltages (0.147 and
0.232 V in that run) by 0.2 V, about 0.58 V, while the lvt units run at
0.263 V there. V_REF still moves no more than 0.132 % at 1.4 V. Three other
cascode biases were tried in scratch runs with the same study code (not
committed, with 0.8 pF on D2, which does not move the operating point):
PB of 24 gates gave 78 mV at sf, −40 °C and −164 mV at fs, 85 °C; PB of 16
gates 41 mV (sf, −40 °C) and −105 mV (fs, 85 °C); PB of 48 gates 60 mV
(fs, −40 °C) and −291 mV (fs, 85 °C); and saturation mirror units of standard-threshold pfet_01v8 left the walk
in the zero state at tt, −40 °C, 1.8 V. The margin at 85 °C stays a listed
miss (locan:study:headroom_hot).

Line and PSRR were run at −40, 27 and 85 °C at every corner. The steepest
dV_REF/dVDD is 2.22 mV/V (fs, 85 °C) and the worst PSRR at 100 Hz
−50.2 dB (ss, −40 °C). At tt, 27 °C the ac gain from VDD at 100 Hz,
1.06 mV/V, agrees with the dc slope of 0.97 mV/V.

Release bound, IBIAS and VREF charge-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 40 samples at each corner were also run at 1.4 and 1.95 V at −40
and 85 °C. The lowest final current of the subthreshold branch, the one that
flows only when both branches run, is 0.860 nA (fs, −40 °C, 1.4 V, seed 24).
``design/vref.toml`` holds it as the bound below which the start-up release
must lie.

IBIAS into the diode-connected nfet is 7.67 nA at tt, 27 °C, 1.8 V. Over the
corners, 1.4 to 1.95 V and −40 to 85 °C it runs from 5.61 nA (ss, −40 °C,
1.4 V) to 10.06 nA (ff, 85 °C, 1.95 V). It stays within 1 % of its value at
0.5 V up to 1.14 V of load voltage at 1.4 V and 1.54 V at 1.8 V (fs, the
lowest corner, 27 °C).

For the charge-up, a switch in the study's deck holds VREF at VSS while the
core runs at −40 °C and releases it at 1.1 us. VREF comes within 1 % of its
running value after 71.8 us at ss, the slowest corner, against 59.0 us from
(Q_M9 + 2 pF · V_REF) / I_P9 with I_P9 = 28.3 nA and M9's gate capacitance of
141 fF from the operating point. The other 13 us are the tail of the VREF
node. The other corners take 53.6 to 63.8 us.

Start-up with a scratch injector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While EN is low, ideal switches hold PG1 and PG2 at VDD, A, B and VREF at
VSS, and VCP at its running value. At the EN edge a behavioural injector of
90 nA drives node A until a latch releases it. The injector is a stated
parameter of the study, sized against the hot running subthreshold current
at 1.4 V, which is 84.4 nA at worst (sf, 85 °C). Three senses watch the
core, each a unit copy with its gate on a core node: a subthreshold mirror
unit on PG1, a saturation mirror unit on PG2 and an M4 unit on B. The latch
sets once each sensed current has stayed above half of its own running
current for 10 us, so the thresholds follow corner, temperature and VDD as
a share of running currents. D2 is held at its running value (0.279 to
0.325 V over these conditions) from the edge until the release. The running
values come from the operating point of each condition, which a circuit
does not have, and the start-up circuit of the block must draw each of
these parts in transistors.

Time from the edge until VREF stays within 1 % of its running value, with
2 pF on VREF:

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - −40 °C, 1.4 V
     - −40 °C, 1.95 V
     - 85 °C, 1.4 V
     - 85 °C, 1.95 V
   * - tt
     - 85.4 us
     - 85.5 us
     - 78.2 us
     - 92.6 us
   * - ss
     - 93.5 us
     - 93.2 us
     - 72.5 us
     - 98.9 us
   * - ff
     - 79.1 us
     - 80.7 us
     - 82.5 us
     - 91.4 us
   * - sf
     - 84.5 us
     - 83.9 us
     - 65.4 us
     - 90.8 us
   * - fs
     - 87.5 us
     - 89.5 us
     - 88.9 us
     - 99.7 us

The latch released 19.4 to 39.7 us after the edge. The slowest mismatch
sample in the cold, the one with the lowest subthreshold current at −40 °C
and 1.4 V (fs, seed 24, 0.860 nA against 1.66 nA nominal), settles at
128.5 us, the slowest start-up of the study, within the 150 us budget.
Each part of the scratch start-up was also run without its share:

- The same sample with 0.4 pF on D2 settles at 150.9 us, past the budget,
  and with 0.8 pF at 100.8 us.
- Released on the PG1 and PG2 senses alone, at sf, 85 °C, 1.4 V, the latch
  fires at 20.1 us and VREF settles at 146.0 us, against 65.4 us when B is
  sensed too: with the injector on A both mirror gates pass their
  thresholds while B is still low.
- Released on the PG2 sense alone, at ss, −40 °C, 1.4 V, the latch fires at
  16.3 us and VREF settles at 39.8 us. The core did not fall back to zero
  (locan:study:saturation_release).
- D2 not clamped, at ss, −40 °C, 1.4 V: 97.8 us against 93.5 us clamped.
- A 20 nA injector at sf, 85 °C, 1.4 V releases at 52.2 us and settles at
  63.9 us, against 65.4 us with 90 nA. With the release on three senses the
  weaker injector did not slow this condition, unlike the fixed thresholds
  of the earlier study (design review, finding 19).
- No capacitor on D2, at ss, −40 °C, 1.4 V: 126.8 us.

Scratch runs of the same study code on the slowest sample with 0.4 pF on D2
(not committed) tried other sizes first: one-gate subthreshold mirror units
moved the slowest sample to 0.599 nA and took 188.2 us, a subthreshold pair
of 1.4/4 um took 114.5 us on a sample of 0.581 nA, and one of 2/5.6 um took
143.2 us on a sample of 0.697 nA. The capacitor of 0.6 pF met the budget
without a cost in current or spread.

Gmin
~~~~

At ss, −40 °C, tightening gmin from 1e-15 to 1e-18 moves V_REF by −1.0 uV
and the supply current by −0.0012 %, well inside 0.1 mV and 0.1 %.

Budget table
~~~~~~~~~~~~

The targets are those of LOCAN architecture (Budgets). The limits remain the
rows of the specification. Every figure comes from ``make sizing``
(``python -m locan.sizing.loop``), run on 2026-12-25, on the core of
extracted cells with 30 fF of routing allowance on each signal node. The
third column gives the study's prediction or its second reckoning of the
same figure.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 8 8

   * - Budget
     - Target
     - Predicted or second reckoning
     - Simulated worst
     - Corner
     - Met
   * - V_REF
     - the lowest corner value
     - 0.742 V (first part's model of its plain core, tt)
     - 0.7153 V
     - sf
     - (figure)
   * - residual slope
     - at most 0.05 mV/K
     - +0.0316 mV/K (statistics.linear_regression on the same points)
     - 0.0316 mV/K
     - fs
     - yes
   * - dV_REF/dVDD
     - at most 3 mV/V
     - 1.06 mV/V (ac at 100 Hz against 0.97 mV/V dc, tt, 27 °C)
     - 2.22 mV/V
     - fs, 85 °C
     - yes
   * - closed-loop time constant
     - at most 40 us at −40 °C
     - 21.1 us (63 %), 104.6 us (1 %) on the generator cells with the
       extracted capacitors lumped on; ac 11.8 us
     - 21.1 us (63 %), 101.1 us (1 %)
     - ss
     - yes
   * - start-up with a scratch injector
     - at most 150 us to 1 % at −40 and 85 °C, 1.4 and 1.95 V, and on the
       slowest mismatch sample at −40 °C, 1.4 V
     - none
     - 128.5 us (99.7 us at nominal)
     - fs, seed 24, −40 °C, 1.4 V
     - yes
   * - scratch injector
     - at least the hot running subthreshold current at 1.4 V
     - 90 nA (stated)
     - 84.4 nA running
     - sf, 85 °C
     - yes
   * - subthreshold current floor
     - set at the slow corner, −40 °C
     - none
     - 1.68 nA
     - fs
     - (figure)
   * - σ/µ of V_REF
     - at most 2.1 %
     - 1.52 % (groups at tt)
     - 1.68 %
     - sf
     - yes
   * - core supply current
     - at most 160 nA at 27 °C (170 nA with start-up and enable)
     - 130.8 nA (branch currents at tt)
     - 143.1 nA
     - ff
     - yes
   * - lowest VDD
     - 1.4 V at −40 °C with 100 mV margin, V_REF within 0.2 %
     - none
     - 108 mV, 0.113 %
     - sf
     - yes
   * - lowest VDD at 85 °C
     - the same at 85 °C (design review R7)
     - none
     - −213 mV, 0.132 %
     - fs
     - no
   * - VREF charge-up
     - at most 80 us at −40 °C
     - 59.0 us ((Q_M9 + C·V_REF) / I_P9)
     - 71.8 us
     - ss
     - yes
   * - slew of VREF
     - I_P9 / (C_M9 + 2 pF)
     - 13.2 mV/us
     - 13.5 mV/us (lowest peak rate)
     - ss
     - (figure)
   * - area
     - at most 15,000 um², judged on the routed block with its rings
     - 395.1 um² against signoff's 406.5 um² for one listed cell
     - 5,451 um² (cells before routing and rings)
     - drawn
     - (figure)

One budget is not met. At 85 °C the diode-side cascodes of the saturation
mirror run in triode at 1.4 V (Headroom and line), and four sizings tried
against it are recorded there. It is not a budget of the plan, which asks
for the margin at −40 °C, and V_REF stays within 0.2 % at 1.4 V, but the
margin is written down as missed and stands in signoff/pending. The core
supply current of 143.1 nA at ff meets the plan's 160 nA for the core, and
the start-up and enable, not yet drawn, have 10 nA of the 170 nA. The area
of the cells is 5,451 um², of which 2,337 um² is the PB diode and 1,065 um²
the saturation mirror. The area budget is judged on the routed block with
its rings, which is not drawn yet.

The residual slope's second reckoning is the same least-squares fit done by
the standard library, which checks the code and not the physics. The
figures marked "(figure)" have no budget of their own.
