* jeweller leakage deck {{ deck }}: {{ cell }} at {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
{{ subckt }}
v_vpwr vpwr 0 {{ vdd }}
v_vpb vpb 0 {{ vdd }}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
{% for pin in inputs -%}
v_{{ pin | lower }} {{ pin | lower }} 0 0
{% endfor -%}
{% for pin in outputs -%}
c_{{ pin | lower }} {{ pin | lower }} 0 1e-18
{% endfor -%}
x_dut {{ ports | join(' ') | lower }} {{ cell }}
.option noinit klu gmin={{ gmin }} abstol={{ abstol }} rshunt={{ rshunt }} itl1={{ iterations }}
.control
set num_threads=1
{% for point in points %}
{% for pin, level in point.levels -%}
alter v_{{ pin | lower }} dc={{ level }}
{% endfor -%}
op
let drawn = -(i(v_vpwr) + i(v_vpb)) * {{ vdd }}
echo "jeweller point {{ point.id }} leakage=$&drawn"
destroy all
{% endfor %}
.endc
.end
