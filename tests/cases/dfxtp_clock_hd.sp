* sky130_fd_sc_hd__dfxtp_1 at tt 25 C: one CLK rise to Q rise by a plain transient
* ------------------------------------------------------------------
* dfxtp_clock_hd.sp: second deck for the clock-to-Q check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
* a first pulse stores 0, D then rises, and the second clock edge is measured
vclk clk  0 pwl(0 0 0.2n 0 0.25n 1.8 0.8n 1.8 0.85n 0 2n 0 {2n + $RAMP} 1.8)
vd   d    0 pwl(0 0 1.3n 0 1.35n 1.8)
cq   q    0 $LOAD
x1 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran clock_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=2n
print clock_to_q
.endc
.end
