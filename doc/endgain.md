# End gains under resistor mismatch

This note answers case 1 of the second review of the plan:
"Resistor mismatch puts parts outside the +-0.002 end-gain limits".
The limits are the specification's (signoff/trimamp.limits.toml, rows gain_high and gain_low):

- gain_high, the 1.1 code (b6 = 0, magnitude 63): 1.098 to 1.102.
- gain_low, the 0.9 code (b6 = 1, magnitude 63): 0.898 to 0.902.

## 1. Bench

The bench templates/benches/endgain_mc.sp.j2 holds the array build/cells/rarray.spice, an ideal fully differential amplifier (two VCVS of gain -1e6 from the virtual grounds, referred to vcm), ideal switches, vcm = 0.9 V, and inputs +-25 mV about vcm.

- One run gives both end gains of one part.
  The first op runs the 1.1 code.
  `alter` then turns the sign multiplexer over (1 mohm closed, 1 Tohm open), and the second op runs the 0.9 code.
  `alter` does not read the deck again, so the mismatch draws stay.
- Each end gain is (V(outp) - V(outn)) / (V(inp) - V(inn)).
- The nominal run uses the kit's section tt, and each sample uses tt_mm.
  In tt_mm every unit draws its own mismatch (AGAUSS per instance).
- Each run has its own folder in the study folder (nominal, sNNN) and one thread.
  The runs share a pool of at most one run per core.
- The study folder is build/runs/endgain, or build/runs/endgain_nf with `--only-nf` (section 1.2).

### 1.1 Seeds

Sample i (1 to N) of a study with seed S runs with `.option seed` set to 10000 S + i in its deck.
That option fixes the kit's AGAUSS draws, so the same seed gives the same part and another seed another part.
`set rndseed` in a .spiceinit does not fix the kit's AGAUSS draws in ngspice-45.
Two runs with the same rndseed draw different parts.
tests/test_endgain.py checks both.

### 1.2 Mismatch on the n and f chains only

The option `--only-nf` gives every unit of the k chains and the ladders mult=1e6.
In the kit's model mult enters only the mismatch terms (as 1/sqrt(mult)), and the unit's resistance does not change.
Those units then draw 1000 times less mismatch, and the n and f chains carry it alone.
The array is a copy of build/cells/rarray.spice with that one change, written into the study folder.

## 2. Hand estimate of the spread

The kit's model of res_xhigh_po gives the body of each unit a relative error of sigma_u = A / sqrt(W L), with A = 4.64 % um (sw_mm_sky130_fd_pr__res_xhigh_po in the kit's models_global.spice).
Per unit: 4.64 % / sqrt(2.85 um x 30 um) = 0.502 %.
The two heads carry their own term, 6.3 % / sqrt(W) of about 45 ohm each, against 21.4 kohm of body.
That is 0.011 % of a unit and is left out.

A chain of m equal units in series has a relative error whose sigma is sigma_u / sqrt(m).
e_n, e_f and e_k are the errors of the n, f and k chains of one side.

The output of one side carries the n-chain path and the ladder path:

    G_side = R_f / R_n + s R_f c / (R_k + R_lad),   c = (D + 1/2) / 64

D and s are those of equation (1) ("Resistor network of trimamp", section 3).
Its nominal is f/n + s T with T = f (D + 1/2) / (64 (k + 1)).
To first order,

    dG_side = (f/n + s T) e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder)
            = G e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder)

The f error enters each end gain with weight G, the n error with weight f/n = 1.
At the 1.1 code (G = 1.10047) the f error weighs 1.10, and at the 0.9 code (G = 0.89953) it weighs 0.90.
So the 1.1 code spreads more than the 0.9 code.

The differential gain is the mean of the two sides' gains, each side with its own chains, so the variance halves.
For the n and f chains only:

    sigma = sigma_u sqrt((G^2 / f + (f/n)^2 / n) / 2)

With n = f = 8 and sigma_u = 0.502 %:

    gain_high: 0.502 % x sqrt((1.2110/8 + 1/8) / 2) = 0.502 % x 0.3717 = 0.00187
    gain_low:  0.502 % x sqrt((0.8092/8 + 1/8) / 2) = 0.502 % x 0.3363 = 0.00169

The k chain and the ladder are left out of this estimate.
Section 7 estimates them and compares them with the run "n and f only".

The gain is a ratio, so its mean moves only by about the square of a chain's sigma, (0.18 %)^2 = 3e-6.

The case of the second review takes sigma(f/n) averaged over both sides, sigma_u / sqrt(8) = 0.18 %, times G.
That gives 0.0019 at the 1.1 code, close to the 0.00187 above.

## 3. What was run

Two studies were run on the bench of section 1, on 2026-12-24, with ngspice-45, each 400 samples at seed 1:

| run | command | started | wall time |
|---|---|---|---|
| all units | `python -m hoytrim.endgain --samples 400 --seed 1` | 04:21 UTC | 4 min 47 s |
| n and f only | `python -m hoytrim.endgain --samples 400 --seed 1 --only-nf` | 04:26 UTC | 5 min 7 s |

- Tree: commit 2e00df5 with the working tree of that day. Its hoytrim/ladder.py names the chain nets a_n_3, not a_n3; that change was not yet committed.
- Array: build/cells/rarray.spice from design/ladder.json: n = f = 8, k = 78, units res_xhigh_po 2.85 um x 30 um.
- Sample i ran with `.option seed=10000 + i` (seeds 10001 to 10400), 8 runs at once on 8 cores.

Not run: the other corners and temperatures, real switches and amplifier, layout gradients, and any enlarged or series-parallel array.

## 4. Results

From the simulation, run "all units":

| figure | limits | eq. (1) | nominal (tt) | mean | sigma | outside |
|---|---|---|---|---|---|---|
| gain_high | 1.098 to 1.102 | 1.100475 | 1.100469 | 1.100539 | 0.00180 | 113 of 400 (28.2 %) |
| gain_low | 0.898 to 0.902 | 0.899525 | 0.899521 | 0.899588 | 0.00164 | 96 of 400 (24.0 %) |
| either | | | | | | 145 of 400 (36.2 %) |

- Sigma is the sample standard deviation. Its standard error at 400 samples is about 3.5 %.
- The share outside has a standard error of about 2.2 points at 400 samples.
- The nominal sits 5e-6 below equation (1): the amplifier's finite gain and the unit's voltage terms.
- The mean sits 7e-5 above the nominal: within one standard error of the mean (9e-5).
- The two end gains of a part move together: they share the n and f chains.
  So 36.2 % of parts fail one limit or both, less than 28.2 % + 24.0 %.

Against the hand estimate of section 2:

- gain_high: the simulation gives 0.00180, 3.3 % lower than the estimate.
- gain_low: the simulation gives 0.00164, 2.7 % lower than the estimate.
- A normal spread of the estimated sigma about the nominal puts 29.9 % of parts outside at the 1.1 code and 25.5 % at the 0.9 code.

## 5. The case: it holds

| claim | finding | source |
|---|---|---|
| sigma of the 1.1-code gain is about 0.0019 | 0.00180 | simulation |
| about 30 % of parts fall outside 1.098 to 1.102 | 28.2 % | simulation |
| (the 0.9 code, not claimed) | 24.0 %; 36.2 % of parts fail either | simulation |
| at 38 um2 it is nearly half | 48 % at the 1.1 code, 44 % at the 0.9 code | estimate |
| the gain rows run without mismatch | gain_high and gain_low carry no samples in the limits file | limits file |
| the mc rows normalise to each sample's own LSB | the limits file defines one LSB as the sample's own end-point step | limits file |
| enlarging every identical unit needs over 100,000 um2 | 155,000 um2 (centred) or 267,000 um2 (at 1.10047) of resistor body, 232 units | estimate |
| series-parallel n and f chains, about 5,500 um2 per chain | at least 5,355 um2 per chain when centred; 6,156 um2 with 3 x 3 units | estimate |

The source of the 38 um2 figure is not in this repository.
So no row of the specification as written sees the end-gain spread, and a third of the parts fail.

## 6. What puts 3 sigma inside the limits

Estimates, from the formula of section 2.
The simulation at the present size agrees with it within 4 %.

The condition is 3 sigma of gain_high inside its limits; gain_low spreads less and then passes too.

- Nominal centred by the solver (1.100 and 0.900): 3 sigma <= 0.002, so sigma <= 0.000667.
- Nominal as now (1.10047 and 0.89953): the near limit is 0.00153 away, so sigma <= 0.000508.

With n = f = 8, equal area in every n and f chain, sigma(gain_high) = 4.64 % um x 1.051 / sqrt(A), A being the body area of one chain:

| nominal | sigma needed | area of one chain | area of one unit, 8 units a chain |
|---|---|---|---|
| centred | 0.000667 | 5,355 um2 | 669 um2 |
| 1.10047 | 0.000508 | 9,207 um2 | 1,151 um2 |

Series-parallel n and f chains of the same 2.85 um x 30 um unit keep every ratio to the k chain and the ladder.
Each of the 8 units becomes p in series by p in parallel: p^2 units, the same resistance.
A chain then holds 8 p^2 units and its error falls by p.

| p | units a chain | area a chain | 4 chains | sigma gain_high | 3 sigma | sigma gain_low | 3 sigma |
|---|---|---|---|---|---|---|---|
| 1 (now) | 8 | 684 um2 | 2,736 um2 | 0.00187 | 0.0056 | 0.00169 | 0.0051 |
| 2 | 32 | 2,736 um2 | 10,944 um2 | 0.00093 | 0.0028 | 0.00084 | 0.0025 |
| 3 | 72 | 6,156 um2 | 24,624 um2 | 0.00062 | 0.0019 | 0.00056 | 0.0017 |
| 4 | 128 | 10,944 um2 | 43,776 um2 | 0.00047 | 0.0014 | 0.00042 | 0.0013 |

- Centred nominal: p = 3 is enough (3 sigma 0.0019 against 0.002).
- Nominal at 1.10047: p = 4 is needed (3 sigma 0.0014 against 0.00153).
- With f = 8 units and a whole number k, the solver cannot centre the ends.
  k = 78 gives 1.10047, k = 79 gives 1.09922.
  So the nominal stays off centre unless the solver changes f or the k chain.
- The k chains and the ladders keep their 200 units of 85.5 um2: 17,100 um2.
  Resistor body with p = 4: 43,776 + 17,100 = 60,876 um2, before spacing and dummies.
  The specification's stretch row "area" asks for a bounding box of at most 80,000 um2.
- One ratio is not free: the k chain sets the trim range against the f chain.
  A larger unit only in the f chain would make that a ratio of two unit shapes.
  The series-parallel chains avoid it.

## 7. Do the k chain and the ladder add to the spread?

No, not measurably.

From the simulation, run "n and f only":

| figure | sigma, all units | sigma, n and f only | sigma of the difference, sample by sample |
|---|---|---|---|
| gain_high | 0.001804 | 0.001805 | 3.9e-5 |
| gain_low | 0.001642 | 0.001640 | 3.9e-5 |

- Both studies draw the same n and f values for the same seed, so the difference of each sample is the k-chain and ladder part.
- That part is 3.9e-5, 0.05 % of the variance.
  The estimate of the k chain alone is 0.1005 x 0.502 % / sqrt(78) x 78/79 / sqrt(2) = 4.0e-5.
  Added in quadrature to the estimate of section 2, it raises that by 0.02 %.
- The ladder at magnitude 63 moves only the termination's 1/128 share and 1/(k + 1) of the input resistance: a few 1e-6, an estimate.
- The nominal of the "n and f only" run equals the nominal of the "all units" run to 12 digits.
  So mult=1e6 on the k-chain and ladder units changes only their mismatch, as the kit's model says (section 1.2).

The difference column was computed from the two runs' build/runs/endgain/endgain.csv and build/runs/endgain_nf/endgain.csv with Python's statistics.stdev over the 400 paired samples.

## 8. Limits of this study

- Mismatch at tt only (section tt_mm). The kit also has the sections ss_mm and ff_mm, which this study did not run. Gradients across the array and the process corners are not in it.
- Ideal amplifier and switches. The real switches add their own errors ("hoytrim: design review of the first plan", finding R1).
- The shares outside are counted over 400 samples; the 3-sigma sizes are estimates, not simulated.
