* vth samples of {{ model }} at {{ section }}, {{ temp_c }} C, seed {{ seed }}
* ==============================================================================
* mismatch.sp.j2
* Threshold samples of many instances, one operating point
* ==============================================================================

* The seed option is read before the subcircuits are expanded, and every
* instance draws its own AGAUSS at expansion, so one deck holds many samples.
.option seed={{ seed }}
.lib {{ library }} {{ section }}
.temp {{ temp_c }}

* bias, source grounded, pfet voltages negated
vd  d  0  {{ vd }}
vg  g  0  {{ vg }}
vs  s  0  0
vb  b  0  {{ vb }}
{% for group in groups %}
* W {{ group.w }} um, L {{ group.l }} um
{% for index in group.indices -%}
X{{ index }}  d g s b  {{ model }}  L={{ group.l }} W={{ group.w }} {{ parameters }}
{% endfor -%}
.save {{ group.vectors | join(" ") }}
{% endfor %}
.control
set wr_vecnames
set wr_singlescale
op
{% for group in groups -%}
wrdata {{ name }}_{{ loop.index0 }}.txt {{ group.vectors | join(" ") }}
{% endfor -%}
.endc
.end
