* operating-point sweep of {{ model }} at {{ corner }}, {{ temp_c }} C
* ==============================================================================
* characterise.sp.j2
* DC sweeps of every lattice size, one deck
* ==============================================================================

.lib {{ library }} {{ corner }}
.temp {{ temp_c }}

* bias, source grounded, pfet voltages negated
vd  d  0  {{ sign * vds_low }}
vg  g  0  0
vs  s  0  0
vb  b  0  0

* one instance per size, parameters as the kit's xschem symbol sets them
{% for size in sizes -%}
X{{ loop.index0 }}  d g s b  {{ model }}  L={{ size.l }} W={{ size.w }} {{ parameters }}
{% endfor %}
.save v(g) v(d) v(b) {{ vectors | join(" ") }}

.control
set wr_vecnames
set wr_singlescale
{% for vsb in vsb_values %}
* vsb = {{ vsb }} V
alter vb dc = {{ -sign * vsb }}
alter vd dc = {{ sign * vds_low }}
dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }}
wrdata {{ name }}_{{ loop.index0 }}_low.txt v(g) v(d) v(b) {{ vectors | join(" ") }}
dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }} vd {{ sign * vds_start }} {{ sign * vds_stop }} {{ sign * vds_step }}
wrdata {{ name }}_{{ loop.index0 }}_high.txt v(g) v(d) v(b) {{ vectors | join(" ") }}
{% endfor %}
.endc
.end
