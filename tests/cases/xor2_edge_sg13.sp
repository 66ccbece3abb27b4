* sg13g2_xor2_1 at typ 25 C: A rise to X with B held low, then with B held high
* ------------------------------------------------------------------
* xor2_edge_sg13.sp: second deck for the non-unate delay check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25

vdd vdd 0 1.2
vss vss 0 0
va  a   0 pwl(0 0 100p 0 {100p + $RAMP} 1.2)
vb  b   0 0
cx  x   0 $LOAD
x1 x a b vdd vss sg13g2_xor2_1

.control
set num_threads=1
set numdgt=10

* B low: X follows A
tran 0.5p $STOP 0 0.5p
meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
print rise_delay

* B high: X inverts A
alter vb dc=1.2
tran 0.5p $STOP 0 0.5p
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 fall=1
print fall_delay
.endc
.end
