* tia_study: amplifier of trimamp on its network at {{ corner.name }}{{ " (R_U by the model card)" if tc else "" }}
* ----------------------------------------------------------------------
* tia_study.sp.j2: op, loop probes, 2 kHz gain, supply current
* ----------------------------------------------------------------------
{%- for line in model_lines %}
{{ line }}
{%- endfor %}
{%- for path in cells %}
.include {{ path }}
{%- endfor %}
.temp {{ "%g" % corner.temp }}
.option klu reltol=1e-6 vntol=1e-9


* supplies, inputs at signal ground
Vdd vdd 0 {{ "%g" % corner.vdd }}
Vss vss 0 0
Vcm vcm 0 {{ "%g" % (corner.vdd / 2) }}
Ib vdd ibias {{ "%g" % ibias }}
Vinp inp vcm dc 0 ac 0
Vinn inn vcm dc 0 ac 0
{%- for i in range(7) %}
Vb{{ i }} b{{ i }} 0 0
{%- endfor %}

* network, amplifier and CMFB; the probe sits between oap and outp
Xrnet inp inn vgp vgn outn outp vcm b0 b1 b2 b3 b4 b5 b6 vdd vss rnet
Xota vgp vgn oap oan cmc ibias vdd vss ota
Xcmfb outp outn vcm cmc ibias vdd vss cmfb
XCFBA vgp outn sky130_fd_pr__cap_mim_m3_1 w={{ cfb.w_um }} l={{ cfb.l_um }}
XCFBB vgn outp sky130_fd_pr__cap_mim_m3_1 w={{ cfb.w_um }} l={{ cfb.l_um }}
Clp outp 0 {{ "%g" % load }}
Cln outn 0 {{ "%g" % load }}
{%- for line in probe %}
{{ line }}
{%- endfor %}
{%- if nodeset %}

* guesses of the sizer's operating point
{%- for row in nodeset %}
.nodeset {{ row }}
{%- endfor %}
{%- endif %}
{%- if control %}

.control
{%- for code in codes %}

* code {{ code.name }}: b6 = {{ code.bits[6] }}, magnitude {{ code.magnitude }}
{%- for i in range(7) %}
alter vb{{ i }} dc = {{ "%g" % (corner.vdd if code.bits[i] else 0) }}
{%- endfor %}
op
{%- for row in code.lets %}
let {{ row }}
{%- endfor %}
print {{ code.prints | join(" ") }}
{%- for line in control %}
{{ line }}
{%- endfor %}
shell mkdir -p {{ code.name }}
shell mv probe_dm_v.raw probe_dm_i.raw probe_cm_v.raw probe_cm_i.raw {{ code.name }}/
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 1 1
let {{ code.name }}_dc_re = real(v(outp) - v(outn))
print {{ code.name }}_dc_re
ac lin 1 {{ "%g" % f_2k }} {{ "%g" % f_2k }}
let {{ code.name }}_hf_re = real(v(outp) - v(outn))
let {{ code.name }}_hf_im = imag(v(outp) - v(outn))
print {{ code.name }}_hf_re {{ code.name }}_hf_im
alter vinp acmag = 0
alter vinn acmag = 0
* Each code's plots are dropped once read, because kept plots ran past
* ngspice's data limit (4.7 GB) at the hot corners.
destroy all
{%- endfor %}
quit
.endc
{%- endif %}
.end
