* sg13g2_ebufn_2 at typ 125 C: TE_B fall drives Z high from the steady disabled state
* ------------------------------------------------------------------
* ebufn_enable_steady_sg13.sp: enable edge of a long-disabled driver
* ------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 125

vdd  vdd  0 1.2
vss  vss  0 0
va   a    0 1.2

* disabled from the operating point on, enabled by one ramp at 100 ps
vte  te_b 0 pwl(0 1.2 100p 1.2 {100p + $RAMP} 0)

* another driver holds Z at 0 V through 1 ohm until the enabling edge starts
vhold hold 0 0
vctl  ctl  0 pwl(0 1 100p 1 101p 0)
shold hold z ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
cz   z    0 $LOAD

x1 z a te_b vdd vss sg13g2_ebufn_2

.control
set num_threads=1
set numdgt=10
tran 0.5p $STOP 0 0.5p
meas tran low_before find v(z) at=99p
meas tran stack_before find v(x1.net2) at=99p
meas tran enable_delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1
print low_before stack_before enable_delay
.endc
.end
