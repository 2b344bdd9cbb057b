* gmid operating points: {{ device }}, section {{ section }}, {{ temp }} C
* ----------------------------------------------------------------------
* gmid_op.sp.j2: operating points of single devices
* ----------------------------------------------------------------------
{{ lib_line }}
.temp {{ temp }}
{% set count = points | length %}
{%- for p in points %}
* point {{ loop.index }}: L {{ p.l }} um, W {{ p.w }} um, VGS {{ p.vgs }}, VDS {{ p.vds }}, VSB {{ p.vsb }}
vg{{ loop.index }} g{{ loop.index }} 0 {{ sign * p.vgs }}
vd{{ loop.index }} d{{ loop.index }} 0 {{ sign * p.vds }}
vb{{ loop.index }} b{{ loop.index }} 0 {{ -sign * p.vsb }}
x{{ loop.index }} d{{ loop.index }} g{{ loop.index }} 0 b{{ loop.index }} {{ device }} l={{ p.l }} w={{ p.w }}

* its twins on drains {{ step }} V below and above VDS, for the substrate current's difference
vdl{{ loop.index }} dl{{ loop.index }} 0 {{ sign * ((p.vds - step) | round(9)) }}
vdh{{ loop.index }} dh{{ loop.index }} 0 {{ sign * ((p.vds + step) | round(9)) }}
x{{ count + loop.index }} dl{{ loop.index }} g{{ loop.index }} 0 b{{ loop.index }} {{ device }} l={{ p.l }} w={{ p.w }}
x{{ 2 * count + loop.index }} dh{{ loop.index }} g{{ loop.index }} 0 b{{ loop.index }} {{ device }} l={{ p.l }} w={{ p.w }}
{% endfor %}
.control
* Save exactly what {{ raw }} holds and write it without a list. ngspice
* wrote no file and no error for a write line that listed 2000 vectors.
{%- for line in saves %}
save {{ line }}
{%- endfor %}
op
write {{ raw }}
quit
.endc
.end
