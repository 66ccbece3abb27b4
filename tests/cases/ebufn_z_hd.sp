* ebufn_2 at tt 25 C: charge of Z with the driver off, for A low and A high
* ------------------------------------------------------------------
* ebufn_z_hd.sp: second deck for the three-state pin capacitance check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va   a    0 0
vte  te_b 0 1.8
vz   z    0 pwl(0 0 100p 0 $END 1.8)
x1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
set num_threads=1
set numdgt=10

* A low
tran 0.5p $STOP 0 0.5p
meas tran rise_low integ i(vz) from=100p to=$END
print rise_low
alter @vz[pwl] = [ 0 1.8 100p 1.8 $END 0 ]
tran 0.5p $STOP 0 0.5p
meas tran fall_low integ i(vz) from=100p to=$END
print fall_low

* A high
alter va dc=1.8
tran 0.5p $STOP 0 0.5p
meas tran fall_high integ i(vz) from=100p to=$END
print fall_high
alter @vz[pwl] = [ 0 0 100p 0 $END 1.8 ]
tran 0.5p $STOP 0 0.5p
meas tran rise_high integ i(vz) from=100p to=$END
print rise_high
.endc
.end
