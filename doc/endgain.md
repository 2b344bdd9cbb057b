# End gains under resistor mismatch

This note answers case 1 of the second review of the plan:
"Resistor mismatch puts parts outside the +-0.002 end-gain limits".
The limits are the specification's (signoff/trimamp.limits.toml, rows gain_high and gain_low):

- gain_high, the 1.1 code (b6 = 0, magnitude 63): 1.098 to 1.102.
- gain_low, the 0.9 code (b6 = 1, magnitude 63): 0.898 to 0.902.

The first study (sections 6 to 9) found the case true on the provisional
array. The ladder solver ("Resistor network of trimamp", sections 5 to 7)
then sized the network for an end-gain budget at every corner, and section 5
gives the studies of the solved arrays.

## 1. Bench

The bench templates/benches/endgain_mc.sp.j2 holds the array build/cells/rarray.spice, an ideal fully differential amplifier (two VCVS of gain -1e6 from the virtual grounds, referred to vcm), ideal switches, vcm = 0.9 V, and inputs +-25 mV about vcm.

- One run gives eight codes of one part: both end codes (magnitude 63, b6 = 0 and 1), magnitudes 31 and 32 of both signs, and magnitude 0 of both signs.
  The first op runs the 1.1 code.
  `alter` then sets the multiplexer and the leg switches of the next code (1 mohm closed, 1 Tohm open) before each further op.
  `alter` does not read the deck again, so the mismatch draws stay.
- Each gain is (V(outp) - V(outn)) / (V(inp) - V(inn)).
  The end gains are those of the 1.1 and 0.9 codes.
  The steps carry_up (31 to 32, b6 = 0), carry_down (32 to 31, b6 = 1) and zero_step (b6 = 1 to b6 = 0 at magnitude 0) are taken in the part's own LSB, (gain_high - gain_low) / 127, as the specification takes them.
- The corner is one of the specification's. The deck holds the lines of the kit's section for its process, nominal or with mismatch (tt and tt_mm, ss and ss_mm, ff and ff_mm), with the parameter files of the corner's resistor and capacitor corners ("hoytrim: kit", Kit.corner_lines). The kit has a mismatch section for every process.
  In the mismatch sections every unit draws its own mismatch (AGAUSS per instance).
- The deck sets `.option reltol=1e-6 vntol=1e-9`, the tolerances of the gain benches, because at ngspice's defaults a Monte Carlo op of the block read one end gain 1.4e-3 off ("hoytrim: design review", fifth review, finding M3).
- The multiplexer can be a resistor (`--r-mux`). ngspice holds the kit's resistor flat over temperature, so the bench scales the resistor by the kit's R_U over the model card's R_U at the corner. R_mux / R_U is then the model card's, as in the solver's budget.
- Each run has its own folder in the study folder (nominal, sNNN) and one thread.
  Its .spiceinit reads the kit in the kit's own mode (set ngbehavior=hsa, set ng_nomodcheck).
  The runs share a pool of at most one run per core.
- The study folder is build/runs/endgain_CORNER, or build/runs/endgain_CORNER_nf with `--only-nf` (section 1.2).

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
The two heads carry their own term, 6.3 % / sqrt(W) of about 45 ohm each, against more than 20 kohm of body.
That is about 0.01 % of a unit and is left out.

A chain of m equal units in series, or of p parallel strings of m/p units, has a relative error whose sigma is sigma_u / sqrt(m).
e_n, e_f and e_k are the errors of the n, f and k chains of one side.

The output of one side carries the n-chain path and the ladder path:

    G_side = R_f / R_n + s R_f c / (R_k + R_lad),   c = (D + 1/2) / 64

D and s are those of equation (1) ("Resistor network of trimamp", section 3).
Its nominal is f/n + s T with T = f (D + 1/2) / (64 (k + 1)).
To first order,

    dG_side = (f/n + s T) e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder)
            = G e_f - (f/n) e_n - s T (k / (k + 1)) e_k + (ladder)

The f error enters each end gain with weight G, the n error with weight f/n = 1.
So the 1.1 code spreads more than the 0.9 code.

The differential gain is the mean of the two sides' gains, each side with its own chains, so the variance halves.
For the n and f chains only, with n p^2 and f p^2 units:

    sigma = sigma_u sqrt((G^2 / (f p^2) + (f/n)^2 / (n p^2)) / 2)

The gain is a ratio, so its mean moves only by about the square of a chain's sigma.

## 3. Prediction of the ladder solver

The ladder solver gives the mean and sigma that the bench should show, by the nodal solution of the same network with the bench's terms: the multiplexer resistor, ideal switches and amplifiers of gain 1e6 ("Resistor network of trimamp", sections 4 and 5).
Its sigma takes every group into account, the k chain and the ladders included, and the steps in each part's own LSB.
The table of each study prints it beside the simulated figures (pred.).

## 4. What was run

Table 1 lists the studies, each of 400 samples, run with ngspice-45.

| run | array | command | commit | started | wall time |
|---|---|---|---|---|---|
| provisional, all units | n = f = 8, k = 78, 2.85 x 30 um | `python -m hoytrim.endgain --samples 400 --seed 1` | 2e00df5 and its working tree | 2026-12-24 04:21 UTC | 4 min 47 s, 8 runs at once |
| provisional, n and f only | the same | the same with `--only-nf` | the same | 2026-12-24 04:26 UTC | 5 min 7 s, 8 runs at once |
| first solved array, tt | n = f = 5, k = 48.5, p = 4, 2.85 x 35.9 um | `python -m hoytrim.endgain --samples 400 --seed 1 --corner tt --r-mux 2000` | a562329 | 2026-12-24 16:38 UTC | about 55 s, 8 runs at once |
| first solved array, ss_cold_lv | the same | `... --seed 2 --corner ss_cold_lv --r-mux 2000` | a562329 | 2026-12-24 16:39 UTC | 54 s, 8 runs at once |
| design of 23d084f, tt | n = f = 6, k = 58.5, p = 4, 2.85 x 31.57 um | `python -m hoytrim.endgain --samples 400 --seed 1 --corner tt --r-mux-of-record --jobs 4` | 23d084f | 2026-12-24 17:17 UTC | 125 s, 4 runs at once |
| design of 23d084f, ss_cold_lv | the same | `... --seed 2 --corner ss_cold_lv --r-mux-of-record --jobs 4` | 23d084f | 2026-12-24 17:19 UTC | 123 s, 4 runs at once |
| design of 2be3c36, tt | n = f = 6, k = 58.5, p = 4, 2.85 x 31.48 um | `python -m hoytrim.endgain --samples 400 --seed 1 --corner tt --r-mux-of-record --jobs 4` | 2be3c36 | 2026-12-24 21:09 UTC | about 7 min, 4 runs at once beside 8 runs of the codes bench |
| design of 2be3c36, ss_cold_lv | the same | `... --seed 2 --corner ss_cold_lv --r-mux-of-record --jobs 4` | 2be3c36 | 2026-12-24 21:17 UTC | about 3.5 min, the same |
| design, tt | n = f = 6, k = 58.5, p = 4, 2.85 x 31.28 um | `python -m hoytrim.endgain --samples 400 --seed 1 --corner tt --r-mux-of-record` | d44b710 with the bench's tolerances | 2026-12-25 05:12 UTC | about 111 s, 4 runs at once |
| design, ss_cold_lv | the same | `... --seed 2 --corner ss_cold_lv --r-mux-of-record` | d44b710 with the bench's tolerances | 2026-12-25 05:13 UTC | about 114 s, 4 runs at once |

The provisional studies ran the deck of that day, with the two end codes only and the kit's section read through .lib, which takes about 5 s of each run.
The first solved array held the multiplexer at 2 kOhm at every corner, as its record did.
The design's studies take the multiplexer's R_on at the corner from the design record: 103.3 ohm at tt and 1,835 ohm at ss_cold_lv, the mean over the dc bench's two input levels, for a multiplexer of 7 fingers of 10 um sized by simulation ("Switches and sign multiplexer of trimamp", sections 2.2 and 2.3).
They ran under `make endgain` on four cores, so the pool held 4 runs at once without `--jobs`, and the whole make took 3 min 48 s.
The working tree of commit d44b710 held the bench's tolerances (section 1), not yet committed, and the design records of `make size` on 2026-12-25, which are those of commit 5bd1573 and unchanged in d44b710.
Every run read the kit in the kit's own mode (section 1).
The earlier studies of Table 1 ran at ngspice's default tolerances.
The design's studies set reltol 1e-6 and vntol 1e-9, and the same two studies at ngspice's default tolerances (started 2026-12-25 04:59 and 05:01 UTC, not kept) read every sample's end gains within 7.8e-6 and its carry steps within 0.0036 LSB of these.
The studies of commit 2be3c36 took 61.3 ohm at tt and 1,942 ohm at ss_cold_lv, for a multiplexer of 25 instances of 5 um sized by the gm/ID tables of ngspice's default mode, and their runs read the kit in that default mode.
The studies of commit 23d084f ran the design before the multiplexer was sized for the mean over the two input levels, with 18 instances, 81.7 ohm at tt and 1,985 ohm at ss_cold_lv, and units of 2.85 x 31.57 um.
Sample i of a study ran with `.option seed` 10000 S + i (section 1.1).

Not run: the other corners, real switches and amplifier, layout gradients, and wire resistance of the drawn array.

## 5. The solved arrays

Table 2 lists the results of both studies of the design (commit d44b710 with the bench's tolerances, started 2026-12-25 05:12 and 05:13 UTC) beside the solver's prediction for the same bench.
The nominal is that of each study's nominal run (nominal/endgain.raw in the study folder), and the mean and sigma are taken from its endgain.csv.
The prediction is the study's pred. column, recomputed to more decimals from the same record with the study's own functions (solver.bench_prediction with the bench's multiplexer resistor).

| corner | figure | nominal | mean | predicted mean | sigma | predicted sigma | outside of 400 |
|---|---|---|---|---|---|---|---|
| tt | gain_high | 1.100048 | 1.100058 | 1.100040 | 0.000519 | 0.000529 | 0 |
| tt | gain_low | 0.899956 | 0.899972 | 0.899952 | 0.000471 | 0.000479 | 0 |
| tt | carry_up (LSB) | 0.99673 | 1.00118 | 1.00000 | 0.0980 | 0.0981 | |
| tt | carry_down (LSB) | 1.00842 | 1.00093 | 1.00000 | 0.0980 | 0.0981 | |
| tt | zero_step (LSB) | 0.99998 | 1.00002 | 1.00000 | 0.00402 | 0.00398 | |
| ss_cold_lv | gain_high | 1.099946 | 1.099943 | 1.099947 | 0.000530 | 0.000529 | 0 |
| ss_cold_lv | gain_low | 0.900042 | 0.900038 | 0.900045 | 0.000480 | 0.000479 | 0 |
| ss_cold_lv | carry_up (LSB) | 0.99942 | 1.00274 | 1.00000 | 0.1044 | 0.0981 | |
| ss_cold_lv | carry_down (LSB) | 1.00202 | 1.00266 | 1.00000 | 0.1040 | 0.0981 | |
| ss_cold_lv | zero_step (LSB) | 0.99998 | 0.99983 | 1.00000 | 0.00419 | 0.00398 | |

- No part of either study falls outside the limits of either end gain.
  The extreme parts reach 1.098100 (ss_cold_lv) and 1.101717 (tt) for gain_high, and 0.898367 and 0.901479 (both ss_cold_lv) for gain_low.
- The simulated sigma of the end gains lies within 2.0 % of the prediction, inside the standard error of 3.5 % at 400 samples.
  It is 2.0 % (gain_high) and 1.6 % (gain_low) below the prediction at tt, and 0.2 % and 0.1 % above it at ss_cold_lv.
- The simulated sigma of the carry steps lies 0.1 % below the prediction at tt and 6.1 to 6.5 % above it at ss_cold_lv.
  That of zero_step lies 1.1 % above the prediction at tt and 5.2 % above it at ss_cold_lv.
  The two studies draw different parts (seeds 1 and 2).
- The nominal steps depart from 1 LSB by up to 0.0084 LSB (carry_down at tt), which is 1.3e-5 of gain. The resistor's voltage and substrate terms in the kit's model are not in the solver's network.

Table 3 sets the budget of the design record (design/ladder.json, predicted.corners) beside the same sum taken from the studies.
The bench has ideal switches and an ideal amplifier, so the solver's switch and loop-gain terms of the corner (the record's) are added to the simulated mean.
The budget is |mean - centre| + 3 sigma against 0.0017.

| corner | figure | simulated mean + switch + loop | 3 sigma | budget from the study | budget of the record |
|---|---|---|---|---|---|
| tt | gain_high | 1.099994 | 0.001556 | 0.001562 | 0.001607 |
| tt | gain_low | 0.899935 | 0.001414 | 0.001479 | 0.001519 |
| ss_cold_lv | gain_high | 1.099879 | 0.001590 | 0.001711 | 0.001700 |
| ss_cold_lv | gain_low | 0.900002 | 0.001440 | 0.001442 | 0.001450 |

At ss_cold_lv, the corner where the record's budget is largest, the study's gain_high reads 0.001711, 0.000011 past the budget of 0.0017.
The record sits on the budget by construction (0.0016999), and the study's figure carries the spread of a 400-sample estimate: about 0.00003 on the mean and 0.00006 on 3 sigma.
The difference lies inside that spread and inside the reserve of 0.0003 that the budget keeps below the specification's limit of 0.002.
The simulated mean with the switch and loop terms is 0.000008 below the record's mean, 0.3 standard errors, and the sigma is 0.2 % above the prediction.
It is not a pass of the budget, so the pending row of the 40-sample row gain_high_mismatch (trimamp:spec:gain_high_mismatch*), whose budget it is, carries it with this figure.

The loop-gain terms of Table 3 are those of the 86 dB target.
When these studies ran, the amplifier sizer predicted a DC loop gain of 95.3 dB at tt and 100.1 dB at ss_cold_lv (design/tia.json of commit 9405675), and `make size` re-runs the record's budget with the predicted loop gain of every corner (design/ladder.json, predicted.with_amplifier).
The re-sized amplifier predicts 102.8 dB at tt and 107.7 dB at ss_cold_lv, the lesser of both columns of R_U ("Amplifier of trimamp", section 3), so its loop terms are smaller still; the studies were not run again on it.
Table 4 takes the studies' budgets again with those loop terms in place of the target's.

| corner | figure | loop gain (dB) | loop term | budget from the study | budget of the record |
|---|---|---|---|---|---|
| tt | gain_high | 95.3 | -0.000019 | 0.001587 | 0.001613 |
| tt | gain_low | 95.3 | -0.000015 | 0.001449 | 0.001497 |
| ss_cold_lv | gain_high | 100.1 | -0.000011 | 0.001667 | 0.001656 |
| ss_cold_lv | gain_low | 100.1 | -0.000009 | 0.001478 | 0.001486 |

With the amplifier's loop gains every budget from the studies lies inside 0.0017, the largest being 0.001667 for gain_high at ss_cold_lv.
"Amplifier of trimamp", section 6, compares the sizer's record of commit 08e3829 with the amplifier's study bench, which read the DC loop gain 0.8 to 3.0 dB above that prediction at every corner (100.7 dB against 99.9 dB at ss_cold_lv), so the predicted loop gain is the smaller of the two.
The figures of Tables 3 and 4 were computed from the studies' build/runs/endgain_tt/endgain.csv and build/runs/endgain_ss_cold_lv/endgain.csv with Python's statistics module (sample standard deviation), and from design/ladder.json of `make size` on 2026-12-25.

The studies of commit 2be3c36 (multiplexer of 25 instances of 5 um, 61.3 ohm at tt and 1,942 ohm at ss_cold_lv, units of 2.85 x 31.48 um, the kit in ngspice's default mode) gave a sigma of gain_high of 0.000517 at tt and 0.000528 at ss_cold_lv against 0.000527 predicted, no part outside either limit, and budgets from the study of 0.001554 and 0.001711 against 0.001598 and 0.001700 of that commit's record.
With the loop gains of the amplifier record of commit acb80fb (95.4 dB at tt and 99.9 dB at ss_cold_lv) they read 0.001586 and 0.001667 against 0.001611 and 0.001655, the budgets with those loop gains in the ladder record of commit 1b2df39.

The studies of commit 23d084f (18 instances in the multiplexer, units of 2.85 x 31.57 um) gave a sigma of gain_high of 0.000516 at tt and 0.000527 at ss_cold_lv against 0.000527 predicted, no part outside either limit, and budgets from the study of 0.001553 and 0.001710 against 0.001598 and 0.001700 of that commit's record.

The first solved array (n = f = 5, multiplexer held at 2 kOhm) gave a sigma of gain_high of 0.000525 at tt and 0.000534 at ss_cold_lv against 0.000541 predicted, no part outside either limit, and budgets from the study of 0.001619 and 0.001656 against its record's 0.001626 and 0.001663.

## 6. First study: what was run

The first two studies of Table 1 ran on the provisional array of n = f = 8, k = 78 and units of 2.85 x 30 um, with ideal switches and an ideal multiplexer at tt.
They ran on commit 2e00df5 with the working tree of that day, whose hoytrim/ladder.py already named the chain nets a_n_3, not a_n3.
With n = f = 8 and sigma_u = 4.64 % / sqrt(85.5) = 0.502 %, the hand estimate of section 2 gives:

    gain_high: 0.502 % x sqrt((1.2110/8 + 1/8) / 2) = 0.502 % x 0.3717 = 0.00187
    gain_low:  0.502 % x sqrt((0.8092/8 + 1/8) / 2) = 0.502 % x 0.3363 = 0.00169

## 7. First study: results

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

Against the hand estimate of section 6:

- gain_high: the simulation gives 0.00180, 3.3 % lower than the estimate.
- gain_low: the simulation gives 0.00164, 2.7 % lower than the estimate.
- A normal spread of the estimated sigma about the nominal puts 29.9 % of parts outside at the 1.1 code and 25.5 % at the 0.9 code.

### 7.1 The case: it holds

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

## 8. First study: what puts 3 sigma inside the limits

Estimates, from the formula of section 2, as they stood before the ladder solver.
The simulation of the provisional array agrees with it within 4 %.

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

### 8.1 Do the k chain and the ladder add to the spread?

No, not measurably.

From the simulation, run "n and f only":

| figure | sigma, all units | sigma, n and f only | sigma of the difference, sample by sample |
|---|---|---|---|
| gain_high | 0.001804 | 0.001805 | 3.9e-5 |
| gain_low | 0.001642 | 0.001640 | 3.9e-5 |

- Both studies draw the same n and f values for the same seed, so the difference of each sample is the k-chain and ladder part.
- That part is 3.9e-5, 0.05 % of the variance.
  The estimate of the k chain alone is 0.1005 x 0.502 % / sqrt(78) x 78/79 / sqrt(2) = 4.0e-5.
  Added in quadrature to the estimate of section 6, it raises that by 0.02 %.
- The ladder at magnitude 63 moves only the termination's 1/128 share and 1/(k + 1) of the input resistance: a few 1e-6, an estimate.
- The nominal of the "n and f only" run equals the nominal of the "all units" run to 12 digits.
  So mult=1e6 on the k-chain and ladder units changes only their mismatch, as the kit's model says (section 1.2).

The difference column was computed from the two runs' per-sample files (then build/runs/endgain/endgain.csv and build/runs/endgain_nf/endgain.csv) with Python's statistics.stdev over the 400 paired samples.

## 9. Limits of the studies

- Mismatch at tt and ss_cold_lv only. The kit has a mismatch section for every process (tt_mm, ss_mm, ff_mm), and the other corners were not run. Gradients across the array are not in the kit's model and not in the studies.
- Ideal amplifier and switches. The real switches add their own errors ("hoytrim: design review of the first plan", finding R1), and the loop gain its own term, which Table 3 adds from the solver.
- The array is the schematic netlist, without the wire resistance of the drawn array.
- The shares outside are counted over 400 samples.
