* sky130_fd_sc_hd__dfxtp_1 at tt 25 C: a CLK high pulse of a given width, by a plain transient
* ------------------------------------------------------------------
* dfxtp_pulse_hd.sp: second deck for the pulse-width check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* a clock pulse at 0.1 ns stores 0 with D low, D rises at 1 ns, and the
* measured pulse crosses 50 % rising at 2 ns and falling $WIDTH later
.param ramp = $RAMP
.param width = $WIDTH
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
vclk clk  0 pwl(0 0 0.1n 0 0.15n 1.8 0.5n 1.8 0.55n 0 {2n - ramp / 2} 0 {2n + ramp / 2} 1.8 {2n + width - ramp / 2} 1.8 {2n + width + ramp / 2} 0)
vd   d    0 pwl(0 0 1n 0 1.05n 1.8)
cq   q    0 5f
x1 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set numdgt=10
tran 1p $STOP 0 1p
let q_end = v(q)[length(time) - 1]
print q_end
if q_end > 0.9
meas tran clock_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1.9n
print clock_to_q
end
.endc
.end
