* sg13g2_dfrbp_1 at typ 25 C: D edge at an offset from the CLK rise, by plain transients
* ------------------------------------------------------------------
* dfrbp_setup_sg13.sp: second deck for the setup and hold checks
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

* a clock pulse at 0.1 ns stores the first level of D; D then moves to its
* second level at 1 ns, its third with its 50 % point at 3 ns - $LEAD, and
* the measured CLK rise has its 50 % point at 3 ns
.param ramp = $RAMP
.param lead = $LEAD
vdd  vdd  0 1.2
vss  vss  0 0
vrst rst  0 1.2
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n 0 {3n - ramp / 2} 0 {3n + ramp / 2} 1.2)
vd   d    0 pwl(0 $D1 1n $D1 1.05n $D2 {3n - lead - ramp / 2} $D2 {3n - lead + ramp / 2} $D3)
cq   q    0 5f
cqn  qn   0 5f
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 1p 5n 0 1p
let q_end = v(q)[length(time) - 1]
print q_end
if q_end $CAPTURED 0.6
meas tran clock_to_q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 $EDGE=1 td=2n
print clock_to_q
end
.endc
.end
