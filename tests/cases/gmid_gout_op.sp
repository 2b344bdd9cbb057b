* gmid test: drain output conductance of pfet_01v8 from an operating point
* ----------------------------------------------------------------------
* gmid_gout_op.sp: drain current and isub at VDS -/+ a step
* ----------------------------------------------------------------------
{lib}
.temp {temp}

* bias: source at 0, gate and drains negative, bulk positive
vg g 0 -{vgs}
vb b 0 {vsb}

* one device on each drain, {step} V below and above VDS {vds} V
vdl dl 0 -{vds_low}
vdh dh 0 -{vds_high}
x1 dl g 0 b sky130_fd_pr__pfet_01v8 l={l} w={w}
x2 dh g 0 b sky130_fd_pr__pfet_01v8 l={l} w={w}

.control
save i(vdl) i(vdh) @m.x1.msky130_fd_pr__pfet_01v8[isub] @m.x2.msky130_fd_pr__pfet_01v8[isub]
op
write gout.raw
quit
.endc
.end
