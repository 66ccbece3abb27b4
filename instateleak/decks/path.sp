{% if register is defined %}
* {{ kit.name }}: registered path from clk to the capturing D at {{ corner.name }}
{% else %}
* {{ kit.name }}: chain delay from in to out at {{ corner.name }}
{% endif %}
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

{% if register is defined %}
* clock, launching data and load on Q
v_clk {{ nets.clock }} 0 dc 0 pwl(0 0 1n 0)
v_d {{ nets.data }} 0 dc 0 pwl(0 0 1n 0)
c_q {{ nets.q }} 0 1f

* {{ register }} pair and chain
{% else %}
* input ramp and output load
v_in in 0 dc 0 pwl(0 0 1n 0)
c_out out 0 1f

* chain
{% endif %}
{% for stage in stages %}
{{ stage.instance }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
set numdgt=10
{% for point in points %}

* {{ point.label }}
{% if register is defined %}
alter @v_clk[pwl] = [ {{ point.clock }} ]
alter @v_d[pwl] = [ {{ point.data }} ]
alter c_q = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
meas tran p{{ point.index }}_q_before find v({{ nets.q }}) at={{ point.measured }}
meas tran p{{ point.index }}_q_after find v({{ nets.q }}) at={{ point.settled }}
meas tran p{{ point.index }}_delay trig v({{ nets.clock }}) val={{ point.clock_mid }} rise=1 td={{ point.measured }} targ v({{ nets.end }}) val={{ point.output_mid }} {{ point.output_edge }}=1 td={{ point.measured }}
print p{{ point.index }}_points p{{ point.index }}_q_before p{{ point.index }}_q_after p{{ point.index }}_delay
{% else %}
alter @v_in[pwl] = [ 0 {{ point.before }} {{ point.start }} {{ point.before }} {{ point.end }} {{ point.after }} ]
alter c_out = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
let p{{ point.index }}_points = length(time)
meas tran p{{ point.index }}_delay trig v(in) val={{ point.input_mid }} {{ point.input_edge }}=1 targ v(out) val={{ point.output_mid }} {{ point.output_edge }}=1
print p{{ point.index }}_points p{{ point.index }}_delay
{% endif %}
{% endfor %}
.endc
.end
