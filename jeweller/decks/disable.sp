* jeweller disable deck {{ deck }}: {{ cell }} at {{ corner }}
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
{% for pin in three_state -%}
r_hold_{{ pin | lower }} {{ pin | lower }} hold_{{ pin | lower }} {{ hold_ohms }}
v_hold_{{ pin | lower }} hold_{{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor -%}
x_dut {{ ports | join(' ') | lower }} {{ cell }}
.option noinit klu method=gear reltol={{ reltol }} chgtol={{ chgtol }} trtol={{ trtol }}
.control
set num_threads=1
save all {{ stage | join(' ') }}
{% for point in points %}
{% if point.ids %}
alter r_hold_{{ point.output }} = {{ hold_ohms }}
{% for pin in outputs -%}
alter c_{{ pin | lower }} = 1e-18
{% endfor -%}
{% for edge in point.edges %}
{% for pin, wave in edge.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_hold_{{ point.output }}[pwl] = [ {{ edge.hold }} ]
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.release_step }} {{ point.release_stop }} 0 {{ point.release_step }}
let stage = {{ point.stage }}
let share = stage / stage[0]
meas tran delay_{{ edge.name }} trig v({{ point.input }}) val={{ edge.input_at }} {{ edge.input_edge }}=1 targ share val={{ edge.lower }} fall=last
meas tran transition_{{ edge.name }} trig share val={{ edge.upper }} fall=last targ share val={{ edge.lower }} fall=last
meas tran released_{{ edge.name }} find share at={{ point.release_end }}
meas tran charge_{{ edge.name }} integ i(v_{{ point.input }}) from=0 to={{ point.release_stop }}
{% for id in point.ids -%}
echo "jeweller point {{ id }} delay_{{ edge.name }}=$&delay_{{ edge.name }} transition_{{ edge.name }}=$&transition_{{ edge.name }} released_{{ edge.name }}=$&released_{{ edge.name }} charge_{{ edge.name }}=$&charge_{{ edge.name }}"
{% endfor -%}
destroy all
{% endfor %}
alter @v_{{ point.input }}[pwl] = [ {{ point.held }} ]
{% for off in point.off %}
{% for pin, wave in off.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_hold_{{ point.output }}[pwl] = [ {{ off.drive }} ]
tran {{ point.off_step }} {{ point.off_stop }} 0 {{ point.off_step }}
meas tran {{ off.name }} integ i(v_hold_{{ point.output }}) from=0 to={{ point.off_stop }}
{% for id in point.ids -%}
echo "jeweller point {{ id }} {{ off.name }}=$&{{ off.name }}"
{% endfor -%}
destroy all
{% endfor %}
{% endif %}
alter r_hold_{{ point.output }} = {{ float_ohms }}
{% for edge in point.edges %}
{% for pin in outputs -%}
alter c_{{ pin | lower }} = {{ point.loads[edge.name][pin] }}
{% endfor -%}
{% for pin, wave in edge.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_hold_{{ point.output }}[pwl] = [ {{ edge.rail }} ]
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.release_step }} {{ point.release_stop }} 0 {{ point.release_step }}
let drawn = -(i(v_vpwr) + i(v_vpb)) * {{ vdd }}
meas tran energy_{{ edge.name }} integ drawn from=0 to={{ point.release_stop }}
meas tran static_{{ edge.name }} find drawn at=0
echo "jeweller point {{ point.id }} energy_{{ edge.name }}=$&energy_{{ edge.name }} static_{{ edge.name }}=$&static_{{ edge.name }}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
