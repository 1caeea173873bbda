Design review
=============

The block is the fully differential 2 MHz Rauch low-pass on IHP SG13G2,
driven by a passive mixer and built around the Ahuja op-amp ahuja_ota. The
design review of the plan found fourteen faults in it (R1 to R14), and the
plan now carries a fix for each. Transistor-level runs of the sized design
found four more (R15 to R18), and drawing the bias generator and the CMFB
found five (R24 to R28). The review of the layout plan raised R19 to R23, of
which this page holds R19 to R22, and drawing ota_core and ahuja_ota found R30 and R31. This page tracks which test or run
covers each fix.

So far the project holds five cells through layout and sign-off: the input
pair ota_pair, the C_A capacitor array ota_ca, the bias generator ota_bias,
the CMFB ota_cmfb, the last two drawn from device rows, and the Rauch network
rauch_net. It also holds the
guard ring rule for every row, the KLayout LVS check, the gm/ID tables with
their mismatch and passive corner factors, the sizer and prediction of the
Rauch network, the differential path, the Degrauwe CMFB and the bias
generator, the schematic netlists of every cell and the benches of every row,
which run on those netlists, the characterisation at the 21 study corners and
its comparison with the prediction. ota_core, ahuja_ota and rauch_lpf are
not drawn yet, so several findings are still open. An open row names the step of the plan, section Delivery order,
that will bring its cover. When you deliver that step, replace the entry with
the name of the test or sign-off row that it added. Each bench figure on this
page names the run that made it, sign-off at the seven sign-off corners or
``make characterise`` and ``make compare`` at the 21 study corners.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 31 28 28

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - high
     - The gm/ID grid ended at VDS = 1.65 V and VSB = 1.0 V. The input pair
       (about 2.3 V VDS), the outputs at 3.6 V supply (1.8 V) and a battery
       PMOS (1.13 V VSB) lie outside it, so every lookup for the pair fails
       and the sizer gives no design point.
     - The grid reaches VDS = 3.6 V and VSB = 1.5 V, and lookups interpolate
       in VSB.
     - Covered for the tables by ``test_r1_bias_points_inside_grid`` in
       tests/test_tables_built.py, which looks up the input pair at 2.3 V
       VDS, both outputs at 1.8 V VDS and a battery PMOS at 1.13 V VSB in
       the built tables at ff, 125 °C and ss, -40 °C without a grid error,
       and by ``test_every_edge_of_the_full_grid`` in the same file. For the
       sizer by ``test_sizer_runs_at_the_grid_edges`` in tests/test_sizing.py,
       which sizes the reference design with ff_3v6_125 and with ss_3v0_m40
       as its sizing corner, each with every study corner looked up.
   * - R2
     - high
     - The comparison read the report.json of sign-off inside ``make test``,
       which runs before sign-off. CI failed on each landing, and the
       swap_ca_cp fault could not pass on its clean copy.
     - The comparison is split in two. The schematic half runs in
       ``make test`` and is the command of swap_ca_cp. The extracted half
       runs after sign-off and fails on a missing or stale report.json.
     - The schematic half is covered. ``make test`` runs ``make compare``
       after pytest, and the swap_ca_cp fault runs ``sawless-sizer compare``
       on its own copy. In tests/test_compare.py,
       ``test_file_older_than_the_design_point_fails`` (the prediction and the
       characterisation, each older than the design point),
       ``test_missing_characterisation_fails``, ``test_missing_corner_fails``,
       ``test_missing_figure_fails`` and ``test_unreadable_figure_fails`` hold
       the refusals, and ``test_tolerance_edges`` holds each tolerance just
       inside and just past its edge. The extracted half is still open.
       Delivery step 6 (rauch_lpf through sign-off) brings the CI order and a
       test that a missing or older report.json fails.
   * - R3
     - high
     - The swap_ca_cp fault re-ran the sizer, which absorbed the swap because
       C_P grows with gm_OUT. The real phase margin moved by only 2 to 7°,
       and the fault was not caught.
     - The fault re-runs only the prediction on the design point of the clean
       build. The design keeps C_A/C_P at 1.5 or more.
     - The design side is covered by ``test_ca_over_cp_at_every_corner`` in
       tests/test_sizing.py (C_A/C_P of at least 1.5 at all 21 study corners
       of the committed design point), and the sizer holds the ratio while it
       sizes the output stage (1.89 or more on the design point on the 10 nm grid,
       ff_3v0_m40 in ``make predict``). The
       fault swap_ca_cp (tests/faults/swap_ca_cp.patch) swaps C_A and the
       output gates' capacitance in the half circuit of a copy, re-runs only
       ``predict`` on the clean build's design point and must make
       ``sawless-sizer compare`` fail. It is a [[fault]] entry of
       signoff/rauch_lpf.toml, run by sign-off's faults check. In a copy
       run by hand the swapped prediction missed the gain margin of the
       differential loop by 16.0 dB at fs_3v6_125. Sign-off's faults check
       on commit 6024303 caught the fault (compare exited with 1 on
       mismatches past the tolerances) and prints no figure of it.
   * - R4
     - high
     - The f0 row allowed 1.5 to 2.5 MHz. Even with an ideal op-amp the
       untrimmed network spans 1.48 MHz (wcs, 125 °C) to 2.70 MHz (bcs,
       -40 °C), because rmix does not follow the passive corners.
     - The row allows 1.4 to 2.8 MHz. The tables carry the passive corner
       factors, and the sizer centres f0 for the least spread.
     - The prediction is covered by ``test_corner_f0_and_q_by_hand`` and
       ``test_corner_3db_against_second_order`` in tests/test_network.py (f0
       and Q at typ, bcs and wcs at -40, 27 and 125 °C against the hand
       formulas within 1 %) and ``test_centre`` (the centred spread).
       ``test_feedback_at_2mhz_by_hand`` holds \|β(2 MHz)\| against a
       hand-written two-node solve. On the schematics the ac bench gives
       1.465 MHz (ss_3v0_125) to 2.673 MHz (ff_3v6_m40), inside the row and
       the target window (R18), at the seven sign-off corners (``signoff
       run`` on commit 6024303) and at the 21 study corners (``make
       characterise`` in ``make test`` on commit 7bc482d). In
       tests/test_filter_benches.py, ``test_zt_against_r2`` holds zt at
       tt_3v3_27 within 3 % of R2, and
       ``test_f0_against_the_prediction_with_the_op_amp_model`` holds f0
       within 3 % of the prediction, which ``make compare`` in the same
       ``make test`` puts 0.01 % above the ac bench at tt_3v3_27
       (1.988 MHz both) and at most 0.02 % above it at any study corner.
       ``test_f0_against_hand_formula``
       holds f0 against the hand formula with an ideal op-amp within 3 %. It
       was a strict xfail at -3.03 % on the first design point, and passes
       since the network is centred with the half circuit's transimpedance.
       The row on the extracted netlists comes with delivery step 6.
   * - R5
     - high
     - The op-amp model had two real poles. At the budget values the node-B
       and output poles form a complex pair. A solve of all three nodes differed
       from the model by 10° in phase margin and gave 4 to 7 dB of gain
       margin where the model showed 15.5 dB.
     - The model keeps the factor ``1 + s/p2 + s^2/(p2 p3)``, C_A is split,
       and the gain margin target is 13 dB. The placement of p3 is set by
       R12.
     - The model is covered by ``test_closed_form_against_nodal_solve`` in
       tests/test_sizing.py (the sized design at tt_3v3_27, ff_3v6_m40 and
       ss_3v0_125) and ``test_closed_form_follows_the_nodal_solve`` in
       tests/test_loop.py (three budget points). Each holds fc within 2 %,
       phase margin within 1° and gain margin within 0.5 dB of a direct
       solve of nodes A, B, C, X and V. The loop bench shows that this is not
       enough (R15), so the loop figures now come from a nodal solve of the
       half circuit, which ``make compare`` holds against the benches at the
       21 study corners.
   * - R6
     - high
     - The noise budget applied the device noise of the best corner
       (5.5 nV/√Hz) at 125 °C, where it is 8.8 nV/√Hz. The budget showed 13
       to 15 nV/√Hz while the topology gives 21 to 24 nV/√Hz.
     - gm1 is sized at ss and 125 °C (about 1.2 mS with 100 µm² devices),
       with limits on gm3/gm1 and gm5/gm1. C_A and the currents follow
       from it.
     - The sizer sizes the pair from the predicted noise at every study
       corner, and ss_3v0_125 binds. ``test_noise_against_a_hand_sum`` in
       tests/test_sizing.py holds the predicted noise at ss_3v0_125 against a
       hand sum of the pair, MP3 and MN5 contributions from the tables. The
       noise bench gives 10.34 nV/√Hz at ss_3v0_125 on the schematics of the
       re-sized design (``signoff run`` on commit 6024303 and ``make
       characterise`` in ``make test`` on commit 7bc482d, 15.55 nV/√Hz on the
       first design point), and ``test_noise_against_stage_sum`` in
       tests/test_noise_offset.py holds it within 15 % of the predicted
       10.50 nV/√Hz (``make predict`` in the same ``make test``). The row on
       the extracted netlists comes with delivery step 6.
   * - R7
     - medium
     - The offset row had no design target. A σ of 1.7 to 1.8 mV estimated
       from 40 samples lies above 2 mV with a chance of 6 to 15 %, and the
       mismatch draw order of ngspice shifts when a device is added.
     - The predicted σ has a target of 1.55 mV.
     - The predicted σ is covered by ``test_offset_against_a_hand_sum`` and
       ``test_prediction_meets_every_target`` in tests/test_sizing.py (σ at
       most 1.55 mV less the design file's 0.1 mV guard band at all 21
       corners). The offset bench gave σ = 1.64 mV over 40 samples at
       tt_3v3_27 on the schematics of the first design point, above the
       design target (R17), and gives 0.938 mV (sign-off's samples,
       ``signoff run`` on commit 6024303) and 1.055 mV (seeds 1 to 40,
       ``make characterise`` in ``make test`` on commit 7bc482d) on the
       re-sized design, whose larger pair brings it under the target.
       ``make compare`` lists σ beside the prediction, and step 6 checks the
       row on the extracted netlists.
   * - R8
     - medium
     - The area budget left out the MIM unit pitch and gave C1 a dummy ring.
       With both, C1 needs about 41,000 µm² and the block 53,000 to
       57,000 µm².
     - C1 has no matching partner and gets no dummies. The budget counts the
       unit pitch, and the stretch row may stay unmet.
     - rauch_net draws C1 as one array of 30 units of 28.64 µm with no
       dummies, 305.6 × 91.1 µm of plates, in a cell of 37,807 µm²
       (rauch_net.area_um2 of ``signoff run --only drc,lvs,pex`` on commit
       6dda194). The drawn ahuja_ota (93,371 µm², ``signoff run`` on
       commit f7c42f3) and rauch_net already exceed the stretch row, which
       stays unmet. Delivery step 6 (rauch_lpf through sign-off) checks the
       area row.
   * - R9
     - medium
     - With sense devices in weak inversion, one option of the plan, the
       CMFB sense pairs switch fully at about ±0.1 V. The common-mode gain
       collapses at ±0.5 V on each output, and the swing row fails.
     - The option is dropped. The sense pairs use source degeneration or a
       level shift, and the sizer checks the common-mode gain at ±0.5 V.
     - The sense pairs are degenerated by an rppd resistor between their
       sources, and the sizer widens it until the common-mode gain at
       ±0.5 V keeps targets.cm_gain_ratio (0.5) of its value at vcm at all
       21 study corners. ``test_cmfb_gain_at_half_a_volt_by_hand`` in
       tests/test_cmfb.py holds the large-signal transfer at tt_3v3_27
       against a square-law pair with the body factor, within 6 % in slope
       and 0.03 in ratio, and ``test_cmfb_gain_ratio_is_judged_at_every_corner``
       holds the ratio of the committed design point at every corner. The
       predicted swing is bounded by the amplitude at which that ratio falls
       to 0.5. The swing bench gives 5.88 Vpp (ss_3v0_125) or more on the
       schematics at the seven sign-off corners (``signoff run`` on commit
       6024303) and at the 21 study corners (``make characterise`` in ``make
       test`` on commit 7bc482d), against 2 Vpp in the row. It exceeds the
       prediction (3.36 Vpp at ss_3v0_m40) by far, because the differential
       loop keeps the DC transimpedance until the outputs reach the rails, so
       the CMFB bound of the prediction is pessimistic. The row on the extracted
       netlists comes with delivery step 6.
   * - R10
     - low
     - The supply budget counted the tail current a second time, although it
       flows through MP3.
     - The budget counts it once.
     - The predicted supply counts MP3, which carries the tail and MN5
       currents, the output quiescent current, the CMFB loads, the bias
       branches and iref, each once. ``test_supply_at_tt_against_a_hand_sum``
       in tests/test_cmfb.py holds it at tt_3v3_27 against a hand sum of the
       branch currents of the design point. The supply bench gives 1.191 mA
       (ff_3v0_m40) to 1.300 mA (ss_3v6_125) on the schematics at the 21
       study corners (``make characterise`` in ``make test`` on commit
       7bc482d). ``test_supply_against_the_branch_sum`` in
       tests/test_loop_benches.py, which asks for it within 3 % of the
       prediction at tt_3v3_27, is a strict xfail, because the prediction is
       9.4 % high there (1.382 against 1.263 mA, ``make compare`` in the same
       ``make test``), from the quiescent current of the output stacks
       (sizer:supply_prediction in signoff/pending). The row on the extracted
       netlists comes with delivery step 6.
   * - R11
     - low
     - The plan stated that a differential C1 takes half the area of two
       grounded ones. It takes a quarter.
     - The text is corrected.
     - No test is needed, because the finding is a text correction.
   * - R12
     - medium
     - The transistor-level feasibility run found this one. The gain margin
       follows ``20 log10(p3/fc)``, so p3 at 3.2 times the crossover gives
       about 10 dB rather than 13 dB. The starting sizes of the run missed
       10 dB at four of its five corners.
     - p3 is placed from the gain margin target (about 4.5 times fc for
       13 dB), and the split of C_A is a design variable.
     - The sizer places the cascodes from the gain margin target at every
       study corner, with a guard band of 1 dB, and
       ``test_prediction_meets_every_target`` in tests/test_sizing.py holds
       the predicted gain margin at 13 dB or more at all 21 corners. On the
       first design point the loop bench gave only 4.4 to 6.0 dB (R15). On
       the re-sized design, with the gain margin from the half circuit and
       the cascodes at their floor, the bench gives 15.21 dB (ff_3v0_m40) or
       more at the 21 study corners (``make characterise`` in ``make test``
       on commit 7bc482d), and the gm_dm row on the extracted netlists (step
       6) is open.
   * - R13
     - medium
     - The feasibility run found this one. MXp and MN5 kept only 0.06 V over
       VDSAT at ff and at ss, both at 125 °C, while the plan checked headroom
       only at ss, -40 °C and 3.0 V.
     - The headroom check runs at all 21 study corners.
     - The prediction looks up every device of ota_core, ota_cmfb and
       ota_bias at the node voltages that the bias generator gives at each of
       the 21 study corners, and ``size`` and ``predict`` fail when any
       device keeps less than 50 mV over its VDSAT.
       ``test_headroom_check_just_past_the_limit`` and
       ``test_headroom_covers_every_device`` in tests/test_cmfb.py cover the
       check (49.9 mV fails, 50.2 mV passes, in both orders) and its reach,
       and ``test_sink_headroom_by_hand`` recomputes the MN5 headroom at
       ff_3v0_m40 from the cascode bias diode.
   * - R14
     - medium
     - The feasibility run found this one. The noise budget of 12 to
       14 nV/√Hz was too low. The run measured 18.9 nV/√Hz at ss and 125 °C,
       because the cascode current raises the noise of the summing sources
       and sinks.
     - The budget states this, and the sizer trades cascode current against
       noise at the hot corners within the 2.3 mA target.
     - On the schematics of the re-sized design the noise bench gives
       10.34 nV/√Hz at ss_3v0_125, 9.80 nV/√Hz at ff_3v6_125 and
       10.26 nV/√Hz at sf_3v0_125 (``make characterise`` in ``make test`` on
       commit 7bc482d), under the 12 nV/√Hz target (17 nV/√Hz
       before the re-sizing, when it gave 15.55, 14.85 and 15.46 nV/√Hz). Delivery step 6 (rauch_lpf through sign-off)
       checks the row on the extracted netlists.
   * - R15
     - high
     - The loop bench found this one on the schematic netlists of the first
       sized design point. Crossover, loop gain at 2 MHz, noise and supply
       current agreed with the prediction, but the differential loop had
       40.1° (ff_3v6_m40) to 50.3° (ss_3v0_125) of phase margin and 4.4 to
       6.0 dB of gain margin, where the model predicted 67.0 to 71.4° and
       14.0 to 14.4 dB (113.5 MHz, 45.1° and 5.1 dB against 109.2 MHz, 69.0°
       and 14.1 dB at tt_3v3_27). Both rows were missed at every corner. The
       common-mode loop crossed over 14 to 25 % above its prediction with 3.6
       to 5.1 dB less gain margin.

       Runs that changed one part at a time found the cause (uncommitted
       study scripts, whose full-model case is now in
       tests/test_halfcircuit.py). A nodal solve of
       the half circuit with every device's conductances and charge matrix
       from an ngspice operating point gave 114.5 MHz, 44.75° and 5.05 dB at
       tt_3v3_27, beside the bench, so the transistors' small-signal values
       hold the miss. Making the input device's charge matrix reciprocal
       raised the phase margin by 9.6° and the gain margin by 2.7 dB: its
       drain charge follows its gate (Cdg 0.40 pF plus 0.10 pF of overlap
       against gm1 = 1.02 mS), which feeds the input forward into node B as a
       right-half-plane zero near 330 MHz, three times the crossover, and the
       closed form had no such term. Joining the two cascode sources raised
       the phase margin by 4.9°, joining the two output gates by 0.6°. In
       common mode the bench with every bias net held by a 1 F capacitor gave
       23.0 MHz, 74.1° and 21.8 dB, beside the old model, because the tail
       bias net (a 10 µA diode) moves with the tail.
     - The prediction is a nodal solve of the half circuit with every
       device's conductances and whole charge matrix from the tables (which
       now store Cdg, Cds, Csg, Csd, Css and the overlaps), the two cascode
       sources and the two output gates apart, the loop probed as the benches
       probe it, and in common mode the bias generator stamped on its nets.
       The sizer iterates with it. The design adds a neutralising capacitor
       C_N from each input to the other half's pair drain (1.6 times Cdg plus
       overlap at the sizing corner, 0.86 pF) and an input capacitor C_IN
       between the inputs (3 pF), which lowers the loop's crossover to 40 to
       65 MHz at the same loop gain at 2 MHz, and it was re-sized with the
       noise target at 12 nV/√Hz, the cascodes at no less than the pair
       current and cmc on 0.75 of MP3.
     - Closed. ``make compare`` holds both loops at the 21 study corners,
       now within 1.6 % in crossover, 1.0° in phase margin and 1.1 dB in gain
       margin, with no pending row, and the characterisation meets every
       binding row at all 21 corners (least 67.69° at ff_3v6_m40 and
       15.21 dB at ff_3v0_m40), both in ``make test`` on commit 7bc482d.
       tests/test_halfcircuit.py holds the nodal solve with the simulated
       operating point against both loop benches at tt_3v3_27
       (53.47 against 53.29 MHz, 71.79 against 71.84°, 18.39 against
       18.40 dB, and 16.14 against 16.17 MHz, 70.56 against 70.95°, 22.03
       against 22.10 dB in common mode), one device's admittances against an
       AC run of that device alone, the reciprocal input device against the
       measured one, and Middlebrook's combination against a loop known by
       hand. The LC-break replica of ``test_tian_probe_against_lc_break`` now
       reads the gain margin 0.71 dB above the Tian probe, because its
       far-end op-amp runs open loop and C_N ties its input to its node B, so
       that test is a strict expected failure.

       A helper who saw only the plan, the specification and a description of
       the changed model looked for cases where it fails. It found these:
       C_IN is missing from the plan's loop budget, area budget and cells (the
       plan's step 2 and budget still assume no input capacitor); C_N tracks
       a transcapacitance that moves with bias, temperature and layout wiring,
       so an extraction that changes the couplings between the inputs and
       the pair drains can move the gain margin by 1 to 3 dB; the cold
       quiescent current is predicted high (8 to 28 % at -40 °C), which makes
       the phase margin look better than it is once the output current is
       trimmed to the target; the operating points are the sizer's estimates,
       not a solved operating point, so a device near the edge of saturation
       would be misjudged; the wiring allowance at nodes B and C may be too
       small for the drawn cells; the loops are never run under mismatch;
       and a linearised model cannot see start-up or large-signal states. It
       could not decide how the MXp well is tied. None of these is a failing
       case on the schematics today, and each is open until the layout and
       the extracted comparison exist.
   * - R16
     - medium
     - The benches found this one. Both outputs sat 114 to 126 mV above vcm
       at every sign-off corner (119.5 mV at tt_3v3_27), because the bias
       mirrors run at a larger VSD than their diodes and copy more than their
       ratio.
     - The mirrors copy within 3 % at every corner, and the output common
       mode is predicted and held within 30 mV.
     - Closed. iref enters a diode MR19 stacked on the tail diode MR0, and
       copies of MR19 cascode MR1, MR2 and MR3 (MR20, MR21, MR22) at the VDS
       of MR0; copies of MXp cascode MR4, MR5 and MR6 (MR17, MR18, MR23) at
       the VSD of MR7. The PMOS battery stack holds vbatp between 0.61 V
       (ss_3v0_m40) and 1.79 V (ff_3v6_125), below vbt at the cold 3.0 V
       corners, so MR22 runs in triode there and limits MR3's VDS rather
       than cascoding it. With the mirrors cascoded the outputs still sat
       20.9 to 43.7 mV above vcm, 11 study corners over 30 mV. Probe runs of
       the op bench (not committed) split the rest at tt_3v3_27 into two
       parts of the CMFB: the sense current was sized for the design file's
       share of MP3 (0.75), while cmc drives the nearest whole number of
       fingers (28 of 37, 0.757), 1.1 µA short; and the diode load ML ran at
       its VSG (0.88 V) while MP3c ran at the VSD of MP3 (0.34 V), so MP3c
       copied 1.4 % less than ML per µm. The sense current now follows the
       drawn share, each load ML is drawn in MP3's fingers and sits under a
       cascode MK, a copy of MXp on vbpc, so it runs at the VSD of MP3, and
       the outputs sit 5.9 to 22.0 mV above vcm at the 21 study corners
       (op.vocm_mv of ``make characterise`` in ``make test`` on commit
       7bc482d). The op bench of that run puts every mirror of iref within
       0.3 % of its ratio at all 21 corners except MR3, 1.53 % low at
       ss_3v0_m40 where MR22 is in triode, and
       ``test_bias_mirror_copies_its_ratio`` in tests/test_characterise.py
       holds all seven mirrors within 3 % at ss_3v0_125, ff_3v6_m40 and
       ss_3v0_m40. The prediction (sawless_sizer/commonmode.py) gives the
       output common mode from the mirror chains and the sense pairs'
       transconductance, -4.0 to 14.0 mV, 7.6 to 10.3 mV below the op bench
       (``make compare`` in the same ``make test``, tolerance 10 mV). It
       leaves out the narrow fingers of the bias mirrors, which put MP3 under
       its width ratio, so the output common mode misses the tolerance at
       sf_3v0_125 and sf_3v6_125 (R28).
       ``test_summing_currents_against_an_operating_point`` and
       ``test_cmfb_transconductance_against_a_current_step`` in
       tests/test_commonmode.py hold the currents within 1 % of an operating
       point and the transconductance within 10 % of a 2 µA step drawn out
       of cmc (100.3 against 96.4 µS at tt_3v3_27). The current of MP3 has a
       test of its own, ``test_mp3_current_against_an_operating_point``,
       which is a strict xfail since ota_bias draws MR7 in four fingers of
       2.79 µm. MP3 is predicted 1.81 % high at tt_3v3_27 and 1.93 % high at
       ss_3v0_m40 (op bench).
   * - R17
     - medium
     - The offset bench found this one. Over 40 fixed-seed samples at
       tt_3v3_27 σ was 1.64 mV on the schematics of the first design point,
       above the 1.55 mV design target, where the prediction gave 1.21 mV. The kit's mismatch
       sections draw W and L of every instance with σ = 3 nm, not scaled by
       m, so an instance of 30 or 56 fingers keeps its whole length error.
       The Pelgrom coefficients, fitted on devices of one finger, leave that
       part out. Moving W and L of each instance by 3 nm, one at a time,
       put it at about 1.15 mV on the design point before the 1 µm rppd fit
       (R18), mostly from the length of the four MP3 instances.
     - The offset prediction must hold the per-instance W and L term that
       the kit draws, or the netlist must give each finger its own instance
       as the layout draws it. Which one stands depends on how the extracted
       netlist presents the fingers.
     - Open. ``test_offset_sigma_against_pelgrom`` in tests/test_noise_offset.py is
       a strict xfail. On the re-sized design σ is 1.055 mV over seeds 1 to
       40 against 0.767 mV predicted (``make characterise`` and ``make
       predict`` in ``make test`` on commit 7bc482d). The row itself is met
       on the schematics.
   * - R18
     - medium
     - The ac bench found this one. The -3 dB frequency reached 2.722 MHz at
       ff_3v6_m40, above the 2.7 MHz target, where the prediction gave
       2.679 MHz. The passive tables fitted rppd on strips 2 µm wide, while
       the network and the CMFB draw 1 µm, and the fit read those strips
       0.6 % high (5006 Ω against 4977 Ω for R2 at typ and 27 °C, an ngspice
       operating point of the 19.1 µm strip alone).
     - The rppd fit uses strips of the drawn width, 1 µm, and the sizer
       refuses a design file that draws resistors at another width.
     - The tables and the design point are rebuilt with the 1 µm fit, and
       the ac bench gives 1.465 to 2.673 MHz at the sign-off corners
       (``signoff run`` on commit 6024303), inside the target window.
       ``test_size_refuses_a_resistor_width_off_the_rppd_fit`` in
       tests/test_sizing.py covers the refusal (0.99, 1.01 and 2 µm, the
       widths beside 1 µm on the 10 nm grid of drawn sizes), and
       ``test_zt_against_r2`` holds the simulated R2 within 3 % of the
       table (5.001 against 5.003 kΩ at tt_3v3_27).
   * - R19
     - high
     - Found by the review of the layout plan. The plan expected a pair cut
       to a quarter of its width to raise the noise well past the
       specification's 20 nV/√Hz, from the feasibility design's
       18.9 nV/√Hz, but the sized design has about 10.3 nV/√Hz at
       ss_3v0_125, and the same schematic with the pair at a quarter width
       stays under the limit while its loop gain at 2 MHz falls under
       20 dB. So the noise row cannot catch the fault quarter_pair.
     - quarter_pair (tests/faults/quarter_pair.patch) is entered with
       ``fails = "spec:noise"`` and stays a listed miss with its figure,
       because the design is never made noisier so that a fault is caught.
       quarter_pair_loop enters the same patch with
       ``fails = "spec:loop_gain"``.
     - Sign-off's faults check on the extracted ahuja_ota. On commit e5560e3
       quarter_pair left the noise row met at every corner, most
       16.49 nV/√Hz at ss_3v0_125. On commit f7c42f3 it stays met at the six
       corners where the noise bench converges, most 16.53 nV/√Hz at
       ss_3v0_125, but the faulted op-amp finds no operating point at
       ss_3v0_m40 (R30), the bench reads 1,139 nV/√Hz there, and sign-off
       reports the fault caught. That catch is spurious, and
       ``checks:fault_quarter_pair`` in signoff/pending says so.
       quarter_pair_loop fails the loop gain row at four corners, least
       18.57 dB at ss_3v0_125. tests/test_faults.py applies the patch to a
       copy and checks the quarter width in the netlists and the drawn pair.
   * - R20
     - medium
     - The CI budget put pytest at 3 minutes where it measured 5.5 to 11,
       and sign-off's 20 to 30 minutes with every cell drawn was extrapolated
       from two small cells. With eight cells, re-extraction under the
       layout faults, seven corners and 40 samples, a loaded machine could
       pass the 60 minutes.
     - Each layout step records the time that its cells add to ``make``,
       ``make test`` and ``signoff run``, and the whole CI time of a fresh
       clone, and the total is held well under 60 minutes.
     - Recorded for ota_bias and ota_cmfb in the README, section Layout,
       measured on commit 3f0a09c: the layouts take 8.0 and 5.4 s of
       ``make``, their KLayout LVS runs 8.2 and 8.9 s and their tests about
       32 s of ``make test``, and they add about 7 s to ``signoff run``,
       whose whole run took 3 min 19 s. The whole .ci/run of a clean clone
       of commit adc0fc7 took 32 min 48 s. That leaves 27 minutes for the
       four cells still to be drawn, about what the plan puts on their
       sign-off (20 to 30 minutes), so the budget holds only if pytest moves
       to parallel workers. For rauch_net, measured on commit 6dda194 on
       shared cores, the layout takes 6.2 s of ``make``, its KLayout LVS run
       6.5 s and its tests about 31 s of ``make test``, and it adds 3 s to
       sign-off's drc, lvs and pex. Sign-off's spec check took 166 s on that
       commit, with the loop and cmloop benches on the extracted rauch_net,
       which is not separated from the load of the machine. The whole CI time
       was not measured again. The step of ota_core and ahuja_ota records
       its own.
   * - R21
     - medium
     - Found by the review of the layout plan. A common-centroid row would
       split R1 and R2 into series segments. Netgen merges series resistors,
       so LVS passes, but each strip brings its own two rppd heads, 70 Ω per
       strip at typ and 27 °C and 63.5 Ω at wcs and 125 °C, the passive
       corner of ss_3v0_125. R2 of 19.2 squares comes to 5,601 Ω there as
       one strip, 5,664 Ω in two and 5,728 Ω in three (the passive tables),
       and zt follows R2 within 0.1 %, so an uncounted split eats the margin
       to the specification's 5,750 Ω.
     - R1 and R2 are drawn as single strips in one row mirrored about its
       centre line (R1p R2p R2n R1n, a dummy strip at each end). Where a
       resistor is segmented, the design file says so
       (network.r1_segments and network.r2_segments, 1 to 8, one when left
       out), the sizer counts one end resistance per strip when it solves
       the squares and centres the -3 dB spread, and the netlist writes the
       strips in series as drawn, their inner nodes named after the resistor.
       The rauch_net layout refuses any count but one.
     - In tests/test_network_segments.py,
       ``test_heads_of_every_segment_are_counted`` holds R2 of 19.2 squares
       at wcs and 125 °C in one, two and three strips against a hand sum
       of the sheet and end resistance,
       ``test_squares_leave_room_for_every_head`` and
       ``test_centred_network_keeps_r2_with_its_heads`` hold R2 at typ
       within half a length step per strip of 5 kΩ for one to three strips,
       ``test_uncounted_heads_raise_r2_past_the_drawing`` shows the two
       extra end resistances of a split that is not counted, and
       ``test_garbled_segment_count_is_refused`` and
       ``test_heads_that_eat_the_resistance_are_refused`` hold the
       refusals. In tests/test_design.py,
       ``test_bad_value_names_file_and_key`` refuses 0, 9, "two", 2.0 and
       true in the design file, ``test_values_at_the_limits_load`` loads 8,
       ``test_segments_default_to_one_strip`` reads a file without the keys,
       and ``test_bad_point_names_file_and_key`` refuses a design point with
       a count of 0, 9, "one", 1.0, none, or one that leaves a strip off the
       10 nm grid. ``test_segments_are_written_as_drawn`` in
       tests/test_netlist.py, ``test_network_layout_draws_single_strips_only``
       in tests/test_layout.py, ``test_built_network_strips_are_mirrored_in_one_row``
       in tests/test_rows.py and ``test_deck_extracts_the_network_as_drawn``
       in tests/test_lvs_klayout.py cover the netlist and the drawn row. The
       zt row on the extracted network comes with rauch_lpf (delivery step
       6).
   * - R22
     - medium
     - The plan counted about 30 fF of drawn wiring on each of dp and bpp
       against an allowance of 20 fF on every node B and C, but dp is the
       net bpp. Magic's extraction of the drawn ota_pair and ota_ca puts
       204 to 206 fF on each of bpp and bpn (181 fF on the pair drain, 115 fF
       of it to tail) and 27 fF on each of bnp and bnn on the design point
       of commit 7bc482d, before ota_core routes node B to MP3, MXp and C_N
       and node C through the cascode, battery and output rows. Splitting
       C_N into two halves would add a Metal5 plate to node B and fail LVS
       against the netlist's one unit per side.
     - The design file holds one allowance per node, the drawn figure plus
       an estimate of the routing of ota_core, and the design is re-sized
       before ota_core is drawn. C_N is drawn as one unit per side, its
       bottom plate on the input, with no Metal4 under it.
     - wiring_bp, wiring_bn, wiring_cp and wiring_cn replace wiring_b and
       wiring_c. The first allowances, 350, 120, 40 and 40 fF, came from
       Magic extractions of ota_pair, ota_ca and a trial drawing of the
       rows of ota_core (README, section Node B and C wiring allowance).
       ``test_each_wiring_key_loads_its_own_node`` in tests/test_sizing.py
       holds each key on its own node of the half circuit and in C_B or
       C_P, tests/test_design.py refuses each key below 0 and above 1 pF
       and a design file with the old keys, and
       ``test_predict_refuses_a_point_with_the_old_wiring_keys`` refuses a
       design point that has them. ``sawless-sizer wiring`` (``make
       wiring``, run by .ci/run after sign-off) reads the wiring of every
       node B and node C net back from sign-off's extraction of ahuja_ota
       and fails on a net above its allowance that signoff/pending does not
       list. tests/test_wiring.py holds it against hand sums. The design
       was re-sized twice with the extracted figures in the design file:
       it now carries 360, 120, 40 and 45 fF, and the read-back on the
       design point of commit f7c42f3 (``signoff run`` on that commit)
       gives 360.3 and 352.4 fF on bpp and bpn, 121.5 and 119.3 fF on bnp
       and bnn, 39.2 and 38.2 fF on cpp and cpn and 47.8 and 48.2 fF on cnp
       and cnn. The sizer cannot take node C's 48 fF: at 47 fF the CMFB
       misses the aim of its phase margin and at 48 fF C_A/C_P falls under
       1.5. Each re-size with a larger node B allowance widened the devices
       and their wiring by about as much again. bpp, bnp, cnp and cnn stay
       listed under ``sizer:wiring``. On the extracted netlists the gain
       margin of the differential loop is 17.11 dB at its worst corner
       (ff_3v6_m40) and its phase margin 71.09°, so the rows are met with
       room. ``test_sizer_runs_at_the_grid_edges[ss_3v0_m40]`` and
       ``test_closed_form_against_nodal_solve[ss_3v0_125]`` were strict
       xfails on the design point of commit 7fc75eb and pass on that of
       commit f7c42f3.
   * - R24
     - high
     - Found while drawing. The sizer wrote finger widths on the 5 nm
       manufacturing grid (68 fingers of 4.935 µm in the input pair, 4.845 µm
       in MR0 to MR3, MIM sides of 23.865 and 22.305 µm). Magic's generators
       draw them at 4.94 and 4.85 µm, netgen's 1 % tolerance passes the
       difference, and the kit's KLayout LVS deck, which compares W exactly,
       refused ota_pair (335.92 µm drawn against 335.58 µm in the netlist,
       ``make lvs-klayout`` on the design point of commit 2bceb4b, before
       the snap).
     - The sizer snaps every finger width, MIM side and rppd length to the
       generators' 10 nm grid, halves rounding up as the generators round
       them, and the design point's reader, which the netlist and layout
       steps use, refuses a size off that grid.
     - ``test_drawn_finger_of_4_935_um_is_snapped_to_4_94_um``,
       ``test_snap_size_rounds_halves_up``,
       ``test_every_drawn_size_of_the_point_is_on_the_grid`` and
       ``test_mim_unit_side_lands_on_the_grid`` in tests/test_sizing.py,
       ``test_bad_point_names_file_and_key`` in tests/test_design.py (a
       4.935 µm finger and every other size half a step off the grid),
       ``test_size_off_the_grid_fails`` and
       ``test_finger_on_the_grid_is_drawn`` in tests/test_netlist.py (the
       netlist command on a hand-edited point), and ``make lvs-klayout``,
       which passes on every drawn cell and fails on a CDL with one finger
       moved by 10 nm (``test_finger_width_moved_by_10_nm_fails`` in
       tests/test_lvs_klayout.py).
   * - R25
     - medium
     - Found while drawing. A row places each device's fingers in two
       halves mirrored about its centre, so that the centroids of a mirror
       and its diode coincide. The bias mirrors were drawn in three fingers
       each (MR0 to MR7), and a row of several devices with odd counts has no
       common centroid.
     - Every device of ota_bias and ota_cmfb is drawn in an even number of
       fingers, the row builder refuses an odd count, and the design was
       re-sized (MR0 to MR3 in 4 fingers of 3.63 µm, MR4 to MR7 in 4 of
       2.79 µm).
     - ``test_odd_abba_split_is_refused`` and
       ``test_mirrored_devices_share_the_centre`` (unequal counts in both
       orders) in tests/test_rows.py, and
       ``test_bias_and_cmfb_devices_have_even_finger_counts`` in
       tests/test_sizing.py.
   * - R26
     - medium
     - Found while drawing. The floorplan asked for one NMOS and one PMOS
       row in ota_bias and one PMOS row of ML and MK in ota_cmfb, but a row
       holds one device length. The bias generator uses four lengths of each
       type (NMOS 2, 0.5, 5 and 0.45 µm, PMOS 1, 0.5, 5 and 0.4 µm), and ML
       and MK are 1 and 0.5 µm long.
     - ota_bias is drawn in eight rows and ota_cmfb in five rows and the
       R_S strips, each row in its own ring. The area then exceeds the
       budget: ota_bias takes 9,116 µm² against the 2,700 µm² of the plan's estimate and ota_cmfb 11,553 µm² against 7,300 (sign-off's figures, ``signoff run`` on commit 6024303).
     - Sign-off's figures ota_bias.area_um2 and ota_cmfb.area_um2. No row
       of the specification bounds a cell's area, and the stretch row area
       is judged on rauch_lpf only.
   * - R27
     - medium
     - Found while drawing. Magic writes rppd without EXTBlock (111/0).
       The kit's DRC deck is clean without it, but its KLayout LVS deck then
       sees no resistor, so ota_cmfb would lose R_S in that check.
     - The GDS step covers every rppd body and its poly heads with
       EXTBlock grown by 0.18 µm.
     - ``test_built_cmfb_has_extblock_over_both_strips``,
       ``test_extblock_grows_body_and_heads`` and
       ``test_extblock_leaves_a_cell_without_resistors`` in
       tests/test_rows.py, and
       ``test_deck_extracts_both_cmfb_strips_at_their_length`` in
       tests/test_lvs_klayout.py (two rppd as long as R_S of the design
       point, 55.95 µm since commit 6dda194).
   * - R28
     - medium
     - Found by an operating-point test after the re-sizing of R25. MR4 to
       MR7 moved from three fingers of
       3.715 µm to four of 2.79 µm, against the 4.92 µm fingers of MP3, which
       they mirror. The tables are built on fingers of 5 µm, and a 2.79 µm
       PMOS finger carries about 1.9 % more current per µm in the kit's
       model (an uncommitted ngspice operating point of one finger of each
       width), so MP3 is predicted 1.8 % high at tt_3v3_27 and 1.9 % high at
       ss_3v0_m40 against an operating point (the printout of
       ``test_mp3_current_against_an_operating_point``), and the output
       common mode
       is predicted up to 10.34 mV below the op bench (sf_3v6_125, ``make
       test`` on commit 7bc482d), past the comparison's 10 mV.
     - Open. Either the tables must hold the narrow-finger part of the
       current density, or every mirror must be drawn in fingers of the
       width of the device it copies, with its branch current following from
       whole fingers.
     - ``test_mp3_current_against_an_operating_point`` in
       tests/test_cmfb_tables.py is a strict xfail.
       The comparison's misses at sf_3v0_125 and sf_3v6_125 are listed in
       signoff/pending under ``sizer:compare:vocm``.
   * - R29
     - medium
     - Found by sign-off's cmloop bench, the first bench to hold extracted
       transistor cells. With resistance extraction ("rc"), Magic ties the
       bulk terminal of the MOS fingers to vss through resistors of 1 MΩ to
       1e15 Ω (84 of 2,298 wiring resistors of ota_cmfb above 1 MΩ, 63 of
       1,012 in ota_bias, 89 of 1,463 in ota_pair, the rc netlists of
       ``signoff run`` on commit 214fe25), so those bulks float at DC. With the extracted ota_cmfb the cmloop bench found no operating
       point at ss_3v0_m40, ff_3v6_m40 and fs_3v6_m40 within sign-off's
       30 minutes (gmin and source stepping failed, then the transient
       operating point ran on), where the same deck at ss_3v0_m40 with the
       schematic cells converges in 2.5 s and with the capacitance-only
       extraction in 10 s (uncommitted reruns of that run's deck).
     - ota_bias and ota_cmfb are extracted with capacitance only
       (``parasitics = "c"`` in signoff/rauch_lpf.toml). Their nets carry a
       few µA, so their wiring resistance moves no figure. ota_pair keeps
       "rc" while no bench holds it extracted.
     - The cmloop runs of sign-off at the seven corners, on the extracted
       ota_bias and ota_cmfb (``signoff run`` on commit 6024303, which gives pm_cm/schematic 71.56° and gm_cm/schematic 20.05 dB at their worst corners with every corner converged). Open for ota_pair: the step that
       draws ota_core and ahuja_ota (delivery step 5, second half) puts it
       into the loop benches and must settle its extraction first.
   * - R30
     - medium
     - Found by sign-off's loop and noise benches on the extracted ahuja_ota.
       Magic's extraction writes every finger as a device of its own (798
       MOS in the extraction of ahuja_ota on commit e5560e3 against 76 MOS
       instances in its schematic). At
       ss_3v0_m40 ngspice's gmin and source stepping then failed on the
       loop bench where the schematic converges, and the transient
       operating point that ngspice falls back to ran the 1 F blocking
       capacitors of the benches from 0 V, so the loop gain read
       -16.9 dB. The schematic with its devices split finger by finger, with
       no wiring, fails the same way, and the extraction with its parallel
       fingers merged converges (uncommitted reruns of that run's deck).
     - Sign-off simulates with ``options = "rshunt=1e10"`` in the [spice]
       table of signoff/rauch_lpf.toml, a shunt of 1e10 Ω from every node
       to ground, with which source stepping reaches the schematic's
       operating point. 1e12 and 1e11 Ω did not converge at that corner. At
       tt_3v3_27 and ff_3v6_m40 the shunt moves the extracted loop gain at
       2 MHz by 0.008 dB and the margins by 0.02° and 0.01 dB.
     - Every corner of every bench of the spec check converged without
       the transient fallback in ``signoff run`` on commits e5560e3 and
       f7c42f3. Open under the fault quarter_pair: on commit f7c42f3 the
       noise bench of the faulted op-amp found no operating point at
       ss_3v0_m40 even with the shunt, and with 1e9 Ω ngspice still fell
       back to the transient operating point (uncommitted reruns of that
       deck), so sign-off's catch of quarter_pair there is spurious (R19,
       ``checks:fault_quarter_pair``).

   * - R31
     - medium
     - Found by the characterisation of the design point re-sized for the
       extracted wiring (commit e5560e3). MP3 came to 47 fingers and the
       CMFB share of 0.75 put 35 of them on cmc, while the load ML of the
       CMFB, drawn in mirrored halves, took the even count 36. The mirror
       from the cmc diode to MP3c then ran a finger off its ratio, and both
       outputs sat 42.9 to 68.4 mV above vcm at the 21 study corners,
       against 8.6 to 26.6 mV on the design point before (``sawless-sizer
       characterise`` on commits e5560e3 and 7fc75eb).
     - The sizer takes for MP3c only a count whose load comes to a whole even
       count at the CMFB ratio, the one nearest the share. With the share at
       0.75, 36 of 47 left the CMFB short of its phase margin aim, so the
       design file's share is 0.73, which gives 34.
     - ``test_control_fingers_give_an_even_load`` in tests/test_sizing.py
       and ``test_cmfb_loads_sit_under_their_cascodes`` in
       tests/test_netlist.py, which holds ML at MP3c's count on the
       committed design point. On commit f7c42f3 the outputs sit 6.6 to
       25.9 mV above vcm (``sawless-sizer characterise`` on that commit).


Cases from the second review
----------------------------

A second review of the plan raised three more cases, found from the plan
alone. Each part must follow its rule when it is built. Case 1 was simulated
with the startup bench, and case 2 is built into ``make characterise``. Case 3 was
checked with ``make study-ahuja-zeros``, an idealised nodal solve of nodes A,
B and C for one half circuit at the budget values (C_A = 1.15 pF, C_B =
0.3 pF, C_L = 1.6 pF, gm1 = 1.2 mS, a feedback factor of 0.85 at crossover,
no transistor models). With the pair current entering node B the solve has
the numerator, and its gain margin lies 3.5 dB below that of the same poles
without it (7.8 dB against 11.3 dB at gm_MX = 2.6 gm1, 11.5 dB against
15.0 dB at 4 gm1). The estimate ``gm_MX / (2 pi fc (C_A + C_B))`` is within
0.8 dB of the solve, crossover moves by up to 5 % and phase margin by under
1°, so the case holds for the model.

.. list-table::
   :header-rows: 1
   :widths: 5 14 33 10 38

   * - Case
     - Name
     - Failing case
     - Status
     - Rule for the part when built
   * - 1
     - Power-up latch
     - At power-up both outputs sit at 0 V and the NMOS input pair is off.
       The summing-source current that the pair does not take drives the
       output gates to where MOn holds both outputs low. Only the CMFB can
       release them.
     - sized, settles on schematics at the sign-off corners, planted fault
       caught
     - The CMFB must overcome the whole missing pair current with the outputs
       and inputs at either rail, or a start-up device is added. A transient
       with the supply ramped from 0 V must show both outputs settling to
       vcm at every corner. cmc drives a share of MP3 (MP3c, 0.75 of it on the
       re-sized design), and the sizer
       refuses a design whose MP3c falls short of the pair current at any
       corner with both outputs at 0 V, or cannot rise with both at the
       supply. ``test_quarter_of_mp3_is_refused`` in tests/test_cmfb.py sizes
       the design with a quarter of MP3 under cmc and expects the refusal
       with the shortfall (1.7 µA) and the corner, and
       ``test_startup_against_a_hand_sum`` holds the predicted margin against
       MP3c's current less the pair current.

       The startup bench (benches/startup.spice) ramps the supply from 0 V
       in 5 µs, with vcm at half the supply and iref following it, and runs
       for 100 µs from every node at 0 V. It prints ``error_mv``, the larger
       distance of the two outputs from vcm at the end of the run, and
       ``settle_us``, the time after which both outputs stay within 10 mV of
       their final values. Its DC blocks are 1 nF, because a discharged 1 F
       block would hold the op-amp inputs near 0.2 V for the whole run. On
       the schematics (``signoff sim signoff/rauch_lpf.toml startup
       --schematic``) both outputs of the committed design settle at every
       sign-off corner.

       ==========  ========  =========
       Corner      error_mv  settle_us
       ==========  ========  =========
       tt_3v3_27   119.5     12.5
       ss_3v0_125  122.5     13.9
       ss_3v0_m40  123.9     16.2
       ff_3v6_m40  117.7     11.2
       ff_3v6_125  114.6     9.8
       sf_3v0_125  114.2     12.2
       fs_3v6_m40  126.0     12.7
       ==========  ========  =========

       The remaining error is the common-mode error of the operating point
       (R16), and it stays between 104 and 137 mV at all 21 study corners. A
       latched output would sit near a rail, more than 1 V from vcm.
       ``test_clean_design_settles_near_its_operating_point`` in
       tests/test_startup.py holds error_mv at tt_3v3_27 within 0.5 mV of an
       operating point of the same circuit and under 300 mV, the limit of
       the project's own row startup in signoff/rauch_lpf.toml.

       The table above is from the first design point. On the re-sized
       design with the cascoded bias mirrors the error was 20.9 to 43.7 mV at
       the 21 study corners, and with the CMFB loads under their cascodes
       (R16) it is 5.9 to 22.0 mV (startup.error_mv of ``make characterise``
       in ``make test`` on commit 7bc482d).

       The planted fault quarter_mp3c puts a quarter of the MP3 fingers of
       each half on cmc without re-sizing. On the first design point (15 of
       59 fingers, 0.6 µA short of the pair current) it latched at none of
       the 21 study corners, with error_mv between 130 and 178 mV. On the
       re-sized design (9 of 37 fingers, 41.9 µA short) it latches both
       outputs at a rail, error_mv 1500 to 1800 mV at the seven sign-off
       corners and 1800 mV at fs_3v6_m40 (sign-off's faults check,
       ``signoff run`` on commit 6024303), so ``test_quarter_of_mp3_latches``
       passes and the fault is a [[fault]] entry of signoff/rauch_lpf.toml
       that must fail the startup row. On the design point re-sized for R22
       the patch puts 9 of 43 fingers on cmc, 47.8 µA short of the pair
       current, and ``test_quarter_of_mp3_latches`` gives error_mv
       1800 mV at ss_3v6_125 (the printout of ``pytest -s
       tests/test_startup.py`` on commit 7fc75eb).
   * - 2
     - Corners outside sign-off
     - Sign-off runs 7 corners and the characterisation runs 21. When a
       figure other than crossover and phase margin misses its limit at one
       of the 14 corners that only the characterisation runs, no step fails.
     - built, no miss at any of the 21 corners
     - The characterisation step must fail when a binding figure misses its
       limit at a study corner that sign-off does not run. That corner is
       listed as pending until sign-off includes it.

       ``sawless-sizer characterise`` holds every binding row and the
       project's row startup at each of the 21 study corners, and fails on a
       miss that signoff/pending does not list under
       ``sizer:study:CORNER:ROW``, or on a pending row that covers no miss.
       ``test_noise_just_past_its_limit_at_a_study_corner_fails`` and the
       tests beside it in tests/test_characterise.py put noise at 20.1 and
       19.9 nV/√Hz at tt_3v6_125, with and without a pending row. On the
       first design point the characterisation found pm_dm and gm_dm missed at
       every study corner (R15) and no other binding row missed at any of
       the 14 corners outside sign-off. On the re-sized design it finds no
       miss at any of the 21 (``make characterise`` in ``make test`` on
       commit 7bc482d, every cell on its schematic). There the least gain
       margin of the differential loop lies at a corner that sign-off does
       not run (15.21 dB at ff_3v0_m40, against 15.32 dB at ff_3v6_m40), and
       so do both least margins of the common-mode loop (67.37° and 19.82 dB
       at ff_3v0_125, against 67.52° and 20.02 dB at ff_3v6_125). The least
       phase margin of the differential loop, 67.69°, lies at ff_3v6_m40, a
       sign-off corner. Sign-off's cmloop bench runs on the extracted
       ota_bias and ota_cmfb and gives 71.56° (ff_3v6_125) and 20.05 dB
       (ff_3v6_m40) at its seven corners (``signoff run`` on commit
       6024303). Each figure is inside its row.
   * - 3
     - Ahuja zeros
     - When nodes A, B and C are solved with the pair current entering node
       B, the numerator ``1 - s^2 C_A C_P / (gm_MX gm_OUT)`` appears, and the
       op-amp model lacks it. The gain margin then follows
       ``gm_MX / (2 pi fc (C_A + C_B))`` instead of p3/fc, which is about
       3.5 dB less at the budget values.
     - model and sizing hold, comparison built, gain margin missed (R15)
     - The op-amp model keeps the numerator. MXp and MXn are sized from
       ``gm_MX / (2 pi fc (C_A + C_B))``, and the comparison checks the gain
       margin with a tolerance under 3 dB. The op-amp model keeps the
       numerator (``opamp_gain`` in sawless_sizer/loop.py), the cascodes are
       sized from that estimate, and ``test_closed_form_against_nodal_solve``
       holds the model's gain margin within 0.5 dB of the three-node solve
       with the pair current entering node B. ``sawless-sizer compare``
       holds the gain margin of both loops within 3 dB of the benches at the
       21 study corners. On the first design point the differential gain
       margin was predicted 8.05 to 10.03 dB above the loop bench (R15). The
       half circuit that replaced the closed form for the prediction holds
       the numerator and every other coupling, and lands within 1.1 dB of
       both loop benches at every corner (``make compare`` in ``make test``
       on commit 7bc482d).
