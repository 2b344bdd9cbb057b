# Own layout check of the resistor array

`make check-layout` runs `python -m hoytrim.checks.layout --cell rarray
build/gds/rarray.gds` after drawing the array. It judges what signoff does
not: the ring of dummy strips, the common centroid of every matched group,
and the shield of the input routes. Connectivity is proven by signoff's LVS,
not by this check.

## 1. What the check reads

The check reads the GDS with klayout.db and nothing else. It never reads
the generator's data or the design record. The resistor bodies, their ends
and the nets of the ends come from the reader `hoytrim/checks/resnet.py`,
described in section 1.1. Connectivity is proven by signoff's LVS, not by
the reader: the reader traces the nets only to find each strip's group and
place, and it is not tested with planted opens or shorts.

- A strip is a dummy when its two ends lie on one net or an end lies on
  `vsub`. Every other strip is active.
- The matched groups are traced from the labelled nets: for each side, the
  n chain from `inp` (`inn`) to `vgp` (`vgn`), the f chain on to `fbp`
  (`fbn`), the k chain from `ka` (`kb`) to the first branch node, and the
  ladder, which is every unit reached from that node.
- Strips whose bodies overlap in y form a row. The pitch is the most common
  spacing of neighbouring strips within a row, and each strip takes the
  column of its x on that pitch. A strip off the column grid fails the
  check.

### 1.1 The reader

Table 1 lists what the reader takes from each layer. The layer numbers are
the kit's.

| item | read from |
|---|---|
| body | poly (66/20) AND polyres (66/13), merged, so one polygon is one resistor |
| head | poly NOT polyres |
| end of a body | the edges that the body shares with a head |
| drawn W | the mean length of the body's two ends |
| drawn L | the body's area over W |
| nets | head, licon, li, mcon, met1, via1, met2, via2, met3, and tap to licon for the substrate tie |
| net names | text on met1, met2 and met3 (68/5, 69/5, 70/5) names the net under it |

The nets come from klayout.db's LayoutToNetlist, flat, which is the
extractor that KLayout's own LVS uses. The net of each end is probed on the
head 2 nm outside the body. A net without a label gets an id `$1`, `$2` and
so on, in the order of the resistors sorted by body centre (y, then x), so
the same layout always gives the same ids.

The groups of each side are found by walking the nets, with nets as nodes
and active resistors as edges. The n and f chains run between their ports
through nets that touch exactly two resistors. The k chain runs from its
port to the first net that touches three or more resistors, the MSB node.
The ladder is every other resistor reached from the MSB node without
passing through a port. A group that cannot be traced has no count and a
line among the reader's problems, never a count of zero. A resistor with
other than two ends is left unclassified.

`python -m hoytrim.checks.resnet build/gds/rarray.gds --record design/ladder.json`
prints the count of each group of each side against the design record and
fails on a difference.

## 2. Rules

The check fails on any of the rules below and prints each place that breaks
one.

| rule | passes when |
|---|---|
| ring | a row of dummies runs under and over the active rows, from the column left of the first active column to the column right of the last, and a column of dummies runs along each side of every active row. Each of the two rows lies no farther from the active rows than the active rows lie from each other (body edge to body edge), or, with one active row, than the length of its strips |
| neighbours | every active strip has a strip, active or dummy, at one pitch on its left and on its right |
| centroid | the centroid of each group of each side (ladder, n, f, k) lies within a quarter of the pitch of the array centre in x and in y, and so does ladder a's centroid against ladder b's |
| groups | every group is traced and no active strip is left over |
| input shield | no route of `inp` or `inn` leaves the array, so there is nothing to shield yet |

The array centre is the centre of the bounding box of every resistor body,
the ring's included. The ring is walked from its bottom left corner, along
the bottom edge, up the right edge, back along the top edge and down the left
edge; the first open place is named first. A row that is missing altogether
is named once.

The input shield is not checked yet, because no cell has an input route.
When a route of `inp` or `inn` runs past the array's outline, the check fails
and says that the shield check is not built. The pending row
hoytrim:proof:layout_check holds this part open.

## 3. Output

The check prints the strip count, the pitch, the ring's state, a table of
each group's offset in um and the worst offset, then `layout check: pass` or
`layout check: FAIL`. It exits with 1 on a failure, and also on a missing,
garbled or empty GDS, a layout without an active strip, or a layout whose
pitch cannot be found.

## 4. Result on the drawn array

Run: `make check-layout` within `.ci/run` on a clean clone of commit b2eb69e,
2026-12-24, for the design record design/ladder.json (n = f = 8, k = 78,
2.85 x 30 um units).

| figure | value |
|---|---|
| strips | 360: 232 active, 128 dummies, 6 rows |
| pitch | 3.850 um |
| ring | closed on all four edges |
| worst centroid offset | 0.000 um, limit 0.963 um |
| input shield | not checked: no route of inp or inn leaves the array |

The test `tests/test_layout_check.py::test_swapped_units_move_the_centroids_by_hand`
holds the printed offsets against a hand calculation: one n unit and one f
unit of side a change places within a row, and each group's centroid moves
by the columns between them times 3.85 um over 8 units.

## 5. Faults

Two planted faults, each a patch of the array generator under tests/faults/,
are run by `signoff run` with `make check-layout` as their command.

| fault | patch | the check prints |
|---|---|---|
| ring_missing | the generator places no ring of dummy strips | ring open |
| centroid_split_check | both units of every centroid pair on one side of the centre | centroid off |

Both are caught in CI (`signoff run`, faults 5 of 5 on commit b2eb69e). Each
patch was also applied to a clean clone of commit b2eb69e and the check run
on the redrawn array. With ring_missing it names the bottom edge first (no row of
strips below the active rows) and each side column. With
centroid_split_check the worst group is side a's f chain, 65.450 um off the
centre in x against the limit of 0.963 um.
