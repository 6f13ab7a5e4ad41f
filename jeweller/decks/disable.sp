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
r_pull_{{ pin | lower }} {{ pin | lower }} pull_{{ pin | lower }} {{ pull_ohms }}
v_pull_{{ pin | lower }} pull_{{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor -%}
x_dut {{ ports | join(' ') | lower }} {{ cell }}
.option noinit klu method=gear reltol={{ reltol }} chgtol={{ chgtol }} trtol={{ trtol }}
.control
set num_threads=1
save all {{ stage | join(' ') }}
{% for point in points %}
alter r_pull_{{ point.output }} = {{ pull_ohms }}
{% for pin in outputs -%}
alter c_{{ pin | lower }} = {{ point.loads[pin] }}
{% endfor -%}
{% for edge in point.edges %}
{% for pin, wave in edge.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_pull_{{ point.output }}[pwl] = [ {{ edge.pull }} ]
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran level_{{ edge.name }} find v({{ point.output }}) at={{ point.level_at }}
meas tran delay_{{ edge.name }} trig v({{ point.input }}) val={{ edge.input_at }} {{ edge.input_edge }}=1 targ v({{ point.output }}) val={{ edge.moved }} {{ edge.output_edge }}=1
meas tran settled_{{ edge.name }} find v({{ point.output }}) at={{ point.end }}
meas tran charge_{{ edge.name }} integ i(v_{{ point.input }}) from=0 to={{ point.stop }}
echo "jeweller point {{ point.id }} delay_{{ edge.name }}=$&delay_{{ edge.name }} level_{{ edge.name }}=$&level_{{ edge.name }} settled_{{ edge.name }}=$&settled_{{ edge.name }} charge_{{ edge.name }}=$&charge_{{ edge.name }}"
destroy all
{% endfor %}
alter r_pull_{{ point.output }} = {{ short_ohms }}
alter c_{{ point.output }} = {{ off_load }}
{% for edge in point.edges %}
{% for pin, wave in edge.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_pull_{{ point.output }}[pwl] = [ {{ edge.hold }} ]
alter @v_{{ point.input }}[pwl] = [ {{ edge.wave }} ]
tran {{ point.release_step }} {{ point.release_stop }} 0 {{ point.release_step }}
let stage = {{ point.stage }}
let share = stage / stage[0]
meas tran transition_{{ edge.name }} trig share val={{ edge.upper }} fall=last targ share val={{ edge.lower }} fall=last
meas tran released_{{ edge.name }} find share at={{ point.release_end }}
echo "jeweller point {{ point.id }} transition_{{ edge.name }}=$&transition_{{ edge.name }} released_{{ edge.name }}=$&released_{{ edge.name }}"
destroy all
{% endfor %}
alter @v_{{ point.input }}[pwl] = [ {{ point.held }} ]
{% for off in point.off %}
{% for pin, wave in off.sides -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter @v_pull_{{ point.output }}[pwl] = [ {{ off.pull }} ]
tran {{ point.off_step }} {{ point.off_stop }} 0 {{ point.off_step }}
meas tran {{ off.name }} integ i(v_pull_{{ point.output }}) from=0 to={{ point.off_stop }}
echo "jeweller point {{ point.id }} {{ off.name }}=$&{{ off.name }}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
