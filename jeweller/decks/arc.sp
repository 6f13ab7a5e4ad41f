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
{% for pin, wave in point.sources -%}
alter @v_{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
{% for pin in outputs -%}
alter c_{{ pin | lower }} = {{ point.loads[pin] }}
{% endfor -%}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran delay_first trig v({{ point.input }}) val={{ point.input_first }} {{ point.input_edge_first }}=1 targ v({{ point.output }}) val={{ point.output_first }} {{ point.output_edge_first }}=1
meas tran transition_first trig v({{ point.output }}) val={{ point.slew_start_first }} {{ point.output_edge_first }}=1 targ v({{ point.output }}) val={{ point.slew_end_first }} {{ point.output_edge_first }}=1
meas tran delay_second trig v({{ point.input }}) val={{ point.input_second }} {{ point.input_edge_second }}=1 td={{ point.second }} targ v({{ point.output }}) val={{ point.output_second }} {{ point.output_edge_second }}=1 td={{ point.second }}
meas tran transition_second trig v({{ point.output }}) val={{ point.slew_start_second }} {{ point.output_edge_second }}=1 td={{ point.second }} targ v({{ point.output }}) val={{ point.slew_end_second }} {{ point.output_edge_second }}=1 td={{ point.second }}
meas tran settled_first find v({{ point.output }}) at={{ point.second }}
meas tran settled_second find v({{ point.output }}) at={{ point.end }}
meas tran charge_first integ i(v_{{ point.input }}) from=0 to={{ point.second }}
meas tran charge_second integ i(v_{{ point.input }}) from={{ point.second }} to={{ point.stop }}
echo "jeweller point {{ point.id }} delay_first=$&delay_first transition_first=$&transition_first delay_second=$&delay_second transition_second=$&transition_second settled_first=$&settled_first settled_second=$&settled_second charge_first=$&charge_first charge_second=$&charge_second"
destroy all
{% endfor %}
.endc
.end
