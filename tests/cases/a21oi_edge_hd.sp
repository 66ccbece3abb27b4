* a21oi_1 at tt 25 C: one A1 fall to Y rise by a plain transient
* ------------------------------------------------------------------
* a21oi_edge_hd.sp: second deck for the delay and energy checks
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va1  a1   0 pwl(0 1.8 100p 1.8 {100p + $RAMP} 0)
va2  a2   0 1.8
vb1  b1   0 0
cy   y    0 $LOAD
x1 a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_1

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran edge_delay trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
print edge_delay
wrdata $WAVES i(vpwr) i(vpb)
.endc
.end
