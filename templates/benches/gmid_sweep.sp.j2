* gmid sweep: {{ device }}, section {{ section }}, {{ temp }} C
* ----------------------------------------------------------------------
* gmid_sweep.sp.j2: DC sweeps of one device for gm/ID tables
* ----------------------------------------------------------------------
{{ lib_line }}
.temp {{ temp }}

* bias: source at 0, {{ "gate, drain negative and bulk positive" if sign < 0 else "gate, drain positive and bulk negative" }}
vg g 0 0
vd d 0 0
vb b 0 0

* drains {{ step }} V below and above VDS, for the substrate current's difference
vdl dl 0 0
vdh dh 0 0

* one device a length, W {{ width }} um
{%- for length in lengths %}
x{{ loop.index }} d g 0 b {{ device }} l={{ length }} w={{ width }}
{%- endfor %}

* the same devices on the lower and the upper drain
{%- for length in lengths %}
x{{ lengths | length + loop.index }} dl g 0 b {{ device }} l={{ length }} w={{ width }}
{%- endfor %}
{%- for length in lengths %}
x{{ 2 * (lengths | length) + loop.index }} dh g 0 b {{ device }} l={{ length }} w={{ width }}
{%- endfor %}

.control
* Save exactly what {{ raw }} holds and write it without a list. ngspice
* wrote no file and no error for a write line that listed 2000 vectors.
save v(d) v(dl) v(dh) v(b)
{%- for line in saves %}
save {{ line }}
{%- endfor %}

* one plot for each VDS and VSB, appended
{%- for point in points %}

alter vd = {{ point.vd }}
alter vdl = {{ point.vdl }}
alter vdh = {{ point.vdh }}
alter vb = {{ point.vb }}
dc vg 0 {{ sign * vgs_max }} {{ sign * vgs_step }}
write {{ raw }}
{%- if loop.first %}
set appendwrite
{%- endif %}
{%- endfor %}
quit
.endc
.end
