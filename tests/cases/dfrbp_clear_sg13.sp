* sg13g2_dfrbp_1 at typ 25 C: a RESET_B low pulse of a given width, five plain transients at once
* ------------------------------------------------------------------
* dfrbp_clear_sg13.sp: second deck for the clear pulse check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

* Each probe k is one flip-flop with its own CLK and RESET_B, and D held
* high. A clock rise at 0.1 ns stores 1, and the clock then falls or stays
* high, as the probe's level gives. RESET_B falls with its 50 % point at
* 2 ns and rises the probe's width later, and Q must end cleared.
.param ramp = $RAMP
vdd  vdd  0 1.2
vss  vss  0 0
vd   d    0 1.2

.param width1 = $WIDTH1
vclk1 clk1 0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n {1.2 * $LEVEL1})
vrst1 rst1 0 pwl(0 1.2 {2n - ramp / 2} 1.2 {2n + ramp / 2} 0 {2n + width1 - ramp / 2} 0 {2n + width1 + ramp / 2} 1.2)
cq1   q1   0 5f
cqn1  qn1  0 5f
x1 q1 qn1 clk1 d rst1 vdd vss sg13g2_dfrbp_1

.param width2 = $WIDTH2
vclk2 clk2 0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n {1.2 * $LEVEL2})
vrst2 rst2 0 pwl(0 1.2 {2n - ramp / 2} 1.2 {2n + ramp / 2} 0 {2n + width2 - ramp / 2} 0 {2n + width2 + ramp / 2} 1.2)
cq2   q2   0 5f
cqn2  qn2  0 5f
x2 q2 qn2 clk2 d rst2 vdd vss sg13g2_dfrbp_1

.param width3 = $WIDTH3
vclk3 clk3 0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n {1.2 * $LEVEL3})
vrst3 rst3 0 pwl(0 1.2 {2n - ramp / 2} 1.2 {2n + ramp / 2} 0 {2n + width3 - ramp / 2} 0 {2n + width3 + ramp / 2} 1.2)
cq3   q3   0 5f
cqn3  qn3  0 5f
x3 q3 qn3 clk3 d rst3 vdd vss sg13g2_dfrbp_1

.param width4 = $WIDTH4
vclk4 clk4 0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n {1.2 * $LEVEL4})
vrst4 rst4 0 pwl(0 1.2 {2n - ramp / 2} 1.2 {2n + ramp / 2} 0 {2n + width4 - ramp / 2} 0 {2n + width4 + ramp / 2} 1.2)
cq4   q4   0 5f
cqn4  qn4  0 5f
x4 q4 qn4 clk4 d rst4 vdd vss sg13g2_dfrbp_1

.param width5 = $WIDTH5
vclk5 clk5 0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n {1.2 * $LEVEL5})
vrst5 rst5 0 pwl(0 1.2 {2n - ramp / 2} 1.2 {2n + ramp / 2} 0 {2n + width5 - ramp / 2} 0 {2n + width5 + ramp / 2} 1.2)
cq5   q5   0 5f
cqn5  qn5  0 5f
x5 q5 qn5 clk5 d rst5 vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10
tran 1p $STOP 0 1p

* Q's stored 1 before the pulse, and its end

meas tran q1_before find v(q1) at=1.9n
let q1_end = v(q1)[length(time) - 1]
print q1_end

meas tran q2_before find v(q2) at=1.9n
let q2_end = v(q2)[length(time) - 1]
print q2_end

meas tran q3_before find v(q3) at=1.9n
let q3_end = v(q3)[length(time) - 1]
print q3_end

meas tran q4_before find v(q4) at=1.9n
let q4_end = v(q4)[length(time) - 1]
print q4_end

meas tran q5_before find v(q5) at=1.9n
let q5_end = v(q5)[length(time) - 1]
print q5_end
.endc
.end
