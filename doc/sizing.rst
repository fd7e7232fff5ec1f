Sizing of the reference core
============================

The core of the reference is sized by code from the kit's own models. The
study sweeps the unit devices in ngspice, fits their laws in the region
where each one works, writes the equations of the core in sympy, and solves
the zero-TC condition for the subthreshold width ratio N. It then assembles
the core from the primitive generators' netlists and simulates it against
temperature to check the model. Its result is ``design/vref.toml``, the one
size file that the schematic and the layout of the block read.

``make sizing`` reruns the whole study. It makes 20 ngspice runs, a fixed
count, each with one thread and its own folder under ``build/sizing``: 12
sweeps (four units at tt, ss and ff), three runs of the core against
temperature at tt (N/2, N and 2N), one against VDD and four more against
temperature at the other corners. It rewrites
``design/vref.toml``, the short report ``design/sizing.txt`` and the unit
device benches. Every figure below comes from that command, run on
2026-12-25, unless another command is named.

This part sizes the core with plain pfet_01v8 mirrors. The whole-loop budgets
(mirror style, cold settling, spread, headroom, release bound, IBIAS and the
VREF charge-up) belong to the second part of the study and are not taken up
here.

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
