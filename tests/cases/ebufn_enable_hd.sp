* ebufn_2 at tt 25 C: TE_B fall drives Z high from the steady disabled state
* ------------------------------------------------------------------
* ebufn_enable_hd.sp: second deck for the three-state enable check
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0
va   a    0 1.8

* disabled from the operating point on, enabled by one ramp at 100 ps
vte  te_b 0 pwl(0 1.8 100p 1.8 {100p + $RAMP} 0)

* Z held at 0 V through 1 ohm until the enabling edge starts
vhold hold 0 0
vctl  ctl  0 pwl(0 1 100p 1 101p 0)
shold hold z ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
cz   z    0 $LOAD

x1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran low_before find v(z) at=99p
meas tran enable_delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 rise=1
print low_before enable_delay
.endc
.end
