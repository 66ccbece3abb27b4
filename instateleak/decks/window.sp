* {{ cell.name }}: supply current of data edges about the clock edge at {{ corner.name }}
* ------------------------------------------------------------------
* window.sp: one model load, every data offset in the control loop
* ------------------------------------------------------------------
{% include "models.sp" %}
.include "{{ netlist }}"
.temp {{ corner.temp }}

* Gear integration: the trapezoidal method rings on the supply current and crosses itself within picoseconds
.options method=gear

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
c_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
{% for run in runs %}

* {{ run.label }}
{% for pin, wave in run.levels %}
alter @v_{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
tran {{ step }} {{ stop }} {{ record }} {{ step }}
let w{{ run.index }}_end = v({{ output }})[length(time) - 1]
* clock-to-Q is measured only where Q moved to the new bit, so that a run that kept the old one prints no error
if w{{ run.index }}_end {{ run.moved }} {{ output_mid }}
meas tran w{{ run.index }}_clock_to_q trig v({{ clock }}) val={{ clock_mid }} rise=1 td={{ clock_start }} targ v({{ output }}) val={{ output_mid }} {{ run.output_edge }}=1 td={{ clock_start }}
print w{{ run.index }}_clock_to_q
end
wrdata run{{ run.index }}.txt {% for supply in supplies %}i(v_{{ supply.node }}) {% endfor %}v({{ output }})
print w{{ run.index }}_end
destroy all
{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
