* sg13g2_a21oi_1 at typ 25 C: one A1 fall to Y rise by a plain transient
* ------------------------------------------------------------------
* a21oi_edge_sg13.sp: second deck for the delay and energy checks
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

vdd vdd 0 1.2
vss vss 0 0
va1 a1  0 pwl(0 1.2 100p 1.2 {100p + $RAMP} 0)
va2 a2  0 1.2
vb1 b1  0 0
cy  y   0 $LOAD
x1 y a1 a2 b1 vdd vss sg13g2_a21oi_1

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran edge_delay trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
print edge_delay
wrdata $WAVES i(vdd)
.endc
.end
