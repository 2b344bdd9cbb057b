* endgain: both end gains of trimamp's resistor array in one run
* Section {{ section }}{{ ", seed %d" % seed if seed is not none else "" }}. Array {{ array_about }}.
* Rendered by hoytrim/endgain.py from {{ record_name }} (n = {{ rec.n }}, f = {{ rec.f }}, k = {{ rec.k }}).
*
* The codes: gain_high is the 1.1 code (b6 = 0, magnitude {{ magnitude }}),
* gain_low the 0.9 code (b6 = 1, magnitude {{ magnitude }}).
* Both codes use one array, so both figures belong to one part:
* the first op runs the 1.1 code, `alter` turns the sign multiplexer over,
* the second op runs the 0.9 code. The mismatch draws are made once, when
* the deck is read; `alter` does not read the deck again.
* Parts other than the array are ideal: this is a study bench, not the block.
{{ lib_line }}
.include {{ array }}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}

* Common mode and inputs: +-{{ "%g" % (vd / 2 * 1000) }} mV about vcm = {{ vcm }} V.
Vcm vcm 0 {{ vcm }}
Vinp inp vcm {{ "%g" % (vd / 2) }}
Vinn inn vcm {{ "%g" % (-vd / 2) }}
Vsub vsub 0 0

* Ideal fully differential amplifier: each output is an inverting gain of
* {{ "%g" % aol }} from one virtual ground, referred to vcm.
* vgp rises -> outn falls -> the f chain of side a (fbp on outn) pulls vgp back.
Eoutn outn vcm vgp vcm {{ "%g" % -aol }}
Eoutp outp vcm vgn vcm {{ "%g" % -aol }}

* Sign multiplexer, ideal switches: {{ "%g" % ron }} ohm closed, {{ "%g" % roff }} ohm open.
* b6 = 0: inp drives ka, inn drives kb. b6 = 1: crossed.
Rsw_pa inp ka {{ "%g" % ron }}
Rsw_nb inn kb {{ "%g" % ron }}
Rsw_pb inp kb {{ "%g" % roff }}
Rsw_na inn ka {{ "%g" % roff }}

* Ladder switches, ideal (0 V sources) for magnitude {{ magnitude }}: a leg end
* goes to its side's select bus when its bit is 1, else to vcm. The half-LSB
* leg is always on the select bus, the termination always on vcm.
* Ladder A's select bus is vgp, ladder B's is vgn.
{%- for sw in switches %}
{{ sw.name }} {{ sw.port }} {{ sw.node }} 0
{%- endfor %}

* The array: the f chains' ends fbp and fbn sit on outn and outp.
Xarr {{ array_nodes | join(" ") }} rarray

.control
set numdgt=12
op
let gain_high = (v(outp) - v(outn)) / (v(inp) - v(inn))
print gain_high
alter rsw_pa = {{ "%g" % roff }}
alter rsw_nb = {{ "%g" % roff }}
alter rsw_pb = {{ "%g" % ron }}
alter rsw_na = {{ "%g" % ron }}
op
let gain_low = (v(outp) - v(outn)) / (v(inp) - v(inn))
print gain_low
.endc
.end
