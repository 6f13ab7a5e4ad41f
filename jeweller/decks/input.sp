* jeweller input deck {{ deck }}: {{ cell }} at {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
{{ subckt }}
v_vpwr vpwr 0 {{ vdd }}
v_vpb vpb 0 {{ vdd }}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
{% for pin in inputs -%}
v_{{ pin | lower }} {{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor -%}
{% for pin in outputs -%}
c_{{ pin | lower }} {{ pin | lower }} 0 1e-18
{% endfor -%}
x_dut {{ ports | join(' ') | lower }} {{ cell }}
.option noinit klu method=gear reltol={{ reltol }} chgtol={{ chgtol }} trtol={{ trtol }}
.control
set num_threads=1
{% for point in points %}
{% for pin, wave in point.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
{% for edge in point.edges %}
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
let drawn = -(i(v_vpwr) + i(v_vpb)) * {{ vdd }}
meas tran energy_{{ edge.name }} integ drawn from=0 to={{ point.stop }}
meas tran static_{{ edge.name }} find drawn at=0
echo "jeweller point {{ point.id }} energy_{{ edge.name }}=$&energy_{{ edge.name }} static_{{ edge.name }}=$&static_{{ edge.name }}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
