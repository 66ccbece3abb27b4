* {{ kit.name }}: chain delay from in to out at {{ corner.name }}
* ------------------------------------------------------------------
* path.sp: timed chain of cells, every operating point
* ------------------------------------------------------------------
{% include "models.sp" %}
.include "{{ netlist }}"
.temp {{ corner.temp }}

* supplies and bias
{% for supply in supplies %}
v_{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}

* held side inputs
{% for node, volts in held %}
v_{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}

* input ramp and output load
v_in in 0 dc 0 pwl(0 0 1n 0)
c_out out 0 1f

* chain
{% for stage in stages %}
{{ stage.instance }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
set numdgt=10
{% for point in points %}

* {{ point.label }}
alter @v_in[pwl] = [ 0 {{ point.before }} {{ point.start }} {{ point.before }} {{ point.end }} {{ point.after }} ]
alter c_out = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
meas tran p{{ point.index }}_delay trig v(in) val={{ point.input_mid }} {{ point.input_edge }}=1 targ v(out) val={{ point.output_mid }} {{ point.output_edge }}=1
print p{{ point.index }}_points p{{ point.index }}_delay
{% endfor %}
.endc
.end
