Design review of the reference plan
===================================

The vref block is a nanopower voltage reference on sky130A with an enable
input and a bias current output. It follows the subthreshold/saturation
principle, in which two nMOS pairs share two gate nodes and together set the
core current, and a load device turns a copy of that current into VREF.

The plan of the block went through a design review before any design work.
The reviewers had only the requirements and the plan. They worked cases from
the circuit equations and with short ngspice runs of the saturation half, of
single devices and of one core at the plan's example sizes (without start-up,
enable or parasitics). The plan was changed as listed below, and no
requirement was eased.

Each finding is listed with its fix and with the test or run that covers it
today. Where that test or run does not exist yet, the last column says so
and gives the pending item that holds it.

The block has no layout yet (locan:vref:layout), so every row of
``signoff/vref.toml`` runs on the block's schematic netlist only. Each row is
held there through its ROW/schematic item and stands in the pending list
under ``vref:spec``. The figures of the rows come from
``signoff run signoff/vref.toml`` on 2026-12-25 (Nanopower voltage
reference, Results on the schematic), and those of the sizing study from
``make sizing`` on the same day (``design/loop.txt``). The DRC, LVS and
[[fault]] entries of the primitive cells are in the primitive sign-off
configurations (``signoff/primitives-*.toml``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Line and supply rejection with plain mirrors. The drains of M2, M3
       and the slaves P6, P8 and P9 move with VDD, and the 100 mV between
       nodes A and B amplifies every ratio error. The review's core at the
       example sizes gave 21.6 mV/V (2.75 %/V) and −33 to −34 dB at 100 Hz
       in every corner. The saturation half alone gave 5.5 mV/V.
     - high
     - The drains are held at voltages that do not follow VDD. This is done
       either by cascoded pfet_01v8_lvt mirrors with nMOS cascodes or by a
       local core rail regulated from the reference. The sizing study picks
       one by simulating the whole loop, against a budget of 3 mV/V.
     - The line and psrr rows at five corners on the schematic netlist:
       0.155 %/V and −59.5 dB, both at ss. The budget table of
       ``make sizing`` gives 2.22 mV/V at worst (fs, 85 °C), and its ac
       and dc figures at tt agree (1.06 and 0.97 mV/V). Its headroom run
       at 1.4 V and −40 °C keeps 108 mV of margin at sf, with V_REF within
       0.113 %.
   * - 2
     - Start-up in the cold. Near the operating point the loop gain of about
       0.6 divides the slowest pole by 1 − L0. The subthreshold current falls
       10 to 17 times from 27 °C to −40 °C, because V_A stays flat while the
       g5v0d10v5 threshold rises by about 1.7 mV/K. The review found a
       closed-loop time constant of 180 us at tt and 300 us at fs at −40 °C,
       so 1 % settling takes about 840 us against a limit of 200 us. Every
       gated row at 27 °C would pass.
     - high
     - The closed-loop time constant is budgeted at 40 us at the slow-nMOS
       corner and −40 °C, and the floor of the subthreshold current is set
       there. The injector releases only near the final current (its
       threshold is changed by case 2.1).
     - The rows startup_ramp_cold and startup_enable_cold at −40 °C in five
       corners on the schematic netlist: 81.7 and 72.5 us at sf. The cold
       time constant of ``make sizing`` is 21.1 us (63 %) at ss, the
       slowest corner, against the 40 us budget.
   * - 3
     - Start-up fault and ``.nodeset``. Under a layout fault only the nets
       labelled in the top cell keep their names. ngspice only warns when a
       ``.nodeset`` names a missing net and carries on, so the DC solution
       can fall into the zero state. The start-up fault is then caught for
       the wrong reason, or the run ends in an error and nothing is caught.
     - high
     - Nodes A and B and both mirror gates are labelled on metal in the top
       cell. Every post script fails on a "non-existent node" line in the
       run log.
     - Partly built. The post scripts of the temp, line, noise,
       compliance, startup and enable benches fail on such a line
       (tests/test_tc.py::test_main_fails_on_a_log_that_names_a_missing_node,
       tests/test_line.py::test_a_log_that_names_a_missing_node_fails,
       tests/test_noise_compliance.py::test_main_fails_on_a_missing_total_or_a_missing_node
       and ::test_main_reads_the_run_and_fails_on_a_missing_node,
       tests/test_settle.py::test_main_fails_on_a_bad_log), and so does the
       reader of ``make mc`` (tests/test_mc.py::test_printed_refuses_a_bad_log).
       The op, psrr, pd, mc, release and ibias benches have no post script
       of ours. The labels in the top cell and the start-up fault entries are
       not built, because they need the block layout
       (locan:faults:injector_gate_off_enable,
       locan:faults:injector_gate_off_ramp).
   * - 4
     - Power-down with a live start-up. With EN low the core sits in the
       zero state that the start-up circuit looks for. Its injector then
       drives node A against the pull-down with about 2 uA (W/L = 1/100).
       That is 400 times the power-down row, and the enable bench would
       start from a wrong state.
     - medium
     - EN gates the sense branch and the injector. Case 2.2 widens this to
       every start-up, cascode and local-rail node.
     - The pd bench at five corners in the stretch row powerdown_current, on
       the schematic netlist: 3.34 nA at ff. The enable bench prints node A
       before the first edge (a_before_edge) in every enable row. The pd run
       at ff and 85 °C belongs to the crossing runs, which are not built
       (locan:vref:crossings).
   * - 5
     - LVS faults that cannot fail. LVS merges parallel units and compares
       the summed width within 1 %, so a 3 % change on one unit of eight
       moves the sum by only 0.375 %. A guard ring holds no device and one
       net, so neither a width change nor a pin swap shows there.
     - medium
     - The width patch changes W of every unit of one merged device by 3 %,
       in the layout only. The generator checks that the merged width still
       moves by at least 3 % after snapping to the 5 nm grid. The ring cases
       are written anyway and listed as misses.
     - Built in the primitive sign-off configurations
       (``signoff/primitives-*.toml``). Their [[fault]] entries hold, for
       every listed cell, the generated width patch and a patch that swaps
       two pin labels in the layout, both of which LVS must fail. For the
       matched pair and the mirror the width patch widens every unit of one
       side (side 1 of a pair, the diode of a mirror), and the composed cells
       with a guard ring carry the same two cases on the placed matched cell
       and on the top cell's labels. tests/test_faults.py::test_each_cell_has_both_lvs_faults
       checks that every cell has both, and
       ::test_width_patch_moves_merged_width_by_three_percent checks the
       merged width after the grid snap for the unit devices. For the p-tap
       and n-well guard rings alone both cases are listed misses
       (primitives-rings:faults:locan_ptap_ring_10x6_w_plus3 and the three like
       it). A ring that is left out of a composed cell is caught by a
       command fault of each ringed cell, which runs ``make check-rings``
       and must print OUTSIDE.
   * - 6
     - TC agreement at the trimmed ratio. At the chosen N both temperature
       slopes are close to zero, so their signs are noise and their ratio
       means nothing. A linear model predicts a box TC near zero where the
       review's core gave 82 ppm/°C, all of it from curvature.
     - medium
     - The sizing model carries the curvature of the fitted threshold and
       slope factor and predicts the box TC. The box TC is compared at N,
       and the signed slope at N/2 and 2N.
     - tests/test_sizing.py runs the model against ngspice at the three
       ratios: test_model_box_tc_at_the_chosen_ratio (58.7 against
       89.9 ppm/°C at N), test_model_slope_at_half_the_ratio and
       test_model_slope_at_twice_the_ratio. The last is an expected failure
       for a listed miss (locan:study:model_at_double_ratio).
   * - 7
     - No budget for mismatch. With 1 x 10 um pMOS units, 24 mismatch seeds
       gave σ/µ = 3.07 % against the row's 2.67 %. A budget from the kit's
       mismatch coefficients gave 3σ = 6.9 %, which a 40-sample figure
       exceeds with a chance of about 6.5 % in each corner.
     - medium
     - The spread is budgeted at σ/µ of at most 2.1 % from the kit's
       coefficients, mainly through the area of M1, M2 and the mirror units.
     - The spread row (40 samples at five corners) on the schematic
       netlist: σ/µ 1.73 % at sf, the worst corner. ``make mc`` on the
       schematic netlist gives 1.343 % over 300 mismatch samples and
       1.651 % over 300 samples of global and local variation at tt
       (design/mc.txt). ``make sizing`` gives 1.68 % at sf against the
       2.1 % budget, and 1.52 % from its groups at tt.
   * - 8
     - TC budget on the wrong VREF. The budget assumed 0.8 V, but the
       zero-TC point with an nfet_01v8 M9 lies at 0.63 to 0.74 V. There a
       residual slope of 0.1 mV/K alone gives 141 to 154 ppm/°C, before the
       bow of the curve is counted.
     - medium
     - Every relative budget is restated on the lowest simulated VREF, and
       the residual slope is held to 0.05 mV/K.
     - The tc row at five corners on the schematic netlist: 102.6 ppm/°C at
       sf. The budget table of ``make sizing`` gives the lowest V_REF
       (0.7153 V at sf) and a residual slope of 0.0316 mV/K at fs, with
       its second reckoning.
   * - 9
     - Corner names. In this kit the pMOS diode is slowest at sf (1.165 V at
       −40 °C against 1.134 V at ss), so a budget named after ss misses the
       worst case.
     - low
     - Each budget names its corner by the device that it slows and uses
       the worst corner measured.
     - The crossing runs at sf and fs at −40 °C are not built
       (locan:vref:crossings). The cold rows already run sf and fs at
       −40 °C on the schematic netlist, and the budget table of
       ``make sizing`` names the measured worst corner of each budget.
   * - 10
     - The psrr row has a negative maximum (−40 dB). Signoff refuses a
       figure that meets a lone maximum only by its sign, but that rule
       concerns a positive maximum and does not apply to a figure in dB.
     - none
     - No fix is needed, because the row is sound as written.
     - The psrr row at five corners on the schematic netlist: −59.5 dB at
       ss, the worst.

Second review of the plan
-------------------------

A second reading of the plan and the specification table, again before any
design work, found six more cases. Nothing was simulated for it. Its figures
are estimates from the plan's own numbers and the circuit equations.

Each rule is placed in the block description (Nanopower voltage reference),
and the Status column says how each fix was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 12 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
     - Test or run that covers it
   * - 2.1
     - The start-up releases when the core current comes within a few
       percent of its final value, which cannot hold over mismatch. A 5 mV
       offset in a pair lowers the final current by about 10 %, so a release
       threshold at 97 % of nominal is never reached on such a die. The
       injector then stays partly on and props the core up. The gated rows
       run without mismatch and cannot show it.
     - high
     - The release threshold lies below the lowest final core current found
       over mismatch samples at every corner, VDD and temperature. Settling
       is met by the speed of the loop. At the operating point the injector
       must carry less than 1 % of its branch current on every sample.
     - Built differently: the block's start-up has no current threshold
       (Nanopower voltage reference, Start-up and enable), and the injector
       is switched off, not throttled, at the release. The final current is
       still held above the study's release bound.
     - The release bench (the mc deck on 10 mismatch samples in every
       corner at −40 and 85 °C, 1.4 and 1.95 V) and its two rows of our
       own in signoff/vref.toml, release_current (at least 0.860 nA) and
       release_injector_share (at most 1 %), on the schematic netlist.
       ``make mc`` runs 40 samples at each condition (design/mc.txt). Its
       lowest final current, 0.8499 nA at fs, −40 °C, 1.4 V, lies under the
       bound, a listed miss (locan:vref:release_bound_on_40_samples), and
       its largest injector share is 6.7e-5 %.
   * - 2.2
     - A re-enable after a short off time can find the start-up circuit
       still released. EN low gates only the sense branch, and the sense
       node keeps its level while the block is off. The enable bench starts
       from an off time of unlimited length, so it cannot see this.
     - high
     - EN low drives every start-up, cascode and local-rail node to its
       armed state. The enable bench runs on, off, on with a short off time
       (100 us) and a long one, and reports the slowest settling.
     - Built. EN low empties the sense node S, fills T, opens the injector
       switch with its drain end at VDD and arms VCP; D2 is clamped from
       the edge (Nanopower voltage reference, Start-up and enable).
     - The enable rows on the schematic netlist. The enable bench
       re-enables after 10 us and after 100 us off and reports the slowest
       of the three edges: 58.4 us at 27 °C, 72.5 us at −40 °C and
       136.3 us at the limits.
   * - 2.3
     - Start-up is never run at the supply limits, and the crossing run
       cannot see a dead core. Every start-up row runs at 1.8 V. At sf,
       −40 °C and 1.4 V the start-up device has only about 0.23 V of drive.
       The crossing run prints only the supply current against a maximum,
       and a dead core passes that.
     - high
     - The startup and enable benches also run at 1.4 and 1.95 V and at −40
       and 85 °C in all five corners. Each run compares its settling with
       200 us and VREF with its expected running value.
     - Built: the startup and enable benches run at 1.4 and 1.95 V, −40
       and 85 °C in every corner. A dead core fails: the post refuses an
       operating point under 10 nA, and a run outside the band at the end
       of a window reads the window's length.
     - The rows startup_ramp_limits (153.1 us at ss, 85 °C, 1.4 V) and
       startup_enable_limits (136.3 us at ff, 85 °C, 1.95 V) on the
       schematic netlist. The dead core is covered by
       tests/test_settle.py::test_a_core_without_current_at_its_operating_point_fails
       and ::test_a_waveform_outside_at_the_end_gives_the_window_length.
       The crossing runs are not built (locan:vref:crossings).
   * - 2.4
     - The IBIAS current is never measured, limited or handed on. The plan
       gives it no nominal value, range or compliance voltage.
     - medium
     - The port table gives the nominal IBIAS, its range and its compliance
       voltage. A bias bench measures the current over VDD, temperature,
       corners and load voltage. The datasheet and the Verilog-A model
       carry IBIAS.
     - Built in the benches: the port table gives IBIAS's nominal value,
       range and compliance from the block's ibias and compliance benches.
     - The stretch rows bias_current (5.61 to 10.05 nA over corners, 1.4 to
       1.95 V and −40 to 85 °C) and ibias_compliance (1.157 V at 1.4 V,
       1.557 V at 1.8 V, fs) on the schematic netlist. The datasheet and
       the Verilog-A model are not built (locan:views:vref_datasheet,
       locan:views:vref_verilog_a).
   * - 2.5
     - The line figure is signed. A falling VREF gives a negative figure
       that meets the 1 %/V maximum whatever its slope, and the two ends of
       a humped curve cancel.
     - medium
     - The line figure uses max − min of VREF over the whole sweep from 1.4
       to 1.95 V, so it is never negative.
     - Built: the line bench's post, ``locan.post.line``.
     - tests/test_line.py (a falling and a humped curve, both orders of the
       widest excursion), and the line row at five corners on the
       schematic netlist: 0.155 %/V at ss.
   * - 2.6
     - VREF has no load limit, and settling is shown only with 100 fF. A
       gate stack of eight 1 um x 12 um devices is about 0.8 pF, and 5 pF
       would take about 165 us to charge at 20 nA.
     - medium
     - The port table sets a maximum load of 2 pF on VREF. The startup and
       enable benches use it, and the datasheet prints it.
     - Built in the benches: the settling rows load VREF with cload = 2p,
       every other bench with 100 fF.
     - The rows startup_ramp, startup_enable, their _cold and _limits rows
       and the mismatch start-up rows, on the schematic netlist. The
       datasheet is not built (locan:views:vref_datasheet).

Review of the changed plan
--------------------------

The plan changed after its own second review and after a schematic study of
a core built as planned. One reviewer then worked faults at limits, mode
changes and budgets through it, with short ngspice runs of that study's
netlists. The numbers below follow that review (the design review of the
reference plan, section Review of the changed plan), so its row 10 is not
row 10 of the first table. The figures in the last column come from the
whole-loop study (``make sizing``, reported in ``design/loop.txt``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 10
     - Second zero state. With the gates of the nMOS cascodes on VREF, a
       core injected at node A ran with A at 0.72 V while VREF stayed at
       1.7 mV and the saturation branch carried 23 fA. A sense on A reads
       "started".
     - high
     - The gates of MC2 and MC3 are on node A, never on VREF. The release
       is sensed on the subthreshold branch (finding 14). The cascode bias
       VCP brings a zero state of its own (review of the chosen core, R1).
     - tests/test_loop.py::test_core_holds_the_planned_nodes checks that
       both cascode gates are on A and none on VREF, and
       tests/test_vref_schematic.py::test_core_part_of_the_block_equals_the_study
       that the block's core is the study's. The startup and enable rows on
       the schematic netlist measure VREF, which stays at zero in that
       state, so the second zero state would read the window's length. No
       run of the rows did.
   * - 11
     - The VREF charge-up left out the gate of M9. A long M9 fed its final
       current took 284 us alone and 529 us with 2 pF at fs, −40 °C.
     - high
     - M9 is one stack of five 0.42 x 10 um gates (141 fF) and P9 gives it
       1.25 times M3's current.
     - The charge-up run of ``make sizing`` at five corners, −40 °C, 2 pF:
       71.8 us at ss against 80 us, and 59.0 us by
       (Q_M9 + C·V_REF) / I_P9. The cold start-up rows with 2 pF on the
       schematic netlist: 81.7 and 72.5 us at sf.
   * - 12
     - The M3 cascode cannot shorten the cold loop much, because M3's length
       is set by its inversion level.
     - medium
     - The levers used are the split of the saturation current (M3 at twice
       M4's current, half the gate on A), stacks of five gates, a wider
       subthreshold pair and one short M9.
     - The lever table and the cold time constant of ``make sizing``:
       21.1 us (63 %) and 101.1 us (1 %) at ss, the slowest corner.
       Half-width cascodes change neither.
   * - 13
     - The release rule was checked only at 27 °C and 1.8 V, while the
       lowest final current lies in the cold.
     - medium
     - The release bound is taken over 40 samples at every corner, at 1.4
       and 1.95 V and at −40 and 85 °C, and is written into
       ``design/vref.toml``.
     - The release bound of ``make sizing``: 0.860 nA at fs, −40 °C,
       1.4 V (seed 24). The block's start-up has no fixed current threshold
       (Nanopower voltage reference, Start-up and enable). The rows
       release_current and release_injector_share on the schematic netlist:
       0.882 nA and 5.4e-5 % at worst over 10 samples. Over 40 samples
       ``make mc`` finds 0.8499 nA at fs, −40 °C, 1.4 V, a listed miss
       (locan:vref:release_bound_on_40_samples).
   * - 14
     - A release sensed on the saturation branch let the core fall back to
       the zero state.
     - high
     - The release is sensed on the subthreshold branch, with a hold, and
       its threshold lies below the release bound.
     - The scratch start-up of ``make sizing``. Released on the PG1 and PG2
       senses alone (sf, 85 °C, 1.4 V) it settled at 146.0 us, against
       65.4 us with the B sense as well. Released on the PG2 sense alone
       (ss, −40 °C, 1.4 V) the core did not fall back, so the loss that the
       review found is not shown, a listed miss
       (locan:study:saturation_release). The block releases on the PG1 and
       PG2 senses in series and on the B sense, and the startup and enable
       rows run it on the schematic netlist.
   * - 15
     - A cascode bias armed at a rail kicked the subthreshold mirror gate to
       2.16 V, and one armed at VDD never started.
     - high
     - VCP is armed at its running value while EN is low.
     - The block arms VCP with two diodes against PB while EN is low, and
       pulls it down on A until the release. The enable rows, with the
       re-enables after 10 and 100 us off, on the schematic netlist.

Review of the chosen core
-------------------------

The study changed the plan's mirror style: the subthreshold mirror is not
cascoded, the saturation current is split 2 : 1 between M3 and M4, and VCP
comes from a string of lvt diodes fed from B. One reviewer, with only the
specification table, the plan and a note of these changes, worked failing
cases through a candidate core with short ngspice runs of its netlist in
scratch folders. That candidate had W = 2 um subthreshold units, stacks of
six gates, k = 1 and 0.4 pF on the M2 drain. The chosen core differs in
these sizes. Its start-up runs used ideal stand-ins for EN, the injector and
the arming of VCP.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - VCP is a second zero state. While B is at VSS, MB carries nothing and
       the diode string holds VCP near VDD, which shuts off the cascodes of
       P7 to P10. VREF and IBIAS then stay at zero while A is driven, and
       after a VDD ramp with EN tied high VCP follows VDD.
     - high
     - VCP is a start-up node. EN low arms it near its running value, and the
       start-up circuit must pull it there during a ramp as well and release
       it with the injector. The running VDD − VCP lies between 0.69 and
       1.01 V over corners, VDD and temperature.
     - The block's VCP arm and pull-down (Nanopower voltage reference,
       Start-up and enable). The startup bench ramps VDD with EN tied to
       VDD, where VCP follows VDD up. The startup rows on the schematic
       netlist: 153.1 us at worst, and 141.8 us on the mismatch samples of
       startup_ramp_mismatch.
   * - R2
     - VCP armed at VSS kicks PG2 to 2.03 to 2.07 V and the core did not
       start within 300 us.
     - medium
     - Never arm VCP at a rail. This is finding 15 applied to VCP.
     - The enable rows on the schematic netlist. The bench does not probe
       PG2.
   * - R3
     - The capacitor on the M2 drain feeds the release sense. Its charging
       current flows through P5 while B is at VSS, up to 76 times the final
       subthreshold current, and an unheld release on a P5 copy took 263 us
       at sf, 85 °C against 118 us without the capacitor.
     - high
     - The capacitor is removed from the chosen core. It stays a lever of
       the study, and the study's latch holds its release for 10 us. Held
       that way the capacitor shortened the cold start (90.2 us against
       111.9 us) and did not slow the hot one (151.5 us against 154.6 us).
     - The capacitor is back in the chosen core at 0.6 pF, with D2 clamped
       until the release (finding 23). The lever table of ``make sizing``
       (63 % time 21.1 us with it, 42.6 us without) and its scratch
       start-up, whose release holds for 10 us and waits for the B sense.
       The block's release waits for the B sense too, and the startup and
       enable rows run it on the schematic netlist.
   * - R4
     - The node between M2 and MC2 keeps its charge between edges, so a
       re-enable starts unlike the first edge.
     - medium
     - Removed with the capacitor. The node remains in the core with its
       own junction and gate charge only.
     - The capacitor is back in the chosen core (finding 23), and the block
       clamps D2 from the edge. The enable rows, with the re-enables after
       10 and 100 us off, on the schematic netlist.
   * - R5
     - Start-up leaves little margin, and the VREF charge-up at ss, −40 °C
       came to about 88 us by hand with k = 1.
     - medium
     - k raised to 1.25 and M9 shortened.
     - The charge-up run of ``make sizing``: 71.8 us at ss against 80 us.
   * - R6
     - The spread was close to the budget (2.01 % at sf over 20 seeds), with
       the uncascoded P5 and P6 giving about 0.9 % of V_REF.
     - medium
     - Wider subthreshold pair and two-gate mirror units. P5 and P6 stay at
       one unit each. Four units each were not tried, and the review puts
       their cost at about 0.5 pF on PG1.
     - The spread of ``make sizing``: σ/µ 1.36 to 1.68 % over 40 samples
       at five corners, the subthreshold mirror 0.84 % at tt. The spread
       row on the schematic netlist: 1.73 % at sf.
   * - R7
     - The supply headroom binds at 85 °C, where the P5 diode carries about
       60 nA, and not at −40 °C. V_REF moved −0.8 to −1.0 % at 1.1 V.
     - low
     - None needed for the rows, which pass at 1.4 V. The headroom check at
       85 °C was built with the study on extracted cells.
     - The headroom runs of ``make sizing`` at 1.4 V, 85 °C, five corners
       (Sizing of the reference core, Headroom and line). V_REF stays within
       0.132 % of its 1.8 V value, but the diode-side cascodes of P7 run in
       triode at tt, ff and fs (−213 mV at fs), a listed miss
       (locan:study:headroom_hot). Below 1.4 V, where no row of the
       specification lies, nothing was run.
   * - R8
     - The subthreshold pair reaches moderate inversion when hot, and V_REF
       turns up by 4.5 mV from 50 to 85 °C.
     - low
     - The pair was widened to W = 2.8 um at the same N.
     - The temperature runs of ``make sizing``: box TC 76.6 to
       105.0 ppm/°C. The tc row on the schematic netlist: 74.7 to
       102.6 ppm/°C.
   * - R9
     - The netlists carry no drain and source areas, so no run has junction
       capacitance or leakage.
     - low
     - None in the study. Extraction adds them.
     - Not built. The benches on the extracted netlist need the block
       layout (locan:vref:layout), so every bench runs on the schematic
       netlist, which has no junction areas.
   * - R10
     - IBIAS settles 6 to 56 us after VREF, so bias_settle fails where R3
       applies.
     - low
     - Removed with the capacitor for the part due to it.
     - The enable bench's t_settle_bias on the schematic netlist: 221.1 us
       at fs with 100 fF on VREF, a miss of the stretch row bias_settle
       (locan:vref:bias_settle).
   * - R11
     - Line and supply rejection with the uncascoded P6.
     - none
     - Inside the budget, 0.10 to 0.26 %/V.
     - The line runs of ``make sizing``: 2.22 mV/V at worst (fs, 85 °C).
       The line row on the schematic netlist: 0.155 %/V at ss.
   * - R12
     - Supply current left at least 39 nA of the 150 nA target.
     - none
     - The chosen core draws more (143.1 nA at ff), so the supply budget is
       missed and listed.
     - The operating points of ``make sizing`` at five corners: 143.1 nA at
       ff, inside the budget as finding 21 restates it. The supply_current
       row on the schematic netlist: 143.8 nA at ff.

Review after the sizing study
-----------------------------

The sizing study chose its core on generator netlists with ideal start-up
stand-ins. Two probes of that core, and one reviewer of the plan as changed
after them, found the faults below (the design review of the reference
plan, section Review after the sizing study). The probes built the core of
the cells as our generators draw them, extracted with Magic, and a
transistor start-up around the core at schematic level. The plan took the
fixes, and the specification table gained the row startup_enable_mismatch.
The last column names the run that covers each case. The study's figures
come from ``make sizing`` (``python -m locan.sizing.loop``) on 2026-12-25,
on the core of extracted cells with 30 fF of routing allowance on each
signal node (Sizing of the reference core, The whole loop).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 16
     - The cells' wiring doubles the cold loop: on extracted island-style
       cells at fs, −40 °C the 63 % time was 73 us and the 1 % time
       288 us, against 38 and 157 us on generator netlists, and the
       scratch start-up 217 to 288 us. Most of it was a node A bus between
       two PG1 buses in the subthreshold mirror (45 fF).
     - high
     - The study's core is built from Magic's extraction of the drawn cells
       with a routing allowance, and the matched cells are drawn in the
       compact style, which keeps A and PG1 apart. The study prints the
       capacitance of each core node.
     - The study's cold settling at five corners: 63 % time 21.1 us and
       1 % time 101.1 us at ss, the slowest. A carries 18.4 fF in the cells
       (9.1 fF of it to B, 0.29 fF to PG1) and PG1 7.1 fF. The lever table
       gives 50.1 and 213.6 us for the island-style cells. The start-up rows
       on the extracted block are not built (locan:vref:layout).
   * - 17
     - A transistor start-up missed 200 us in 12 of 60 runs at 1.4 V: VCP
       clamped at a fixed 0.66 V at sf, −40 °C, and a release current and
       an 8 nA injector fixed for the cold at 85 °C.
     - high
     - The plan's fixes: VCP armed to track VDD, release thresholds as
       shares of running currents, the injector sized at 85 °C and 1.4 V.
       The study's scratch start-up follows the last two.
     - The rows startup_ramp_limits and startup_enable_limits on the
       schematic netlist: 153.1 and 136.3 us at worst. The block's VCP arm
       tracks VDD only in part and its release has no fixed threshold
       (Nanopower voltage reference, Start-up and enable). The rows on the
       extracted block are not built (locan:vref:layout).
   * - 18
     - Removing the A to PG1 coupling alone cannot reach 40 us: it saves
       about 11 us of the 63 % time, and A to B, A to D2 and the buses of B
       and PG2 remain.
     - high
     - The levers that cost no current first: the capacitor on the M2
       drain, compact cells, and the sizes on node A, each tried alone.
     - The study's lever table at ss, −40 °C. The chosen core takes 0.6 pF
       on D2 (63 % time 21.1 us against 42.6 us without it), no lever that
       raises the current is taken, and 100 fF more from A to PG1 would
       cost 23.5 us.
   * - 19
     - The hot release is late: at sf, 85 °C a 20 nA stand-in released at
       89 us on generator netlists and 192 us on extracted cells, because
       the hot subthreshold branches run near the injector's current.
     - high
     - The injector is sized against the hot running current at 1.4 V.
     - The study's injector of 90 nA against 84.4 nA running at sf, 85 °C,
       1.4 V. The block's injector at 85 °C and 1.4 V in the rows
       startup_ramp_limits and startup_enable_limits on the schematic
       netlist: 153.1 and 133.1 us at worst (ss).
   * - 20
     - Slow dies in the cold: a mismatch sample at fs, −40 °C, 1.4 V runs
       at 0.641 nA against 1.68 nA, and no row had mismatch in a
       transient.
     - medium
     - The row startup_enable_mismatch; the study judges the cold start-up
       on its slowest sample.
     - The study's slowest sample (fs, seed 24, 0.860 nA) settles at
       128.5 us, within 150 us. With 0.4 pF on D2 it took 150.9 us, which is
       why 0.6 pF was chosen. The row startup_enable_mismatch (10 samples in
       ss, sf and fs at −40 °C, 1.4 V) on the schematic netlist: 164.3 us at
       fs, sample 5.
   * - 21
     - The supply budget of 150 nA with 30 nA kept for start-up was broken
       (173 nA), and the current levers would break the row.
     - medium
     - The budget is 170 nA at the worst corner with start-up and enable,
       the core at most 160 nA.
     - The study's supply at five corners: 143.1 nA at ff, met. The current
       levers in the lever table are shown with their supply (172.0 nA for
       stacks of four gates) and none is taken. The supply_current row with
       start-up and enable on the schematic netlist: 143.8 nA at ff. The row
       on the extracted block is not built (locan:vref:layout).
   * - 22
     - The cells alone were 20,025 um² before routing, two thirds of it the
       island-style saturation mirror.
     - medium
     - Compact matched cells; the area is judged on the routed block with
       its rings.
     - The study's cell area: 5,451 um² in the compact style. The block is
       not drawn, so neither the budget nor the stretch row area is judged
       (locan:study:area_budget, locan:vref:stretch_rows).
   * - 23
     - The capacitor on the M2 drain stalls a start-up whose release comes
       while D2 is far from its running value: 808 us with 0.4 pF and a
       40 nA injector, none with 0.8 pF.
     - high
     - D2 is a start-up node, clamped at its running value until the
       release; the injector as strong as the hot running current; the
       release waits for the PG1, PG2 and B senses.
     - The study's scratch start-up with 0.6 pF at the 20 conditions and
       the slowest sample: 128.5 us at worst. Without the clamp the study
       settled at 97.8 us against 93.5 us at ss, −40 °C, 1.4 V, and on the
       PG1 and PG2 senses alone at 146.0 us against 65.4 us at sf, 85 °C,
       1.4 V. The block clamps D2 with a diode of the MC3 cell through a
       switch on STR, and the startup and enable rows run it on the
       schematic netlist. The rows on the extracted block are not built
       (locan:vref:layout).

Review of the layout plan
-------------------------

After the block's schematic met every row, the plan gained sections on the
layout, the probe, the crossings, the views and the run times. One reviewer
worked failing cases from the requirements, the plan, the block's design
note and the measured figures, without new runs. The figures were the rows
on the schematic, a probe that built the block from Magic's extraction of
its cells with 30 fF of routing on every net and 10 fF between A and PG1,
the cell sizes and the CI times. We then checked finding 24 with runs of
our own. No requirement was eased, and the specification table gained the
row startup_ramp_mismatch_hot (Design review of the reference plan, Review
of the layout plan).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 24
     - No start-up row runs hot on mismatch samples. The probe's nominal
       ramp at ss, 85 °C and 1.4 V took 185 us, the slowest figure found.
       Both mismatch start-up rows run at −40 °C, but when hot the slow dies
       are those of high current, which the cold rows do not draw.
     - high
     - The row startup_ramp_mismatch_hot runs the startup bench on 10
       mismatch samples in ss, fs and tt at 85 °C and 1.4 V, with 2 pF on
       VREF. Our runs of it read 115.7 to 164.9 us on the schematic and
       136.6 to 199.1 us on the probe, worst at ss, so it will be the
       tightest row after extraction.
     - The row startup_ramp_mismatch_hot, locked in
       ``signoff/vref.limits.toml``. ``signoff run signoff/vref.toml`` runs
       it in CI on the schematic netlist, where it is held until the layout
       exists. The row on the extracted block is not built
       (locan:vref:layout).
   * - 25
     - Extraction draws other dies. The kit draws mismatch in the order in
       which the netlist lists its devices, and Magic lists them in its own
       order, so one seed gives another sample after extraction and after
       any layout edit that reorders devices. Two seeds of the cold enable
       row read 164.3 and 128.2 us on the schematic, a change larger than
       the 24 us of margin left on the probe. The row release_current read
       0.882 nA over its 10 samples and 0.8499 nA over 40, against a bound
       of 0.860 nA.
     - high
     - ``make mc`` sizes the start-up against 100 mismatch samples of the
       extracted block at the slowest cold and the slowest hot condition,
       and the worst of that set must stay under the rows with margin. The
       CI rows keep their seeds and sample counts.
     - Not built. ``make mc`` runs today on the schematic netlist only, and
       the extracted block that its 100 samples need does not exist
       (locan:vref:layout). The mismatch rows run on the schematic netlist
       only.
   * - 26
     - The ramp guard on T has no margin against routing. With EN tied high
       only T keeps the injector on during a ramp, and T ends at
       VDD·C_TV/(C_TV + C_T0). With about 50 fF to VDD and a switching point
       near 0.7 V at 1.4 V, T may carry at most about 45 fF to VSS at the
       low MIM corner, and the probe already put 30 fF there besides the
       device parasitics. If T trips early the release comes with B at VSS,
       and with EN tied high nothing arms the start-up again.
     - high
     - The layout prints the capacitance of S and T to each rail, the T
       capacitor is sized for the routed node, and the B sense, the T
       switch, the T inverter and the T capacitor are placed together.
     - Not built. The node table of the layout and the ramp rows after
       extraction need the block layout (locan:vref:layout), and the
       crossing runs at the low MIM corner are not run
       (locan:vref:crossings). Only the ramp rows on the schematic netlist
       run today, without the routed node.
   * - 27
     - Tags on shared cells. M9 and the B sense are the same cell, so a tag
       on the cell also marks the B sense, which lies outside the rings,
       and the good block fails its ring check. A command fault passes
       whenever its command fails, so a crash or a missing tag file would
       pass as the catch of the ring fault.
     - medium
     - Sensitivity belongs to the instance. The block description names
       the sensitive instances, and the block's layout script writes their
       tags. The ring fault names the output of a real catch (``says``), and
       ``make check-rings`` runs on the unpatched block in CI.
     - Not built. The block's layout script, its tags and its ring fault
       need the block layout (locan:vref:layout,
       locan:faults:guard_ring_deleted). ``make check-rings`` runs in CI
       today on the three ringed primitive cells, and their ring faults in
       the primitive sign-off configurations (``signoff/primitives-*.toml``)
       are command faults on it with says = "OUTSIDE".
   * - 28
     - The passive crossings cannot see the passives. The block's only
       passives are MIM capacitors, which carry no DC current, so crossing
       MIM corners at the operating point repeats one result. The start-up
       depends on those capacitors both ways: a 17 um capacitor on VCP let
       the ramp miss at 212.5 us, and a 25 um one with a longer pull-down
       let the enable miss at 214.8 us.
     - medium
     - The crossings also run the startup and enable benches with the MIM
       corners low and high, at 1.4 V, against the slow corners at −40 °C
       and ss and fs at 85 °C.
     - Not built (locan:vref:crossings). The startup and enable rows run
       only at the process corners of ``signoff/vref.limits.toml``, on the
       schematic netlist.
