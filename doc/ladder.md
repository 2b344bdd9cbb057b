# Resistor network of trimamp

The resistor network sets the gain of trimamp at each of its 128 codes. This
note describes the network, the names of its nets, its gain equation and the
rules that its sizing must keep. The network is that of "hoytrim:
architecture", section 1, items 1 to 3. Every resistor is one unit of the
kit's res_xhigh_po, of the drawn width and length that the design record
(design/ladder.json) holds.

## 1. Network

The network has two sides, a and b. Side a is driven by inp, and its select
bus meets the virtual ground vgp. Side b mirrors it with inn and vgn. Each
side holds four groups of units:

- The k chain, k units in series from the chain input ka to the ladder's MSB
  node a_n5.
- A 6-bit R-2R ladder of input resistance R_U. Series units run from a_n5
  through a_n4 to a_n0 and on to a_nh. A 2R leg of two units runs from each
  node a_n5 to a_n0 to its switch end la5 to la0. At a_nh the half-LSB leg
  runs to lah, which is always on the select bus, and the 2R termination
  runs to lat, which is on vcm.
- The n chain, n units from the input inp to the virtual ground vgp.
- The f chain, f units from vgp to the feedback end fbp.

Table 1 lists the groups of side a with the nets at their ends.

| group | from | to | units |
|---|---|---|---|
| k chain | ka | a_n5 | k |
| R-2R ladder | a_n5 | la5 to la0, lah, lat | 22 (6 series units, 8 legs of two units) |
| n chain | inp | vgp | n |
| f chain | vgp | fbp | f |

The substrate terminal of every unit is vsub. Each unit is named by side,
group and count, for example a_k1, a_ladder7 and b_n8.

The netlist of cell rarray is rendered from the design record through this
network and is not typed by hand. `make netlists` writes it to
build/cells/rarray.spice. Each side is listed in the order k chain, ladder,
n chain, f chain, and side a comes before side b.

## 2. Nets

Table 2 lists the nets of both sides. The ports come first. In the
subcircuit rarray they are ordered inp, inn, vgp, vgn, fbp, fbn, ka, kb, the
switch ends of side a (la5 to la0, lah, lat), those of side b, and vsub.

| side a | side b | joins | port |
|---|---|---|---|
| inp | inn | input, start of the n chain | yes |
| vgp | vgn | virtual ground and select bus, end of the n chain, start of the f chain | yes |
| fbp | fbn | feedback end, end of the f chain | yes |
| ka | kb | chain input, start of the k chain | yes |
| la5 to la0 | lb5 to lb0 | switch ends of the 2R legs | yes |
| lah | lbh | end of the half-LSB leg, on the select bus | yes |
| lat | lbt | end of the termination, on vcm | yes |
| vsub | vsub | substrate terminal of every unit | yes |
| a_n5 | b_n5 | MSB node, end of the k chain and first ladder node | no |
| a_n4 to a_n0 | b_n4 to b_n0 | ladder nodes | no |
| a_nh | b_nh | last ladder node, start of the half-LSB leg and the termination | no |
| a_m5 to a_m0 | b_m5 to b_m0 | midpoints of the 2R legs | no |
| a_mh, a_mt | b_mh, b_mt | midpoints of the half-LSB leg and the termination | no |
| a_k_1 to a_k_(k-1) | b_k_1 to b_k_(k-1) | inner nets of the k chain | no |
| a_n_1 to a_n_(n-1) | b_n_1 to b_n_(n-1) | inner nets of the n chain | no |
| a_f_1 to a_f_(f-1) | b_f_1 to b_f_(f-1) | inner nets of the f chain | no |

The inner nets of a chain carry an underscore between the group and the
count (a_n_3), and the ladder nodes carry none (a_n3). Without the underscore
the inner nets of the n chain would be named a_n1, a_n2 and so on, like the
ladder nodes, and the netlist would join the n chain to the ladder.

## 3. Gain

The gain at code b6 to b0 follows equation (1) of "hoytrim: architecture"
with the half-LSB section:

    gain = f/n + s (D + 1/2) f / (64 (k + 1))

D is the magnitude b5 to b0 (0 to 63). s is +1 for b6 = 0 and -1 for
b6 = 1. n, f and k are the unit counts of the design record.

The n and f chains set the base gain f/n. The k chain and the ladder in
series present (k + 1) R_U to the chain input. The legs whose bits are set
carry D/64 of the ladder's current to the select bus, and the half-LSB leg
adds 1/128, so (D + 1/2)/64 of it reaches the virtual ground. The legs
whose bits are clear and the termination take the rest to vcm.

## 4. Sizing rules

The design record holds provisional values. The ladder solver, which will
size R_U and the chains, is not built yet. It must keep two rules:

1. The unit meets the specification's LSB sigma target.
2. Under unit mismatch, 3 sigma of each end gain (gain_high and gain_low)
   lies inside the specification's limits. This rule comes from case 1 of
   the second review of the plan.

The provisional units miss the second rule. The project's end-gain study
("End gains under resistor mismatch", section 4) counts the parts outside
the limits at the present size. Its section 6 gives the body area of the n
and f chains that puts 3 sigma inside the limits. The n and f chains can
reach that area as series-parallel groups of the same unit, which keep every
ratio to the k chains and the ladders a ratio of equal units. The budget
that the solver must meet at every corner is that of "hoytrim:
architecture", section 1, item 8: n and f chains as p parallel strings, k in
half units, and every term of the budget at its corner's value.
