* sg13g2_dfrbp_1 at typ 25 C: RESET_B released at an offset from the CLK rise, by plain transients
* ------------------------------------------------------------------
* dfrbp_removal_sg13.sp: second deck for the removal check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

* a clock pulse at 0.1 ns stores 1 with D high, RESET_B falls at 1 ns and
* clears it, D stays high, the measured CLK rise has its 50 % point at
* 2 ns plus the reset ramp, and RESET_B rises with its 50 % point the
* offset after it
.param cramp = $CLOCK_RAMP
.param rramp = $RESET_RAMP
.param clock_at = {2n + rramp}
.param offset = 0
vdd  vdd  0 1.2
vss  vss  0 0
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.2 0.5n 1.2 0.55n 0 {clock_at - cramp / 2} 0 {clock_at + cramp / 2} 1.2)
vd   d    0 1.2
vrst rst  0 pwl(0 1.2 1n 1.2 1.05n 0 {clock_at + offset - rramp / 2} 0 {clock_at + offset + rramp / 2} 1.2)
cq   q    0 5f
cqn  qn   0 5f
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
set numdgt=10

* at the written removal
alterparam offset = $HELD
reset
tran 5p $STOP 0 5p
meas tran held_q_max max v(q) from=1.8n
let held_q_end = v(q)[length(time) - 1]
print held_q_max held_q_end

* released earlier
alterparam offset = $EARLY
reset
tran 5p $STOP 0 5p
meas tran early_q_max max v(q) from=1.8n
let early_q_end = v(q)[length(time) - 1]
print early_q_max early_q_end
.endc
.end
