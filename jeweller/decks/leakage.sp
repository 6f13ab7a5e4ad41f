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
.option noinit sparse abstol={{ abstol }} itl1={{ iterations }}
.control
set num_threads=1
{% for point in points %}
{% for pin, level in point.levels -%}
alter v_{{ pin | lower }} dc={{ level }}
{% endfor -%}
{% for setting in settings -%}
option gmin={{ setting.gmin }} rshunt={{ setting.rshunt }}
op
let returned = (i(v_vgnd) + i(v_vnb){% for pin in inputs %} + i(v_{{ pin | lower }}){% endfor %}) * {{ vdd }}
echo "jeweller point {{ point.id }} {{ setting.name }}=$&returned"
destroy all
{% endfor -%}
{% endfor %}
.endc
.end
