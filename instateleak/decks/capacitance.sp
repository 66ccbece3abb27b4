* {{ cell.name }}: input pin capacitance at {{ corner.name }}
* ------------------------------------------------------------------
* capacitance.sp: charge over swing during every input edge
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

{% if driven %}
* three-state outputs: a source behind 1e15 ohm, brought to 1 ohm, with the load
* set aside, while the output's own capacitance is measured with the driver off
{% for pin in driven %}
v_drive_{{ pin }} drive_{{ pin }} 0 dc 0 pwl(0 0 1n 0)
r_drive_{{ pin }} drive_{{ pin }} {{ pin }} 1e15
{% endfor %}

{% endif %}
xdut {{ ports | join(" ") }} {{ cell.name }}

.control
* one thread: ngspice otherwise runs OSDI and BSIM4 loading on several
set num_threads=1
* Every plot is destroyed once printed, because ngspice keeps each transient
* and each later point then costs more (a21oi_1: 321 s of CPU against 68 s).
set numdgt=10
{% for trial in trials %}

* {{ trial.pin }} {{ trial.edge }} with {{ trial.side }}
{% for pin, before, after in trial.levels %}
alter @v_{{ pin }}[pwl] = [ 0 {{ before }} {{ edge_start }} {{ before }} {{ edge_end }} {{ after }} ]
{% endfor %}
{% if trial.output %}
alter r_drive_{{ trial.pin }} = 1
alter c_{{ trial.pin }} = 1e-21
{% endif %}
tran {{ step }} {{ stop }} 0 {{ max_step }}
let c{{ trial.index }}_points = length(time)
meas tran c{{ trial.index }}_charge integ i(v_{{ trial.source }}) from={{ edge_start }} to={{ edge_end }}
print c{{ trial.index }}_points c{{ trial.index }}_charge
destroy all
{% if trial.output %}
alter r_drive_{{ trial.pin }} = 1e15
alter c_{{ trial.pin }} = {{ load }}
alter @v_drive_{{ trial.pin }}[pwl] = [ 0 0 {{ edge_start }} 0 ]
{% endif %}
{% endfor %}

* CPU split of the whole deck
rusage all
.endc
.end
