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

Figures of sections 4 to 9 come from the runs named in each section. The
design of those runs is that of commit acb80fb (design/tia.json has not
changed since).

## 1. Circuit

The amplifier is a folded cascode with an NMOS input pair, a common-source
output stage on each side, Miller compensation from each output to its
first-stage node through Rz and Cc, and a CMFB that compares the output
common mode with vcm and steers part of each folding source.

- The input pair sits at vcm = vdd/2. An NMOS pair is used, because a PMOS
  pair needs about 1.0 V of |VGS| and does not fit 1.62 V.
- Each folding source is 10 PMOS instances. Three sit on the bias line
  pbias, and seven (0.7 of the current) on the CMFB's output cmc.
- The PMOS cascodes' gate is a PMOS diode whose source hangs Rpc below vdd,
  so that the folding sources see a VDS of I_b Rpc. The NMOS cascodes' gate
  is an NMOS diode whose source sits Rnc above vss, so that the sinks see a
  VDS of I_b Rnc. Rpc and Rnc are 11 units of the network's res_xhigh_po
  unit each (0.25 V at 1 uA at tt).
- The output transistor of a side is an NMOS driven by that side's
  first-stage node x. Its load is a PMOS source on pbias.
- The CMFB is two NMOS pairs, outp against vcm and outn against vcm. Each
  transistor has its own tail, and 10 units of res_xhigh_po join the
  sources of a pair, so that the pair's transconductance is cut to about a
  fifth without a DC drop. The drains on the output side share the PMOS
  diode cmc, those on the vcm side the diode cmr.
- Every mirror runs whole 5 um instances at 0.5 uA each, the tables' width.
  No subcircuit carries m=.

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
| reference diode on ibias | nfet | 2 | 2 | 1 |
| sink of a bias branch (three branches) | nfet | 2 | 2 | 1 |
| PMOS diode and source of the bias lines | pfet | 1 | 2 | 1 |
| diode of the PMOS cascode gate | pfet | 1 | 2 | 1 |
| diode of the NMOS cascode gate | nfet | 2 | 2 | 1 |
| tail | nfet | 2 | 12 | 6 |
| input pair, each side | nfet | 1 | 8 | 3 |
| folding source on pbias, each side | pfet | 1 | 3 | 1.5 |
| folding source on cmc, each side | pfet | 1 | 7 | 3.5 |
| PMOS cascode, each side | pfet | 1 | 4 | 2 |
| NMOS cascode, each side | nfet | 2 | 4 | 2 |
| NMOS sink, each side | nfet | 2 | 4 | 2 |
| output transistor, each side | nfet | 1 | 10 | 5 |
| output current source, each side | pfet | 1 | 10 | 5 |
| CMFB tail, one a transistor (four) | nfet | 2 | 2 | 1 |
| CMFB pair transistor (four) | nfet | 1 | 2 | 1 |
| CMFB diode (two) | pfet | 1 | 4 | 2 |

Cc is a 20 x 20 um MiM square (0.8 pF) with Rz of 2 units (45 kOhm at tt),
and C_FB a 25 x 25 um square (1.25 pF). The supply current at tt is 28 uA
by the branch currents, ibias included, against the target of 34 uA.

## 2. Sizing

The sizer takes every transistor figure from the gm/ID tables' lookup and
runs no simulation of its own.

1. Branch currents, lengths and instance counts are inputs
   (design/tia.inputs.toml). A branch must be a whole number of 0.5 uA
   units, and the sum of the branches, ibias included, must not pass the
   supply target.
2. At every corner the sizer finds the node voltages from the tables: each
   diode's VGS at its current density, the cascode gates from I_b Rpc and
   I_b Rnc, the tail from vcm less the pair's VGS (with its body effect),
   the first-stage node from the output transistor's VGS. R_U is the
   kit's as ngspice runs it. Every device must keep VDS - VDSAT >= 50 mV
   at every corner.
3. gm, gds and the capacitances of every group come from the tables at its
   operating point. The first-stage node's conductance is that of the two
   cascoded branches, gds_c (gds_below) / gm_c on each.
4. The loop gains come from a small-signal model: node x with its
   conductance and the output transistor's gate, Rz and Cc to the output,
   and the output with 2 pF, its own conductance and the network's load.
   The network is the AC model of "AC model of the feedback network": every
   unit a section of R_U with half its body capacitance at each end, the
   switches as resistances, C_FB across the f chain, and on each virtual
   ground the route (0.3 pF), the input pair's gate and the leg switches'
   capacitance. The DM loop gain is gm1 A(s) beta(s). The CM loop gain
   replaces gm1 beta(s) by the CMFB's transconductance into x, with the pole
   of the diode cmc. Crossover and phase margin are read by the same code
   as the bench's probe (hoytrim/probe.py).
5. The sizer tries Cc from 10 to 40 um squares, Rz of 1 or 2 units and
   C_FB from 10 to 30 um squares, and keeps the least MiM area that meets
   every target at every corner: DC loop gain >= 86 dB, phase margin
   >= 60 deg in both loops, and | |G(2 kHz)| - G(DC) | <= 0.25 LSB at the
   1.1 code.

The leg switches' capacitance was first left out. The sizer then chose a
15 um C_FB and predicted 78.8 deg of DM phase margin at tt, where one run
of the study bench at tt read 46.2 deg (that design was not committed,
and its run is not kept). With every leg's
switch to vg on at the end codes, the tables give 3.4 pF on each virtual
ground at tt, against 0.3 pF of route. The sizer now counts it, and chose a
larger C_FB.

Design review E5 asks for about 99 dB of OTA gain where the network's
feedback factor is 0.23. The network's DC feedback factor at the 1.1 code
is 0.246 with the switches' R_on (hoytrim/network.py), so 86 dB of loop
gain needs 98.2 dB of loaded OTA gain. The sizer's figure is the loop gain
itself.

## 3. Predictions

Table 3 lists the sizer's figures of the 1.1 code (design/tia.json, `make
size` on 2026-12-25, with the gm/ID tables in the kit's own mode and the
switch row sized by simulation). The sizer does not yet take the tables'
substrate conductance (gsub) at its nodes, so its loop gain at the ff
corners is the channel's alone (section 4).

| corner | DC loop gain (dB) | DM crossover (MHz) | PM DM (deg) | CM crossover (MHz) | PM CM (deg) | least VDS - VDSAT (mV) |
|---|---|---|---|---|---|---|
| tt | 95.3 | 2.22 | 75.0 | 2.06 | 76.2 | 175 |
| tt_cold_lv | 97.9 | 2.82 | 81.4 | 2.24 | 80.5 | 127 |
| tt_cold_hv | 98.1 | 2.67 | 80.7 | 2.24 | 80.4 | 187 |
| tt_hot_lv | 89.0 | 1.74 | 68.0 | 1.81 | 70.8 | 141 |
| tt_hot_hv | 89.6 | 1.72 | 67.3 | 1.81 | 70.7 | 139 |
| ss_cold_lv | 100.1 | 2.78 | 85.9 | 2.07 | 83.9 | 95 |
| ss_cold_hv | 96.5 | 2.85 | 77.2 | 2.43 | 76.2 | 150 |
| ss_hot_lv | 87.6 | 1.70 | 62.8 | 1.92 | 66.5 | 121 |
| ss_hot_hv | 91.0 | 1.83 | 73.2 | 1.72 | 74.8 | 119 |
| ff_cold_lv | 95.6 | 2.87 | 77.0 | 2.43 | 76.3 | 141 |
| ff_cold_hv | 99.2 | 2.50 | 84.2 | 2.07 | 83.9 | 224 |
| ff_hot_lv | 87.5 | 1.81 | 72.8 | 1.71 | 74.6 | 87 |
| ff_hot_hv | 87.2 | 1.66 | 61.6 | 1.93 | 66.3 | 122 |

The DC loop gain is least at the hot corners, where gds rises. The end-gain
budget of the network takes these loop gains in place of its 86 dB target
(section 8).

## 4. Study bench

`make study` runs hoytrim/study.py at every corner of the specification
(templates/benches/tia_study.sp.j2). One ngspice run a corner holds:

- the network as rnet (the schematic array, the switch row with its bit
  drivers and the sign multiplexer), the ota and cmfb netlists, C_FB, 2 pF on
  each output, ibias of 1 uA from vdd, and the inputs at vcm;
- the probe of hoytrim/probe.py between the amplifier's outputs (oap, oan)
  and the loads (outp, outn): a 0 V source in series and a current source
  into the load side of each output. Four AC sweeps (10 Hz to 100 MHz,
  20 points a decade), a voltage and a current injection for each of the
  DM and CM loops, are combined by Middlebrook's double injection,
  T = (Tv Ti - 1) / (Tv + Ti + 2);
- for each of the codes 1.1 (b6 = 0, magnitude 63), 0.9 (b6 = 1, magnitude
  63) and D = 0 (b6 = 0, magnitude 0): the operating point with the
  current, gm, gds, VGS, VDS and VDSAT of the first instance of every
  device group, the supply current drawn from vdd (ibias included), the
  four probe sweeps, and the differential gain at 1 Hz and at 2 kHz with
  the inputs driven by +-0.5 V of AC.

The 2 kHz figure is the specification's reading, the size of
|G(2 kHz)| - G(DC) in the part's own LSB, (G(1.1 code) - G(0.9 code)) / 127.
The complex error |G(2 kHz) - G(DC)| is printed beside it (design review
T3). G(DC) is the AC gain at 1 Hz.

Three more runs a corner check the start-up (design review T2). Each starts
a 2 ms transient from the amplifier's 18 nodes (outputs, virtual grounds,
cmc, ibias and the ota's inner nodes) at vss, then at vdd, with every other
node at 0 V (uic), and a third ramps the supply from 0 V in 100 us and holds
it for 2 ms. hoytrim/checks/startup.py compares the last points. Two states
that differ by more than 10 mV at any of the 18 nodes are a second DC
state, and the corner is refused. An op from rail guesses (.nodeset) left
Newton's iterations for gmin stepping at tt, where the guess is lost, so
the states are settled by a transient. These transients use Gear
integration, because with trapezoidal steps three corners stopped on
"timestep too small".

Every run now reads the kit in the kit's own mode, `set ngbehavior=hsa`
and `set ng_nomodcheck` in the run's .spiceinit, as the kit's ngspice init
file and signoff do. The figures of sections 5 to 9 were made before that
change, in ngspice's default mode, which takes the lower of two bins where
a device sits on a bin edge (W 5 um, L 1 or 2 um), while hsa takes the
upper. The upper pfet bin carries impact-ionization current, which the
cascoded first stage does not divide down: in the kit's mode the landed
amplifier reads 81.9 dB of DC loop gain at ff_hot_hv (CM 79.6 dB), under
the 86 dB target, and tt reads the same in both modes ("hoytrim: design
review", fifth review, finding M1). The amplifier is re-sized and the
study re-run in the kit's mode next (pending row hoytrim:tia:sizer).

## 5. Results at the 13 corners

Table 4 lists the study's figures (`make study`, 2026-12-25, the design of
commit acb80fb and the study code of commit 1b2df39; the figures are kept in
tests/cases/tia_study.json). The loop figures are those of the DM and CM
loops by the probe. The 0.9 code gives the same phase margins as the 1.1
code, because every leg's switch sits on the virtual ground at both. The
least DC loop gain and CM phase margin are taken over the three codes.

| corner | least DC loop gain (dB) | PM DM, 1.1 code (deg) | PM DM, D = 0 (deg) | least PM CM (deg) | 2 kHz (LSB) | complex error (LSB) | gain, 1.1 code | gain, 0.9 code | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97.2 | 73.5 | 83.3 | 78.1 | 0.0007 | 2.08 | 1.100025 | 0.899935 | 27.9 |
| tt_cold_lv | 98.8 | 77.9 | 81.7 | 80.9 | 0.0016 | 2.00 | 1.099988 | 0.899968 | 26.5 |
| tt_cold_hv | 100.0 | 78.6 | 82.8 | 82.5 | 0.0009 | 2.00 | 1.100034 | 0.899937 | 27.7 |
| tt_hot_lv | 91.0 | 67.0 | 80.8 | 72.7 | 0.0003 | 2.21 | 1.100002 | 0.899919 | 35.2 |
| tt_hot_hv | 91.9 | 67.4 | 81.7 | 73.5 | 0.0010 | 2.19 | 1.100016 | 0.899921 | 40.6 |
| ss_cold_lv | 100.7 | 86.3 | 82.9 | 88.2 | 0.0019 | 2.50 | 1.099931 | 0.900029 | 26.4 |
| ss_cold_hv | 98.4 | 69.4 | 77.4 | 73.5 | 0.0008 | 1.56 | 1.100029 | 0.899937 | 27.6 |
| ss_hot_lv | 89.8 | 67.1 | 82.2 | 71.9 | 0.0009 | 2.24 | 1.099989 | 0.899920 | 29.0 |
| ss_hot_hv | 92.3 | 66.5 | 77.7 | 73.1 | 0.0005 | 2.14 | 1.100017 | 0.899923 | 30.5 |
| ff_cold_lv | 96.8 | 68.8 | 76.1 | 72.1 | 0.0008 | 1.57 | 1.100004 | 0.899946 | 26.6 |
| ff_cold_hv | 101.0 | 87.8 | 80.5 | 89.9 | 0.0018 | 2.52 | 1.100037 | 0.899938 | 27.9 |
| ff_hot_lv | 89.0 | 65.8 | 76.7 | 72.1 | 0.0005 | 2.15 | 1.099995 | 0.899909 | 75.4 |
| ff_hot_hv | 90.4 | 67.6 | 84.0 | 72.8 | 0.0009 | 2.21 | 1.100009 | 0.899916 | 122.2 |

- Every target of the sizer holds at every corner: DC loop gain 89.0 dB or
  more (target 86 dB), phase margin 65.8 deg or more in the DM loop and
  71.9 deg or more in the CM loop (target 60 deg), and the 2 kHz reading
  at most 0.0019 LSB (target 0.25 LSB).
- The supply current at tt is 27.9 uA against the target of 34 uA. At the
  hot corners the switch row's bit drivers, then at L 0.15 um, drew the
  rest: with the amplifier left out, rnet alone drew 95 uA from vdd at
  ff_hot_hv with all bits at 1 (one run with ngbehavior=hs, not kept). The
  drivers are now at L 0.35 um, and the whole block draws at most
  28.95 uA at the 13 corners ("Switches and sign multiplexer of trimamp",
  section 5). The specification states the supply current at tt, 27 C
  only.
- The complex error |G(2 kHz) - G(DC)| is 1.6 to 2.5 LSB. The C_FB pole,
  near 1 MHz with 1.25 pF across 135 kOhm, sets it.
- The end gains lie within 0.00007 of 1.1 and within 0.00009 of 0.9 at
  every corner, on the schematic network without mismatch.

## 6. Predictions against the bench

Table 5 sets the sizer's loop figures of the 1.1 code, from its record
of commit 08e3829 (made with the default mode's gm/ID tables and the
earlier switch row), beside the bench's (Table 4 and
tests/cases/tia_study.json), which ran on the same design. The error is the bench's
figure over the prediction, less 1, where a percentage is given.

| corner | DC loop gain, predicted / bench (dB) | DM crossover, predicted / bench (MHz) | PM DM, predicted / bench (deg) | CM crossover, predicted / bench (MHz) | PM CM, predicted / bench (deg) |
|---|---|---|---|---|---|
| tt | 95.4 / 97.2 | 2.36 / 2.00 | 77.9 / 73.5 | 2.02 / 1.70 | 74.1 / 78.1 |
| tt_cold_lv | 97.9 / 98.8 | 3.15 / 2.59 | 83.5 / 77.9 | 2.20 / 1.80 | 78.5 / 80.9 |
| tt_cold_hv | 98.1 / 100.0 | 2.93 / 2.44 | 82.9 / 78.6 | 2.20 / 1.84 | 78.3 / 82.5 |
| tt_hot_lv | 89.0 / 91.0 | 1.78 / 1.54 | 71.3 / 67.0 | 1.77 / 1.51 | 68.8 / 72.7 |
| tt_hot_hv | 89.6 / 91.9 | 1.75 / 1.54 | 70.5 / 67.4 | 1.78 / 1.55 | 68.6 / 73.5 |
| ss_cold_lv | 99.9 / 100.7 | 3.28 / 2.67 | 88.3 / 86.3 | 2.04 / 1.52 | 82.0 / 88.2 |
| ss_cold_hv | 96.4 / 98.4 | 3.03 / 2.53 | 78.7 / 69.4 | 2.39 / 2.21 | 74.1 / 73.5 |
| ss_hot_lv | 87.6 / 89.8 | 1.72 / 1.43 | 67.1 / 67.1 | 1.88 / 1.45 | 64.4 / 71.9 |
| ss_hot_hv | 90.8 / 92.3 | 1.89 / 1.65 | 75.2 / 66.5 | 1.68 / 1.62 | 72.7 / 73.1 |
| ff_cold_lv | 95.7 / 96.8 | 3.06 / 2.61 | 78.7 / 68.8 | 2.39 / 2.16 | 74.3 / 72.1 |
| ff_cold_hv | 99.3 / 101.0 | 2.85 / 2.44 | 87.2 / 87.8 | 2.04 / 1.54 | 81.9 / 89.9 |
| ff_hot_lv | 87.3 / 89.0 | 1.87 / 1.64 | 74.8 / 65.8 | 1.68 / 1.59 | 72.5 / 72.1 |
| ff_hot_hv | 87.4 / 90.4 | 1.66 / 1.45 | 65.5 / 67.6 | 1.89 / 1.50 | 64.2 / 72.8 |

- The DC loop gain is predicted 0.8 to 3.0 dB low at every corner, so the
  prediction is the safe side of the bench.
- The bench's DM crossover lies 12 to 19 % below the prediction, and the
  DM phase margin is predicted 2.1 deg low to 9.9 deg high (ff_cold_lv).
  The bench's CM crossover lies 4 to 25.5 % below the prediction. At ss_cold_lv the bench's CM crossover is 25.5 % below the
  prediction, just past the 25 % of the plan's own check (section 4 of
  "hoytrim: architecture"), and at ff_cold_hv 24.5 %. The model's CM path
  leaves out the PMOS cascode's current gain and the cmc node's other
  capacitances.
- Every device group's current and gm at the 1.1 code lie within 9.3 % of
  the prediction at every corner (largest: the NMOS cascode gate's diode at
  ff_hot_hv, 9.3 % in current). Table 6 lists them at ff_hot_lv, the corner
  of the least loop gain and DM phase margin on the bench.

| group | ID predicted (uA) | ID bench (uA) | gm predicted (uS) | gm bench (uS) | gm error | VDS - VDSAT bench (mV) |
|---|---|---|---|---|---|---|
| MB0 | 1 | 1 | 17.2 | 17.2 | +0 % | 386 |
| MBN1 | 1 | 1.04 | 17.1 | 17.8 | +4 % | 734 |
| MBP | 1 | 1.04 | 14 | 14.6 | +4 % | 722 |
| MBN2 | 1 | 0.999 | 17.2 | 17.2 | -0 % | 376 |
| MBPC | 1 | 0.999 | 14.1 | 14.1 | -0 % | 794 |
| MBP2 | 1 | 1.04 | 14 | 14.6 | +4 % | 702 |
| MBNC | 1 | 1.04 | 17.7 | 18.5 | +4 % | 454 |
| MT | 6 | 5.88 | 104 | 102 | -2 % | 236 |
| M1P | 3 | 2.94 | 55.8 | 54.7 | -2 % | 959 |
| MFP | 1.5 | 1.52 | 21.1 | 21.3 | +1 % | 197 |
| MSP | 3.5 | 3.37 | 49.1 | 47.4 | -3 % | 198 |
| MPCP | 2 | 1.96 | 28.3 | 27.7 | -2 % | 794 |
| MNCP | 2 | 1.96 | 35.6 | 34.8 | -2 % | 75 |
| MKP | 2 | 1.96 | 34.6 | 33.8 | -2 % | 222 |
| MOP | 5 | 5.18 | 89 | 92 | +3 % | 752 |
| MLP | 5 | 5.2 | 70.2 | 72.8 | +4 % | 716 |
| MCT1A | 1 | 0.978 | 17.3 | 16.9 | -2 % | 223 |
| MC1 | 1 | 0.99 | 18.4 | 18.3 | -1 % | 448 |
| MCD1 | 2 | 1.98 | 28.1 | 27.8 | -1 % | 720 |

The groups are those of the netlists (ota: MB0 reference, MBN1 and MBN2
bias sinks, MBP and MBP2 bias sources, MBPC and MBNC cascode-gate diodes,
MT tail, M1P input pair, MFP and MSP folding sources, MPCP and MNCP
cascodes, MKP sink, MOP output transistor, MLP output source; cmfb: MCT1A
tail, MC1 pair, MCD1 diode), each at the p side. tests/test_tia.py holds
the currents and gm within 25 % and the loops within 25 % and 10 deg at tt
and ff_hot_lv, and the DC loop gain worked by hand from the sizer's gm and
gds within 3 dB of the bench at tt. The Miller estimate of the crossover,
gm1 |beta(f)| / (2 pi f Cc) = 1, gives 2.60 MHz at tt against the bench's
2.00 MHz, 30.3 % high, and stays in the tests as a listed miss.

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

## 8. Resistor temperature (design review T1)

In ngspice the kit's res_xhigh_po is flat over temperature, so signoff's
hot and cold corners see R_U at its 27 C value. `make study-tc` runs the
eight corners at -40 C and 125 C again with every resistor unit of the
array and of the amplifier (Rpc, Rnc, Rz and the CMFB's degeneration) drawn
at the length whose body resistance is the model card's at that
temperature (hoytrim/network.py, tc_length): R_U is about 17 % higher at
-40 C and 22 % lower at 125 C. The body capacitance scales with that
length as well, by the same ratio, which the real unit does not do.

Table 8 lists both columns, least or largest over the three codes (kit as
installed from tests/cases/tia_study.json, model card from
build/runs/tia/study_tc.json; both with the study code of commit 1b2df39,
2026-12-25; the tt_hot_hv run of the second column was run again alone,
because the first was stopped by the machine's memory limit with eight
runs at once).

| corner | DC loop gain, kit / card (dB) | PM DM, kit / card (deg) | PM CM, kit / card (deg) | 2 kHz, kit / card (LSB) | supply, kit / card (uA) |
|---|---|---|---|---|---|
| tt_cold_lv | 98.8 / 100.2 | 77.9 / 82.3 | 80.9 / 86.1 | 0.0016 / 0.0020 | 26.5 / 26.5 |
| tt_cold_hv | 100.0 / 101.3 | 78.6 / 80.7 | 82.5 / 87.6 | 0.0014 / 0.0020 | 27.7 / 27.7 |
| tt_hot_lv | 91.0 / 88.2 | 67.0 / 62.9 | 72.7 / 65.9 | 0.0015 / 0.0011 | 35.2 / 35.2 |
| tt_hot_hv | 91.9 / 89.9 | 67.4 / 63.2 | 73.5 / 66.7 | 0.0016 / 0.0011 | 40.6 / 40.5 |
| ss_cold_lv | 100.7 / 101.7 | 82.9 / 74.9 | 88.2 / 93.6 | 0.0021 / 0.0029 | 26.4 / 26.4 |
| ss_cold_hv | 98.4 / 100.0 | 69.4 / 73.4 | 73.5 / 78.4 | 0.0011 / 0.0014 | 27.6 / 27.6 |
| ss_hot_lv | 89.8 / 85.5 | 67.1 / 64.0 | 71.9 / 66.0 | 0.0015 / 0.0009 | 29.0 / 29.0 |
| ss_hot_hv | 92.3 / 91.7 | 66.5 / 61.6 | 73.1 / 65.6 | 0.0017 / 0.0013 | 30.5 / 30.4 |
| ff_cold_lv | 96.8 / 98.5 | 68.8 / 72.9 | 72.1 / 77.0 | 0.0011 / 0.0014 | 26.6 / 26.6 |
| ff_cold_hv | 101.0 / 101.7 | 80.5 / 68.6 | 89.9 / 95.2 | 0.0026 / 0.0027 | 27.9 / 27.9 |
| ff_hot_lv | 89.0 / 89.5 | 65.8 / 61.3 | 72.1 / 64.9 | 0.0017 / 0.0009 | 75.4 / 75.4 |
| ff_hot_hv | 90.4 / 87.2 | 67.6 / 64.4 | 72.8 / 66.8 | 0.0016 / 0.0010 | 122.2 / 122.2 |

- With the model card's R_U the targets hold at every corner but one: the
  DC loop gain at ss_hot_lv is 85.5 dB, 0.5 dB under the target of 86 dB.
  It stays open in signoff/pending (hoytrim:tia:sizer).
- At 125 C the lower R_U loads the outputs harder and shrinks Rpc and Rnc,
  so the folding sources and sinks see about 0.2 V of VDS in place of
  0.25 V. The loop gain drops by up to 4.3 dB (ss_hot_lv), more than the
  1.4 dB of the review's study, whose bias did not hang on resistors. The
  sizer takes R_U as ngspice runs the kit and does not yet size against
  the model card's.
- The phase margins stay 61.3 deg or more, and the 2 kHz reading at most
  0.0029 LSB.

## 9. Start-up (design review T2)

The start-up runs of `make study` (the study code of commit 1b2df39 with
the transients in trapezoidal steps, rerun alone with `--startup-only`,
2026-12-25) give one state at all 13 corners: the low, high and ramp states
agree within 0.2 mV at every one of the 18 nodes (largest at ff_cold_hv), against the check's tolerance of 10 mV. No corner was refused.

A first set of these runs with Gear integration ended the supply ramp at
ss_cold_lv with outn at 2.49 V on a supply of 1.62 V, which no DC state can
hold, and the check refused the corner. The same deck in trapezoidal steps
ended at outn 0.826 V, the state from both rails. The study therefore runs
the default integration.

The plan asks that a CMFB steered share that latches, if found, be kept as
a case that must be refused. One probe was run: the design with 3 of 10
folding instances on the CMFB (0.3, the share of the review's case) at
ss_cold_lv, the review's corner. It gave one state, so no such case is kept.
The probe is not a sweep of the share.

## 10. What was not run

- The study runs the schematic array, except the one run of section 7 on
  the extracted array at tt. The top's route capacitance is not in the
  bench until the top is laid out.
- No mismatch was simulated. The input offset, the mc bench and the own
  rows of both end gains over 40 samples wait for the mc bench.
- signoff's decks loop, hf and iq, which sign off the rows pm_dm, pm_cm,
  gain_2k and supply_current on the whole block, are not written. The
  ota, cmfb and trimamp cells have no layout.
- The sizer holds fixed branch currents and lengths from its inputs and
  searches only the compensation. It does not size against the model
  card's R_U (section 8).
