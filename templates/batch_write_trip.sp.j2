* write trip of {{ cells | length }} cells at {{ title }}
* ==============================================================================
* batch_write_trip.sp.j2
* Bitline write trip of many cells, four ramps
* ==============================================================================

* The cells share the ideal bitline and wordline sources, so each sees the
* ramp of the single-cell bench; the trips are read from the waveforms.
{{ header }}

* ramp cases: 0 port A side Q, 1 port A side QB, 2 port B side Q, 3 port B side QB
.param case   = 0
.param port_a = {case < 2}
.param side_q = {case == 0 || case == 2}
.param tstart = 20n
.param tramp  = 1u

* supplies, one wordline on
vdd    vdd    0  {vdd}
vss    vss    0  0
vwla   wla    0  {vdd * port_a}
vwlb   wlb    0  {vdd * (1 - port_a)}

* bitlines, the written one ramps from vdd to 0
vbla   bla    0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - port_a * side_q)})
vblba  blba   0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - port_a * (1 - side_q))})
vblb   blb    0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - (1 - port_a) * side_q)})
vblbb  blbb   0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - (1 - port_a) * (1 - side_q))})

* cells, the ramped side starts high
{% for cell in cells -%}
x{{ loop.index0 }} bla blba blb blbb wla wlb vdd vss {{ cell }}
.ic v(x{{ loop.index0 }}.q)={vdd * side_q} v(x{{ loop.index0 }}.qb)={vdd * (1 - side_q)}
{% endfor %}
{% macro steps(prefix="", temp="") -%}
foreach case 0 1 2 3
  alterparam case = $case
  reset
{% if temp %}  option temp = {{ temp }}
{% endif %}  tran 1n 1.04u 0 1n
  let ramped = v(bla) + v(blba) + v(blb) + v(blbb) - 3 * v(vdd)
{% for chunk in chunks %}  wrdata {{ prefix }}trip_{$case}_{{ loop.index0 }}.dat ramped{% for index in chunk %} v(x{{ index }}.q) v(x{{ index }}.qb){% endfor %}
{% endfor -%}
end
{%- endmacro -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{% if points -%}
* The temperature is set again after every reset, because reset reloads the
* deck and its .temp line.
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
