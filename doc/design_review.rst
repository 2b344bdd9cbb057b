=======================
hoytrim: review table
=======================

This table holds every finding of the design reviews of the plan: the
design review of the first plan (R1 to R10), the second review of the plan
(case 1) and the review of the end-gain change (E1 to E5). For each it gives
the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. A run is named by the commit it ran on and its date.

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
       the worst corner, and the solver predicts the fault's DNL at each
       corner. Open.
     - Pending rows hoytrim:ladder:switches, hoytrim:bench:dc and
       hoytrim:fault:b5_switch_narrow. Nothing of it is built.
   * - R2. The sign multiplexer at the select buses moves gain and DNL
     - R_mux = 0.03 R_U at the select buses gives 0.31 LSB of DNL and
       gain_high 1.09944.
     - high
     - The multiplexer feeds the k chains, in series with (k + 1) R_U.
       In part: the array's k chains start at their own ports ka and kb.
       The multiplexer itself is open.
     - tests/test_netlist.py, test_rarray_netlist_of_the_provisional_record
       (side a's k chain runs from ka to a_n5). Pending row
       hoytrim:ladder:switches.
   * - R3. centroid_split_lsb may be out of reach of a credible gradient
     - The kit's mismatch has no position, so a centroid split moves the
       carry sigma only through a gradient of 6 to 18 %/mm.
     - medium
     - The own centroid check catches the same patch. In part: the mc bench
       with its gradient and the entry centroid_split_lsb are open.
     - Fault entry centroid_split_check, caught in CI by make check-layout
       (65.450 um of offset in x against the limit of 0.963 um, "Own layout
       check of the resistor array", section 5). Pending rows hoytrim:bench:mc and
       hoytrim:fault:centroid_split.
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
       drawn from vdd as a positive number. Open.
     - Pending rows hoytrim:bench:hf and hoytrim:bench:iq.
   * - R6. The loop bench misses capacitance on the virtual grounds
     - About 0.3 pF on each virtual ground against 35 kOhm costs about
       7 deg at a 2 MHz crossover.
     - high
     - rnet holds the array, switches, multiplexer and C_FB, and the loop
       bench adds the top's route capacitance. Open.
     - Pending rows hoytrim:bench:loop and hoytrim:layout:top.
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
     - Fault builds remake netlists and layout only. Open, because the
       b5 fault is not written; every fault entry written so far builds
       with make layout only.
     - Pending row hoytrim:fault:b5_switch_narrow.
   * - R10. CI time is not budgeted
     - 13 corners, 6 benches, 40 samples and every fault at 30 s a run
       were estimated at about 72 minutes on 2 cores.
     - medium
     - All codes of a corner in one ngspice run, cheap stretch benches,
       each fault rebuilds only what it touches, CI timed on 2 cores
       whenever a bench, cell or fault is added. Measured so far.
     - Table 4 below.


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
     - The end-gain budget of "hoytrim: architecture", section 1, item 8:
       n and f chains as p parallel strings, k in half units, and the
       project's rows of both end gains over the mc bench's 40 samples.
       Fixed in the plan, open in the design.
     - The end-gain study (make endgain, 400 samples at tt_mm, seed 1,
       commit 2e00df5, 2026-12-24): sigma 0.00180 against a hand estimate
       of 0.00187, 28.2 % of parts outside 1.098 to 1.102
       ("End gains under resistor mismatch", section 4). tests/test_endgain.py holds the study against
       equation (1) and the hand estimate. Pending row
       hoytrim:ladder:pelgrom.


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
     - Every budget term at its corner's value, on the real grid of k, and
       the solver picks L and p. Fixed in the plan, open in the design.
     - Pending row hoytrim:ladder:pelgrom.
   * - E2. The mismatch rows ran at tt only, for a false reason
     - The kit has ss_mm and ff_mm. Chains that pass a tt row fail at
       ss_cold_lv, where R_mux and loop gain pull gain_high down by about
       0.00016.
     - high
     - Both own end-gain rows run at tt, ss_cold_lv and the corner of
       lowest loop gain. Fixed in the plan, open in the design.
     - Pending row hoytrim:bench:mc.
   * - E3. The chains' capacitance was left out of the phase margin
     - A p = 4 chain carries about 1.2 pF, which moves the phase margin by
       -11.6 to +3.1 deg at R_U 21 kOhm.
     - high
     - The sizer models each chain as a distributed RC line with the kit's
       body capacitance and sets C_FB and Cc against it. Fixed in the
       plan, open in the design.
     - Pending rows hoytrim:tia:sizer and hoytrim:proof:predictions.
   * - E4. The area stretch row is likely missed, not at risk
     - 712 units and 60,900 um2 of body pack into 76,000 um2 or more
       before switches, TIA and MiM.
     - low
     - The solver minimises area under the budget, with n = f = 6 among
       its candidates, and the row stays printed with its best figure.
       No limit changes. Fixed in the plan, open in the design.
     - Pending rows hoytrim:ladder:pelgrom and hoytrim:stretch:area.
   * - E5. The OTA needs about 100 dB, not 86 dB
     - The feedback factor at the end codes is 0.212, so 86 dB of loop gain
       needs 99.5 dB of OTA gain.
     - low
     - The plan states the OTA's own gain target, and the nominal offset
       of half-unit k counts in the budget. Fixed in the plan, open in the
       design.
     - Pending rows hoytrim:tia:sizer and hoytrim:ladder:pelgrom.


4. CI time
==========

The minutes are those that .ci/run prints for each stage, on a clean clone
of main under taskset -c 0,1 with an empty HOME. Table 4 lists the last
run: commit 285076c, 2026-12-24, with 18 gm/ID tables, 1 cell (rarray,
232 units and 128 dummies, extracted with wire resistance), 1 committed
netlist held against its rebuild, 5 faults and no bench.

.. list-table:: Table 4. Minutes of each stage of .ci/run
   :header-rows: 1
   :widths: 30 50 20

   * - Stage
     - Counts
     - Minutes
   * - install
     - the virtual environment from PyPI
     - 0.3
   * - tests (make test)
     - 167 tests, 1 of them a listed miss
     - 1.9
   * - tables (make tables)
     - 18 ngspice runs and the comparison of 18 tables
     - 0.6
   * - build (netlists, layout, layout check)
     - 1 netlist, 1 GDS, 1 layout check
     - 0.0
   * - signoff run
     - DRC, LVS and extraction of 1 cell, the rebuilt netlist, 5 faults
     - 0.3
   * - whole .ci/run
     -
     - 3.1

The earlier runs took 3.6 minutes on commit 11cd4a4 (167 tests, the same
tables), 1.7 minutes on commit b2eb69e (104 tests, no tables) and 2.7
minutes on commit 3a01a69 (75 tests, 3 faults).
