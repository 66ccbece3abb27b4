* {{ cell.name }}: supply charge of the input edges that move no output at {{ corner.name }}
* ------------------------------------------------------------------
* input_power.sp: one edge a point, outputs at the grid's least load
* ------------------------------------------------------------------
{% include "models.sp" %}
.include "{{ netlist }}"
.temp {{ corner.temp }}

* supplies and bias
{% for supply in supplies %}
v_{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}

* inputs
{% for pin in inputs %}
v_{{ pin }} {{ pin }} 0 dc 0 pwl(0 0 1n 0)
{% endfor %}

* output loads
{% for pin, farads in loads %}
c_{{ pin }} {{ pin }} 0 {{ farads }}
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell.name }}
{% if preset %}

* stored bit, preset at the operating point and then released
{% for node, volts in preset %}
.ic v(xdut.{{ node }})={{ volts }}
{% endfor %}
{% endif %}

.control
set num_threads=1
set numdgt=10
{% for point in points %}

* {{ point.label }}
{% for pin, wave in point.levels %}
alter @v_{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
{% for pin in point.watched %}
meas tran p{{ point.index }}_low_{{ pin }} min v({{ pin }}) from={{ point.start }} to={{ point.stop }}
meas tran p{{ point.index }}_high_{{ pin }} max v({{ pin }}) from={{ point.start }} to={{ point.stop }}
{% endfor %}
{% for supply in supplies %}
meas tran p{{ point.index }}_q_{{ supply.node }} integ i(v_{{ supply.node }}) from={{ point.start }} to={{ point.stop }}
{% endfor %}
print p{{ point.index }}_points {% for pin in point.watched %}p{{ point.index }}_low_{{ pin }} p{{ point.index }}_high_{{ pin }} {% endfor %}{% for supply in supplies %}p{{ point.index }}_q_{{ supply.node }} {% endfor %}

destroy all
{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
