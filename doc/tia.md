# Amplifier of trimamp

This note describes the fully differential amplifier of trimamp, how
hoytrim/tia.py sizes it, and the study bench that holds the sizer's
predictions against ngspice at the specification's 13 corners. The design
record is design/tia.json, written by `make size` from
design/tia.inputs.toml, the network's records (design/ladder.json,
design/switches.json) and the gm/ID tables ("gm/ID tables of nfet_01v8 and
pfet_01v8"). The cells are netlists/ota.spice, netlists/cmfb.spice and
netlists/trimamp.spice, rendered by hoytrim/netlist.py from
templates/cells/.

Every figure of this note was taken in the kit's own simulator mode
(`set ngbehavior=hsa`, as the kit's init file and signoff). Figures of
sections 5, 6, 8 and 9 come from `make study` and `make study-tc` on
2026-12-25 on the design of commit d4507f0; section 7 is an earlier run,
named there.

## 1. Circuit

The amplifier is a folded cascode with an NMOS input pair, a common-source
output stage on each side, Miller compensation from each output to its
first-stage node through Rz and Cc, and a CMFB that compares the output
common mode with vcm and steers part of each folding source.

- The input pair sits at vcm = vdd/2. An NMOS pair is used, because a PMOS
  pair needs about 1.0 V of |VGS| and does not fit 1.62 V.
- Each folding source is 10 PMOS instances. Three sit on the bias line
  pbias, and seven (0.7 of the current) on the CMFB's output cmc.
- The PMOS cascodes' gate is a PMOS diode whose source hangs Rpc below vdd.
  The diode is one instance at 1 uA, four times denser than the cascode's
  eight instances at 2 uA, so the folding sources see a VDS of I_b Rpc plus
  the difference of the two VSG. By the model card the resistor's drop
  falls with temperature and the VSG difference rises with it, so the
  folding sources' VDS stays between 0.17 and 0.25 V at every corner in
  both columns of R_U (design/tia.json). Rpc is 6 units of the network's
  res_xhigh_po (0.13 V at 1 uA at tt).
- The NMOS cascodes' gate is an NMOS diode whose source sits Rnc above vss,
  so that the sinks see a VDS of I_b Rnc. Rnc is 11 units (0.25 V at tt).
- The output transistor of a side is an NMOS driven by that side's
  first-stage node x. Its load is a PMOS source on pbias.
- The CMFB is two NMOS pairs, outp against vcm and outn against vcm. Each
  transistor has its own tail, and 10 units of res_xhigh_po join the
  sources of a pair, so that the pair's transconductance is cut to about a
  fifth without a DC drop. The drains on the output side share the PMOS
  diode cmc, those on the vcm side the diode cmr.
- Every mirror runs whole 5 um instances at 0.5 uA each, the tables' width.
  Every length is 1.4 or 2.8 um, off the kit's bin edges at 1 and 2 um. No
  subcircuit carries m=.

Table 1 lists the ports of the cells.

| cell | ports |
|---|---|
| ota | vgp vgn outp outn cmc ibias vdd vss |
| cmfb | outp outn vcm cmc ibias vdd vss |
| trimamp | inp inn outp outn vcm ibias b0 b1 b2 b3 b4 b5 b6 vdd vss |

In trimamp, side a's f chain ends on outn and side b's on outp, so that vgp
rising moves outn down. C_FB is a cap_mim_m3_1 across each f chain, from
vgp to outn and from vgn to outp.

Table 2 lists the device groups of design/tia.json. The currents are those
of tt.

| group | device | L (um) | instances | current (uA) |
|---|---|---|---|---|
| reference diode on ibias | nfet | 2.8 | 2 | 1 |
| sink of a bias branch (three branches) | nfet | 2.8 | 2 | 1 |
| PMOS diode and source of the bias lines | pfet | 1.4 | 2 | 1 |
| diode of the PMOS cascode gate | pfet | 2.8 | 1 | 1 |
| diode of the NMOS cascode gate | nfet | 2.8 | 2 | 1 |
| tail | nfet | 2.8 | 12 | 6 |
| input pair, each side | nfet | 1.4 | 8 | 3 |
| folding source on pbias, each side | pfet | 1.4 | 3 | 1.5 |
| folding source on cmc, each side | pfet | 1.4 | 7 | 3.5 |
| PMOS cascode, each side | pfet | 2.8 | 8 | 2 |
| NMOS cascode, each side | nfet | 2.8 | 4 | 2 |
| NMOS sink, each side | nfet | 2.8 | 4 | 2 |
| output transistor, each side | nfet | 1.4 | 8 | 7 |
| output current source, each side | pfet | 1.4 | 14 | 7 |
| CMFB tail, one a transistor (four) | nfet | 2.8 | 2 | 1 |
| CMFB pair transistor (four) | nfet | 1.4 | 2 | 1 |
| CMFB diode (two) | pfet | 1.4 | 4 | 2 |

Cc is a 35 x 35 um MiM square (2.45 pF) with Rz of 2 units (45 kOhm at tt),
and C_FB a 10 x 10 um square (0.2 pF). The supply current at tt is 32 uA
by the branch currents, ibias included, against the target of 34 uA.

## 2. Sizing

The sizer takes every transistor figure from the gm/ID tables' lookup and
runs no simulation of its own.

1. Branch currents, lengths and instance counts are inputs
   (design/tia.inputs.toml). A branch must be a whole number of 0.5 uA
   units, and the sum of the branches, ibias included, must not pass the
   supply target.
2. At every corner the sizer finds the node voltages from the tables: each
   diode's VGS at its current density, each bias branch's current at its
   mirror's own VDS and from it the drops across Rpc and Rnc, the folding
   node one cascode VSG above the cascode gate, the tail from vcm less the
   pair's VGS (with its body effect), the first-stage node from the output
   transistor's VGS. Every device must keep VDS - VDSAT >= 50 mV at every
   corner.
3. gm, gds, the substrate current's conductance gsub and the capacitances
   of every group come from the tables at its operating point. gsub is
   the derivative of the drain-to-bulk impact-ionization current in VDS.
   A cascode does not divide it down, so it loads the first-stage node x
   and the outputs directly.
4. The loop gains come from a small-signal model of one side with four
   nodes: the folding node fp (the folding sources', the pair's and gsub's
   conductance, the cascode's source capacitance), x behind the PMOS
   cascode, with the NMOS cascode's output conductance and every gsub at
   x, the node between Rz and Cc, and the output with 2 pF, its own
   conductance and the network's load. The network is the AC model of "AC
   model of the feedback network": every unit a section of R_U with half
   its body capacitance at each end, the switches as resistances, C_FB
   across the f chain, and on each virtual ground the route (0.3 pF), the
   input pair's gate and the leg switches' capacitance, which differs at
   the end codes (every leg's switch to vg on) and at D = 0 (only the
   half-LSB leg's). The DM loop gain is gm1 A(s) beta(s). The CM loop gain
   replaces gm1 beta(s) by the CMFB's transconductance into fp, with the
   pole of the diode cmc. Crossover and phase margin are read by the same
   code as the bench's probe (hoytrim/probe.py), from 0.1 Hz, below the
   dominant pole.
5. Every corner is taken twice, with R_U as ngspice runs the kit and with
   R_U by the model card's tc1 and tc2 (records corners and corners_card).
6. The sizer tries Cc from 10 to 40 um squares, Rz of 1 to 3 units and C_FB
   from 10 to 30 um squares, and keeps the least MiM area that meets every
   target at every corner in both columns: DC loop gain >= 86 dB, phase
   margin >= 60 deg in both loops at the 1.1 code and at D = 0, and
   | |G(2 kHz)| - G(DC) | <= 0.25 LSB at the 1.1 code. Two limits of its
   own model come on top. The predicted phase margin must pass the target
   by 9 deg, the largest error of the prediction found on the bench
   (section 6). Every loop must cross unity below 4 MHz: one candidate
   (Cc 30 um, Rz 2 units, C_FB 20 um) crossed at 9 to 11 MHz at D = 0 at
   the cold corners, where the model read 70 deg and the bench 37 to 46
   deg.
7. The record also gives every node of ota and cmfb at every corner (the
   nodeset of the benches, section 4) and the output common mode against
   vcm. The latter comes from the mirrors' currents at their own VDS: the
   steered sources must carry what the folding node needs beside the
   fixed share, the diode cmc then carries a current that differs from
   the two CMFB tails, and the degenerated pairs turn that difference into
   an offset of the output common mode.

The means of the re-sizing in the kit's mode, against the design of
commit 9405675, were these. In hsa the pfet bin of L 1 to 2 um at W 5 um
carries impact ionization, and the PMOS cascode at L 1 um put 1.2 nS of
gsub an instance on x at ff_hot_hv (0.1 uA/um, VDS 1.2 V). The pfet bins
of L 2 um and above have alpha0 = 1e-10, so at L 2.8 um the cascode's
gsub is 0.001 nS (the record at ff_hot_hv). Every length of the amplifier
moved off the bin edges to a table point (1.4 or 2.8 um). The longer
cascode needs more VSG, which left the cascode gate's sink with 25 mV of
margin at ss_cold_lv (-40 mV with R_U by the model card); the denser
cascode-gate diode and 6 units of Rpc give it 154 mV (123 mV by the model
card). The output stages carry 7 uA in place of 5 uA, which raises the
second stage's gain against the network's load by about 3 dB. The phase margin was first predicted 13 to 28 deg too high,
because the model had no folding node; with the eight cascode instances
at L 2.8 um, fp carries about 0.4 pF. The model now has it.

Design review E5 asks for about 99 dB of OTA gain where the network's
feedback factor is 0.23. The network's DC feedback factor at the 1.1 code
is 0.246 with the switches' R_on (hoytrim/network.py), so 86 dB of loop
gain needs 98.2 dB of loaded OTA gain. The sizer's figure is the loop gain
itself.

## 3. Predictions

Table 3 lists the sizer's figures (design/tia.json, `make size` on
2026-12-25). A pair of figures is R_U as installed / R_U by the model card;
the DM crossover is that of R_U as installed. The DC loop gain and the
crossover are those of the 1.1 code; the phase margins are the least of
the 1.1 code and D = 0.

| corner | DC loop gain (dB) | DM crossover (MHz) | PM DM (deg) | PM CM (deg) | output CM - vcm (mV) | least VDS - VDSAT (mV) |
|---|---|---|---|---|---|---|
| tt | 102.8 / 102.8 | 0.93 | 73.7 / 73.7 | 99.9 / 99.8 | +8.2 / +8.2 | 131 / 130 |
| tt_cold_lv | 105.3 / 107.0 | 1.15 | 74.5 / 76.0 | 102.9 / 106.0 | +14.6 / +16.2 | 120 / 120 |
| tt_cold_hv | 105.7 / 107.3 | 1.10 | 74.4 / 75.5 | 103.0 / 106.0 | +7.2 / +7.9 | 131 / 153 |
| tt_hot_lv | 96.4 / 93.0 | 0.73 | 73.3 / 73.0 | 96.1 / 91.1 | +8.2 / +7.6 | 131 / 102 |
| tt_hot_hv | 97.0 / 93.9 | 0.73 | 72.6 / 72.4 | 96.1 / 91.1 | +3.1 / +3.1 | 137 / 107 |
| ss_cold_lv | 107.7 / 109.0 | 1.15 | 71.4 / 73.3 | 105.5 / 108.5 | +16.6 / +18.9 | 106 / 106 |
| ss_cold_hv | 103.8 / 105.8 | 1.14 | 76.6 / 77.7 | 99.9 / 102.9 | +7.2 / +7.6 | 110 / 128 |
| ss_hot_lv | 94.8 / 89.8 | 0.73 | 71.3 / 71.4 | 92.6 / 88.0 | +8.2 / +7.6 | 110 / 87 |
| ss_hot_hv | 98.1 / 96.1 | 0.74 | 75.6 / 74.7 | 99.0 / 93.6 | +3.5 / +3.5 | 130 / 120 |
| ff_cold_lv | 102.8 / 104.8 | 1.16 | 76.4 / 77.5 | 99.9 / 102.9 | +12.9 / +14.0 | 104 / 121 |
| ff_cold_hv | 107.0 / 108.2 | 1.05 | 72.0 / 73.2 | 105.6 / 108.6 | +7.3 / +8.6 | 151 / 178 |
| ff_hot_lv | 95.9 / 94.4 | 0.74 | 75.6 / 74.7 | 99.0 / 93.7 | +8.2 / +7.5 | 108 / 116 |
| ff_hot_hv | 94.7 / 90.5 | 0.72 | 70.3 / 70.7 | 92.7 / 88.0 | +2.8 / +2.8 | 117 / 93 |

The DC loop gain is least at the hot corners, where gds rises and, by the
model card, R_U falls. The end-gain budget of the network takes the lesser
of the two columns' loop gains in place of its 86 dB target: 0.001649 at
ss_cold_lv (design/ladder.json).

## 4. Study bench

`make study` runs hoytrim/study.py at every corner of the specification
(templates/benches/tia_study.sp.j2), with .option klu, reltol 1e-6 and
vntol 1e-9. `make study-tc` runs the same with R_U by the model card
(section 8). One ngspice run a corner holds:

- the network as rnet (the schematic array, the switch row with its bit
  drivers and the sign multiplexer), the ota and cmfb netlists, C_FB, 2 pF on
  each output, ibias of 1 uA from vdd, and the inputs at vcm;
- a nodeset of every amplifier node, 62 of them (every node of ota and
  cmfb, the resistor chains' inner nodes included, the outputs and the
  virtual grounds), from the sizer's operating point at the corner;
- the probe of hoytrim/probe.py between the amplifier's outputs (oap, oan)
  and the loads (outp, outn): a 0 V source in series and a current source
  into the load side of each output. Four AC sweeps (0.1 Hz to 100 MHz,
  20 points a decade), a voltage and a current injection for each of the
  DM and CM loops, are combined by Middlebrook's double injection,
  T = (Tv Ti - 1) / (Tv + Ti + 2);
- for each of the codes 1.1 (b6 = 0, magnitude 63), 0.9 (b6 = 1, magnitude
  63) and D = 0 (b6 = 0, magnitude 0): the operating point with the
  current, gm, gds, VGS, VDS and VDSAT of the first instance of every
  device group, every amplifier node, the supply current drawn from vdd
  (ibias included), the four probe sweeps, and the differential gain at
  1 Hz and at 2 kHz with the inputs driven by +-0.5 V of AC.

Each code's operating point must prove its state (hoytrim/checks/state.py):
every amplifier node within the rails by 50 mV, and the supply current
within a factor of two of the sizer's 32 uA. Otherwise the corner is
refused with the node or the current that failed. The fifth review found a
bare op of the block at tt at outp -0.95 V, vgn 2.57 V and 10.6 mA into vdd
("hoytrim: design review", finding M2). The same bare op of the block of
commit ef9ebaa and of the lighter block of commit 9405675, with KLU and
with the sparse solver, with and without noopiter, ended in the block's
state at tt in this tree, so the case of the tests
(tests/cases/state/bare_op_tt.log) holds the review's figures, typed in
ngspice's print form, and says so.

The 2 kHz figure is the specification's reading, the size of
|G(2 kHz)| - G(DC) in the part's own LSB, (G(1.1 code) - G(0.9 code)) / 127.
The complex error |G(2 kHz) - G(DC)| is printed beside it (design review
T3). G(DC) is the AC gain at 1 Hz. The output common mode is the mean of
outp and outn less vcm.

Three more runs a corner check the start-up (design review T2). Each starts
a 2 ms transient from the amplifier's 18 nodes (outputs, virtual grounds,
cmc, ibias and the ota's inner nodes) at vss, then at vdd, with every other
node at 0 V (uic), and a third ramps the supply from 0 V in 100 us and holds
it for 2 ms. hoytrim/checks/startup.py compares the last points. Two states
that differ by more than 10 mV at any of the 18 nodes are a second DC
state, and the corner is refused. An op from rail guesses (.nodeset) left
Newton's iterations for gmin stepping at tt, where the guess is lost, so
the states are settled by a transient.

## 5. Results at the 13 corners

Table 4 lists the study's figures (`make study`, 2026-12-25, the figures
kept in tests/cases/tia_study.json). The loop figures are those of the DM
and CM loops by the probe. The least DC loop gain, the least CM phase
margin and the largest 2 kHz reading and complex error are taken over the
three codes.

| corner | least DC loop gain (dB) | PM DM, 1.1 code (deg) | PM DM, D = 0 (deg) | DM crossover, D = 0 (MHz) | least PM CM (deg) | 2 kHz (LSB) | complex error (LSB) | gain, 1.1 code | gain, 0.9 code | supply (uA) | output CM - vcm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 104.8 | 71.9 | 91.7 | 1.12 | 99.5 | 0.0014 | 1.75 | 1.100031 | 0.899945 | 31.85 | +9.2 |
| tt_cold_lv | 106.9 | 73.6 | 91.2 | 1.43 | 101.7 | 0.0013 | 1.48 | 1.099978 | 0.899993 | 30.69 | +16.2 |
| tt_cold_hv | 107.8 | 72.8 | 93.8 | 1.41 | 102.3 | 0.0006 | 1.51 | 1.100038 | 0.899943 | 31.81 | +8.0 |
| tt_hot_lv | 98.6 | 71.3 | 89.1 | 0.84 | 96.0 | 0.0024 | 2.15 | 1.100020 | 0.899940 | 32.05 | +9.3 |
| tt_hot_hv | 99.6 | 70.7 | 89.8 | 0.86 | 96.4 | 0.0019 | 2.12 | 1.100032 | 0.899937 | 32.78 | +3.5 |
| ss_cold_lv | 109.3 | 75.2 | 91.9 | 1.42 | 105.6 | 0.0011 | 1.64 | 1.099927 | 0.900044 | 30.59 | +18.5 |
| ss_cold_hv | 105.9 | 69.6 | 89.5 | 1.50 | 97.2 | 0.0009 | 1.30 | 1.100032 | 0.899946 | 31.68 | +7.7 |
| ss_hot_lv | 97.0 | 73.1 | 87.9 | 0.73 | 94.3 | 0.0024 | 2.38 | 1.100008 | 0.899946 | 31.94 | +9.1 |
| ss_hot_hv | 100.6 | 68.4 | 90.1 | 1.00 | 97.4 | 0.0017 | 1.90 | 1.100033 | 0.899939 | 32.71 | +4.1 |
| ff_cold_lv | 104.5 | 70.7 | 88.6 | 1.50 | 96.7 | 0.0009 | 1.30 | 1.100003 | 0.899966 | 30.79 | +14.1 |
| ff_cold_hv | 109.0 | 75.9 | 97.5 | 1.33 | 106.1 | 0.0015 | 1.75 | 1.100040 | 0.899942 | 31.95 | +8.4 |
| ff_hot_lv | 98.0 | 69.0 | 89.9 | 0.98 | 97.1 | 0.0017 | 1.92 | 1.100023 | 0.899935 | 32.15 | +9.4 |
| ff_hot_hv | 97.6 | 72.9 | 89.0 | 0.74 | 94.9 | 0.0025 | 2.35 | 1.100028 | 0.899934 | 32.85 | +3.0 |

- Every target of the sizer holds at every corner: DC loop gain 97.0 dB or
  more (target 86 dB), phase margin 68.4 deg or more in the DM loop (the
  0.9 code at ss_hot_hv) and 94.3 deg or more in the CM loop (target
  60 deg), and the 2 kHz reading at most 0.0025 LSB (target 0.25 LSB).
- The supply current is 31.85 uA at tt against the target of 34 uA, and at
  most 32.85 uA at the 13 corners (ff_hot_hv), inside the plan's own goal
  of 40 uA at every corner.
- The output common mode sits above vcm at every corner, by 18.5 mV at
  ss_cold_lv and 3.0 mV at ff_hot_hv (design review M5). No row of the
  specification bounds it; it costs the outputs that much of their swing
  at the low supply.
- The complex error |G(2 kHz) - G(DC)| is 1.3 to 2.4 LSB.
- The end gains lie within 0.00008 of 1.1 and within 0.00007 of 0.9 at
  every corner, on the schematic network without mismatch.

## 6. Predictions against the bench

Table 5 sets the sizer's figures of the 1.1 code beside the bench's, with
R_U as installed (the study's own table, `make study`, 2026-12-25).

| corner | DC loop gain, predicted / bench (dB) | DM crossover, predicted / bench (MHz) | PM DM, predicted / bench (deg) | CM crossover, predicted / bench (MHz) | PM CM, predicted / bench (deg) | output CM - vcm, predicted / bench (mV) |
|---|---|---|---|---|---|---|
| tt | 102.8 / 104.8 | 0.93 / 0.88 | 73.7 / 71.9 | 0.73 / 0.61 | 99.9 / 99.5 | +8.2 / +9.2 |
| tt_cold_lv | 105.3 / 106.9 | 1.15 / 1.08 | 74.5 / 73.6 | 0.78 / 0.65 | 102.9 / 101.7 | +14.6 / +16.2 |
| tt_cold_hv | 105.7 / 107.8 | 1.10 / 1.03 | 74.4 / 72.8 | 0.78 / 0.65 | 103.0 / 102.3 | +7.2 / +8.0 |
| tt_hot_lv | 96.4 / 98.6 | 0.73 / 0.70 | 73.3 / 71.3 | 0.65 / 0.55 | 96.1 / 96.0 | +8.2 / +9.3 |
| tt_hot_hv | 97.0 / 99.6 | 0.73 / 0.71 | 72.6 / 70.7 | 0.65 / 0.56 | 96.1 / 96.4 | +3.1 / +3.5 |
| ss_cold_lv | 107.7 / 109.3 | 1.15 / 1.01 | 71.4 / 75.2 | 0.72 / 0.53 | 105.5 / 105.7 | +16.6 / +18.5 |
| ss_cold_hv | 103.8 / 105.9 | 1.14 / 1.16 | 76.6 / 69.6 | 0.86 / 0.81 | 99.9 / 97.2 | +7.2 / +7.7 |
| ss_hot_lv | 94.8 / 97.0 | 0.73 / 0.64 | 71.3 / 73.1 | 0.70 / 0.53 | 92.6 / 94.3 | +8.2 / +9.1 |
| ss_hot_hv | 98.1 / 100.6 | 0.74 / 0.77 | 75.6 / 68.4 | 0.61 / 0.59 | 99.0 / 97.4 | +3.5 / +4.1 |
| ff_cold_lv | 102.8 / 104.5 | 1.16 / 1.18 | 76.4 / 70.7 | 0.86 / 0.80 | 99.9 / 96.7 | +12.9 / +14.1 |
| ff_cold_hv | 107.0 / 109.0 | 1.05 / 0.93 | 72.0 / 75.9 | 0.72 / 0.54 | 105.6 / 106.1 | +7.3 / +8.4 |
| ff_hot_lv | 95.9 / 98.0 | 0.74 / 0.77 | 75.6 / 69.0 | 0.60 / 0.58 | 99.0 / 97.1 | +8.2 / +9.4 |
| ff_hot_hv | 94.7 / 97.6 | 0.72 / 0.65 | 70.3 / 72.9 | 0.70 / 0.55 | 92.7 / 94.9 | +2.8 / +3.0 |

- The DC loop gain is predicted 1.6 to 2.9 dB low at every corner, so the
  prediction is the safe side of the bench. Worked by hand from the
  record's gm, gds and gsub, the loop gain at ff_hot_hv is 94.7 dB against
  the bench's 97.6 dB (tests/test_tia.py). At the hot corners the bench's
  folding sources and sinks carry up to 6 % less gds than the prediction
  at the same VDS.
- The DM crossover lies within 12.1 % of the prediction and the DM phase
  margin within 7.3 deg (ss_hot_hv, predicted high). With R_U by the
  model card the largest DM phase-margin error is 9.0 deg at ss_cold_hv,
  which the sizer's allowance of 9 deg covers.
- The bench's CM crossover lies 26.2 % below the prediction at ss_cold_lv
  and 25.8 % at ff_cold_hv, past the plan's own check of 25 % (section 4
  of "hoytrim: architecture"); 26.0 and 25.8 % by the model card. The
  model's CM path leaves out the PMOS cascode's current gain and the cmc
  node's other capacitances. The CM phase margin lies within 3.2 deg.
- The output common mode is predicted 0.2 to 1.9 mV below the bench at
  every corner, with the same sign.
- Every device group's current and gm at the 1.1 code lie within 6.7 % of
  the prediction at every corner in both columns (largest: the CMFB tail
  at ss_cold_lv).

tests/test_tia.py holds the currents and gm within 25 % and the loops
within 25 % and 10 deg at all 13 corners in both columns (the CM crossover
at ss_cold_lv and ff_cold_hv as listed misses), the DC loop gain by hand
within 0.5 dB of the record and within 3 dB of the bench at tt and
ff_hot_hv, the output common mode at ss_cold_lv within 5 mV, and the
Miller estimate of the crossover, gm1 |beta(f)| / (2 pi f Cc) = 1, within
30 % of the bench at tt.

## 7. Chains' capacitance (design review E3)

Table 7 sets the sizer's DM loop at tt, 1.1 code, with the chains as
distributed lines and with their capacitance left out, beside the bench on
the schematic array (Table 4) and on the array extracted by signoff with
its wire resistance and capacitance (`python -m hoytrim.study --corners tt
--no-startup --array build/signoff/trimamp/netlists/rarray.spice`, the
study code of commit 1b2df39, 2026-12-25).

| DM loop at tt | crossover (MHz) | phase margin (deg) |
|---|---|---|
| predicted, chains as distributed lines | 2.36 | 77.9 |
| predicted, chains' capacitance left out | 3.22 | 81.2 |
| bench, schematic array | 2.00 | 73.5 |
| bench, extracted array | 1.89 | 72.4 |

The prediction with the distributed chains lies 5.5 deg above the bench on
the extracted array, inside the plan's 10 deg. Leaving the chains'
capacitance out moves the prediction by 3.3 deg and 36 % of crossover, and
puts it 8.8 deg above the extracted bench. The extracted array lowers the
phase margin by 1.1 deg against the schematic one. At the same run the DC
loop gain (97.2 dB), the CM loop (77.5 deg) and the supply current
(27.9 uA) equal the schematic's within 0.6 deg and 0.1 uA.
At ss_hot_lv and ff_hot_hv the prediction with the chains left out is 6.8
and 7.0 deg higher than with them (a run of the sizer's model, not kept).
This section ran on the design of commit acb80fb in ngspice's default mode
and was not run again.

## 8. Resistor temperature (design review T1)

In ngspice the kit's res_xhigh_po is flat over temperature, so signoff's
hot and cold corners see R_U at its 27 C value. `make study-tc` runs the
13 corners again with every resistor unit of the array and of the
amplifier (Rpc, Rnc, Rz and the CMFB's degeneration) drawn at the length
whose body resistance is the model card's at that temperature
(hoytrim/network.py, tc_length): R_U is about 17 % higher at -40 C and
22 % lower at 125 C, and 0.5 % lower at 27 C, 2 C above the card's tnom.
The body capacitance scales with that length as well, by the same ratio,
which the real unit does not do. The sizer sizes against both columns.

Table 8 lists both columns, least or largest over the three codes (kit as
installed from tests/cases/tia_study.json, model card from
tests/cases/tia_study_tc.json; `make study` and `make study-tc`,
2026-12-25).

| corner | DC loop gain, kit / card (dB) | PM DM, kit / card (deg) | PM CM, kit / card (deg) | 2 kHz, kit / card (LSB) | output CM - vcm, kit / card (mV) | supply, kit / card (uA) |
|---|---|---|---|---|---|---|
| tt | 104.8 / 104.8 | 71.9 / 71.9 | 99.5 / 99.4 | 0.0014 / 0.0015 | +9.2 / +9.2 | 31.85 / 31.85 |
| tt_cold_lv | 106.9 / 108.5 | 73.6 / 72.8 | 101.7 / 105.0 | 0.0013 / 0.0013 | +16.2 / +18.1 | 30.69 / 30.71 |
| tt_cold_hv | 107.8 / 109.3 | 72.8 / 71.7 | 102.3 / 105.4 | 0.0006 / 0.0012 | +8.0 / +9.0 | 31.81 / 31.84 |
| tt_hot_lv | 98.6 / 95.2 | 71.3 / 73.0 | 96.0 / 90.9 | 0.0024 / 0.0018 | +9.3 / +8.3 | 32.05 / 32.02 |
| tt_hot_hv | 99.6 / 96.6 | 70.7 / 72.5 | 96.4 / 91.3 | 0.0019 / 0.0019 | +3.5 / +3.4 | 32.78 / 32.75 |
| ss_cold_lv | 109.3 / 110.5 | 75.2 / 74.4 | 105.6 / 108.8 | 0.0011 / 0.0010 | +18.5 / +21.2 | 30.59 / 30.61 |
| ss_cold_hv | 105.9 / 107.7 | 69.6 / 68.7 | 97.2 / 100.5 | 0.0009 / 0.0009 | +7.7 / +8.4 | 31.68 / 31.70 |
| ss_hot_lv | 97.0 / 92.6 | 73.1 / 74.8 | 94.3 / 89.6 | 0.0024 / 0.0025 | +9.1 / +8.2 | 31.94 / 31.91 |
| ss_hot_hv | 100.6 / 98.8 | 68.4 / 70.0 | 97.4 / 91.7 | 0.0017 / 0.0012 | +4.1 / +3.9 | 32.71 / 32.68 |
| ff_cold_lv | 104.5 / 106.4 | 70.7 / 69.9 | 96.7 / 100.1 | 0.0009 / 0.0009 | +14.1 / +15.5 | 30.79 / 30.80 |
| ff_cold_hv | 109.0 / 110.1 | 75.9 / 74.6 | 106.1 / 109.2 | 0.0015 / 0.0020 | +8.4 / +9.8 | 31.95 / 31.97 |
| ff_hot_lv | 98.0 / 96.8 | 69.0 / 70.6 | 97.1 / 91.4 | 0.0017 / 0.0017 | +9.4 / +8.3 | 32.15 / 32.12 |
| ff_hot_hv | 97.6 / 93.7 | 72.9 / 74.7 | 94.9 / 90.2 | 0.0025 / 0.0025 | +3.0 / +3.0 | 32.85 / 32.82 |

- Every target holds in both columns. The least DC loop gain by the model
  card is 92.6 dB at ss_hot_lv, against 97.0 dB with R_U as installed.
- At 125 C the lower R_U loads the outputs harder and shrinks the drops
  across Rpc and Rnc. The cascode gate's denser diode keeps the folding
  sources' VDS, and the loop gain drops by up to 4.4 dB (ss_hot_lv).
- The phase margins stay 68.7 deg or more in the DM loop and 89.6 deg or
  more in the CM loop, and the 2 kHz reading at most 0.0025 LSB.

## 9. Start-up (design review T2)

The start-up runs of `make study` (2026-12-25) give one state at all 13
corners: the low, high and ramp states agree within the check's tolerance
of 10 mV at every one of the 18 nodes.

The transients from a rail start with uic. ngspice's first step after uic
is a tenth of the print step, and with a print step of 2 us the state from
vss at tt ended with the virtual grounds at 2.3 V on a 1.8 V supply, held
for the whole 2 ms, on this design and on that of commit 9405675 (which
was not run through the study in the kit's mode before). An op started
from that point fell back into the block's state, so it is no DC state.
The transients now take a print step of 20 ns with a largest step of 2 us
(hoytrim/checks/startup.py), and the state from vss settles to the block's
state at every corner.

A first set of these runs with Gear integration ended the supply ramp at
ss_cold_lv with outn at 2.49 V on a supply of 1.62 V, which no DC state can
hold, and the check refused the corner. The same deck in trapezoidal steps
ended at outn 0.826 V, the state from both rails. The study therefore runs
the default integration.

The plan asks that a CMFB steered share that latches, if found, be kept as
a case that must be refused. One probe was run on the design of commit
acb80fb: 3 of 10 folding instances on the CMFB (0.3, the share of the
review's case) at ss_cold_lv, the review's corner. It gave one state, so
no such case is kept. The probe is not a sweep of the share.

## 10. What was not run

- The study runs the schematic array, except the one run of section 7 on
  the extracted array at tt. The top's route capacitance is not in the
  bench until the top is laid out.
- No mismatch was simulated. The input offset, known to miss the 5 mV
  stretch row at tt, and the own rows of both end gains over 40 samples
  wait for the mc bench.
- signoff's decks loop, hf and iq, which sign off the rows pm_dm, pm_cm,
  gain_2k and supply_current on the whole block, are not written. The
  ota, cmfb and trimamp cells have no layout.
- The sizer holds fixed branch currents, lengths and instance counts from
  its inputs and searches only the compensation.
- The shortest bench was not run at the crossings of the specification's
  ranges beyond the locked corners.
