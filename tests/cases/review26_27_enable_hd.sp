* sky130_fd_sc_hd__ebufn_2 at tt 125 C: one enable edge after a chosen history
* ------------------------------------------------------------------
* review26_27_enable_hd.sp: steady disabled start or a float after driving
* ------------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 125

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vpb  vpb  0 1.8
vnb  vnb  0 0

* A takes its final level at 200 ps, after the disable edge of a driven history
va   a    0 pwl(0 $A_FIRST 200p $A_FIRST 210p $A_LAST)

* TE_B from its first level, disabled at 100 ps, enabled by one ramp at T0
vte  te_b 0 pwl(0 $TE_FIRST 100p $TE_FIRST 150p 1.8 $T0 1.8 {$T0 + $RAMP} 0)

* another driver holds Z at the other rail from 350 ps, or from the start, until T0
vhold hold 0 $HOLD_V
vctl  ctl  0 pwl(0 $HOLD_FIRST 350p $HOLD_FIRST 351p 1 $T0 1 {$T0 + 1p} 0)
shold hold z ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
cz   z    0 $LOAD

x1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran z_before find v(z) at={$T0 - 1p}
meas tran p_stack find v(x1.a_320_309#) at={$T0 - 1p}
meas tran n_stack find v(x1.a_392_47#) at={$T0 - 1p}
meas tran enable_rise trig v(te_b) val=0.9 fall=1 td={$T0 - 1p} targ v(z) val=0.9 rise=1 td={$T0 - 1p}
meas tran enable_fall trig v(te_b) val=0.9 fall=1 td={$T0 - 1p} targ v(z) val=0.9 fall=1 td={$T0 - 1p}
meas tran q_vpwr integ i(vpwr) from=$T0 to=$STOP
print z_before
print p_stack
print n_stack
print enable_rise
print enable_fall
print q_vpwr
.endc
.end
