# Resistor array rarray

`rarray` holds every resistor of trimamp in one common-centroid array: both
R-2R ladders with their half-LSB sections and terminations, and the n, f and k
chains of both sides. It is drawn with klayout.db by `make layout`
(`python -m hoytrim.layout.rarray`) from the design record into
`build/gds/rarray.gds`. Every strip is one res_xhigh_po unit of the record's
drawn width W and body length L. Lengths are in um, and every coordinate is
snapped to the 5 nm manufacturing grid.

## 1. Unit

The unit is hoytrim's own drawing of the kit's res_xhigh_po resistor, the
2 kOhm/sq p+ poly resistor. No kit macro or PCell is copied or called. W must
be one of the kit's five drawn widths, and L must be at least 0.5 um. The cell
is named after both, for example res_xhigh_po_w2p85_l30p00 for W = 2.85 um and
L = 30 um.

The strip runs along y with its body centred on the cell origin. A head of
2.16 um of poly continues the strip beyond each end of the body, so the poly
is L + 4.32 um long. The head length is the licon slot length plus the poly
enclosure of licon at each end of the slot. The layers of the unit are drawn
as in the table below.

| layer | drawn over | extent |
|---|---|---|
| poly | the whole strip | W by L + 4.32 |
| polyres (66/13) | the body only | W by L |
| urpm, psdm, npc | the whole strip, heads included | the poly with the enclosures of section 5.2 |
| licon | each head | slots along the strip, side by side across it and centred on it |
| li, met1 | each head | the head pad, from the end of the body to the end of the poly |
| mcon | each head pad | as many cuts as fit inside the pad's met1 enclosure |

Magic's extraction takes L from the polyres marker, so the marker covers the
body and nothing else. The met1 head pad is the unit's terminal. Each head
holds as many licon slots as fit across the strip inside the poly enclosure,
and at least one. The li and met1 pad encloses the slots by the li enclosure
in x and in y.

The slot count and the pad width follow from W alone. The generator gives the
following values for the kit's widths:

| W | licon slots a head | head pad width |
|---|---|---|
| 0.35 | 1 | 0.35 |
| 0.69 | 1 | 0.35 |
| 1.41 | 2 | 0.89 |
| 2.85 | 5 | 2.51 |
| 5.73 | 10 | 5.21 |

## 2. Placement

### 2.1 Grid

The strips are placed in R active rows and C active columns, both even,
centred on the origin. The column pitch is W plus the poly gap of section 5.3,
3.33 um for W = 2.85 um. The array places at most 16 rows of 256 strips,
which is 1,024 quads (section 2.2) or 4,096 units. A record that needs more
is refused with the number of quads it needs. R and C are chosen for the
squarest outline and then for the fewest empty places. For that choice the
row pitch is estimated as the strip length plus 8 um, because the channel
height is not known until the tracks are assigned.

### 2.2 Groups and quads

Each side of the network holds the four matched groups listed in the table
below, where n, f, k and p are the design record's. The n and f chains are
each p strings in parallel, and a k chain with a half unit (k = 58.5, for
example) starts with two units in parallel.

| group | units a side | nets |
|---|---|---|
| ladder | 22 | 6 series units and 8 legs of two units, from the MSB node to the l ports |
| n | n p^2 | p strings of n p units each, from inp (inn) to vgp (vgn) |
| f | f p^2 | p strings of f p units each, from vgp (vgn) to fbp (fbn) |
| k | k in series, plus 2 for a half unit | the two parallel units of the half unit from ka (kb), then the whole units in series to the MSB node |

Each matched group is placed in quads, so that the group of each side is
point-symmetric about the array centre in x and in y. The matched groups are
the ladder and the n, f and k chains of each side. A quadrant place (u, v) is
counted from the centre, u rows up and v columns right. Side a takes the slot
at (+u, +v) and its point reflection (-u, -v). Side b takes the mirror images
(+u, -v) and (-u, +v). Ladder a's units therefore pair with ladder b's
(design review of the first plan, finding R8). Every group must hold an even
number of units a side, and a record with an odd count is refused.

### 2.3 Order

Quadrant places are filled row by row from the centre in serpentine order.
The first quadrant row runs outward, the second inward, and so on. The ladders
take the first places, then the n, f and k chains in that order.

The units of a group on one side follow a path over the group's places. The
path runs through the upper half from the group's last place back to its
first, and then through the lower half from its first place to its last.
The n and f chains list their units string by string, so for an even p the
first p/2 strings of a chain lie in the upper half and the others in the
lower half. A chain can be laid along its path either way. It is laid the
way that brings its shared nets (the MSB node, the virtual ground) nearer to
the units already placed on them, with distance counted in column pitches
across and in strip lengths along.

### 2.4 Orientation

Every unit has one head in the channel below its row and one in the channel
above. Channel c lies under active row c, so a unit in row r has its bottom
head in channel r and its top head in channel r + 1. Channel 0 lies under the
bottom active row and channel R over the top one.

Units are oriented group by group in the order ladder, k, n, f. A unit turns a
net towards the channel in which that net was first placed. When neither of
its nets is placed yet, the unit turns the first of its two nets towards the
array centre. In a chain, the first net is the one nearer the chain's start.

### 2.5 Dummy ring

One ring of dummy strips closes round the active strips, with a row below, a
row above and a column on each side. The side columns hold dummies of the
record's length. The dummies of the ring's top and bottom rows have a short
body of 4 um, or L where L is shorter. The ends of the outermost active strips
face only the heads of those rows, and a short strip gives them the same
neighbourhood as a full one.

The ring's top and bottom rows lie one channel height beyond the outermost
active rows. The body-to-body distance to the ring is then the same as between
active rows, which meets the ring rule of the own layout check ("Own layout
check of the resistor array", section 2).

Quadrant places left over after the last group are the outermost places of
the last quadrant row. Each holds four dummies, one in each of its slots.
Every dummy has both ends on vsub (section 3.5).

### 2.6 Implant and tie ring

One urpm, one psdm and one npc box cover every strip, the ring's included,
with the unit's enclosures, and merge the units' own implants. A p+ substrate
tie ring (vsub) surrounds the array with its tap 1.50 um beyond the outermost
dummy poly. Its tap strips are 0.60 um wide and carry li and met1 over their
whole length, with licon and mcon cuts on the straight parts, clear of the
corners.

## 3. Routing

### 3.1 Channels and tracks

Each net gets one met2 track in every channel where it has a head. A track
runs from the net's leftmost stub or trunk to its rightmost and one track
width further at each end. A net whose stubs and trunk lie less than 1.20 um
apart, such as a port with one head, has its track lengthened to 1.20 um about
their middle before that extension.

The tracks of a channel are assigned by the left-edge rule. Nets are taken by
the left end of their track, and each net goes on the lowest track whose last
net ends at least 0.20 um plus the track spacing before it. The lower edge of
track 0 lies 0.40 um above the bottom of the channel, which is the poly end of
the row below.

Every channel has the height of the busiest one, so that the strips stay
point-symmetric. That height is 0.40 um of margin at each side plus the
tracks of the busiest channel with their spacings. The row pitch is the strip
length plus the channel height.

### 3.2 Stubs

Each head's met1 pad faces a channel. A met1 stub, one track width wide, runs
from the pad into the channel to the net's track, where one via1 joins it.
The stub overlaps the pad by 0.10 um at the pad's outer edge. The stubs of the
lower row's top heads sit a quarter pitch right of the strip centre, and those
of the upper row's bottom heads a quarter pitch left of it, so the two stubs
of one column in a channel never meet.

A unit is refused when its head pad cannot hold a stub a quarter pitch from
the strip centre, or when its two stubs would lie less than 0.14 um apart.
With the poly gap of section 5.3, only the widths 2.85 um and 5.73 um pass.

### 3.3 Trunks

A net with heads in more than one channel is joined by a met3 trunk in a gap
between two columns, with one via2 on each of its tracks. The trunk runs from
the net's lowest track to its highest, and the net's tracks are lengthened to
reach it. Nets are taken in the order of their names. Each takes the gap
nearest the median x of its heads, the left one on a tie, among the gaps that
no other trunk uses over any of the same channels. The gaps next to the ring's
side columns are included. A record that leaves a trunk without a free gap is
refused.

### 3.4 Entry into the MSB node

The k chain of each side enters its ladder's MSB node (`a_n5`, `b_n5`)
through one via1, the one on the stub of the chain's last series unit (design
review of the first plan, finding R7). No other via joins the k chain to that
node. The two parallel units of a half unit sit at the chain's input, so
exactly one unit enters the MSB node.

### 3.5 Dummies to vsub

Every dummy is tied to vsub in met1. Each side column is covered by one met1
bar, one head pad wide, that runs across the tie ring's bottom and top strips.
Each dummy of the ring's top and bottom rows has a met1 strap over both heads
out to the tie ring. A dummy in a left-over place is covered with met1 over
its whole length. It is joined to the nearer side bar by a strap along its
head that faces away from the centre, and that strap crosses dummies only.

### 3.6 Outline estimate

`estimate(rec)` gives the width and height of the drawn cell and its number
of strips, dummies included, without drawing. It runs the placement and the
track assignment of sections 2 and 3, which set the channel height, and
takes the outline as the tie ring with its psdm enclosure, so it equals the
bounding box of the drawn cell. It takes under 0.05 s for a record at the
array's capacity.

## 4. Ports

Ports are labelled on met2 at the middle of their track in the lowest channel
that holds them, each with a 0.14 um square pin shape. vsub is labelled on
met1 at the middle of the tie ring's left strip, on the array's horizontal
centre line. The ports of the two sides are listed in the table below.

| side a | side b | net |
|---|---|---|
| inp | inn | start of the n chain |
| vgp | vgn | virtual ground, the end of the n chain and start of the f chain |
| fbp | fbn | end of the f chain |
| ka | kb | start of the k chain |
| la5 to la0 | lb5 to lb0 | end of the leg of ladder bit 5 to 0 |
| lah | lbh | end of the half-LSB leg |
| lat | lbt | end of the termination leg |

vsub is the substrate tie ring, which holds both ends of every dummy.

## 5. Design rules used by the layout

Rule names are those of the SKY130 PDK documentation, "Periphery Rules". Where
a value is larger than its rule asks, the rule's own value is given as well.

### 5.1 Contacts, vias and tie ring

The shared layout helpers draw contacts, vias and the tie ring with the
values below.

| constant | value | rule | note |
|---|---|---|---|
| LICON | 0.17 | licon.1 | licon size |
| LICON_SP | 0.17 | licon.2 | licon spacing |
| MCON | 0.17 | ct.1 | mcon size |
| MCON_SP | 0.19 | ct.2 | mcon spacing |
| VIA1 | 0.15 | via.1a | via1 size |
| VIA1_SP | 0.17 | via.2 | via1 spacing |
| VIA2 | 0.20 | via2.1a | via2 size |
| VIA2_SP | 0.20 | via2.2 | via2 spacing |
| M1_ENC | 0.06 | m1.5 | met1 enclosure of mcon, used all round. The rule asks 0.03 all round and 0.06 on two adjacent edges |
| V1_ENC | 0.085 | via.5a, m2.5 | met1 and met2 enclosure of via1, used all round |
| V2_ENC_M2 | 0.085 | via2.4 | met2 enclosure of via2, used all round. The rule asks 0.04, and its adjacent-edge rule applies as well |
| V2_ENC_M3 | 0.085 | via2.5 | met3 enclosure of via2, used all round |
| TAP_PSDM | 0.125 | psd.5a | psdm enclosure of the tie ring's tap |
| | 0.215 | licon.7 | tap enclosure of licon in the tie ring, with the cuts centred across the strip. The rule asks 0.12 in one direction |
| | 0.36 | licon.2, ct.2 | spacing of the tie ring's licon and mcon cuts, larger than both rules ask |

### 5.2 Unit

The unit answers the rules below.

| constant | value | rule | note |
|---|---|---|---|
| RES_LICON_W | 0.19 | licon.1b | width of a resistor licon slot |
| RES_LICON_L | 2.00 | licon.1c | length of a resistor licon slot |
| RES_LICON_SP | 0.35 | licon.2b | spacing of the slots |
| POLY_ENC | 0.08 | licon.8a | poly enclosure of licon |
| LI_ENC | 0.08 | li.5 | li enclosure of licon |
| URPM_ENC | 0.20 | rpm.3 | urpm enclosure of the resistor |
| PSDM_ENC | 0.11 | rpm.4 | psdm enclosure of the resistor |
| NPC_ENC | 0.10 | rpm.5 | npc enclosure of the resistor. The rule asks 0.095 |

### 5.3 Array

The array adds the spacings and widths below.

| constant | value | rule | note |
|---|---|---|---|
| GAP | 0.48 | poly.9 | poly spacing of neighbouring strips, set by poly.9 (section 5.4) |
| TRACK_W | 0.32 | | met2 track and met1 stub width, a via1 with its enclosure |
| TRACK_SP | 0.28 | m2.2 | met2 track spacing. The rule asks 0.14 |
| TRUNK_W | 0.40 | m3.1 | met3 trunk width. The rule asks 0.30 |

### 5.4 Strip gap

The gap between neighbouring strips is the smallest that the rules below
allow. Every strip lies under urpm from end to end, heads included, so the
whole strip is poly resistor. poly.9 then asks 0.48 um between neighbouring
strips, and the kit's full KLayout deck checks it. The KLayout deck that
signoff runs holds no poly.9, and Magic's deck asks only 0.21 um between
precision resistors (poly.2). Both would pass a smaller gap, but the gap
follows the rule.

| rule | value | bearing on the gap |
|---|---|---|
| poly.9 | 0.48 | poly resistor to any poly, so strip to strip. Sets the gap |
| poly.2 | 0.21 | poly spacing, the rule of Magic's deck between precision resistors |
| rpm.3, rpm.4, rpm.5 | 0.20, 0.11, 0.095 | urpm, psdm and npc enclosures of each strip. The units' own implant boxes lie 0.08 um apart, closer than urpm.2 (0.84 um), and the array's single urpm, psdm and npc box fills the gaps between them (section 2.6) |
| m1.2 | 0.14 | met1 spacing of the two stubs in one column gap, a half pitch apart less one track width. Asks a pitch of at least 0.92 um |
| | | the stub a quarter pitch from the strip centre must lie on the head pad (section 3.2). Allows a pitch of at most 4.38 um for W = 2.85 um |

For W = 2.85 um the head pads of neighbouring strips lie 0.82 um apart, the
pitch of 3.33 um less the pad width of 2.51 um, well over the met1 and li
spacings.

## 6. Verification

The runs below were made on 2026-12-24. The first two ran on the working
tree over commit 9ff0f59, with the changes of the network (parallel
strings, the half unit) in the same tree, each in a copy of the tree after
`make netlists layout RECORD=...`. The third ran on a clean clone of commit
df8be88 after `make size netlists layout check-layout`, and the last,
`make signoff`, on commit 14c4679, whose record has units of 2.85 x
31.48 um after the multiplexer was sized for its mean R_on ("Switches and
sign multiplexer of trimamp", section 2.3).

| record | command | result |
|---|---|---|
| the provisional record (n = f = 8, k = 78, p = 1, 2.85 x 30 um) | `signoff run signoff/trimamp.toml -j 4` | drc, lvs and pex pass, faults 5 of 5 caught. rebuilt fails, because the netlist template of the working tree differs from the committed netlist |
| tests/cases/ladder_n6_p4_k58h.json (n = f = 6, k = 58.5, p = 4, 2.85 x 40 um) | `signoff run signoff/trimamp.toml -j 4 --only drc,lvs,pex` | drc, lvs and pex pass |
| design/ladder.json of commit df8be88 (n = f = 6, k = 58.5, p = 4, 2.85 x 31.57 um) | `signoff run signoff/trimamp.toml` | drc, lvs and pex pass, rebuilt 4 of 4, faults 5 of 5 caught |
| design/ladder.json of commit 14c4679 (n = f = 6, k = 58.5, p = 4, 2.85 x 31.48 um) | `make signoff` | drc, lvs and pex pass, rebuilt 4 of 4, faults 5 of 5 caught; SIGNOFF OPEN on the pending rows |

On commit 23d084f, with rows on a 5 nm step, signoff's DRC failed the design
array on off-grid vertices (x.1b), because a row pitch of an odd number of
5 nm steps put the rows, which sit at half pitches from the centre, off the
grid. Both pitches now take a 10 nm step, and
tests/test_rarray.py::test_every_vertex_is_on_the_grid reads every vertex
of the drawn design array and of an array with such a pitch.

The drawn outlines and the estimate of section 3.6 are listed in the table
below. The estimate equals the drawn cell's bounding box for every record.

| record | active rows x columns | strips | outline, um | area, um^2 |
|---|---|---|---|---|
| the provisional record | 4 x 58 | 360 | 203.77 x 190.97 | 38,914 |
| tests/cases/ladder_n6_p4_k58h.json | 6 x 92 | 752 | 316.99 x 315.85 | 100,120 |
| design/ladder.json of commit df8be88 | 6 x 92 | 752 | 316.99 x 265.27 | 84,088 |
| design/ladder.json of commit 14c4679 | 6 x 92 | 752 | 316.99 x 264.73 | 83,917 |
| design/ladder.json of `make size` on 2026-12-25 (n = f = 6, k = 58.5, p = 4, 2.85 x 31.28 um) | 6 x 92 | 752 | 316.99 x 263.53 | 83,536 |

The last row was drawn by `python -m hoytrim.layout.rarray` on 2026-12-25,
on the tree of commit 08e3829 with the kit's mode and the simulated switch
row. It holds 548 units and 204 dummies, and its bounding box equals
rarray.estimate. This note lists no signoff run of that record.

A record at the capacity (n = f = 8, k = 2010, 4,096 units in 16 rows of
256 strips) was drawn, read back by the reader and passed
`python -m hoytrim.checks.layout`. It was not run through signoff. A record
of 1,400 units (n = f = 18, p = 4, k = 100.5) gives an outline of 476.83 x
416.21 um.
