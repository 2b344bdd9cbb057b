* gmid test: gate capacitance of nfet_01v8 from an AC run
* ----------------------------------------------------------------------
* gmid_cgg_ac.sp: Cgg = -Im(I(vg)) / omega, filled in by test_gmid_sweep.py
* ----------------------------------------------------------------------
{lib}
.temp 27

vg g 0 dc {vgs} ac 1
vd d 0 {vds}
vb b 0 -{vsb}
x1 d g 0 b sky130_fd_pr__nfet_01v8 l={l} w={w}

.control
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg)) / (2 * pi * 1e6)
write cgg.raw cgg_ac
quit
.endc
.end
