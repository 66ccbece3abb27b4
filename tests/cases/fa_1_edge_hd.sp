* fa_1 at tt 25 C: one A rise with B low and CIN high, COUT rising and SUM falling
* ------------------------------------------------------------------
* fa_1_edge_hd.sp: second deck for the shared energy of one edge
* ------------------------------------------------------------------

* The tt section's FET parameters and models are included without its
* bipolar, resistor, capacitor and legacy models, which the cell does not
* use and which take most of the section's 12 s load.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-15 method=gear

vpwr  vpwr 0 1.8
vgnd  vgnd 0 0
vpb   vpb  0 1.8
vnb   vnb  0 0
va    a    0 dc 0 pwl(0 0 100p 0 {100p + $RAMP} 1.8)
vb    b    0 0
vcin  cin  0 1.8
ccout cout 0 $COUT_LOAD
csum  sum  0 $SUM_LOAD
x1 a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1

.control
set num_threads=1
set numdgt=10

* leakage of the states before and after the edge
op
let leak_before = -1.8 * (i(vpwr) + i(vpb))
alter va dc=1.8
op
let leak_after = -1.8 * (i(vpwr) + i(vpb))
alter va dc=0

* the edge, from the start of the ramp
tran 0.5p $STOP 0 0.5p
meas tran q_vpwr integ i(vpwr) from=100p to=$STOP
meas tran q_vpb integ i(vpb) from=100p to=$STOP
let cout_end = v(cout)[length(time) - 1]
let sum_end = v(sum)[length(time) - 1]
let leak_before = op1.leak_before
let leak_after = op2.leak_after
print leak_before leak_after q_vpwr q_vpb cout_end sum_end
.endc
.end
