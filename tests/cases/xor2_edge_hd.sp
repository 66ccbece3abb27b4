* xor2_1 at tt 25 C: A rise to X with B held low, then with B held high
* ------------------------------------------------------------------
* xor2_edge_hd.sp: second deck for the non-unate delay check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va   a    0 pwl(0 0 100p 0 {100p + $RAMP} 1.8)
vb   b    0 0
cx   x    0 $LOAD
x1 a b vgnd vnb vpb vpwr x sky130_fd_sc_hd__xor2_1

.control
set num_threads=1
set numdgt=10

* B low: X follows A
tran 0.5p $STOP 0 0.5p
meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
print rise_delay

* B high: X inverts A
alter vb dc=1.8
tran 0.5p $STOP 0 0.5p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 fall=1
print fall_delay
.endc
.end
