* sky130_fd_sc_hd__dfrbp_1 at tt 125 C: RESET_B released at an offset from the CLK rise, by plain transients
* ------------------------------------------------------------------
* dfrbp_removal_hd.sp: second deck for the removal check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 125

* a clock pulse at 0.1 ns stores 1 with D high, RESET_B falls at 1 ns and
* clears it, D stays high, the measured CLK rise has its 50 % point at
* 2 ns plus the reset ramp, and RESET_B rises with its 50 % point the
* offset after it
.param cramp = $CLOCK_RAMP
.param rramp = $RESET_RAMP
.param clock_at = {2n + rramp}
.param offset = 0
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.8 0.5n 1.8 0.55n 0 {clock_at - cramp / 2} 0 {clock_at + cramp / 2} 1.8)
vd   d    0 1.8
vrst rst  0 pwl(0 1.8 1n 1.8 1.05n 0 {clock_at + offset - rramp / 2} 0 {clock_at + offset + rramp / 2} 1.8)
cq   q    0 5f
cqn  qn   0 5f
x1 clk d rst vgnd vnb vpb vpwr q qn sky130_fd_sc_hd__dfrbp_1

.control
set num_threads=1
set numdgt=10

* at the written removal
alterparam offset = $HELD
reset
tran 1p $STOP 0 1p
meas tran held_q_max max v(q) from=1.8n
let held_q_end = v(q)[length(time) - 1]
print held_q_max held_q_end

* released earlier
alterparam offset = $EARLY
reset
tran 1p $STOP 0 1p
meas tran early_q_max max v(q) from=1.8n
let early_q_end = v(q)[length(time) - 1]
print early_q_max early_q_end
.endc
.end
