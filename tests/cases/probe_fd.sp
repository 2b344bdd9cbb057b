* probe test: fully differential VCVS amplifier in feedback
* ----------------------------------------------------------------------
* probe_fd.sp: DM and CM loops, probe filled in by test_probe.py
* ----------------------------------------------------------------------
* The test reads this deck's element lines for its nodal solution, so
* every element is an R, C, E or V line with a plain value.

* inputs and CM reference
Vinp   inp   0     dc 0.9 ac 0
Vinn   inn   0     dc 0.9 ac 0
Vref   ref   0     dc 0.9

* feedback network, outn to vg1 and outp to vg2
R1p    inp   vg1   100k
R2p    vg1   outn  100k
Cfp    vg1   outn  0.2p
Cgp    vg1   0     0.5p
R1n    inn   vg2   100k
R2n    vg2   outp  100k
Cfn    vg2   outp  0.2p
Cgn    vg2   0     0.5p

* DM gain, pole at 5 kHz
Ed     dd    0     vg1  vg2  1
Rp     dd    d     1k
Cp     d     0     31.831n

* CM amplifier, pole at 10 kHz
Rsp    outp  cms   200k
Rsn    outn  cms   200k
Ec     cc    0     ref  cms  50
Rc     cc    cmc   1k
Cc     cmc   0     15.915n
Eb     cmb   0     cmc  0    1

* amplifier halves, output resistance comparable to the load
Ep     xp    cmb   d    0    500
En     xn    cmb   d    0    -500
Rop    xp    oap   200k
Ron    xn    oan   200k

* loads
CLp    outp  0     2p
CLn    outn  0     2p

{probe}

.control
* closed-loop DM gain at 1 kHz before the probe
op
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 1e3 1e3
write probe_closed.raw v(outp) v(outn)
alter vinp acmag = 0
alter vinn acmag = 0

{control}

* every AC source back at 0
ac lin 1 1e3 1e3
write probe_after.raw v(outp) v(outn) v(oap) v(oan)
quit
.endc
.end
