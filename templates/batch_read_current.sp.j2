* read current of {{ cells | length }} cells at {{ title }}
* ==============================================================================
* batch_read_current.sp.j2
* Read current of many cells, both ports
* ==============================================================================

* Each cell has its own bitline sources, so each current is its own.
{{ header }}

* Newton gets enough iterations for a whole deck, because the gmin stepping
* that ngspice falls back to drops the nodesets and leaves every cell at its
* metastable point
.option itl1=1000

* stored value: 0 holds Q low, 1 holds Q high
.param stored = 0

* supplies, both wordlines on
vdd    vdd    0  {vdd}
vss    vss    0  0
vwla   wla    0  {vdd}
vwlb   wlb    0  {vdd}

* cells with their bitlines
{% for cell in cells -%}
vbla{{ loop.index0 }}   bla{{ loop.index0 }}   0  {vdd}
vblba{{ loop.index0 }}  blba{{ loop.index0 }}  0  {vdd}
vblb{{ loop.index0 }}   blb{{ loop.index0 }}   0  {vdd}
vblbb{{ loop.index0 }}  blbb{{ loop.index0 }}  0  {vdd}
x{{ loop.index0 }} bla{{ loop.index0 }} blba{{ loop.index0 }} blb{{ loop.index0 }} blbb{{ loop.index0 }} wla wlb vdd vss {{ cell }}
.nodeset v(x{{ loop.index0 }}.q)={vdd * stored} v(x{{ loop.index0 }}.qb)={vdd * (1 - stored)}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach stored 0 1
  alterparam stored = $stored
  reset
  op
  let supply = v(vdd)
{% for chunk in chunks %}  wrdata read_{$stored}_{{ loop.index0 }}.dat supply{% for index in chunk %} v(x{{ index }}.q) v(x{{ index }}.qb) i(vbla{{ index }}) i(vblba{{ index }}) i(vblb{{ index }}) i(vblbb{{ index }}){% endfor %}
{% endfor -%}
end
.endc
.end
