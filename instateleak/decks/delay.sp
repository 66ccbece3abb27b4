* {{ cell.name }}: delay, slew and supply charge of every arc at {{ corner.name }}
* ------------------------------------------------------------------
* delay.sp: one model load, every table point in the control loop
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
{% for pin in outputs %}
c_{{ pin }} {{ pin }} 0 1f
{% endfor %}

{% if holds %}
* three-state outputs: a source behind a switch, closed to hold the output at the
* other rail until an enable edge starts and at half supply through a disable edge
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
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
* Every plot is destroyed once printed, because ngspice keeps each transient
* and each later point then costs more (a21oi_1: 321 s of CPU against 68 s).
set numdgt=10
{% for point in points %}

* {{ point.label }}
{% for pin, wave in point.levels %}
alter @v_{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
{% for pin, farads in point.loads %}
alter c_{{ pin }} = {{ farads }}
{% endfor %}
{% for pin, volts, close in point.holds %}
alter @v_hold_{{ pin }}[pwl] = [ 0 {{ volts }} {{ point.stop }} {{ volts }} ]
alter @v_close_{{ pin }}[pwl] = [ {{ close }} ]
{% endfor %}
{% if point.settle %}
stop when {{ point.settle }}
{% endif %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
{% if point.release %}
* disable: the holding source's current falls as the driver lets go
meas tran p{{ point.index }}_before find i(v_hold_{{ point.output }}) at={{ point.start }}
let p{{ point.index }}_level = p{{ point.index }}_before * {{ point.release }}
let p{{ point.index }}_end = i(v_hold_{{ point.output }})[length(time) - 1]
meas tran p{{ point.index }}_delay trig v({{ point.pin }}) val={{ point.input_mid }} {{ point.input_edge }}=1 targ i(v_hold_{{ point.output }}) val=$&p{{ point.index }}_level cross=1
let p{{ point.index }}_slew = 0
{% else %}
let p{{ point.index }}_end = v({{ point.output }})[length(time) - 1]
meas tran p{{ point.index }}_delay trig v({{ point.pin }}) val={{ point.input_mid }} {{ point.input_edge }}=1{{ point.after }} targ v({{ point.output }}) val={{ point.output_mid }} {{ point.output_edge }}=1{{ point.after }}
meas tran p{{ point.index }}_slew trig v({{ point.output }}) val={{ point.slew_from }} {{ point.output_edge }}=1{{ point.after }} targ v({{ point.output }}) val={{ point.slew_to }} {{ point.output_edge }}=1{{ point.after }}
{% endif %}
{% for supply in supplies %}
meas tran p{{ point.index }}_q_{{ supply.node }} integ i(v_{{ supply.node }}) from={{ point.start }} to={{ point.stop }}
{% endfor %}
print p{{ point.index }}_points {% if point.release %}p{{ point.index }}_before {% endif %}p{{ point.index }}_end p{{ point.index }}_delay p{{ point.index }}_slew {% for supply in supplies %}p{{ point.index }}_q_{{ supply.node }} {% endfor %}

destroy all
{% if point.settle %}
delete all
{% endif %}

{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
