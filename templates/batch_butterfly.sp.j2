* butterfly of {{ cells | length }} cells at {{ title }}
* ==============================================================================
* batch_butterfly.sp.j2
* Read and hold butterflies of many cells, one deck
* ==============================================================================

* Every cell hangs on the same ideal sources and has its own forcing
* resistors, so the cells don't load one another and one sweep serves all.
{{ header }}

* supplies, both wordlines on
vdd    vdd    0  {vdd}
vss    vss    0  0
vbla   bla    0  {vdd}
vblba  blba   0  {vdd}
vblb   blb    0  {vdd}
vblbb  blbb   0  {vdd}
vwla   wla    0  {vdd}
vwlb   wlb    0  {vdd}
vforceq   forceq   0  0
vforceqb  forceqb  0  0

* cells and forcing resistors
{% for cell in cells -%}
x{{ loop.index0 }} bla blba blb blbb wla wlb vdd vss {{ cell }}
rq{{ loop.index0 }}  forceq   x{{ loop.index0 }}.q   1e12
rqb{{ loop.index0 }} forceqb  x{{ loop.index0 }}.qb  1e12
{% endfor %}
{% macro steps(prefix="", temp="") -%}
{% if temp %}reset
option temp = {{ temp }}
{% endif %}op
let supply = v(vdd)
set supply = $&supply
{% for mode in ("read", "hold") %}
* {{ mode }} curves
{% if mode == "hold" -%}
alter vwla dc = 0
alter vwlb dc = 0
{% endif -%}
{% for forced, other in (("q", "qb"), ("qb", "q")) -%}
{% for cell in cells -%}
alter r{{ forced }}{{ loop.index0 }} = 1e-3
{% endfor -%}
dc vforce{{ forced }} 0 $supply 5m
{% for chunk in chunks -%}
wrdata {{ prefix }}{{ mode }}_{{ forced }}_{{ loop.index0 }}.dat{% for index in chunk %} v(x{{ index }}.q) v(x{{ index }}.qb){% endfor %}
{% endfor -%}
{% for cell in cells -%}
alter r{{ forced }}{{ loop.index0 }} = 1e12
{% endfor -%}
{% endfor -%}
{% endfor -%}
{%- endmacro -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{% if points -%}
* Each point starts from a reset, which also undoes the alters of the point
* before. The temperature is set after the reset, because reset reloads the
* deck and its .temp line.
{% for point in points %}
* {{ point.name }}
echo {{ point.marker }}
alterparam vdd = {{ point.vdd }}
{{ steps(point.name ~ "/", point.temp) }}
{%- endfor -%}
{% else -%}
{{ steps() }}
{%- endif -%}
.endc
.end
