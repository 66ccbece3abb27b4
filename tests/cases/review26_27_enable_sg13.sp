* sg13g2_ebufn_2 at typ 125 C: one enable edge after a chosen history
* ------------------------------------------------------------------
* review26_27_enable_sg13.sp: steady disabled start or a float after driving
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125

vdd  vdd  0 1.2
vss  vss  0 0

* A takes its final level at 200 ps, after the disable edge of a driven history
va   a    0 pwl(0 $A_FIRST 200p $A_FIRST 210p $A_LAST)

* TE_B from its first level, disabled at 100 ps, enabled by one ramp at T0
vte  te_b 0 pwl(0 $TE_FIRST 100p $TE_FIRST 150p 1.2 $T0 1.2 {$T0 + $RAMP} 0)

* another driver holds Z at the other rail from 350 ps, or from the start, until T0
vhold hold 0 $HOLD_V
vctl  ctl  0 pwl(0 $HOLD_FIRST 350p $HOLD_FIRST 351p 1 $T0 1 {$T0 + 1p} 0)
shold hold z ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
cz   z    0 $LOAD

x1 z a te_b vdd vss sg13g2_ebufn_2

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran z_before find v(z) at={$T0 - 1p}
meas tran p_stack find v(x1.net2) at={$T0 - 1p}
meas tran n_stack find v(x1.net4) at={$T0 - 1p}
meas tran enable_rise trig v(te_b) val=0.6 fall=1 td={$T0 - 1p} targ v(z) val=0.6 rise=1 td={$T0 - 1p}
meas tran enable_fall trig v(te_b) val=0.6 fall=1 td={$T0 - 1p} targ v(z) val=0.6 fall=1 td={$T0 - 1p}
meas tran q_vdd integ i(vdd) from=$T0 to=$STOP
print z_before
print p_stack
print n_stack
print enable_rise
print enable_fall
print q_vdd
.endc
.end
