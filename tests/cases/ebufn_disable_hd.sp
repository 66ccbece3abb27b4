* ebufn_2 at tt 25 C: TE_B rise releases a high Z held at half supply
* ------------------------------------------------------------------
* ebufn_disable_hd.sp: second deck for the three-state disable check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va   a    0 1.8
vte  te_b 0 pwl(0 0 100p 0 {100p + $RAMP} 1.8)
vz   z    0 0.9
x1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran held find i(vz) at=100p
let tenth = held / 10
meas tran disable_delay trig v(te_b) val=0.9 rise=1 targ i(vz) val=$&tenth cross=1
print held disable_delay
.endc
.end
