* {{ cell.name }}: supply current of every static state at {{ corner.name }}
* ------------------------------------------------------------------
* leakage.sp: one model load, every state in the control loop
* ------------------------------------------------------------------
{% include "models.sp" %}
.include "{{ netlist }}"
.temp {{ corner.temp }}
* trapezoidal integration rings 1.3 mV on sky130 mux2_1's output after 20 ns, so gear is used
.option gmin=1e-15 method=gear
{% for node, volts in nodeset %}
.nodeset v(xdut.{{ node }})={{ volts }}
{% endfor %}

* supplies and bias
{% for supply in supplies %}
v_{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}

* inputs
{% for pin in inputs %}
v_{{ pin }} {{ pin }} 0 dc 0 pwl(0 0 1n 0)
{% endfor %}

{% if held %}
* three-state outputs: a source behind 1e15 ohm, brought to 1 ohm for the held-rail operating points
{% for pin in held %}
v_hold_{{ pin }} hold_{{ pin }} 0 dc 0
r_hold_{{ pin }} hold_{{ pin }} {{ pin }} 1e15
{% endfor %}

{% endif %}
xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
* Every plot is destroyed once printed, because ngspice keeps each transient
* and each later point then costs more (a21oi_1: 321 s of CPU against 68 s).
set numdgt=10
{% for state in states %}

* state {{ state.label }} ({{ state.when }}), {{ state.entered }}
{% for entry in state.entries %}
{% for pin, wave, after in entry.waves %}
alter @v_{{ pin }}[pwl] = [ {{ wave }} ]
alter v_{{ pin }} dc = {{ after }}
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ max_step }}
let s{{ state.index }}_e{{ entry.index }}_points = length(time)
{% for name, probe in probes %}
let s{{ state.index }}_e{{ entry.index }}_{{ name }} = {{ probe }}[length(time) - 1]
meas tran s{{ state.index }}_e{{ entry.index }}_half_{{ name }} find {{ probe }} at={{ half }}
{% endfor %}
print s{{ state.index }}_e{{ entry.index }}_points {% for name, probe in probes %}s{{ state.index }}_e{{ entry.index }}_{{ name }} s{{ state.index }}_e{{ entry.index }}_half_{{ name }} {% endfor %}

destroy all

{% endfor %}
op
{% for name, probe in probes %}
let s{{ state.index }}_op_{{ name }} = {{ probe }}
{% endfor %}
{% for source in sources %}
let s{{ state.index }}_i_{{ source }} = i(v_{{ source }})
{% endfor %}
print {% for name, probe in probes %}s{{ state.index }}_op_{{ name }} {% endfor %}{% for source in sources %}s{{ state.index }}_i_{{ source }} {% endfor %}

destroy all

option gmin=1e-16
op
{% for source in sources %}
let s{{ state.index }}_fine_{{ source }} = i(v_{{ source }})
{% endfor %}
print {% for source in sources %}s{{ state.index }}_fine_{{ source }} {% endfor %}

destroy all

option gmin=1e-15
{% for rail, volts in rails %}

* {{ state.when }} with every three-state output held at {{ rail }}
{% for pin in held %}
alter v_hold_{{ pin }} dc = {{ volts }}
alter r_hold_{{ pin }} = 1
{% endfor %}
op
{% for source in held_sources %}
let s{{ state.index }}_{{ rail }}_i_{{ source }} = i(v_{{ source }})
{% endfor %}
print {% for source in held_sources %}s{{ state.index }}_{{ rail }}_i_{{ source }} {% endfor %}

destroy all

option gmin=1e-16
op
{% for source in held_sources %}
let s{{ state.index }}_{{ rail }}_fine_{{ source }} = i(v_{{ source }})
{% endfor %}
print {% for source in held_sources %}s{{ state.index }}_{{ rail }}_fine_{{ source }} {% endfor %}

destroy all

option gmin=1e-15
{% endfor %}
{% for pin in held %}
alter r_hold_{{ pin }} = 1e15
alter v_hold_{{ pin }} dc = 0
{% endfor %}
{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
