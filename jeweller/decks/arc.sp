* jeweller arc deck {{ deck }}: {{ cell }} at {{ corner }}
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
{% for pin in outputs -%}
alter c_{{ pin | lower }} = {{ point.loads[pin] }}
{% endfor -%}
{% for edge in point.edges %}
{% for pin, value in edge.alters -%}
alter c_{{ pin }} = {{ value }}
{% endfor -%}
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran delay_{{ edge.name }} trig v({{ point.input }}) val={{ edge.input_at }} {{ edge.input_edge }}=1 targ v({{ point.output }}) val={{ edge.output_at }} {{ edge.output_edge }}=1
meas tran transition_{{ edge.name }} trig v({{ point.output }}) val={{ edge.slew_start }} {{ edge.output_edge }}=1 targ v({{ point.output }}) val={{ edge.slew_end }} {{ edge.output_edge }}=1
meas tran settled_{{ edge.name }} find v({{ point.output }}) at={{ point.end }}
{% for pin in point.others -%}
meas tran rest_{{ pin }}_{{ edge.name }} find v({{ pin }}) at={{ point.end }}
{% endfor -%}
meas tran charge_{{ edge.name }} integ i(v_{{ point.input }}) from=0 to={{ point.stop }}
let drawn = -(i(v_vpwr) + i(v_vpb)) * {{ vdd }}
meas tran energy_{{ edge.name }} integ drawn from=0 to={{ point.stop }}
meas tran static_{{ edge.name }} find drawn at=0
{% for name, at in point.tail -%}
meas tran {{ name }}_{{ edge.name }} find drawn at={{ at }}
{% endfor -%}
echo "jeweller point {{ point.id }} delay_{{ edge.name }}=$&delay_{{ edge.name }} transition_{{ edge.name }}=$&transition_{{ edge.name }} settled_{{ edge.name }}=$&settled_{{ edge.name }} charge_{{ edge.name }}=$&charge_{{ edge.name }} energy_{{ edge.name }}=$&energy_{{ edge.name }} static_{{ edge.name }}=$&static_{{ edge.name }}{% for name, _ in point.tail %} {{ name }}_{{ edge.name }}=$&{{ name }}_{{ edge.name }}{% endfor %}{% for pin in point.others %} rest_{{ pin }}_{{ edge.name }}=$&rest_{{ pin }}_{{ edge.name }}{% endfor %}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
