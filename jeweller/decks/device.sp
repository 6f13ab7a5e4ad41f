* jeweller device deck {{ deck }}: {{ model }} w={{ w }} l={{ l }} at {{ temp }} C
.lib {{ models }} {{ process }}
.temp {{ temp }}
x_dut d g s b {{ model }} w={{ w }} l={{ l }}
v_d d 0 0
v_g g 0 0
v_s s 0 0
v_b b 0 0
.control
set num_threads=1
{% for sweep in sweeps %}
alter v_d dc={{ sweep.vds }}
dc v_g 0 {{ sweep.stop }} {{ sweep.step }}
let gate = v(g)
let current = i(v_d)
let count = length(gate)
let k = 0
while k < count
let point = k + {{ sweep.first }}
let vgs = gate[k]
let id = current[k]
echo "jeweller point $&point vds={{ sweep.vds }} vgs=$&vgs id=$&id"
let k = k + 1
end
destroy all
{% endfor %}
.endc
.end
