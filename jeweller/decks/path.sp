* jeweller path deck {{ deck }}: {{ cells | join(' ') }} at {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
{% for subckt in subckts -%}
{{ subckt }}
{% endfor -%}
v_vpwr vpwr 0 {{ vdd }}
v_vgnd vgnd 0 0
v_{{ input }} {{ input }} 0 pwl(0 0 1 0)
{% for stage in stages -%}
x_{{ stage.name }} {{ stage.nets | join(' ') }} {{ stage.cell }}
{% endfor -%}
c_{{ output }} {{ output }} 0 {{ load }}
{% for net in open -%}
c_{{ net }} {{ net }} 0 1e-18
{% endfor -%}
.option noinit klu method=gear reltol={{ reltol }} chgtol={{ chgtol }} trtol={{ trtol }}
.control
set num_threads=1
{% for edge in edges %}
alter @v_{{ input }}[pwl] = [ {{ edge.wave }} ]
tran {{ step }} {{ stop }} 0 {{ step }}
{% for stage in edge.stages -%}
meas tran {{ stage.measure }} trig v({{ input }}) val={{ edge.input_at }} {{ edge.input_edge }}=1 targ v({{ stage.net }}) val={{ stage.output_at }} {{ stage.output_edge }}=1
{% endfor -%}
meas tran settled_{{ edge.name }} find v({{ output }}) at={{ end }}
echo "jeweller point 0 {% for stage in edge.stages %}{{ stage.measure }}=$&{{ stage.measure }} {% endfor %}settled_{{ edge.name }}=$&settled_{{ edge.name }}"
destroy all
{% endfor %}
.endc
.end
