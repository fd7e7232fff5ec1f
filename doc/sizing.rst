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
the extracted netlists, and every row passed:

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
``make sizing``) builds the core from the generators' netlists with its
cascodes and bias and simulates it at the five corners of the specification.
Its decks load VREF with 2 pF and IBIAS with a diode of the saturation unit.
They reach the running state by walking a current injected into node A from
20 nA to zero, and they hold behavioural sources and ideal switches that the
block will not have. It makes 580 ngspice runs, one thread each and each in
its own folder under ``build/sizing/loop``, as many at once as the process
has cores. On 8 cores they took about 12.5 minutes. It writes ``design/vref.toml``
and the report ``design/loop.txt``. Every figure of this section comes from
that run of ``make sizing`` on 2026-12-25.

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
     - 76 to 105 ppm/°C
     - 0.19 to 0.28 %/V
     - −54.2 dB or better
   * - every mirror cascoded from the one bias
     - 178 to 643 ppm/°C
     - 3.46 to 4.56 %/V
     - −33.7 dB or better
   * - plain pMOS mirrors, nMOS cascodes kept
     - 83 to 111 ppm/°C
     - 0.45 to 0.70 %/V
     - −46.6 dB or better

The subthreshold mirror is left plain because its current rises about 35
times from −40 to 85 °C (1.7 to 2.2 nA in the cold, 68 to 80 nA at 85 °C and
1.4 V on the first mismatch sample of each corner). A
wide-swing cascode biased from the saturation side leaves its window at
the hot end, which is what breaks the second style. A bias that followed
the subthreshold current would itself run at a few tenths of a nA in the
cold. Uncascoded, P6 adds its channel-length modulation to the line figure,
and the chosen core still keeps dV_REF/dVDD at 2.22 mV/V or less against the
3 mV/V budget. The plain pMOS style meets the line and psrr rows but not that
budget (up to 0.70 %/V, about 5.4 mV/V). The local core rail was not built
or simulated. It would need a regulating loop with less than 0.3 V of
dropout at 1.4 V, and the cascoded style met the budgets.

Cold settling
~~~~~~~~~~~~~

A current step of 20 pA into node A at −40 °C, with 2 pF on VREF, gives the
time to 63 % of VREF's final change and the time after which VREF stays
within 1 % of that change. The same transfer in an ac run gives a time
constant 1/(2π f₃) as a second simulation.

.. list-table::
   :header-rows: 1
   :widths: 12 22 20 20 22

   * - Corner
     - Subthreshold branch
     - 63 %
     - 1 %
     - ac time constant
   * - tt
     - 1.90 nA
     - 34.6 us
     - 144.1 us
     - 32.2 us
   * - ss
     - 1.81 nA
     - 38.1 us
     - 156.1 us
     - 35.0 us
   * - ff
     - 1.97 nA
     - 32.6 us
     - 135.6 us
     - 30.3 us
   * - sf
     - 2.16 nA
     - 32.6 us
     - 133.6 us
     - 29.8 us
   * - fs
     - 1.68 nA
     - 37.6 us
     - 156.6 us
     - 35.3 us

The levers were tried one at a time on the chosen core at fs, −40 °C, the
corner with the longest 1 % time. Supply is at tt, 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 14

   * - Change
     - 63 %
     - 1 %
     - Supply
   * - none (chosen core)
     - 37.6 us
     - 156.6 us
     - 130.8 nA
   * - 0.2 pF on the M2 drain (cap_mim_m3_1 10 x 10 um)
     - 29.6 us
     - 127.6 us
     - 130.8 nA
   * - 0.4 pF on the M2 drain (14 x 14 um)
     - 19.1 us
     - 98.6 us
     - 130.8 nA
   * - 0.8 pF on the M2 drain (20 x 20 um)
     - 15.6 us
     - 172.6 us
     - 130.8 nA
   * - saturation stacks of 6 gates
     - 43.1 us
     - 179.6 us
     - 113.9 nA
   * - saturation stacks of 4 gates
     - 32.6 us
     - 134.1 us
     - 156.7 nA
   * - M4 at M3's current (mirror 8:8:10:2, M4 of four units)
     - 35.6 us
     - 141.6 us
     - 146.1 nA
   * - subthreshold pair of W = 2 um
     - 40.6 us
     - 168.1 us
     - 122.3 nA
   * - subthreshold pair of W = 3.6 um
     - 35.6 us
     - 149.6 us
     - 142.2 nA
   * - subthreshold mirror units of one 11 um gate
     - 35.6 us
     - 145.1 us
     - 131.4 nA
   * - saturation mirror units of one 11 um gate
     - 35.1 us
     - 147.1 us
     - 130.8 nA
   * - M9 of 12 gates fed by 4 units (k = 1/2)
     - 48.6 us
     - 167.1 us
     - 107.8 nA

Capacitance on the M2 drain speeds the loop, because node A drives it through
MC2 and its current pulls PG1 at once. Up to 0.4 pF it shortens the 1 % time
too, and at 0.8 pF the 1 % time grows again. An earlier candidate had the
0.4 pF capacitor. It was taken out after the design review of the chosen
core (see Design review of the reference plan, review of the chosen core,
R3 and R4): its charging current flows through P5 while B is still at VSS,
so a release sensed on a P5 copy without a hold fires at the edge, and the
node between M2 and MC2 keeps its charge through a short off time. The
capacitor is kept in the study as a lever. Saturation stacks of four gates
meet the budget with more margin but take 26 nA more. One-gate mirror units
are a little faster but worsen the spread and the line figure. Shorter
subthreshold units at the same width were not tried.

Spread
~~~~~~

Forty mismatch samples with the fixed seeds 1 to 40 were run at each
corner, 27 °C and 1.8 V. σ/µ of V_REF is 1.43 % (tt), 1.44 % (ss), 1.43 %
(ff), 1.58 % (sf) and 1.30 % (fs), against the budget of 2.1 %. The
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
     - 0.67 %
   * - saturation pair M3, M4
     - 0.53 %
   * - subthreshold mirror P5, P6
     - 0.66 %
   * - saturation mirror P7 to P10
     - 0.82 %
   * - load M9
     - 0.19 %
   * - cascodes and bias
     - 0.01 %

The root of the sum of squares is 1.37 %, against 1.43 % with every group
on. Other sizings were run on the way, in scratch runs that are not
committed. A candidate with one-gate saturation mirror units gave 1.96 % at
tt, 1.39 % of it from that mirror, and two-gate units brought it to 1.63 %.
A later one with one-gate subthreshold mirror units and W = 2.4 um pairs
gave 2.00 % at tt and 2.23 % at sf. The chosen sizes came after these.

Headroom and line
~~~~~~~~~~~~~~~~~

At 1.4 V and −40 °C the drain of every device sits at least 108 mV above its
saturation voltage at ss, sf and fs. The tightest are the bottom devices of
the saturation mirror (113 mV at ss, 108 mV at sf) and the cascodes of its
diode units at fs (119 mV). Only the device at the drain end of each series
stack is counted, since the others are in triode by design. V_REF at 1.4 V
lies 0.106 % (ss), 0.113 % (sf) and 0.079 % (fs) below its 1.8 V value,
within the 0.2 % of the budget. Line and PSRR were run at −40, 27 and 85 °C
at every corner. The steepest dV_REF/dVDD is 2.22 mV/V (fs, 85 °C) and the
worst PSRR at 100 Hz −54.2 dB (ss, −40 °C). At tt, 27 °C the ac gain from VDD
at 100 Hz, 0.86 mV/V, agrees with the dc slope of 0.97 mV/V. The headroom at
85 °C was not checked (design review of the chosen core, R7).

Release bound, IBIAS and VREF charge-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 40 samples at each corner were also run at 1.4 and 1.95 V at −40
and 85 °C. The lowest final current of the subthreshold branch, the one that
flows only when both branches run, is 0.641 nA (fs, −40 °C, 1.4 V, seed 3).
``design/vref.toml`` holds it as the bound below which the start-up release
must lie.

IBIAS into the diode-connected nfet is 7.67 nA at tt, 27 °C, 1.8 V. Over the
corners, 1.4 to 1.95 V and −40 to 85 °C it runs from 5.61 nA (ss, −40 °C,
1.4 V) to 10.06 nA (ff, 85 °C, 1.95 V). It stays within 1 % of its value at
0.5 V up to 1.14 V of load voltage at 1.4 V and 1.54 V at 1.8 V (fs, the
lowest corner, 27 °C).

For the charge-up, a switch in the study's deck holds VREF at VSS while the
core runs at −40 °C and releases it at 1.1 us. VREF comes within 1 % of its
running value after 70.2 us at ss, the slowest corner, against 59.0 us from
(Q_M9 + 2 pF · V_REF) / I_P9 with I_P9 = 28.3 nA and M9's gate capacitance of
141 fF from the operating point. The other 11 us are the tail of the VREF
node. The other corners take 52.4 to 62.4 us.

Start-up with a scratch injector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A behavioural injector of 20 nA drives node A from the EN edge until a latch
releases it. Ideal switches hold PG1 and PG2 at VDD, A, B and VREF at VSS and
VCP at its running value while EN is low. The latch sets once the sensed
currents have stayed above their thresholds for 10 us. The senses are a
mirror unit with its gate on PG1 and one with its gate on PG2. Their
thresholds are 0.9 times the release bound (0.577 nA) and 0.9 times the
running current of one saturation unit (2.92 nA). At fs, −40 °C, 1.8 V
with 2 pF on VREF:

- Released when both senses pass, at 43.1 us, VREF is within 1 % from
  111.9 us, within the 150 us asked of the study.
- Released on the subthreshold sense alone the result is the same
  (111.6 us).
- Released on the saturation sense alone, at 20.9 us, the core does not
  fall back to zero. It comes within 1 % only at 201.0 us.
- At sf, 85 °C, both senses release at 88.8 us and VREF settles at 154.6 us.
- With 0.4 pF on the M2 drain the same runs settle at 90.2 us (fs, −40 °C)
  and 151.5 us (sf, 85 °C).

Without the 10 us hold an earlier candidate with the capacitor released 3 us
after the edge on the capacitor's charging current and did not settle
within 1 ms (a scratch run, not committed). The start-up circuit must
therefore hold or filter its release. A release threshold at half the bound
gave the same times, because the saturation sense set the release time.

Gmin
~~~~

At fs, −40 °C, tightening gmin from 1e-15 to 1e-18 moves V_REF by −0.4 uV
and the supply current by −0.0004 %, well inside 0.1 mV and 0.1 %.

Budget table
~~~~~~~~~~~~

The targets are those of LOCAN architecture (Budgets). The limits remain the
rows of the specification. Every figure comes from ``make sizing``
(``python -m locan.sizing.loop``), run on 2026-12-25. The second column
gives the study's prediction or its second reckoning of the same figure.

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
     - +0.0314 mV/K (statistics.linear_regression on the same points)
     - 0.0314 mV/K
     - fs
     - yes
   * - dV_REF/dVDD
     - at most 3 mV/V
     - 0.86 mV/V (ac at 100 Hz against 0.97 mV/V dc, tt, 27 °C)
     - 2.22 mV/V
     - fs, 85 °C
     - yes
   * - closed-loop time constant
     - at most 40 us at −40 °C
     - 35.3 us (ac, fs)
     - 38.1 us (63 %), 156.6 us (1 %)
     - ss, fs
     - yes
   * - subthreshold current floor
     - set at the slow corner, −40 °C
     - none
     - 1.68 nA
     - fs
     - (figure)
   * - σ/µ of V_REF
     - at most 2.1 %
     - 1.37 % (groups at tt)
     - 1.58 %
     - sf
     - yes
   * - total supply current, with 30 nA kept for start-up and enable
     - at most 150 nA at 27 °C
     - 160.8 nA (branch currents at tt plus 30 nA)
     - 173.1 nA
     - ff
     - no
   * - lowest VDD
     - 1.4 V with 100 mV margin, V_REF within 0.2 %
     - none
     - 108 mV, 0.113 %
     - sf
     - yes
   * - VREF charge-up
     - at most 80 us at −40 °C
     - 59.0 us ((Q_M9 + C·V_REF) / I_P9)
     - 70.2 us
     - ss
     - yes
   * - slew of VREF
     - I_P9 / (C_M9 + 2 pF)
     - 13.2 mV/us
     - 13.8 mV/us (lowest peak rate)
     - ss
     - (figure)
   * - area of the cells before routing and rings
     - at most 15,000 um²
     - 395.1 um² against signoff's 406.5 um² for one listed cell
     - 20,025 um²
     - drawn
     - no

Two budgets are not met. The supply current of the core is 143.1 nA at ff,
so with 30 nA kept for start-up and enable it comes to 173 nA against 150 nA.
It stays inside the 200 nA of the supply_current row. Three earlier sizings
were run against it with ``loop.study`` in scratch runs that are not
committed:

- W = 1.6 um, saturation stacks of six gates, k = 1.5 and 0.4 pF on the M2
  drain drew 119.7 nA at ff and settled in 24.6 us (63 %). The capacitor was
  then dropped (see above).
- The same sizes without the capacitor took 49.6 us at fs.
- W = 2.4 um, stacks of five gates and one-gate subthreshold mirror units
  took 36.6 us at 139.6 nA, but gave σ/µ = 2.23 % at sf and 3.86 mV/V at
  ss, −40 °C.

No sizing that was tried without the capacitor met both the time constant
and 120 nA for the core. The area of the cells is 20,025 um², of which
13,170 um² is the saturation mirror in the island style of the matched cells.
Both misses stand in signoff/pending. The matched cells were later redrawn
in the compact style (Primitive library, Matched pair and common-centroid
mirror), in which the generators draw the same cells in 5,128 um² and the
saturation mirror in 1,065 um² (``loop.core_area``, 2026-12-25). The study
was not rerun on them, so the figures of this section are those of the
island-style netlists, whose dummies differ in number and not in bias.

The residual slope's second reckoning is the same least-squares fit done by
the standard library, which checks the code and not the physics. The
figures marked "(figure)" have no budget of their own.
