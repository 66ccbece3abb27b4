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

xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
* Every plot is destroyed once printed, because ngspice keeps each transient
* and each later point then costs more (a21oi_1: 321 s of CPU against 68 s).
set numdgt=10
{% for point in points %}

* {{ point.label }}
{% for pin, before, after in point.levels %}
alter @v_{{ pin }}[pwl] = [ 0 {{ before }} {{ point.start }} {{ before }} {{ point.end }} {{ after }} ]
{% endfor %}
{% for pin, farads in point.loads %}
alter c_{{ pin }} = {{ farads }}
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
let p{{ point.index }}_end = v({{ point.output }})[length(time) - 1]
meas tran p{{ point.index }}_delay trig v({{ point.pin }}) val={{ point.input_mid }} {{ point.input_edge }}=1 targ v({{ point.output }}) val={{ point.output_mid }} {{ point.output_edge }}=1
meas tran p{{ point.index }}_slew trig v({{ point.output }}) val={{ point.slew_from }} {{ point.output_edge }}=1 targ v({{ point.output }}) val={{ point.slew_to }} {{ point.output_edge }}=1
{% for supply in supplies %}
meas tran p{{ point.index }}_q_{{ supply.node }} integ i(v_{{ supply.node }}) from={{ point.start }} to={{ point.stop }}
{% endfor %}
print p{{ point.index }}_points p{{ point.index }}_end p{{ point.index }}_delay p{{ point.index }}_slew {% for supply in supplies %}p{{ point.index }}_q_{{ supply.node }} {% endfor %}

destroy all

{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
