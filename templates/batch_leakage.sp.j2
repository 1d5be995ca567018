* hold leakage of {{ cells | length }} cells at {{ title }}
* ==============================================================================
* batch_leakage.sp.j2
* Hold leakage of many cells, wordlines off
* ==============================================================================

* The default gmin of 1e-12 S adds about 14 pA at 1.8 V, as much as the
* devices leak, so it is lowered to 1e-15 S.
.option gmin=1e-15

* Newton gets enough iterations for a whole deck, because the gmin stepping
* that ngspice falls back to drops the nodesets and leaves every cell at its
* metastable point
.option itl1=1000
{{ header }}

* stored value: 0 holds Q low, 1 holds Q high
.param stored = 0

* supplies, both wordlines off
vss    vss    0  0
vwla   wla    0  0
vwlb   wlb    0  0

* cells with their own supply and bitlines
{% for cell in cells -%}
vdd{{ loop.index0 }}    vdd{{ loop.index0 }}   0  {vdd}
vbla{{ loop.index0 }}   bla{{ loop.index0 }}   0  {vdd}
vblba{{ loop.index0 }}  blba{{ loop.index0 }}  0  {vdd}
vblb{{ loop.index0 }}   blb{{ loop.index0 }}   0  {vdd}
vblbb{{ loop.index0 }}  blbb{{ loop.index0 }}  0  {vdd}
x{{ loop.index0 }} bla{{ loop.index0 }} blba{{ loop.index0 }} blb{{ loop.index0 }} blbb{{ loop.index0 }} wla wlb vdd{{ loop.index0 }} vss {{ cell }}
.nodeset v(x{{ loop.index0 }}.q)={vdd * stored} v(x{{ loop.index0 }}.qb)={vdd * (1 - stored)}
{% endfor %}
{% macro steps(prefix="", temp="") -%}
foreach stored 0 1
  alterparam stored = $stored
  reset
{% if temp %}  option temp = {{ temp }}
{% endif %}  op{% if prefix %} >& {{ prefix }}op_{$stored}.log{% endif %}
  let supply = v(vdd0)
{% for chunk in chunks %}  wrdata {{ prefix }}leak_{$stored}_{{ loop.index0 }}.dat supply{% for index in chunk %} v(x{{ index }}.q) v(x{{ index }}.qb) i(vdd{{ index }}) i(vbla{{ index }}) i(vblba{{ index }}) i(vblb{{ index }}) i(vblbb{{ index }}){% endfor %}
{% endfor -%}
end
{%- endmacro -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{% if points -%}
* The temperature is set again after every reset, because reset reloads the
* deck and its .temp line; the reload also gives the nodesets the point's
* supply. Each op logs to its point's folder, so a fall back to gmin or
* source stepping is known per point.
{% for point in points %}
* {{ point.name }}
echo {{ point.marker }}
alterparam vdd = {{ point.vdd }}
{{ steps(point.name ~ "/", point.temp) }}
{% endfor -%}
{% else -%}
{{ steps() }}
{% endif -%}
.endc
.end
