* operating points of {{ model }} at random biases, {{ corner }}, {{ temp_c }} C
* ==============================================================================
* spot_check.sp.j2
* One operating point per instance and bias
* ==============================================================================

.lib {{ library }} {{ corner }}
.temp {{ temp_c }}

* one instance per point on its own nodes, source grounded, pfet voltages negated
{% for point in points -%}
vd{{ loop.index0 }}  d{{ loop.index0 }}  0  {{ "%.6f" | format(sign * point.vds) }}
vg{{ loop.index0 }}  g{{ loop.index0 }}  0  {{ "%.6f" | format(sign * point.vgs) }}
vb{{ loop.index0 }}  b{{ loop.index0 }}  0  {{ "%.6f" | format(-sign * point.vsb) }}
X{{ loop.index0 }}  d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }}  {{ model }}  L={{ point.l }} W={{ point.w }} {{ parameters }}
.save d{{ loop.index0 }} g{{ loop.index0 }} b{{ loop.index0 }} {{ point.vectors | join(" ") }}

{% endfor -%}
* write the whole plot, because wrdata slows with the square of the vectors it names
.control
set wr_vecnames
set wr_singlescale
op
wrdata {{ name }}.txt all
.endc
.end
