=======================
hoytrim: review table
=======================

This table holds every finding of the design reviews of the plan: the
design review of the first plan (R1 to R10), the second review of the plan
(case 1), the review of the end-gain change (E1 to E5), the third review,
of the own layout check (L1 to L8), the fourth review, of the amplifier
on the real network (T1 to T3), and the fifth review, of the landed
amplifier against the kit and signoff (M1 to M6, S1 to S4, D1 to D3,
O1). For each it gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A run is named by
the commit it ran on and its date.

Severity is one of three grades:

- high: without the fix the block misses a limit of the specification, or
  sign-off reads a healthy block as failing.
- medium: a fault entry, a margin or a CI gate reads wrongly or is at risk.
- low: cost, time or area of the work, or the wording of a target.

The state is fixed (built and shown), in part (the part named is built),
open (nothing of the fix is built; the pending row named holds it) or
fixed in the plan (the plan carries the rule, and the pending row named
holds the part that builds it).


1. Design review of the first plan
==================================

Table 1 lists the findings of the design review of the first plan.

.. list-table:: Table 1. Design review of the first plan
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - R1. b5 / 8 cannot fail DNL with a switch well below R_U
     - With 32:1 scaling the ladder keeps its binary ratio, and b5's gate
       cut to an eighth gives only about 3.4 R_on(b0) / R_U LSB of DNL,
       0.34 LSB at R_on(b0) = R_U / 10. The fault entry would not be caught.
     - medium
     - The unit switch is sized for R_on(b0) between R_U / 5 and R_U / 3 at
       the worst corner (0.291 at ss_cold_lv), and the nodal solution
       predicts the fault's DNL at each corner. In part: the planted bug
       tests/faults/b5_switch_narrow.patch (b5's leg at 8 units of 64, on a
       copy of the switch record) and its 128-code study are built. The
       fault moves the DNL past 0.5 LSB only at ss_cold_lv (1.094 LSB, with
       a negative step); at the other 12 corners it stays under it (0.440
       LSB at tt_cold_lv). The fault entry waits for the dc bench.
     - tests/test_codes.py, test_fault_prediction_near_the_issue_estimate,
       test_fault_dnl_held_against_the_bench and
       test_fault_past_half_an_lsb_at_ss_cold_lv. make codes-b5-narrow on
       commit 5c9c3e7, 2026-12-24 ("Switches and sign multiplexer of
       trimamp", section 4). Pending rows hoytrim:bench:dc and
       hoytrim:fault:b5_switch_narrow.
   * - R2. The sign multiplexer at the select buses moves gain and DNL
     - R_mux = 0.03 R_U at the select buses gives 0.31 LSB of DNL and
       gain_high 1.09944.
     - high
     - The multiplexer feeds the k chains, in series with (k + 1) R_U,
       from the ports ka and kb of the array: four gates of 25 instances,
       sized for their mean R_on over the dc bench's input, 1,942 ohm at
       ss_cold_lv. Fixed in the design.
     - tests/test_netlist.py,
       test_rarray_netlist_of_parallel_strings_and_a_half_unit (side a's k
       chain runs from ka to a_n5). The multiplexer term of the solver,
       worked on paper (tests/test_ladder.py and tests/test_solver.py,
       test_multiplexer_term_on_paper) and held against ngspice
       (tests/test_endgain.py, test_multiplexer_moves_the_end_gains_as_predicted,
       and tests/test_codes.py, test_multiplexer_shift_on_paper, with the
       drawn gates at ss_cold_lv). make codes on commit 5c9c3e7,
       2026-12-24: the DNL within 0.0009 LSB of zero at the 13 corners ("Switches
       and sign multiplexer of trimamp", section 3).
   * - R3. centroid_split_lsb may be out of reach of a credible gradient
     - The kit's mismatch has no position, so a centroid split moves the
       carry sigma only through a gradient of 6 to 18 %/mm.
     - medium
     - The own centroid check catches the same patch. In part: the mc bench
       with its gradient and the entry centroid_split_lsb are open.
     - Fault entry centroid_split_check, caught in CI by make check-layout.
       On the array of commit df8be88 the split puts the n chain of side a
       104.826 um off the centre in x against the limit of 0.833 um (the
       patch applied to a clean clone, 2026-12-24). Pending rows
       hoytrim:bench:mc and hoytrim:fault:centroid_split.
   * - R4. Fault rows on the first landing fail CI
     - The pending list copied from the lock held ten trimamp:faults rows
       with no fault entry under them, and signoff fails such a row.
     - medium
     - The project's pending list holds a fault row only while its entry is
       not caught. Fixed.
     - .ci/run on commit b2eb69e, 2026-12-24: faults 5 of 5 caught, no
       trimamp:faults row, verdict SIGNOFF OPEN.
   * - R5. Two figures come out negative in normal operation
     - The 2 kHz gain difference and i(vdd) are negative in a healthy
       block, and signoff fails a lone maximum that passes only by being
       negative.
     - high
     - hf prints the size of the difference in LSB, iq prints the current
       drawn from vdd as a positive number. The study bench prints both so
       (hoytrim/study.py, hf_figures and the let of -i(vdd)). In part:
       signoff's decks hf and iq are not written.
     - tests/test_study.py, test_hf_reading_is_a_size_in_both_senses.
       Pending rows hoytrim:bench:hf and hoytrim:bench:iq.
   * - R6. The loop bench misses capacitance on the virtual grounds
     - About 0.3 pF on each virtual ground against 35 kOhm costs about
       7 deg at a 2 MHz crossover.
     - high
     - rnet holds the array, switches, multiplexer and C_FB, and the loop
       bench adds the top's route capacitance. In part: the study bench
       holds rnet with its switches, C_FB and 2 pF loads, and the sizer
       counts 0.3 pF of route and the switches' capacitance on each virtual
       ground (3.4 pF at tt, the larger part). The bench has no route
       capacitance until the top is laid out, and C_FB joins trimamp, not
       rnet.
     - "Amplifier of trimamp", sections 2 and 6. Pending rows
       hoytrim:bench:loop and hoytrim:layout:top.
   * - R7. Only one of three vias at the MSB node moves the gain
     - Opening N5 to the b5 leg or to the next series unit leaves both end
       gains inside their limits.
     - medium
     - The k chain enters N5 through exactly one via1, and the patch opens
       that one. In part: the gain-row entry waits for the dc bench.
     - Fault entry msb_via_open_lvs, caught by LVS in CI. Pending row
       hoytrim:fault:msb_via_open.
   * - R8. Mirror symmetry alone fails the own centroid check
     - A pair mirrored about the vertical axis in an outer row sits 54 um
       off centre in y.
     - medium
     - Each group is point-symmetric about the array centre, ladder A's
       units paired with B's. Fixed in the array.
     - make check-layout: worst offset 0.000 um against 0.963 um
       ("Own layout check of the resistor array", section 4). tests/test_rarray.py,
       test_each_group_is_point_symmetric_about_the_centre, for two design
       records. tests/test_layout_check.py (offsets just over and just
       under a quarter pitch, unequal offsets in both orders, a hand
       calculation after two units change places).
   * - R9. The b5 fault can be undone by its own build
     - A fault build that re-runs sizing restores b5's full width.
     - medium
     - Fault builds remake netlists and layout only. In part: the b5
       fault's study and tests apply the patch to a copy of the switch
       record and render the netlists from that copy without sizing, and
       the nodal solution reads b5's 8 units back from it. Its signoff
       entry waits for the dc bench; every fault entry written so far
       builds with make layout only.
     - tests/test_codes.py, test_fault_scale_from_the_record; make
       codes-b5-narrow. Pending row hoytrim:fault:b5_switch_narrow.
   * - R10. CI time is not budgeted
     - 13 corners, 6 benches, 40 samples and every fault at 30 s a run
       were estimated at about 72 minutes on 2 cores.
     - medium
     - All codes of a corner in one ngspice run, cheap stretch benches,
       each fault rebuilds only what it touches, CI timed on 2 cores
       whenever a bench, cell or fault is added. Measured so far.
     - Table 6 below.


2. Second review of the plan
============================

Table 2 lists the case of the second review of the plan that held.

.. list-table:: Table 2. Second review of the plan
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - Case 1. Resistor mismatch puts parts outside the +-0.002 end-gain limits
     - The units were sized only for LSB sigma. The f/n ratio spreads the
       1.1-code gain by sigma 0.0018, and no row of the specification saw
       it, because the gain rows carry no mismatch and the mc rows measure
       in each sample's own LSB.
     - high
     - The ladder solver sizes the network for the end-gain budget of
       "hoytrim: architecture", section 1, item 8 at every corner: n and f
       chains as p parallel strings, k in half units. With the sized
       multiplexer it chose n = f = 6, k = 58.5, p = 4 and units of
       2.85 x 31.28 um (make size, 2026-12-25, with the switch row sized
       by simulation). Fixed in the design, with the study's figure at
       ss_cold_lv in a pending row.
       The project's rows of both end gains over the mc bench's 40 samples
       (gain_high_mismatch and gain_low_mismatch, at tt and ss_cold_lv) are
       written in signoff/trimamp.toml and wait for the mc bench.
     - The end-gain study of the design (make endgain, 2026-12-25, the kit
       in its own mode), 400 samples at tt and 400 at ss_cold_lv with the
       multiplexer's R_on of the record: no part outside either limit, and
       budgets of 0.001562 and 0.001711 against 0.0017 with the solver's
       switch and loop terms (the study of commit 2be3c36 read 0.001554 and
       0.001711). The
       second lies 0.000011 past the budget, within the spread of a
       400-sample estimate ("End gains under resistor mismatch", section 5),
       and stays in the reason of pending row
       trimamp:spec:gain_high_mismatch*, the row whose budget it is.
       tests/test_endgain.py holds 40 samples within
       30 % of the solver's sigma. The first study, of the provisional
       array (commit 2e00df5): sigma 0.00180, 28.2 % outside. Pending row
       hoytrim:bench:mc.


3. Review of the end-gain change
================================

Table 3 lists the findings of the review of the end-gain change.

.. list-table:: Table 3. Review of the end-gain change
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - E1. The quoted design point misses the plan's own budget
     - p = 4 at 2.85 x 30 um with n = f = 8 sums to 0.00178 against the
       budget of 0.0017.
     - high
     - The solver takes every budget term at its corner's value, with R_U
       by the model card and k on its real half-unit grid, and picks L and
       p. The quoted point reads 0.001795 at ss_hot_lv and is refused.
       Fixed.
     - tests/test_solver.py, test_point_of_review_e1_is_refused_near_0_00178
       (with the nominal, 3 sigma and loop terms worked on paper) and
       test_budget_just_past_is_refused_and_just_inside_passes.
   * - E2. The mismatch rows ran at tt only, for a false reason
     - The kit has ss_mm and ff_mm. Chains that pass a tt row fail at
       ss_cold_lv, where R_mux and loop gain pull gain_high down by about
       0.00016.
     - high
     - The kit returns the mismatch section of every process, and a corner
       with its resistor and capacitor corners. The end-gain study runs at
       ss_cold_lv on ss_mm with res high. In part: both own end-gain rows at tt,
       ss_cold_lv and the corner of lowest loop gain wait for the mc bench.
     - tests/test_kit.py, test_mismatch_section_of_ss_loads_in_ngspice
       (two seeds, two draws). The end-gain study at ss_cold_lv ("End gains
       under resistor mismatch", section 5). Pending row hoytrim:bench:mc.
   * - E3. The chains' capacitance was left out of the phase margin
     - A p = 4 chain carries about 1.2 pF, which moves the phase margin by
       -11.6 to +3.1 deg at R_U 21 kOhm.
     - high
     - The sizer models each chain as a distributed RC line with the kit's
       body capacitance (hoytrim/network.py) and sets C_FB and Cc against
       it. With the chains' capacitance left out the DM phase margin at tt
       is predicted 3.3 deg higher and the crossover 36 % higher. The leg
       switches' capacitance, 3.4 pF on each virtual ground at tt, was
       first left out as well and cost 32 deg of the prediction. Fixed.
     - "Amplifier of trimamp", sections 2, 6 and 7: the prediction against
       the bench with the extracted array at tt (72.4 deg against 77.9
       predicted), and at the 13
       corners on the schematic array. "AC model of the feedback network"
       holds the chains' model against ngspice and the extracted array.
   * - E4. The area stretch row is likely missed, not at risk
     - 712 units and 60,900 um2 of body pack into 76,000 um2 or more
       before switches, TIA and MiM.
     - low
     - The solver picks the least body area among the passing candidates,
       n = f = 6 among them, and reports every candidate's outline. The
       chosen design, n = f = 6, holds 49,165 um2 of body in an outline of
       83,917 um2, past the stretch row's 80,000 um2 before any transistor.
       The row stays printed with its best figure. No limit changes. Fixed
       in the solver.
     - make size on commit 14c4679 ("Resistor network of trimamp",
       sections 6 and 7). Pending row hoytrim:stretch:area.
   * - E5. The OTA needs about 100 dB, not 86 dB
     - The feedback factor at the end codes is 0.212, so 86 dB of loop gain
       needs 99.5 dB of OTA gain.
     - low
     - The plan states the OTA's own gain target. The nominal offset of
       half-unit k counts in the budget, on its real grid. The sizer's
       target is the loop gain itself (86 dB at every corner, on the
       network's feedback factor of 0.246 at the 1.1 code), and the ladder
       record's budget is re-run with the predicted loop gain of every
       corner. Fixed.
     - The nominal term in test_point_of_review_e1_is_refused_near_0_00178.
       The study at 13 corners: 97.0 dB or more of loop gain with R_U as
       installed, 92.6 dB or more by the model card ("Amplifier of
       trimamp", sections 5 and 8). The budget with the amplifier, 0.001649
       at ss_cold_lv (design/ladder.json of make size on 2026-12-25, "End
       gains under resistor mismatch", section 5).


4. Third review: the own layout check
=====================================

Table 4 lists the cases of the third review, which tried to break make
check-layout on commit a86116e with cases drawn from the array's generator
or edited on a GDS copy. The tests are those of
tests/test_layout_check.py, on copies of the drawn array edited with
klayout.db, or for L8 on the array drawn with its groups moved, and "Own
layout check of the resistor array", section 6, lists them. They ran in
make test of .ci/run on a clean clone of commit 884c423, 2026-12-24, where
every case passed or stayed a listed miss.

.. list-table:: Table 4. Third review: the own layout check
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - L1. A ring strip of another device passes
     - One ring strip under rpm (86/20) in place of urpm (79/20), a
       res_high_po strip, is reported as a closed ring.
     - medium
     - The reader records the device layers over each body. Every ring
       strip must have the active strips' set, and a layer that leaves part
       of the body bare counts as another set. Fixed.
     - test_ring_strip_of_other_device_layers_fails (rpm for urpm, and
       urpm 5 nm short of the body's edge).
   * - L2. A ring strip of another size passes
     - One ring strip of W 1.41 um, or of L 10 um, passes.
     - medium
     - Every ring strip must have the unit's W on the 5 nm grid, and the
       unit's L in an active row. An end row strip must have the end rows'
       L, because the generator draws those rows with 4 um bodies. In part:
       both end rows at another common length pass.
     - test_ring_strip_of_other_size_fails (W 1.41 um and 2.855 um, L
       10 um and 30.005 um, end row L 4.005 um),
       test_unit_is_the_most_common_size_in_either_order, and
       test_both_end_rows_of_another_length_fail, marked xfail (strict).
   * - L3. An untied dummy passes
     - The met1 tie of a bottom ring strip to the tap ring is cut, its pads
       still joined, and the strip passes as a dummy.
     - medium
     - Every dummy must have an end on vsub. An untied ring strip opens
       the ring, and an untied dummy off the ring fails as a strip. Fixed.
     - test_dummy_with_its_tie_cut_fails,
       test_untied_dummy_inside_the_array_fails.
   * - L4. An input route on met4 is not seen
     - inp climbs through via3 and leaves the array on met4, and the check
       says that no route of inp or inn leaves the array.
     - medium
     - The reader follows every metal and via up to met5 and reads labels
       on met1 to met5. Fixed.
     - test_input_route_leaving_on_any_metal_fails (met3, met4 and met5).
   * - L5. An extra dummy column fails every centroid
     - A second tied dummy column beside the ring on one side moves every
       offset to 1.925 um, because the centre is the box round every body.
     - high
     - The centre is the centroid of the active strips. Fixed.
     - test_second_dummy_column_moves_no_centroid (every offset
       0.000 um).
   * - L6. The array turned by 90 degrees fails with a pitch message
     - The whole cell turned by 90 degrees fails on the column grid.
     - low
     - The reader records each body's direction, and the check refuses a
       layout with a strip that runs along x, saying that it reads
       vertical strips only. Fixed.
     - test_rotated_array_is_refused.
   * - L7. An untied strip is reported as a missing ring row
     - A ring strip with its tie removed and its ends apart fails, but the
       first line says that the whole bottom ring row is missing.
     - low
     - A strip whose ends reach no other resistor and no label is a dummy,
       so the first ring line names it as not tied to vsub. Fixed.
     - test_dummy_with_its_tie_removed_and_ends_apart_is_named_first.
   * - L8. Groups of unequal spread pass
     - n at the innermost places of each quadrant and f at the corners,
       both point-symmetric, pass with offsets 0.
     - low
     - None. The check holds no interleaving rule, because neither the
       specification nor the architecture gives a limit for it, and the
       drawn array places each group in its own band round the centre.
       Open, a listed miss.
     - test_groups_of_unequal_spread_fail, marked xfail (strict).

While the shield part is not built, a pass of the check reads "layout
check: pass of ring, strips and centroids, input shield not checked", and
the pending row hoytrim:proof:layout_check stays. test_closed_ring_passes
and test_rarray_passes hold that line.


5. Fourth review: the amplifier on the real network
===================================================

Table 5 lists the findings of the fourth review, a feasibility study of a
folded cascode with common-source outputs, Cc, Rz, C_FB and CMFB on the
network of p = 4 chains, k + 1 = 79.5, 0.3 pF of route and 2 pF loads, run
at seven corners. The amplifier sizer and its study bench at the 13
corners cover the three findings.

.. list-table:: Table 5. Fourth review: the amplifier on the real network
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - T1. The kit's resistor is flat over temperature in ngspice
     - A 2.85 x 30 um unit reads 21.51, 21.51 and 21.50 kOhm at -40, 27
       and 125 C, because the model card's body tc1 of -2.47e-3 /K is not
       applied to the body's equation. At 125 C the real R_U is about 22 %
       lower, and in the study the heavier load cost 1.4 dB of loop gain.
     - high
     - Studies take R_U at each temperature from the model card by the
       unit's equivalent length (hoytrim/network.py, tc_length), and
       signoff's corners see the kit as installed. The sizer sizes every
       corner in both columns of R_U, and the study runs the 13 corners both
       ways. The cascode gate's diode, denser than the cascode, adds a VSG
       difference that rises with temperature to the drop across Rpc,
       which falls with it. By the model card the least DC loop gain is
       92.6 dB (ss_hot_lv), against 85.5 dB on the design of commit
       acb80fb. Fixed.
     - "Amplifier of trimamp", section 8 (make study and make study-tc on
       2026-12-25). tests/test_tia.py, the study's least DC loop gain in
       both columns of R_U; tests/test_network.py holds the equivalent
       length against ngspice at 125 C.
   * - T2. A CMFB with a small steered share has a second DC state
     - With one third of the PMOS folding current steered by the CMFB, the
       operating point at ss, -40 C, 1.62 V from a poor guess settled with
       both outputs at 17 mV, the tail in triode and the steered sources
       off.
     - high
     - The study settles the amplifier's 18 nodes from vss and from vdd by
       a 2 ms transient and ramps the supply from 0 V at every corner, and
       hoytrim/checks/startup.py refuses two states more than 10 mV apart.
       The design steers 0.7 of each folding source. An op from rail
       guesses left Newton for gmin stepping, which loses the guess, so
       the states are transients. One probe of a 0.3 share at ss_cold_lv
       gave one state, so no latching case is kept. Fixed.
     - tests/test_startup.py (two states just past and just inside the
       tolerance in both orders, a latch refused, missing and cut runs
       fail; the latch from the rails by a transient is a listed miss).
       "Amplifier of trimamp", section 9: one state at all 13 corners on
       the re-sized design (make study, 2026-12-25), with the first step
       of the rail transients cut to a hundredth, because a first step of
       0.2 us held the virtual grounds at 2.3 V on a 1.8 V supply.
   * - T3. The 2 kHz row's reading
     - The plan's hf bench printed the complex error, 5.5 to 7.9 LSB at a
       230 to 380 kHz crossover with a C_FB pole near 0.9 MHz, where the
       specification's row compares the magnitude at 2 kHz with the DC
       gain, which the study met by 0.03 LSB.
     - high
     - The study bench prints the specification's reading, the size of the
       difference between the magnitude of G at 2 kHz and G at DC, in the
       part's own LSB, and the complex error beside it. Fixed in the study bench. The signoff deck hf, which
       prints the row's figure for signoff, is not written yet.
     - tests/test_study.py (the reading by hand, both senses). The study:
       at most 0.0025 LSB, complex error 1.3 to 2.4 LSB on the re-sized
       design ("Amplifier of trimamp", section 5). Pending row
       hoytrim:bench:hf.


6. CI time
==========

The minutes are those that .ci/run prints for each stage, and for the
whole run those between its start and its end, on a clean clone of main
under taskset -c 0,1 with an empty HOME. Table 6 lists the last
run: commit 352c1eb, 2026-12-25, with 18 gm/ID tables in the kit's own
mode, the ladder solver, the switch sizer (ngspice runs of the gates and
drivers at 13 corners), the amplifier sizer (13 corners, both columns of
R_U, the 1.1 code and D = 0), 7 cell netlists held against
their rebuild (rarray, switches, mux, rnet, ota, cmfb and trimamp), 1 cell
drawn and extracted (rarray, 548 units and 204 dummies, with wire
resistance), 5 faults, and in the tests the 128-code bench's short runs,
rnet's supply, the weight bench at tt, the probe, start-up and network
runs, the state proof's cases, and the sizer at 13 corners in both
columns. The amplifier's study (make study and make study-tc), the full
codes study, make weight and make supply are not run in CI. Every
ngspice run of the project went through spicelib.

.. list-table:: Table 6. Minutes of each stage of .ci/run
   :header-rows: 1
   :widths: 30 50 20

   * - Stage
     - Counts
     - Minutes
   * - install
     - the virtual environment from PyPI
     - 0.4
   * - tests (make test)
     - 891 tests, 14 of them listed misses
     - 5.2
   * - tables (make tables)
     - 18 ngspice runs and the comparison of 18 tables
     - 0.9
   * - size (make size)
     - the ladder solver's search, the switch sizer's runs of the unit,
       multiplexer and drivers, the amplifier sizer (105 candidates of
       Cc, Rz and C_FB over 13 corners in both columns of R_U, the 1.1
       code and D = 0), the network's budget with the amplifier's loop
       gains, and the three records held equal to the committed ones
     - 4.2
   * - build (netlists, layout, layout check)
     - 7 netlists, 1 GDS, 1 layout check
     - 0.1
   * - signoff run
     - DRC, LVS and extraction of 1 cell, 7 rebuilt netlists, 5 faults
     - 0.6
   * - whole .ci/run
     -
     - 11.3

The run of commit c114ee2 on the same day, before the read-back of the
sizer, took 10.8 minutes (size 4.0 minutes).
The run of commit 7c0ea67 on the same day, before the amplifier's
re-sizing, took 5.9 minutes (800 tests, 3.1 minutes; size 1.3 minutes).
The amplifier sizer now takes both columns of R_U and D = 0, which more
than doubles its evaluations, and the tests hold the sizer in both
columns and the study's figures at 13 corners.
The run of commit 6dddd9a on the same day took 6.7 minutes (797 tests, 3.4
minutes; size 1.8 minutes), before the multiplexer was sized in one run a
corner and before the network's budget with the amplifier read the switch
records instead of simulating the switches again.
The run of commit 94a6273 on 2026-12-25, before the kit's mode and the
simulated switch row, took 5.6 minutes (665 tests, 3.5 minutes; size 1.0
minute). The size stage now holds the switch sizer's ngspice runs, and
the tests hold the cases of the new benches.
The run of commit 2f2cd81 on 2026-12-24, before the amplifier, took 4.7
minutes (430 tests, 3.4 minutes).
The run of commit 7edf568 on the same day, before the switches and the
128-code bench, took 3.6 minutes (327 tests, 1.7 minutes). Two changes
had taken the time down from 7.2 minutes, the run of commit 5874be3
on the same day. The decks write the kit's section out as includes, because
ngspice-45 takes about 5 s a run to find a section through .lib. numpy's
BLAS runs on one thread, because its threads spun against the pool of
ngspice runs: the nodal Monte Carlo test took 71 s with them and 6 s
without, on one machine with another CI run going.

The earlier runs took 7.6 minutes on commit 884c423 (210 tests, tables
1.9 minutes), 3.1 minutes on commit 285076c (167 tests passed and 1 listed
miss, the same tables), 3.6 minutes on commit 11cd4a4 (167 tests, the same
tables), 1.7 minutes on commit b2eb69e (104 tests, no tables) and 2.7
minutes on commit 3a01a69 (75 tests, 3 faults).


7. Fifth review: the landed amplifier against the kit and signoff
=================================================================

Table 7 lists the findings of the fifth review, three checks on the landed
design of commit ef9ebaa: a second simulation of the whole block, a Monte
Carlo of the whole block with the kit's mismatch, and a breaker of the DNL
judge and the start-up comparison. The rows M1, M3, M4 and M6 belong to the
repair of the kit's mode and the switch row, M1, M2 and M5 to the
amplifier's re-sizing in the kit's mode. S1 to S4 and D1 to D3 wait for the
repair of the judges. The row on ngspice was found during the repair, O1
after the re-sizing landed.

.. list-table:: Table 7. Fifth review: the landed amplifier against the kit and signoff
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - M1. The project reads the kit in another mode than the kit and signoff
     - The gm/ID tables, the sizer and the study ran in ngspice's default
       mode, the codes bench in hs, while the kit's init file and signoff
       set hsa. At a bin edge (W 5 um, L 1 or 2 um) the default mode takes
       the lower bin, whose pfet has impact ionization off. In hsa the
       landed amplifier reads 81.9 dB of DC loop gain at ff_hot_hv, under
       the 86 dB target.
     - high
     - Every ngspice run goes through hoytrim/spice.py, which writes the
       kit's mode (set ngbehavior=hsa, set ng_nomodcheck) into the run's
       .spiceinit and refuses a deck or init line that sets a mode. The
       18 gm/ID tables were rebuilt in hsa on 2026-12-25 with a column of
       the substrate current's conductance, gsub (largest change of the
       pfet's drain conductance per ID, gds + gsub against the old gds,
       +198 % at ff, -40 C, L 1 um, VDS 1.8 V; "gm/ID tables of nfet_01v8
       and pfet_01v8", section 6). The codes bench, the switch sizer and
       the weight bench run in hsa. The amplifier sizer loads the folding
       node, the first-stage node and the outputs with gsub, and the PMOS
       cascode moved to L 2.8 um, in a bin without impact ionization. The
       study in hsa reads 97.0 dB or more of DC loop gain. Fixed.
     - tests/test_spice.py (the mode equals the kit's init file, every
       run's .spiceinit holds it and ngspice's log reports hs a, a deck or
       init line of another mode fails, no other file starts ngspice, no
       template sets a mode). tests/test_gmid_table.py (every committed
       table made in the kit's mode, a table of another mode or none
       refused). tests/test_gmid_sweep.py,
       test_drain_output_conductance_of_the_pmos_cascode: the tables'
       gds + gsub at the PMOS cascode's point at ff_hot_hv, 14.366 nS, and
       gsub, 2.583 nS, against a direct hsa run, 14.366 and 2.589 nS.
       tests/test_tia.py, the DC loop gain by hand from gm, gds and gsub
       at ff_hot_hv within 3 dB of the study (94.7 against 97.6 dB).
   * - M2. A bare operating point of the block lands outside the rails
     - An op of trimamp at tt without a nodeset of every amplifier node
       ends at outp -0.95 V and 10.6 mA into vdd, without an error.
     - high
     - The sizer's record gives every node of ota and cmfb at every corner
       in both columns of R_U. The study and the weight bench set a nodeset
       of all of them (62 in the study) and prove each op's state with
       hoytrim/checks/state.py: every node within the rails by 50 mV and
       the supply current within a factor of two of the sizer's, or the
       corner is refused with the node that failed. The bare op did not
       land outside the rails again in this tree, so the case holds the
       review's figures, typed. Fixed for the study; signoff's benches
       take the same proof when they are built (pending rows
       hoytrim:bench:dc, loop, hf, iq).
     - tests/test_state.py (the review's bare op refused, 49 mV past a
       rail passes and 51 mV fails in both senses, 1.9 and 0.55 times the
       sizer's supply pass, 2.1 and 0.45 times fail, a missing node, log or
       supply line fails). tests/test_study.py (a corner refused with its
       node, every amplifier node printed and guessed). make study and
       make study-tc, 2026-12-25: every state proved at the 13 corners.
   * - M3. The default tolerance moves a gain by 1.4e-3
     - One Monte Carlo sample's op at tt read the 0.9 code 1.4e-3 off at
       ngspice's default reltol.
     - high
     - The codes bench, the end-gain bench, the switch bench, the weight
       bench and rnet's supply bench run reltol 1e-6 and vntol 1e-9. The
       codes bench was re-run at the 13 corners so, and the end-gain
       studies at tt and ss_cold_lv, whose per-sample gains moved by at
       most 7.8e-6 from the same studies at ngspice's defaults. The study
       runs at these tolerances (make study, 2026-12-25); the mc bench is
       not built (pending row hoytrim:bench:mc). In part.
     - tests/test_codes.py, test_deck_of_one_corner, and
       tests/test_endgain.py, test_deck_runs_the_gain_tolerances. make
       codes and make endgain on 2026-12-25 ("Switches and sign
       multiplexer of trimamp", section 3, and "End gains under resistor
       mismatch", section 4).
   * - M4. The block is too heavy for signoff's runs
     - 2,802 transistor instances, 2,410 of them in the switch row; one
       load in hsa took 26 s and 2.3 GB.
     - high
     - The switch row is sized by simulated R_on in hsa: each leg's gate
       is one instance of its units' fingers (unit one finger of 5.9 um),
       the multiplexer 7 fingers of 10 um. The block holds 242 transistor
       instances (80 in the switch row, 12 in the multiplexer). One load
       and op of the whole block at tt in hsa, with a nodeset of every
       amplifier node, takes 1.2 to 1.9 s and 239 MB on one core, against
       10.05 s and 2,342 MB for the netlists of commit 08e3829 in the same
       bench (make weight, 2026-12-25). With the re-sized amplifier the
       block holds 253 instances and takes 1.17 to 1.24 s and 249 MB
       (commit d4507f0, the same day). Fixed for the block; signoff's
       stage minutes are in Table 6.
     - tests/test_weight.py (the time file's reading, the targets just
       past 5 s and 500 MB, the resident set against the kernel's own
       count of the run). tests/test_netlist.py,
       ``test_legs_keep_32_to_1_and_drivers_the_record_length``.
   * - M5. The output common mode sits 16 mV off vcm at ss_cold_lv
     - After a supply ramp both outputs settle at 0.8264 V with vcm at
       0.81 V.
     - medium
     - The sizer's record gives the output common mode against vcm at
       every corner in both columns, from the mirrors' currents at their
       own VDS, and the study prints it. On the re-sized design it is
       +18.5 mV at ss_cold_lv (+21.2 mV by the model card) and +3.0 mV at
       ff_hot_hv, predicted 0.2 to 1.9 mV lower. No row of the
       specification bounds it, so it is reported and not reduced. Fixed
       as a report.
     - tests/test_tia.py, the predicted error at ss_cold_lv against the
       study within 5 mV and of the same sign. make study, make study-tc
       and make supply, 2026-12-25 ("Amplifier of trimamp", sections 5 and
       6; "Switches and sign multiplexer of trimamp", section 5).
   * - M6. The bit drivers leak 95 uA at ff_hot_hv
     - The drivers at L 0.15 um drew 95 uA of the block's 122 uA at
       ff_hot_hv.
     - high
     - The switch sizer takes the shortest driver length off the kit's bin
       edges whose drivers, simulated as drawn, draw at most 0.5 uA
       together at every corner: L 0.35 um, 3.7 nA at ff_hot_hv (39.5 uA at
       L 0.15 um). rnet draws at most 3.8 nA at the 13 corners with every
       bit at 0 or at 1, and the whole block at most 28.95 uA (ff_hot_hv,
       1.1 code), 32.85 uA with the re-sized amplifier, inside the plan's
       goal of 40 uA. Fixed.
     - tests/test_switches.py (the driver length just past the limit in
       both orders, the record's currents against a second run).
       tests/test_codes.py,
       ``test_supply_against_the_drivers_of_the_switch_record``. make codes
       and make supply, 2026-12-25.
   * - S1 to S4, D1 to D3. The start-up comparison and the DNL judge
     - A latch through spice3 gmin stepping passes, a ramp still moving
       passes, the DNL command exits 0 on a non-monotonic design, and
       figures print too few decimals.
     - high
     - Open, the repair after the amplifier's re-sizing.
     - None yet.
   * - ngspice ran each circuit twice
     - spicelib starts ngspice with -r, and in batch mode ngspice then
       runs the deck's circuit once more after the control block, an op
       of the whole deck that doubled the cost of a load and op and was
       never read.
     - low
     - Every control block ends in quit, and hoytrim/spice.py refuses a
       deck whose control block does not. Fixed.
     - tests/test_spice.py (a control block without quit or .endc fails;
       the log holds no second analysis).
   * - O1. A missed stretch row read as unmeasured
     - Offset at tt, 1.1 code, 40 mismatch samples, commit 6cd3309,
       2026-12-25: past 5 mV.
     - low
     - The pending row and "Amplifier of trimamp", section 10, now say so.
       Fixed.
     - Pending row hoytrim:stretch:offset_3sigma.
