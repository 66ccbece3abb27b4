* sg13g2_dfrbp_1 at typ 25 C: RESET_B release at an offset from the CLK rise, four plain transients at once
* ------------------------------------------------------------------
* dfrbp_recovery_sg13.sp: second deck for the recovery check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

* Each probe k is one flip-flop with its own RESET_B, on a shared clock and
* D held high. RESET_B is low from the operating point on, so Q starts
* cleared, and rises with its 50 % point the probe's lead ahead of 1.5 ns.
* The measured CLK rise, whose 50 % point is at 1.5 ns, must then store 1.
* The clock and RESET_B have ramps of their own.
.param clock_ramp = $CLOCK_RAMP
.param reset_ramp = $RESET_RAMP
vdd  vdd  0 1.2
vss  vss  0 0
vd   d    0 1.2
vclk clk  0 pwl(0 0 {1.5n - clock_ramp / 2} 0 {1.5n + clock_ramp / 2} 1.2)

.param lead1 = $LEAD1
vrst1 rst1 0 pwl(0 0 {1.5n - lead1 - reset_ramp / 2} 0 {1.5n - lead1 + reset_ramp / 2} 1.2)
cq1   q1   0 5f
cqn1  qn1  0 5f
x1 q1 qn1 clk d rst1 vdd vss sg13g2_dfrbp_1

.param lead2 = $LEAD2
vrst2 rst2 0 pwl(0 0 {1.5n - lead2 - reset_ramp / 2} 0 {1.5n - lead2 + reset_ramp / 2} 1.2)
cq2   q2   0 5f
cqn2  qn2  0 5f
x2 q2 qn2 clk d rst2 vdd vss sg13g2_dfrbp_1

.param lead3 = $LEAD3
vrst3 rst3 0 pwl(0 0 {1.5n - lead3 - reset_ramp / 2} 0 {1.5n - lead3 + reset_ramp / 2} 1.2)
cq3   q3   0 5f
cqn3  qn3  0 5f
x3 q3 qn3 clk d rst3 vdd vss sg13g2_dfrbp_1

.param lead4 = $LEAD4
vrst4 rst4 0 pwl(0 0 {1.5n - lead4 - reset_ramp / 2} 0 {1.5n - lead4 + reset_ramp / 2} 1.2)
cq4   q4   0 5f
cqn4  qn4  0 5f
x4 q4 qn4 clk d rst4 vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 1p $STOP 0 1p

* Q before the clock edge, at the end, and clock-to-Q where Q ends high

meas tran q1_before find v(q1) at=1.4n
let q1_end = v(q1)[length(time) - 1]
print q1_end
if q1_end > 0.6
meas tran clock_to_q1 trig v(clk) val=0.6 rise=1 targ v(q1) val=0.6 rise=1
print clock_to_q1
end

meas tran q2_before find v(q2) at=1.4n
let q2_end = v(q2)[length(time) - 1]
print q2_end
if q2_end > 0.6
meas tran clock_to_q2 trig v(clk) val=0.6 rise=1 targ v(q2) val=0.6 rise=1
print clock_to_q2
end

meas tran q3_before find v(q3) at=1.4n
let q3_end = v(q3)[length(time) - 1]
print q3_end
if q3_end > 0.6
meas tran clock_to_q3 trig v(clk) val=0.6 rise=1 targ v(q3) val=0.6 rise=1
print clock_to_q3
end

meas tran q4_before find v(q4) at=1.4n
let q4_end = v(q4)[length(time) - 1]
print q4_end
if q4_end > 0.6
meas tran clock_to_q4 trig v(clk) val=0.6 rise=1 targ v(q4) val=0.6 rise=1
print clock_to_q4
end
.endc
.end
