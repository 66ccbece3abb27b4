* {{ cell.name }}: written leakage states replayed at {{ corner.name }}
* ------------------------------------------------------------------
* replay.sp: one DC operating point per written state
* ------------------------------------------------------------------
{% include "models.sp" %}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option gmin=1e-15
{% if nodeset %}
* the stored bit of every state in this deck
{% for node, volts in nodeset %}
.nodeset v(xdut.{{ node }})={{ volts }}
{% endfor %}
{% endif %}

* supplies and bias
{% for supply in supplies %}
v_{{ supply.node }} {{ supply.node }} 0 dc {{ supply.volts }}
{% endfor %}

* inputs
{% for pin in inputs %}
v_{{ pin }} {{ pin }} 0 dc 0
{% endfor %}

{% if held %}
* three-state outputs: a source behind 1e15 ohm, at 1 ohm while a floating state is held at a rail
{% for pin in held %}
v_hold_{{ pin }} hold_{{ pin }} 0 dc 0
r_hold_{{ pin }} hold_{{ pin }} {{ pin }} 1e15
{% endfor %}

{% endif %}
xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread, as the pool runs a process a worker
set num_threads=1
set numdgt=10
{% for state in states %}

* state {{ state.index }}: {{ state.when }}
{% for pin, volts in state.levels %}
alter v_{{ pin }} dc = {{ volts }}
{% endfor %}
{% if state.rails %}
{% for rail, volts in state.rails %}
{% for pin in held %}
alter v_hold_{{ pin }} dc = {{ volts }}
alter r_hold_{{ pin }} = 1
{% endfor %}
op
{% for source in sources %}
let r{{ state.index }}_{{ rail }}_i_{{ source }} = i(v_{{ source }})
{% endfor %}
{% for pin in probes %}
let r{{ state.index }}_{{ rail }}_v_{{ pin }} = v({{ pin }})
{% endfor %}
print {% for source in sources %}r{{ state.index }}_{{ rail }}_i_{{ source }} {% endfor %}{% for pin in probes %}r{{ state.index }}_{{ rail }}_v_{{ pin }} {% endfor %}

{% endfor %}
{% for pin in held %}
alter r_hold_{{ pin }} = 1e15
alter v_hold_{{ pin }} dc = 0
{% endfor %}
{% else %}
op
{% for source in sources %}
let r{{ state.index }}_i_{{ source }} = i(v_{{ source }})
{% endfor %}
{% for pin in probes %}
let r{{ state.index }}_v_{{ pin }} = v({{ pin }})
{% endfor %}
print {% for source in sources %}r{{ state.index }}_i_{{ source }} {% endfor %}{% for pin in probes %}r{{ state.index }}_v_{{ pin }} {% endfor %}

{% endif %}
{% endfor %}
.endc
.end
