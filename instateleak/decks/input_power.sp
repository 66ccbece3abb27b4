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

{% if holds %}
* three-state outputs: a source behind a switch, closed to hold a floating
* output at a rail as another driver on the bus would
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
{% for pin in holds %}
v_hold_{{ pin }} hold_{{ pin }} 0 dc 0 pwl(0 0 1n 0)
v_close_{{ pin }} close_{{ pin }} 0 dc 0 pwl(0 0 1n 0)
s_hold_{{ pin }} hold_{{ pin }} {{ pin }} close_{{ pin }} 0 hold_switch
{% endfor %}

{% endif %}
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
{% for pin, volts, close in point.holds %}
alter @v_hold_{{ pin }}[pwl] = [ 0 {{ volts }} {{ point.stop }} {{ volts }} ]
alter @v_close_{{ pin }}[pwl] = [ 0 {{ close }} {{ point.stop }} {{ close }} ]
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
