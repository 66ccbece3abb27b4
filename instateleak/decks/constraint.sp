* {{ cell.name }}: one step of the constraint searches at {{ corner.name }}
* ------------------------------------------------------------------
* constraint.sp: one model load, every probe in the control loop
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
c_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
set numdgt=10
{% for probe in probes %}

* {{ probe.label }}
{% for pin, wave in probe.levels %}
alter @v_{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
{% if probe.settle %}
stop when {{ probe.settle }}
{% endif %}
tran {{ probe.step }} {{ probe.stop }} 0 {{ probe.step }}
let c{{ probe.index }}_points = length(time)
let c{{ probe.index }}_end = v({{ probe.output }})[length(time) - 1]
{% if probe.rule == "pushout" %}
* clock-to-Q is measured only where the bit was captured, so that a late probe prints no error
if c{{ probe.index }}_end {{ probe.captured }} {{ probe.output_mid }}
meas tran c{{ probe.index }}_clock_to_q trig v({{ probe.clock }}) val={{ probe.clock_mid }} rise=1 td={{ probe.after }} targ v({{ probe.output }}) val={{ probe.output_mid }} {{ probe.output_edge }}=1 td={{ probe.after }}
print c{{ probe.index }}_clock_to_q
end
{% elif probe.rule == "held" %}
* Q's excursion from the first probe edge on, after the history that stored it
meas tran c{{ probe.index }}_highest max v({{ probe.output }}) from={{ probe.watch }}
meas tran c{{ probe.index }}_lowest min v({{ probe.output }}) from={{ probe.watch }}
print c{{ probe.index }}_highest c{{ probe.index }}_lowest
{% endif %}
print c{{ probe.index }}_points c{{ probe.index }}_end

destroy all
{% if probe.settle %}
delete all
{% endif %}

{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
