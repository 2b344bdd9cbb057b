# hoytrim: review table

Each finding of the design review of the first plan ("hoytrim: design review
of the first plan", findings R1 to R10), then each case of the second review
of the plan, with the test or run that shows its fix, or 'open' with the part
of the specification that will build it. Runs are named by the commit they ran
on and their date.

## Design review of the first plan

| finding | state | shown by |
|---|---|---|
| R1. b5 / 8 cannot fail DNL with a switch well below R_U | open | The switch sizing (pending row hoytrim:ladder:switches), the dc bench (hoytrim:bench:dc) and the fault b5_switch_narrow (hoytrim:fault:b5_switch_narrow) will show it. Nothing of it is built. |
| R2. The sign multiplexer at the select buses moves gain and DNL | in part | The array's k chains start at their own ports `ka` and `kb`, where the multiplexer will feed them, in series with (k + 1) R_U: `tests/test_netlist.py::test_rarray_netlist_of_the_provisional_record` (the k chain of side a runs from `ka` to `a_n5`). The multiplexer itself is open: hoytrim:ladder:switches. |
| R3. centroid_split_lsb may be out of reach of a credible gradient | in part | The own centroid check `make check-layout` (`hoytrim/checks/layout.py`, docs/layout_check.md) catches the same patch: the entry centroid_split_check (patch `tests/faults/centroid_split.patch`) is caught in CI, where the check prints `centroid off` (65.450 um of offset in x against a limit of 0.963 um, docs/layout_check.md). The mc bench with its gradient and the entry centroid_split_lsb are open (hoytrim:bench:mc, hoytrim:fault:centroid_split). |
| R4. Fault rows on the first landing fail CI | fixed | `signoff/pending` holds no trimamp:faults row; the five fault entries written are all caught. CI run on commit b2eb69e (see R10): `faults 5 of 5 items passed`, verdict SIGNOFF OPEN. |
| R5. Two figures come out negative in normal operation | open | The hf and iq benches (hoytrim:bench:hf, hoytrim:bench:iq) are not built. |
| R6. The loop bench misses capacitance on the virtual grounds | open | The loop bench and the cell rnet (hoytrim:bench:loop, hoytrim:layout:top) are not built. |
| R7. Only one of three vias at the MSB node moves the gain | in part | `hoytrim/layout/rarray.py` draws the k chain's entry into `a_n5` and `b_n5` as one via1 on the stub of the chain's last unit. The entry msb_via_open_lvs (patch `tests/faults/msb_via_open.patch`) is caught by lvs in CI. The gain-row entry msb_via_open_gain waits for the dc bench (hoytrim:fault:msb_via_open). |
| R8. Mirror symmetry alone fails the own centroid check | fixed in the array | `rarray` places every group in quads, point-symmetric about the centre in x and y, side a paired with side b. The own centroid check `make check-layout` reads the GDS and finds every group of each side, and ladder a against ladder b, within 0.000 um of the array centre against its limit of a quarter pitch (0.963 um); docs/layout_check.md names the run. `tests/test_layout_check.py` tests the check (an offset just over and just under a quarter pitch, unequal offsets in both orders, a hand calculation of the offsets after two units change places). `tests/test_rarray.py::test_each_group_is_point_symmetric_about_the_centre` holds each unit's point reflection in its own group and side for two design records. |
| R9. The b5 fault can be undone by its own build | open | The b5 fault is not written. The faults written so far build with `make layout` only, which never re-sizes. |
| R10. CI time is not budgeted | measured | See the table below. |

### R10: CI time

`.ci/run` on a clean clone of main, under `taskset -c 0,1`, with an empty
HOME; the minutes are those that `.ci/run` prints for each stage.

Run on commit 11cd4a4, 2026-12-24 (machine clock). Counts: 18 gm/ID
tables (one ngspice run each), 1 cell (rarray: 232 units, 128 dummies,
extracted with wire resistance), 5 faults, no bench.

| stage | counts | minutes |
|---|---|---|
| install (venv from PyPI) | 6 packages and what they need | 0.4 |
| tests (make test) | 167 tests (1 of them a listed miss); 42 ngspice runs of the end-gain study's tests, 7 of the gm/ID tests | 2.1 |
| tables (make tables) | 18 ngspice runs of 11 lengths x 37 VGS x 9 VDS x 5 VSB, and the comparison of 18 tables | 0.8 |
| build (netlists, layout, layout check) | 1 netlist, 1 GDS, 1 layout check | 0.0 (under 3 s) |
| signoff run | drc, lvs, pex of 1 cell; 5 faults, each a layout rebuild with drc, lvs or the layout check | 0.3 |
| whole `.ci/run` (sum of the stages) | | 3.6 |

The run before, on commit 9817960, gave the same minutes for the tables
(0.8) and 2.3 for the tests, while the report of docs/gmid.md ran on the
other cores. The run on commit b2eb69e, before the gm/ID tables (104 tests,
no tables), took 1.7 minutes, 1.4 of them in the tests. The earlier run, on
commit 3a01a69 (1 cell, 3 faults, 75 tests), took 2.7 minutes: 2.2 of them
in the tests.

## Second review of the plan

| case | state | shown by |
|---|---|---|
| 1. Resistor mismatch puts parts outside the +-0.002 end-gain limits | holds; open, listed | Held for the plan. The study `make endgain` (`python -m hoytrim.endgain --samples 400 --seed 1`, 400 samples at tt_mm, 2026-12-24, on commit 2e00df5 with the chain-net fix of the next commit) gives a gain_high sigma of 0.00180 (hand estimate 0.00187) and 28.2 % of parts outside 1.098 to 1.102; 36.2 % fail one end code or both (docs/endgain.md). The unit sizes are the solver's, which is not built: its rule (3 sigma of both end gains inside the limits under mismatch; n and f chains of about 5,400 um2 each, for example series-parallel units) stands in the docstring of `hoytrim/ladder.py` and in the reason of the pending row hoytrim:ladder:pelgrom. `tests/test_endgain.py` holds the study's figures against equation (1) and the hand estimate. |

Second review, in brief: the gain rows of the specification carry no
mismatch samples and the mc rows measure in each sample's own LSB, so a
spread of the end gains that moves every code alike passes every row. With
the provisional 2.85 x 30 um units the f/n ratio alone spreads the 1.1-code
gain by 0.0018, and about a third of parts miss an end limit.
