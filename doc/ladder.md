# Resistor network of trimamp

The resistor network sets the gain of trimamp at each of its 128 codes. This
note describes the network, its gain equation, its nodal solution, the
budget that sizes it under mismatch and over the corners, and the design that
the ladder solver chose. The network is that of "hoytrim: architecture",
section 1, items 1 to 3 and 8. Every resistor is one unit of the kit's
res_xhigh_po, of the drawn width W and body length L that the design record
(design/ladder.json) holds.

## 1. Network

The network has two sides, a and b. Side a is driven by inp, and its select
bus meets the virtual ground vgp. Side b mirrors it with inn and vgn. Each
side holds four groups of units:

- The k chain, from the chain input ka to the ladder's MSB node a_n5. When k
  ends in a half, the chain starts with a half unit, two units in parallel
  from ka to a_k_0, and k_series = floor(k) units follow in series. Exactly
  one unit, the last, enters a_n5.
- A 6-bit R-2R ladder of input resistance R_U. Series units run from a_n5
  through a_n4 to a_n0 and on to a_nh. A 2R leg of two units runs from each
  node a_n5 to a_n0 to its switch end la5 to la0. At a_nh the half-LSB leg
  runs to lah, which is always on the select bus, and the 2R termination
  runs to lat, which is on vcm.
- The n chain from the input inp to the virtual ground vgp: p parallel
  strings of n p units each, n p^2 units in all. Its resistance is n R_U.
- The f chain from vgp to the feedback end fbp, built like the n chain.

Table 1 lists the groups of side a with the nets at their ends.

| group | from | to | units |
|---|---|---|---|
| k chain | ka | a_n5 | floor(k), plus 2 for a half unit |
| R-2R ladder | a_n5 | la5 to la0, lah, lat | 22 (6 series units, 8 legs of two units) |
| n chain | inp | vgp | n p^2 (p strings of n p units) |
| f chain | vgp | fbp | f p^2 (p strings of f p units) |

The substrate terminal of every unit is vsub. Each unit is named by side,
group and count, for example a_k1, a_kh2, a_ladder7 and b_n80. The n and f
chains' units are counted string after string.

The netlist of cell rarray is rendered from the design record through this
network and is not typed by hand. `make netlists` writes it to
build/cells/rarray.spice, and netlists/rarray.spice is the committed copy
that signoff holds to the rebuild. Each side is listed in the order k chain,
ladder, n chain, f chain, and side a comes before side b.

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
| a_k_0 | b_k_0 | end of the half unit of the k chain | no |
| a_k_1 to a_k_(k_series - 1) | b_k_1 to ... | inner nets of the k chain | no |
| a_n_j_i | b_n_j_i | inner net i of string j of the n chain (a_n_i when p = 1) | no |
| a_f_j_i | b_f_j_i | inner net i of string j of the f chain (a_f_i when p = 1) | no |

The inner nets of a chain carry an underscore between the group and the
count (a_n_3), and the ladder nodes carry none (a_n3). Without the underscore
the inner nets of the n chain would be named like the ladder nodes, and the
netlist would join the n chain to the ladder.

## 3. Gain

The gain at code b6 to b0 follows equation (1) of "hoytrim: architecture"
with the half-LSB section:

    gain = f/n + s (D + 1/2) f / (64 (k + 1))

D is the magnitude b5 to b0 (0 to 63). s is +1 for b6 = 0 and -1 for
b6 = 1. n, f and k are those of the design record, k in half units.

The n and f chains set the base gain f/n. The k chain and the ladder in
series present (k + 1) R_U to the chain input. The legs whose bits are set
carry D/64 of the ladder's current to the select bus, and the half-LSB leg
adds 1/128, so (D + 1/2)/64 of it reaches the virtual ground. The legs
whose bits are clear and the termination take the rest to vcm. The 128
levels are equidistant, the step across the sign change included.

## 4. Nodal solution

hoytrim/ladder.py solves one side of the network by nodal analysis. The
side's own input is held at +1 V, the other input at -1 V and vcm at 0 V,
and the side's gain is -v(out). The stage's gain is the mean of both sides'
gains, because each side has its own chains, ladder and amplifier input.
The solution takes three terms as inputs:

| term | element | value |
|---|---|---|
| multiplexer | R_mux in series with the k chain, from the side's own input (b6 = 0) or the other (b6 = 1) | ohm |
| switches | each leg's R_on, scaled with its current: b0 has two switch units, b_i 2^(i+1), the half-LSB leg and the termination one each | R_on of b0 |
| amplifier | out = -A v(vg), or v(vg) held at 0 V for an ideal amplifier | A |

Each n and f chain and the k chain can be solved as one resistor (lumped) or
unit by unit from the network of section 1. With ideal parts both equal
equation (1) to 1e-9 at every code tested, and the two forms agree to 1e-12
with every term (tests/test_ladder.py). With 32:1 scaled switches of
R_on(b0) = R_U/3 every step keeps its size to 1e-9 of itself. The solver
also gives the sensitivity of the gain to each element, d gain / d ln R, by
the adjoint equations, held against finite differences in the tests, and the
feedback factor v(vg)/v(out) with both inputs at vcm. The amplifier's gain
A = T / beta gives the closed-loop gain G T / (1 + T) exactly, so the budget
takes the loop-gain term as -G / (1 + T).

## 5. Mismatch and the budget

The kit's model gives each unit's body a relative sigma of
sigma_u = 4.64 % / sqrt(W L / um2) (the mismatch parameter of res_xhigh_po in
the kit's models_global.spice). Each element of the lumped side carries the
variance of its units: 1/(n p^2) sigma_u^2 for the n chain, 1/(f p^2) for the
f chain, (k_series + 1/8)/k^2 for the k chain, and each ladder unit its own.
A figure's sigma is sigma_u times the root of the sum of its sensitivities
squared times those weights, halved for the two independent sides. The
steps are taken in each sample's own LSB, (gain_high - gain_low) / 127, as
the specification takes them. A nodal Monte Carlo of 2,000 draws (seed 5)
of every unit of both sides agrees with this prediction within 6 % for
gain_high and for the major-carry step (tests/test_solver.py).

The resistance of a unit at each corner comes from the model card of
res_xhigh_po: the sheet resistance and head factor of the corner's resistor
corner, and the body's tc1 = -1.47e-3 - 5e-7 x sheet and tc2 = 2.7e-6 with
tnom 25 C, which ngspice does not apply to the kit's resistor
("hoytrim: architecture", section 1, item 4). The corners come from the
limits file, so the 13 corners give 7 values of R_U.

Each candidate must meet two targets at every corner:

1. The sigma of the major-carry steps (magnitude 31 to 32, both signs) and of
   the step across the sign change must be at most 0.15 LSB, half the
   specification's limit of 0.3 LSB.
2. For both end codes the budget |mean - centre| + 3 sigma must be at most
   0.0017. The centre is the middle of the specification's limits (1.100
   and 0.900), and 0.0017 is their half width of 0.002 less a reserve of
   0.0003 for the spread of a 40-sample estimate. The mean is the centre
   plus four signed terms: the nominal offset of equation (1) on the real
   grid of k, the multiplexer term, the switch term and the loop-gain term.
   The multiplexer, switch and loop-gain terms all lower gain_high, so the
   size of their sum is the sum of their sizes.

Three inputs stand in for parts that are sized elsewhere
(design/ladder.inputs.toml). Table 3 lists them.

| input | value | at |
|---|---|---|
| R_mux | the multiplexer's R_on, sized for at most 2 kOhm at its worst corner | its value at each corner |
| DC loop gain | 86 dB | every corner, until the TIA sizer gives it |
| R_on(b0) | R_U / 3 in the search, then the sized switches' value | every corner |

The multiplexer is sized first ("Switches and sign multiplexer of trimamp",
section 2), because its size does not depend on R_U: 7 fingers of 10 um,
whose simulated R_on as the gain sees it (the mean over the dc bench's two
input levels) is 1,835 ohm at ss_cold_lv and 32 to 811 ohm at the other
corners. The search holds R_on(b0) at R_U / 3, the upper end of the switch
sizing range of "hoytrim: architecture", section 1, item 5. The unit switch
is then sized for the chosen R_U, and the chosen candidate is judged again
with its switches' R_on at every corner; it must pass again.

## 6. Search and choice

`make size` (`python -m hoytrim.solver`) searches every n = f from 4 to 16,
the three valid values of k in half units nearest the one that centres the
end codes by equation (1), p from 1 to 8, and the kit's widths 1.41, 2.85
and 5.73 um. A value of k is valid when floor(k) is even, because the array
places every group of a side in point-symmetric pairs and needs an even
count. For the same reason n p^2 must be even. For each combination the
solver finds the shortest unit on a 10 nm step that passes both targets, by
bisection between the lengths whose R_U at tt, 27 C lies in 20 kOhm to
200 kOhm. The step is 10 nm, because the unit's body is centred on its cell
and both ends must land on the 5 nm grid. The budget falls as L grows, so
the passing lengths are taken as one interval. The result passes and one
step less fails. The solver
then picks the passing candidate of least resistor-body area, both sides and
every unit counted. The array generator cannot draw units 1.41 um wide
(it leaves no room for two head stubs a column), so that width is left out,
and the record says so.

The search ran as the first step of `make size` on 2026-12-25, on the
tree of commit 08e3829 with the kit's mode and the simulated switch row.
The whole of `make size`, which then sizes the switches and the amplifier
and solves the budget again with the amplifier's loop gains, took 79 s of
wall time. The search found a passing unit for 342 combinations. Table 4
lists its best candidates by body area.

| n = f | k | p | W (um) | L (um) | R_U at tt | units | body (um2) | outline (um2) | budget | at |
|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 58.5 | 4 | 2.85 | 31.28 | 22.3 kOhm | 548 | 48,853 | 83,536 | 0.001700 | ss_cold_lv |
| 5 | 48.5 | 4 | 2.85 | 39.57 | 28.2 kOhm | 464 | 52,327 | 88,610 | 0.001700 | ff_cold_hv |
| 7 | 68.5 | 4 | 2.85 | 30.76 | 22.0 kOhm | 632 | 55,405 | 94,688 | 0.001700 | ss_cold_lv |
| 12 | 118 | 3 | 2.85 | 28.02 | 20.0 kOhm | 712 | 56,858 | 103,530 | 0.001642 | ss_cold_lv |
| 6 | 58.5 | 3 | 2.85 | 52.68 | 37.6 kOhm | 380 | 57,052 | 93,045 | 0.001700 | ss_cold_lv |
| 10 | 98 | 3 | 2.85 | 35.34 | 25.2 kOhm | 600 | 60,431 | 101,814 | 0.001700 | ff_cold_hv |

The outline is that of the array generator (rarray.estimate), which equals
the drawn cell's bounding box. The least body area also gives the least
outline among these candidates. n = f = 6, the value that review E4 asked to
be among the candidates, is the choice. Every passing candidate has an LSB
sigma of at most 0.103 LSB, so the end-gain budget binds and the LSB target
does not. Where the budget sits below 0.0017, the unit is held at
R_U = 20 kOhm.

With the multiplexer held at 2 kOhm at every corner, as the search of
commit a4eb3a3 held it, the choice was n = f = 5, k = 48.5, p = 4 and units
of 2.85 x 35.9 um, 47,474 um2 of body. The hot corners then saw the largest
multiplexer term, and the end codes had to sit 0.00022 outside the centres
by equation (1) to be centred over it.

The point that the plan once quoted (n = f = 8, k + 1 = 79.5, p = 4,
2.85 x 30 um) is refused. With R_mux held at 2 kOhm it reaches 0.001795 at
ss_hot_lv, with 3 sigma 0.00140, the nominal 0.000157 low, the multiplexer
0.000172, the switches 0.000007 and the loop gain 0.000055 (review E1).
With the multiplexer of 7 fingers of 10 um it reaches 0.001701 at
ss_cold_lv (`python -m hoytrim.solver --evaluate 8 78.5 4 2.85 30` on
2026-12-25, the tree of commit 08e3829 with the kit's mode and the
simulated switch row).

## 7. The design

The solver chose n = f = 6, k = 58.5 (58 units in series after the half
unit), p = 4 strings of 24 units in each n and f chain, and units of
2.85 x 31.28 um, R_U = 22.33 kOhm at tt, 27 C. The array holds 548 units,
48,853 um2 of body, and the generator's outline is 316.99 x 263.53 um,
83,536 um2. Table 5 lists the budget at each corner from the record of
`make size` on 2026-12-25, with R_on(b0) at R_U / 3.

| corner | R_U (kOhm) | gain_high mean | mux term | budget | gain_low mean | budget |
|---|---|---|---|---|---|---|
| tt | 22.33 | 1.099981 | -0.000008 | 0.001607 | 0.899919 | 0.001519 |
| tt_cold_lv | 26.28 | 1.099937 | -0.000052 | 0.001651 | 0.899963 | 0.001475 |
| tt_cold_hv | 26.28 | 1.099985 | -0.000004 | 0.001602 | 0.899915 | 0.001523 |
| tt_hot_lv | 17.51 | 1.099977 | -0.000012 | 0.001611 | 0.899923 | 0.001515 |
| tt_hot_hv | 17.51 | 1.099984 | -0.000004 | 0.001603 | 0.899915 | 0.001522 |
| ss_cold_lv | 30.47 | 1.099887 | -0.000101 | 0.001700 | 0.900012 | 0.001450 |
| ss_cold_hv | 22.15 | 1.099982 | -0.000007 | 0.001606 | 0.899918 | 0.001519 |
| ss_hot_lv | 15.17 | 1.099966 | -0.000022 | 0.001621 | 0.899933 | 0.001504 |
| ss_hot_hv | 19.74 | 1.099984 | -0.000005 | 0.001604 | 0.899916 | 0.001522 |
| ff_cold_lv | 22.15 | 1.099960 | -0.000029 | 0.001628 | 0.899940 | 0.001498 |
| ff_cold_hv | 30.47 | 1.099987 | -0.000002 | 0.001601 | 0.899913 | 0.001525 |
| ff_hot_lv | 19.74 | 1.099981 | -0.000008 | 0.001607 | 0.899919 | 0.001519 |
| ff_hot_hv | 15.17 | 1.099985 | -0.000004 | 0.001603 | 0.899915 | 0.001523 |

Equation (1) puts the end codes at 1.100053 and 0.899947, 0.000053 outside
the centres. The multiplexer and switch terms pull both end codes towards 1,
and the loop-gain term lowers both. Both end gains therefore lie below
their centres at every corner, except gain_low at ss_cold_lv, where the
multiplexer term is largest. The sigma of gain_high
is 0.000529 and that of gain_low 0.000479. The largest LSB sigma is
0.098 LSB at the major carry, and 0.0036 LSB across the sign change. With
the sized switches, R_on(b0) / R_U of 0.0067 to 0.3309 (design/switches.json),
the worst budget is 0.0016998 at ss_cold_lv. With the sized switches and
the amplifier record's DC loop gain at every corner (89.8 to 107.7 dB, the
lesser of R_U as installed and by the model card, design/tia.json of
`make size` on 2026-12-25) in place of the 86 dB target, the worst budget
is 0.001649 at ss_cold_lv.

A smaller unit for the ladders alone ("hoytrim: architecture", section 1,
item 8) was not searched. The ladders hold 44 of the 548 units, 3,923 um2.
At the largest LSB sigma of 0.098 LSB against 0.15 LSB their units could
shrink by (0.15 / 0.098)^2 = 2.4 times, which would save at most about
2,300 um2 (5 % of the body), and the array generator draws every strip of an
active row at one length.

## 8. The paper's values

Table 6 sets the paper's n = f = 16 and k = 153 beside the chosen design,
both through equation (1) and the nodal solution of section 4, with the
chosen unit and single strings (p = 1) for the paper's values. It is a
comparison only. The figures are from `python -m hoytrim.solver --evaluate`
on 2026-12-25, the tree of commit 08e3829 with the kit's mode and the
simulated switch row, with the arguments 16 153 1 2.85 31.28,
16 158 1 2.85 31.28 and 6 58.5 4 2.85 31.28.

| figure | paper: n = f = 16, k = 153 | n = f = 16, k = 158 | chosen: n = f = 6, k = 58.5, p = 4 |
|---|---|---|---|
| gain_high by equation (1) | 1.103084 | 1.099843 | 1.100053 |
| gain_low by equation (1) | 0.896916 | 0.900157 | 0.899947 |
| gain_high at tt, every term | 1.103023 | 1.099781 | 1.099981 |
| step (1 LSB) by equation (1) | 0.0016234 | 0.0015723 | 0.0015756 |
| sigma of gain_high | 0.001294 | 0.001292 | 0.000529 |
| LSB sigma, major carry | 0.098 LSB | 0.098 LSB | 0.098 LSB |
| worst budget | 0.006906 (ff_cold_hv) | 0.004128 (ss_cold_lv) | 0.001700 (ss_cold_lv) |

The paper's k = 153 puts the top code at 1.1031, outside the limits of
1.098 to 1.102 before any mismatch, and its 153 k units give an odd count
that the array cannot place point-symmetric. k = 158 centres the ends, but
single strings of 16 units leave 3 sigma at 0.0039.
