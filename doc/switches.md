# Switches and sign multiplexer of trimamp

The switches connect each 2R leg of both ladders to the select bus or to
vcm, and the sign multiplexer feeds the k chains from inp and inn, straight
or crossed. This note describes both, their sizing by simulated R_on, the
cell rnet that joins them with the resistor array, the study of all 128
codes at the 13 corners, rnet's supply current, and the weight of the
whole block in ngspice. The design follows "hoytrim: architecture",
section 1, items 2, 5 and 8.

## 1. Design

### 1.1 Unit and legs

Every switch is built of one unit, a transmission gate of one nfet_01v8
and one pfet_01v8 finger of W 5.9 um at L 0.15 um. A switched leg has two
gates: one to the select bus, closed when its bit is 1, and one to vcm,
closed when it is 0. The leg's R_on is then the same in either state. Each
leg has as many units as its current needs, so every leg drops the same
voltage and the ladder keeps its binary ratio for any R_on up to about
R_U/2 ("Resistor network of trimamp", section 4). Each gate of a leg is one
nfet and one pfet instance of its units' fingers (nf), so the widths of
the legs keep exactly 32:1 from b5 to b0. Table 1 lists the units of each
leg of one side.

| leg | current (of the ladder's) | units | each gate |
|---|---|---|---|
| b5 | 1/2 | 64 | nf 64, W 377.6 um |
| b4 | 1/4 | 32 | nf 32, W 188.8 um |
| b3 | 1/8 | 16 | nf 16, W 94.4 um |
| b2 | 1/16 | 8 | nf 8, W 47.2 um |
| b1 | 1/32 | 4 | nf 4, W 23.6 um |
| b0 | 1/64 | 2 | nf 2, W 11.8 um |
| half-LSB leg | 1/128 | 1 | one gate to the bus, always on |
| termination | 1/128 | 1 | one gate to vcm, always on |

The always-on gates have their nfet gate on vdd and their pfet gate on vss.
They are the dummy gates that give the half-LSB leg and the termination the
same switch as the rest of the ladder.

### 1.2 Bit drivers

Each bit b0 to b6 has its own driver, two static inverters: the first makes
the complement bN_c from the pin, the second the true bN_t from bN_c. An
inverter is one nfet instance of fingers of 2 um and one pfet instance of
fingers of 4 um, at L 0.35 um, with one finger for every 8 switch fingers
that its net carries: 1, 2, 4, 8, 16 and 32 fingers for b0 to b5, and 4
for b6. bN_t drives the nfets of the gates to the bus and the pfets of the
gates to vcm, and bN_c the others. Note that bN_t follows bN_c by one
inverter delay, so the two halves of a gate do not switch at exactly the
same time. The glitch row will measure it.

The length is chosen for leakage, because the drivers never switch in
operation. At L 0.15 um the drivers would draw 39.5 uA at ff_hot_hv
(section 2.2).

### 1.3 Sign multiplexer

Four gates, each one nfet and one pfet instance of 7 fingers of 10 um at
L 0.15 um, feed the k chains: inp to ka and inn to kb at b6 = 0, and inp
to kb and inn to ka at b6 = 1. The multiplexer is in series with
(k + 1) R_U, so its R_on scales every level alike and moves no step. It
shrinks the trim term by R_mux / ((k + 1) R_U) and so moves both end gains
towards 1. Unlike the ladder switches, whose ends sit at vcm and at a
virtual ground, the multiplexer's ends follow the inputs, and its R_on with
them (section 2.3).

### 1.4 Cells

`make netlists` renders the cells switches, mux and rnet from the design
records (design/switches.json and design/ladder.json) through
templates/cells/switches.spice.j2, mux.spice.j2 and rnet.spice.j2. Their
committed copies are in netlists/, and signoff holds them equal to the
rebuild. Each nfet and pfet of a gate or an inverter is one instance of
its fingers (nf). No subcircuit carries m=.
rnet joins rarray, switches and mux, and its ports are listed below.

| port | use |
|---|---|
| inp, inn | inputs |
| vgp, vgn | virtual grounds, the select buses |
| fbp, fbn | feedback ends of the f chains |
| vcm | signal ground, vdd/2 |
| b0 to b5 | magnitude D, b5 the MSB, 1 at vdd |
| b6 | sign, 0 raises the gain |
| vdd, vss | supply; vss is also the array's substrate |

C_FB, which the plan places in rnet, sits in trimamp's netlist for now, sized by
the amplifier's record ("Amplifier of trimamp"). rnet has
no layout yet (pending rows hoytrim:layout:mos_primitive and
hoytrim:layout:top).

## 2. Sizing

### 2.1 R_on by simulation

`make size` sizes the unit, the multiplexer and the drivers with ngspice
runs of the kit in its own mode (hoytrim/switches.py and
templates/benches/switch_ron.sp.j2). Every gate is an operating point with
0.5 mV across it, both ends about vcm = vdd/2, the nfet's gate at vdd and
bulk at vss, and the pfet's gate at vss and bulk at vdd. Each gate is
simulated as it is drawn, one instance of nf fingers, because the kit's
corner shift of the threshold scales with the instance's total width, so a
wide instance is not exactly a narrow one times its fingers. The gates are
not bound to the gm/ID tables' width of 5 um. A width on an edge of the
kit's width bins (0.42, 0.55, 1, 3, 5 and 7 um) is left out, because the
kit's mode reads the bin above it there.

A second ngspice run of one unit finger at tt, with a 1 mV source straight
across the gate, reads 1,190.17 ohm against the bench's 1,190.70 ohm, and a
hand figure from the gm/ID tables (an exponential fit of ID over VDS
through 50 and 100 mV) reads 1,246.7 ohm (tests/test_switches.py).

### 2.2 Unit, multiplexer and drivers

The unit takes the narrowest finger, from 1 to 12 um in steps of 0.05 um,
whose R_on(b0) / R_U lies between 1/5 and 1/3 at the corner where it is
largest, with R_U by the model card at each corner ("Resistor network of
trimamp", section 5). Every gate is at L 0.15 um, so the narrowest finger
is also the least area. It takes 5.9 um, 0.3309 at ss_cold_lv.

The multiplexer takes the fewest fingers of 10 um whose R_on, as the gain
sees it (section 2.3), is at most 2 kOhm at every corner: 7 fingers,
1,835 ohm at ss_cold_lv. Every count from 1 to 64 fingers is simulated as
drawn, one instance of nf fingers, in one run a corner.

The drivers take the shortest length, of 0.15, 0.35, 0.7, 1.4 and 2.8 um
(the shortest and lengths off the kit's bin edges), whose drivers
together draw at most 0.5 uA at every corner. Each bit's two inverters
hold one input at 0 and one at vdd in either state of the bit, so the
drivers' static current is the same at every code. Table 2 lists it at
each length, at the worst corner, every driver simulated as drawn (one run
of hoytrim/switches.py's size_drivers on 2026-12-25, on the record of this
change).

| driver length | every driver together, worst corner | at tt |
|---|---|---|
| 0.15 um | 39.5 uA (ff_hot_hv) | 0.031 uA |
| 0.35 um | 0.0037 uA (ff_hot_hv) | 0.00005 uA |
| 0.7 um | 0.0022 uA (ff_hot_hv) | 0.00005 uA |
| 1.4 um | 0.0020 uA (ff_hot_hv) | 0.00004 uA |
| 2.8 um | 0.0018 uA (ff_hot_hv) | 0.00004 uA |

Table 3 lists the switch record's figures at every corner (design/switches.json,
`make size` on 2026-12-25). The b5 / b0 column is the conductance of b5's
gate over b0's, 32 for an exact scaling.

| corner | R_on of a unit | R_on(b0) | R_on(b5) | R_on(b0) / R_U | b5 / b0 | R_on of the multiplexer, mean of its two ends | drivers' static current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1,191 | 595 | 18.6 | 0.0267 | 32.00 | 103 | 0.00005 |
| tt_cold_lv | 7,683 | 3,841 | 120.0 | 0.1462 | 32.00 | 811 | 0.00002 |
| tt_cold_hv | 650 | 325 | 10.2 | 0.0124 | 32.00 | 57 | 0.00007 |
| tt_hot_lv | 1,554 | 777 | 24.3 | 0.0444 | 32.00 | 125 | 0.00233 |
| tt_hot_hv | 517 | 259 | 8.1 | 0.0148 | 32.00 | 43 | 0.00257 |
| ss_cold_lv | 20,771 | 10,081 | 306.3 | 0.3309 | 32.91 | 1,835 | 0.00002 |
| ss_cold_hv | 1,079 | 533 | 16.5 | 0.0240 | 32.38 | 93 | 0.00008 |
| ss_hot_lv | 2,628 | 1,298 | 40.1 | 0.0856 | 32.37 | 202 | 0.00162 |
| ss_hot_hv | 694 | 345 | 10.7 | 0.0175 | 32.18 | 57 | 0.00180 |
| ff_cold_lv | 3,338 | 1,704 | 54.3 | 0.0769 | 31.37 | 382 | 0.00002 |
| ff_cold_hv | 408 | 206 | 6.5 | 0.0067 | 31.76 | 32 | 0.00006 |
| ff_hot_lv | 1,103 | 556 | 17.5 | 0.0281 | 31.76 | 92 | 0.00337 |
| ff_hot_hv | 443 | 222 | 7.0 | 0.0147 | 31.88 | 36 | 0.00370 |

Resistances are in ohm. The gates' widths scale exactly, but at ss and ff
the conductances do not: the kit's corner shift of the threshold scales
with the instance's total width, so b5's wide instance is 2.8 % stronger
than 32 times b0 at ss_cold_lv and 2.0 % weaker at ff_cold_lv. The
ladder record takes the multiplexer's R_on at every corner, and its
budget with the sized switches is 0.0016998 at ss_cold_lv against the
plan's 0.0017 ("Resistor network of trimamp", sections 5 and 7).

### 2.3 The multiplexer's R_on follows its input

The dc bench drives +-50 mV differential about vcm ("hoytrim:
architecture", section 3), so the multiplexer of side a passes inp at
vcm + 25 mV and that of side b inn at vcm - 25 mV. At ss_cold_lv the pfet
of a gate carries almost nothing, and the nfet sits near its threshold,
with VGS and VSB both near vdd/2: 25 mV more on its source lowers VGS and
raises VSB together, so its R_on rises steeply with the input. Each side's
gain falls by its own gate's R_on over its k chain, and the differential
gain is the mean of the two sides, so the multiplexer is sized by the mean
of its R_on at vcm + 25 mV and vcm - 25 mV (switches.r_mux_of), and the
ladder record takes that mean at every corner. The R_on also makes the
gain depend on the input's size, a distortion that the THD stretch row
will measure.

## 3. All 128 codes at the 13 corners

### 3.1 The bench

templates/benches/codes.sp.j2, rendered by hoytrim/codes.py, is a study
bench: rnet with every other part ideal, never a signed-off block. It
drives inp and inn 25 mV above and below vcm, ties fbp to outn and fbn to
outp, and runs all 128 codes in one ngspice run a corner: alter sets the
bit sources to 0 V or vdd before each code, and the bits are read back
from the sources, so that an alter that fails cannot pass as the code
asked for. The gain is the specification's, (V(outp) - V(outn)) /
(V(inp) - V(inn)) at DC, and the DNL judge (hoytrim/checks/dnl.py) takes
the 128 gains into end gains, steps and DNL in the part's own LSB.

The amplifier is ideal in the strict sense, a nullor on each side. A 0 V
source holds the virtual ground at vcm and measures the current that the
network sends into it, and the output is a source. Each code's dc sweep
sets both outputs to a start and to 1 mV below and above it. The output
that makes the side's current zero follows by one Newton step from the
middle point, with the slope from the outer two, and the gain is read
there. The start is the code's gain on the line from 0.9 to 1.1,
1 + s (D + 1/2) LSB. Two checks guard each code: the zero lies within the
sweep's 1 mV of the middle, and the middle point lies within 1 uV (as an
output) of the line through the outer two, which a network near linear
must meet. On a network of two plain resistors a side the bench gives the
resistors' ratio within 1e-9 (tests/test_codes.py).

The issue asked for a VCVS of gain at least 1e7. The nullor is the limit
of infinite gain, and holds each virtual ground at vcm exactly. The VCVS
was tried first and failed at the cold corners: with gain 1e7 the op at
tt_cold_lv converged to a virtual ground 2.8 V from vcm at every code (the
bench's check of the virtual grounds caught it), tt_cold_hv and
ff_cold_hv reached their ops only through gmin stepping (about 45 s an
op), and a ramp of the loop gain from 0 to 1 in a dc sweep ran into
states with outputs at kilovolts.

Three settings of the run follow from what was seen:

- Every run reads the kit in its own mode, `set ngbehavior=hsa` and
  `set ng_nomodcheck` in the run's .spiceinit, as the kit's ngspice init
  file and signoff do.
- The options are KLU, reltol 1e-6 and vntol 1e-9. At ngspice's default
  reltol a Monte Carlo op of the block read one end gain 1.4e-3 off
  ("hoytrim: design review", fifth review, finding M3). Newton reaches
  every op at every corner, -40 C included, so no run goes straight to
  gmin stepping: with the drivers at L 0.35 um, five codes at tt_cold_lv
  took 3.3 s with Newton first and 12.1 s with noopiter, to gains equal
  within 5e-9 (one probe run of each on 2026-12-25, not kept).
- Each code's plot is destroyed once its gain is read. Kept, each took
  some 65 MB, and runs of 128 codes of the earlier, heavier switch row
  stopped at ngspice's data limit of about 3.8 GB.

The nodal solution of hoytrim/ladder.py stands beside the bench at every
code: the same network with the switch record's R_on of b0 at the corner,
every other leg's R_on scaled from it exactly, the multiplexer at its mean
R_on over the two input levels (section 2.3), R_U from the model card
(flat over temperature, as ngspice runs the kit) and an ideal amplifier.

### 3.2 What was run

| study | command | started | wall time |
|---|---|---|---|
| the design | `make codes JOBS=4` (`python -m hoytrim.codes --corners all --jobs 4 --out build/runs/codes`) | 2026-12-25 04:48 UTC | 227 s, 4 runs at once |
| b5's switch at an eighth of its width (section 4) | `make codes-b5-narrow JOBS=4` | 2026-12-25 04:34 UTC | 223 s, 4 runs at once |

Both ran with ngspice-45 on 8 cores, on the tree of commit 08e3829 with
this change (the switch records of `make size` on 2026-12-25), beside
other work on the machine. A run took 50 to 85 s a corner.

### 3.3 The design at the 13 corners

Table 4 lists the design's figures. Gains are the bench's; the DNL is in
the LSB of each corner's own end gains, and the nodal column gives the
nodal solution's largest |DNL| at the same corner. The last two columns
give the largest departure of the bench's gain from the nodal solution's
over the 128 codes, with its code, and the rms of that departure. Codes
64 to 0 is the step across the sign, from 1 - LSB/2 to 1 + LSB/2.

| corner | gain_low | gain_high | step_min (LSB) | at codes | largest \|DNL\| (LSB) | at codes | nodal \|DNL\| | bench - nodal, largest | rms |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.899956 | 1.100044 | 1.0000 | 17-18 | 0.0000 | 17-18 | 0.0000 | +3.5e-08 (102) | 1.2e-08 |
| tt_cold_lv | 0.900013 | 1.099987 | 1.0000 | 44-45 | 0.0000 | 44-45 | 0.0000 | -3.0e-08 (45) | 9.6e-09 |
| tt_cold_hv | 0.899952 | 1.100048 | 1.0000 | 84-83 | 0.0000 | 93-92 | 0.0000 | +2.7e-08 (43) | 9.0e-09 |
| tt_hot_lv | 0.899958 | 1.100042 | 1.0000 | 59-60 | 0.0000 | 59-60 | 0.0000 | +3.6e-08 (123) | 1.6e-08 |
| tt_hot_hv | 0.899951 | 1.100049 | 1.0000 | 98-97 | 0.0000 | 98-97 | 0.0000 | -3.6e-08 (50) | 1.6e-08 |
| ss_cold_lv | 0.900073 | 1.099927 | 0.9954 | 64-0 | 0.0046 | 64-0 | 0.0000 | +3.8e-06 (63) | 1.6e-06 |
| ss_cold_hv | 0.899956 | 1.100044 | 0.9999 | 64-0 | 0.0001 | 64-0 | 0.0000 | +1.4e-07 (63) | 5.4e-08 |
| ss_hot_lv | 0.899967 | 1.100033 | 0.9996 | 64-0 | 0.0004 | 64-0 | 0.0000 | +2.9e-07 (63) | 1.2e-07 |
| ss_hot_hv | 0.899952 | 1.100049 | 1.0000 | 64-0 | 0.0000 | 64-0 | 0.0000 | +4.5e-08 (30) | 1.7e-08 |
| ff_cold_lv | 0.899984 | 1.100016 | 0.9999 | 13-14 | 0.0008 | 64-0 | 0.0000 | +7.1e-07 (127) | 2.8e-07 |
| ff_cold_hv | 0.899950 | 1.100050 | 1.0000 | 126-125 | 0.0000 | 126-125 | 0.0000 | +5.0e-08 (126) | 1.5e-08 |
| ff_hot_lv | 0.899954 | 1.100046 | 1.0000 | 52-53 | 0.0001 | 64-0 | 0.0000 | +9.0e-08 (127) | 3.1e-08 |
| ff_hot_hv | 0.899951 | 1.100049 | 1.0000 | 50-51 | 0.0000 | 80-79 | 0.0000 | +3.2e-08 (94) | 1.3e-08 |

- The largest |DNL| is 0.0046 LSB, at ss_cold_lv across the sign. The
  nodal solution, whose legs scale exactly, gives 0.0000 at every corner.
  In the drawn row the legs' conductances do not scale exactly at ss and
  ff (Table 3): at ss_cold_lv the half-LSB leg's R_on is 2.06 times b0's,
  not 2, so the half-LSB leg that sets the step across the sign is weak.
  At the corners at tt the |DNL| is below 0.00005 LSB.
- The end gains lie within 0.000073 of 0.9 and 1.1 at every corner, with
  an ideal amplifier and no mismatch. The multiplexer pulls them towards 1
  most at ss_cold_lv (1.099927 and 0.900073), as the ladder record's
  multiplexer term predicts ("Resistor network of trimamp", section 7).
- The bench departs from the nodal solution by at most 3.8e-6 of gain
  (0.002 LSB), at ss_cold_lv, and by at most 1.4e-7 at every other corner.

## 4. Finding R1: b5's switch at an eighth of its width

tests/faults/b5_switch_narrow.patch is a deliberate test bug: applied to a
copy of design/switches.json, it gives b5's leg 8 units where the ladder's
current needs 64, so b5's gate is an instance of 8 fingers, not 64, and
its R_on is about 8 times that of the scaled ladder. `make codes-b5-narrow`
renders the cells from that copy, without the sizer, and runs the study
of section 3 on them; the nodal solution takes the same factor of 8 on
b5's switch (hoytrim.codes.leg_scale reads it from the copy). Table 5
lists the largest |DNL| at each corner, with the estimate of finding R1,
3.4 R_on(b0) / R_U with the switch record's ratio (R_U by the model card
with its temperature terms), the nodal solution (R_U flat over
temperature, as ngspice runs the kit), and the bench.

| corner | R_on(b0) / R_U | estimate 3.4 R_on(b0) / R_U | nodal \|DNL\| (LSB) | bench \|DNL\| (LSB) | at codes | bench / nodal | step_min (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0267 | 0.091 | 0.0912 | 0.0913 | 96-95 | 1.00 | 0.9087 |
| tt_cold_lv | 0.1462 | 0.497 | 0.5828 | 0.5832 | 96-95 | 1.00 | 0.4168 |
| tt_cold_hv | 0.0124 | 0.042 | 0.0498 | 0.0499 | 31-32 | 1.00 | 0.9501 |
| tt_hot_lv | 0.0444 | 0.151 | 0.1190 | 0.1192 | 31-32 | 1.00 | 0.8808 |
| tt_hot_hv | 0.0148 | 0.050 | 0.0397 | 0.0397 | 31-32 | 1.00 | 0.9603 |
| ss_cold_lv | 0.3309 | 1.125 | 1.3102 | 1.2892 | 96-95 | 0.98 | -0.2892 |
| ss_cold_hv | 0.0240 | 0.082 | 0.0960 | 0.0954 | 31-32 | 0.99 | 0.9046 |
| ss_hot_lv | 0.0856 | 0.291 | 0.2333 | 0.2321 | 31-32 | 0.99 | 0.7679 |
| ss_hot_hv | 0.0175 | 0.059 | 0.0460 | 0.0459 | 31-32 | 1.00 | 0.9541 |
| ff_cold_lv | 0.0769 | 0.262 | 0.3059 | 0.3100 | 96-95 | 1.01 | 0.6900 |
| ff_cold_hv | 0.0067 | 0.023 | 0.0274 | 0.0276 | 96-95 | 1.01 | 0.9724 |
| ff_hot_lv | 0.0281 | 0.096 | 0.0741 | 0.0746 | 96-95 | 1.01 | 0.9254 |
| ff_hot_hv | 0.0147 | 0.050 | 0.0401 | 0.0403 | 96-95 | 1.00 | 0.9597 |

- The bench lies within 2 % of the nodal solution at every corner, inside
  the issue's 30 %, because the nodal solution now takes the simulated
  R_on of the drawn gates.
- The fault is at b5's carry, on either side of the sign: codes 31 to 32,
  or 96 to 95 in level order. Its step falls short, because b5's weak leg
  carries less than half the ladder's current.
- The fault moves the DNL past 0.5 LSB at ss_cold_lv, 1.289 LSB with a
  negative step at the carry (-0.289 LSB), so the part is not monotonic
  there, and at tt_cold_lv, 0.583 LSB. At the other 11 corners the DNL
  stays under 0.5 LSB: 0.310 LSB at ff_cold_lv, 0.232 at ss_hot_lv and
  under 0.12 elsewhere. A dc bench that judges the fault at tt alone would
  not catch it (0.091 LSB); the fault entry, which comes with the dc bench
  (pending row hoytrim:fault:b5_switch_narrow), must be judged at
  ss_cold_lv.
- tests/test_codes.py runs the short form: codes 63, 127, 31, 32, 95 and
  96 at tt and ss_cold_lv, with the carry's DNL within 30 % of the nodal
  solution and past 0.5 LSB at ss_cold_lv.

## 5. Supply current

rnet draws from vdd only through the bit drivers and the junctions of the
switches. A bench of rnet alone (templates/benches/rnet_supply.sp.j2, run
by `make codes` after the 128 codes) sets every signal port at vcm and
reads the current into vdd with every bit at 0 and then at 1. Table 6
lists it beside the switch record's drivers (`make codes JOBS=4`,
2026-12-25 04:48 UTC, the run of section 3.2).

| corner | every bit 0 (uA) | every bit 1 (uA) | drivers by the switch sizer (uA) |
|---|---|---|---|
| tt | 0.00011 | 0.00011 | 0.00005 |
| tt_cold_lv | 0.00008 | 0.00008 | 0.00002 |
| tt_cold_hv | 0.00013 | 0.00013 | 0.00007 |
| tt_hot_lv | 0.00239 | 0.00239 | 0.00233 |
| tt_hot_hv | 0.00263 | 0.00263 | 0.00257 |
| ss_cold_lv | 0.00008 | 0.00008 | 0.00002 |
| ss_cold_hv | 0.00014 | 0.00014 | 0.00008 |
| ss_hot_lv | 0.00167 | 0.00167 | 0.00162 |
| ss_hot_hv | 0.00186 | 0.00186 | 0.00180 |
| ff_cold_lv | 0.00008 | 0.00008 | 0.00002 |
| ff_cold_hv | 0.00013 | 0.00013 | 0.00006 |
| ff_hot_lv | 0.00342 | 0.00342 | 0.00337 |
| ff_hot_hv | 0.00376 | 0.00376 | 0.00370 |

rnet draws at most 3.8 nA, at ff_hot_hv, against 95 uA with the drivers
at L 0.15 um ("hoytrim: design review", fifth review, finding M6). At the
hot corners the drivers draw nearly all of it, and the test holds the
bench within 10 % above the switch sizer's figure at ff_hot_hv
(tests/test_codes.py, test_supply_against_the_drivers_of_the_switch_record).

Table 7 lists the whole block's supply current and outputs at every
corner, at the 1.1 code (b0 to b5 at 1, b6 at 0), with every amplifier node
set from the sizer's operating point and the state proved as in the study
("Amplifier of trimamp", section 4): every node within the rails by 50 mV
and the supply within a factor of two of the sizer's
(`python -m hoytrim.weight --corners all --jobs 2`, the bench of
`make supply`, 2026-12-25, on the re-sized amplifier of "Amplifier of
trimamp").

| corner | supply (uA) | outp = outn (V) | vcm (V) |
|---|---|---|---|
| tt | 31.85 | 0.9092 | 0.90 |
| tt_cold_lv | 30.69 | 0.8262 | 0.81 |
| tt_cold_hv | 31.81 | 0.9980 | 0.99 |
| tt_hot_lv | 32.05 | 0.8193 | 0.81 |
| tt_hot_hv | 32.78 | 0.9935 | 0.99 |
| ss_cold_lv | 30.59 | 0.8285 | 0.81 |
| ss_cold_hv | 31.68 | 0.9977 | 0.99 |
| ss_hot_lv | 31.94 | 0.8191 | 0.81 |
| ss_hot_hv | 32.71 | 0.9941 | 0.99 |
| ff_cold_lv | 30.79 | 0.8241 | 0.81 |
| ff_cold_hv | 31.95 | 0.9984 | 0.99 |
| ff_hot_lv | 32.15 | 0.8194 | 0.81 |
| ff_hot_hv | 32.85 | 0.9930 | 0.99 |

The whole block draws at most 32.85 uA, at ff_hot_hv, inside the plan's
own goal of 40 uA at every corner (122 uA before the drivers' long
channel). The outputs' common mode sits up to 18.5 mV above vcm
(ss_cold_lv), finding M5 of the fifth review, which the amplifier's
record and study report at every corner.

## 6. Weight of the block in ngspice

signoff loads the whole block for each of its benches at every corner and
for each mismatch sample, so one load and op of trimamp must stay light:
within 5 s and 500 MB resident on one core, at tt, in the kit's mode.
`make weight` (hoytrim/weight.py, templates/benches/weight.sp.j2) renders
the seven cell netlists, instantiates trimamp with a nodeset of every
amplifier node (60) from the sizer's operating point, runs one op under
/usr/bin/time -v, and proves the state as in section 5. Table 8 lists the
block's size and its weight.

| netlists | transistor instances (switch row, multiplexer) | wall time | CPU time | largest resident set |
|---|---|---|---|---|
| commit d4507f0 | 253 (80, 12) | 1.17 to 1.24 s | 1.16 to 1.24 s | 249 MB |
| commit 9405675 | 242 (80, 12) | 1.19 to 1.92 s | 1.18 to 1.91 s | 239 MB |
| commit 08e3829 | 2,802 (2,410, 242) | 10.05 s | 10.04 s | 2,342 MB |

The figures of commit d4507f0, the re-sized amplifier, are three runs of
`taskset -c 3 make weight`; those of commit 9405675 are three such runs and
the tt row of `make supply JOBS=3`; those of commit 08e3829 are one run of
the same bench on that commit's committed netlists and amplifier record.
All ran on 2026-12-25. Both targets are met. The kit's models
alone, with one resistor in place of the block, load in 0.21 s and 18 MB.
The test holds the resident set that /usr/bin/time reports against the
kernel's own count of the run's children within 5 %
(tests/test_weight.py). The wall time is not a gate of CI, because it
depends on the machine.
