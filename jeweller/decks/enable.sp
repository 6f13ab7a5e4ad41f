* jeweller enable deck {{ deck }}: {{ cell }} at {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
{{ subckt }}
v_vpwr vpwr 0 {{ vdd }}
v_vpb vpb 0 {{ vdd }}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
{% for instance in instances -%}
{% for pin in inputs -%}
v_{{ instance.name }}_{{ pin | lower }} {{ instance.name }}_{{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor -%}
{% for pin in outputs -%}
c_{{ instance.name }}_{{ pin | lower }} {{ instance.name }}_{{ pin | lower }} 0 1e-18
{% endfor -%}
x_{{ instance.name }} {{ instance.ports | join(' ') }} {{ cell }}
{% for pin in three_state -%}
.ic v({{ instance.name }}_{{ pin | lower }})={{ instance.start }}
{% endfor -%}
{% endfor -%}
.option noinit klu method=gear reltol={{ reltol }} chgtol={{ chgtol }} trtol={{ trtol }}
.control
set num_threads=1
{% for point in points if point.ids %}
{% for instance in instances -%}
{% for pin in outputs -%}
alter c_{{ instance.name }}_{{ pin | lower }} = {{ point.loads[instance.name][pin] }}
{% endfor -%}
{% endfor -%}
{% for edge in point.edges %}
{% for pin, wave in edge.sides -%}
alter @v_{{ edge.instance }}_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_{{ edge.idle }}_{{ point.input }}[pwl] = [ {{ edge.held }} ]
alter @v_{{ edge.instance }}_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran delay_{{ edge.name }} trig v({{ edge.instance }}_{{ point.input }}) val={{ edge.input_at }} {{ edge.input_edge }}=1 targ v({{ edge.instance }}_{{ point.output }}) val={{ edge.output_at }} {{ edge.output_edge }}=1
meas tran transition_{{ edge.name }} trig v({{ edge.instance }}_{{ point.output }}) val={{ edge.slew_start }} {{ edge.output_edge }}=1 targ v({{ edge.instance }}_{{ point.output }}) val={{ edge.slew_end }} {{ edge.output_edge }}=1
meas tran settled_{{ edge.name }} find v({{ edge.instance }}_{{ point.output }}) at={{ point.end }}
meas tran charge_{{ edge.name }} integ i(v_{{ edge.instance }}_{{ point.input }}) from=0 to={{ point.stop }}
let drawn = -(i(v_vpwr) + i(v_vpb)) * {{ vdd }}
meas tran energy_{{ edge.name }} integ drawn from=0 to={{ point.stop }}
meas tran static_{{ edge.name }} find drawn at=0
{% for id in point.ids -%}
echo "jeweller point {{ id }} delay_{{ edge.name }}=$&delay_{{ edge.name }} transition_{{ edge.name }}=$&transition_{{ edge.name }} settled_{{ edge.name }}=$&settled_{{ edge.name }} charge_{{ edge.name }}=$&charge_{{ edge.name }} energy_{{ edge.name }}=$&energy_{{ edge.name }} static_{{ edge.name }}=$&static_{{ edge.name }}"
{% endfor -%}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
