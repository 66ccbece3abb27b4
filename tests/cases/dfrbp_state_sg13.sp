* sg13g2_dfrbp_1 at typ 25 C: state !CLK&D&RESET_B&Q by a plain transient
* ------------------------------------------------------------------
* dfrbp_state_sg13.sp: second deck for a flip-flop's leakage state
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25
.option gmin=1e-15 method=gear

* no nodeset: a clock pulse stores 1 from D high, and the currents are read
* at the end of a 10 ms transient
vdd  vdd  0 1.2
vss  vss  0 0
vrst rst  0 1.2
vd   d    0 1.2
vclk clk  0 pwl(0 0 1n 0 1.1n 1.2 2n 1.2 2.1n 0)
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 10p 10m 0 100u
let last = length(time) - 1
let q_end = v(q)[last]
let current_vdd = i(vdd)[last]
let current_vd = i(vd)[last]
let current_vrst = i(vrst)[last]
let current_vclk = i(vclk)[last]
print q_end current_vdd current_vd current_vrst current_vclk
.endc
.end
